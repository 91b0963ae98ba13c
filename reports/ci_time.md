# CI time: `make test` on 2 cores

Measured 2026-12-17 on a clean clone of commit 519a7c2 ("Monte Carlo 500 seeds re-run ..."), `../shared`
beside it, restricted to two cores:

    taskset -c 0,1 bash .ci/run        real 23 min 06 s   (user 44 min 50 s)   27 passed, 1 failed

`.ci/run` runs `make test -j$(nproc)`; under `taskset -c 0,1` nproc is 2. For part of the run the macro
benches ran on the machine's other six cores, so this is close to, but not exactly, an idle 2-core machine.
Budget: 60 minutes. Re-run on a clean clone of 8e9daf5 (later commits: reports and documentation only)
with the rest of the machine idle: real 27 min 41 s (spec_short 1041 s), 27 passed, 1 failed -- the
spread between runs is a few minutes. An earlier clone of the same day (2db83d0) took 24 min 23 s. The project's CI run of
the commit before that took 1396 s on its own machine.

The one failure is `spec_short`, on the read-energy row, pre-layout: 1.743 pJ at ff/110 C/1.98 V and
1.623 pJ at ff/-40 C/1.98 V, against 1.5 pJ. This is a specification failure of the design (porting note
3e-3f), not of the test. The limit and the corners stay as they are. Every other row of the short check
passes, including the design rule ckp_race and the post-layout rows of the extracted LBL slice.

| test | wall time (s) | what dominates |
|---|---|---|
| spec_short | 858 | every bench at the 5 short corners (read, bitcell, energy) and typical + ff/110/1.98 (ugnm, leakage), T_keeper sweep at 2 corners, the extracted LBL slice (read at 5 corners, UGNM), layout area rows |
| cosim | 486 | 4 d_cosim runs of 68 ns: extracted 16-word macro at tt, ss/110/1.62, ff/-40/1.98, planted fault on the schematic |
| mc | 206 | 30 seeds each of UGNM, SNM, write trip, LBL delay |
| layout_macro | 118 | macro generation, DRC (Magic + KLayout), LVS, 3 planted layout faults + control |
| layout_strip | 117 | strip cells DRC/LVS, planted fault |
| faults_brief | 108 | the brief's three circuit faults on the schematic benches, 30-seed MC for the write-pass fault |
| mc_tests | 92 | MC repeatability and the MC fault |
| bench_guards | 76 | leakage-bench guards: a killed ngspice, cells that cannot hold, an unsettled supply |
| layout_drvcol | 48 | driver column 32/16 words DRC/LVS, abutment, planted fault |
| faults_circuit | 47 | the checker's own mis-sized-device faults |
| layout_lbl16, layout_bitcell, hand, rtl | 21-34 each | |
| views_lef, bitcell, views_lib, views_datasheet, views_beh, plan, small checks | < 10 each | (views_lib: OpenSTA on the committed .lib files; the characterisation itself is `make lib`, about 50 CPU-minutes per corner, not in CI) |

Tests run in parallel (`make -j2`), so the wall time is less than the sum.
