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

The figures below come from `signoff sim signoff/sar8.toml loop -j 3 --out build/signoff/loop_rc` (the comparator extracted with wiring resistance) and `signoff sim signoff/sar8.toml loop --schematic -j 3 --out build/signoff/loop_sch` (both cells on their schematics) on the work tree of this change, with the second sar8_logic in which the register reads an open decision from the decided flag above it. Each command ran its three corners as parallel runs of one thread beside other simulations on the same machine, and the run time of a corner is the time from the writing of its deck to the writing of its check's output. Done is the time from the falling clk to the rising done, over the conversions that raised done before the end of the run.

| Comparator | Corner | offset_lsb | code_error_lsb | incomplete | done (ns) | Run time |
|---|---|---|---|---|---|---|
| schematic | tt | 0.0059 | 0 | 0 | 7.69 to 8.17 | 7 min 35 s |
| schematic | ss_hot | 0.0059 | 1 | 1 | 9.58 to 10.14 | 6 min 48 s |
| schematic | ff_cold | 0.0059 | 0 | 0 | 6.25 to 6.62 | 7 min 55 s |
| extracted | tt | 0.0215 | 0 | 0 | 8.36 to 8.93 | 7 min 55 s |
| extracted | ss_hot | 0.0215 | 1 | 13 | 10.35 to 10.71 | 7 min 15 s |
| extracted | ff_cold | 0.0215 | 1 | 0 | 6.76 to 7.11 | 8 min 19 s |

At tt and ff_cold every conversion raises done before the rising clk with either comparator. Every code is the ideal one, except conversion 7 with the extracted comparator at ff_cold, which lies on the offset and reads 127 for 128. Conversion 7 is the slowest conversion at every corner, because decision 7 resolves slowly on the offset. At ss_hot with the comparator's schematic its cycle from the first clkc to the second is 1.85 ns, against 1.47 ns at -0.3 LSB, and it alone raises done after the rising clk (10.14 ns). It reads 129 for 128, because its decision 0 is still open and reads 1.

With the extracted comparator at ss_hot no conversion raises done before the rising clk. The bit cycle, clkc to clkc, is 1.17 to 1.80 ns (conversion 7 left out), against 1.09 to 1.53 ns with the comparator's schematic. The last clkc of a conversion rises 9.44 to 9.74 ns after the falling clk (10.17 ns in conversion 7), and done rises 10.35 to 10.71 ns after it, except in conversion 7, which raises none. Decision 0 is open at every transfer and reads 1, so the conversions below the offset read their ideal 127 and those from the offset up read 129 for 128.

### Earlier logic

The bench was first run on the first sar8_logic at the three corners. It read every conversion at 0.05 LSB and more from the offset within 1 LSB, but conversion 7, on the offset, set both latches of decision 7 at every corner: 191, 223 and 191 at tt, ss_hot and ff_cold with the comparator's schematic, and 239, 254 and 255 with the comparator extracted with wiring resistance, for an ideal 128. At ss_hot none of its conversions raised done before the rising clk (done 10.12 to 10.47 ns after the falling clk on the schematic, 10.75 to 10.92 ns extracted). These runs took 9 min 22 s to 9 min 51 s a corner with the comparator's schematic, and 9 min 48 s for the three extracted corners together.

Earlier states of the second logic took an open decision in the register from its own pointer. With the extracted comparator at ss_hot they read 126 for 127, because a conversion that ran out of time was cut off after decision 1 had been decided but before the pointer of decision 0 was set. A probe of conversion 1 (the deck of such a run with the bisection left out, to 22 ns, internal nodes saved, 32 s on one core) showed qp1 set at 19.214 ns, the pointer arm0 at 19.965 ns and the register input of decision 0 at 20.069 ns, 99 ps before the register clock passed vdd/2, so the register kept 0.
