# Logic

sar8_logic is the self-timed SAR logic of sar8. It clocks the comparator, takes each decision through a mutual-exclusion stage into a pair of static latches, drives the bottom-plate drivers of both arrays, transfers the code to d[7:0] on the rising edge of clk and restores the tracking state in a fixed order. It is drawn from the project's own gates on sg13_lv_nmos and sg13_lv_pmos, with no standard cell of the kit. `aursar schematics specs/sar8.tcl` writes its schematic and symbol (xschem/sar8_logic) and the list of wiring capacitors that the benches add to it (xschem/sar8_logic/sar8_logic_wiring.spice). Every gate, buffer and delay comes from the sizes that `aursar size` writes (build/size/sar8.tcl). This is the second version of the logic. It replaces a first version of 890 devices, which set both latches of a decision when the comparator's outputs rose together and had no margin left for wiring (review cases T1, T2 and U1 to U3).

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
| timeout | a chain of nand and inverter pairs from a copy of clkc, which a falling clkc clears at once; its output (late) enters the mutex beside outp, so a forced 1 and outn are exclusive as well, and holds clkc low through the ready gate until it has cleared |
| end of the evaluation | a gate of either grant, clkc and clkc two stages late (endb), which pulls clkc low |
| clkc | one complex gate of run (a decision is left), endb, and idle (both outputs low) with ready or clkc itself, then one inverter into the comparator's clock |
| latch pairs | per decision a latch (qp) set by the buffered grantp while the pointer of the decision is set and qn is clear, and its mirror (qn); a nand of both gives the decided flag (dec) |
| pointers | per decision below 7 a latch (arm) set once the decision above is decided and both grants to the pairs have fallen (gidle) |
| settling waits | a chain of nand and inverter pairs from clkc low, cleared by a rising clkc, and a gate (ready) that holds clkc low after the decisions of the slow bits until its tap, and while the timeout is high |
| driver buffers | per bit one inverter from the first latch node to the h halves and two to the l halves |
| output register | eight positive-edge flip-flops of transmission gates, with their clock buffer |
| clear and switch clock | the clear level from clk and clk delayed by the transfer stages; the switch clock from clk and the clear delayed by the return of bit 6 |

On the falling edge of clk the switch clock falls, the sampling switches open and the clear level is released. After the start stages run rises, and clkc rises because both comparator outputs are low. clkc then holds itself high. When an output rises, the mutex passes it to its grant once the two mutex nodes differ by a threshold. A grant while clkc is high ends the evaluation, clkc falls and the comparator resets. clkc holds itself low until both outputs have fallen, and then rises for the next decision. The gate that ends the evaluation also reads clkc two stages late, so a grant that falls just after idle rises cannot end the next evaluation at its start.

Each grant passes a nand with clkc two stages late and an inverter to the latch pairs of all eight decisions, so it reaches them only while clkc is high. Only the decision whose pointer is set and whose pair is clear takes it, and each latch of a pair is also gated by the other latch, so a pair takes one output fully or neither. A decision takes its answer in the same grant that ends the evaluation, about three gates before the comparator's outputs start to fall, because the comparator resets only after clkc has fallen. The pointer of the next decision is set once the decided flag is high and both grants to the pairs have fallen, which they do once clkc has fallen. A grant reaches the pairs again only two stages after clkc rises, and clkc rises only once both comparator outputs are low, so an output left high by one decision can never set the next pair (review case U1). The plan lets the pointer wait for the outputs as well. A first version of this logic did, and at tt the comparator's next answer (about 150 ps for a residue of 8 LSB) came before the pointer was set, so the answer was lost and the decision was clocked again. The outp latch of decision i raises ph(i-1) and lowers nl(i-1), so the p array's h half falls to vss and the n array's l half rises to vdd. The outn latch raises nh(i-1) and lowers pl(i-1), the mirror pair. A decided 0 thus moves both arrays, and an open decision moves neither (review case L1). Bit 0 has one unit per side, so its outp latch raises p0 and its outn latch raises n0. After decision 0, run falls, clkc stays low and done rises.

