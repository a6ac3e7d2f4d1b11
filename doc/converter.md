# sar8 converter

sar8 is the whole converter: both sampling switches (sar8_switch), the two arrays with their drivers, Catt and its trim (sar8_dac), the comparator (sar8_comparator), the logic (sar8_logic), a clock input buffer and the decoupling of vdd. `aursar schematics specs/sar8.tcl` writes its schematic and symbol into xschem/sar8 from build/size/sar8.tcl, with every sub-cell as an instance of its own symbol, and a wiring estimate of the logic for an instance named xadc (xschem/sar8/sar8_wiring.spice), which the benches of the top level include. The cell holds no ideal element. It has no layout yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, common mode 0.6 V |
| clk | input | sample clock, high to track and low to convert |
| trim2, trim1, trim0 | input | Catt trim code, static |
| d7 to d0 | output | offset-binary code of the last conversion, transferred on the rising edge of clk |
| done | output | high once the last bit of the current conversion is decided |
| vdd, vss | supply | 1.2 V and ground, also the references of the arrays |

## Nets

| Net | From | To |
|---|---|---|
| clkin | clock input buffer | clk of the logic |
| clks | logic | clk of both sampling switches |
| topp, topn | sampling switches, array | comparator inputs |
| clkc | logic | comparator clock |
| outp, outn | comparator | logic |
| ph6 to n0 | logic | driver inputs of the array |

