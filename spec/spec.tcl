# spec/spec.tcl -- the specification table of rf32x8_2r1w.
#
# One row per line of the customer's brief (../shared/brief/customer_brief.md, "Specification:").
# Every checker sources this file; no limit is written anywhere else.
#
# Fields of a row (a Tcl dict):
#   id        short name used by checkers and reports
#   brief     the brief's line, verbatim (a test matches it against the brief)
#   figure    the name a bench prints ("name value unit"); the checker reads exactly this figure
#   bench     the bench that prints it (bench/<bench>.tcl), or "layout" for area rows
#   cond      corners at which the row is held: a list of {process temp vdd} patterns ("*" = any)
#   kind      min (figure >= limit), max (figure <= limit), or range (limit = {vlo vhi}: func figure = 1
#             at every corner with VDD in the range, both ends present)
#   brief_limit  the brief's figure, in `unit`
#   limit     the project's limit, in `unit` (fixed at milestone 1, issue 2)
#   unit
#   reason    empty when limit == brief_limit; otherwise the engineering reason (hand analysis)
#   note      how the row is read (always filled)
#
# Corners: process tt ss ff x temp -40 27 110 C x VDD 1.62 1.80 1.98 V (27 points).

set SPEC_PROCESSES {tt ss ff}
set SPEC_TEMPS     {-40 27 110}
set SPEC_VDDS      {1.62 1.80 1.98}
# the short (CI) corner set: typical plus the extremes the rows name
set SPEC_SHORT     {{tt 27 1.80} {ss 110 1.62} {ff 110 1.98} {ss -40 1.62} {ff -40 1.98}}

set SPEC {
  {id supply brief {supply 1.8 V +-10%;}
   figure func_ok bench read cond {{* * *}} kind range
   brief_limit {1.62 1.98} limit {1.62 1.98} unit V
   reason {}
   note {Held as: at every corner whose VDD lies in the range (1.8 V -10 % .. +10 %), the read of a 0 and of a 1 on both ports and the write of both values complete correctly (func_ok = 1); both ends of the range must have been run.}}

  {id fread brief {250 MHz read at ss, 1.62 V, 110 C;}
   figure fmax_read bench read cond {{ss 110 1.62}} kind min
   brief_limit 250 limit 250 unit MHz
   reason {}
   note {fmax_read = 1 / (2 * max(t_eval, t_pre)) at 50 % duty: t_eval = clock rise to read data settled (90 %) at the output (the GBL's precharge pulse at the start of the evaluation is inside it); t_pre = clock fall to the discharged LBL back at 90 % VDD (the GBL holds the read data through the precharge phase).}}

  {id tlbl brief {LBL evaluation at most 600 ps;}
   figure t_lbl bench read cond {{* * *}} kind max
   brief_limit 600 limit 600 unit ps
   reason {}
   note {Internal read clock of the access (the clocked PA line of the word's group, 50 %: it clocks the row driver and, through the LBL half's precharge clock, releases the precharge) to LBL at 50 %: the row driver and the read-select rise are inside the figure, the macro's clock buffer and PA gate are not (they are in clock-to-read-data). Worst data pattern (one cell conducting, 15 leaking), conditional keeper design.}}

  {id tcq brief {clock to read data at most 1.6 ns;}
   figure t_clk2q bench read cond {{* * *}} kind max
   brief_limit 1.6 limit 1.6 unit ns
   reason {}
   note {Read-clock rise (50 %) to read-data output at 50 %, worst pattern, output loaded as in the bench.}}

  {id ugnm brief {UGNM at least 0.35 V at ff, 110 C;}
   figure ugnm bench ugnm cond {{ff 110 *}} kind min
   brief_limit 0.35 limit 0.35 unit V
   reason {}
   note {DC noise Vn on all 16 read selects of both LBLs, all cells storing the conducting value; UGNM = Vn where the NAND-merge output equals Vn. Conditional-keeper design, both keepers on (case 2); the PK1-only criterion (case 1) is checked by the T_keeper bench.}}

  {id snm brief {hold butterfly SNM at least 250 mV at ss;}
   figure snm_hold bench bitcell cond {{ss * *}} kind min
   brief_limit 250 limit 250 unit mV
   reason {}
   note {Largest square in each lobe of the hold butterfly, read ports loaded, the smaller lobe reported.}}

  {id wtrip brief {write trip at least 0.2 VDD;}
   figure wtrip_frac bench bitcell cond {{* * *}} kind min
   brief_limit 0.2 limit 0.2 unit VDD
   reason {}
   note {Write-bitline voltage at which the cell flips, as a fraction of VDD, with the write driver and write pass devices of the netlist (the smaller of writing 0 and writing 1).}}

  {id ileak brief {standby leakage at most 2 uA at ff, 110 C;}
   figure i_standby bench leakage cond {{ff 110 *}} kind max
   brief_limit 2 limit 2 unit uA
   reason {}
   note {Whole 32x8 array plus periphery, clocks parked in standby, read selects off, from the VPWR supply.}}

  {id eread brief {read energy at most 1.5 pJ per 8-bit port access;}
   figure e_read bench energy cond {{* * *}} kind max
   brief_limit 1.5 limit 1.5 unit pJ
   reason {}
   note {Supply charge x VDD per 8-bit port access at 250 MHz, averaged over data patterns, clock and precharge included.}}

  {id abit brief {bitcell at most 30 um^2;}
   figure a_bitcell bench layout cond {{- - -}} kind max
   brief_limit 30 limit 30 unit um^2
   reason {}
   note {Bounding box of the bitcell as it abuts in the array. Design target 12 um^2 is reported, not held.}}

  {id amacro brief {macro at most 0.02 mm^2.}
   figure a_macro bench layout cond {{- - -}} kind max
   brief_limit 0.02 limit 0.02 unit mm^2
   reason {}
   note {Bounding box of the macro GDS. Design target 0.006 mm^2 is reported, not held.}}
}

# Design rules: not lines of the brief (the brief's table above is unchanged), held by the same checker
# beside the specification rows at the same corners, because the circuit relies on them. Same fields as
# a row; brief_limit "-" (no brief figure); reason = the engineering reason for the rule.
set DESIGN_RULES {
  {id ckp_race brief {} figure tk_ratio bench read cond {{* * *}} kind min
   brief_limit - limit 1.0 unit ratio
   reason {The conditional keeper PK2 may turn on only after the worst-case LBL evaluation (paper, section 3: T_keeper at or after T_MAX; design point 1.25). Below 1 PK2 fights the discharging LBL: the race the keeper delay element exists to avoid. In this design a minimum PK2 against the 0.64 um read stack moves t_lbl by only a few ps, so the LBL-delay row alone would not see a halved delay element; this rule does.}
   note {tk_ratio = t_keeper / t_lbl at the same corner: the clocked PA line (50 %) to the PK2 gate of an LBL of the clocked half that stays high (50 %, falling) over the clocked PA line (50 %) to LBL (50 %), port 0, worst pattern (bench/read.tcl).}}
}
