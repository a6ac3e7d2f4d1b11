# CI budget

Every run that `.ci/run` makes is listed below in core-minutes. CI must end within 60 minutes on the 8 cores of the machine it runs on, and the whole run stays below 200 core-minutes, so that a machine of 2 cores ends it in about 100 minutes. Every ngspice run uses one thread, so a bench run costs one core for its wall time.

The whole run was measured on a clean clone of commit 850615d with CI=true, the machine's environment and an empty HOME, on 8 cores. It took 42.7 minutes of wall time and 153.0 core-minutes (151.3 minutes of user time and 1.7 of system time). Its sign-off stage ended with SIGNOFF FAIL on two fault entries, which the commit after it mends. The copy of tables_swapped could not be sized, because the tool refuses to time the swapped tables at 50 MS/s, so the entry now sizes its copy at 20 MS/s. settle_6_short is not caught by the settling row and now stands in signoff/pending. During that run three further ngspice runs of the loop bench shared the machine, so the bench times below are those of 11 simulations on 8 cores and lie above their times alone. The times of the tests come from the log of the run, which prints the time of each test file, and the times of the bench runs from the file times of each run folder of its sign-off stage.

| Run | Count | Time of one | Core-minutes |
|---|---|---|---|
| build: tables, aursar size, the schematics of four cells, their xschem netlists and the comparator layout | 1 | 29 s of wall time, the tables in parallel | 1.0 |
| tests/comparator_prediction.test (the noise bench on the schematic at tt) | 1 | 231 s | 3.9 |
| tests/guard_ring.test (KLayout runs) | 1 | 74 s | 1.2 |
| tests/lvs_klayout.test (kit LVS on test layouts and the comparator) | 1 | 35 s | 0.6 |
| tests/size.test (derivations on the real tables) | 1 | 13 s | 0.2 |
| the other twelve test files | 12 | 0.1 to 4.9 s | 0.4 |
| make lvs-klayout on the comparator | 1 | 9 s | 0.2 |
| signoff lock, drc, lvs and pex of the comparator | 1 | 25 s | 0.4 |
| comparator_noise bench, extracted with wiring resistance, one corner | 3 | 866 to 903 s | 44.2 |
| comparator_delay bench, extracted, one corner and temperature | 9 | 9 to 15 s | 1.7 |
| tracking bench on the schematics, one corner | 3 | 158 to 173 s | 8.4 |
| beta bench on the schematics, one corner | 3 | 9 to 12 s | 0.6 |
| dac_settling bench on the schematics, one corner | 3 | 19 to 22 s | 1.1 |
| linearity bench on the schematics, 40 samples at tt | 40 | 9 to 37 s, 19 s on average | 12.7 |
| logic bench on the schematic with the wiring estimate, one corner | 3 | 423 to 431 s | 21.3 |
| loop bench, the logic's schematic with the comparator extracted with wiring resistance, one corner | 3 | 409 to 446 s | 21.8 |
| faults, six entries with their clean runs | 1 | 1152 s of wall time | at most 35 |
| total | | | at most 153 |

The faults item is counted from the run's whole user time less the other items, which is its upper bound. Its entries run the linearity bench with 40 samples (msb_unit_short), the tracking bench at three corners twice (switch_quarter_tracking and switch_main_quarter_tracking), the logic bench at three corners (settle_6_short), the prediction tests (tables_swapped) and the guard-ring check, each in a copy of the project that builds its tables again.

The stage times of the run were 29 s for the build, 372 s for `make test`, 9 s for `make lvs-klayout` and 2152 s for the sign-off, of which 998 s went to the specification's benches and 1152 s to the faults. On 2 cores the 153 core-minutes take about 77 minutes at best, over the 60 minutes that a 2-core machine would allow, so such a machine misses the limit. The earlier aim of 60 minutes on 2 cores was dropped by the plan once the FFT at three corners was counted.

Three items grew with this change. The logic bench of the second logic runs nine conversions with the wiring estimate on every net between gates, and takes 423 to 431 s a corner here against 339 to 371 s for the first logic's eight conversions without wiring. The loop bench is new. The fault settle_6_short runs the logic bench at three corners once more. The comparator noise bench took 486 to 499 s a corner in the run of the previous budget and 866 to 903 s here, beside three more simulations than cores, which no run has looked into further. The comparator outputs bench (doc/comparator.md, Outputs near balance) has no row, so `signoff run` does not run it, and it costs nothing here.

Not counted yet, because the blocks do not exist: the transistor-level FFT, the kickback and carry benches, the extracted front end and logic, and the faults that re-extract layouts.
