# sar8 front end

The front end of sar8 is the pair of bootstrapped sampling switches (sar8_switch) and the two capacitor arrays with their bottom-plate drivers, Catt and the Catt trim (sar8_dac). The input is sampled on the top plates (topp, topn), which are also the comparator's inputs. `aursar schematics specs/sar8.tcl` writes both schematics and their symbols into xschem/ from build/size/sar8.tcl, and `make netlists` writes the simulation netlist and the CDL of each through xschem. Neither cell has a layout yet.

## Sampling switch

While clk is high the switch tracks. A CMOS switch (MCN, MCP) closes first and pulls the top plate towards the new input. Five delay stages of L = 1 um then hold the release of the boosted gate back by 2.1 to 3.6 ns, so that the boosted gate rises when the top plate is already near the input. The CMOS switch opens as the boosted gate is released, so for the rest of tracking and at the sampling edge only the boosted device is on. Its gates come from a nor of clkb and boost (cmosn) and an inverter (cmosp). When clk falls, the nand of clkd and the last delay stage releases at once and the boosted gate is discharged.

A first version kept the CMOS switch on through the whole of tracking, with its gates on clkd and clkb. Its resistance follows the input, so the top plate lagged the input by a signal-dependent amount, and the first fft of the converter read a third harmonic of -46 dBc at tt (SFDR 46.0 dB). Scratch runs of both switches with the array, sampling a bin-31 sine at 50 MS/s at tt, gave a third harmonic of the held samples of -44.6 dBc with the CMOS switch on through tracking, -55.3 dBc without it, and -55.3 dBc with it on for the first 3 ns of tracking only. The remaining -55 dBc comes from the slow release of the boosted gate through the weak discharge device, whose turn-off instant moved over 375 ps with the input in those runs. Those runs are not kept in the repository.

| Port | Direction | Function |
|---|---|---|
| vin | input | one side of the differential input |
| clk | input | high to track, low to hold |
| vout | inout | top plate of the array |
| vdd, vss | supply | 1.2 V and ground |

The bootstrap loop charges the boot capacitor CBOOT (a cap_cmim of 11.495 um square, 200 fF) to vdd during hold. During tracking its bottom plate (cbot) follows vin through MIN and its top plate (ctop) drives the gate of the main device MSW through MPASS, so that MSW sees about vdd Cb/(Cb + Cgate + Cpar,boot) = 1.08 V of Vgs over the whole input range. The PMOS devices on ctop (MCHG, MPASS, MPULL) sit in a well tied to ctop, which never falls below vdd. The boosted gate is discharged through the cascode MCAS, whose source node is held at vdd by MHLD while tracking. The discharge device MDIS is kept weak, so that this node falls no faster than the boosted gate can follow, and MCAS never holds much more than vdd across it.

| Device | Type | W (um) | Connection (drain, gate, source) | Function |
|---|---|---|---|---|
| MSW | nmos | 1.00 | vout, gate, vin | main device, sized by the tool |
| MCN, MCP | nmos, pmos | 1.0, 2.0 | vout, cmosn or cmosp, vin | CMOS switch |
| MCGN1, MCGN2, MCGP1, MCGP2, MCIN, MCIP | | 0.6/2.4 and 0.6/1.2 | cmosn, cmosp | nor of clkb and boost, and its inverter, which open the CMOS switch at the release |
| MCHG | pmos | 1.0 | vdd, gate, ctop | charges CBOOT during hold |
| MPASS | pmos | 2.0 | gate, pgate, ctop | passes ctop to the gate while tracking |
| MPULL | pmos | 0.5 | pgate, gate, ctop | holds MPASS off during hold |
| MFOL, MSTA | nmos | 0.5, 1.0 | pgate, gate or boost, cbot | turn MPASS on |
| MIN | nmos | 1.0 | cbot, gate, vin | ties the bottom plate of CBOOT to vin |
| MBOT | nmos | 4.0 | cbot, boostb, vss | returns cbot to vss during hold |
| MCAS, MDIS, MHLD | nmos, nmos, pmos | 1.0, 0.5, 1.0 | gate discharge | cascode, discharge and hold of the cascode node |
| inverters, nand | | 0.6/1.2 and 1.2/2.4 | clkb, clkd, boostb, boost | clock and release |
| delay stages | | 0.3/0.6, L = 1 um | delay1 to delay5 | hold-back of the boosted gate |

Only the main device is derived (doc/sizing.md). The other widths are constants of the tool, set on the tracking bench.

