# Sizing tool

aursar derives the critical sizes of sar8 from its specification and from gm/ID tables of the kit's sg13_lv_nmos and sg13_lv_pmos. The tables come from ngspice sweeps at every cornerMOSlv corner. The derivations are written so that each figure can be held to a simulation, and the prediction tests do that for the four figures that ngspice can check.

| Command | Reads | Writes |
|---|---|---|
| `tclsh bin/aursar tables ?FOLDER? ?-jobs N?` | the kit's cornerMOSlv.lib | build/tables/DEVICE_CORNER_TEMP.tsv, 30 tables |
| `tclsh bin/aursar size SPEC ?-tables FOLDER? ?-out FILE?` | the specification and the tables | build/size/NAME.tcl and build/size/NAME.param |
| `tclsh bin/aursar schematics SPEC ?-sizes FILE? ?-out FOLDER?` | the specification and the sizes | the schematics and symbols of NAME_comparator, NAME_switch and NAME_dac under xschem/ |

`make tables`, `make size` and `make schematics` run them for sar8, and `make netlists` writes each schematic's simulation netlist and CDL through xschem. The layout of the comparator is built from build/size/sar8.tcl too.

## Specification

A specification is a Tcl dict whose key names carry their units. Lines that start with `#` are comments. The reader rejects an unknown key, a missing key, a key given twice, a value that is not a number (or has a leading zero, which Tcl would read as octal), a value out of its range and an unknown kit, and each message names the key. It also checks the relations that no single range can hold, such as a common mode that leaves room for the swing.

| Key | sar8 | Meaning |
|---|---|---|
| kit | ihp-sg13g2 | process kit |
| bits | 8 | resolution |
| vdd_v | 1.2 | supply, also the DAC reference |
| vcm_v | 0.6 | input common mode |
| fs_msps | 50 | sample rate that every corner must reach |
| fs_target_msps | 100 | design target of the sample rate, which sizes the switch |
| full_scale_vppd | 1.6 | differential full scale, peak to peak |
| fft_points, fin_bin, input_dbfs | 64, 31, -1 | the FFT test signal, which sets the input frequency of the distortion bound |
| comparator_noise_lsb | 0.15 | design target of the comparator's input-referred noise |
| comparator_integration_ps | 68 | integration share of a 0.5 LSB decision at ss and 125 C, set so that the loop still converts in half a period at ss and -40 C |
| comparator_decision_ps | 242 | the extracted comparator's decision of a 0.5 LSB input at ss and 125 C, which the logic is timed with |
| comparator_wiring_x_ff, comparator_wiring_latch_ff | 7.0, 7.5 | wiring on xp and on latp from the last extraction of the comparator |
| sampled_noise_lsb | 0.1 | bound on sqrt(2kT/Cs), differential |
| matching_lsb | 0.08 | bound on the standard deviation of the mid-scale code width |
| switch_distortion_lsb | 0.25 | bound on the peak error of the signal-dependent switch resistance |
| boot_cap_ff, boot_parasitic_ff | 200, 20 | bootstrap capacitor and its parasitics |
| top_plate_wiring_ff, top_plate_wiring_max_ff | 30, 80 | top-plate wiring expected before layout, and the most that the Catt trim must absorb |
| trim_bits | 3 | Catt trim bank |
| dac_settling_ps | 120 | settling share of a bit cycle at ss and 125 C, in which bit 6 settles through its driver beside the comparator's reset |
| dac_settling_lsb | 0.1 | error that the drivers are sized for within dac_settling_ps, below the 0.25 LSB of the settling row |
| output_load_ff | 10 | load of the receiver on each of d[7:0] and done |
| logic_wiring_ff | 1.5 | wiring on every net between gates of the logic until it has a layout |
| package_l_nh, package_r_ohm | 1, 0.5 | the package between the supply and vdd |
| droop_mv | 1.8 | the largest change of vdd from the sampling instant to a decision that the decoupling is sized for, below the 2.4 mV of the droop row because the fft bench reads up to 1.3 times the tool's figure |
| conversion_charge_fc, return_charge_fc | 7080, 1650 | the logic bench's largest charge from vdd of one conversion and of the return to tracking |
| comparator_charge_fc | 171 | the comparator's charge from vdd per comparison |

