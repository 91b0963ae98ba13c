// tb_rf_ctrl -- self-checking unit test of rf_ctrl (Icarus, -g2012). Parameter WORDS.
// Samples every output 0.25 ns off every integer time (edges and input changes sit on
// integer times, so each sample sees the settled state after each modelled edge) and
// compares with an independent reference (latches transparent while clk high). Checks:
//  - every address of every port decodes to exactly one PA and one PB line and
//    select = PA & PB is unique and equals the address (exhaustive, then random);
//  - disabled port / rst_n low: no phase clock, every predecode line (and wd) low;
//  - rclk*/wclk never high while clk is high;
//  - no select/wd output changes between two samples unless clk is high and every
//    phase clock is low in the later one (a phase clock may fall at the same edge as
//    the selects move, never rise); inputs scrambled during the low phase must not leak.
// Planted faults for the checker's own test (never in rtl/): compile with
//  -DFAULT_NOGATE  write-port predecoder enable forced high   -> "disabled but" errors
//  -DFAULT_LATCH   read-port-1 latch forced transparent        -> "changed while" errors
//  -DFAULT_OVERLAP wclk not gated by clk                       -> "phase clock" errors
//  (the PB swap fault is an overlay module: tests/cases/rf_predec_fault_swap.v)
// Last line: "tb_rf_ctrl: PASS" or "tb_rf_ctrl: FAIL (N errors)".
`timescale 1ns/10ps
module tb_rf_ctrl;
  parameter WORDS = 32;
  localparam AW = $clog2(WORDS), NPA = WORDS/8;

  reg clk = 0, rst_n = 0;
  reg ren0 = 0, ren1 = 0, wen = 0;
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

`ifdef FAULT_NOGATE
  initial force dut.u_core.u_wpd.en = 1'b1;
`endif
`ifdef FAULT_LATCH
  wire [AW:0] leak1 = {ren1 & rst_n, raddr1};  // (forcing .en would force clk itself)
  initial force dut.u_core.g_rd[1].u_lat.q = leak1;
`endif
`ifdef FAULT_OVERLAP
  initial force dut.u_core.wclk = dut.u_core.wen_l;
`endif

  integer errors = 0, samples = 0;
  reg [WORDS-1:0] bad0 = 0, bad1 = 0, badw = 0;   // addresses with a decode error
  task listbad(input [8*2-1:0] nm, input [WORDS-1:0] b);
    integer k;
    begin
      if (b != 0) begin
        $write("tb_rf_ctrl: bad %0s addresses:", nm);
        for (k = 0; k < WORDS; k = k + 1) if (b[k]) $write(" %0d", k);
        $write("\n");
      end
    end
  endtask
  task fail(input [8*80-1:0] msg);
    begin
      errors = errors + 1;
      if (errors <= 12) $display("FAIL t=%0t %0s", $time, msg);
    end
  endtask

  // ---- reference latches
  reg le0, le1, lew; reg [AW-1:0] la0, la1, law; reg [7:0] lwd;
  // ---- one port: decode check against the reference, returns error text or ""
  function [8*80-1:0] chkport(input [8*4-1:0] nm, input en, input [AW-1:0] a,
                              input [NPA-1:0] pa, input [7:0] pb, input ph);
    reg [WORDS-1:0] sel; integer w; reg [8*80-1:0] t;
    begin
      t = "";
      for (w = 0; w < WORDS; w = w + 1) sel[w] = pa[w>>3] & pb[w&7];
      if (ph !== (en & ~clk))
        $sformat(t, "%0s phase clock=%b expected %b (en=%b clk=%b)", nm, ph, en & ~clk, en, clk);
      else if (!en && (pa !== 0 || pb !== 0))
        $sformat(t, "%0s disabled but pa=%b pb=%b", nm, pa, pb);
      else if (en && (pa !== (1 << (a >> 3)) || pb !== (8'd1 << a[2:0]) || sel !== ({{(WORDS-1){1'b0}},1'b1} << a)))
        $sformat(t, "%0s decode addr %0d: pa=%b pb=%b (%0d selects)", nm, a, pa, pb, $countones(sel));
      chkport = t;
    end
  endfunction

  reg [NPA*3+24+8+3-1:0] prev_o, now_o; reg prev_valid = 0;
  reg [8*80-1:0] m;
  initial begin
    #5.25;  // latches are X until the first high phase (rst_n low then)
    forever begin
      samples = samples + 1;
      if (clk) begin  // reference latches, transparent while clk high
        le0 = ren0 & rst_n; la0 = raddr0; le1 = ren1 & rst_n; la1 = raddr1;
        lew = wen & rst_n; law = waddr; lwd = wdata;
      end
      m = chkport("r0", le0, la0, r0_pa, r0_pb, rclk0); if (m != "") begin fail(m); if (le0) bad0[la0] = 1; end
      m = chkport("r1", le1, la1, r1_pa, r1_pb, rclk1); if (m != "") begin fail(m); if (le1) bad1[la1] = 1; end
      m = chkport("w",  lew, law, w_pa,  w_pb,  wclk);  if (m != "") begin fail(m); if (lew) badw[law] = 1; end
      if (wd !== (lew ? lwd : 8'h00)) begin $sformat(m, "wd=%h expected %h", wd, lew ? lwd : 8'h00); fail(m); end
      if (clk && (rclk0 | rclk1 | wclk)) fail("phase clock high while clk high");
      now_o = {r0_pa, r0_pb, r1_pa, r1_pb, w_pa, w_pb, wd, 3'b000};
      if (prev_valid && now_o !== prev_o && (!clk || rclk0 || rclk1 || wclk))
        fail("select/wd changed while clk low or a phase clock high");
      prev_o = now_o; prev_valid = 1;
      #0.5;
    end
  end

  always #5 clk = ~clk;   // rising edges at 10k+5, falling at 10k

  integer i, seed = 7;
  initial begin
    // exhaustive: port r0 walks up, r1 walks down, w walks with an offset
    repeat (2) @(posedge clk);
    for (i = 0; i < WORDS; i = i + 1) begin
      #2 rst_n = 1; ren0 = 1; ren1 = 1; wen = 1;
      raddr0 = i; raddr1 = WORDS-1-i; waddr = (i + 3) % WORDS; wdata = i * 37;
      @(negedge clk);
      #2 raddr0 = ~raddr0; raddr1 = raddr0; waddr = ~waddr; wdata = ~wdata; ren0 = 0; wen = 0;  // must not leak
      @(posedge clk);
    end
    // random enables, addresses, reset pulses; inputs also move in the high phase
    for (i = 0; i < 400; i = i + 1) begin
      #1 {ren0, ren1, wen} = $random(seed); raddr0 = $random(seed); raddr1 = $random(seed);
      waddr = $random(seed); wdata = $random(seed); rst_n = ($random(seed) % 16) != 0;
      #2 raddr0 = $random(seed); ren1 = $random(seed);
      @(negedge clk);
      #1 {ren0, ren1, wen, raddr0, raddr1, waddr, wdata} = $random(seed);
      #2 rst_n = $random(seed);
      @(posedge clk);
    end
    #1;
    $display("tb_rf_ctrl WORDS=%0d: %0d samples, %0d errors", WORDS, samples, errors);
    listbad("r0", bad0); listbad("r1", bad1); listbad("w", badw);
    if (errors) $display("tb_rf_ctrl: FAIL (%0d errors)", errors);
    else        $display("tb_rf_ctrl: PASS");
    $finish;
  end
endmodule
