# Logic

sar8_logic is the self-timed SAR logic of sar8. It clocks the comparator, takes each decision through a mutual-exclusion stage into a pair of static latches, drives the bottom-plate drivers of both arrays, transfers the code to d[7:0] on the rising edge of clk and restores the tracking state in a fixed order. It is drawn from the project's own gates on sg13_lv_nmos and sg13_lv_pmos, with no standard cell of the kit. `aursar schematics specs/sar8.tcl` writes its schematic and symbol (xschem/sar8_logic) and the list of wiring capacitors that the benches add to it (xschem/sar8_logic/sar8_logic_wiring.spice). Every gate, buffer and delay comes from the sizes that `aursar size` writes (build/size/sar8.tcl). This is the second version of the logic. It replaces a first version of 890 devices, which set both latches of a decision when the comparator's outputs rose together and had no margin left for wiring (review cases T1, T2 and U1 to U3). Its loop passes three gates from the comparator's outputs to the falling clkc and three back to the rising clkc, so that a conversion ends within half a period at 50 MS/s on slow transistors from -40 to 125 C. This does not hold within about a microvolt of a decision's threshold. There both comparator outputs rise together, a grant can go to the output that then falls back, the latch pair is left open and the decision is evaluated again. On slow transistors such a conversion ends after the rising clk, decision 0 is still open and reads 1, and the code is 1 LSB above both right codes. The threshold bench shows this at ss and 125 C, which fails the rows threshold_hot and threshold_complete_hot. At ss and 27 and -40 C its conversions near the threshold end 0.86 and 0.10 ns before the rising clk, but a bisection of the whole converter with its supply behind a package model and ramped from 0, made outside the project's benches and not run here, found conversions at those temperatures that also ended after the rising clk and read 1 LSB high (see Operation).

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | sample clock, high to track and low to convert |
| outp, outn | input | comparator outputs, both low while the comparator resets |
| clkc | output | comparator clock, high to evaluate |
| clks | output | clock of both sampling switches |
| ph6 to ph1, pl6 to pl1, p0 | output | driver inputs of the p array (h halves at vdd, l halves at vss while tracking) |
| nh6 to nh1, nl6 to nl1, n0 | output | driver inputs of the n array, the same order |
| d7 to d0 | output | code of the last conversion, transferred on the rising edge of clk |
| done | output | high once decision 0 is made |
| vdd, vss | supply | 1.2 V and ground |

A driver inverts its input, so ph(k) and nh(k) are low and pl(k) and nl(k) are high while tracking, which keeps the h halves at vdd and the l halves at vss.

## Operation

Decisions are numbered by the bit of d that they decide, 7 first. Decision i (7 to 1) moves array bit i-1, and decision 0 moves nothing.

| Part | Gates |
|---|---|
| mutual exclusion | two cross-coupled gates on outp and outn (mxp, mxn) and a filter on each side, an inverter of its own node supplied from the other node, so a grant (grantp, grantn) rises only once the two nodes differ by a threshold |
| timeout | a chain of nand and inverter pairs from a late copy of clkc, which clkc itself clears at once when it falls; its output (late) enters the mutex beside outp, so a forced 1 and outn are exclusive as well, and holds clkc low through the ready gate until it has cleared |
| clkc gate | one complex gate of run (a decision is left) and idle (both outputs low) with ready, or clkc itself, into clkcn |
| clkc driver | a pmos pair of clkcn and clkc two stages late (clkcd) that pulls clkc high, an nmos on clkcn, a stack of either grant over clkcd that pulls clkc low, and a weak keeper on clkc's own inverse (clkcb) |
| latch pairs | per decision a latch (qp) set by grantp while the pointer of the decision is set and qn is clear, and its mirror (qn); a nand of both gives the decided flag (dec) |
| pointers | per decision below 7 a latch (arm) set once the decision above is decided and both grants have fallen (gidle) |
| settling waits | a chain of nand and inverter pairs from clkc low, cleared by a rising clkc, and a gate (ready) that holds clkc low after the decisions of the slow bits until its tap, and while the timeout is high |
| driver buffers | per bit one inverter from the first latch node to the h halves and two to the l halves |
| output register | eight positive-edge flip-flops of transmission gates, with their clock buffer |
| clear and switch clock | the clear level from clk and clk delayed by the transfer stages; the switch clock from clk and the clear delayed by the return of bit 6 |