## Tables

Each table holds one device at one corner (tt, ss, ff, sf, fs) and one temperature (-40, 27 and 125 C). The grid is Vgs from 0 to 1.2 V in 25 mV steps, Vds of 0.1, 0.3, 0.6, 0.9 and 1.2 V, Vsb of 0, 0.3, 0.6, 0.9 and 1.2 V, and lengths of 0.13, 0.18, 0.26, 0.5 and 1 um, so each table has 6125 rows. A PMOS table holds magnitudes. The device is 2 um wide with one finger, and every extensive figure is divided by the width.

| Column | Figure |
|---|---|
| id_a_um | drain current per width |
| gm_id, gds_id | gm/ID and gds/ID |
| cgg_f_um, cgs_f_um, cgd_f_um, cdd_f_um | gate, gate-source, gate-drain and drain capacitance per width, with the gate overlaps |
| cjd_f_um, cjs_f_um | drain and source junction capacitance per width of a single finger |
| vth_v | threshold |
| ron_ohm_um | resistance times width of a twin device at Vds = 5 mV |
| sid_a2hz_um | drain noise current density per width |

The operating-point capacitances of the kit's PSP model leave out the gate overlaps. The tables add cgsol and cgdol, so cgg of a 2 um device at Vgs = Vds = 0.6 V reads 3.21 fF, which is what an AC analysis of the gate gives. Without them it would read 0.74 fF.

The tables hold one finger of 2 um. The kit's model gives a device of several fingers less gate capacitance per width than a single finger of the same finger width, while its current per width follows the finger width alone. At Vgs = 0.575 V, four fingers of 2 um have 1.26 fF/um of gate against 1.56 fF/um for one finger. The tool takes the gate of a multi-finger device from the single-finger table, so it overstates that gate by up to a fifth. The comparator's input gate on the top plate is such a device, and the beta prediction test reads 35.7 fF of device capacitance from the tool against 29.4 fF from AC. The drain junctions are scaled to the finger count by the kit's own area formula.

Each sweep is one ngspice run with one thread in its own folder under build/tables/run, and the runs go in parallel up to the number of cores. A run that fails, an output that is short or holds a value that is not a finite number, and a missing kit or ngspice each fail the command, and no partial table is left under a table's name. A lookup interpolates linearly in Vsb, Vds and Vgs and takes the length only from the grid. A lookup outside the grid is an error that names the quantity and the axis.

## Derivations

### Unit capacitor

The unit is the largest of three bounds, rounded up to the 5 nm grid until its area reaches the 1.30 um2 of rule MIM.f. The matching bound uses the kit's mismatch model, in which the relative standard deviation of a cap_cmim is 1 % divided by the square root of its area in um2, and requires sqrt(127) sigma(Cu)/Cu to stay within matching_lsb, because the width of the mid-scale code depends on 127 units. The thermal bound holds sqrt(2kT/Cs) within sampled_noise_lsb at 125 C, with Cs = 128 Cu/beta. The kit bound is the 1.14 um side of rule MIM.a. For sar8 the matching bound holds and gives a 1.41 um square of 3.208 fF, from the kit's 1.5 fF/um2 of area and 40 aF/um of perimeter. Cdac is 410.6 fF per side and Cs is 615.9 fF.

### Sampling switch

The switch must settle to half an LSB in half a period at the target rate, so tau = T/(2 (N+1) ln 2) = 0.80 ns at 100 MS/s. Its Vgs is what the bootstrap delivers, vdd Cb/(Cb + Cgate + Cpar,boot), and Cgate grows with the width, so the width and Vgs are iterated together. The tool reads Ron times width from the tables at that Vgs over the source range of 0.2 to 1.0 V at every corner and temperature, and takes the worst. For sar8 the worst is ss at 125 C at the top of the range.

Because the input is near Nyquist, a signal-dependent Ron also distorts. The differential error follows the sum Ron(vcm + x) + Ron(vcm - x), whose change from x = 0 to the full swing is the figure dRon/Ron. The tool reports the phase error 2 pi fin tau dRon/Ron and bounds its product with the differential amplitude by switch_distortion_lsb. The switch is sized for the tighter of the two bounds, which for sar8 is settling. The tool rounds the width up to whole fingers of at most 4 um, on a 10 nm finger step.