## Capacitor array

Each side has 128 units of 1.41 um square (3.208 fF). Bits 6 to 1 are two equal halves, h and l, of 2^(k-1) units each, and bit 0 and the termination unit are one unit each. The top plate (PLUS of the cap_cmim) of every unit is on topp or topn, and the bottom plate of each half is driven by its own inverter from vdd and vss. While tracking, the h halves and bit 0 are at vdd, the l halves at vss, and the termination unit is tied to vss.

| Port | Direction | Function |
|---|---|---|
| topp, topn | inout | top plates |
| ph6 to ph1, nh6 to nh1 | input | driver inputs of the h halves, low while tracking |
| pl6 to pl1, nl6 to nl1 | input | driver inputs of the l halves, high while tracking |
| p0, n0 | input | driver inputs of bit 0, low while tracking |
| trim0 to trim2 | input | Catt trim code, static |
| vdd, vss | supply | 1.2 V and ground, also the references |

A driver inverts its input, so a high input puts its bottom plate at vss. After a decision with topp higher, ph(k) rises and nl(k) falls. The differential step is then the full binary weight of bit k, and the common mode of the top plates stays at the input common mode.

Catt is a fixed MIM of 8.165 um square (101.3 fF) on each top plate and a binary trim of 11.45, 22.91 and 45.76 fF, each switched to vss by an NMOS whose time constant with its capacitor equals that of the bit 6 driver. The trim code is written by `aursar size` to build/size/sar8.param, which the benches include. It is 4 for the 30 fF of top-plate wiring that the specification expects.

| Bit | Units per half | NMOS (um) | PMOS (um) | Load (fF) | Tau at ss, 125 C (ps) |
|---|---|---|---|---|---|
| 6 | 32 | 2.98 | 7.92 | 85.5 | 27.2 |
| 5 | 16 | 1.50 | 3.94 | 47.0 | 30.1 |
| 4 | 8 | 0.71 | 1.84 | 24.6 | 33.7 |
| 3 | 4 | 0.33 | 0.83 | 12.6 | 38.1 |
| 2 | 2 | 0.15 | 0.37 | 6.3 | 43.2 |
| 1 | 1 | 0.15 | 0.16 | 3.2 | 50.2 |
| 0 | 1 | 0.15 | 0.15 | 3.2 | 53.6 |

## Benches

Every bench is a plain ngspice deck under benches/ that signoff runs at tt, ss_hot and ff_cold. Until the cells have layouts, signoff holds their schematics to the rows (the items ROW/schematic), and `signoff sim signoff/sar8.toml BENCH --schematic` runs one bench while designing. The figures below come from the signoff stage of `.ci/run` on a clean clone of commit 1003260 (its spec/values.csv and the run logs of each bench).

| Bench | Method | Figures | Row |
|---|---|---|---|
| tracking | both switches with the array and the comparator in reset as their load, clk at 50 MS/s, inputs alternating between plus and minus 0.9 of full scale with 100 ps steps during hold; samples 3 to 8 | error_lsb, settle_lsb, stress_v, boost_delay_ps | tracking (0.5 LSB), switch_stress (1.2 V) |
| beta | AC analysis from vdd at 1 MHz at every trim code, with every half at vdd less every bottom plate at vss, plus one unit for the termination; benches/beta.tcl compares it with the tool | beta_trim_K, full_scale_trim_K, beta_error_pct | beta_prediction (25 %) |
| dac_settling | the bit 6 step of both arrays through their drivers with 40 ps input edges, as after a first decision with topp higher | step_lsb, settle_ps, error_lsb | dac_settling (0.25 LSB at 200 ps) |
| linearity | AC weight of each of the 26 halves from vdd with that half alone at vdd, then the SAR loop of benches/linearity.tcl over all codes | dnl_lsb, inl_lsb | dnl (0.5 LSB), inl (1 LSB), 40 samples |

The tracking error is the difference between the held top-plate difference, 0.5 ns after the sampling edge, and the input difference, so it holds the charge injection of the opening switch too. settle_lsb is the same difference 0.1 ns before the edge. stress_v is the largest gate-source, gate-drain and drain-source difference of the main device, the CMOS switch and every device of the bootstrap loop from the third period on. The delay stages and the clock gates swing between the rails and are not included.

The behavioural SAR loop (lib/aursar/sarloop.tcl) switches the halves as the logic will. After a decision with topp higher, the top-plate difference changes by the p side's h weight and the n side's l weight of the next bit, and for bit 0 only the higher side moves. Each code transition is found exactly from the residue at the decision where the code and the code below part. DNL is taken over codes 1 to 254 and INL by the endpoint fit.

