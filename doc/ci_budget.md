# CI budget

Every run that `.ci/run` makes is listed below. CI must end within 60 minutes on the 8 cores of the machine it runs on, and the plan holds the whole run below 200 core-minutes, so that it could still land on a machine of 2 cores. Neither is met now. The runs of 116ed64 and 3d0c6c0 on this machine took 68.6 and 71.5 minutes, over the limit, after the threshold bench had added 105 core-minutes of runs of one thread, and the CI run of 8b5bf49 failed when the fft at tt ran out of its 60 minutes (see Threshold bench). The run of c654d4c, with the cheaper threshold bench and the fft's time-out of 90 minutes, passed and took 75.1 minutes; its fft decks took 3021 to 3081 s of processor time at each corner, against 2363 to 2773 s in the run of 553d68f, so the machine ran the same decks about a quarter slower that day. Every ngspice run uses one thread, so a run costs one core for its processor time. `make test` and `signoff run` run side by side, each with its own log.

## Measured runs

Each run below is `.ci/run` on a clean clone of the named commit, in a fresh folder with a read-only copy of ../shared beside it, with CI=true, the machine's environment and an empty HOME, under `/usr/bin/time -v`. The run of c654d4c had, in place of the machine's environment, only PATH, PDK_ROOT and PYTHON_EXE from it and an empty KLAYOUT_PATH (`env -i`). Each run on 8 cores ended with exit 0, no failed test (555 tests, 560 from b5843c8 on, 584 from 116ed64 on and 590 from c654d4c on) and SIGNOFF OPEN.

| Commit | Change | Cores | Wall time | Benches of the specification | Faults | make test, beside the sign-off |
|---|---|---|---|---|---|---|
| 2b1564c | | 8 | 70.7 min | 2492 s | 1716 s | 1468 s |
| ddd22b0 | the rows of the loop, logic and tracking_top benches first | 8 | 62.3 min | 2187 s | 1513 s | 1494 s |
| b3778ea | `signoff run -j` three times the cores; the tracking rows before the comparator's decision rows | 8 | 60.2 min | 2468 s | 1112 s | fft_split.test 1988 s, the longest test file |
| 553d68f | the fft segments at nice 10 | 8 | 58.6 min | 2441 s | 1041 s | fft_split.test 2394 s, the longest test file |
| b5843c8 | a lone fft deck at nice 0 (998e4ff); the fft command's -reltol option and its tests | 8 | 58.7 min | 2445 s | 1050 s | fft_split.test 2177 s, the longest test file |
| 553d68f | the same, held to 2 cores with `taskset -c 0,1` | 2 | stopped after 62.8 min, failed (see below) | not ended | not begun | 554 passed, 1 failed |
| 116ed64 | the threshold bench, seven runs of 31 conversions | 8 | 68.6 min | 3157 s | 931 s | 584 passed; fft_split.test 3064 s, the longest test file |
| 3d0c6c0 | documents and the texts of pending rows only | 8 | 71.5 min | 3182 s | 1043 s | 584 passed; fft_split.test 3169 s, the longest test file |
| c654d4c | bisection steps of the threshold bench stopped at decision 7's latch; the fft's time-out 90 minutes | 8 | 75.1 min | 3362 s | 1109 s | 590 passed; fft_split.test 3315 s, the longest test file |

## Processor time

The processor time of each run of the CI run of 553d68f was read from /proc every 3 s while it ran, by a sampling script outside the project that was not kept; a run shorter than 3 s is missed, and a run's last 3 s may be. The fft command also prints the processor time of its decks, and the two agree within 1 %. The run's own user and system time, 194 minutes, leaves out the fft segments, which the command starts in the background and whose time does not reach the run's (408 less the 216 of the fft decks leaves 192).