### Comparator

The input-referred noise of the integration phase is taken as that of the input pair over the window,

vn^2 = 4 k T gamma / ((gm/ID) Q), Q = Cx dVx + Clat dVlat,

where Q is the charge that each input device removes before the latch takes over. gm/ID, the current and gamma (sid / 4kT gm) come from the tables at the integration point (Vgs = vcm - 25 mV, xp at the middle of its fall). Cx sums the drain of the pair, with its junction scaled to four fingers by the kit's own area formula, the source of the latch NMOS, the drain of the xp reset device and the wiring. Clat sums the gates and drains on latp and its wiring. dVx runs from the clock feedthrough peak 0.1 V above vdd to one latch threshold and 0.1 V of overdrive below the latch common mode at the end of the window, and dVlat is a tenth of vdd. The integration time is Q over the current of the pair.

The input pair is the least width on a 1 um step (four fingers) that meets the noise target at every corner and the integration share at ss and 125 C, both with the extracted wiring of comparator_wiring_x_ff and comparator_wiring_latch_ff. The latch, reset and output devices keep the widths that the regeneration and the reset need (see the comparator note), and the tail is as wide as the pair. For sar8 the noise target is met at every width, and the integration share sets the pair at 22 um (67.6 ps at ss and 125 C). The prediction that the tests hold to the schematic is the noise at tt and 27 C without wiring, 272 uV rms. The tool also reports the integration time at the slowest of its 15 corner and temperature points. For sar8 that is ss at -40 C (243 ps), because the threshold of the pair rises when the die is cold, and the comparator note gives the decision times that follow.

### Catt and the trim

beta = full_scale / (2 vdd) = 0.667, so Cpar + Catt = Cdac (1/beta - 1) = 205.3 fF. Cpar holds the devices on the top plate and the wiring. The device part comes from the tables at tt and 27 C, because the extracted netlist keeps device capacitance inside the MOS models: the gate of the comparator's input device while it integrates (34.8 fF), and the off sampling switch with the CMOS switch beside it (3.5 fF). The trim covers Cpar from the devices alone to the devices and top_plate_wiring_max_ff, so Catt is a fixed 87.1 fF and 7 steps of 11.4 fF. One step moves the full scale by 1.9 %. With the expected wiring the code is 4.

The off switches have their gates at vss or vdd and so a Vgs beyond the tables' range. The tool takes their junctions and overlaps at Vgs = 0. The beta prediction test biases the switch as the circuit does.

Catt is drawn as one square MIM for the fixed part and one for each trim bit, on the 5 nm grid, and each trim capacitor is switched to vss by an NMOS whose triode resistance at ss and 125 C gives it the time constant of the bit 6 driver, so the trim adds no slower tail to the top-plate steps. The tool writes the beta of the drawn array at every trim code with the device part of Cpar and no wiring (beta_trim_K), which the beta bench holds to an AC analysis of the schematic.

### Array and drivers

Each side holds bits 6 to 1 of 2^k units as two halves, bit 0 and the termination unit, 128 units in all. A half of bit k moves its bottom plate by vdd into its own capacitance in series with the rest of the top plate, and the differential step of bit k is 2^k LSB. Its driver is an inverter sized at ss and 125 C so that the step settles to dac_settling_lsb within dac_settling_ps. The tool takes the slew to half way at the large-signal resistance 0.75 vdd / Idsat and the rest at the triode resistance,

t = Cload (Rsat ln 2 + Rtriode ln(2^k / (2 dac_settling_lsb))),

and solves it for the width of the NMOS and of the PMOS, with a least width of 0.15 um and fingers of at most 2 um. For sar8 the bit 6 driver is 2.98 um and 7.92 um, with a time constant of 27 ps on its 85.5 fF load.

