// Decimator reset test
`timescale 1ns/1ps

module decimator_reset;
    localparam real PERIOD = 100.0;
    localparam int RATIO = 32;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bit_in = 1'bx;
    logic chop_in = 1'bx;
    logic signed [16:0] out;
    logic out_valid;

    logic [15:0] lfsr = 16'hace1;
    logic checking = 1'b0;
    int unknown_outputs = 0;
    int checks = 0;
    int not_cleared = 0;
    int valid_count = 0;
    int first_valid = -1;

    saichop_decimator dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .chop_in(chop_in),
                           .out(out), .out_valid(out_valid));

    always #(PERIOD / 2) clk = ~clk;

    // check every output bit at each rise, once the first reset edge has passed
    always @(posedge clk) begin
        if (checking) begin
            checks++;
            for (int i = 0; i < 17; i++)
                if ($isunknown(out[i])) unknown_outputs++;
            if ($isunknown(out_valid)) unknown_outputs++;
            if (rst_n === 1'b0 && (out !== '0 || out_valid !== 1'b0)) not_cleared++;
        end
    end

    // release reset and drive a pseudo-random stream from the same rise
    task automatic stream(int cycles);
        valid_count = 0;
        first_valid = -1;
        for (int n = 0; n < cycles; n++) begin
            @(posedge clk);
            if (out_valid === 1'b1) begin
                valid_count++;
                if (first_valid < 0) first_valid = n;
            end
            rst_n <= 1'b1;
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bit_in <= lfsr[0];
            chop_in <= lfsr[5];
        end
    endtask

    // hold reset with unknown inputs
    task automatic reset(int cycles);
        @(posedge clk);
        rst_n <= 1'b0;
        bit_in <= 1'bx;
        chop_in <= 1'bx;
        repeat (cycles) @(posedge clk);
    endtask

    initial begin
        // power-up reset from unknown registers
        $display("decimator_reset: reset from power-up with unknown inputs");
        @(negedge clk);
        @(posedge clk);
        checking = 1'b1;
        repeat (3) @(posedge clk);

        // release and run 8 outputs
        stream(8 * RATIO + 5);
        $display("decimator_reset: %0d outputs after release, the first %0d cycles after it", valid_count,
                 first_valid);
        if (valid_count != 8 || first_valid != RATIO)
            $fatal(1, "decimator_reset: expected 8 outputs, the first %0d cycles after release", RATIO);

        // reset in the middle of a decimation period
        $display("decimator_reset: reset in the middle of a decimation period");
        reset(3);
        stream(4 * RATIO + 3);
        $display("decimator_reset: %0d outputs after release, the first %0d cycles after it", valid_count,
                 first_valid);
        if (valid_count != 4 || first_valid != RATIO)
            $fatal(1, "decimator_reset: expected 4 outputs, the first %0d cycles after release", RATIO);

        $display("decimator_reset: %0d output checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (not_cleared != 0) $fatal(1, "decimator_reset: outputs not cleared at %0d checks in reset", not_cleared);
        $finish;
    end
endmodule
