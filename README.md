# rf32x8_2r1w — SKY130 32x8 2R1W dynamic register file with a conditional keeper

A 32-word x 8-bit register-file macro with two read ports and one write port for SKY130 at 1.8 V,
ported from the 0.13 um dynamic register file with a conditional keeper (CKP) of Alvandpour et al.
(`docs/references/`). Read path: single-ended read selects, 16-cell dynamic local bitlines (LBL)
with a fixed keeper PK1 and a conditional keeper PK2, a two-way static NAND merge, a dynamic global
bitline (GBL) that holds the read data (a keeper latch; no separate output latch). The customer's brief is `../shared/brief/customer_brief.md`;
the specification table is `spec/spec.tcl`.

## Set-up on a fresh machine

    make
    make test

`make` runs the preflight, the hand analysis (`reports/hand_analysis.md`), the specification table
check, generates the layouts (bitcell, LBL slices, periphery strip, driver column, the macro
`rf32x8_2r1w` and the trimmed `rf16x8_2r1w`) in `build/layout*/`, signs them off (`make drc lvs`),
regenerates the hand-over views (`make views`: LEF, symbol, behavioural Verilog, Liberty from the
committed characterisation results, datasheet) and ends with the short spec check, which exits
non-zero while any row fails (it holds the pre-layout rows and the extracted LBL slice; every one passes
today; the extracted macro's rows are in `make spec-report`, see Known limits). `make test` is the CI
form (`.ci/run` calls it); its last line is `N passed, N failed` and it exits non-zero on any
failure. `make -j$(nproc) test` runs the independent parts in parallel.

## Tools

Every tool comes from the machine image; nothing is downloaded: ngspice 45, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, tclsh, xschem, OpenSTA (`sta`, to read the Liberty views in their test),
and the sky130A PDK at `$PDK_ROOT`. The Makefile's
preflight stops with one line naming whatever is missing. Icarus Verilog serves only the
controller's own unit tests (`make rtl-test`); the transistor-level co-simulation uses Verilator
through ngspice's d_cosim.

## Targets

| target | what it does |
|---|---|
| `make preflight` | checks `PDK_ROOT`, the sky130A files used, each tool, and `../shared` |
| `make refs` | copies `../shared/references/*` into `docs/references/` with `cp` |
| `make hand` | hand analysis as code -> `reports/hand_analysis.md` (device data from small ngspice runs, cached in `build/hand/`) |
| `make spec-table` | checks `spec/spec.tcl` against the brief (all 11 rows, brief figures, reasons) |
| `make rtl-test` | Icarus unit tests of the controller (`rtl/`), pattern-file checks, planted faults |
| `make bench-short` | every bench at tt/27/1.8 and the extreme corners (ss/110/1.62, ss/-40/1.62, ff/110/1.98, ff/-40/1.98) |
| `make spec-short` | bench-short, then `spec/check.tcl` holds every figure against the table (CI form) |
| `make sweep` | every bench at all 27 PVT points (run with `make -j$(nproc) sweep`) |
| `make spec-report` | sweep, then `reports/spec_check.md`: one row per spec row and corner |
| `make ckp-report` | `reports/ckp_vs_pk0.md`: the paper's Table 1 re-measured (with an all-LVT variant), UGNM and T_keeper/T_MAX plots |
| `make faults-brief` | the brief's three circuit faults through the checker (spec rows, the design rule `ckp_race`, the 30-seed MC) -> `reports/faults_brief_circuit.md` |
| `make faults` | every planted fault (brief 1-6, mis-sized key devices, layout shorts/opens/spacing, the co-simulation's predecoder fault) through the check that must catch it -> table `reports/faults.md`; in `make test` as the test `faults`, which reads the logs of the tests that plant them |
| `make macro` | the macro layout `build/layout/rf32x8_2r1w.{mag,gds}` (bitcell, `colstrip`, `drvcol`, top) |
| `make drc` / `make lvs` | Magic full DRC + KLayout sky130A_mr (feol/beol/offgrid) / netgen LVS with pins, sizes and the hard-connection check, every layout cell and both macros |
| `make pex` | RC extraction of the LBL slices; C extraction of the trimmed macro as the co-simulation's DUT (`build/netdir/w16pex`) |
| `make cosim` | `rf_ctrl` (Verilator, d_cosim) against the extracted trimmed macro: proof pattern at tt, ss/110/1.62, ff/-40/1.98, malformed patterns, planted predecoder fault |
| `make post-macro` | `bench/macro.tcl` on the macro schematic and on the extracted macro at the short corners -> `reports/post_layout_macro.md` |
| `make post-energy` | the extracted macro's read energy by net class (wire capacitance x VDD x switching, `signoff/wire_energy.py`, needs python3 with numpy) at tt and ff/110 C/1.98 V -> `reports/post_layout_energy.md` |
| `make views` | every hand-over view below from its sources |
| `make lef` / `make datasheet` | `views/rf32x8_2r1w.lef` from the macro GDS / `views/datasheet.md` from the reports |
| `make lib` | Liberty per corner: `views/char.tcl` characterises the extracted macro through its pins (tt/27/1.80, ss/110/1.62, ff/-40/1.98, ff/110/1.98; about 50 CPU-minutes per corner), `views/gen_lib.tcl` writes `views/lib/rf32x8_2r1w__<corner>.lib`; the results files (`.char`) are committed beside them and carry the design fingerprint their test checks |
| `make mc` / `make mc500` | mismatch Monte Carlo, 30 seeds (CI) / 500 seeds -> `reports/mc.md` |
| `make test` | everything above that CI needs, as tests, then `N passed, N failed` |

## Benches

One bench = one Tcl file in `bench/` taking `CORNER TEMP VDD ?-netdir DIR? ?-out FILE?` and printing
`name value unit` lines; the device-under-test netlists are a folder (`netlist/`, a fault copy in
`build/faults/`, or later an extracted netlist), never edited by hand. An unknown corner, a missing
netlist folder or a missing PDK stops a bench with one line naming the problem.

| bench | figures |
|---|---|
| `read` | LBL evaluation, clock-to-read-data, fmax, function of both ports and the write port, keeper contention, T_keeper/T_MAX of the design, for the CKP design and the standard keeper |
| `ugnm` | UGNM (DC sweep of noise on all read selects; CKP case 2, PK1 alone, case 1 transient, PK0) |
| `tkeeper` | T_keeper/T_MAX sweep: LBL delay and NAND-output noise against the keeper delay |
| `bitcell` | hold butterfly SNM, write trip through the write driver, transient write |
| `leakage` | standby leakage of the whole 32x8 array and periphery, per block |
| `energy` | read energy per 8-bit port access at 250 MHz, clock and precharge included |
| `macro` | the whole macro through its pins (schematic or extracted): function, clock-to-data, LBL delay (probe), read energy |
| `cosim` | controller + macro co-simulation of a pattern file (tests/cases/pattern_proof.txt) |
| `layout` | the area rows, read off the generated layout (bitcell pitch, macro GDS bounding box) |

## Organisation (32 words)

Per bit and read port: two 16-cell LBLs (words 0-15 and 16-31), merged by a static NAND2 that drives
a one-input dynamic GBL; the GBL holds the read data through the precharge phase (it is precharged by a
pulse at the start of each evaluation), so there is no separate output latch. Read selects are decoded
in the macro from predecoded lines (`PA` = one-hot of addr[4:3], `PB` = one-hot of addr[2:0]): the
port's read clock gates the four PA lines, and a clocked PA line clocks its 8 rows and, with its
neighbour, the precharge clock of its LBL half; only the half that holds the word is clocked (its
precharge devices, its delay element and keeper NANDs). Porting note 3g has the why.
The controller (`rtl/rf_ctrl.v`) latches addresses while `clk` is high and raises the read clocks
`rclk0`, `rclk1` and the write clock `wclk` while `clk` is low; read data is valid at the next
rising edge. A read of the word being written in the same cycle returns undefined data.

Controller pins: `clk`, `rst_n`, `ren0`, `raddr0[4:0]`, `ren1`, `raddr1[4:0]`, `wen`, `waddr[4:0]`,
`wdata[7:0]` in; `r0_pa[3:0]`, `r0_pb[7:0]`, `r1_pa[3:0]`, `r1_pb[7:0]`, `w_pa[3:0]`, `w_pb[7:0]`,
`wd[7:0]`, `rclk0`, `rclk1`, `wclk` out. The macro's pin list is fixed with its layout (issue 6).

## Macro pins (`rf32x8_2r1w`)

| pin | dir | function |
|---|---|---|
| `RCLK0`, `RCLK1` | in | read clock of port 0 / 1 (from the controller's `rclk0/1`): high = evaluate, low = precharge |
| `WCLK` | in | write clock (controller's `wclk`): high = write the selected word |
| `R0_PA0..3`, `R0_PB0..7` | in | port 0 predecoded read address, one-hot: PA = addr[4:3], PB = addr[2:0]; word w = 8 PA + PB |
| `R1_PA0..3`, `R1_PB0..7` | in | port 1, the same |
| `W_PA0..3`, `W_PB0..7` | in | write port, the same |
| `WD0..7` | in | write data (low when not writing) |
| `DOUT0_0..7`, `DOUT1_0..7` | out | read data of port 0 / 1, held: valid from t_clk2q after the read clock's rise until the next rise |
| `VPWR`, `VGND` | power | 1.8 V supply and ground: met4 stripes (interleaved combs) over every met3 strap |

Layout: 52.045 x 114.30 um drawn (GDS bounding box 52.135 x 114.30 um = 0.00596 mm^2, array efficiency
0.42). Address and clock pins on the bottom edge (drvcol, met2/met3), `DOUT` on the bottom edge (met3),
`WD` on the top edge (met3), supply on met4; met5 is free for the chip's PDN.

## Layout of the repository

`spec/` specification table · `analysis/` hand analysis (Tcl) · `netlist/` SPICE subcircuits ·
`bench/` ngspice benches · `rtl/` controller Verilog and Icarus tests · `layout/` Magic generators ·
`signoff/` DRC/LVS/PEX · `views/` hand-over views · `tests/` test drivers, `tests/cases/` our inputs,
`tests/fixtures/` files from elsewhere · `reports/` short committed reports · `docs/` porting note
and references · `build/` everything generated (not committed).

## Status

See `docs/porting_note.md`, `reports/` and the issues. In: milestone 1 (skeleton, hand analysis, fixed
spec table), the controller and its unit tests, the schematic netlists and benches over the 27 PVT
points, mismatch Monte Carlo (500 seeds in `reports/mc.md`), layout of the bitcell, LBL slices and the
whole macro (DRC/LVS clean, `make test` signs it off with planted faults), the co-simulation proof on the
extracted trimmed macro, the behavioural view.

**Known limits (`reports/spec_check.md`, `reports/post_layout_macro.md`, porting note 3d-3g).** Every
row passes before layout at all 27 PVT points (the read energy at most 1.344 pJ, ff/110 C/1.98 V) and
on the column with the extracted LBL slice. On the extracted macro, driven through its pins at the five
short corners, the read path is still about twice as costly and 1.7 times as slow as before layout
(the extracted wiring roughly equals the gate load): the read energy fails at tt/27 C/1.80 V (1.86 pJ),
ss/110 C/1.62 V (1.51 pJ) and both ff corners (2.25 / 2.38 pJ; limit 1.5 pJ, passes at ss/-40 C, 1.44 pJ),
and clock-to-read-data at ss/110 C and ss/-40 C (1.89 / 1.99 ns; limit 1.6 ns). It reads correctly at
250 MHz at every short corner and meets t_lbl (at most 590 ps). The limits stay. The read clocking of
porting note 3g (clock-gated PA lines, per-half precharge clocks and delay elements, a GBL that holds
the data) took 31-34 % off the post-layout read energy; the next layout iteration targets the wiring.
DOUT is valid from t_clk2q after the read clock's rising edge until the next rising edge: the GBL is
precharged by a pulse when the evaluate phase opens, so a port-0 output pulses low on a 1 -> 1 read and a
port-1 output pulses high on a 0 -> 0 read. The Liberty views describe the macro as built (its real,
slower timing). The conditional keeper turns on later than the paper's design point: T_keeper/T_MAX is
1.69-2.05 on the column benches and 1.81-2.23 on the extracted macro (design point 1.25, rule >= 1 met
everywhere); at ss/-40 C the keeper clock of a half read in the previous cycle is still falling at the
next clock edge and back at VDD 0.35 ns before the next read select (porting note 3g). sky130's
pfet_01v8_hvt model is broken at the ss corner for W = 0.42 and L = 0.35-0.5 (uA off-current, 3.5 times
the typical drive); the keepers are drawn at L = 0.55, and the hand analysis checks every keeper length's
model.
