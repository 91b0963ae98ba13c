# CI time: `make test` on 2 cores

Measured 2026-12-17 on a clean clone of commit 0cb87f6 (branch `energy`: the redesigned read clocking,
porting note 3g), `../shared` beside it, restricted to two cores:

    taskset -c 0,1 bash .ci/run        real 34 min 33 s   (user 66 min 14 s)   28 passed, 0 failed

`.ci/run` runs `make test -j$(nproc)`; under `taskset -c 0,1` nproc is 2. During the run the machine's other
six cores ran extracted-macro what-ifs (porting note 3g), so memory bandwidth was shared; an idle 2-core
machine should be no slower. Budget: 60 minutes. The previous measurement (commit 519a7c2, before the new
clocking) took 23-28 min: the short check now carries the new benches' figures and the cosimulation's
extracted 16-word macro has more devices (the PA gates, half clocks and per-half delay elements).

Every test passes, including `spec_short`: the pre-layout rows at the short corners, the design rule
ckp_race and the extracted LBL slice. The extracted whole macro's failures (read energy at 4 short
corners, clock-to-data at ss) are in `reports/post_layout_macro.md` (`make post-macro`), not in this
test run: the short check holds the column benches and the extracted LBL slice.

| test | wall time (s) | what dominates |
|---|---|---|
| spec_short | 1302 | every bench at the 5 short corners (read, bitcell, energy) and typical + ff/110/1.98 (ugnm, leakage), T_keeper sweep at 2 corners, the extracted LBL slice (read at 5 corners, UGNM), layout area rows |
| cosim | 622 | 4 d_cosim runs of 68 ns: extracted 16-word macro at tt, ss/110/1.62, ff/-40/1.98, planted fault on the schematic |
| mc | 313 | 30 seeds each of UGNM, SNM, write trip, LBL delay |
| layout_macro | 197 | macro generation, DRC (Magic + KLayout), LVS, 3 planted layout faults + control |
| mc_tests | 150 | MC repeatability and the MC fault |
| layout_strip | 139 | strip cells DRC/LVS, planted fault |
| faults_brief | 137 | the brief's three circuit faults on the schematic benches, 30-seed MC for the write-pass fault |
| bench_guards | 123 | leakage-bench guards: a killed ngspice, cells that cannot hold, an unsettled supply |
| faults_circuit | 111 | the checker's own mis-sized-device faults and the stuck keeper clock |
| layout_drvcol | 96 | driver column 32/16 words DRC/LVS, abutment, planted fault |
| layout_lbl16, layout_bitcell, hand, rtl | 20-50 each | |
| views_lef, bitcell, views_lib, views_datasheet, views_beh, plan, small checks | < 20 each | (views_lib: OpenSTA on the committed .lib files; the characterisation itself is `make lib`, about 50 CPU-minutes per corner, not in CI) |

Tests run in parallel (`make -j2`), so the wall time is less than the sum.
