# Porting note v1: 0.13 um dual-Vt CKP register file -> SKY130 rf32x8_2r1w

Source: Alvandpour, Krishnamurthy, Soumyanath, Borkar, "A Low-Leakage Dynamic Multi-Ported Register
File in 0.13 um CMOS", ISLPED 2001 (`docs/references/alvandpour2001_ckp_register_file.txt`).
Every figure below is produced by `make hand` (`reports/hand_analysis.md`, section numbers in
brackets); this note explains the choices, the report holds the numbers.

## 1. Device mapping (dual-Vt -> SKY130)

| role | 0.13 um (paper, dual-Vt) | SKY130 | why |
|---|---|---|---|
| read select M1 | high-Vt nfet | `nfet_01v8` (0.64/0.15) | SKY130 has no high-Vt nfet; the standard nfet is the higher of the two nfet thresholds |
| data pull-down M2 | low-Vt nfet | `nfet_01v8_lvt` | speed of the 2-stack |
| keepers PK0/PK1/PK2 | high-Vt pfet | `pfet_01v8_hvt` | as the paper |
| latch pull-ups, every pfet that is off in standby | - | `pfet_01v8_hvt` | at ff/110 C/1.98 V a minimum `pfet_01v8` leaks ~120x more than an hvt one; one 1 um standard pfet off in standby would use ~6 % of the 2 uA budget [1, 8] |
| precharge pfets (on in standby) | - | `pfet_01v8` | speed; they conduct no leakage while the clock is parked low |
| everything else | low-Vt | `nfet_01v8` | |

Supply 1.2 V -> 1.8 V +-10 %. SKY130's Vth/VDD is higher than the paper's process, so the
select-noise leakage is far smaller relative to C_LBL: the UGNM target is reached by almost any
keeper [3, 4]. That changes how the keepers are sized (section 3).

## 2. Organisation: 256x32 4R4W -> 32x8 2R1W

- Paper: 256 words, 16-cell LBLs, two-way NAND merge (32 words per NAND), 8-way dynamic GBL, 32 bits,
  4 read and 4 write ports, address decoded in the previous cycle, two-phase domino timing.
- Here: 32 words = two 16-cell LBLs per bit and read port, merged by one static NAND2. The GBL keeps
  its place as a dynamic stage but is one-way (one NAND output per bit); it isolates the NAND from
  the output wire and keeps the 64-word growth path unchanged. Since section 3g it also holds the read
  data: it is precharged by a short pulse at the start of each evaluation and latched by its keepers
  through the precharge phase, so no separate output latch is needed.
- 64 words: four 16-cell LBLs per bit and port, two NAND merges, a two-way dynamic GBL. The brief's
  "64-word option with a 4-way GBL" is reached with 8-cell LBLs (eight LBLs, four NAND merges, four-way
  GBL), which also halves C_LBL; the choice is left to the next release and costs one more keeper
  set per 8 words.
