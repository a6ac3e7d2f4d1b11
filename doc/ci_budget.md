# CI budget

Every run that `.ci/run` makes is listed below. CI must end within 60 minutes on the 8 cores of the machine it runs on, and the plan holds the whole run below 200 core-minutes. Every ngspice run uses one thread, so a run costs one core for its processor time. `make test` and `signoff run` run side by side, each with its own log.

## Measured run

The whole run was measured on a clean clone of commit 2b1564c with CI=true, the machine's environment and an empty HOME, on 8 cores. It ended with exit 0, `555 passed, 0 failed` and SIGNOFF OPEN, after 70.7 minutes of wall time, which is over the 60 minutes of the limit. The sign-off took 2492 s for the benches of the specification and 1716 s for the faults, and `make test` ended inside that time. The run's user time, 202 minutes, leaves out the segments of the fft command, which the command starts in the background and which the time of the run does not count. The processor time of those segments is printed by the command itself and is given below.

| Run | Count | Processor time of one | Core-minutes |
|---|---|---|---|
| fft bench on the schematic at tt, ss_hot and ff_cold, eight segments and a noise deck each | 3 | 2224, 2228 and 2623 s | 117.9 |
| fault switch_quarter_sndr: the fft at ss_hot in a clean copy and in the faulty copy | 2 | about 2228 s each, as the fft at ss_hot | about 74 |
| tests/fft_split.test: two segments and one deck of sixteen samples at tt | 1 | 552 and 529 s | 18.0 |
| everything else, the user and system time of the run | 1 | 12247 s | 204.1 |
| total | | | about 414 |

One fft run thus takes 37 to 44 minutes of one core on the schematic (tt 37.1, ss_hot 37.1, ff_cold 43.7). After extraction the plan expects 1.5 to 2.5 times as long, so 56 to 109 minutes of one core for each corner, and 177 to 295 core-minutes for the three corners. The comparator noise bench took about 2.1 times as long extracted as on the schematic in the runs of the previous budget (486 to 499 s a corner extracted, 231 s at tt on the schematic), which lies inside that range. The total of about 414 core-minutes is twice the 200 of the plan, and on 2 cores it would take at least 207 minutes. That figure is a quotient of the measured processor time. No run was made on 2 cores with taskset, because it would not end within a working session. On 2 cores the run misses the 60 minutes by more than three times.

## Wall time

The run used on average 5.9 of its 8 cores. The benches of the specification start in the order of the rows, those of the specification's limits first and then the project's own. In the measured run the rows of the loop and logic benches stood last, and the loop bench at ff_cold started 33 minutes in and ended the benches alone at 41.5 minutes. The fault switch_quarter_sndr stood last among the faults and started 10 minutes after the others, and the third corner of settle_6_short ran alone at the end. The configuration now lists the rows of the loop, logic and tracking_top benches first among the project's rows and the faults with the longest runs first.

| Stage | Wall time |
|---|---|
| build: tables, sizes, schematics of five cells, their netlists and the comparator layout | 24 s |
| make lvs-klayout | 8 s |
| signoff: lock, drc, lvs and pex of the comparator | 78 s |
| signoff: benches of the specification | 2492 s |
| signoff: faults | 1716 s |
| make test, beside the sign-off | 1468 s, ended by fft_split.test (comparator_prediction.test 1082 s) |

Wall times of single runs in the measured run, with up to about 30 ngspice processes on the 8 cores at its start:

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
