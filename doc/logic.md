# Logic

sar8_logic is the self-timed SAR logic of sar8. It clocks the comparator, holds each decision in a pair of static latches, drives the bottom-plate drivers of both arrays through tapered buffers, transfers the code to d[7:0] on the rising edge of clk and restores the tracking state in a fixed order. It is drawn from the project's own gates on sg13_lv_nmos and sg13_lv_pmos, with no standard cell of the kit. `aursar schematics specs/sar8.tcl` writes its schematic and symbol (xschem/sar8_logic), and every gate, buffer and delay comes from the sizes that `aursar size` writes (build/size/sar8.tcl).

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
| decision latches | per decision, a pair of nand set-reset latches (qp, qn) set by outp or outn through a nand with the decision's enable, both cleared by the clear level |
| pointer | per decision below 7, a latch (arm) set once the decision above has been made and ready has fallen, so the outputs of one decision can never set the latches of the next; decision 7 is enabled by the start stage |
| request and clkc | per decision, a nand3 of the settling delay of the bit above (the start stage for decision 7), "not yet decided" and "not yet taken"; two nand4 gates and an oai211 with ready and the clear level, then the clkc buffer |
| settling delays | per bit, a chain of unit inverters from the decided flag of the decision that moves it, longest for bit 6 |
| driver buffers | four tapered buffers per bit from qp, its complement, qn and its complement |
| output register | eight positive-edge flip-flops of transmission gates, with their clock buffer |
| clear and switch clock | the clear level from clk and clk delayed by the transfer stages; the switch clock from clk and the clear delayed by the return of bit 6 |

On the falling edge of clk the switch clock falls after two gates and the sampling switches open. The clear level is released at the same edge, and the start stage enables decision 7, so clkc rises. ready (the nor of outp and outn) ends the evaluation, clkc falls and the comparator resets. The set nand of the open decision passes outp or outn into its latch. The outp latch of decision i raises ph(i-1) and lowers nl(i-1), so the p array's h half falls to vss and the n array's l half rises to vdd. The outn latch raises nh(i-1) and lowers pl(i-1), the mirror pair. A decided 0 thus moves both arrays, and an open decision moves neither (review case L1). Bit 0 has one unit per side, so its outp latch raises p0 and its outn latch raises n0.

Once a decision is made, its decided flag (the nor of its latch pair, inverted) starts the settling delay of the bit that it moves, and once ready falls it sets the pointer latch of the next decision. The next request waits for the settling delay, and clkc waits for the request and for ready. The request of the enabled decision is withdrawn as soon as ready rises (its taken nand), and stays withdrawn through the decided flag. Without the taken nand the comparator can reset before the latch pair has set, and clkc then rises a second time for the same decision, which the logic bench showed at ss_hot as one extra clkc edge in two conversions. After decision 0 no request is left, clkc stays low and done rises.

On the rising edge of clk the output register takes, for every decision, the outp latch or the enable of the decision that is still open. The open decision therefore reads 1 and the later decisions read 0 (review case L4). After four unit stages and the clear buffer (333 ps at tt) the clear level rises and holds every latch and pointer clear until clk falls (review case L3). It also forces clkc low, which resets a comparator that has not resolved. The drivers return to their tracking state, and only after the settling of bit 6 back to its tracking level does the switch clock rise (review case L2). The order at the rising edge is thus transfer, clear, CMOS switch and boosted gate, the last two inside the sampling switch.

## Sizes

Every gate is drawn in multiples of a unit inverter of 0.30 um nmos and 0.61 um pmos at the least length, with the pmos as strong as the nmos at tt and 27 C. A nand of n inputs has n-fold nmos and a nor n-fold pmos. The tool times every stage at ss and 125 C with the effective current of each device (the mean of its currents at vgs = vdd, vds = vdd/2 and at vgs = vdd/2, vds = vdd) and the gate and drain capacitance from the tables. For the unit inverter into four of its kind it predicts 78.4 ps, and tests/predictions.test holds this within 25 % of an ngspice run of the same chain at ss and 125 C (85.2 ps, run by `make predictions` on the work tree of this change).

| Quantity | From | Value |
|---|---|---|
| driver buffers | a taper with an even count of stages from a unit stage into the driver input of the array, with the least delay | bit 6: 2 stages of scale 1 and 3.45 into 15.0 fF; bits 2 to 0: two unit stages |
| settling delay of bit k | the buffer and the driver's settling to 0.1 LSB at ss and 125 C, less the two gates by which the delay line starts later and the eight unit stages of the request and clkc gates | bit 6: 4 stages, the others 2 |
| clkc buffer | an oai211 at scale 3 and one inverter at scale 6 into the 26.5 fF of the comparator's clock gates | 69.8 ps for the inverter at ss and 125 C |
| start | the switch clock and the sampling switch's turn-off, less the request gates and the clkc buffer | 1 stage |
| clear | a taper of four stages into the 41.4 fF of the latch inputs, after four transfer stages | |
| switch clock delay | the latch, the bit 6 buffer and half the bit 6 driver's swing after the clear | 9 stages |
| outputs | a taper of two stages into the receiver's 10 fF | |

