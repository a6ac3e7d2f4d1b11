Design review of the sar8 plan
==============================

The plan of the converter was reviewed twice before any block was built. The first review found the nine cases R1 to R9, and the plan was changed for each. The second review found the cases S1 and S2 by reading the plan and the specification, with no simulation. The sections on the logic, the drivers, the timing budget and the fft bench were reviewed once more after the comparator had been measured, which gave the cases L1 to L5. Each row gives the failing case, its severity, the fix and the test or run that covers it. A row whose part is not built yet says so, and its item stands in signoff/pending until it is.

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
     - The tracking bench (benches/tracking.sp) on both sampling switches with the array and the comparator as their load, which signoff holds to the tracking row of 0.5 LSB at tt, ss_hot and ff_cold on the schematic until the cells have layouts (doc/frontend.md). The fault switch_quarter_tracking, with the main device and the CMOS switch at a quarter of their widths, is caught by that row. The fault switch_main_quarter_tracking, with the main device alone at a quarter, is not, because the CMOS switch still tracks in the 10 ns of 50 MS/s, and it stands in signoff/pending as a miss. The SNDR entry comes with the fft bench.
   * - R2
     - A 1.14 um square MIM has 1.2996 um2, below the 1.30 um2 of rule MIM.f, and the matching bound counted 64 units where the mid-scale code depends on 127.
     - high
     - The matching bound counts 127 units and the unit is a 1.41 um square, with sides rounded up on the grid until the area reaches 1.30 um2.
     - The unit capacitor of the sizing tool (doc/sizing.md). tests/size.test derives the 1.41 um unit of 3.21 fF with a mid-scale sigma of 0.080 LSB from 127 units, and holds the case just past rule MIM.f, in which a 1.14 um side would be 1.2996 um2 and the tool gives 1.145 um. The linearity bench (benches/linearity.sp and the SAR loop of lib/aursar/sarloop.tcl) holds the dnl and inl rows over 40 mismatch samples on the schematic of the array, and the fault msb_unit_short, which draws the MSB one unit short, is caught by the dnl row. The DRC of the array comes with its layout.
   * - R3
     - The fft bench has no device noise, no clock jitter and an ideal supply. With the comparator at its 0.3 LSB limit and -47 dBc of distortion the true SNDR is 43.3 dB while the bench reports 44.8 dB.
     - high
     - The fft bench adds repeatable random sources for the comparator noise and for the sampled kT/C noise, and feeds vdd through a package model of 1 nH and 0.5 Ohm. The block holds decoupling for 2.4 mV of droop.
     - Not built yet. The comparator noise that the fft bench will inject is measured by the comparator noise bench, whose injected source is compared with .noise on every run (see R6).
   * - R4
     - Six FFT runs, a ramp of 256 conversions at three corners, the switch fault and the layout faults need about 123 core-minutes, over 60 minutes on two cores.
     - high
     - The ramp check leaves signoff for make model. doc/ci_budget.md counts every run in core-minutes from measured times against a ceiling of 100, and the FFT is timed on the first extracted sar8 before the bench list is settled.
     - doc/ci_budget.md counts every run that CI makes, 73.8 core-minutes and 43 minutes on two cores for a clean clone of commit e162e71, with the logic bench and the comparator extracted with wiring resistance. The FFT is not timed yet, and the budget names what it leaves for the fft benches.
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
     - In part. aursar size takes the device part of Cpar (the gate of the comparator's input device and the off sampling switch) from the tables, and sets Catt and its trim from it. tests/predictions.test holds beta to an AC analysis of a 16-unit array that carries those devices. The beta bench (benches/beta.sp) holds beta of the drawn array and its load at every trim code to the tool's prediction within 25 % (row beta_prediction). aursar feedback on the extracted netlist, which excludes every designed MIM, comes with the layout of the array.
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
     - The sampling switch has the CMOS switch and holds the boosted gate back by five delay stages (2.1 to 3.6 ns), and the tracking bench reports stress_v against the row switch_stress of 1.2 V. The boosted gate now stays within 1.2 V of the top plate, but the row is missed by about 50 mV on other nodes of the switch, and stands in signoff/pending with three recorded attempts (doc/frontend.md). The run on the whole top comes with sar8.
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
     - In part. sar8_logic drives the sampling switches from its own switch clock, which rises only a delay after the clear that the tool sizes from the return of bit 6 (doc/logic.md). The tracking bench with the switch_stress row on the whole top comes with sar8 and is not built yet.
   * - L3
     - The clear was a pulse from a rising edge of clk, so the first conversion after power-up starts from the operating point, with the pointer latches at mid-supply. done may never rise, fs_msps reads 0 and the rate row fails on a correct design.
     - medium
     - The clear is a level held from the end of the transfer until clk falls, and every sar8 deck starts with a tracking phase.
     - The clear of sar8_logic is a level from clk and clk delayed, so it holds at the operating point while clk is high. The logic bench starts with a tracking phase, and its first conversion reads right at every corner. The fft bench comes with sar8.
   * - L4
     - Undecided bits read 0. A metastable second decision then reads 63 or 64 LSB low, and one such code in 64 brings SNDR to about 20 dB.
     - medium
     - The bit being decided reads 1 and the later bits 0, which is within 1 LSB of the true code.
     - The output register takes the enable of the open decision beside its outp latch. One conversion of the logic bench lies on the threshold between 175 and 176, so its decision 4 is never answered, and it must read 176 at tt, ss_hot and ff_cold. tests/logic.test holds that decision read as 0 as one wrong code.
   * - L5
     - The 150 ps share for ready detection and the register leaves out the buffers that the bit 6 drivers need (about 2.3 FO4, 140 ps at tt). Eight decisions then take 5.1 to 5.7 ns at tt, over the 5 ns of 100 MS/s.
     - medium
     - Tapered buffers, a settling delay per bit, and the 100 MS/s budget recomputed from the simulated logic. The binding 50 MS/s rate keeps about twice its need.
     - sar8_logic has tapered buffers and a settling delay per bit, sized by the tool (doc/logic.md). The budget recomputed from the logic bench is in doc/logic.md: the longest conversion takes 7.7 ns at tt, 9.5 ns at ss_hot and 6.1 ns at ff_cold with the extracted comparator's decision time, so 50 MS/s fits at every corner (0.46 ns left at ss_hot) and 100 MS/s, which leaves 4.7 ns, is missed by 3.0 ns at tt. The binding rate keeps much less than twice its need at ss_hot. The fft_fast bench comes with sar8.