The tracking figures below (the first four rows) come from `signoff sim signoff/sar8.toml tracking --schematic --corner tt,ss_hot,ff_cold` on commit 77acf8e, with the CMOS switch opening at the release of the boosted gate. With the CMOS switch on through the whole of tracking the tracking error was 0.007 to 0.025 LSB. The held error now carries the charge injection of the boosted device alone. The largest difference of the boosted gate to the top plate rose by 14 mV at ss_hot, to 1.212 V, above the 1.2 V of the stress row, which the cascode node of the gate discharge already misses. The other rows come from the runs of the array's benches, which this change does not touch.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tracking error (LSB) | 0.143 | 0.141 | 0.157 |
| largest switch terminal difference (V) | 1.254 | 1.249 | 1.253 |
| boosted gate to top plate at its largest (V) | 1.200 | 1.212 | 1.165 |
| delay of the boosted gate (ns) | 2.69 | 3.65 | 2.08 |
| beta at trim code 0 and 7 | 0.775, 0.676 | 0.776, 0.676 | 0.773, 0.675 |
| largest difference of beta from the tool (%) | 1.38 | 1.49 | 1.27 |
| bit 6 step (LSB) | 68.1 | 68.3 | 68.0 |
| error 200 ps after the driver input (LSB) | 0.022 | 0.003 | 0.005 |
| settling to 0.25 LSB (ps) | 128 | 179 | 99 |

Over 40 mismatch samples at tt, the largest |DNL| is 0.210 LSB and the largest |INL| 0.205 LSB, against the design targets of 0.25 and 0.5 LSB.

The schematic has no wiring, so at the trim code of 4 its full scale is 1.72 V rather than the 1.6 V of the specification. The beta of the schematic is 1.3 to 1.5 % above the tool's, which takes the comparator's four-finger input gate from the single-finger tables (doc/sizing.md).

## Known misses

The switch_stress row is missed by about 50 mV. When clk falls, the rising release node boostb kicks the cascode node of the gate discharge up to 1.25 V through the gate capacitances of MHLD and MDIS, while MHLD turns off and MDIS is not yet on. The other nodes of the switch over- and undershoot by 20 to 40 mV: boostb by the Miller kick of the nand's input edges, ctop because the falling boostb kicks cbot below vss while MCHG still charges the boot capacitor, and the held gate when the bench's input steps by 0.72 V in 100 ps. The switches below were tried on the tracking bench at tt. The capacitor of attempt 4 holds the cascode node down at the start of tracking, when MHLD releases it only as the boosted gate rises, so it was not kept.

| Attempt | Change | Largest difference (V) |
|---|---|---|
| 1 | three delay stages of L = 0.13 um (0.6 ns) | 1.58, boosted gate to top plate |
| 2 | five delay stages of L = 1 um, discharge device 0.3 um, a stronger bottom-plate return | 1.259, cascode node to vss |
| 3 | the nand's early input on its lower device, discharge device 0.5 um | 1.253, cascode node to vss |
| 4 | attempt 3 with an NMOS capacitor of 2 um by 0.5 um on the cascode node | 1.421, boosted gate to cascode node |

A hold-back of a few FO4 stages, as first planned, does not let a CMOS switch of this size bring the top plate near the input. A larger CMOS switch makes the held error grow with its signal-dependent charge injection. In a trial with the NMOS gate of the CMOS switch on the first delay stage, a CMOS switch of 4 um and 8 um held 0.97 LSB of error. The hold-back of 2.1 to 3.6 ns costs tracking time, which the 10 ns of 50 MS/s can give but the 5 ns of the 100 MS/s target cannot.

With the CMOS switch on through the whole of tracking, the boosted main device alone at a quarter of its width still tracked the top plate to 0.007 LSB in the 10 ns of 50 MS/s, so the tracking row could not catch that fault. Now that the CMOS switch opens at the release of the boosted gate, the same fault leaves 3.26 LSB at ss_hot, 0.89 LSB at tt and 0.22 LSB at ff_cold (`signoff sim signoff/sar8.toml tracking --schematic --corner tt,ss_hot,ff_cold` on a copy with the patch of switch_main_quarter_tracking, commit 77acf8e), and the tracking row catches it. With the CMOS switch at a quarter as well, the fault switch_quarter_tracking is caught too.