- Two read ports: port 0 senses Q, port 1 senses QB (symmetric loading of the storage nodes, as the
  paper's cell); port 0's output driver takes GBL and port 1's takes GB, so both ports return Q.
- One write port, single write bitline WBL per column: a pass nfet on the Q side (WBL -> Q, gate WWL)
  and a matched WWL device in a stack with a WBL-gated nfet on the QB side (pulls QB low when WBL = 1).
  A single nfet pass alone cannot write a 1 at ss/1.62 V (Q cannot rise above about VDD - Vth), so
  the second side is needed; it keeps one write bitline as in the paper's cell. 11 devices per cell.
- Timing: the controller (`rtl/rf_ctrl.v`) latches predecoded addresses while `clk` is high (precharge
  phase) and raises the read clocks while `clk` is low (evaluate); writes happen in the same low
  phase. Read data is held in the macro (the GBL's latch) and valid at the next rising edge.
- Clocking inside the macro (section 3g): a read port's clock reaches its rows only through four
  clock-gated PA lines (PAC = PA and clock, one per PA group of 8 words); the PAC lines of an LBL half
  make that half's precharge clock, so only the half that holds the word is precharge-released and
  its delay element and keeper NANDs run; the other half stays precharged.

## 3. Keepers, lambda and T_keeper/T_MAX as re-derived [4, 5]

- Keeper gates are driven by the NAND-merge output (the standard keeper's feedback); PK2's gate by a
  keeper NAND of the LBL and the delayed clock (Fig. 7 of the paper).
- The UGNM target (spec limit + 0.05 V guard band) is met by a minimum keeper at every length tried:
  the stack leakage at FF rises by about a decade per 0.13 V of select noise, so keeper width buys
  little UGNM (0.54 V with one minimum keeper, 0.59 V with two, at ff/110 C/1.98 V). The keeper length
  is set by contention: the shortest length at which a minimum PK1 costs at most 10 % of the read-
  stack current at SS and whose drawn device (W = 0.42) has a consistent model, L = 0.55 um (section 3g:
  sky130's pfet_01v8_hvt model bin at W = 0.42, L = 0.35 and 0.5 is broken at the ss corner).
- Case 1 (PK1 alone keeps the NAND output below the reference UGN level during T_keeper) does not
  bind: the leakage droop during T_keeper is tens of mV. PK2 is therefore the smallest device the
  UGNM allows, the minimum: its gate pulses on every access for each LBL that stays high, and the
  paper's PK2 = 3 PK1 would cost three times that energy for UGNM the target does not need.
  Re-derived **lambda = W(PK1)/W(PK2) = 0.42/0.42 = 1** (the paper: 0.25/0.75); W(PK0) = 0.84 um.
- T_MAX (SS, one cell conducting, 15 leaking) is taken from the internal read clock of the access, the
  clocked PA line (PAC) that starts both the row driver and the LBL half's precharge clock. There is one
  delay element per read port and LBL half (section 3g): three L = 0.25 inverters with standard pfets (the
  hvt pfet's ss corner is not slower than its tt one, so an hvt chain would not track the LBL path) and a
  CKD driver (1.68/0.84, L = 0.18) for the half's 8 keeper-NAND inputs and its CKD line. The hand
  analysis picks the four stages (T_keeper/T_MAX 1.40 at SS by its model); measured T_keeper/T_MAX
  (bench/read.tcl) is 1.79 at ss/110 C/1.62 V and 1.69..2.05 over the 27 points, lowest at ff/110 C/1.98 V
  (reports/spec_check.md, rule ckp_race), and 1.81..2.23 on the extracted macro at the short corners. T_keeper holds the half's precharge-clock path (PAC -> PCK), which runs beside
  the row driver (PAC -> RS): even without the delay element PK2 would turn on about when a worst-case LBL
  crosses its midpoint (section 3b).

## 3a. Design revisions made by the benches (first cut -> as built)

| item | first cut | as built | why |
|---|---|---|---|
| read stack (select, data) | 0.42/0.42 | 0.64/0.64 | LBL evaluation margin at ss/110 C/1.62 V (the LBL wire dominates C_LBL) |
| GBL | unfooted, wire to the array edge | local, beside the NAND merge in the central strip; precharged by a pulse at the start of the evaluation, feet on the pulse, a hold latch (pfet and nfet keepers on GB) | a local GBL removes its wire; the pulse and the latch remove the output latch and the clock across the strip (section 3g) |
| output latch | local clock inverter per bit | none: the GBL holds the data (section 3g) | energy: 4 clocked devices per bit and the inverted clock line |
| keepers | PK0 1.68/0.75, PK2 3 x PK1 | PK1 = PK2 = 0.42/0.55 | contention rule, energy, a consistent model bin (sections 3, 3g) |
| delay element | 12 x L = 0.5, hvt pfets | one per LBL half: 3 x L = 0.25, standard pfets, + CKD driver 1.68/0.84 L = 0.18 | tracking over the corners; the hand analysis' stage count; only the accessed half's runs (section 3g) |
| row clocking | the port clock into all 32 row NAND3s | the clock-gated PA line of the row's group into its NAND3 clock input | energy: one line of 8 rows toggles per access (section 3g) |
| write pass | 0.42 | 0.63 | write-trip margin at ss/110 C/1.62 V (0.246 -> 0.317 VDD) against mismatch |
| wire plan | every wire at minimum spacing | bitlines spread over the cell width, clocks at double spacing | the floorplan's own plan; extraction will check it |

Floorplan assumed by the wire estimates: words 0-15 above and 16-31 below a central periphery strip
that holds, per bit, the LBL precharge and keepers of both halves, the NAND merge, the GBL and the
output driver; row drivers, PA gates, half clocks, GBL pulse gates and delay elements in a column at the
side.

## 3b. The brief's planted circuit faults in this design

`make faults-brief` (reports/faults_brief_circuit.md, and the test `faults_brief` in `make test`)
applies each to a copy of the netlists and runs the checker at the row's worst corner; `make faults`
(reports/faults.md) puts them in one table with the layout and co-simulation faults:

- PK1 at a quarter of its strength: UGNM stays 0.60 V at ff/110 C/1.98 V (limit 0.35 V); the DC margin
  comes from the read stack's subthreshold slope, not from PK1 (a quarter of the keeper current moves
  the UGN point by about log10(4) x 0.13 V/decade = 0.08 V of the case-2 curve, and case 1 does not
  bind: the LBL droops tens of mV during T_keeper). **Not caught: the fault does not break the row in
  this design.** The test reports it as such (`-benign pk1_quarter`): its bench must run and its
  figures pass; it is never counted as caught.
- Delay element halved (the three L = 0.25 stages cut to one, the CKD driver kept): since section 3g
  T_keeper also holds the LBL half's precharge-clock path (PAC -> PCK), which runs beside the row driver
  (PAC -> RS), so half the element leaves T_keeper/T_MAX at 1.43 at ss/110 C/1.62 V (1.35 at ff/110 C/
  1.98 V; the element shorted out altogether still gives 1.05-1.4 over the short corners): PK2 still
  turns on after the worst-case evaluation. **Not caught: the fault does not break the rows (tlbl,
  ckp_race) in this design**; the test reports it as such (`-benign dly_half`). (Before section 3g it
  was caught by `ckp_race`, 0.86.) The checker's own fault for this rule is the keeper clock stuck high
  (`signoff/faults/ckd_stuck.tcl`: each keeper NAND's CKD input on VPWR, PK2 on from the start of every
  evaluation): **caught by the design rule `ckp_race`** (spec/spec.tcl, DESIGN_RULES: T_keeper/T_MAX >= 1
  at every corner; PK2's gate never falls after the clock), not by the LBL-delay row (433 ps against
  411 ps nominal: a minimum PK2 against the 0.64 um read stack).
- Write pass at minimum width: write trip 0.246 VDD at ss/110 C/1.62 V against 0.317 nominal and the
  0.2 VDD limit: the nominal row passes; **caught by the 30-seed Monte Carlo row** (mean - 3 sigma
  0.175 VDD, 2 of 30 samples below 0.2 VDD at ss/-40 C/1.62 V).

The faults assume keepers strong enough to matter, as in the paper's 0.13 um process. In SKY130 with
nfet_01v8 selects the keepers are minimum devices, so PK1 and PK2 faults stay within margin. The
checker itself is shown to fail on mis-sized key devices that do cross a limit (tests/t_faults_circuit.tcl).

## 3c. Mismatch Monte Carlo and the resizing it forced (issue 4)

`make mc` (30 fixed seeds, in `make test`; 5.2 min in the 2-core CI run of 2026-12-17, reports/ci_time.md)
and `make mc500` (500 seeds, 26 min on 4 jobs) run UGNM, hold SNM, write trip and the LBL delay on the
`*_mm` models (`reports/mc.md`).

| item | before | after | why | area cost |
|---|---|---|---|---|
| write-driver pull-up XP2 (pfet_01v8_hvt) | 1.68/0.15 | 2.52/0.15 | 500 seeds at ss/-40 C/1.62 V: 5 cells could not be written to 1 through the 1.68 um pull-up (WBL sagged under the cell's pull-down fight); write trip mean - 3 sigma 0.199 VDD < 0.2 | one device per bit column (8 in the macro): +0.84 um of gate width, about 0.3 um^2 per column in the periphery strip; none in the bitcell |

After the change the 500-seed run passes every figure: write trip min 0.261 VDD (mean - 3 sigma
0.255), SNM min 564 mV, UGNM min 0.53 V (mean 0.561), LBL delay max 464 ps (mean + 3 sigma 454 ps; re-run
2026-12-17 on the redesigned read clocking of section 3g: gated PA lines, per-half precharge clocks, L = 0.55 um
keepers). No keeper or latch needed resizing for mismatch.

## 3d. The macro after layout: what extraction showed (issue 6)

The macro `rf32x8_2r1w` is laid out whole (bitcell array, per-column periphery strip `colstrip`, driver
column `drvcol`), DRC- and LVS-clean, 47.9 x 115.5 um (0.0055 mm^2). Driven through its pins on the
extracted netlist (`bench/macro.tcl`, `make post-macro`, `reports/post_layout_macro.md`) it is about
twice as slow and twice as costly as its schematic:

| figure | schematic macro | extracted macro | limit |
|---|---|---|---|
| t_lbl tt / ss-110-1.62 | 191 / 299 ps | 404 / 653 ps | 600 ps |
| t_clk2q tt / ss-110-1.62 | 0.66 / 1.02 ns | 1.49 ns / read not complete in 2 ns | 1.6 ns |
| e_read tt / ff-110-1.98 | 1.15 / 1.59 pJ | 2.39 / 3.32 pJ | 1.5 pJ |

Where the time goes (tt, cycle A, port 0, bit 0; probe labels on the extracted layout; wire caps removed
in brackets): RCLK pin -> CK0 398 (181) ps, CK0 -> RS0 219 (135), RS0 -> LBL 185 (82), LBL -> M 185 (93),
M -> GBL 34 (14), GBL -> GB 118 (80), GB -> Z 138 (89), Z -> DOUT 209 (81). Removing the junction areas
instead changes little (e_read 2.25 pJ): the **wiring capacitance** is the cause. It is about equal to
the gate load everywhere: CK0 carries 108 fF of wire (four full-width met1 lines per column in the strip
plus their met2 ties, and the 115 um CK track of the row drivers), each LBL 16 fF (the far LBLs run 27 um
through the strip), each DOUT bar 14 fF.

Where the energy goes (schematic macro, ff/110 C/1.98 V, per cycle with both ports reading, supplies split
by block): clock buffers 0.42 pC, delay elements 0.13, row drivers 0.08, LBL precharge/keepers/keeper NAND
0.52, GBL 0.20, NAND merge 0.09, output latch 0.07, output driver 0.10 (per port access: half of it,
x VDD = 1.58 pJ). The pre-layout energy bench (one column with lumped loads) gave 1.23 pJ there: it
underestimates the real macro by 25 %, and its wire estimates were about half the extracted wiring.

What it takes (the next design iteration; the limits stay):
- timing: clock buffers and output drivers sized for the extracted loads (RCLK -> CK0 and Z -> DOUT are
  a third of the path), GB and Z inverters x2, NAND merge x1.5;
- energy: (1) precharge released late: the LBL precharge turns on at the clock's fall while the read
  select is still high for ~150 ps (a crowbar through the read stack of every discharged LBL); a
  precharge clock = CK or CKD ends it; (2) per-half clock gating: only the LBL half that holds the word
  is clocked (half the precharge gates, keeper NANDs and K2 pulses); (3) the row drivers' clock: 32 NAND3
  inputs and a 115 um track per port on CK; gating the clock into the 4 PA lines instead takes them off;
  (4) the strip: one clock line per port and column, the far LBL routes shortened (the periphery cells
  reordered), shorter output bars. Even so, 1.5 pJ at ff/1.98 V post-layout needs the switched
  capacitance per access cut by more than half; each step is re-measured with `make post-macro`.

Measured steps toward it (this session; netlist copies in build/exp, not in the design yet):

| change | how measured | e_read tt / ff-110-1.98 | t_clk2q ss-110-1.62 | t_lbl ss-110-1.62 |
|---|---|---|---|---|
| as built | extracted macro | 2.39 / 3.32 pJ | read incomplete at 250 MHz | 653 ps |
| as built | macro schematic | 1.15 / 1.59 pJ | 1.02 ns | 299 ps |
| + precharge clock PCK = CK or CKD (late precharge) | macro schematic | 1.05 / 1.49 pJ | - | - |
| + row drivers clocked through the 4 PA lines (PAC = PA and CK; rows NAND2 of PAC, PB) | macro schematic | 1.01 / 1.42 pJ | - | - |
| clock buffers x2, output drivers x2 | extracted macro, device widths scaled in the netlist | 2.53 pJ (tt) | 2.00 ns, function passes | 595 ps |
| + NAND merge, GB inverter, row-driver output x1.5-2 | the same | - | 1.94 ns | 593 ps |

So sizing alone makes the macro work at 250 MHz at ss but leaves clock-to-data near 2 ns (limit 1.6): the
path has eleven stages (two clock-buffer inverters, NAND3 and inverter of the row driver, read stack, NAND
merge, dynamic GBL, GB inverter, latch, Z inverter, output driver). The brief keeps the GBL, so the stages
stay; what can move is the load on them.

**Taken into the design (this session).** Clock buffers x2.5 (stage 2: 16.8/8.4 um, the largest that the
strip's driver stack holds: x3 does not fit the 33 um strip height) and output drivers x2 (outdrv: two
pfet fingers). Signed off again (DRC 0, LVS clean for colstrip, drvcol and the macro). On the extracted
macro (`reports/post_layout_macro.md`) the macro now reads correctly at 250 MHz at ss/110 C and ss/-40 C,
and t_lbl passes at every short corner (ss: 584 / 553 ps); t_clk2q is still 1.96 / 2.14 ns at ss and the
energy rose by 8 % at tt (2.39 -> 2.59 pJ: bigger buffers).

Where the ss/-40 C/1.62 V read goes now (extracted macro, port 0, bit 0, cycle A, 50 % points, in ps):
RCLK pin -> CK0 333, CK0 -> RS 312, RS -> LBL 250, LBL -> M 410, M -> GBL 82, GBL -> GB 199, GB -> Y 141,
Y -> Z 179, Z -> DOUT 235 (total 2.14 ns). The slowest stages are the rising outputs of hvt pfets at cold
ss (NAND merge, GB inverter, output driver): a pfet that is off in standby is hvt for leakage, and the
standard pfet leaks 127 nA/um at ff/110 C/1.98 V against 0.38 nA/um for the hvt one (one ngspice
operating point), so swapping the 40 um of NAND-merge pfets alone would cost 5 uA against the 2 uA limit.
Wider hvt pfets in the GB inverter and the latch do not fit the 3.81 um column at one finger (tried: DRC
errors in gbl_s and rdlatch_s); they need the two-finger treatment outdrv got.

**Where the read energy goes** (extracted macro before this sizing, tt, four cycles with both ports
reading = 8 port accesses, 19.1 pJ measured; per node: its extracted wire C plus gate and junction C of
the devices on it, times its rising swing, times VDD; sums to 19.5 pJ): the two internal read clocks CK0/CK1
6.2 pJ (31 %; each 228 fF: 108 fF wire, 120 fF gates, of which 32 row-driver NAND3 inputs ~55 fF), their
inverted clocks CKB 1.45 pJ (7 %), the delayed clocks CKD 1.12 pJ (6 %, 40 fF of wire each), the 32 keeper
NAND outputs K2 1.38 pJ (7 %: every LBL that stays high toggles its K2 each cycle), the LBLs ~2.8 pJ (14 %),
the M nodes 0.9, the read selects 0.8, GBL/GB/latch/outputs the rest. The clock system (CK, CKB, CKD, K2)
is half of the read energy. What it would take to reach 1.5 pJ at ff/110 C/1.98 V (3.5 pJ measured now):
the row drivers off CK (clock the four PA lines instead: -30 % of CK), one CK line per port through the strip
instead of four, per-half precharge and keeper clocks (only the half that holds the word is clocked), and
the late precharge (PCK = CK or CKD, -9 % measured); by this breakdown those together remove about 35-40 %,
which still leaves the ff/1.98 V corner above 1.5 pJ. The energy row is therefore not closed in this
release; the limit stays as the brief set it.

## 3e. Corrected benches, the delay element, and where the energy goes (2026-12-16)

**Bench defect found and fixed.** The column benches (bench/lib.tcl `bench::context`, `bench::decoder`;
bench/tkeeper.tcl) stood for the bits and rows they do not simulate with load devices written
`mult=N`. The sky130 device subckts take `mult` only for the mismatch sigma
(`AGAUSS(...)/sqrt(l*w*mult)`); the device itself is not multiplied (checked: an inverter's delay into
`mult=14` equals its delay into one device; `m=14`, ngspice's instance multiplier, gives 4.5 times
it). Every pre-layout column figure therefore saw 1/N of the CK, CKB and CKD loads of the other seven
bits, of the other 31 row drivers' clock inputs, of the other seven cells on a read select, and half
the DOUT load. The loads now use `m=N`. Effects (column benches, before the delay-element change below):

| figure, corner | `mult` (as reported before) | `m` (corrected) |
|---|---|---|
| e_read, ff/110 C/1.98 V | 1.396 pJ | 1.687 pJ (the macro schematic, every block simulated: 1.73 pJ) |
| e_read, ff/-40 C/1.98 V | 1.284 pJ | 1.555 pJ |
| e_read, tt/27 C/1.80 V | 1.054 pJ | 1.268 pJ |
| t_lbl / t_clk2q, ss/110 C/1.62 V | 361 ps / 0.987 ns | 407 ps / 1.076 ns |
| T_keeper/T_MAX, ss/110 C/1.62 V | 1.36 | 2.00 |

So the pre-layout read energy exceeds the brief's 1.5 pJ at 1.98 V: the design does not meet the energy
row even before layout, and the corrected column agrees with the independent macro-schematic bench. Over
the 27 points (`make sweep`, with the delay element below): every 1.98 V point fails, 1.54..1.73 pJ
(worst ss/110 C/1.98 V), every 1.62 V and 1.80 V point passes (at most 1.38 pJ). The limit stays
(section 5, milestone 1); `make spec-report` and `make test` (spec_short, at ff/110 C and ff/-40 C,
1.98 V) hold the row and fail on it.

**Delay element.** With the loads right, the delay element's last stage -- a minimum L = 0.25 inverter
driving the CKD inputs of 16 keeper NANDs -- put T_keeper at 2 T_MAX, and on the extracted macro it
was worse: at ss/-40 C/1.62 V the delayed clock CKD0 reached only 0.42 V inside the 2 ns evaluation
phase (a CKD0 probe label added to a throwaway copy of bench/macropex.tcl, bench/macro.tcl), so PK2
never turned on there: the conditional keeper did not work at that corner. The element is now five
L = 0.25 stages and a CKD driver 1.68/0.84 at L = 0.18 (7 nA/um off at FF, 110 C): T_keeper/T_MAX
1.26..1.52 over the 27 points on the column bench, 1.37 on the column with the extracted LBL slice
(ss/110 C/1.62 V); the hand analysis now models the driver and its load and arrives at the built
six stages and 1.26 at SS (reports/hand_analysis.md section 5). Its cost: on the extracted macro the
read energy rises by 3 % (tt) to 11 % (ss/-40 C), the CKD and keeper-NAND nets now switching
fully where before they did not; clock-to-data does not move (2.135 / 1.959 / 1.209 ns at ss/-40,
ss/110, tt).

**Where the read energy goes after layout** (`make post-macro`, reports/post_layout_macro.md, energy
by cycle). Each cycle is now taken from its clock's rising edge to the next one, so that it holds its
evaluation and the whole precharge after it. The first version of this table started the cycle 0.45 ns
into the precharge. At ss the LBL recharge takes ~1.1 ns, so part of each cycle's recharge was booked to
the next cycle. Together with a split that treated rising and falling outputs alike, that put the
output pulses at 22-24 % of e_read. **That figure was wrong.**

As measured now (extracted macro, tt):
- 8 LBLs discharging, with what follows from them (NAND merge, GBL, GB), cost 1.52 pJ against 8 that
  stay high. The two estimates of this (C - F and D - E) agree within 5 %, so the linear model holds.
- One falling 8-bit output transition costs 0.32 pJ (~12 fF per bit of internal nodes).

The output latch is transparent in the evaluate phase and its input GB is precharged low, so an output
returns to its precharge value when the latch opens: port 0 pulses on a 1 -> 1 read, port 1 on a
0 -> 0 read. For random data that is two pulses per 8-bit access. The bench schedule cannot separate the
rising half of a pulse (every cycle has one rising 8-bit output transition). By hand, a pulse charges
about 40 fF per bit once (latch output, output driver, the 14 fF DOUT bar, the 5 fF pin load):
2 x 40 fF x VDD^2 = 0.26 pJ at 1.8 V, about 10 % of e_read after layout.

DOUT is valid only from t_clk2q after the clock's rising edge to the next rising edge (the datasheet's
timing diagram). A user sampling at the end of the evaluate phase never sees the pulse.

**Measured what-ifs (exploratory: netlist and bench copies outside the repository, schematic level unless
the row says otherwise; none is in the design, none has a make target, none is held by a check).**

| change | bench | effect |
|---|---|---|
| row drivers clocked through the four PA lines (PAC = PA and CK per PA line; rows NAND2(PAC, PB) + inverter) | column energy, corrected loads | e_read -2.2 % (ff/110/1.98), -3.0 % (tt) |
| late precharge: LBL precharge on PCK = CK or CKD | column energy / read | e_read +2.4 % (ff/110/1.98): the PCK driver costs more than the crowbar it removes; t_pre 0.71 -> 1.51 ns (ss/110) |
| glitch-free set/reset output: GB sets the output node, the two keeper-NAND outputs K2 (both low = both LBLs still high after T_keeper, the paper's dual output) reset it through two series pfets | macro schematic, ss/-40/1.62 | e_read -5 %; the set path 0.955 -> 0.781 ns; the reset path waits for T_keeper: 1.82 ns with the old delay element |
| per-half precharge and keeper clocks (2026-12-17, with the CKD wire): CKA/B = CK and (PA0 or PA1) / (PA2 or PA3) through a NAND2 + inverter (2.52/1.26) per half, one delay element per half; only the half that holds the word is clocked, so the 8 LBLs of the other half keep their precharge on and their keeper NANDs quiet | column energy (5-cycle pattern, both halves read) | e_read -1.8 % (ff/110/1.98: 1.743 -> 1.712 pJ), -1.6 % (tt: 1.329 -> 1.307); column -8.6 % per bit (the K2 pulses of the idle half), shared drivers +4.7 % (the gates, the select decode, a second delay element); LBL timing unchanged |
| the read clocks' wire as planned (2026-12-17): every capacitance on CK0 and CK1 in a copy of the extracted macro scaled to 45 % (110 / 106 fF -> 50 / 48 fF, about one strip line per column instead of four; an approximation of the layout change, coupling scaled with it) | extracted macro (bench/macro.tcl) | e_read -9.4 % (tt: 2.68 -> 2.43 pJ), -9.7 % (ss/-40/1.62: 2.21 -> 1.99 pJ); t_clk2q 2.135 -> 2.007 ns (ss/-40/1.62), 1.209 -> 1.141 ns (tt); function passes |
| standard-Vt L = 0.18 pfets in the NAND merge, GB inverter, latch pass gate, output driver, clock-buffer stage 2 | macro schematic, ss/-40/1.62; leakage | t_clk2q -6 % (0.963 -> 0.903 ns); standby 0.12 -> 0.52 uA at ff/110/1.98 |

pfet choice (one operating point each, W = 1 um): off-current at ff/110 C/1.98 V 127 / 7.1 / 0.016 nA
(pfet_01v8, L = 0.15 / 0.18 / 0.25) and 0.38 nA (pfet_01v8_hvt, L = 0.15); on-current at ss/-40 C/1.62 V
103 / 76 / 52 and 65.6 uA.

**What the energy row needs.** At 1.98 V, 1.5 pJ is 380 fF of full-swing charge per 8-bit access. A lean
version of this read path -- one read-select line (~25 fF), four discharging LBLs (4 x 27 fF), their
NAND, GBL and GB nodes (4 x 20 fF), glitch-free outputs (4 x 30 fF with a 5 fF load), a clock reduced to
the selected half's precharge, the GBL and the latch (~70 fF), the keeper clock (~30 fF) -- is about
430 fF, 1.7 pJ at 1.98 V before crowbar, 1.4 pJ at 1.8 V. The brief's figure is reachable at typical
supply with a periphery redesign (glitch-free output, shorter clock and output wires: after layout the
clock lines are the largest single item), not at ff/1.98 V with the brief's read path; the row's
condition (every corner) was fixed at milestone 1 and is the customer's to revisit, not ours. Per-half
clocking, once counted on for a large share, measured -1.8 % (table above): the K2 pulses it saves are
half eaten by the gating.

## 3f. Keeper timing after layout (2026-12-17)

**A measurement window, found by CI.** On the column with the extracted LBL slice (the CI's post-layout
read rows) T_keeper is taken in cycle B, on LBL0A's own PK2 gate. The window opened at 5 ns, inside the
precharge after cycle A: at ss/-40 C/1.62 V LBL0A is back high at 5.06 ns while CKD, delayed like its
rise, is still falling, so the keeper NAND pulses its output low for 0.2 ns. PK2 then only helps the
precharge, and the gate is back at VDD 0.9 ns before the next clock edge -- but the window took that
pulse for T_keeper (-1136 ps) and the rule ckp_race failed in CI. The window now opens at the cycle-B
pin edge (6 ns): 798 ps, ratio 1.58.

**T_keeper on the whole extracted macro.** bench/macropex.tcl now puts probe labels on CKD0 and on the
PK2 gates of bit 0's two port-0 LBLs; bench/macro.tcl measures T_keeper on the LBL that stays high in
cycle A and the lowest PK2 gate voltage of the LBL that discharges in cycles A, C and D (C follows a
cycle in which that LBL stayed high and its PK2 was on, so a keeper clock still high at the next
evaluation would show there). reports/post_layout_macro.md, extracted macro:

| corner | t_lbl | CK0 -> CKD0 | T_keeper | T_keeper / t_lbl | PK2 gate min (discharging LBL) |
|---|---|---|---|---|---|
| tt/27 C/1.80 V | 365 ps | 662 ps | 753 ps | 2.06 | 0.978 VDD |
| ss/110 C/1.62 V | 579 ps | 905 ps | 1100 ps | 1.90 | 0.983 VDD |
| ff/110 C/1.98 V | 301 ps | 491 ps | 536 ps | 1.78 | 0.981 VDD |
| ss/-40 C/1.62 V | 550 ps | 1064 ps | 1291 ps | 2.35 | 0.964 VDD |
| ff/-40 C/1.98 V | 254 ps | 491 ps | 531 ps | 2.10 | 0.975 VDD |

PK2 never turns on during a discharge, and it turns on inside the evaluation phase at every short
corner (the rule ckp_race now holds the extracted macro too, in reports/spec_check.md). The Liberty
views were re-characterised on the labelled netlist: every figure identical (labels change no device).

**The CKD wire was missing from the column benches.** bench::context loaded CKD with the 16 keeper-NAND
inputs but no wire, and the hand analysis counted one line across the strip where the layout has two
(one per LBL half, pgeom(colstrip,CKD0,all)). Both now carry two lines. Column bench: T_keeper/T_MAX
1.255 -> 1.466 at ff/110 C/1.98 V, 1.37 -> 1.55 at ss/110 C/1.62 V (1.47..1.86 over the 27 points);
e_read +4 % (ff/110 C/1.98 V 1.674 -> 1.743 pJ; over the 27 points every 1.98 V point fails, 1.60..1.79
pJ, every 1.80 V and 1.62 V point passes, at most 1.43 pJ). The hand analysis still chooses six
stages, now at 1.39 (SS). The wire plan is still short of the layout: on the extracted macro the CKD0
net carries 40.6 fF of wire and coupling capacitance (planned now: 15.2 fF) and CK0 110 fF (planned:
28.4 fF; four met1 lines per column in the strip where the plan has one). That is why the column benches
stay faster and cheaper than the extracted macro; the spec check holds both.

**What it means.** With the wire right, the delay element puts PK2 on at 1.5-1.9 T_MAX on the column
and 1.8-2.4 on the extracted macro, later than the paper's 1.25 design point. Delay does not suffer (PK2
never fights the evaluation); what is given away is the window in which PK1 alone holds a high LBL
against noise. The hand analysis bounds it: the case-1 UGN level with T_keeper doubled is 0.607 V
(reports/hand_analysis.md, section 4), far above the 0.35 V limit, because the droop during T_keeper is
tens of mV in this design. The UGNM bench's transient case (noise on the selects before the clock edge,
PK1 alone until the real delay element turns PK2 on) shows the same trade at a measurable scale: 0.55 V
at ff/110 C/1.62 V (0.60 V before the wire was in the bench), now the design's lowest UGNM figure
(limit 0.35 V). The hand analysis picks six stages at 1.39 because its average-current
delay model is optimistic for both sides of the ratio, and not equally: at SS it gives T_MAX 244 ps
(the column bench at ss/110 C/1.62 V: 407 ps) and T_keeper 338 ps (bench: 630 ps). Not retuned in
this release: two stages fewer would bring the column to about 1.15-1.2 while the extracted macro
stayed above 1.5, because after layout the gap is in the wiring (CKD0 40.6 fF, and CK0 -> CKD0 905 ps
at ss/110 C), not in the stage count. The next layout iteration (the plan's one clock line per strip)
and a hand model calibrated against the benches come first; the stage count must still come from the
hand analysis, not from a fit to the bench.

## 3g. The read clocking redesigned for the energy row (2026-12-17)

Sections 3d-3f describe the design before this change; their figures are history.

**Why.** The energy row failed at every 1.98 V point (1.60-1.79 pJ on the column bench, limit 1.5 pJ) and
after layout at every short corner (2.2-3.5 pJ). A supply split of the column bench at ff/110 C/1.98 V
showed where it went: the port's clock buffer 623 fJ (36 %; the clock reached the 32 row drivers, the 16
LBL precharge devices, 8 GBL precharge devices and feet and the 8 output latches through a 25 um
second stage), the delay element and the CKD line 173 fJ, the row driver 100 fJ, the eight columns 847 fJ
(of which the keeper-NAND pulses of the LBL half that was not read and the output latch). Sizing could not
close it: each of the measured what-ifs of section 3e gave 2-10 %.

**What changed** (netlist/drivers.sp, read_path.sp, lbl_periph.sp; the macro schematic
bench/gen_macro.tcl; the layouts):

1. *Clock-gated PA lines.* A read port's clock reaches its rows only through four PA gates (pagate:
   PAC = PA and CK, NAND2 + inverter); a row's NAND3 takes its group's PAC line on its clock input (its
   PA input is then redundant; the cell is the write port's, whose clock stays the write clock). One PAC
   line of 8 row inputs toggles per access instead of 32 row inputs on the port clock.
2. *Per-half precharge clocks and delay elements.* The PAC lines of an LBL half make that half's
   precharge clock (halfclk: PCK = PAC_a or PAC_b, NOR2 + inverter). Only the half that holds the word is
   released from precharge; the other half stays precharged, its keeper NANDs quiet. Each half has its own
   delay element (PCK -> CKD), driving that half's 8 keeper NANDs and one CKD line.
3. *The GBL holds the data; no output latch.* The GBL is precharged by a pulse at the start of each
   evaluation (gblpre: PREN = NAND3(CK, PCKN_A, PCKN_B), low from the clock edge until the accessed half's
   PAC line has risen) and is then pulled down by the NAND merge through a foot on PREN; a pfet keeper and a
   footed nfet keeper on GB hold either value through the precharge phase and standby. Port 0's output
   driver takes GBL, port 1's GB. The four clocked latch devices per bit and the inverted clock line are
   gone, and the port clock no longer crosses the strip: CK drives four PA gates and the pulse gate, all in
   the driver column. The pulse ends with the read select (both two gates after the PAC line), before the
   selected LBL can have fallen, and the feet keep a late edge from fighting the precharge.
4. *Clock buffer* sized for that load: 0.84/0.42 and 2.52/1.26 (it was 4.2/2.1 and 16.8/8.4).
5. *Delay element* (per half): the hand analysis re-derives its stage count with T_MAX and T_keeper both
   from the PAC line, T_keeper = t(PAC -> PCK) + T_delay + T_NAND: four stages, 1.43 at SS by its model.
6. *Keepers at L = 0.55.* sky130's `pfet_01v8_hvt` at W = 0.42, L = 0.5 (the keepers' drawn size) is a
   broken model bin at the ss corner: at ss/110 C it drives 3.5 times its tt current (71 uA against 20 uA
   at Vgs = Vds = 1.8 V) and leaks 1.2-2 uA with its gate at the source (tt, ff: 2-4 pA); L = 0.35 and 0.45
   are also off at ss/-40 C, while L = 0.55, W = 0.50 and W = 0.84 are normal. Every ss bench before this
   change simulated strong, leaky keepers (and in the first cut of the new GBL its keeper leaked 2 uA
   while the GBL held a 0, most of the ss excess energy). The hand analysis now checks the model of the drawn keeper at every length and
   corner (section 4 of reports/hand_analysis.md) and picks L = 0.55, the first consistent length within
   the 10 % contention budget; PK0, PK1, PK2 and the GBL keeper are drawn at 0.55.
7. *The half clock's falling edge* (the NOR's series pfets 1.68, the inverter's nfet 1.26) is sized for a
   quick reset: on the first extracted macro the keeper clock of a half that had just been read (its PK2
   on) fell only 1.4-1.8 ns after the clock at ss, so PK2's gate was still low at the next clock edge
   (pk2_gate_min -0.04 VDD at ss/-40 C; it recovered 0.2 ns later, before the read select rose). The
   column bench: PAC falling -> PCK falling 0.51 -> 0.30 ns, -> CKD falling 1.03 -> 0.79 ns at ss/-40 C.

**Results** (column benches over the 27 points, `make spec-report`, reports/spec_check.md; the extracted
macro through its pins at the short corners, `make post-macro`, reports/post_layout_macro.md):

| figure, corner | before: column / extracted macro | after: column / extracted macro | limit |
|---|---|---|---|
| e_read ff/110 C/1.98 V | 1.743 / 3.48 pJ | **1.344** / 2.381 pJ | 1.5 pJ |
| e_read ff/-40 C/1.98 V | 1.623 / 3.264 pJ | 1.255 / 2.248 pJ | 1.5 pJ |
| e_read tt/27 C/1.80 V | 1.329 / 2.679 pJ | 1.018 / 1.857 pJ | 1.5 pJ |
| e_read ss/110 C/1.62 V | 1.129 / 2.267 pJ | 0.911 / 1.509 pJ | 1.5 pJ |
| e_read ss/-40 C/1.62 V | 1.106 / 2.207 pJ | 0.782 / 1.444 pJ | 1.5 pJ |
| t_clk2q ss/110 C/1.62 V | 1.076 / 1.959 ns | 1.114 / 1.894 ns | 1.6 ns |
| t_clk2q ss/-40 C/1.62 V | 1.146 / 2.135 ns | 1.155 / 1.985 ns | 1.6 ns |
| t_lbl ss/110 C/1.62 V | 407 / 579 ps | 416 / 590 ps | 600 ps |
| T_keeper/T_MAX (27 points / short corners) | 1.47-1.86 / 1.78-2.35 | 1.69-2.05 / 1.81-2.23 | >= 1 |
| standby, ff/110 C/1.98 V | 0.129 uA | 0.134 uA | 2 uA |
| macro (GDS box) | 0.00559 mm^2 | 0.00596 mm^2 (drvcol 17.29 -> 21.40 um wide, the strip 33.07 -> 31.01 um tall) | 0.02 mm^2 |

Every pre-layout row now passes at all 27 points: the read energy is at most 1.344 pJ (1.22-1.34 pJ at
1.98 V, at most 1.08 pJ at 1.80 V). After layout the read energy drops by 31-34 % at every short corner
but still fails at four of them (tt, ss/110 C/1.62 V by 0.6 %, both ff); clock-to-data still fails at ss
(1.89 / 1.99 ns), about where it was. Both are wire-bound, as section 3d found: the extracted netlist has
about twice the column bench's switched capacitance.

**Where the post-layout energy goes** (`make post-energy`, reports/post_layout_energy.md: the extracted
wire capacitance of every net x VDD x its rising steps over the e_read cycles, nets named by what they
connect to). Per port access, tt / ff-110 C-1.98 V: supply 1.853 / 2.386 pJ, of which wire 1.009 / 1.201
pJ, the 5 fF DOUT bench load 0.07 / 0.08 pJ and the devices 0.78 / 1.11 pJ. The wire share by class (tt):
LBLs 250 fJ (32 nets, 13.8 fF each: met1 along 16 cells under the met2 word lines and met3 straps), DOUT
bars 179 fJ (16 met3 bars of 12-14 fF from the strip to the bottom edge, and each output rises twice per
data rise: the GBL pulse), NAND outputs 74, PAC lines 73 (20 fF each), GBL/GB 70, PREN 61 (the pulse
lines cross all eight columns and toggle every cycle), read selects 61, CKD 53, PCK 52, clock buffer
output 47, the rest 89 fJ. Two conclusions for the next iteration: (1) at ff/110 C/1.98 V the devices
alone take 1.11 pJ and the DOUT load 0.08 pJ, so the limit leaves 0.31 pJ of wire per access -- a quarter
of what the layout has (1.20 pJ); no rerouting of one class closes it, the devices' share must fall too, and (2) the largest single items are the LBL wire (a bitcell with the
LBLs in met2 or wider-spaced met1) and the DOUT bars with their pulses (an output stage that does not
pulse, or DOUT pins at the strip). Clock-to-data at ss is wire-bound the same way: at tt the extracted
chain RCLK -> clock buffer -> PAC -> LBL -> NAND -> GBL -> DOUT takes 152 / 203 / 383 / 179 / 88 / 134
ps against 95 / 109 / 181 / 76 / 55 / 55 ps on the schematic (the LBL's own wire slows both its fall and
the NAND that senses it; the output driver, 1.68 / 0.84 um, drives 12-17 fF of DOUT bar and load).

**Can sizing close clock-to-data at ss? Not within the leakage row** (what-ifs on the extracted netlist:
device widths or models edited in build/netdir/macropex, the wires as drawn, bench/macro.tcl at
ss/-40 C/1.62 V, baseline 1.985 ns and 1.444 pJ). The worst transition is port 1's 1 -> 0 (cycle D): its
data passes the GBL hold latch's inverter (0.84 / 0.42) before the output driver. Doubling one group at a
time: output drivers 1.995 ns (the GB inverter then drives more), NAND-merge pfets 1.899, PA gates' inverters
1.885 (t_lbl 551 -> 503 ps), clock buffer 1.938, GB inverter 1.886. All five doubled: 1.637 ns, with the
GB inverter tripled 1.607 ns, the read energy +4.5 % (1.51 pJ) and PK2's gate dipping to 0.21 VDD at the
next edge (the read select now starts sooner after the keeper clock's fall). Standard-Vt pfets in the
NAND merge, the GB inverter and the output drivers on top give 1.536 ns, but these pfets are off in
standby and `pfet_01v8` leaks 114 nA per um at ff/110 C/1.98 V (W = 2.52: 288 nA, hvt 0.1 nA): 9 uA
for the NAND-merge pfets alone against the 2 uA row. So clock-to-data needs the same lever as the energy:
less LBL and DOUT wire (the LBL alone is 383 of the 1138 ps at tt), not bigger gates.

Keeper clock reset after layout: bench/macro.tcl's pk2_gate_min is the lowest PK2 gate voltage of a
discharging LBL from the clock's rising edge to the end of its evaluation. At ss/-40 C/1.62 V it is
0.39 VDD on the extracted macro, in cycle G, whose LBL half was read in F with its PK2 on: the keeper clock
is still falling at the clock edge. It is back at VDD 0.2 ns after the edge and 0.35 ns before the clocked
PA line starts the read select (waveform of build/netdir/macropex at that corner: K2 1.60 V at 34.2 ns,
PAC0_2 rising from 34.45 ns), so PK2 is off before the LBL can start to fall; at 250 MHz the margin is that
0.35 ns. A keeper clock released at once by the half clock's falling edge (CKD = PCK and its delayed copy,
or a chain skewed for a fast fall: 0.79 -> 0.60 ns reset on the column at ss/-40 C, +10 fJ per access) is
the remedy if the macro is clocked faster.

Planted faults: the brief's "delay element halved" no longer breaks a row (section 3b: T_keeper holds the
half clock's path); the keeper clock stuck high is the fault that shows `ckp_race` catching a fighting PK2.

## 4. The paper's relative gains (Table 1): to compare later, never pass marks

| (normalised to standard all-LVT) | LVT standard | LVT CKP | DVT standard | DVT CKP |
|---|---|---|---|---|
| bit-line evaluation delay | 1 | 0.81 | 1.12 | 0.93 |
| total local read delay | 1 | 0.90 | 1.05 | 0.96 |
| robustness | 1 | 1 | 1.96 | 1.96 |
| contention | 1 | 0.24 | 0.95 | 0.17 |
| leakage power | 1 | 1 | 0.21 | 0.21 |

These are re-measured on this design by the benches (`reports/ckp_vs_pk0.md`, issue 3), for an
all-LVT variant and the mapped dual-Vt design, and reported beside the paper's figures.

## 5. Specification decisions (milestone 1)

All eleven limits are confirmed as the brief wrote them (`reports/hand_analysis.md` section 10).
The LBL-evaluation figure is defined from the internal read clock at the LBL (the row driver is
inside it, the macro's clock buffer is in clock-to-read-data).