The clock input buffer is a non-inverting taper of two inverters (1 and 3.07 units of the logic's unit inverter) into the 12.5 fF of the logic's clk inputs and their wiring. The logic's own clock of the switches (clks) keeps the order transfer, clear, CMOS switch, boosted gate at the rising edge of clk (doc/logic.md, Operation).

## Decoupling

vdd is also the reference of both arrays, so a change of vdd between the sampling instant and a decision moves that decision by up to 127 dV/vdd LSB. The decoupling holds that change (the droop) below droop_mv (2.4 mV) behind the package, a series inductance of 1 nH and resistance of 0.5 Ohm from the supply (package_l_nh, package_r_ohm). It is one nmos of length 1 um with its gate on vdd and its source, drain and bulk on vss, drawn as m parallel devices of 10 um in five fingers.

`aursar size` sizes it from the charge that the converter draws from vdd. The logic bench measures the largest charge of one conversion, from its falling clk to the next (conversion_charge_fc), and the largest charge of the return to tracking, from the last falling clkc of a conversion to 2 ns after the rising clk (return_charge_fc). The comparator adds its charge per comparison (comparator_charge_fc, from the 119 fJ of the extracted comparator, doc/comparator.md). The tool spreads the conversion's charge less the return over the eight decisions, adds the comparator to each, and places the decisions at the times of its loop timing model at tt, ss_hot and ff_cold. It then solves the package and the decoupling exactly between these charges over ten periods, reads vdd at every decision against vdd at the sampling instant of the same conversion, and takes the least capacitance on a grid of 5 pF whose droop, and the droop with the capacitance a tenth lower and a tenth higher, stays below droop_mv at every corner. The droop is not monotonic in the capacitance, because the package's resonance moves across the harmonics of the sample rate, so the grid is searched from below. The capacitance per area is that of the tables at the least dense corner (12.3 fF/um2).

| Quantity | Value |
|---|---|
| conversion_charge_fc, return_charge_fc, comparator_charge_fc | 7160, 2070 and 100 fC |
| charge of one decision | 736 fC |
| decoupling | 215 pF, 1746 devices of 10 um by 1 um, 17460 um2 of gate |
| droop predicted by the tool | 2.38 mV at ss_hot, the worst corner |
| core area estimate | 28081 um2, of which the decoupling takes 22698 um2 |

The core area estimate counts the arrays on a grid of units with a ring of dummy units, Catt and the trim bank, the decoupling's gate area with 30 % for its contacts, and 4 um2 for every other device. It stands until the converter is laid out.

## Benches of the top level

| Bench | Method | Figures |
|---|---|---|
| fft | a coherent 64-point FFT, input bin 31 at -1 dBFS of the full scale that the trim code gives, 50 MS/s, vdd through the package, noise added at the input | fs_msps, sndr_db, sfdr_db, enob, power_mw, droop_mv |
| fft_fast | the same at 100 MS/s, stopped after the first conversion when that one misses its rising edge of clk | fs_msps |
| tracking_top | the tracking bench on the whole converter, the logic converting every sample | error_lsb, stress_v |

### fft

The fft bench is a command (benches/fft.tcl). It splits the 64 samples into eight segments of eight. Each segment is an ngspice deck of its own (benches/fft.sp) that starts with a tracking phase and converts the sample before its first as a warm-up, then its eight samples. The segments run as parallel workers of one thread each, in folders of their own under the run's folder, and the command joins their logs (lib/aursar/fft.tcl). The input sine of each deck is phased so that every sample lies where it lies in the whole run, and the first segment's warm-up converts the last sample of the run, which a coherent record repeats.

The codes are read only at the falling edges of clk, a period after their sampling. A conversion counts as complete when done is low at its falling clk and high 20 ps before the next rising clk. fs_msps is the rate only when every conversion of every deck after the first tracking phase completed, warm-ups included, and 0 otherwise. power_mw is the energy drawn from the supply source, ahead of the package, over the periods of the 64 samples, divided by their time. droop_mv is the largest change of vdd behind the package between the falling edge of clks of a conversion and each falling clkc of the same conversion. The project row droop holds it to 2.4 mV.

A transient run has no device noise. The deck therefore adds one value per sample and side at the input, held from the rising clk before that sample through its sampling. The values are drawn by the command from a generator of its own, by the sample's index in the whole run, so that a sample has the same value in whichever segment it falls. ngspice's trrandom source draws its values from the start of each deck and cannot give one sample the same value in two decks, so it is not used here. Each value is a unit normal value times the noise of one side, sqrt(sigma_c^2/2 + kT/Cs), where sigma_c is the comparator's input-referred noise and Cs the sampled capacitance of the sizes. The signed-off comparator holds no noise source, so sigma_c is sized by the bench, as the comparator noise bench does it. A small deck of the command's own (benches/fft_noise.sp), run once for each corner before the segments, holds two copies of the comparator from the same netlist. The copy at its static integration point gives the input-referred density by .noise, the copy clocked once gives the integration time, and sigma_c is the square root of the density over twice that time. This step sits in a deck of its own rather than in every segment, because .noise and its operating point on the whole converter cost each segment two more operating points of about a thousand devices. The command checks every injected value against the value drawn for it (within 2 % and 1 uV) and, over a whole run, the rms of the differences against its target (within 25 %).

fft_fast runs one deck of the first conversion at 100 MS/s. When that conversion misses its rising edge of clk it prints fs_msps = 0 and stops. Otherwise every segment runs as in fft.

tests/fft_split.test runs the first sixteen samples at tt as two segments (bench fft_split) and as one deck of sixteen samples (bench fft_whole), side by side, and requires every code within 1 LSB of the one deck's, because a decision within microvolts of its threshold can go either way with small changes of a run. In the CI run of commit 2b1564c all sixteen codes were equal. Neither bench has a row, so `signoff run` does not run them.

The operating point of the whole converter at the start of a deck is hard to find. The boot capacitors hold no charge at DC, and the masters of the output register hold their last bit while clk is high, a loop with two solutions. Without help the operating point failed in some segments at ff_cold. Each segment therefore holds a nodeset that puts each top plate and each boot capacitor's bottom plate at its input, each boosted gate a gate drive (switch_vgs_v) above it, and every register master at 0. Every node also has 1e12 Ohm to ground (option rshunt), so that source stepping can finish. The package pin has 1 pF to ground, which gives the node between its resistance and inductance a state of its own. With 10 fF there the step control failed on that node in one segment at ff_cold.

### tracking_top

tracking_top is the tracking bench (doc/frontend.md, Benches) with sar8 in place of the switches, the array and the comparator, so the logic converts every sample and the clear and the return of the drivers come before the switches close, as they do in use. The whole converter cannot take the tracking bench's step of 5 ps, so its maximum step is 20 ps, and its stress figure holds the peaks of that step. The held sample is read 10 ps before the first rising clkc of each conversion, where the comparator first reads it. The tracking bench reads it half a nanosecond after the sampling edge, and on the whole converter at ff_cold that read gave 3.19 LSB. The first clkc rises about then at ff_cold (0.39 ns after clk on the logic bench, and the clock input buffer adds to it). The project rows tracking_top and switch_stress_top hold the bench to the limits of the tracking and switch stress rows.

## Figures

The figures below come from the fft, fft_fast and tracking_top benches of the CI run of commit 2b1564c on the schematic, with the wiring estimate of the logic (`signoff run signoff/sar8.toml`, which holds the rows of sar8 on the schematic until it has a layout).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fs_msps | 50 | 0 | 50 |
| sndr_db | 48.75 | 46.63 | 49.21 |
| sfdr_db | 57.00 | 51.68 | 54.81 |
| enob | 7.806 | 7.453 | 7.882 |
| power_mw | 0.5064 | 0.4949 | 0.5318 |
| droop_mv | 1.683 | 1.565 | 2.307 |
| fs_msps of fft_fast (100 MS/s) | 0 | 0 | 0 |
| tracking_top error_lsb | 0.134 | 0.152 | 0.152 |
| tracking_top stress_v | 1.249 | 1.247 | 1.248 |

At ss_hot 5 conversions of the run do not raise done before the next rising clk, so fs_msps reads 0 there. The logic converts in 9.1 to 9.5 ns at ss_hot when the comparator answers like the logic bench's sources, and the real comparator separates its outputs later (doc/loop.md), so a slow decision pushes a conversion past the 10 ns of half a period. A late conversion still gives a code within 1 LSB of its input (doc/logic.md), so SNDR holds at ss_hot.

With the CMOS switch of the sampling switch on through the whole of tracking, the first fft of the converter read SNDR 44.19 dB and SFDR 46.0 dB at tt, limited by the third harmonic at -46.0 dBc, and 42.06 dB at ss_hot. The CMOS switch now opens at the release of the boosted gate (doc/frontend.md, Sampling switch), and the third harmonic is no longer the largest spur at tt.

The fault switch_quarter_sndr draws both devices of the sampling switch at a quarter of their widths and runs the fft at ss_hot through `make fft-check`. In the CI run of commit 2b1564c its copy read 25.00 dB, and the clean copy 46.63 dB, so the SNDR row catches the fault on the whole converter, although a slow switch alone is only a linear filter on one tone. A run of the same fault on commit 77acf8e read SNDR 25.16 dB with SFDR 33.29 dB, so its error is spread over many bins and not held in one harmonic. That run did not look further into its cause.

### Tolerance

The figures above are taken at ngspice's default relative tolerance (reltol = 1e-3). The eight tt segment decks of the CI run of 553d68f, run again outside CI with reltol = 1e-4 and nothing else changed, gave other codes: 15 of the 64 are 1 LSB apart, in segments 1, 4, 5 and 8, all with codes between 83 and 191; every code outside that range is the same, and 7 inside it are. The moves go both ways: in segment 5 the tighter run reads codes further from mid-scale, in segment 8 closer to it. Run through the same post-processing, they give SNDR 45.69 dB and SFDR 49.17 dB, against 48.75 and 57.00 dB at the default tolerance. At tt each segment took 618 to 664 s of one core against about 295 s, 2.2 times as long. At ss_hot the bench fft_tight (`signoff sim signoff/sar8.toml fft_tight --schematic --corner ss_hot` on commit b5843c8, the same netlist) read SNDR 44.87 dB and SFDR 49.02 dB against 46.63 and 51.68 dB, with 9 of the 64 codes 1 LSB apart, between codes 58 and 239, and 4861 s of processor time for its segments against 2366 s; the sndr row's 44 dB then holds there by 0.87 dB. ff_cold was not run at the tighter tolerance. The bench fft_tight runs this reference with the command's -reltol option; no row reads it and CI does not run it. What the tolerance moves in the converter was not looked into. Until it is, the sndr row's margin on the schematic is taken as the figure at reltol = 1e-4, not the one in the table, and it stands in signoff/pending.

### Checks against hand figures

| Figure | Bench | Hand figure or second simulation |
|---|---|---|
| power at tt | 0.5064 mW | the logic bench's 7030 fC of one conversion at tt and eight comparisons of 92 fC (110 fJ at 1.2 V), 7.77 pC a conversion, give 0.466 mW at 50 MS/s. The switches, their clocks and the clock input buffer are not in the logic bench, and the bench's figure is 9 % higher. |
| droop | 1.565 to 2.307 mV | the tool's model of the package gives 2.38 mV at the chosen 215 pF, worst at ss_hot with the capacitance a tenth lower. The model draws each decision's charge at one instant, at the decision times of the loop timing model, and its worst corner is ss_hot where the bench's is ff_cold. |
| decoupling area | 1746 devices of 10 um by 1 um | 215 pF over the least 12.32 fF/um2 of the tables needs 17451 um2 of gate, 1745.1 devices |
| comparator noise in the fft | 336.5 uV at tt (noise deck) | the comparator noise bench on the schematic at tt gives 380.8 uV (doc/comparator.md), which also holds the latch; the fft's figure is 12 % lower |
| SNDR of an ideal quantizer | 49.435 dB (tests/fft.test) | the least-squares sine fit of the same codes gives the same figure; 6.02 x 8 + 1.76 - 1 = 48.9 dB for a long record |
