// saichop model testbench with the decimator
`timescale 1ns/1ps

module model_tb;
    localparam int RESET_CYCLES = 32;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real x = 0.0;
    logic bit_out, chop;
    logic signed [16:0] sinc3;
    logic sinc3_valid;

    int count, bin, file, noise_file, cycle, trace;
    real amplitude, dc, largest1, largest2;
    string path, noise_path;

    saichop_model model (.clk(clk), .rst(rst), .x(x), .bit_out(bit_out), .chop(chop));
    saichop_decimator decimator (.clk(clk), .rst_n(!rst), .bit_in(bit_out), .chop_in(chop),
                                 .out(sinc3), .out_valid(sinc3_valid));

    always #50 clk = ~clk;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // drive the input and record the chopped-back stream
    // Inputs change at the fall, half a period from the rise at which the model samples them.
    initial begin
        if (!$value$plusargs("count=%d", count)) $fatal(1, "model_tb: no +count=N");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out=FILE");
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("bin=%d", bin)) bin = 0;
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("trace=%d", trace)) trace = 0;
        noise_file = 0;
        if ($value$plusargs("noise_out=%s", noise_path)) begin
            noise_file = $fopen(noise_path, "w");
            if (noise_file == 0) $fatal(1, "model_tb: cannot write %s", noise_path);
        end
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
        largest1 = 0.0;
        largest2 = 0.0;

        repeat (RESET_CYCLES) @(negedge clk);
        rst = 1'b0;
        for (cycle = 0; cycle < count; cycle = cycle + 1) begin
            x = dc + amplitude * $sin(2.0 * PI * bin * cycle / count);
            @(negedge clk);
            $fwrite(file, "%0d\n", bit_out == chop);
            if (noise_file != 0) $fwrite(noise_file, "%.6e %.6e\n", model.draw1, model.draw2);
            if (cycle < trace)
                $display("model_tb: cycle %0d y1 %.6f y2 %.6f bit %0d chop %0d",
                         cycle, model.y1, model.y2, bit_out, chop);
            if (magnitude(model.y1) > largest1) largest1 = magnitude(model.y1);
            if (magnitude(model.y2) > largest2) largest2 = magnitude(model.y2);
        end
        $fclose(file);
        if (noise_file != 0) $fclose(noise_file);
        // let the decimator register the output that the last sample completes
        repeat (2) @(negedge clk);
        $display("model_tb: largest state stage1 %.6f V stage2 %.6f V", largest1, largest2);
        $finish;
    end

    always @(negedge clk) begin
        if (sinc3_valid) begin
            if ($isunknown(sinc3)) $fatal(1, "model_tb: unknown decimator output");
            $display("sinc3 output %0d", sinc3);
        end
    end
endmodule
