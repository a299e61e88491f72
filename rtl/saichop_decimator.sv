// Chop-back and sinc3 decimator
`timescale 1ns/1ps

module saichop_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    input  logic               chop_in,
    output logic signed [16:0] out,
    output logic               out_valid
);

    localparam int WIDTH = 17;
    localparam int RATIO = 32;
    localparam int PHASE_WIDTH = $clog2(RATIO);

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] integrator1_next, integrator2_next, integrator3_next;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [PHASE_WIDTH-1:0] phase;

    // Chop back, +1 when the bit matches the chop state
    assign sample = (bit_in == chop_in) ? 17'sd1 : -17'sd1;

    // Integrate at the input rate
    // The arithmetic wraps on purpose. Every sinc3 output lies within +-32768, which 17 bits hold, so the
    // differences taken in the combs come out exact.
    assign integrator1_next = integrator1 + sample;
    assign integrator2_next = integrator2 + integrator1_next;
    assign integrator3_next = integrator3 + integrator2_next;

    // Differentiate at the output rate
    assign comb1 = integrator3_next - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // Register on the fall of clk
    // bit_in and chop_in launch together at the rise and hold until the next rise, so the fall lies half a
    // period from either edge, and each bit is paired with the chop state launched with it.
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            phase       <= '0;
            out         <= '0;
            out_valid   <= 1'b0;
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            integrator3 <= integrator3_next;
            phase       <= phase + 1'b1;
            out_valid   <= 1'b0;
            if (phase == PHASE_WIDTH'(RATIO - 1)) begin
                comb1_delay <= integrator3_next;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                out         <= comb3;
                out_valid   <= 1'b1;
            end
        end
    end

endmodule
