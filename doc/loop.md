# Loop bench

The loop bench closes the SAR loop with the comparator's own netlist. benches/loop.sp includes the circuit that it shares with the threshold bench (benches/loop_circuit.spice), which instantiates sar8_logic (as Xlogic, with the wiring estimate logic_wiring on each net between its gates from xschem/sar8_logic/sar8_logic_wiring.spice) and sar8_comparator. The comparator is clocked by the logic's clkc, which has no other load, and its outputs drive the logic's outp and outn directly. signoff supplies the comparator's netlist, extracted with wiring resistance or, with --schematic, its schematic. The logic has no layout, so signoff always simulates its schematic.

Every node has 1e12 Ohm to ground (option rshunt), without which the operating point of the logic's latches fails at ss and -40 C. The arrays are modelled as in the logic bench. Each bottom-plate driver is an inverter of the driver sizes into the bottom-plate load of its half, and a B-source forms the residue in LSB from the input and the driver outputs. The residue is applied to the comparator's inputs as a differential voltage of residue x lsb_v around a common mode of 0.6 V (lsb_v = 6.25 mV from build/size/sar8.param). The top plates are ideal sources in this bench, so the comparator's kickback does not reach the residue.

## Offset

The deck first finds the offset of decision 7 in the loop itself. With the sweep off, each step sets the input, runs a transient to 2 ns after the first falling edge of clk and takes as the decision the comparator output that passes vdd/2 first, because near balance both outputs can rise. Nine steps of bisection over plus and minus 1 LSB leave an interval of 0.004 LSB, whose middle is printed as offset_lsb. Each step is printed with its input and the difference outp - outn at the first crossing, so the log shows that the bisection saw both decisions.

## Conversions

The main transient runs 13 conversions at 50 MS/s (20 ns period, clk high to track) after a first tracking phase. The input of conversion k is offset_lsb - 0.3 + 0.05 (k - 1) LSB, which steps the residue of decision 7 from -0.3 to +0.3 LSB around the offset and puts conversion 7 on the offset itself. Each input is set in the middle of the tracking phase before its conversion. The deck prints every falling edge of clk with the input and the code d[7:0] read there, the rising edge that ends each conversion, and every rising edge of clkc and of done. It counts the edges of clkc and of done before it measures them, so no measure is asked for an edge that does not exist.

## Check

benches/loop.tcl (lib/aursar/loopcheck.tcl) reads the log and judges each conversion. The code of a conversion is the one read at the next falling edge of clk. Its ideal code is floor(input - offset_lsb + 128), limited to 0 to 255, so an input on the offset reads 128. A conversion is complete when done rises exactly once between its falling clk and the next rising clk.

| Figure | Meaning | Row |
|---|---|---|
| code_error_lsb | largest \|code - ideal\| over the conversions | loop, at most 1 LSB, and loop_cold |
| incomplete | conversions that are not complete | loop_complete, at most 0, and loop_complete_cold |

The rows loop and loop_complete hold at tt, ss_hot and ff_cold. loop_cold and loop_complete_cold hold the same limits at -40 and 27 C for each process corner, with the parasitics of that corner, because slow transistors on a cold die finish a conversion later than at ss_hot.

The check prints one line per conversion (input, offset, input less offset, code, ideal, clkc edges, done edges and the time from the falling clk to done) before the figures, and names each code more than 1 LSB from its ideal and each incomplete conversion on stderr. It prints no figure and exits non-zero when the log has no end line, a line it cannot read, a missing setting, a count of clkc or done lines that differs from the count the deck printed, edges out of order, fewer than 13 conversions, inputs that do not reach -0.3 and +0.3 LSB around the offset (within 0.001 LSB), or a bisection that never saw both decisions. tests/loop.test holds the check on logs written by tests/cases/loop/make_cases.tcl.

## Figures

The figures below come from `signoff sim signoff/sar8.toml loop --corner ss_hot,tt,ff_cold --at temp=-40,27,125 -j 9` on commit 28c7e80, with the comparator extracted with wiring resistance. The command ran its nine runs as parallel runs of one thread on a machine of eight cores, and the run time of a run is the time from the writing of its deck to the writing of its check's output. Done is the time from the falling clk to the rising done, over all thirteen conversions.

