# CI budget

Every run that `.ci/run` makes is listed below. CI must end within 60 minutes on the 8 cores of the machine it runs on, and the plan holds the whole run below 200 core-minutes. Neither is met now. Every ngspice run uses one thread, so a run costs one core for its processor time. `make test` and `signoff run` run side by side, each with its own log.

## Measured runs

The whole run was measured twice on a clean clone with CI=true, the machine's environment and an empty HOME, on 8 cores. Both ended with exit 0, `555 passed, 0 failed` and SIGNOFF OPEN, and both took longer than the 60 minutes of the limit.

| Commit | Wall time | Benches of the specification | Faults | make test, beside the sign-off |
|---|---|---|---|---|
| 2b1564c | 70.7 min | 2492 s | 1716 s | 1468 s |
| ddd22b0, with the rows of the loop, logic and tracking_top benches first | 62.3 min | 2187 s | 1513 s | 1494 s |

The figures below are those of the run of ddd22b0. The run's user and system time, 188.6 minutes, leaves out the segments of the fft command, which the command starts in the background and which the time of the run does not count. The processor time of those segments is printed by the command itself.

| Run | Count | Processor time of one | Core-minutes |
|---|---|---|---|
| fft bench on the schematic at tt, ss_hot and ff_cold, eight segments and a noise deck each | 3 | 2327, 2304 and 2737 s | 122.8 |
| fault switch_quarter_sndr: the fft at ss_hot in a clean copy and in the faulty copy | 2 | about 2304 s each, as the fft at ss_hot | about 77 |
| tests/fft_split.test: two segments and one deck of sixteen samples at tt | 1 | 576 and 529 s | 18.4 |
| everything else, the user and system time of the run | 1 | 11319 s | 188.6 |
| total | | | about 407 |

One fft run thus takes 38 to 46 minutes of one core on the schematic (tt 38.8, ss_hot 38.4, ff_cold 45.6). After extraction the plan expects 1.5 to 2.5 times as long, so 58 to 114 minutes of one core for each corner, and 184 to 307 core-minutes for the three corners. The comparator noise bench took about 2.1 times as long extracted as on the schematic in the runs of the previous budget (486 to 499 s a corner extracted, 231 s at tt on the schematic), which lies inside that range. The total of about 407 core-minutes is twice the 200 of the plan, and on 2 cores it would take at least 203 minutes. That figure is a quotient of the measured processor time. No run was made on 2 cores with taskset, because it would not end within a working session. On 2 cores the run misses the 60 minutes by more than three times.

## Wall time

The run used on average 6.5 of its 8 cores. The benches of the specification start in the order of the rows, those of the specification's limits first and then the project's own, and signoff counts the fft command as one run although it keeps eight ngspice workers busy. In the run of 2b1564c the rows of the loop and logic benches stood last, and the loop bench at ff_cold started 33 minutes in and ended the benches alone. In the run of ddd22b0 they stand first among the project's rows, and the benches ended 5 minutes earlier, with the tracking bench (5 ps steps), whose rows now come later, as the last run. A fault's benches run two corners at a time, so the third corner of settle_6_short started 18 minutes into the faults, after its first two had shared the machine with the sixteen workers of the fault switch_quarter_sndr, and it ended the run alone. The tracking bench ran about 3 minutes at the end of the benches, and the last logic bench about 7 minutes at the end of the faults, each with most cores idle. Moving the rows of the tracking bench before those of the comparator's decision time is the next change to try, and it was not tried in this work.

| Stage | Wall time |
|---|---|
| build: tables, sizes, schematics of five cells, their netlists and the comparator layout | 28 s |
| make lvs-klayout | 10 s |
| signoff: lock, drc, lvs and pex of the comparator | 99 s |
| signoff: benches of the specification | 2187 s |
| signoff: faults | 1513 s |
| make test, beside the sign-off | 1494 s, ended by fft_split.test (comparator_prediction.test 1137 s) |

Wall times of single runs in the run of 2b1564c, with up to about 30 ngspice processes on the 8 cores at its start:

| Bench | Corners | Wall time of one run |
|---|---|---|
| fft (eight segments each) | 3 | 1172 to 1498 s |
| comparator_noise, extracted with wiring resistance | 3 | 1503 to 1528 s |
| loop | 3 | 446 to 541 s |
| logic | 3 | 425 to 478 s |
| tracking_top | 3 | 372 to 412 s |
| tracking | 3 | 213 to 292 s |
| linearity, 40 samples at tt | 40 | 50 to 133 s |

## Cost of the simulator

Every deck sets gear integration. KLU is not used. ngspice 45 refuses .noise with option KLU, and [spice] options apply to every simulation of the sign-off, including the comparator noise bench and the noise deck of the fft bench, so KLU cannot stand in [spice] options. A trial of the fft at tt with KLU in the segment decks alone, made before the decks had their nodesets, failed its operating point in two of eight segments. A reference run of the fft at tt with reltol=1e-4 read 12 of 64 codes 1 LSB away from a run at the default tolerance, but the two decks also differed in the decoupling (215 and 225 pF) and in 10 fF on the package pin, so that comparison does not separate the tolerance from the circuit. No comparison at the same netlist was made.

fft_fast runs only its first conversion, because that conversion misses its rising edge of clk at 100 MS/s at every corner, and it costs about 2 minutes of one core a corner.
