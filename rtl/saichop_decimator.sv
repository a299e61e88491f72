`timescale 1ns/1ps
// Chop-back and sinc3 decimator

module saichop_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    input  logic               chop_in,
    output logic signed [16:0] out,
    output logic               out_valid
);

    // Set to 1'b1 to invert the chop-back sign
    localparam logic CHOP_SIGN = 1'b0;

    localparam int WIDTH = 17;
    localparam int RATIO = 32;
    localparam int PHASE_WIDTH = $clog2(RATIO);

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] integ1_next, integ2_next, integ3_next;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [PHASE_WIDTH-1:0] phase;

    // Chop back, +1 when the bit matches the chop state
    assign sample = ((bit_in ^ chop_in ^ CHOP_SIGN) == 1'b0) ? 17'sd1 : -17'sd1;

    // Integrate at the input rate
    // The arithmetic wraps on purpose: every sinc3 output fits in 17 bits, so the
    // differences taken in the combs come out exact.
    assign integ1_next = integ1 + sample;
    assign integ2_next = integ2 + integ1_next;
    assign integ3_next = integ3 + integ2_next;

    // Differentiate at the output rate
    assign comb1 = integ3_next - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // bit_in and chop_in launch at the rise of clk, so every register runs on the fall
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            integ1      <= '0;
            integ2      <= '0;
            integ3      <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            phase       <= '0;
            out         <= '0;
            out_valid   <= 1'b0;
        end else begin
            integ1    <= integ1_next;
            integ2    <= integ2_next;
            integ3    <= integ3_next;
            phase     <= phase + 1'b1;
            out_valid <= 1'b0;
            if (phase == PHASE_WIDTH'(RATIO - 1)) begin
                comb1_delay <= integ3_next;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                out         <= comb3;
                out_valid   <= 1'b1;
            end
        end
    end

endmodule
