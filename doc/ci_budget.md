# CI budget

Every run that `.ci/run` makes is listed below in core-minutes. The times were measured in one run of `.ci/run` on a clean clone of commit d3597da on an 8-core machine (9.3 minutes of wall time and 19.5 minutes of user time in all), and the test files were timed once more alone with `tclsh tests/NAME.test`. Every ngspice run uses one thread, so a bench run costs one core for its wall time. The ceiling is 100 core-minutes, and the whole run must end within 60 minutes on two cores.

| Run | Count | Time of one | Core-minutes |
|---|---|---|---|
| install check (Debian packages already present) | 1 | under 1 s | 0.0 |
| schematics, xschem netlists and the comparator layout | 1 | 2 s | 0.1 |
| tests/comparator_hand.test (the noise bench on the schematic at tt) | 1 | about 155 s | 2.6 |
| tests/guard_ring.test (13 KLayout runs) | 1 | 47 s | 0.8 |
| tests/lvs_klayout.test (kit LVS on test layouts and the comparator) | 1 | 18 s | 0.3 |
| tests/noisefit.test and tests/sizes.test | 2 | 1 s | 0.0 |
| make lvs-klayout on the comparator | 1 | 6 s | 0.1 |
| signoff drc, lvs and pex of the comparator, and lock | 1 | 8 s | 0.1 |
| comparator_noise bench, extracted, one corner | 3 | 300 to 316 s | 15.4 |
| comparator_delay bench, extracted, one corner | 3 | 4 to 5 s | 0.2 |
| guard-ring fault (rebuilt layout and the check in a copy) | 1 | 10 s | 0.2 |
| total | | | 19.8 |

The comparator noise bench is the largest item. Its three corners run in parallel, so they take about 5 minutes of wall time on three or more cores and about 10 minutes on two. A second run of `.ci/run` on a clean clone of commit 3da54e9, held to two cores with `taskset -c 0,1`, took 14.5 minutes of wall time and 19.9 minutes of user time.

Not counted yet, because the blocks do not exist: the tables of the sizing tool, the transistor-level FFT (which must be timed on the first extracted sar8 before the bench list is settled), the linearity, tracking, kickback, settling and carry benches, the Monte Carlo samples and the faults that re-run rows or re-extract layouts.
