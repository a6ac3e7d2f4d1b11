# Loop bench

The loop bench closes the SAR loop with the comparator's own netlist. benches/loop.sp instantiates sar8_logic (as Xlogic, with the wiring estimate logic_wiring on each net between its gates from xschem/sar8_logic/sar8_logic_wiring.spice) and sar8_comparator. The comparator is clocked by the logic's clkc, which has no other load, and its outputs drive the logic's outp and outn directly. signoff supplies the comparator's netlist, extracted with wiring resistance or, with --schematic, its schematic. The logic has no layout, so signoff always simulates its schematic.

The arrays are modelled as in the logic bench. Each bottom-plate driver is an inverter of the driver sizes into the bottom-plate load of its half, and a B-source forms the residue in LSB from the input and the driver outputs. The residue is applied to the comparator's inputs as a differential voltage of residue x lsb_v around a common mode of 0.6 V (lsb_v = 6.25 mV from build/size/sar8.param). The top plates are ideal sources in this bench, so the comparator's kickback does not reach the residue.

## Offset

The deck first finds the offset of decision 7 in the loop itself. With the sweep off, each step sets the input, runs a transient to 2 ns after the first falling edge of clk and takes as the decision the comparator output that passes vdd/2 first, because near balance both outputs can rise. Nine steps of bisection over plus and minus 1 LSB leave an interval of 0.004 LSB, whose middle is printed as offset_lsb. Each step is printed with its input and the difference outp - outn at the first crossing, so the log shows that the bisection saw both decisions.

## Conversions

The main transient runs 13 conversions at 50 MS/s (20 ns period, clk high to track) after a first tracking phase. The input of conversion k is offset_lsb - 0.3 + 0.05 (k - 1) LSB, which steps the residue of decision 7 from -0.3 to +0.3 LSB around the offset and puts conversion 7 on the offset itself. Each input is set in the middle of the tracking phase before its conversion. The deck prints every falling edge of clk with the input and the code d[7:0] read there, the rising edge that ends each conversion, and every rising edge of clkc and of done. It counts the edges of clkc and of done before it measures them, so no measure is asked for an edge that does not exist.

## Check

benches/loop.tcl (lib/aursar/loopcheck.tcl) reads the log and judges each conversion. The code of a conversion is the one read at the next falling edge of clk. Its ideal code is floor(input - offset_lsb + 128), limited to 0 to 255, so an input on the offset reads 128. A conversion is complete when done rises exactly once between its falling clk and the next rising clk.

| Figure | Meaning | Row |
|---|---|---|
| code_error_lsb | largest \|code - ideal\| over the conversions | loop, at most 1 LSB |
| incomplete | conversions that are not complete | loop_complete, at most 0 |

The check prints one line per conversion (input, offset, input less offset, code, ideal, clkc edges, done edges and the time from the falling clk to done) before the figures, and names each code more than 1 LSB from its ideal and each incomplete conversion on stderr. It prints no figure and exits non-zero when the log has no end line, a line it cannot read, a missing setting, a count of clkc or done lines that differs from the count the deck printed, edges out of order, fewer than 13 conversions, inputs that do not reach -0.3 and +0.3 LSB around the offset (within 0.001 LSB), or a bisection that never saw both decisions. tests/loop.test holds the check on logs written by tests/cases/loop/make_cases.tcl.

## Figures

The figures below come from `signoff sim signoff/sar8.toml loop -j 3 --out build/signoff/loop_rc` (the comparator extracted with wiring resistance) and `signoff sim signoff/sar8.toml loop --schematic -j 3 --out build/signoff/loop_sch` (both cells on their schematics) on the work tree of this change, with the second sar8_logic as it stands on main after the change that lets the pointers wait for the grants only. Each command ran its three corners as parallel runs of one thread beside other simulations on the same machine, and the run time of a corner is the time from the writing of its deck to the writing of its check's output. Done is the time from the falling clk to the rising done, over the conversions that raised done before the end of the run.

| Comparator | Corner | offset_lsb | code_error_lsb | incomplete | done (ns) | Run time |
|---|---|---|---|---|---|---|
| schematic | tt | 0.0059 | 0 | 0 | 7.95 to 8.51 | 7 min 20 s |
| schematic | ss_hot | 0.0059 | 0 | 6 | 9.73 to 10.69 | 6 min 39 s |
| schematic | ff_cold | 0.0059 | 0 | 0 | 6.57 to 6.90 | 7 min 27 s |
| extracted | tt | 0.0176 | 1 | 0 | 8.81 to 9.02 | 7 min 58 s |
| extracted | ss_hot | 0.0215 | 2 | 13 | none | 6 min 56 s |
| extracted | ff_cold | 0.0215 | 1 | 0 | 7.11 to 7.31 | 8 min 12 s |

At tt and ff_cold every conversion raises done before the rising clk with either comparator. Every code is the ideal one, except conversion 7 with the extracted comparator, which lies on the offset and reads 127 for 128. The cycle from the first clkc to the second depends on the residue of decision 7. At ss_hot with the comparator's schematic it is 1.45 ns at -0.3 LSB and 2.22 ns on the offset, so the conversions from -0.15 to +0.1 LSB (4 to 9) raise done 10.05 to 10.69 ns after the falling clk, after the rising clk, though every code is right. Three conversions on the schematic have a ninth rising clkc, 211 to 721 ps after the one before it (conversion 11 at tt, conversions 4 and 9 at ss_hot), with the right code.

With the extracted comparator at ss_hot the last clkc of a conversion rises 10.01 to 10.30 ns after the falling clk, after the rising clk (conversion 7 has only seven), and done never rises. Conversions 1 to 6 (ideal 127) read 126, and conversion 7, cut off at decision 1, reads 130 for 128. A probe of conversion 1 (the deck of that run with the bisection left out, to 22 ns, internal nodes saved, 32 s on one core) shows why decision 0 reads 0 and not the 1 of an open decision. The register takes (arm0 and not qn0) or qp0 for decision 0. qp1 sets at 19.660 ns and the last clkc rises at 20.042 ns, but the pointer arm0 is set only at 20.400 ns, after the register clock (ckp) has risen at 20.169 ns. Between the decided flag of decision 1 and the pointer of decision 0, no decision counts as open, so a transfer in that time reads 0 in the place of the decision that is about to be made.

### Earlier logic

The bench was first run on the first sar8_logic at the three corners. It read every conversion at 0.05 LSB and more from the offset within 1 LSB, but conversion 7, on the offset, set both latches of decision 7 at every corner: 191, 223 and 191 at tt, ss_hot and ff_cold with the comparator's schematic, and 239, 254 and 255 with the comparator extracted with wiring resistance, for an ideal 128. At ss_hot none of its conversions raised done before the rising clk (done 10.12 to 10.47 ns after the falling clk on the schematic, 10.75 to 10.92 ns extracted). These runs took 9 min 22 s to 9 min 51 s a corner with the comparator's schematic, and 9 min 48 s for the three extracted corners together.
