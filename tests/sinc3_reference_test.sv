// Reference sinc3 test driver
`timescale 1ns/1ps

module sinc3_reference_test;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bit_in = 1'b0;
    logic chop_in = 1'b0;
    int value;
    logic valid;
    string path, timing;
    int file;
    logic [1:0] samples [$];
    logic [1:0] pair;

    sinc3_reference reference (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .chop_in(chop_in),
                               .value(value), .valid(valid));

    always #50 clk = ~clk;

    // read one "bit chop" pair a line, where x and z stand for a garbled and a missing input
    initial begin
        logic b, c;
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream=FILE");
        if (!$value$plusargs("timing=%s", timing)) timing = "rise";
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(file, "%b %b\n", b, c) == 2) samples.push_back({b, c});
        $fclose(file);
        $display("sinc3_reference_test: %0d samples, timing %s", samples.size(), timing);
    end

    // launch bit at each rise, and chop at the same rise or 0.3 ns after the fall before it
    initial begin
        repeat (2) @(posedge clk);
        foreach (samples[n]) begin
            pair = samples[n];
            if (timing == "dr9") begin
                @(negedge clk);
                #0.3 chop_in = pair[0];
                @(posedge clk);
                bit_in <= pair[1];
            end else begin
                @(posedge clk);
                bit_in <= pair[1];
                chop_in <= pair[0];
            end
            rst_n <= 1'b1;
        end
        @(posedge clk);
        @(posedge clk);
        $finish;
    end

    always @(posedge clk)
        if (valid) $display("reference output %0d", value);
endmodule