| Process | Temperature | offset_lsb | code_error_lsb | incomplete | done (ns) | Run time |
|---|---|---|---|---|---|---|
| tt | -40 C | 0.0176 | 1 | 0 | 6.98 to 7.31 | 5 min 4 s |
| tt | 27 C | 0.0254 | 0 | 0 | 6.86 to 7.14 | 4 min 36 s |
| tt | 125 C | 0.0332 | 1 | 0 | 6.89 to 7.03 | 4 min 25 s |
| ss | -40 C | 0.0098 | 0 | 0 | 8.77 to 9.23 | 4 min 59 s |
| ss | 27 C | 0.0137 | 1 | 0 | 8.53 to 8.98 | 5 min 39 s |
| ss | 125 C | 0.0215 | 1 | 0 | 8.47 to 8.76 | 4 min 38 s |
| ff | -40 C | 0.0293 | 1 | 0 | 5.59 to 5.77 | 4 min 46 s |
| ff | 27 C | 0.0371 | 1 | 0 | 5.55 to 5.70 | 4 min 49 s |
| ff | 125 C | 0.0410 | 1 | 0 | 5.66 to 5.75 | 4 min 32 s |

Every conversion raises done once before the rising clk at every point, and every code is the ideal one or 1 LSB from it. The codes 1 LSB off belong to conversion 7, which lies on the offset and reads 127 for 128. Conversion 7 is also the slowest conversion at every point, because decision 7 resolves slowly on the offset or is forced by the timeout. The slowest point is ss at -40 C, where the comparator decides a 0.5 LSB input in 382 ps: its conversions leave 0.77 to 1.23 ns of the 10 ns of half a period.

### Earlier logic

The bench was first run on the first sar8_logic at the three corners. It read every conversion at 0.05 LSB and more from the offset within 1 LSB, but conversion 7, on the offset, set both latches of decision 7 at every corner: 191, 223 and 191 at tt, ss_hot and ff_cold with the comparator's schematic, and 239, 254 and 255 with the comparator extracted with wiring resistance, for an ideal 128. At ss_hot none of its conversions raised done before the rising clk (done 10.12 to 10.47 ns after the falling clk on the schematic, 10.75 to 10.92 ns extracted). These runs took 9 min 22 s to 9 min 51 s a corner with the comparator's schematic, and 9 min 48 s for the three extracted corners together.

Earlier states of the second logic took an open decision in the register from its own pointer. With the extracted comparator at ss_hot they read 126 for 127, because a conversion that ran out of time was cut off after decision 1 had been decided but before the pointer of decision 0 was set. A probe of conversion 1 (the deck of such a run with the bisection left out, to 22 ns, internal nodes saved, 32 s on one core) showed qp1 set at 19.214 ns, the pointer arm0 at 19.965 ns and the register input of decision 0 at 20.069 ns, 99 ps before the register clock passed vdd/2, so the register kept 0.

## Threshold bench

benches/threshold.sp runs the circuit of the loop bench one conversion at a time, each a transient of its own from the same operating point, through the first tracking phase and one conversion to 1 ns after the rising clk. The input of a conversion is set before its transient from a vector, because a string in the control section keeps six digits. Twenty steps bisect the threshold of decision 7 over plus and minus 1 LSB, which leaves an interval of 2e-6 LSB (12 nV). A bisection step stops where a latch of decision 7's pair (qp7 or qn7 in the logic) passes 1.08 V, 0.9 of the supply, and takes the side of that latch: qp7 for 128 or above. A step that neither latch ends runs to the end of its conversion, is judged as a whole conversion and takes its side from the code. Eleven whole conversions then step 0.1 uV from 0.5 uV below the middle of the interval to 0.5 uV above it. For each whole conversion the deck prints the input in uV, the code, the rising edges of clkc and of done, the falling and rising clk and the time from the falling clk to done; for each stopped step it prints the input, the side and the time from the falling clk to the stop.

benches/threshold.tcl (lib/aursar/thresholdcheck.tcl) reads the log. It judges the whole conversions, all of whose inputs lie within 1 LSB of the threshold, and the right codes are 127 and 128. A stopped step has no code and no done and is not judged, so an input of the bisection within a microvolt of the threshold, where the failures lie, is judged only if no latch ended its step; the sweep covers plus and minus 0.5 uV in steps of 0.1 uV.

| Figure | Meaning | Rows |
|---|---|---|
| wrong_codes | whole conversions whose code is not 127 or 128 | threshold and threshold_hot, at most 0 |
| incomplete | whole conversions in which done does not rise exactly once before the rising clk | threshold_complete and threshold_complete_hot, at most 0 |

The rows threshold and threshold_complete hold at -40 and 27 C for each process corner, which includes tt and ff_cold, and threshold_hot and threshold_complete_hot at ss_hot, seven runs in all. The check names each failing conversion and each conversion with other than eight rising edges of clkc on stderr. It prints no figure and exits non-zero when the log has no end line, a line it cannot read, a missing setting, a count of conversions other than the one printed, a stopped step with a side other than 0 or 1 or a stop not after the falling clk, a bisection that read one side of the threshold only, or a sweep that does not reach 0.5 uV on both sides of the middle in steps of at most 0.1 uV. tests/threshold.test holds the check on a log written by tests/cases/threshold/make_cases.tcl and on edits of it.

