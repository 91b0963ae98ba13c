// tb_rf32x8_2r1w_beh -- the controller rtl/rf_ctrl.v driving the behavioural macro views/rf32x8_2r1w.v
// through its scalar pins, run on a pattern (hex vectors from tests/pattern.tcl, +vec=FILE).
// Timing as bench/cosim.tcl: period 4 ns, clk high in the first half; a cycle's inputs change 0.2 ns
// after its rising edge; its read data is sampled 0.4 ns after the rising edge that ends it.
// For every checked read (exp given) one line to +out=FILE:
//   cycle C port P word W read BBBBBBBB        (DOUTp_7..DOUTp_0, x for an unknown bit)
// and one line per wrong bit on stdout, in bench/cosim.tcl's form:
//   mismatch cycle C port P word W bit B read R expected E
// Last line: "tb_rf32x8_2r1w_beh: PASS" or "tb_rf32x8_2r1w_beh: FAIL (N errors)".
`timescale 1ns/1ps
module tb_rf32x8_2r1w_beh;
  reg clk = 1, rst_n = 1, ren0 = 0, ren1 = 0, wen = 0;
  reg [4:0] raddr0 = 0, raddr1 = 0, waddr = 0;
  reg [7:0] wdata = 0;
  wire [3:0] r0_pa, r1_pa, w_pa;
  wire [7:0] r0_pb, r1_pb, w_pb, wd;
  wire rclk0, rclk1, wclk;
  wire [7:0] dout0, dout1;
  supply1 vpwr;
  supply0 vgnd;
  always #2 clk = ~clk;

  rf_ctrl #(.WORDS(32)) u_ctrl (.clk(clk), .rst_n(rst_n),
    .ren0(ren0), .raddr0(raddr0), .ren1(ren1), .raddr1(raddr1),
    .wen(wen), .waddr(waddr), .wdata(wdata),
    .r0_pa(r0_pa), .r0_pb(r0_pb), .r1_pa(r1_pa), .r1_pb(r1_pb),
    .w_pa(w_pa), .w_pb(w_pb), .wd(wd), .rclk0(rclk0), .rclk1(rclk1), .wclk(wclk));

  rf32x8_2r1w u_rf (.RCLK0(rclk0), .RCLK1(rclk1), .WCLK(wclk),
    .R0_PA0(r0_pa[0]), .R0_PA1(r0_pa[1]), .R0_PA2(r0_pa[2]), .R0_PA3(r0_pa[3]),
    .R0_PB0(r0_pb[0]), .R0_PB1(r0_pb[1]), .R0_PB2(r0_pb[2]), .R0_PB3(r0_pb[3]),
    .R0_PB4(r0_pb[4]), .R0_PB5(r0_pb[5]), .R0_PB6(r0_pb[6]), .R0_PB7(r0_pb[7]),
    .R1_PA0(r1_pa[0]), .R1_PA1(r1_pa[1]), .R1_PA2(r1_pa[2]), .R1_PA3(r1_pa[3]),
    .R1_PB0(r1_pb[0]), .R1_PB1(r1_pb[1]), .R1_PB2(r1_pb[2]), .R1_PB3(r1_pb[3]),
    .R1_PB4(r1_pb[4]), .R1_PB5(r1_pb[5]), .R1_PB6(r1_pb[6]), .R1_PB7(r1_pb[7]),
    .W_PA0(w_pa[0]), .W_PA1(w_pa[1]), .W_PA2(w_pa[2]), .W_PA3(w_pa[3]),
    .W_PB0(w_pb[0]), .W_PB1(w_pb[1]), .W_PB2(w_pb[2]), .W_PB3(w_pb[3]),
    .W_PB4(w_pb[4]), .W_PB5(w_pb[5]), .W_PB6(w_pb[6]), .W_PB7(w_pb[7]),
    .WD0(wd[0]), .WD1(wd[1]), .WD2(wd[2]), .WD3(wd[3]), .WD4(wd[4]), .WD5(wd[5]), .WD6(wd[6]), .WD7(wd[7]),
    .DOUT0_0(dout0[0]), .DOUT0_1(dout0[1]), .DOUT0_2(dout0[2]), .DOUT0_3(dout0[3]),
    .DOUT0_4(dout0[4]), .DOUT0_5(dout0[5]), .DOUT0_6(dout0[6]), .DOUT0_7(dout0[7]),
    .DOUT1_0(dout1[0]), .DOUT1_1(dout1[1]), .DOUT1_2(dout1[2]), .DOUT1_3(dout1[3]),
    .DOUT1_4(dout1[4]), .DOUT1_5(dout1[5]), .DOUT1_6(dout1[6]), .DOUT1_7(dout1[7])
`ifdef USE_POWER_PINS
    , .VPWR(vpwr), .VGND(vgnd)
`endif
  );

  reg [55:0] vec [0:1023];
  reg [1023:0] fname, oname;
  integer i, fo, errors = 0, checks = 0, b;
  task check(input integer cyc, input integer port, input [7:0] a, input [7:0] got, input [7:0] exp);
    begin
      checks = checks + 1;
      $fdisplay(fo, "cycle %0d port %0d word %0d read %b", cyc, port, a, got);
      for (b = 0; b < 8; b = b + 1)
        if (got[b] !== exp[b]) begin
          errors = errors + 1;
          $display("mismatch cycle %0d port %0d word %0d bit %0d read %b expected %b", cyc, port, a, b, got[b], exp[b]);
        end
    end
  endtask
  task apply(input [55:0] v);
    begin
      {wen, ren0, ren1} = {v[52], v[51], v[49]};
      waddr = v[44:40]; wdata = v[39:32]; raddr0 = v[28:24]; raddr1 = v[12:8];
    end
  endtask
  initial begin
    if (!$value$plusargs("vec=%s", fname)) begin $display("ERROR: no +vec=FILE"); $finish; end
    if (!$value$plusargs("out=%s", oname)) begin $display("ERROR: no +out=FILE"); $finish; end
    $readmemh(fname, vec);
    fo = $fopen(oname, "w");
    #0.2 apply(vec[0]);
    for (i = 0; vec[i][55] === 1'b1; i = i + 1) begin
      @(posedge clk);
      #0.2 if (vec[i+1][55] === 1'b1) apply(vec[i+1]); else apply(56'h0);
      #0.2;
      if (vec[i][50]) check(i, 0, vec[i][31:24], dout0, vec[i][23:16]);
      if (vec[i][48]) check(i, 1, vec[i][15:8],  dout1, vec[i][7:0]);
    end
    $fclose(fo);
    $display("tb_rf32x8_2r1w_beh: %0d cycles, %0d reads checked, %0d bit errors", i, checks, errors);
    if (errors || checks == 0) $display("tb_rf32x8_2r1w_beh: FAIL (%0d errors)", errors);
    else $display("tb_rf32x8_2r1w_beh: PASS");
    $finish;
  end
endmodule