The model leaves out the delay of the inverter itself and the crowbar current during its input edge. A transient of the bit 6 inverter into an ideal 102.6 fF in series with 513 fF at ss and 125 C, with a 40 ps input edge, settles to 0.25 LSB in 243 ps for the falling step and 225 ps for the rising one, where the model gives 175 ps. Its tail follows the 27 ps time constant of the model, and the difference lies in the slew to half way. The array bench settles the same step in 179 ps at ss_hot. In the array the step kicks every other bottom plate beyond its rail through its own capacitor, about 48 mV for the l half of bit 6, and the top plate, which follows the sum of all bottom plates, settles while the bit 6 plate still lags and the other drivers pull their plates back. 180 ps after the input edge at ss_hot the bit 6 bottom plate is still 6 % of its swing from its end, while the top plate of that side is within 0.5 % of its step. Neither simple model holds the array, so the drivers are held by the settling row of the array, not by a prediction test.

### Sampling switch cell

Beside the main device, the switch cell has a CMOS switch, the bootstrap loop, its clock gates and five delay stages that hold the boosted gate back. These widths are constants of the tool (switch_fixed in lib/aursar/size/switch.tcl), set on the tracking bench and described in doc/frontend.md. The boot capacitor is a square MIM of boot_cap_ff on the grid.

### Logic

Every gate of the logic is drawn in multiples of a unit inverter of 0.30 um NMOS and a PMOS that is as strong at tt and 27 C (0.61 um). The tool times each stage at ss and 125 C from the effective current of each device, the mean of its currents at (vgs vdd, vds vdd/2) and (vgs vdd/2, vds vdd), and from the gate and drain capacitance of the tables,

t = (Cload + s Cself) (vdd/2) (1/Ieff,n + 1/Ieff,p) / (2 s)

for an inverter of s units. A tapered buffer takes the stage count of the required parity with the least delay. The driver buffers, the settling delay of each bit, the clkc driver, the clear, the switch clock and the first clkc follow from these stage delays, the driver model above and the comparator's reset, and doc/logic.md gives each with its figures. A bit waits when its buffer and driver do not settle before the next rising clkc, or when the next pointer, which follows the comparator's reset, would come less than a stage before the grant of the largest residue that the next decision can see. The tool refuses a design in which clkc could rise again before the comparator's xp node has reset, or before run has fallen after the last decision.

### Top level

The clock input buffer is a non-inverting taper from a unit inverter into the logic's clk inputs and their wiring. The decoupling is the least capacitance on a grid of 5 pF that holds the droop below droop_mv at every timing corner of the logic, with the capacitance a tenth lower and a tenth higher as well. The droop is solved exactly for the package's series resistance and inductance into the decoupling over ten periods. The conversion's charge less the return's, with the comparator's charge of every decision, is drawn as one current from the sampling instant to the last decision of the loop timing model, and the return's charge at the return to tracking. It is drawn as nmos of length 1 um with the gate on vdd at the least capacitance per area of every corner in the tables. doc/converter.md gives the figures, and tests/top.test holds the droop to two hand figures (a package that gives nothing within a period, where the droop at the last decision is the conversion's charge over C, and a stiff package, where it is the conversion's current times the package's resistance).

## Sizes file

build/size/NAME.tcl holds `key value` lines. Each group is preceded by comment lines that give the figures it was derived from and the bound that holds. The schematic generators and the comparator's KLayout generator read this file, so a change of the specification or of a table reaches the schematics and the layout through `make`. build/size/NAME.param holds the figures that the benches include as ngspice parameters: the trim code, the LSB of the design full scale, the settling share, the driver sizes with their loads, and the loads of the logic's outputs.

## Prediction tests

Each prediction must lie within 25 % of ngspice, so a factor of 2 fails.

| Figure | Test | Simulation |
|---|---|---|
| tracking time constant | tests/predictions.test | transient of the switch with its load at ss and 125 C, source at 1.0 V |
| sampled kT/C noise | tests/predictions.test | .noise over the tracking network at tt and 27 C |
| beta | tests/predictions.test | AC analysis of a 32-unit array with Catt, the comparator's input device and the off switch |
| comparator input noise | tests/comparator_prediction.test | the comparator noise bench on the schematic at tt |
| delay of the logic's unit inverter into four of its kind | tests/predictions.test | transient of a fanout-4 chain at ss and 125 C |

The kT/C test also recomputes 203 uV rms for 100 fF at 300 K. `make predictions` runs tests/predictions.test alone. The fault tables_swapped of the sign-off configuration swaps the NMOS and PMOS tables in a copy of the tool, sizes again and runs `make predictions`, which must fail.
