# CI time: `make test` on 2 cores

Measured 2026-12-17 on a clean clone of commit 2db83d0 ("Liberty re-characterised on the extracted macro
with the keeper probe labels ..."), `../shared` beside it, restricted to two cores:

    taskset -c 0,1 bash .ci/run        real 24 min 23 s   (user 47 min 40 s)   26 passed, 2 failed

`.ci/run` runs `make test -j$(nproc)`; under `taskset -c 0,1` nproc is 2. Other simulations ran on the
machine's other six cores at the same time (the 27-point sweep, the macro benches, Monte Carlo), so this
is close to, not exactly, an idle 2-core machine. Budget: 60 minutes. The project's own CI run of the
commit before (on its machine) took 1396 s.

The two failures of that run:
- `spec_short`: the read-energy row, pre-layout, at ff/110 C/1.98 V (1.743 pJ) and ff/-40 C/1.98 V
  against 1.5 pJ. A specification failure of the design (porting note 3e-3f), not of the test; the limit
  and the corners stay.
- `views_datasheet`: the committed datasheet was older than the reports it is generated from (this
  commit had regenerated reports/post_layout_macro.md). Regenerated in a later commit; the test caught it
  as it must.

| test | wall time (s) | what dominates |
|---|---|---|
| spec_short | 916 | every bench at the 5 short corners (read, bitcell, energy) and typical + ff/110/1.98 (ugnm, leakage), T_keeper sweep at 2 corners, the extracted LBL slice (read at 5 corners, UGNM), layout area rows |
| cosim | 487 | 4 d_cosim runs of 68 ns: extracted 16-word macro at tt, ss/110/1.62, ff/-40/1.98, planted fault on the schematic |
| mc | 247 | 30 seeds each of UGNM, SNM, write trip, LBL delay |
| layout_macro | 136 | macro generation, DRC (Magic + KLayout), LVS, 3 planted layout faults + control |
| layout_strip | 135 | strip cells DRC/LVS, planted fault |
| faults_brief | 87 | the brief's three circuit faults on the schematic benches, 30-seed MC for the write-pass fault |
| bench_guards | 87 | leakage-bench guards: a killed ngspice, cells that cannot hold, an unsettled supply |
| mc_tests | 78 | MC repeatability and the MC fault |
| layout_drvcol | 68 | driver column 32/16 words DRC/LVS, abutment, planted fault |
| faults_circuit | 63 | the checker's own mis-sized-device faults |
| layout_lbl16, layout_bitcell, rtl, hand | 28-35 each | |
| views_lef, bitcell, views_lib, views_datasheet, views_beh, plan, small checks | < 10 each | (views_lib: OpenSTA on the committed .lib files; the characterisation itself is `make lib`, about 50 CPU-minutes per corner, not in CI) |

Tests run in parallel (`make -j2`), so the wall time is less than the sum.