| Runs | Count | Core-minutes |
|---|---|---|
| fft bench on the schematic: tt, ss_hot and ff_cold, eight segments and a noise deck each (the command prints 2363, 2366 and 2773 s) | 3 | 124.7 |
| comparator_noise, extracted with wiring resistance | 3 | 49.3 |
| fault switch_quarter_sndr: the fft at ss_hot in a clean copy and in the faulty copy | 2 | 71.6 |
| make test: fft_split and fft_whole at tt (9.8 and 8.9), and the comparator noise bench on the schematic at tt (4.6) | 3 | 23.4 |
| loop | 3 | 23.0 |
| logic | 3 | 21.9 |
| fault settle_6_short: the logic bench at three corners | 3 | 20.1 |
| tracking_top | 3 | 18.0 |
| linearity, 40 samples at tt | 40 | 11.5 |
| tracking | 3 | 10.2 |
| faults msb_unit_short (linearity), switch_quarter_tracking and switch_main_quarter_tracking (tracking) | | 28.7 |
| comparator_delay, dac_settling, beta, fft_fast | 18 | 6.0 |
| total of the ngspice runs | | 408 |

Of this, 216 core-minutes are fft decks of the whole converter. One fft run takes 37.5 to 46.2 minutes of one core on the schematic (tt 39.4, ss_hot 39.4 and ff_cold 46.2 in the run of 553d68f, and 37.5, 37.6 and 44.2 in the run of b3778ea; the same decks take up to 5 % more or less from one run to another). After extraction the plan expects 1.5 to 2.5 times as long, so 59 to 116 minutes of one core a corner, and 187 to 312 core-minutes for the three corners. The comparator noise bench takes 16.4 minutes a corner extracted against 4.6 on the schematic, 3.6 times as long. At 408 core-minutes the run is twice the 200 of the plan: on 2 cores it needs at least 204 minutes, more than three times the 60 of the limit, and it does not land there.

## Wall time

The machine was busy on all 8 cores from the second minute to the 36th of the run of 553d68f, and again through most of the faults, so the wall time follows the processor time. With every run of one thread and 408 core-minutes, no schedule ends before 51 minutes on 8 cores. What is lost lies at the ends of the two stages of the sign-off, each of which ends only when its last run does.

- signoff starts as many runs at once as it is given cores, in the order of the rows, and gives each fault the cores divided by the number of faults, running a fault's corners on that many threads and two at the least. At 8 cores each of the seven faults got one, so settle_6_short ran its three logic corners two and then one, and the last ended the run of ddd22b0 alone. The Makefile now gives `signoff run -j` three times the cores: a fault then runs its three corners side by side.
- With all runs started at once, the three comparator noise runs (16.4 core-minutes each, the longest of one thread) ended the benches of b3778ea alone on 3 cores for 8 minutes. The fft segments therefore run at nice 10 (benches/fft.tcl), so that the runs of one thread have the cores first and the segments take what they leave; the comparator noise runs then ended 28 minutes in. Priority changes the order of the runs only, not their figures, which were the same in every run above.
- The benches of 553d68f then ended with segment 3 of the fft at ff_cold, with 2 to 5 cores busy over its last 5 minutes: it takes 584 s, where the other segments take 300 to 350 s (Cost of the simulator, below). tests/fft_split.test's deck of sixteen samples, also at nice 10 then, ran beside it to the end. A lone deck keeps nice 0 since 998e4ff, because it is itself one long run.
- The faults end with the fft of switch_quarter_sndr's faulty copy, which signoff starts only after the same command has passed on a clean copy; the two fft runs at ss_hot follow one another, and in the run of b5843c8 only 2.6 cores were busy on average over the two minutes before the second started.
- In the run of b5843c8 the benches again ended with segment 3 of the fft at ff_cold, on one core for about 3 minutes, and the run ended 1.3 minutes inside the limit. The margin is that small, and the next benches of the plan (kickback and carry) have no room in it.

## Threshold bench

