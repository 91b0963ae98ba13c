// tb_rf_pattern -- runs a pattern (hex vectors from tests/pattern.tcl, +vec=FILE) through
// rf_ctrl and a testbench-only behavioural 2R1W array, and checks every expected read.
// Array model: rows selected by PA & PB & phase clock (so predecode faults show);
// write at wclk rise + 1 ns, read evaluates at rclk rise + 2 ns into an output latch that
// is cleared (X) at every falling clk edge; reading a word written in the same low phase,
// no select or several selects give X. Inputs of cycle i are applied 1 ns after rising
// edge i, read data of cycle i is checked at rising edge i+1.
// Last line: "tb_rf_pattern: PASS" or "tb_rf_pattern: FAIL (N errors)".
`timescale 1ns/10ps
module tb_rf_pattern;
  parameter WORDS = 32;
  localparam AW = $clog2(WORDS), NPA = WORDS/8;
  reg clk = 0, rst_n = 0, ren0 = 0, ren1 = 0, wen = 0;
  reg [AW-1:0] raddr0 = 0, raddr1 = 0, waddr = 0;
  reg [7:0] wdata = 0;
  wire [NPA-1:0] r0_pa, r1_pa, w_pa;
  wire [7:0] r0_pb, r1_pb, w_pb, wd;
  wire rclk0, rclk1, wclk;
  rf_ctrl #(.WORDS(WORDS)) dut (.clk(clk), .rst_n(rst_n),
    .ren0(ren0), .raddr0(raddr0), .ren1(ren1), .raddr1(raddr1),
    .wen(wen), .waddr(waddr), .wdata(wdata),
    .r0_pa(r0_pa), .r0_pb(r0_pb), .r1_pa(r1_pa), .r1_pb(r1_pb),
    .w_pa(w_pa), .w_pb(w_pb), .wd(wd), .rclk0(rclk0), .rclk1(rclk1), .wclk(wclk));
  always #5 clk = ~clk;

  // ---- behavioural array
  reg [7:0] mem [0:WORDS-1];
  reg [WORDS-1:0] written;          // words written in the current low phase
  reg [7:0] dout0, dout1;
  function [WORDS-1:0] sel(input [NPA-1:0] pa, input [7:0] pb, input ph);
    integer w;
    for (w = 0; w < WORDS; w = w + 1) sel[w] = pa[w>>3] & pb[w&7] & ph;
  endfunction
  function [7:0] rd(input [WORDS-1:0] s);
    integer w;
    begin
      rd = 8'hxx;
      if ($countones(s) == 1)
        for (w = 0; w < WORDS; w = w + 1) if (s[w]) rd = written[w] ? 8'hxx : mem[w];
    end
  endfunction
  integer w;
  always @(negedge clk) begin written = 0; dout0 = 8'hxx; dout1 = 8'hxx; end
  always @(posedge wclk) begin
    #1 written = sel(w_pa, w_pb, wclk);
    for (w = 0; w < WORDS; w = w + 1)
      if (written[w]) mem[w] = ($countones(written) == 1) ? wd : 8'hxx;
  end
  always @(posedge rclk0) begin #2 dout0 = rd(sel(r0_pa, r0_pb, rclk0)); end
  always @(posedge rclk1) begin #2 dout1 = rd(sel(r1_pa, r1_pb, rclk1)); end

  // ---- stimulus and check
  reg [55:0] vec [0:1023];
  reg [1023:0] fname;
  integer i, errors = 0, checks = 0;
  task check(input integer port, input integer cyc, input [7:0] a, input [7:0] got, input [7:0] exp);
    begin
      checks = checks + 1;
      if (got !== exp) begin
        errors = errors + 1;
        $display("FAIL cycle %0d port %0d word %0d: read %h expected %h", cyc, port, a, got, exp);
      end
    end
  endtask
  initial begin
    if (!$value$plusargs("vec=%s", fname)) begin $display("ERROR: no +vec=FILE"); $finish; end
    $readmemh(fname, vec);
    @(posedge clk); @(posedge clk);   // one high phase with rst_n low clears the latches
    for (i = 0; vec[i][55] === 1'b1; i = i + 1) begin
      #1 rst_n = 1;
      {wen, ren0, ren1} = {vec[i][52], vec[i][51], vec[i][49]};
      waddr = vec[i][47:40]; wdata = vec[i][39:32]; raddr0 = vec[i][31:24]; raddr1 = vec[i][15:8];
      @(posedge clk);
      if (vec[i][50]) check(0, i, vec[i][31:24], dout0, vec[i][23:16]);
      if (vec[i][48]) check(1, i, vec[i][15:8],  dout1, vec[i][7:0]);
    end
    $display("tb_rf_pattern: %0d cycles, %0d reads checked, %0d errors", i, checks, errors);
    if (errors || checks == 0) $display("tb_rf_pattern: FAIL (%0d errors)", errors);
    else $display("tb_rf_pattern: PASS");
    $finish;
  end
endmodule
