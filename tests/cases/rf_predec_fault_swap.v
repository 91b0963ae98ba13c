// PLANTED FAULT overlay (tests only): rf_predec with PB lines 1 and 6 swapped on read
// port 0 (PORT == 0). Compiled by tests/t_rtl.tcl INSTEAD of rtl/rf_predec.v
// (with -DRF_PREDEC_EXTERNAL); both testbenches must then FAIL. Expected bad r0
// addresses: every a with a[2:0] in {1,6}; the proof pattern misreads words 1 and 14.
module rf_predec #(parameter WORDS = 32, parameter PORT = 0) (
  input                      en,
  input  [$clog2(WORDS)-1:0] a,
  output [WORDS/8-1:0]       pa,
  output [7:0]               pb
);
  localparam AW = $clog2(WORDS);
  wire [7:0] pb_ok;
  genvar i;
  generate
    for (i = 0; i < WORDS/8; i = i + 1) begin : g_pa
      assign pa[i] = en & (a[AW-1:3] == i);
    end
    for (i = 0; i < 8; i = i + 1) begin : g_pb
      assign pb_ok[i] = en & (a[2:0] == i);
    end
  endgenerate
  assign pb = (PORT == 0) ? {pb_ok[7], pb_ok[1], pb_ok[5:2], pb_ok[6], pb_ok[0]} : pb_ok;
endmodule