The threshold bench adds seven runs (Loop bench, Threshold bench). When each of its 20 bisection steps ran a whole conversion, the six runs at -40 and 27 C took 91.5 minutes of processor time together and the run at ss_hot 13.2, 105 core-minutes in all, which the table above, measured before the bench existed, does not hold. The CI run of 116ed64 then took 68.6 minutes on 8 cores: its seven threshold runs started with the first rows and took 38.7 to 46.2 minutes each beside the other runs, and the fft segments, at nice 10, ended the benches of the specification after 3157 s. The CI run of 8b5bf49 failed with exit 2 after 4859 s (81 minutes, on the machine of the project's CI, whose output was cut to a part): the fft at tt had not ended after the 60 minutes of its bench, so the rows that read it gave no value, and make test reported 1 failed test, whose name the part that was printed does not hold.

Since c654d4c a bisection step stops where a latch of decision 7 passes 1.08 V, about 1.1 to 3.2 ns after the falling clk, and costs about 10 s of one core against 25 to 41 s for a whole conversion; about 4.5 s of it is the operating point, which every transient recomputes. Three runs at ss_hot's process then took 2024 s of processor time and three at tt 1630 s, about 70 core-minutes for the seven runs. The stopped steps are not judged, so the bench judges the 11 conversions of its sweep and not 31 (Loop bench, Threshold bench). A sweep over plus and minus 2 uV would add about 100 core-minutes, and tt and ff at 125 C about 20, and neither is run.

The fft bench and the two benches of tests/fft_split.test have a time-out of 90 minutes since c654d4c, against 60 for the others. An fft run takes 38 to 46 minutes of one core a corner in eight segments at nice 10, so beside the other runs it ends late, and the time-out stands to stop a run that no longer moves; no figure is read from it.

## On 2 cores

The run of 553d68f was held to cores 0 and 1 with `taskset -c 0,1` on the same machine (nproc then gives 2, so `signoff run -j 6`), while other work ran on the six other cores: the reference decks at reltol = 1e-4 and the trials of the segment decks below. It was stopped 62.8 minutes after its start, still in the benches of the specification, before the faults. By then:

- make test had ended with 554 passed and 1 failed: tests/fft_split.test failed after 3604 s, because its two runs reached the 60-minute limit of their benches;
- the fft runs at tt, ss_hot and ff_cold had reached the 60-minute limit of the fft bench and ended with no codes, each with about 16 of its 38 to 46 core-minutes done;
- the three comparator noise runs had each run 17 minutes of processor time in 49 minutes and not ended.

So the CI run fails on 2 cores: the fft runs cannot end within their bench's limit while they share 2 cores with the other runs, and the whole run, at 408 core-minutes, needs at least 204 minutes. That is over the 60 minutes of the limit on such a machine, and over the 120 minutes past which the plan says a run there does not land.

## Cost of the simulator

Every deck sets gear integration. The trials below were made on the segment decks of the CI runs of ddd22b0 and 553d68f, copied and changed one option at a time, each run on a core of its own and outside any CI run on those cores.

- KLU is not used. ngspice 45 refuses .noise with option KLU, and [spice] options apply to every simulation of the sign-off, including the comparator noise bench and the noise deck of the fft bench, so KLU cannot stand in [spice] options. In a segment deck alone it is also slower: segment 3 of ff_cold over its first three periods had run more than 243 s of processor time with KLU when it was stopped, against 147 s without. An earlier trial, before the decks had their nodesets, failed the operating point in two of eight segments at tt.
- The device models take most of the time. Segment 1 at tt over 2.5 periods spent 48 of its 54 s of transient analysis loading the matrix (5373 iterations for 962 accepted time points), 3.4 s factoring it and 0.8 s solving it.
- Segment 3 at ff_cold spends its extra time factoring the matrix, which points at its pivot order: over the whole segment it took as many iterations (22808) and time points as segment 2, and as long to load the matrix (236 and 224 s), but 199 s to factor it against 24 s. Over its first three periods `pivrel=1e-2` cut the factoring from 58.5 to 4.4 s and the run from 147 to 74 s, with the same codes over the whole segment, and `pivtol=1e-10` cut it to 9.0 s; but with `pivrel=1e-2` the operating point failed in five of the eight segments at ff_cold, and with `pivtol=1e-10` in one of the 24 segments of the three corners (segment 2 at ff_cold), both at the package node. Neither option is used.
- A `save` of the 18 vectors that the segment deck measures took 285 s against 291 s for segment 1 at tt (2 %), with the same codes, and is not used.
- reltol = 1e-4 in the segment decks takes 2.2 times the processor time at tt (618 to 664 s a segment against about 295 s) and 2.05 times at ss_hot (4861 s for the eight against 2366 s), and moves 15 and 9 of the 64 codes by 1 LSB, which lowers SNDR by 3.1 dB at tt and 1.8 dB at ss_hot (doc/converter.md, Tolerance). The fft bench stays at the default tolerance for its cost; the bench fft_tight runs the reference outside CI.

fft_fast runs only its first conversion, because that conversion misses its rising edge of clk at 100 MS/s at every corner, and it costs about 35 s of one core a corner.
