# CI budget

Every run that `.ci/run` makes is listed below in core-minutes. The ceiling is 100 core-minutes, and the whole run must end within 60 minutes on two cores. Every ngspice run uses one thread, so a bench run costs one core for its wall time.

The whole run was measured on a clean clone of commit 1003260, held to two cores with `taskset -c 0,1` and with an empty HOME. It took 21.2 minutes of wall time and 35.6 core-minutes (34.6 minutes of user time and 1.0 of system time), and ended green with SIGNOFF OPEN. The times of the build and the tests below come from the log of that run, which prints the time of each test file, and the times of the bench runs from the file times of each run folder of its signoff stage. Inside signoff the runs go in parallel and wait for each other's cores, so a run's time on two cores is close to its time alone on one.

| Run | Count | Time of one | Core-minutes |
|---|---|---|---|
| install check (Debian packages already present) | 1 | under 1 s | 0.0 |
| gm/ID tables (30 ngspice runs and their conversion) | 1 | 24 core-seconds (13 s of wall time on two cores) | 0.4 |
| aursar size, the schematics of three cells, their xschem netlists and the comparator layout | 1 | 10 s of wall time with the tables | 0.2 |
| tests/comparator_prediction.test (the noise bench on the schematic at tt) | 1 | 140 s | 2.3 |
| tests/guard_ring.test (KLayout runs) | 1 | 50 s | 0.8 |
| tests/lvs_klayout.test (kit LVS on test layouts and the comparator) | 1 | 18 s | 0.3 |
| tests/size.test (one derivation on the real tables) | 1 | 6 s | 0.1 |
| tests/predictions.test, sarloop.test, beta.test, noisefit.test, schematic.test, sizes.test, spec.test and tables.test | 8 | 0.0 to 1.7 s | 0.1 |
| make lvs-klayout on the comparator | 1 | 6 s | 0.1 |
| signoff drc of the comparator | 1 | 20 s | 0.3 |
| signoff lvs, pex and lock | 1 | 2 s | 0.0 |
| comparator_noise bench, extracted, one corner | 3 | 217 to 237 s | 11.5 |
| comparator_delay bench, extracted, one corner and temperature | 9 | 3 to 4 s | 0.5 |
| tracking bench on the schematics, one corner | 3 | 57 to 65 s | 3.0 |
| beta bench on the schematics, one corner | 3 | 4 to 5 s | 0.2 |
| dac_settling bench on the schematics, one corner | 3 | 11 to 12 s | 0.6 |
| linearity bench on the schematics, 40 samples at tt | 40 | 4 to 16 s, 6.0 s on average | 4.0 |
| faults, five entries with their clean runs | 1 | 418 s of wall time on two cores | at most 13.9 |
| total | | | at most 38.3 |

The total of the items lies within 8 % of the measured 35.6 core-minutes. The faults item is counted at two cores for its whole wall time, which is its upper bound. The faults check was also run alone under `taskset` to one core of the development checkout, while a whole CI run loaded the other seven cores, and took 2015 s there (33.5 core-minutes). The run above bounds the same check at 13.9 core-minutes, and the cause of the difference was not looked into. Even at the larger figure the total stays below 60 core-minutes. The comparator noise bench took 217 to 237 s for each corner in this run, against the 432 s that the previous budget measured for it alone on one core of a loaded machine. The tracking bench steps by at most 5 ps, because a 20 ps step reads the largest switch terminal difference 3 mV low and a 50 ps step 14 mV low, which decides the switch-stress row.

The faults check copies the project for each fault and for each clean run, and the copies have new file times, so `make` builds the tables again in each copy. The tables_swapped entry then sizes again with the patched tool and runs `make predictions`, and the guard_ring_removed entry draws the comparator again and runs the guard-ring check. The three entries on the sizes (msb_unit_short and the two quarter-width switch entries) write the schematics again from the patched sizes and simulate their row on the schematics, the linearity bench with its 40 samples and the tracking bench at three corners.

Not counted yet, because the blocks do not exist: the transistor-level FFT (which must be timed on the first extracted sar8 before the bench list is settled), the kickback and carry benches, the logic bench, the extracted front end and the faults that re-extract layouts.
