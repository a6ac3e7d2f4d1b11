# CI budget

Every run that `.ci/run` makes is listed below in core-minutes. The ceiling is 100 core-minutes, and the whole run must end within 60 minutes on two cores. Every ngspice run uses one thread, so a bench run costs one core for its wall time.

The whole run was measured on a clean clone of commit e162e71, held to two cores with `taskset -c 0,1` and with an empty HOME. It took 43.0 minutes of wall time and 73.8 core-minutes (72.7 minutes of user time and 1.1 of system time), and ended green with SIGNOFF OPEN. The times of the build and the tests below come from the log of that run, which prints the time of each test file, and the times of the bench runs from the file times of each run folder of its signoff stage. Inside signoff the runs go in parallel and wait for each other's cores, so a run's time on two cores is close to its time alone on one.

| Run | Count | Time of one | Core-minutes |
|---|---|---|---|
| install check (Debian packages already present) | 1 | under 1 s | 0.0 |
| gm/ID tables (30 ngspice runs and their conversion), as measured for the previous budget | 1 | 24 core-seconds | 0.4 |
| aursar size, the schematics of four cells, their xschem netlists and the comparator layout | 1 | 18 s of wall time with the tables | 0.3 |
| tests/comparator_prediction.test (the noise bench on the schematic at tt) | 1 | 150 s | 2.5 |
| tests/guard_ring.test (KLayout runs) | 1 | 48 s | 0.8 |
| tests/lvs_klayout.test (kit LVS on test layouts and the comparator) | 1 | 22 s | 0.4 |
| tests/size.test (one derivation on the real tables) | 1 | 7 s | 0.1 |
| tests/predictions.test (four ngspice runs), logic, sarloop, beta, noisefit, schematic, sizes, spec and tables tests | 9 | 0.0 to 2.3 s | 0.1 |
| make lvs-klayout on the comparator | 1 | 5 s | 0.1 |
| signoff drc of the comparator | 1 | 22 s | 0.4 |
| signoff lvs, pex (with wiring resistance) and lock | 1 | 3 s | 0.1 |
| comparator_noise bench, extracted with wiring resistance, one corner | 3 | 486 to 499 s | 24.5 |
| comparator_delay bench, extracted, one corner and temperature | 9 | 8 to 9 s | 1.3 |
| tracking bench on the schematics, one corner | 3 | 65 to 105 s | 4.3 |
| beta bench on the schematics, one corner | 3 | 4 to 6 s | 0.3 |
| dac_settling bench on the schematics, one corner | 3 | 10 to 11 s | 0.5 |
| linearity bench on the schematics, 40 samples at tt | 40 | 6 to 18 s, 9.2 s on average | 6.1 |
| logic bench on the schematic, one corner | 3 | 339 to 371 s | 18.0 |
| faults, five entries with their clean runs | 1 | 545 s of wall time on two cores | at most 18.2 |
| total | | | at most 78.4 |

The total of the items lies within 7 % of the measured 73.8 core-minutes. The faults item is counted at two cores for its whole wall time, which is its upper bound. Its entries are unchanged since the previous budget (418 s of wall time), and no run has looked into why they took 545 s here. The tracking bench steps by at most 5 ps, because a 20 ps step reads the largest switch terminal difference 3 mV low and a 50 ps step 14 mV low, which decides the switch-stress row.

Two items grew with this change. The comparator noise bench took 217 to 237 s a corner on the capacitance-only netlist of the previous budget and takes 486 to 499 s on the netlist with wiring resistance. Magic's network holds resistors down to 0.2 ohm beside capacitors of a few aF, and the bench's 10 ps step and its 574 ns of transient at seven inputs are unchanged, so the extra time lies in the stiffer netlist, which no run has looked into further. The logic bench is new. Its first version ran eleven conversions and took 509 to 566 s a corner inside a CI run, and the whole run took 50.9 minutes on two cores (clean clone of commit 290e9bb), so the bench was cut to eight conversions.

The faults check copies the project for each fault and for each clean run, and the copies have new file times, so `make` builds the tables again in each copy. The tables_swapped entry then sizes again with the patched tool and runs `make predictions`, and the guard_ring_removed entry draws the comparator again and runs the guard-ring check. The three entries on the sizes (msb_unit_short and the two quarter-width switch entries) write the schematics again from the patched sizes and simulate their row on the schematics, the linearity bench with its 40 samples and the tracking bench at three corners. No fault entry runs the logic bench.

Not counted yet, because the blocks do not exist: the transistor-level FFT (which must be timed on the first extracted sar8 before the bench list is settled), the kickback and carry benches, the extracted front end and logic, and the faults that re-extract layouts. With 73.8 of the 100 core-minutes and 43 of the 60 minutes already spent, the fft and fft_fast benches at three corners (six runs) fit beside the present benches only if a run takes under about 4 minutes on one core, or if other items shrink. The comparator noise bench on the netlist with wiring resistance and the logic bench are the largest items to look at.
