# CI budget

Every run that `.ci/run` makes is listed below in core-minutes. The ceiling is 100 core-minutes, and the whole run must end within 60 minutes on two cores. Every ngspice run uses one thread, so a bench run costs one core for its wall time.

The whole run was measured on a clean clone of commit 691840f, held to two cores with `taskset -c 0,1` and with an empty HOME. It took 23.3 minutes of wall time and 33.6 core-minutes (33.1 minutes of user time and 0.5 of system time). A run of commit d8eebf4 in the same way took 26.2 minutes and 36.7 core-minutes. The times of the build and the tests below come from the log of the 691840f run, which prints the time of each test file. Inside signoff, the checks run in parallel and wait for each other's cores, so their times were measured once more alone on one core (`signoff sim ... comparator_noise --corner tt`, `signoff sim ... comparator_delay` at the nine corner and temperature points, `signoff run --only drc` and `signoff run --only faults`, each under `taskset` to one core of the 8-core machine while other work ran on the other cores).

| Run | Count | Time of one | Core-minutes |
|---|---|---|---|
| install check (Debian packages already present) | 1 | under 1 s | 0.0 |
| gm/ID tables (30 ngspice runs and their conversion) | 1 | 44 core-seconds (23 s of wall time on two cores) | 0.7 |
| aursar size for sar8 | 1 | 9 s | 0.2 |
| schematics, xschem netlists and the comparator layout | 1 | about 10 s | 0.2 |
| tests/comparator_prediction.test (the noise bench on the schematic at tt) | 1 | 278 s | 4.6 |
| tests/guard_ring.test (KLayout runs) | 1 | 74 s | 1.2 |
| tests/lvs_klayout.test (kit LVS on test layouts and the comparator) | 1 | 30 s | 0.5 |
| tests/predictions.test (three ngspice runs) | 1 | 3 s | 0.1 |
| tests/size.test (one derivation on the real tables) | 1 | 11 s | 0.2 |
| tests/noisefit.test, sizes.test, spec.test and tables.test | 4 | 0.1 to 1.3 s | 0.0 |
| make lvs-klayout on the comparator | 1 | 8 s | 0.1 |
| signoff drc of the comparator | 1 | 25 s | 0.4 |
| signoff lvs, pex and lock | 1 | 2 s | 0.0 |
| comparator_noise bench, extracted, one corner | 3 | 432 s | 21.6 |
| comparator_delay bench, extracted, one corner and temperature (the decision row and its cold row) | 9 | about 7 s (all nine in 67 s on one core, with the extraction) | 1.1 |
| faults, both entries with their clean runs | 1 | 217 s | 3.6 |
| total | | | 34.5 |

The total of the items lies within 3 % of the measured 33.6 core-minutes. The comparator noise bench on the extracted netlist is the largest item. The previous budget measured 300 to 316 s for it with the 12 um input pair, in a run on eight cores. Alone on one core with the 13 um pair that the tool chose it takes 432 s, and the cause of the difference was not looked into. Its three corners run in parallel, so on two cores they take about 14 minutes of the signoff stage.

The faults check copies the project for each fault and for each clean run, and the copies have new file times, so `make` builds the tables again in each of the four copies (about 45 core-seconds each). The tables_swapped entry then sizes again with the patched tool and runs `make predictions`, and the guard_ring_removed entry draws the comparator again and runs the guard-ring check.

Not counted yet, because the blocks do not exist: the transistor-level FFT (which must be timed on the first extracted sar8 before the bench list is settled), the linearity, tracking, kickback, settling and carry benches, the Monte Carlo samples and the faults that re-run rows or re-extract layouts.