The comparator's reset at ss and 125 C (xp to 95 % of vdd through its reset pmos) is not a delay of its own, because clkc cannot rise before ready has fallen, which happens only when the comparator's outputs have reset. The tool takes the saturated charge of xp to vdd/2 and the triode tail to 95 %, and gives 174 ps with the 5.5 fF of wiring that the specification gives it, where benches/sizing/comparator_reset_ss.sp measured 155 ps on the schematic without wiring (doc/comparator.md, Operating points and reset). It then checks that clkc stays low for longer: latp to mid-supply through its reset pmos, the ready nor, the oai211 and the clkc buffer take 196 ps by its stage model, and a design in which this falls short of the reset of xp is refused.

## Logic bench

benches/logic.sp runs sar8_logic alone. The instance is named Xlogic, so the wiring estimate that `aursar schematics` writes (xschem/sar8_logic/sar8_logic_wiring.spice, logic_wiring on every net between gates) reaches its nets. The residue is the input less the steps of the bottom plates, each driven by an inverter of its driver's sizes into the bottom-plate load of its half. The loads are the comparator's clock gates on clkc, the clock gates of both switches on clks and 10 fF on every output.

The comparator outputs come from sources that follow the comparator extracted with wiring resistance. The residue is held from each rising clkc until the outputs have reset, so a driver that has not settled shows in the decision. A held residue r is answered after t(r) = t_half + tau ln(0.5 LSB / |r|), and residues above 16 LSB take the time of 16 LSB. outp wins for a positive residue and outn for a negative one. Inside the window of 0.2 LSB the losing output rises too, a lag after the winner, and falls back 100 ps after it rose. Both outputs fall a reset time after clkc falls. If clkc falls before either output has risen, the sources start the next decision afresh. A residue within 1e-6 LSB of a threshold is never answered, so only the logic's timeout can end that decision. This test uses the residue that the logic levels of the driver inputs give, because the present residue still carries some 1e-5 LSB of the last step. The figures stand in one block at the head of the deck and are picked by the temperature of the corner.

| Figure | tt (27 C) | ss_hot (125 C) | ff_cold (-40 C) |
|---|---|---|---|
| decision of a 0.5 LSB residue, t_half (ps) | 236 | 276 | 188 |
| fall of the outputs after clkc falls (ps) | 150 | 170 | 130 |
| tau (ps) | 25 | 25 | 25 |

The bench runs nine conversions at 50 MS/s after a first tracking phase. The input and the lag of the losing output change in the middle of the tracking phase before each conversion.

| Conversion | Input (LSB) | Code | Residue inside the window | Lag (ps) |
|---|---|---|---|---|
| 1 | 0.002 | 128 | +0.002 at decision 7 | 0 |
| 2 | -0.1 | 127 | -0.1 at decision 7 | 20 |
| 3 | -127.5 | 0 | | |
| 4 | 127.5 | 255 | | |
| 5 | -42.15 | 85 | -0.15 at decision 1 | 40 |
| 6 | 42.85 | 170 | -0.15 at decision 0 | 60 |
| 7 | 48 | 176 or 175 | exactly on the threshold of decision 4 | |
| 8 | 48.002 | 176 | +0.002 at decision 4 | 40 |
| 9 | -64.85 | 63 | +0.15 at decision 0 | 60 |

The deck prints the window (`logic window_lsb 0.2`), every falling edge of clk with the input and the code read there, every rising edge of clk with the four driver input words of both arrays, every rising clkc with the four words and the residue, and every rising edge of done. benches/logic.tcl (lib/aursar/logiccheck.tcl) judges that log. A conversion is a wrong code if it has no done edge before its rising clk or more than one, if it has other than eight clkc edges, or if its code or any of its driver words matches no decision sequence that the input allows. Outside the window a decision must take the sign of its residue. Inside it, or on a threshold, either answer is allowed, and the later decisions follow the branch that the words show. The words after decision i are read at the next rising clkc, and those after the last decision at the rising edge of clk. Decision 0 moves no driver, so only the code shows it. A word read while a driver input crosses mid-supply is interpolated by the measure and matches no decision.

At every rising clkc the check takes the residue that the plates settle to under the words read there and prints the largest distance of the printed residue from it as settling_lsb. The residue is printed with six significant digits, so this figure is resolved to about 1e-4 LSB. conversion_ps is the longest time from a falling edge of clk to done, over the conversions that raise done before the next falling edge. The project row logic holds code_errors to 0 and the row settling holds settling_lsb to 0.25 LSB, at tt, ss_hot and ff_cold. Because sar8_logic has no layout yet, signoff holds the schematic to them, and both rows stand in signoff/pending. tests/logic.test holds the check on logs in tests/cases/logic, each of which names in its first line how it was made, and on edits of them that the test makes.

