# CI time: `make test` on 2 cores

Measured 2026-12-16 on a clean clone of commit 98b677f ("Liberty views for tt_1v80_27C, ss_1v62_110C,
ff_1v98_m40C, ff_1v98_110C ..."), `../shared` beside it, restricted to two cores:

    taskset -c 0,1 make -j2 test        real 28 min 59 s   (user 56 min 06 s)   25 passed, 0 failed

Other simulations ran on the remaining cores of the machine for part of the time (a `make views` check
on two other cores), so this is close to an idle 2-core machine. Budget: 60 minutes.

| test | wall time (s) | what dominates |
|---|---|---|
| spec_short | 1188 | every bench at the 5 short corners (read, bitcell, energy) and typical + ff/110/1.98 (ugnm, leakage), T_keeper sweep at 2 corners, the extracted LBL slice (read at 5 corners, UGNM), layout area rows |
| cosim | 446 | 4 d_cosim runs of 68 ns: extracted 16-word macro at tt, ss/110/1.62, ff/-40/1.98, planted fault on the schematic |
| mc | 426 | 30 seeds each of UGNM, SNM, write trip, LBL delay |
| mc_tests | 164 | MC repeatability and the MC fault |
| layout_strip | 128 | strip cells DRC/LVS, planted fault |
| layout_macro | 117 | macro generation, DRC (Magic + KLayout), LVS, 3 planted layout faults + control |
| layout_lbl16 | 90 | LBL slices DRC/LVS/PEX, planted faults |
| layout_bitcell | 66 | bitcell and tile DRC/LVS, planted faults |
| layout_drvcol | 57 | driver column 32/16 words DRC/LVS, abutment, planted fault |
| faults_circuit, hand, rtl, bitcell, views_lef | < 45 each | |
| views_lib, views_datasheet, views_beh, plan, small checks | < 2 each | (views_lib: OpenSTA on the committed .lib files; the characterisation itself is `make lib`, about 70 CPU-minutes per corner, not in CI) |

Tests run in parallel (`make -j2`), so the wall time is less than the sum.
