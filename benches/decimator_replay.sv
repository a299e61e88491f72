// saichop decimator replay of a captured bitstream
`timescale 1ns/1ps

module decimator_replay;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bit_in = 1'b0;
  logic chop_in = 1'b0;
  logic signed [16:0] out;
  logic out_valid;
  int file, count, index, got;
  string path;
  int bits [$];
  int chops [$];

  saichop_decimator dut (
    .clk(clk), .rst_n(rst_n), .bit_in(bit_in), .chop_in(chop_in),
    .out(out), .out_valid(out_valid)
  );

  always #50 clk = ~clk;

  // read the samples taken at each falling clock edge
  initial begin
    int b, c;
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples=FILE");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=N");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d %d\n", b, c) == 2) begin
      bits.push_back(b);
      chops.push_back(c);
    end
    $fclose(file);
    if (bits.size() != count) $fatal(1, "read %0d samples of %0d", bits.size(), count);
  end

  // present each sample half a period before the falling edge that takes it
  initial begin
    repeat (2) @(posedge clk);
    for (index = 0; index < count; index++) begin
      @(posedge clk);
      rst_n <= 1'b1;
      bit_in <= (bits[index] != 0);
      chop_in <= (chops[index] != 0);
    end
    @(posedge clk);
    @(posedge clk);
    $finish;
  end

  always @(posedge clk) begin
    if (out_valid) begin
      if ($isunknown(out)) $fatal(1, "unknown decimator output");
      $display("sinc3 output %0d", out);
    end
  end
endmodule
