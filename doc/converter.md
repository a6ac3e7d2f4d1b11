# sar8 converter

sar8 is the whole converter: both sampling switches (sar8_switch), the two arrays with their drivers, Catt and its trim (sar8_dac), the comparator (sar8_comparator), the logic (sar8_logic), a clock input buffer and the decoupling of vdd. `aursar schematics specs/sar8.tcl` writes its schematic and symbol into xschem/sar8 from build/size/sar8.tcl, with every sub-cell as an instance of its own symbol, and a wiring estimate of the logic for an instance named xadc (xschem/sar8/sar8_wiring.spice), which the benches of the top level include. The cell holds no ideal element. It has no layout yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, common mode 0.6 V |
| clk | input | sample clock at a 50 % duty cycle, high to track and low to convert; at 50 MS/s a conversion needs most of the low half of the period |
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

`aursar size` sizes it from the charge that the converter draws from vdd. The logic bench measures the largest charge of one conversion, from its falling clk to the next (conversion_charge_fc), and the largest charge of the return to tracking, from the last falling clkc of a conversion to 2 ns after the rising clk (return_charge_fc). The comparator adds its charge per comparison (comparator_charge_fc, from the 205 fJ of the extracted comparator at ff and 125 C, doc/comparator.md). The tool spreads the conversion's charge less the return over the eight decisions and adds the comparator to each. It draws that charge as one current from the sampling instant to the last decision of its loop timing model at tt, ss_hot and ff_cold, because a conversion of a few nanoseconds draws it faster than the package responds, and the return's charge at the return to tracking. It then solves the package and the decoupling exactly over ten periods, reads vdd at every decision against vdd at the sampling instant of the same conversion, and takes the least capacitance on a grid of 5 pF whose droop, and the droop with the capacitance a tenth lower and a tenth higher, stays below droop_mv at every corner. The droop is not monotonic in the capacitance, because the package's resonance moves across the harmonics of the sample rate, so the grid is searched from below. The capacitance per area is that of the tables at the least dense corner (12.3 fF/um2).

droop_mv is 1.8 mV, below the 2.4 mV of the droop row, because the fft bench reads more droop than the model at ff_cold, where the conversion draws its charge fastest. The bench's droop is largest at the second decision, 1.3 ns after the sampling instant at ff_cold. By then the converter has drawn about 1.85 pC from vdd, of which 0.8 pC before the first decision (the logic 626 fC, the switches 117 fC, the comparator 41 fC and the drivers 15 fC, in segment 1 at ff_cold with the supply of each block through a source of its own, on commit 28c7e80 with 320 pF). On that converter the bench read 2.91 mV at 320 pF, 2.80 at 370, 2.62 at 440, 2.41 at 515 and 2.21 mV at 600 pF, with the decoupling edited in the netlist of segment decks at ff_cold, where the model gives 2.61 mV at 320 pF and 1.68 at 600.

| Quantity | Value |
|---|---|
| conversion_charge_fc, return_charge_fc, comparator_charge_fc | 7080, 1650 and 171 fC |
| charge of one decision | 850 fC |
| decoupling | 570 pF, 4627 devices of 10 um by 1 um, 46270 um2 of gate |
| droop predicted by the tool | 1.79 mV at ff_cold, the worst corner |
| core area estimate | 65422 um2, of which the decoupling takes 60151 um2 |

The core area estimate counts the arrays on a grid of units with a ring of dummy units, Catt and the trim bank, the decoupling's gate area with 30 % for its contacts, and 4 um2 for every other device. It stands until the converter is laid out, and it lies over the 40000 um2 of the stretch row.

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

Each segment runs with a largest step of 20 ps. With 100 ps the step control failed in a tracking phase of segment 1 at ff_cold on the converter with 320 pF of decoupling, and in that segment 20 ps at the default tolerance gave the same codes as 100 ps at reltol = 1e-4.