## Figures

The figures below come from `signoff sim signoff/sar8.toml logic --schematic` on the work tree of the change that added sar8_logic, at the three corners of the specification.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| conversion_ps (longest completed conversion) | 7818 | 9331 | 6622 |
| first clkc after clk falls (ps) | 336 to 349 | 415 to 436 | 280 to 285 |
| bit cycle, clkc to clkc (ps) | 916 to 1016 | 1092 to 1225 | 786 to 860 |
| last clkc to done (ps) | 657 to 684 | 768 to 800 | 576 to 590 |
| held conversion | 176 | 176 | 176 |

The cycle after decision 7 is the longest at every corner because of the settling delay of bit 6. Every other cycle is set by the path through the comparator's reset: about 190 ps from outp to the falling clkc, the 150 ps reset of the bench's comparator, and the ready nor, the oai211 and the clkc buffer back to a rising clkc. The decided flag of a decision follows outp by about 310 ps at tt (the decision buffer, the set nand, the latch and the nor), and the request and clkc gates add about 200 ps, so the settling delays of bits 5 to 0 are held at the least of two stages.

A shorter run of the same deck to 22 ns at tt and at ss and 125 C gives the order at the rising edge of clk. At tt the clear follows clk by 333 ps and the switch clock by 682 ps, when the h half of bit 6 has reached 95 % of its way back to vdd 54 ps later. At ss and 125 C the figures are 415, 859 and 921 ps. The sampling switch then closes its CMOS switch after its own two clock inverters and releases the boosted gate after its delay stages, so the order is transfer, clear, CMOS switch, boosted gate at both corners. The switch clock falls 86 ps (tt) and 110 ps (ss and 125 C) after clk falls.

A first version of the request gates, without the taken nand, gave two wrong codes at ss_hot (an extra clkc edge in two conversions, both with the right code), because the bench's comparator reset before the latch pair had withdrawn the request. This is the case that the taken nand closes.

## Timing budget

At 50 MS/s clk is low for 10 ns, and every conversion must complete in that time. At 100 MS/s the plan leaves 4.7 ns of the 5 ns for eight decisions, after about 0.3 ns for the ordered start of tracking.

The logic bench answers every decision after 250 ps. The extracted comparator (doc/comparator.md, with wiring resistance) decides a 0.5 LSB input in 236 ps at tt, 276 ps at ss_hot and 188 ps at ff_cold, and the early decisions with large inputs decide faster. With the comparator's decision time in place of the bench's for all eight decisions, the longest conversion becomes the following.

| Corner | Bench conversion (ns) | Comparator correction (ns) | Conversion (ns) | Left of 10 ns at 50 MS/s (ns) | Left of 4.7 ns at 100 MS/s (ns) |
|---|---|---|---|---|---|
| tt | 7.82 | -0.11 | 7.71 | 2.29 | -3.01 |
| ss_hot | 9.33 | +0.21 | 9.54 | 0.46 | |
| ff_cold | 6.62 | -0.50 | 6.12 | 3.88 | |

The recomputed cycle fits 50 MS/s at every corner, with the least margin (0.46 ns) at ss_hot. The correction uses the comparator's decision time only, and takes its reset to be the bench's 150 ps. The comparator outputs of the extracted cell fall within 163 ps at ss and 125 C on the schematic (doc/comparator.md), so the margin at ss_hot is smaller by up to 8 x 13 ps, about 0.1 ns, where that path sets the cycle.

The 100 MS/s target is not reached. At tt the conversion takes 7.7 ns against 4.7 ns, so a bit cycle would have to shrink from about 950 ps to about 590 ps. The comparator's 236 ps and its reset take about 390 ps of the present cycle, and the logic takes the rest, about 560 ps: the ready nor, the oai211 and the clkc buffer (about 190 ps), the decision buffer, the latch and the decided flag (about 310 ps before the settling delay starts) and the request gates. The ordered start of tracking takes 0.68 ns at tt against the 0.3 ns of the plan, which at 50 MS/s leaves 9.3 ns of tracking. The binding 50 MS/s rate keeps about 2.3 ns at tt but only 0.5 ns at ss_hot, not twice its need as the plan expected. At ss and -40 C, which is no corner of the specification, the comparator decides 0.5 LSB in 479 ps. With that decision time in place of the one at ss_hot, the conversion would take about 11.2 ns, over the 10 ns of 50 MS/s, an estimate that no run of the logic at -40 C has checked. The run of the whole converter comes with sar8.