On the falling edge of clk the switch clock falls, the sampling switches open and the clear level is released. After the start stages run rises, and clkc rises because both comparator outputs are low. The clkc gate then holds clkcn low. When an output rises, the mutex passes it to its grant once the two mutex nodes differ by a threshold. The grant pulls clkc low through the driver's stack, and the comparator resets. clkc holds itself low through the clkc gate until both outputs have fallen, and then rises for the next decision. The foot of the grant stack is clkcd, so a grant that falls just after idle rises cannot end the next evaluation at its start. clkc rises through the pmos pair while clkcd is still low. Once clkcd is high the pair is open, so it does not fight the grant stack, and the keeper holds clkc high until a grant comes.

Each grant reaches the latch pairs of all eight decisions directly. Only the decision whose pointer is set and whose pair is clear takes it, and each latch of a pair is also gated by the other latch, so a pair takes one output fully or neither. A decision takes its answer from the same grant that ends the evaluation. A grant stays high until its own output falls, which for a decided output comes after the comparator has reset, so the pair then has the comparator's reset to set. Within about a microvolt of a threshold both outputs rise together, the mutex resolves slowly, and its grant can go to the output that falls back as the comparator resolves the other way. That grant still ends the evaluation, but it falls with its output. In a conversion of the threshold bench of 116ed64 at ss and 125 C (154.114 uV, rerun with the logic's inner nodes saved), grantn stays high for 200 ps, outn falls 29 ps after grantn rises, and qnb7 only just passes mid-supply before it is pulled back. The timeout, which ran out before the grant rose, then forces grantp for 256 ps while clkc is low and qnb7 is still half down, and the two half-set latches block each other. Decision 7 is left open, clkc rises again, and the second evaluation decides it. Done rises 10.27 ns after the falling clk, 1.3 ns later than at the next input of the bisection, 0.8 uV away. On slow transistors that bit cycle does not fit in the half period. In the threshold bench at ss and 125 C the sweep's conversion 0.1 uV below the threshold ends 10.37 ns after the falling clk and reads 129 (see Loop bench, Figures of the threshold bench). This is not mended, and the rows stand in signoff/pending. In a pair the grant's own pmos only holds the latch node high while the pair waits, and it is drawn at half the unit so that the grants carry little load. The pointer of the next decision is set once the decided flag is high and both grants have fallen, so an output left high by one decision can never set the next pair (review case U1). The pointer therefore follows the comparator's reset, and the next answer must not reach the pairs before it. After the decisions that leave a residue of 16 LSB or more the next answer is the fastest, so those bits wait (see Settling). The outp latch of decision i raises ph(i-1) and lowers nl(i-1), so the p array's h half falls to vss and the n array's l half rises to vdd. The outn latch raises nh(i-1) and lowers pl(i-1), the mirror pair. A decided 0 thus moves both arrays, and an open decision moves neither (review case L1). Bit 0 has one unit per side, so its outp latch raises p0 and its outn latch raises n0. After decision 0, run falls, clkc stays low and done rises. The last pair, the nand that makes run from it and the inverter into the clkc gate are sized so that run falls before the comparator has reset, and clkc does not rise once more after decision 0.