The operating point of the whole converter at the start of a deck is hard to find. The boot capacitors hold no charge at DC, and the masters of the output register hold their last bit while clk is high, a loop with two solutions. Without help the operating point failed in some segments at ff_cold. Each segment therefore holds a nodeset that puts each top plate and each boot capacitor's bottom plate at its input, each boosted gate a gate drive (switch_vgs_v) above it, and every register master at 0. Every node also has 1e12 Ohm to ground (option rshunt), so that source stepping can finish. The package pin has 1 pF to ground, which gives the node between its resistance and inductance a state of its own. With 10 fF there the step control failed on that node in one segment at ff_cold.

### tracking_top

tracking_top is the tracking bench (doc/frontend.md, Benches) with sar8 in place of the switches, the array and the comparator, so the logic converts every sample and the clear and the return of the drivers come before the switches close, as they do in use. The whole converter cannot take the tracking bench's step of 5 ps, so its maximum step is 20 ps, and its stress figure holds the peaks of that step. The held sample is read 10 ps before the first rising clkc of each conversion, where the comparator first reads it. The tracking bench reads it half a nanosecond after the sampling edge, and on the whole converter at ff_cold that read gave 3.19 LSB. The first clkc rises about then at ff_cold (0.32 to 0.33 ns after clk on the logic bench, and the clock input buffer adds to it). The project rows tracking_top and switch_stress_top hold the bench to the limits of the tracking and switch stress rows.

## Figures

The figures below come from the fft, fft_fast and tracking_top benches of `signoff run signoff/sar8.toml` on commit ff13cfb, on the schematic with the wiring estimate of the logic (the configuration holds the rows of sar8 on the schematic until it has a layout). That run was made with `-j 24` outside CI.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fs_msps | 50 | 50 | 50 |
| sndr_db | 47.37 | 45.43 | 48.19 |
| sfdr_db | 54.02 | 48.09 | 53.51 |
| enob | 7.577 | 7.254 | 7.713 |
| power_mw | 0.5370 | 0.5154 | 0.5823 |
| droop_mv | 1.889 | 1.346 | 2.277 |
| fs_msps of fft_fast (100 MS/s) | 0 | 0 | 0 |
| tracking_top error_lsb | 0.125 | 0.144 | 0.126 |
| tracking_top stress_v | 1.249 | 1.247 | 1.248 |

Every conversion of the three runs raises done before the next rising clk. droop_mv at ff_cold reads 2.277 mV against the 2.4 mV of the row, a margin of 5 %; the decoupling of 570 pF is sized for the tool's 1.8 mV (doc/sizing.md).

With the CMOS switch of the sampling switch on through the whole of tracking, the first fft of the converter read SNDR 44.19 dB and SFDR 46.0 dB at tt, limited by the third harmonic at -46.0 dBc, and 42.06 dB at ss_hot. The CMOS switch now opens at the release of the boosted gate (doc/frontend.md, Sampling switch), and the third harmonic is no longer the largest spur at tt.

The fault switch_quarter_sndr draws both devices of the sampling switch at a quarter of their widths and runs the fft at ss_hot through `make fft-check`. In the run of commit ff13cfb named under Figures its copy read 25.37 dB with SFDR 33.38 dB, and the clean copy 45.43 dB, so the SNDR row catches the fault on the whole converter, although a slow switch alone is only a linear filter on one tone. A run of the same fault on commit 77acf8e read SNDR 25.16 dB with SFDR 33.29 dB, so its error is spread over many bins and not held in one harmonic. That run did not look further into its cause.

### After extraction of the comparator

The fft at ss_hot was run once outside CI with the comparator extracted with wiring resistance in place of its schematic (the netlist that signoff extracts, on commit ff13cfb, the rest of the converter on the schematic): fs_msps 50, SNDR 47.05 dB, SFDR 51.73 dB, ENOB 7.524, power 0.527 mW and droop 1.23 mV, with 314.5 uV of comparator noise from its noise deck. The extracted comparator therefore keeps every conversion at ss_hot within half a period, and SNDR meets the sndr row there with 3.05 dB to spare. The run's SNDR is 1.6 dB above the schematic's; the two differ in the comparator's noise (314.5 against 340.0 uV) and in its timing, and the difference was not looked into further.

### Cold start of the fft bench