A decision that nothing has answered when the timeout has run (about twice the comparator's 0.5 LSB decision time after clkc rose) is forced to 1 through the mutex and the conversion goes on. Its residue lies within the comparator's window, so either answer gives a code within 1 LSB (review case U3). Both outputs are still low after a forced decision, so clkc would rise again three gates after it fell, while the timeout still holds the mutex and its grant would end the next evaluation at its start. The timeout therefore also enters the ready gate and holds clkc low until it has cleared. A timeout that runs out just after a grant has ended the evaluation then only delays the next rise of clkc. Two earlier versions of this hold failed on the logic bench. Without a hold the exact threshold read 188 where 176 or 175 is right, because the next decision was forced to 1 as well. A hold through run came too late when the timeout ran out just after a slow answer, and clkc rose once more for a short pulse.

The plan lets the decided flag of the open decision end the evaluation. In this logic the grant ends it, and the latch pair takes the same grant two gates later. The comparator cannot reset before clkc has fallen and its outputs have followed, and the grants to the pairs stay high until then, so the pair has the comparator's whole reset to set. Waiting for the decided flag would add the grant buffer and the latch to every bit cycle. The logic and loop benches judge the result on every code.

On the rising edge of clk the output register takes, for every decision, the outp latch, or a 1 where the decision above is decided and this one is not, so an open decision reads 1 and the later decisions read 0 (review case L4). The register reads the decided flag above rather than the decision's own pointer, because the pointer is set only once the grants have fallen, and a transfer between the two read 0 in the loop bench at ss_hot. After the transfer stages and the clear buffer the clear level rises and holds every latch and pointer clear until clk falls (review case L3). The drivers return to their tracking state, and only after the return of bit 6 does the switch clock rise (review case L2). The order at the rising edge is thus transfer, clear, CMOS switch and boosted gate, the last two inside the sampling switch.

## Settling

A bit must settle before the next rising clkc, because the comparator integrates its residue from that edge. The window runs from the first latch node of the decision, through the buffers and the drivers, to the next rising clkc. The tool takes each bit's buffers and its driver's settling to 0.1 LSB (dac_settling_lsb) from its driver model, times 1.6 for the logic bench's lumped driver, and compares it with the window at ss and 125 C. A bit that does not fit waits. The wait of a bit holds clkc low after its decision until clkc has been low for its own number of stages of the wait chain, and it holds from the start of the conversion until the decision after that bit is made. It is therefore in place before the comparator's outputs fall, and the bits above it wait at least as long. Bits of one length share a branch of the ready gate, of which there are at most two.

## Sizes

Every gate is drawn in multiples of a unit inverter of 0.30 um nmos and 0.61 um pmos at the least length, with the pmos as strong as the nmos at tt and 27 C. A stack of n devices is drawn n times as wide. The tool times every stage with the effective current of each device (the mean of its currents at vgs = vdd, vds = vdd/2 and at vgs = vdd/2, vds = vdd), the gate and drain capacitance from the tables, and the wiring estimate of the specification (logic_wiring_ff, 1.5 fF) on every net between gates. For the unit inverter into four of its kind without wiring it predicts 78.4 ps at ss and 125 C, which tests/predictions.test holds within 25 % of an ngspice run of the same chain. For the gates of the loop the model comes out slow. A transient of this logic for one conversion at ss and 125 C, with the first logic bench's comparator (an answer 250 ps after clkc) and no settling wait, gave a bit cycle of 0.90 of the model's, so the loop is timed with currents 1/0.90 as large. That run was made while the logic was sized and is not kept in the repository; the conversion row below holds the tool to the logic bench at every corner.

| Quantity | From | Value |
|---|---|---|
| mutex, idle nor, end gate | fixed scales on the comparator outputs and the loop | 3 units each |
| clkc gate and clkc | a gate of 4 units and one inverter of 8 units into the comparator's 26.5 fF of clock gates | |
| grant buffers | two inverters, the second at a fanout of four into the set inputs of all eight decisions | 2.69 and 7.26 units |
| latch pairs | wide enough to drive both buffers of their bit at a fanout of about four, at least 1.5 units | 1.79 units for decision 7 |
| driver buffers | one inverter to the h halves at a fanout of four into the driver input, two to the l halves ending at the same size | bit 6: 4.93 units, and 2.22 and 4.93 units |
| settling waits | the shortfall of each bit at ss and 125 C in pairs of the wait chain | 4 stages for bits 6 and 5, none for the others |
| timeout | twice the comparator's decision of a 0.5 LSB input (comparator_decision_ps, 276 ps at ss and 125 C) in pairs of the timeout chain | 5 pairs |
| pointers | a latch of twice the unit on the decided flag and gidle | |
| clear | three stages into the latch inputs, after four transfer stages | |
| switch clock delay | the latch, the bit 6 buffer and half the bit 6 driver's swing after the clear | 4 stages |
| done | a nand of the last latch pair at a fanout of four into the receiver's 10 fF | 1.98 units |

The drivers are sized by the tool to settle 0.1 LSB in 120 ps (dac_settling_ps), the window left after the buffer. The logic has 758 devices, which the sizes file gives as logic_devices.

The comparator's outputs fall about 156 ps after clkc (doc/comparator.md, Outputs near balance), but the latch still holds part of the last decision. In a transient of the comparator extracted with wiring resistance at ss and 125 C, made while the outputs bench was written and not kept in the repository, a decision after 200 ps of reset repeated the one before it at up to 0.5 LSB beyond balance, and after 400 ps it matched a full reset. This also qualifies the 190 ps of reset that doc/comparator.md (Operating points and reset) found sufficient on the schematic at the first sizes with 3.1 mV inputs. The tool therefore requires clkc to stay low for at least two resets of xp (349 ps at ss and 125 C). With the comparator's reset, the idle nor and the clkc gate it stays low about 417 ps.

## Logic bench

benches/logic.sp runs sar8_logic alone. The instance is named Xlogic, so the wiring estimate that `aursar schematics` writes (xschem/sar8_logic/sar8_logic_wiring.spice, logic_wiring on every net between gates) reaches its nets. The residue is the input less the steps of the bottom plates, each driven by an inverter of its driver's sizes into the bottom-plate load of its half. The loads are the comparator's clock gates on clkc, the clock gates of both switches on clks and 10 fF on every output.

The comparator outputs come from sources that follow the comparator extracted with wiring resistance, as the comparator outputs bench measured it (doc/comparator.md, Outputs near balance). The residue is held from each rising clkc until the outputs have reset, so a driver that has not settled shows in the decision. A held residue r is answered after t(r) = t_half + tau ln(0.5 LSB / |r|), and residues above 32 LSB take the time of 32 LSB. outp wins for a positive residue and outn for a negative one. Inside the window of 0.3 LSB the losing output rises too, a lag after the winner, and falls back 300 ps after it rose. Both outputs fall a reset time after clkc falls. If clkc falls before either output has risen, the sources start the next decision afresh. A residue within 1e-6 LSB of a threshold is never answered, so only the logic's timeout can end that decision. This test uses the residue that the logic levels of the driver inputs give, because the present residue still carries some 1e-5 LSB of the last step. The figures stand in one block at the head of the deck and are picked by the temperature of the corner.

| Figure | tt (27 C) | ss_hot (125 C) | ff_cold (-40 C) |
|---|---|---|---|
| decision of a 0.5 LSB residue, t_half (ps) | 235 | 275 | 187 |
| fall of the outputs after clkc falls (ps) | 122 | 156 | 94 |
| tau (ps) | 33 | 33 | 33 |

t_half and the fall of the outputs are those of the comparator outputs bench at each corner. tau fits the decision from 0.5 to 32 LSB at ss_hot (275 and 136 ps). Below 0.5 LSB the winner's crossing hardly moves on the extracted comparator (317 ps at 0.002 LSB), while the outputs take far longer to separate fully (1156 ps), so the sources' 457 ps at 0.002 LSB lies between the two. The window (0.29 LSB on each side at ss_hot) and the lag (up to 130 ps) are the widest measured, and the 300 ps for which the loser stays up lies within the measured 19 to 788 ps.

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

The deck prints the window (`logic window_lsb 0.3`), every falling edge of clk with the input and the code read there, every rising edge of clk with the four driver input words of both arrays, every rising clkc with the four words and the residue, and every rising edge of done. benches/logic.tcl (lib/aursar/logiccheck.tcl) judges that log. A conversion is a wrong code if it has no done edge before its rising clk or more than one, if it has other than eight clkc edges, or if its code or any of its driver words matches no decision sequence that the input allows. Outside the window a decision must take the sign of its residue. Inside it, or on a threshold, either answer is allowed, and the later decisions follow the branch that the words show. The words after decision i are read at the next rising clkc, and those after the last decision at the rising edge of clk. Decision 0 moves no driver, so only the code shows it. A word read while a driver input crosses mid-supply is interpolated by the measure and matches no decision.

At every rising clkc the check takes the residue that the plates settle to under the words read there and prints the largest distance of the printed residue from it as settling_lsb. The residue is printed with six significant digits, so this figure is resolved to about 1e-4 LSB. conversion_ps is the longest time from a falling edge of clk to done, over the conversions that raise done before the next falling edge. The project row logic holds code_errors to 0 and the row settling holds settling_lsb to 0.25 LSB, at tt, ss_hot and ff_cold. Because sar8_logic has no layout yet, signoff holds the schematic to them, and both rows stand in signoff/pending. tests/logic.test holds the check on logs in tests/cases/logic, each of which names in its first line how it was made, and on edits of them that the test makes.


## Figures

The figures below come from `signoff sim signoff/sar8.toml logic --schematic --corner tt,ss_hot,ff_cold -j 3` on the work tree of commit 357713d, with the wiring estimate in place. The register's reading of the open decision was changed after that run (see Operation); it matters only for a transfer that cuts a conversion off between a decided flag and the next pointer, which no conversion of this run did.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code_errors | 0 | 2 | 0 |
| settling_lsb | 0.027 | 0.031 | 0.051 |
| conversion_ps (longest completed) | 8844 | 10205 | 7054 |
| answered conversions, falling clk to done (ns) | 7.30 to 8.28 | 9.10 to 9.46 | 5.81 to 6.37 |
| first clkc after clk falls (ps) | 446 | 548 | 357 |
| bit cycle after the decisions of bits 6 and 5 (ps) | 1069, 964 | 1351, 1219 | 853, 766 |
| other bit cycles (ps) | 806 to 882 | 1028 to 1093 | 638 to 708 |
| conversion_error_pct against the tool | 12.7 | 2.0 | 14.8 |

At tt and ff_cold every conversion reads right. At ss_hot an answered conversion takes 9.1 to 9.5 ns. Conversion 1, whose decision 7 lies 0.002 LSB from its threshold with both outputs rising together, raises done 10.2 ns after the falling clk and reads 129 where 128 is right, cut off with its open decision read as 1. Conversion 7, whose decision 4 lies exactly on a threshold and is forced by the timeout, has not finished by the rising clk. Both count as wrong codes, so the row logic is missed at ss_hot and stands in signoff/pending. The longest conversion at tt (8.8 ns) is conversion 7 with its forced decision.

The plan asks for a bit cycle of about 950 ps and a conversion of at most 8.5 ns at ss and 125 C. The cycle of this logic is 1.03 to 1.09 ns there, and 1.22 to 1.35 ns after the decisions of bits 6 and 5. The cycle is held by its gates: at ss and 125 C with the wiring estimate a loaded gate of the loop takes 60 to 100 ps, and the loop passes eight of them per bit (the mutex, the grant, the end gate, the clkc gate and clkc, then idle, the clkc gate and clkc) beside the comparator's decision (275 ps) and the fall of its outputs (156 ps). After the decisions of bits 6 and 5 the settling wait holds clkc until bit 6 has settled, and the wait of bit 6 also holds through decision 6. The 15 % of the plan is therefore not left at ss_hot, and conversions with a slow or forced decision do not fit 50 MS/s there.

## Conversion time

`aursar size` times the conversion at tt, ss_hot and ff_cold: the start after clk falls, which follows the switch's turn-off, eight decisions answered at the comparator's 0.5 LSB decision time (scaled from ss and 125 C by the stage delay of the corner), the settling wait, and done after the last decision. It writes each conversion with its margin against half a period of fs_msps into the sizes file and refuses the specification, naming fs_msps, where a margin is negative. tests/size.test holds the refusal at 100 MS/s. Beside it the tool gives the conversion with one decision forced by the timeout, which it does not hold to the half period, and which the row conversion_prediction holds to the logic bench's longest conversion within 25 % at each corner.

| Corner | Answered (ns) | Left of 10 ns | With one forced decision (ns) | Left of 10 ns |
|---|---|---|---|---|
| tt | 7.34 | 26.6 % | 7.72 | 22.8 % |
| ss_hot | 9.52 | 4.8 % | 10.00 | 0.0 % |
| ff_cold | 5.72 | 42.8 % | 6.01 | 39.9 % |

The timeout runs out 1.5 decisions of a 0.5 LSB input after clkc rose, beside the path from an answer to the falling clkc (922 ps at ss and 125 C by the tool). A shorter timeout ran out on answered decisions: with three pairs of its chain every bit cycle at ss_hot waited for it, and no conversion finished in 10 ns.

At ss and -40 C, which is no corner of the specification, the comparator decides a 0.5 LSB input in 479 ps, and no conversion is promised there.
