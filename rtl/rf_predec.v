// rf_predec -- address predecoder for one port of the rf32x8_2r1w macro.
//   pa = one-hot of a[AW-1:3] (WORDS/8 lines), pb = one-hot of a[2:0] (8 lines).
//   The macro's row driver forms select[w] = pa[w>>3] & pb[w&7] & phase-clock.
//   en = 0 drives every line low (a disabled port toggles no select line).
// PORT is an instance tag only (0..NRP-1 read ports, NRP = write port); the logic
// ignores it, test overlays (tests/cases/rf_predec_fault_*.v) use it to hit one port.
module rf_predec #(
  parameter WORDS = 32,
  /* verilator lint_off UNUSEDPARAM */
  parameter PORT  = 0
  /* verilator lint_on UNUSEDPARAM */
) (
  input                      en,
  input  [$clog2(WORDS)-1:0] a,
  output [WORDS/8-1:0]       pa,
  output [7:0]               pb
);
  localparam AW = $clog2(WORDS);
  genvar i;
  generate
    for (i = 0; i < WORDS/8; i = i + 1) begin : g_pa
      localparam [AW-4:0] K = i;
      assign pa[i] = en & (a[AW-1:3] == K);
    end
    for (i = 0; i < 8; i = i + 1) begin : g_pb
      localparam [2:0] K = i;
      assign pb[i] = en & (a[2:0] == K);
    end
  endgenerate
endmodule
