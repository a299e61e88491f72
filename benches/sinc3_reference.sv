// Reference sinc3 by 32
`timescale 1ns/1ps

// The reference convolves the chopped-back stream with the 94 sinc3 taps directly, so it shares no
// structure with the integrators and combs of the decimator that it checks.
module sinc3_reference (
    input  logic clk,
    input  logic rst_n,
    input  logic bit_in,
    input  logic chop_in,
    output int   value,
    output logic valid
);

    localparam int RATIO = 32;
    localparam int TAPS = 3 * RATIO - 2;

    int taps [TAPS];
    int history [$];
    int count;

    // build the taps as three boxcars convolved
    initial begin
        int boxcar2 [2 * RATIO - 1];
        foreach (boxcar2[k]) boxcar2[k] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                boxcar2[i + j] += 1;
        foreach (taps[k]) taps[k] = 0;
        foreach (boxcar2[i])
            for (int j = 0; j < RATIO; j++)
                taps[i + j] += boxcar2[i];
        value = 0;
        valid = 1'b0;
        count = 0;
    end

    // take one sample at each fall of clk
    always @(negedge clk) begin
        valid <= 1'b0;
        if (rst_n === 1'b0) begin
            history.delete();
            count = 0;
        end else begin
            if ($isunknown(rst_n) || $isunknown(bit_in) || $isunknown(chop_in))
                $fatal(1, "sinc3_reference: unknown input at %0.1f ns (rst_n %b, bit %b, chop %b)",
                       $realtime, rst_n, bit_in, chop_in);
            history.push_front((bit_in == chop_in) ? 1 : -1);
            if (history.size() > TAPS) void'(history.pop_back());
            count++;

            // convolve once every RATIO samples
            if (count % RATIO == 0) begin
                int sum;
                sum = 0;
                foreach (history[k]) sum += taps[k] * history[k];
                value <= sum;
                valid <= 1'b1;
            end
        end
    end

endmodule
