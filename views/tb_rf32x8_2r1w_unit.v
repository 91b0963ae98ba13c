// tb_rf32x8_2r1w_unit -- directed checks of the rules stated in views/rf32x8_2r1w.v, driving the macro's
// pins directly: read/write, output (GBL hold latch) transparent while RCLKp high and holding while low, no / two
// read selects -> X, select moved during evaluate -> X, read-during-write of the same word -> X (other
// word fine), write with two words selected -> both X, no write while WCLK low, ports independent.
// One "FAIL <what>: got G expected E" line per failed check; last line
// "tb_rf32x8_2r1w_unit: PASS" or "tb_rf32x8_2r1w_unit: FAIL (N errors)".
`timescale 1ns/1ps
module tb_rf32x8_2r1w_unit;
  reg rclk0 = 0, rclk1 = 0, wclk = 0;
  reg [3:0] r0_pa = 0, r1_pa = 0, w_pa = 0;
  reg [7:0] r0_pb = 0, r1_pb = 0, w_pb = 0, wd = 0;
  wire [7:0] dout0, dout1;
  supply1 vpwr;
  supply0 vgnd;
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

  integer errors = 0, checks = 0;
  task chk(input [8*48-1:0] what, input [7:0] got, input [7:0] exp);
    begin
      checks = checks + 1;
      if (got !== exp) begin errors = errors + 1; $display("FAIL %0s: got %b expected %b", what, got, exp); end
    end
  endtask
  function [3:0] pa(input integer w); pa = 4'b1 << (w / 8); endfunction
  function [7:0] pb(input integer w); pb = 8'b1 << (w % 8); endfunction
  // one write phase (selects set up before, removed after the clock)
  task write(input integer w, input [7:0] d);
    begin w_pa = pa(w); w_pb = pb(w); wd = d; #1 wclk = 1; #2 wclk = 0; #1 w_pa = 0; w_pb = 0; wd = 0; #1; end
  endtask
  task read0(input integer w); begin r0_pa = pa(w); r0_pb = pb(w); #1 rclk0 = 1; #2 rclk0 = 0; #1 r0_pa = 0; r0_pb = 0; #1; end endtask
  task read1(input integer w); begin r1_pa = pa(w); r1_pb = pb(w); #1 rclk1 = 1; #2 rclk1 = 0; #1 r1_pa = 0; r1_pb = 0; #1; end endtask

  initial begin
    #1;
    chk("DOUT0 X before the first read", dout0, 8'hxx);
    write(5, 8'hA5); write(31, 8'h3C); write(0, 8'h81); write(7, 8'h7E); write(12, 8'h12); write(13, 8'h13);
    read0(5);  chk("port 0 reads word 5", dout0, 8'hA5);
    read1(31); chk("port 1 reads word 31", dout1, 8'h3C);
    chk("port 0 holds while port 1 reads", dout0, 8'hA5);
    // hold while RCLK low: rewrite the word just read, move the selects
    write(5, 8'h5A); r0_pa = pa(31); r0_pb = pb(31); #1;
    chk("DOUT0 holds while RCLK0 low (word rewritten, selects moved)", dout0, 8'hA5);
    r0_pa = 0; r0_pb = 0;
    // transparent while RCLK high
    r0_pa = pa(5); r0_pb = pb(5); #1 rclk0 = 1; #1;
    chk("DOUT0 follows the word while RCLK0 high", dout0, 8'h5A);
    #1 rclk0 = 0; #1 r0_pa = 0; r0_pb = 0; #1;
    chk("DOUT0 latched at the RCLK0 fall", dout0, 8'h5A);
    // no write while WCLK low
    w_pa = pa(0); w_pb = pb(0); wd = 8'hFF; #2 w_pa = 0; w_pb = 0; wd = 0; #1;
    read0(0); chk("no write while WCLK low", dout0, 8'h81);
    // no select / two selects / X select
    r0_pa = 0; r0_pb = pb(3); #1 rclk0 = 1; #2 rclk0 = 0; #1 r0_pb = 0; #1;
    chk("no word selected -> X", dout0, 8'hxx);
    read1(12); chk("port 1 reads word 12", dout1, 8'h12);
    r1_pa = pa(12); r1_pb = pb(12) | pb(13); #1 rclk1 = 1; #2 rclk1 = 0; #1 r1_pa = 0; r1_pb = 0; #1;
    chk("two words selected -> X", dout1, 8'hxx);
    r0_pa = 4'bx; r0_pb = pb(0); #1 rclk0 = 1; #2 rclk0 = 0; #1 r0_pa = 0; r0_pb = 0; #1;
    chk("X select line -> X", dout0, 8'hxx);
    read0(0); chk("port 0 reads word 0 again", dout0, 8'h81);
    // select moved while RCLK high
    r0_pa = pa(5); r0_pb = pb(5); #1 rclk0 = 1; #1 r0_pb = pb(4); #1 rclk0 = 0; #1 r0_pa = 0; r0_pb = 0; #1;
    chk("select moved during evaluate -> X", dout0, 8'hxx);
    // read-during-write: port 1 reads the word being written, port 0 another word, same phase
    w_pa = pa(7); w_pb = pb(7); wd = 8'h00;
    r1_pa = pa(7); r1_pb = pb(7); r0_pa = pa(31); r0_pb = pb(31);
    #1 {wclk, rclk0, rclk1} = 3'b111; #2 {wclk, rclk0, rclk1} = 3'b000;
    #1 {w_pa, w_pb, wd, r0_pa, r0_pb, r1_pa, r1_pb} = 0; #1;
    chk("read of the word being written -> X", dout1, 8'hxx);
    chk("read of another word during a write", dout0, 8'h3C);
    read1(7); chk("the colliding write still wrote", dout1, 8'h00);
    // write overlapping only the end of a read phase of the same word -> X
    r0_pa = pa(13); r0_pb = pb(13); w_pa = pa(13); w_pb = pb(13); wd = 8'hEE;
    #1 rclk0 = 1; #1 wclk = 1; #1 rclk0 = 0; wclk = 0; #1 {w_pa, w_pb, wd, r0_pa, r0_pb} = 0; #1;
    chk("write starting inside the read phase -> X", dout0, 8'hxx);
    // write with two words selected -> both X
    w_pa = pa(12); w_pb = pb(12) | pb(13); wd = 8'h55; #1 wclk = 1; #2 wclk = 0; #1 {w_pa, w_pb, wd} = 0; #1;
    read0(12); chk("two-word write -> word 12 X", dout0, 8'hxx);
    read1(13); chk("two-word write -> word 13 X", dout1, 8'hxx);
    read0(31); chk("other words untouched by the two-word write", dout0, 8'h3C);
    write(12, 8'hC3); read0(12); chk("word 12 written again", dout0, 8'hC3);
    $display("tb_rf32x8_2r1w_unit: %0d checks, %0d errors", checks, errors);
    if (errors) $display("tb_rf32x8_2r1w_unit: FAIL (%0d errors)", errors);
    else $display("tb_rf32x8_2r1w_unit: PASS");
    $finish;
  end
endmodule
