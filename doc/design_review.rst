Design review of the sar8 plan
==============================

The plan of the converter was reviewed twice before any block was built. The first review found the nine cases R1 to R9, and the plan was changed for each. The second review found the cases S1 and S2 by reading the plan and the specification, with no simulation. The sections on the logic, the drivers, the timing budget and the fft bench were reviewed once more after the comparator had been measured, which gave the cases L1 to L5. Once the comparator, the front end and the first logic existed as schematics, the built circuits gave the cases T1 to T8, and the plan for the second logic gave U1 to U5. The built converter gave the cases C1 and C2. Each row gives the failing case, its severity, the fix and the test or run that covers it. A row whose part is not built yet says so, and its item stands in signoff/pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With top-plate sampling each track starts from the previous sample, so incomplete tracking acts as a linear filter. A switch of a quarter of its width loses only 1.3 dB of a single tone at tt and 2.9 dB at ss and 125 C, so a design at 47 dB still reads above 44 dB while every sample carries about 10 LSB of settling error.
     - high
     - A tracking bench with alternating samples of plus and minus 0.9 of full scale at 50 MS/s, and a project row of 0.5 LSB. The quarter-width fault has two entries, one for the tracking row and one for the SNDR row, which stays as a listed miss if it holds.
     - The tracking bench (benches/tracking.sp) on both sampling switches with the array and the comparator as their load, which signoff holds to the tracking row of 0.5 LSB at tt, ss_hot and ff_cold on the schematic until the cells have layouts (doc/frontend.md). The fault switch_quarter_tracking, with the main device and the CMOS switch at a quarter of their widths, is caught by that row. Since the CMOS switch opens at the release of the boosted gate, the fault switch_main_quarter_tracking, with the main device alone at a quarter, is caught as well (3.26 LSB at ss_hot). The SNDR entry switch_quarter_sndr runs the fft on the schematic at ss_hot through `make fft-check`, In the CI run of commit 2b1564c the faulty copy read 25.00 dB there and the clean copy 46.63 dB, so the entry is caught (doc/converter.md).
   * - R2
     - A 1.14 um square MIM has 1.2996 um2, below the 1.30 um2 of rule MIM.f, and the matching bound counted 64 units where the mid-scale code depends on 127.
     - high
     - The matching bound counts 127 units and the unit is a 1.41 um square, with sides rounded up on the grid until the area reaches 1.30 um2.
     - The unit capacitor of the sizing tool (doc/sizing.md). tests/size.test derives the 1.41 um unit of 3.21 fF with a mid-scale sigma of 0.080 LSB from 127 units, and holds the case just past rule MIM.f, in which a 1.14 um side would be 1.2996 um2 and the tool gives 1.145 um. The linearity bench (benches/linearity.sp and the SAR loop of lib/aursar/sarloop.tcl) holds the dnl and inl rows over 40 mismatch samples on the schematic of the array, and the fault msb_unit_short, which draws the MSB one unit short, is caught by the dnl row. The DRC of the array comes with its layout.
   * - R3
     - The fft bench has no device noise, no clock jitter and an ideal supply. With the comparator at its 0.3 LSB limit and -47 dBc of distortion the true SNDR is 43.3 dB while the bench reports 44.8 dB.
     - high
     - The fft bench adds repeatable random sources for the comparator noise and for the sampled kT/C noise, and feeds vdd through a package model of 1 nH and 0.5 Ohm. The block holds decoupling for 2.4 mV of droop.
     - The fft bench (benches/fft.tcl) adds one repeatable value per sample and side at the input, the comparator noise sized from .noise at the static integration point and the integration time in a deck of its own, and the kT/C noise of the sampled capacitance, and feeds vdd through the package model of 1 nH and 0.5 Ohm. The command checks every injected value against the value drawn for it and the rms of a whole run against its target. At tt the noise deck sizes the comparator noise at 336.5 uV on the schematic, against 380.8 uV from the comparator noise bench, which also holds the latch (doc/converter.md). ngspice's trrandom is not used, because it cannot give one sample the same value in two segments.
   * - R4
     - Six FFT runs, a ramp of 256 conversions at three corners, the switch fault and the layout faults need about 123 core-minutes, over 60 minutes on two cores.
     - high
     - The ramp check leaves signoff for make model. doc/ci_budget.md counts every run in core-minutes from measured times against a ceiling of 100, and the FFT is timed on the first extracted sar8 before the bench list is settled.
     - doc/ci_budget.md counts every run that CI makes from measured times: about 408 core-minutes in the CI run of 553d68f, twice the 200 of the plan, of which 216 are fft decks of the whole converter on the schematic. On 8 cores the run of b5843c8 took 58.7 minutes, within the 60 minutes of the limit. Held to two cores with taskset, the run of 553d68f failed: its fft runs and tests/fft_split.test reached the 60-minute limit of their benches, and it was stopped after 62.8 minutes. The miss stands in signoff/pending (plan:ci:core_minutes).
   * - R5
     - The carry bench took its thresholds from the linearity bench, which runs on another cell with another mismatch draw and an ideal comparator, so a comparator offset of 3 mV moved every threshold.
     - high
     - The carry bench is one deck on sar8 that measures the bit weights by AC and finds the transitions next to the major carries by bisection on the same netlist and sample, with the random sources off.
     - Not built yet. The carry row stands in signoff/sar8.toml with its pending item.
   * - R6
     - The comparator noise fit failed in a sample with a 5 mV offset. A sweep of plus and minus 3 sigma around zero saw no ones, the fit had no slope, and a printed 0 met the 0.3 LSB row.
     - high
     - The noise bench finds the offset by bisection and sweeps around it. A fit with fewer than three inputs whose share of ones lies between 5 % and 95 % exits non-zero and prints nothing.
     - benches/comparator_noise.sp and its post-processing, run by signoff at tt, ss_hot and ff_cold on the extracted comparator. tests/noisefit.test holds the cases of two and three inputs in the band, the band edges at 2 and 38 of 40 ones, a falling share, an offset just inside and at the edge of the bisection range, a garbled, empty or missing run log, and the source check just inside and just past 15 %.
   * - R7
     - Cpar was fed back after signoff run, which empties its folder, so a fresh run saw no trim code. The sum also counted Catt's own MIMs and missed the device capacitance inside the MOS models.
     - medium
     - make and CI call signoff extract first, then aursar feedback on that netlist, which excludes every designed MIM and adds the device capacitance from the tables, and write the trim code before signoff run.
     - In part. aursar size takes the device part of Cpar (the gate of the comparator's input device and the off sampling switch) from the tables, and sets Catt and its trim from it. tests/predictions.test holds beta to an AC analysis of a 32-unit array that carries those devices. The beta bench (benches/beta.sp) holds beta of the drawn array and its load at every trim code to the tool's prediction within 25 % (row beta_prediction). aursar feedback on the extracted netlist, which excludes every designed MIM, comes with the layout of the array.
   * - R8
     - The tables stopped at Vsb = 0.6 V while the switch's source reaches 1.0 V, so the worst Ron was extrapolated.
     - medium
     - Vsb is swept to 1.2 V, the switch's Vgs follows the bootstrap capacitor ratio, and a lookup outside the grid is an error that names the quantity.
     - The tables of the sizing tool sweep Vsb to 1.2 V, and aursar size iterates the switch width with the Vgs that the bootstrap capacitor ratio delivers. tests/tables.test holds a lookup just past each end of each axis, which fails naming the quantity, and tests/predictions.test holds the time constant at the top of the input range at ss and 125 C to a transient.
   * - R9
     - A kickback bench at zero input sees only common-mode kick, which the comparator rejects, or never resolves.
     - medium
     - The kickback bench sets residues of plus and minus 0.5 and 32 LSB with the array in its switching state and judges the differential error at the next comparator edge against 0.25 LSB.
     - Not built yet. The kickback row stands in signoff/sar8.toml with its pending item.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - On the tracking bench's own input the last sample can leave a top plate at 0.24 V while the input is now 0.96 V. A bootstrapped gate at about 1.96 V then sees 1.72 V to the top plate for about 1 ns, every such step, and no row measures terminal voltages.
     - high
     - The sampling switch is to bring the top plate near the input through a small CMOS switch before the boosted gate rises, and the tracking bench is to hold every switch terminal difference to vdd in a row of its own.
     - The sampling switch has the CMOS switch and holds the boosted gate back by five delay stages (2.1 to 3.6 ns), and the tracking bench reports stress_v against the row switch_stress of 1.2 V. The row is missed by about 50 mV on the cascode node of the gate discharge, and stands in signoff/pending with three recorded attempts (doc/frontend.md). The bench tracking_top runs the same inputs on the whole converter with the logic converting every sample, and its row switch_stress_top reads 1.247 to 1.249 V, no more than the tracking bench, and stands in signoff/pending with the same reason.
   * - S2
     - The port table updates d[7:0] on the rising edge of clk, while the conversion text updates it when done rises. At 100 MS/s done can rise 0.2 ns before the capturing edge, so a receiver can take mixed bits, and no bench notices.
     - medium
     - The code is transferred only on the rising edge of clk, whether or not the conversion has finished, and the bit registers are cleared only after that transfer has closed.
     - The output register of sar8_logic takes the code on the rising edge of clk, and the clear level rises four stages later (doc/logic.md). The logic bench (benches/logic.sp) reads d[7:0] only at the falling edges of clk and counts a code that is late or mixed as a wrong code, and tests/logic.test holds a late transfer as one wrong code. The row logic holds the count to 0 at tt, ss_hot and ff_cold on the schematic.

Review of the logic and the top level
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - One latch per decision cannot tell held clear from decided 0, yet a decided 0 must move both arrays. At vinp - vinn = -100 mV the first decision leaves bit 6 where it is, every later decision sees -100 mV, and the code reads 0 instead of 112.
     - high
     - A pair of latches per decision (outp, outn), both low while clear or open. The outp latch moves the p array's vdd half down and the n array's vss half up, the outn latch the mirror pair.
     - sar8_logic has a latch pair per decision (doc/logic.md). The logic bench reads the driver inputs of both arrays at every rising clkc and counts a bit that moves the wrong half, or does not move, as a wrong code, in the row logic at tt, ss_hot and ff_cold on the schematic. tests/logic.test holds a decided 0 that leaves the n array in place as one wrong code, and tests/schematic.test traces the latches of decision 7 to the four halves of bit 6. The first conversions of sar8 come with the top level.
   * - L2
     - The registers were cleared after the output transfer, which could land after the boosted gate had risen. The bottom plates then move a top plate by up to 0.36 V under a closed switch, and 1.36 to 1.6 V appears across the oxide, the stress of S1 again.
     - high
     - The order at the rising edge is transfer, clear, CMOS switch, boosted gate, at a cost of about 0.3 ns of tracking.
     - sar8_logic drives the sampling switches from its own switch clock, which rises only a delay after the clear that the tool sizes from the return of bit 6 (doc/logic.md). The bench tracking_top runs the tracking inputs on the whole converter, where the switches close after the clear and the return of the drivers, and reads a largest terminal difference of 1.247 to 1.249 V at tt, ss_hot and ff_cold, the same as the tracking bench without the logic, so the 0.36 V of a late clear does not appear. Its row switch_stress_top misses by the same 50 mV as switch_stress (signoff/pending).
   * - L3
     - The clear was a pulse from a rising edge of clk, so the first conversion after power-up starts from the operating point, with the pointer latches at mid-supply. done may never rise, fs_msps reads 0 and the rate row fails on a correct design.
     - medium
     - The clear is a level held from the end of the transfer until clk falls, and every sar8 deck starts with a tracking phase.
     - The clear of sar8_logic is a level from clk and clk delayed, so it holds at the operating point while clk is high. The logic bench starts with a tracking phase, and its first conversion reads right at every corner. Every segment deck of the fft bench starts with a tracking phase and a warm-up conversion, and the warm-up conversions completed at every corner (doc/converter.md).
   * - L4
     - Undecided bits read 0. A metastable second decision then reads 63 or 64 LSB low, and one such code in 64 brings SNDR to about 20 dB.
     - medium
     - The bit being decided reads 1 and the later bits 0, which is within 1 LSB of the true code.
     - The output register takes a 1 where the decision above is decided and this one is not, beside its outp latch, so an open decision reads 1 and the later decisions 0. With the timeout of the second logic every conversion of the logic bench completes, and the conversion that lies exactly on the threshold of decision 4 is resolved by the timeout and must read 176 or 175. A conversion cut off by the rising edge of clk is not run by any bench.
   * - L5
     - The 150 ps share for ready detection and the register leaves out the buffers that the bit 6 drivers need (about 2.3 FO4, 140 ps at tt). Eight decisions then take 5.1 to 5.7 ns at tt, over the 5 ns of 100 MS/s.
     - medium
     - Tapered buffers, a settling delay per bit, and the 100 MS/s budget recomputed from the simulated logic. The binding 50 MS/s rate keeps about twice its need.
     - The second sar8_logic has buffers sized per bit and a settling wait where a bit needs one, sized by the tool, which also times the conversion per corner (doc/logic.md). On the logic bench with the wiring estimate an answered conversion takes 7.3 to 8.3 ns at tt, 9.1 to 9.5 ns at ss_hot and 5.8 to 6.4 ns at ff_cold, so 100 MS/s, which leaves 4.7 ns, is missed at every corner, and 50 MS/s keeps far less than twice its need at ss_hot. The fft_fast bench comes with sar8.

Review of the built schematics
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Both comparator outputs pass vdd/2 while the latch is near balance, and the first logic then set both latches of a decision and moved both halves of both arrays, so a residue of 0.002 LSB at the first decision read 191 instead of 128.
     - high
     - A mutual-exclusion stage with a metastability filter passes a decision only once the outputs differ by a threshold, and each latch of a pair is gated by the other.
     - The second sar8_logic (doc/logic.md). The logic bench drives it with sources in which both outputs rise inside a window of 0.3 LSB with the loser lagging by 0 to 130 ps, and converts residues of 0.002 LSB at decisions 7 and 4 in the rows logic and settling. The loop bench puts the comparator's own netlist in the loop and sweeps the residue of decision 7 over its window in the row loop. The comparator outputs bench measures that window on the comparator extracted with wiring resistance: 0.58 LSB wide at ss_hot with a lag of up to 130 ps, wider than the plan's 0.18 LSB and 41 ps (doc/comparator.md, Outputs near balance).
   * - T2
     - With 1 fF of wiring on each internal net a conversion of the first logic at ss and 125 C took 11.5 % longer, and with 2 fF none completed in 10 ns.
     - high
     - A wiring estimate per net from the specification in the tool and in every logic bench until layout, and a faster logic.
     - The specification key logic_wiring_ff (1.5 fF) is written by aursar schematics as a capacitor on every net between gates of the logic (xschem/sar8_logic/sar8_logic_wiring.spice), which the logic and loop benches include, and aursar size times every stage with it. The logic bench's conversions are given per corner in doc/logic.md: 9.1 to 9.5 ns at ss_hot for an answered conversion, against the 8.5 ns that the plan leaves, and past 10 ns for a conversion with a slow or forced decision, which the row logic counts as wrong codes at ss_hot.
   * - T3
     - The decoupling was taken as a few tens of pF, while the package model and the conversion's charge need about 150 pF for 2.4 mV of droop.
     - high
     - The tool sizes the decoupling from the measured charge per conversion and draws it as MOS capacitance in the core area.
     - aursar size sizes the decoupling from the logic bench's charge per conversion and the comparator's charge per comparison behind the package model, at 215 pF of thin-oxide nmos (17460 um2 of gate), and counts it in its core area estimate of 28081 um2. The fft bench reads the droop between each sampling instant and each decision of the same conversion, which the project row droop holds to 2.4 mV. On the schematic it reads 1.57 to 2.31 mV against 2.38 mV predicted by the tool (doc/converter.md).
   * - T4
     - A fault that shortened the settling delay of bit 6 of the first logic from four stages to two passed every bench.
     - medium
     - The logic bench reads at each rising clkc how far the residue still lies from its settled value, in the project row settling of 0.25 LSB.
     - The logic bench prints settling_lsb for the row settling at tt, ss_hot and ff_cold. The fault settle_6_short makes the buffers of bit 6 take their latch two inverters late, so bit 6 settles two stages later, and must fail that row.
   * - T5
     - The switch_stress row already misses on the clean schematic (1.253 V), so a CMOS switch at a quarter of its width, which raises the stress to 1.46 to 1.52 V, shows no new failure.
     - medium
     - The stress row is met before the switch is laid out, and the random fault waits on the pending list until then.
     - Not met yet. The fault stands in signoff/pending as plan:fault:switch_cmos_quarter_stress with its figures, beside the row's own miss.
   * - T6
     - aursar size accepted fs_msps 100 with a logic that takes 7.7 ns at tt against 4.7 ns, a bits of 10 with a switch of 4.9e15 um, and wrote an 8-bit logic for any bits.
     - medium
     - The tool predicts the conversion against the half period at every corner, bounds every sizing loop and refuses what its generators cannot draw, naming the key.
     - In part. aursar size times the conversion at tt, ss_hot and ff_cold and refuses fs_msps where a margin is negative, which tests/size.test holds at 100 MS/s, and the row conversion_prediction holds the tool to the logic bench within 25 % at each corner. The generator of the logic refuses sizes of other than eight decisions. The bounds of the sizing loops and the refusal of other bits in aursar size are not built yet.
   * - T7
     - A 64-point FFT of the whole converter takes about 23 minutes of one core at tt on the schematic, and six such runs with the quarter-width entry on SNDR do not fit the CI budget.
     - high
     - A smaller and faster logic, gear with KLU after a reference run, fft_fast stopped at its first missed edge, the SNDR fault at ss and 125 C alone, and a budget of 60 minutes on 8 cores.
     - The second logic has fewer devices than the first (the sizes file gives logic_devices). The fft bench runs as eight parallel segment decks of one thread each, fft_fast stops after the first conversion at 100 MS/s, the SNDR fault runs at ss_hot alone, and every deck uses gear integration. KLU is not used, because ngspice 45 refuses .noise with it and [spice] options apply to every simulation. doc/ci_budget.md gives the measured cost.
   * - T8
     - The tables hold one width, so the tool's gate delays come out fast for narrow devices.
     - low
     - The tables gain the widths that the generators draw.
     - Not built yet. The loop of the logic is timed with a factor taken from one transient of the logic (doc/logic.md, Sizes), and the row conversion_prediction holds the result to the logic bench.

Review of the second logic and the CI budget
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Without the pointer stage the next decision is enabled while the output of the last one is still high, and sets with no comparison, so a code of 130 reads 192.
     - high
     - The next decision is armed only once the decided flag is high and both outputs have fallen, and each set is gated by the other latch of its pair.
     - The pointer of each decision of the second logic waits for the decided flag of the decision above and for both grants low, which fall only once the comparator has reset and its outputs are low, and the bits whose next answer comes fastest wait until it is set (doc/logic.md). The logic bench reads the driver words at every rising clkc and at the rising edge of clk in the row logic, and the loop bench runs the comparator's own netlist in the rows loop and loop_cold.
   * - U2
     - Four gates of 53.5 ps for the clkc loop cannot be built, because one pass of ready and the clkc gates into the comparator's clock took about 190 ps at tt in the first logic.
     - medium
     - The budget is built from measured stage delays per corner.
     - aursar size times the loop from stage delays with the wiring estimate per corner and writes each bit cycle and conversion into the sizes file; the row conversion_prediction holds that figure to the logic bench. doc/logic.md gives the bit cycles of the logic bench per corner.
   * - U3
     - ready as the xor of the outputs turns the loser's lag into a runt that can hang the conversion, so done never rises.
     - high
     - A mutual-exclusion stage with a metastability filter, the decided flag ending the evaluation, and a timeout that forces an unresolved decision to 1.
     - The second logic has the mutex with its filter and a timeout that forces a 1 through the mutex. The grant ends the evaluation and the pair takes the same grant, a departure from the plan that doc/logic.md explains. The logic bench's sources lag the loser by 0 to 130 ps and leave one conversion exactly on a threshold, which only the timeout resolves, and the loop bench sweeps the comparator's window.
   * - U4
     - The fft at three corners after extraction takes 104 to 173 core-minutes alone, over the budget of the plan.
     - high
     - Parallel segment decks joined by a command, fft_fast stopped at its first missed edge, the SNDR fault once on the schematic, and 60 minutes on 8 cores within 200 core-minutes.
     - The fft bench splits its 64 samples into eight segments of eight, each with a tracking phase and a warm-up conversion, run as parallel workers of one thread and joined by its command; tests/fft_split.test compares two segments with one deck over the same sixteen samples. doc/ci_budget.md gives the CI's measured time and core-minutes, and says where they exceed the plan.
   * - U5
     - A bit 5 path one gate too slow leaves about 3 LSB at the next rising clkc, while every logic bench code still reads right.
     - medium
     - Project rows settling (0.25 LSB) and droop (2.4 mV), the tool comparing each bit's buffer, driver and array with the whole window, and the carry bench including the carries of bits 5 and 4.
     - In part. The row settling holds the logic bench at every rising clkc, and aursar size compares each bit's buffers and driver with the window from its latch to the next rising clkc and gives a wait to each bit that needs one (doc/logic.md, Settling). The droop row and the carry bench are not built yet.

Found on the built converter
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss and 27 or -40 C no conversion at 50 MS/s ended before the rising clk.
     - high
     - A loop of three gates each way, a 22 um input pair, a faster comparator reset.
     - Rows loop_cold and loop_complete_cold of the loop bench.
   * - C2
     - A grant within about a microvolt of a threshold falls back with its output, the pair stays open, and at ss_hot the conversion ends late.
     - low
     - Not mended; five attempts dropped.
     - Rows threshold and threshold_hot, pending.