A whole conversion takes 25 to 41 s of one core with the comparator extracted with wiring resistance, and a stopped step about 10 s, of which about 4.5 s are the operating point. In runs made side by side on the machine's eight cores (see below), three runs at ss_hot's process took 2024 s of processor time and three at tt 1630 s, about 11 and 9 core-minutes a run, against 13 to 21 when every step was a whole conversion (105 core-minutes for the seven runs, in the runs of 116ed64). A sweep over plus and minus 2 uV would add about 100 core-minutes and the two other corners at 125 C about 20, so both are left out to hold the CI run within its hour (see CI budget).

### Figures of the threshold bench

The figures below come from `signoff sim signoff/sar8.toml threshold --corner ss_hot` and `signoff sim signoff/sar8.toml threshold --corner tt`, each in its own copy of the tree of c654d4c before it was committed, run side by side, with the comparator extracted with wiring resistance; each runs all four rows at its process, so the run at 125 C of the second is tt at 27 C again. Done is the time from the falling clk to the rising done over the eleven conversions of the sweep, the stop is the time from the falling clk to the stop over the twenty bisection steps, and the run time is the time from the writing of a run's deck to the end of its log. The middles of the sweep are the same as in the runs of 116ed64, whose bisection ran whole conversions. The runs at ff and -40 and 27 C are those of the CI run of c654d4c, which gave the same figures as the side runs at the other five points; in it the seven runs took 27.5 to 40.5 minutes each beside the other runs.

| Process | Temperature | Middle of the sweep (uV) | wrong_codes | incomplete | Nine rising edges of clkc | Done (ns) | Stop (ns) | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 129.038 | 0 | 0 | 0 | 7.39 to 7.74 | 1.13 to 2.86 | 9.3 min |
| tt | 27 C | 173.301 | 0 | 0 | 0 | 7.19 to 7.54 | 1.10 to 2.67 | 8.9 min |
| ss | -40 C | 2.116 | 0 | 0 | 0 | 9.47 to 9.83 | 1.44 to 2.57 | 9.0 min |
| ss | 27 C | 95.624 | 0 | 0 | 0 | 8.99 to 9.14 | 1.40 to 1.96 | 16.3 min |
| ss | 125 C | 154.132 | 1 | 1 | 1 | 8.87 to 10.37 | 1.36 to 3.22 | 8.5 min |
| ff | -40 C | 192.124 | 0 | 0 | 2 | 5.84 to 6.89 | 0.90 to 2.15 | 30.4 min in CI |
| ff | 27 C | 248.820 | 0 | 0 | 5 | 5.76 to 6.74 | 0.89 to 2.05 | 31.4 min in CI |

At ss and 125 C the sweep step 0.1 uV below the middle takes nine rising edges of clkc, because decision 7 is evaluated twice, ends 10.37 ns after the falling clk, after the rising clk, and reads 129. The cause is given in the Logic document (Operation). The bisection of 116ed64, which ran whole conversions, also found two steps there, at 154.114 and 154.126 uV, that ended 10.27 and 10.25 ns after the falling clk with code 127; its bisection at tt and ff also had 2 to 10 conversions with a repeated decision 7, which ended by 8.66 ns. In the sweep a repeated decision 7 occurs at ff only, in 2 and 5 of the 11 conversions, which end by 6.89 ns. The stop of 3.22 ns at ss and 125 C against at most 2.86 ns elsewhere is such a second evaluation in a bisection step. The slowest conversions without a repeat are those at ss and -40 C, which leave 0.17 ns of the half period in the sweep (and left 0.10 ns in a bisection step of 116ed64). The rows threshold_hot and threshold_complete_hot therefore fail, and stand in signoff/pending.

The bench runs at ngspice's default tolerance. The deck of 116ed64, whose bisection ran whole conversions and judged them, at reltol = 1e-4, at ss and 125 C and at ss and -40 C (with `options = "reltol=1e-4"` in [spice] of a copy of the configuration), puts the middle of the sweep at 148.708 uV against 154.132 and at -75.501 uV against 2.116. At ss and 125 C it reads 5 wrong codes (129) and 5 incomplete conversions against 1 and 3, and at ss and -40 C none, with the slowest conversion at 9.95 ns against 9.90. The verdict of each row is the same at both tolerances, but the figures are not, so by the plan's rule of equal figures the default has not converged at ss and 125 C. Which inputs within a microvolt of the threshold resolve slowly follows the integration error, so a count of failing conversions there moves with the tolerance. A conversion takes about twice the processor time at 1e-4 (52 to 62 s at ss), and the bench stays at the default for its cost.