The fft bench was also run outside CI at ss and -40 C and at ss and 27 C on commit ff13cfb, on the schematic (`signoff sim signoff/sar8.toml fft --schematic --corner ss_hot --at temp=-40,27`). At 27 C every conversion completed: fs_msps 50, SNDR 47.14 dB, SFDR 53.22 dB. At -40 C all 64 conversions of the record completed and SNDR read 46.59 dB, SFDR 51.61 dB, but the warm-up conversions of 2 of the 8 segments missed their edge, so fs_msps read 0. The nodeset of the deck (see fft above) is only a start for the operating point, and in a segment that was read at -40 C the operating point left the bootstrap of the sampling switches off, with the top plates at 0.667 and 0.297 V (a common mode of 0.48 V), so the warm-up's sampling starts far from its input. In continuous operation every sample follows a tracking phase with charged boot capacitors, as the 64 conversions of the record do. The bench still counts a warm-up against the rate, and that is not changed: the miss stands in signoff/pending (plan:bench:fft_cold_start) until the warm-up starts from a charged sampler. The project rows loop_cold and loop_complete_cold hold the loop at -40 and 27 C (doc/loop.md); no row holds the fft there.

### Tolerance

The figures above are taken at ngspice's default relative tolerance (reltol = 1e-3) with a largest step of 20 ps. The bench fft_tight runs the same decks at reltol = 1e-4 with the command's -reltol option (`signoff sim signoff/sar8.toml fft_tight --schematic --corner ss_hot` and `--corner tt,ff_cold -j 2`, on the netlists of commit ff13cfb, outside CI). Against the run under Figures:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| codes 1 LSB apart, of 64 | 1 | 0 | 3 |
| sndr_db at reltol = 1e-4 | 47.54 | 45.43 | 47.97 |
| sfdr_db at reltol = 1e-4 | 54.85 | 48.09 | 55.46 |
| power_mw at reltol = 1e-4 | 0.5361 | 0.515 | 0.5811 |
| droop_mv at reltol = 1e-4 | 1.897 | 1.351 | 2.28 |
| processor time of the segments, reltol = 1e-4 against 1e-3 | 3327 s against 1708 s | 2546 s against 1720 s | 3371 s against 1747 s |

At ss_hot, where the sndr row is closest, the codes are equal and every figure is the same. At tt one code (sample 48) and at ff_cold three codes (samples 55, 60 and 62) are 1 LSB apart, which moves SNDR by +0.17 and -0.22 dB. By the rule of the plan (codes equal) the default setting has therefore converged at ss_hot and not at tt and ff_cold; the sndr row holds at both settings at every corner. The run at reltol = 1e-4 was not itself compared with 1e-5. fft_tight takes 1.5 to 1.9 times the processor time of the fft, no row reads it, and CI does not run it; the miss stands in signoff/pending (plan:bench:fft_tolerance).

### Checks against hand figures

| Figure | Bench | Hand figure or second simulation |
|---|---|---|
| power at tt | 0.5370 mW | the logic bench's 7051 fC of one conversion at tt (run of ff13cfb) and eight comparisons of 137 fC (164.6 fJ at 1.2 V, the extracted comparator at tt, doc/comparator.md), 8.15 pC a conversion, give 0.489 mW at 50 MS/s. The switches, their clocks and the clock input buffer are not in the logic bench, and the bench's figure is 10 % higher. |
| droop | 1.346 to 2.277 mV | the tool's model of the package gives 1.79 mV at the chosen 570 pF, worst at ff_cold, as the bench's is. The model draws the conversion's charge as one current from the sampling instant to the last decision; the bench's figure at ff_cold is 1.27 times the tool's. |
| decoupling area | 4627 devices of 10 um by 1 um | 570 pF over the least 12.32 fF/um2 of the tables needs 46266 um2 of gate, 4626.6 devices |
| comparator noise in the fft | 263.5 uV at tt (noise deck) | the comparator noise bench on the schematic at tt gives 331 uV for the 22 um pair (tests/comparator_prediction.test on commit 28c7e80), which also holds the latch; the fft's figure is 20 % lower |
| SNDR of an ideal quantizer | 49.435 dB (tests/fft.test) | the least-squares sine fit of the same codes gives the same figure; 6.02 x 8 + 1.76 - 1 = 48.9 dB for a long record |
