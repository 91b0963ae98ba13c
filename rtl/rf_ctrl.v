// rf_ctrl -- controller of the rf32x8_2r1w dynamic register file (SKY130).
//
// Two-phase latch timing, one user clock clk:
//   clk HIGH  (precharge/decode): the macro precharges LBL/GBL; the input latches are
//             transparent, so the predecode outputs follow ren*/raddr*/wen/waddr/wdata.
//   clk LOW   (evaluate/write):   latches hold; rclkP = ~clk & ren_latched[P],
//             wclk = ~clk & wen_latched. Read data is valid at the macro's outputs (GBL hold latch)
//             before the next rising clk edge and held while clk is high.
// User view: inputs set up before the FALLING edge of clk (held until it), read data
// captured at the next RISING edge. rst_n is sampled like the enables: low during a
// high phase disables everything (no phase clock, all predecode lines and wd low).
// The latches close at the falling edge as the phase clocks rise, so predecode/wd never
// change while a phase clock is high; at the rising edge the phase clocks fall in the
// same modelled step as the latches open. In a d_cosim bench the phase-clock bridge
// (rclk*/wclk) must be FASTER than the predecode/wd bridge, so the clocks are low
// before any select moves.
// Read of the word being written in the same cycle returns undefined data (X in the
// behavioural model); a read of any other word during a write is fine.
// Disabled write port: w_pa/w_pb/wd all low.
//
// rf_ctrl_core is parameterised in WORDS (multiple of 8, >= 16; 32 default, 64 tested)
// and NRP (read ports); rf_ctrl is the flat top with named pins for NRP = 2.
`ifndef RF_PREDEC_EXTERNAL
`include "rf_predec.v"
`endif

// helper modules live in this file so that vlnggen can build from it alone
/* verilator lint_off DECLFILENAME */
module rf_latch #(parameter W = 1) (
  input              en,     // transparent while en = 1
  input      [W-1:0] d,
  output reg [W-1:0] q
);
  always @(*) if (en) q = d;
endmodule

module rf_ctrl_core #(
  parameter WORDS = 32,
  parameter NRP   = 2
) (
  input                              clk,
  input                              rst_n,
  input  [NRP-1:0]                   ren,
  input  [NRP*$clog2(WORDS)-1:0]     raddr,
  input                              wen,
  input  [$clog2(WORDS)-1:0]         waddr,
  input  [7:0]                       wdata,
  output [NRP*(WORDS/8)-1:0]         r_pa,
  output [NRP*8-1:0]                 r_pb,
  output [NRP-1:0]                   rclk,
  output [WORDS/8-1:0]               w_pa,
  output [7:0]                       w_pb,
  output [7:0]                       wd,
  output                             wclk
);
  localparam AW  = $clog2(WORDS);
  localparam NPA = WORDS/8;

  genvar p;
  generate
    for (p = 0; p < NRP; p = p + 1) begin : g_rd
      wire          en_l;
      wire [AW-1:0] a_l;
      rf_latch #(.W(1+AW)) u_lat (.en(clk), .d({ren[p] & rst_n, raddr[p*AW +: AW]}),
                                  .q({en_l, a_l}));
      rf_predec #(.WORDS(WORDS), .PORT(p)) u_pd (.en(en_l), .a(a_l),
          .pa(r_pa[p*NPA +: NPA]), .pb(r_pb[p*8 +: 8]));
      assign rclk[p] = ~clk & en_l;
    end
  endgenerate

  wire          wen_l;
  wire [AW-1:0] wa_l;
  wire [7:0]    wd_l;
  rf_latch #(.W(1+AW+8)) u_wlat (.en(clk), .d({wen & rst_n, waddr, wdata}),
                                 .q({wen_l, wa_l, wd_l}));
  rf_predec #(.WORDS(WORDS), .PORT(NRP)) u_wpd (.en(wen_l), .a(wa_l), .pa(w_pa), .pb(w_pb));
  assign wd   = wd_l & {8{wen_l}};
  assign wclk = ~clk & wen_l;
endmodule
/* verilator lint_on DECLFILENAME */

module rf_ctrl #(
  parameter WORDS = 32
) (
  input                      clk,
  input                      rst_n,
  input                      ren0,
  input  [$clog2(WORDS)-1:0] raddr0,
  input                      ren1,
  input  [$clog2(WORDS)-1:0] raddr1,
  input                      wen,
  input  [$clog2(WORDS)-1:0] waddr,
  input  [7:0]               wdata,
  output [WORDS/8-1:0]       r0_pa,
  output [7:0]               r0_pb,
  output [WORDS/8-1:0]       r1_pa,
  output [7:0]               r1_pb,
  output [WORDS/8-1:0]       w_pa,
  output [7:0]               w_pb,
  output [7:0]               wd,
  output                     rclk0,
  output                     rclk1,
  output                     wclk
);
  rf_ctrl_core #(.WORDS(WORDS), .NRP(2)) u_core (
    .clk(clk), .rst_n(rst_n),
    .ren({ren1, ren0}), .raddr({raddr1, raddr0}),
    .wen(wen), .waddr(waddr), .wdata(wdata),
    .r_pa({r1_pa, r0_pa}), .r_pb({r1_pb, r0_pb}), .rclk({rclk1, rclk0}),
    .w_pa(w_pa), .w_pb(w_pb), .wd(wd), .wclk(wclk));
endmodule