A decision that nothing has answered when the timeout has run (about one and a half times the comparator's 0.5 LSB decision after clkc rose, beside the path from an answer to the falling clkc) is forced to 1 through the mutex and the conversion goes on. Its residue lies within the comparator's window, so either answer gives a code within 1 LSB (review case U3). Both outputs are still low after a forced decision, so clkc would rise again three gates after it fell, while the timeout still holds the mutex and its grant would end the next evaluation at its start. The timeout therefore also enters the ready gate and holds clkc low until it has cleared. clkc clears the chain itself, so that hold ends two stages after clkc falls. A timeout that runs out just after a grant has ended the evaluation only delays the next rise of clkc.

On the rising edge of clk the output register takes, for every decision, the outp latch, or a 1 where the decision above is decided and this one is not, so an open decision reads 1 and the later decisions read 0 (review case L4). The register reads the decided flag above rather than the decision's own pointer, because the pointer is set only once the grants have fallen, and a transfer between the two would read 0. After the transfer stages and the clear buffer the clear level rises and holds every latch and pointer clear until clk falls (review case L3). The drivers return to their tracking state, and only after the return of bit 6 does the switch clock rise (review case L2). The order at the rising edge is thus transfer, clear, CMOS switch and boosted gate, the last two inside the sampling switch.

## Settling

A bit must settle before the next rising clkc, because the comparator integrates its residue from that edge. The window runs from the first latch node of the decision, through the buffers and the drivers, to the next rising clkc. The tool takes each bit's buffers and its driver's settling to 0.1 LSB (dac_settling_lsb) from its driver model, times 1.6 for the logic bench's lumped driver, and compares it with the window at ss and 125 C. A bit also waits when the pointer of the next decision, which follows the comparator's reset, would be set less than one stage before the grant of the largest residue that the next decision can see (2^k LSB after bit k moved, as fast as a 32 LSB residue at most). The wait of a bit holds clkc low after its decision until clkc has been low for its own number of stages of the wait chain, and it holds from the start of the conversion until the decision after that bit is made. It is therefore in place before the comparator's outputs fall, and the bits above it wait at least as long. Bits of one length share a branch of the ready gate, of which there are at most two. For sar8 bits 6 to 4 wait for their pointer and bit 3 for its settling, each for two stages.

## Sizes

Every gate is drawn in multiples of a unit inverter of 0.30 um nmos and 0.61 um pmos at the least length, with the pmos as strong as the nmos at tt and 27 C. A stack of n devices is drawn n times as wide. The tool times every stage with the effective current of each device (the mean of its currents at vgs = vdd, vds = vdd/2 and at vgs = vdd/2, vds = vdd), the gate and drain capacitance from the tables, and the wiring estimate of the specification (logic_wiring_ff, 1.5 fF) on every net between gates. For the unit inverter into four of its kind without wiring it predicts 78.4 ps at ss and 125 C, which tests/predictions.test holds within 25 % of an ngspice run of the same chain. For the gates of the loop the model comes out slow. A transient of the second logic for one conversion at ss and 125 C, before its loop was shortened, with the first logic bench's comparator (an answer 250 ps after clkc) and no settling wait, gave a bit cycle of 0.90 of the model's, so the loop is timed with currents 1/0.90 as large. That run was made while the logic was sized and is not kept in the repository. The row conversion_prediction holds the tool to the logic bench at every corner (see Figures).

| Quantity | From | Value |
|---|---|---|
| mutex, idle nor | fixed scales on the comparator outputs | 4 units each |
| grant filters | a fanout of four into the clkc driver's grant stack, the set inputs of all eight pairs and the nor of both grants | 7.27 units |
| clkc gate and driver | a gate of 6 units and a driver as strong as an inverter of 12 units, its pmos pair and grant stack drawn twice as wide, into 74.1 fF, of which 45.6 fF are the comparator's clock gates | keeper 1 unit |
| clkcb, clkcd | a fanout of four into clkcd, the keeper, the timeout copy and the waits, and into the driver's pmos pair and grant stack | 2.96 and 6.30 units |
| latch pairs | wide enough to drive both buffers of their bit at a fanout of about four, at least 1.5 units; the grant's pmos at half the unit | 1.79 units for decision 7 |
| run | a nand of the last pair and an inverter at a fanout of four into the clkc gate | 1.96 and 3.84 units |
| driver buffers | one inverter to the h halves at a fanout of four into the driver input, two to the l halves ending at the same size | bit 6: 4.93 units, and 2.22 and 4.93 units |
| settling waits | the shortfall of each bit at ss and 125 C, from its settling or its next pointer, in pairs of the wait chain | 2 stages for bits 6 to 3, none for the others |
| timeout | one and a half times the comparator's decision of a 0.5 LSB input (comparator_decision_ps, 242 ps at ss and 125 C) beside the path from an answer to the falling clkc, in pairs of the timeout chain | 5 pairs |
| pointers | a latch of twice the unit on the decided flag and gidle | |
| clear | three stages into the latch inputs, after four transfer stages | |
| switch clock delay | the latch, the bit 6 buffer and half the bit 6 driver's swing after the clear | 4 stages |
| done | a nand of the last latch pair at a fanout of four into the receiver's 10 fF | 1.98 units |

The drivers are sized by the tool to settle 0.1 LSB in 120 ps (dac_settling_ps), the window left after the buffer. The logic has 733 devices, which the sizes file gives as logic_devices.

The comparator's outputs fall about 114 ps after clkc at ss_hot (doc/comparator.md, Outputs near balance), but the latch still holds part of the last decision. In a transient of the earlier comparator of 13 um (reset devices of 1 um on xp and 1.5 um on latp) extracted with wiring resistance at ss and 125 C, made while the outputs bench was written and not kept in the repository, a decision after 200 ps of reset repeated the one before it at up to 0.5 LSB beyond balance, and after 400 ps it matched a full reset. The tool therefore requires clkc to stay low for at least two resets of xp (345 ps at ss and 125 C with the reset devices of 1.5 um on xp). With the comparator's reset, the idle nor, the clkc gate and the driver it times clkc low for 363 ps.

## Logic bench

benches/logic.sp runs sar8_logic alone. The instance is named Xlogic, so the wiring estimate that `aursar schematics` writes (xschem/sar8_logic/sar8_logic_wiring.spice, logic_wiring on every net between gates) reaches its nets. The residue is the input less the steps of the bottom plates, each driven by an inverter of its driver's sizes into the bottom-plate load of its half. The loads are the comparator's clock gates on clkc, the clock gates of both switches on clks and 10 fF on every output.

The comparator outputs come from sources that follow the comparator extracted with wiring resistance, as the comparator outputs bench measured it (doc/comparator.md, Outputs near balance). The residue is held from each rising clkc until the outputs have reset, so a driver that has not settled shows in the decision. A held residue r is answered after t(r) = t_half + tau ln(0.5 LSB / |r|), and residues above 32 LSB take the time of 32 LSB. outp wins for a positive residue and outn for a negative one. Inside the window of 0.37 LSB the losing output rises too, a lag after the winner, and falls back 300 ps after it rose. Both outputs fall a reset time after clkc falls. If clkc falls before either output has risen, the sources start the next decision afresh. A residue within 1e-6 LSB of a threshold is never answered, so only the logic's timeout can end that decision. This test uses the residue that the logic levels of the driver inputs give, because the present residue still carries some 1e-5 LSB of the last step. The figures stand in one block at the head of the deck and are picked by the temperature of the corner.

| Figure | tt (27 C) | ss_hot (125 C) | ff_cold (-40 C) |
|---|---|---|---|
| decision of a 0.5 LSB residue, t_half (ps) | 205 | 241 | 166 |
| fall of the outputs after clkc falls (ps) | 89 | 114 | 69 |
| tau (ps) | 29 | 29 | 29 |

t_half and the fall of the outputs are those of the comparator outputs bench at each corner. tau fits the decision from 0.5 to 32 LSB at ss_hot (241 and 120 ps). Below 0.5 LSB the winner's crossing hardly moves on the extracted comparator (278 ps at 0.002 LSB), while the outputs take far longer to separate fully (1234 ps), so the sources' 401 ps at 0.002 LSB lies between the two. The window (0.37 LSB on each side at ss_hot) is the widest measured, and the 300 ps for which the loser stays up lies within the measured times of up to 909 ps. The lags of the table below reach 130 ps, against up to 152 ps measured.

The bench runs nine conversions at 50 MS/s after a first tracking phase. The input and the lag of the losing output change in the middle of the tracking phase before each conversion.

| Conversion | Input (LSB) | Code | Residue inside the window | Lag (ps) |
|---|---|---|---|---|
| 1 | 0.002 | 128 | +0.002 at decision 7 | 0 |
| 2 | -0.1 | 127 | -0.1 at decision 7 | 40 |
| 3 | -127.5 | 0 | | |
| 4 | 127.5 | 255 | | |
| 5 | -42.15 | 85 | -0.15 at decision 1 | 80 |
| 6 | 42.85 | 170 | -0.15 at decision 0 | 130 |
| 7 | 48 | 176 or 175 | exactly on the threshold of decision 4 | |
| 8 | 48.002 | 176 | +0.002 at decision 4 | 80 |
| 9 | -64.85 | 63 | +0.15 at decision 0 | 130 |

The deck prints the window (`logic window_lsb 0.37`), every falling edge of clk with the input and the code read there, every rising edge of clk with the four driver input words of both arrays, every rising clkc with the four words and the residue, and every rising edge of done. benches/logic.tcl (lib/aursar/logiccheck.tcl) judges that log. A conversion is a wrong code if it has no done edge before its rising clk or more than one, if it has other than eight clkc edges, or if its code or any of its driver words matches no decision sequence that the input allows. Outside the window a decision must take the sign of its residue. Inside it, or on a threshold, either answer is allowed, and the later decisions follow the branch that the words show. The words after decision i are read at the next rising clkc, and those after the last decision at the rising edge of clk. Decision 0 moves no driver, so only the code shows it. A word read while a driver input crosses mid-supply is interpolated by the measure and matches no decision.

At every rising clkc the check takes the residue that the plates settle to under the words read there and prints the largest distance of the printed residue from it as settling_lsb. The residue is printed with six significant digits, so this figure is resolved to about 1e-4 LSB. conversion_ps is the longest time from a falling edge of clk to done, over the conversions that raise done before the next falling edge. The project row logic holds code_errors to 0 and the row settling holds settling_lsb to 0.25 LSB, at tt, ss_hot and ff_cold. Because sar8_logic has no layout yet, signoff holds the schematic to them, and both rows stand in signoff/pending. tests/logic.test holds the check on logs in tests/cases/logic, each of which names in its first line how it was made, and on edits of them that the test makes.


## Figures

The figures below come from `signoff sim signoff/sar8.toml logic --corner tt,ss_hot,ff_cold -j 3` on commit 28c7e80, with the wiring estimate in place.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| settling_lsb | 0.047 | 0.074 | 0.034 |
| conversion_ps (longest completed) | 6898 | 8626 | 5528 |
| answered conversions, falling clk to done (ns) | 6.15 to 6.82 | 7.68 to 8.38 | 4.91 to 5.30 |
| first clkc after clk falls (ps) | 398 to 407 | 487 to 498 | 321 to 328 |
| bit cycle after decisions 7 to 3, with their waits (ps) | 755 to 864 | 953 to 1064 | 593 to 704 |
| bit cycle after decisions 2 and 1 (ps) | 629 to 766 | 779 to 937 | 502 to 628 |
| conversion_error_pct against the tool | 6.3 | 3.0 | 8.3 |

Every conversion reads right at every corner. The longest conversion at each corner is conversion 7, whose decision 4 lies exactly on a threshold and is forced by the timeout, and the slowest bit cycles follow that decision and the 0.002 LSB decision 7 of conversion 1. The settling waits add about 250 ps to a bit cycle here, because the bench's sources reset in 114 ps at ss_hot, where the comparator with the logic's load on its outputs takes about 180 ps. Without the waits, bits 6 to 3 were 1 to 17 LSB from their settled values at the next rising clkc, because the next pointer came after the fast answer of a large residue.

## Conversion time

`aursar size` times the conversion at tt, ss_hot and ff_cold: the start after clk falls, which follows the switch's turn-off, eight decisions answered at the comparator's 0.5 LSB decision time (scaled from ss and 125 C by the stage delay of the corner), the settling waits, and done after the last decision. It writes each conversion with its margin against half a period of fs_msps into the sizes file and refuses the specification, naming fs_msps, where a margin is negative. tests/size.test holds the refusal at 100 MS/s. Beside it the tool gives the conversion with one decision forced by the timeout, which it does not hold to the half period, and which the row conversion_prediction holds to the logic bench's longest conversion within 25 % at each corner. The table gives the tool's estimate.

| Corner | Answered (ns) | Left of 10 ns | With one forced decision (ns) | Left of 10 ns |
|---|---|---|---|---|
| tt | 6.30 | 37.0 % | 6.47 | 35.4 % |
| ss_hot | 8.15 | 18.5 % | 8.37 | 16.3 % |
| ff_cold | 4.94 | 50.6 % | 5.07 | 49.3 % |

The loop bench with the comparator's extracted netlist measures 6.86 to 7.14 ns at tt, 8.47 to 8.76 ns at ss_hot and 5.56 to 5.77 ns at ff_cold (Loop bench, Figures). The timeout runs out 1.5 decisions of a 0.5 LSB input after clkc rose, beside the path from an answer to the falling clkc (644 ps at ss and 125 C by the tool).

Slow transistors on a cold die are slower than at ss_hot, because the comparator's input pair at a 0.6 V common mode is threshold-limited there: it decides a 0.5 LSB input in 382 ps at ss and -40 C and in 309 ps at ss and 27 C. The loop bench ends every conversion at 50 MS/s within 9.23 ns at ss and -40 C and within 8.98 ns at ss and 27 C, and the rows loop_cold and loop_complete_cold hold it to that at -40 and 27 C for each process corner.
