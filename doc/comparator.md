# sar8 comparator

The comparator is a StrongARM latch with an NMOS input pair, built from sg13_lv_nmos and sg13_lv_pmos at vdd = 1.2 V and an input common mode of 0.6 V. While clk is low the four PMOS precharge devices hold xp, xn, latp and latn at vdd, and both outputs are low. When clk rises the tail pulls the source of the pair close to vss, and the pair discharges xp and xn at a rate set by its input difference. Once xp and xn have fallen by about one NMOS threshold the latch NMOS devices conduct, latp and latn fall, and the cross-coupled pair regenerates. With inp above inn, latp falls and outp rises.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input at 0.6 V common mode |
| clk | input | high evaluates, low resets |
| outp, outn | output | decision, both low during reset |
| vdd, vss | supply | 1.2 V and ground |

## Sizes

All devices have L = 0.13 um. Widths are totals over all fingers. The tail and the input devices have four fingers of 5.5 um, the latch NMOS devices and the inverter PMOS devices two fingers, and the other devices a single finger. The schematic and the layout take every size from build/size/sar8.tcl, which `aursar size` writes.

| Device | Type | W (um) | Fingers |
|---|---|---|---|
| MTAIL | nmos | 22.0 | 4 |
| MINP, MINN | nmos | 22.0 | 4 |
| MDUM1, MDUM2 | nmos | 1.0 | 1 |
| MLNP, MLNN | nmos | 2.0 | 2 |
| MLPP, MLPN | pmos | 0.5 | 1 |
| MRLP, MRLN | pmos | 3.0 | 1 |
| MRXP, MRXN | pmos | 1.5 | 1 |
| MOPN, MONN | nmos | 1.0 | 1 |
| MOPP, MONP | pmos | 4.0 | 2 |

The input pair and the tail are sized by the tool (doc/sizing.md). The pair is the least width on a 1 um step that meets the noise target of 0.15 LSB at every corner and discharges xp and xn within the integration share of 68 ps at ss and 125 C, with the wiring of the extracted layout on xp and latp. The noise target holds at any width, so the integration share sets the pair at 22 um, for which the tool predicts 67.6 ps. The share is set below what the decision row alone needs, because slow transistors on a cold die are threshold-limited at a 0.6 V common mode and the loop must still convert in half a period there (see Cold corners). The tail is as wide as the pair. The other devices keep the widths that the decision time and the reset of the loop required on the extracted netlist. The latch NMOS devices are doubled to shorten the regeneration. The latch PMOS devices are kept small because they only load latp and latn during the common-mode fall. The output inverters are skewed towards the PMOS, because the decision edge is the rising output and a strong NMOS only adds crowbar current while latp and latn pass through mid-supply. Their NMOS of 1 um and the reset devices of latp and latn (MRLP, MRLN) of 3 um bring both outputs below vdd/2 within 114 ps of clkc falling at ss_hot, so that the logic can start the next decision early. The reset devices of xp and xn (MRXP, MRXN) are 1.5 um wide.

## Hand calculation

The hand calculation was made for the first sizes, which had a 12 um pair and tail. The tool's model of the integration phase follows it, and the two are compared below at 12 um.

### Noise of the integration phase

During integration each input device injects a drain noise current of one-sided density 4kT gamma gm into its own node, and the difference of the two drain currents carries the signal gm Vid. Both are integrated over the same window. With gm taken as constant over the window, the input-referred variance is

vn^2 = 4 k T gamma / (gm Tint)

The charge that each device removes in the window is Q = ID Tint, so gm Tint = (gm/ID) Q. That charge is the fall of xp across Cx plus the fall of latp across Clat, which leads the current through the latch NMOS into xp.

Q = Cx dVx + Clat dVlat

vn^2 = 4 k T gamma / ((gm/ID) Q)

The window ends where the common mode of latp and latn has fallen by 10 % of vdd, so dVlat = 0.12 V. At that point xp has fallen from the clock feedthrough peak (about 0.1 V above vdd) to one latch NMOS threshold (0.52 V at a source-bulk voltage of 0.6 V) and about 0.1 V of overdrive below 1.08 V, which gives dVx = 0.84 V. Only the latch and the pair are modelled. The noise of the latch devices during regeneration and the kT/C noise of the precharge are left out.

Clat is summed from the widths on latp, at 1.08 fF for every micron of gate or drain width. The gates of MLNN, MLPN, MOPP and MOPN give 5.0 um and the drains of MLNP, MLPP and MRLP give 4.0 um, so Clat = 9.0 um x 1.08 fF/um = 9.7 fF.

| Quantity | Value | Source |
|---|---|---|
| gm/ID of MINP | 10.42 1/V | comparator_op_tt.sp |
| ID of MINP | 228.0 uA | comparator_op_tt.sp |
| gm of MINP | 2.38 mS | comparator_op_tt.sp |
| gamma (sid / 4kT gm) | 0.85 | comparator_op_tt.sp |
| Cx | 9.52 fF | comparator_window.sp at tt |
| Clat | 9.7 fF | hand, gate and drain widths on latp |
| dVx | 0.84 V | hand |
| dVlat | 0.12 V | definition of the window |
| Q | 9.16 fC | hand |
| (gm/ID) Q | 9.54e-14 A s | hand |
| T | 300.15 K | |

The operating point holds xp and xn at 0.8 V, the middle of their fall, with clk high and both inputs at 0.6 V. The tail then sits at 25 mV.

**Hand-calculated input-referred noise at tt and 27 C: 0.384 mV rms, which is 0.061 LSB of 6.25 mV.**

This is about 40 % of the design target of 0.94 mV (0.15 LSB), which leaves room for the latch noise that the hand model omits.

### Integration time

The window opens with the clock edge. The tail needs about 15 ps after clk passes 50 % to pull the source of the pair from its precharged 0.56 V down to 25 mV. After that the pair removes Q at about ID.

Tint = 15 ps + Q / ID = 15 ps + 9.16 fC / 228.0 uA = 55 ps

### Regeneration and decision time at ss and 125 C

At the start of regeneration latp and latn are taken to sit near 0.62 V and xp and xn near 50 mV. There the latch NMOS has gm = 243 uS and the latch PMOS 39 uS (comparator_latch_ss.sp).

tau = Clat / (gmn + gmp) = 9.7 fF / 282 uS = 34.4 ps

A 3.1 mV input leaves (gm/ID) dVx Vid = 9.76 x 0.84 x 3.1 mV = 25 mV between xp and xn at the end of integration, where 9.76 is the gm/ID of MINP over the window at ss and 125 C (comparator_window.sp). About three quarters of it (19 mV) is taken to reach the latch. The latch must grow that to 0.6 V, which takes ln(32) = 3.45 time constants. The ss integration time is taken as 15 ps + (Q / ID) / 0.8 = 65 ps, because ID falls by about a fifth at ss and 125 C. The output inverter adds about 20 ps into 5 fF and its own 1.6 fF of drains.

t_dec = 65 ps + 3.45 x 34.4 ps + 20 ps = 204 ps

This is within the 300 ps target and the 250 ps comparator share of the 600 ps bit cycle.

### Energy

Every comparison discharges xp and xn fully, latp of the deciding side fully, latn by about 0.6 V, and charges one output. The precharge and the output inverters return this charge from vdd.

E = vdd (2 Cx vdd + Clat vdd + Clat 0.6 V + Cout vdd) = 1.2 V x (22.8 + 11.6 + 5.8 + 7.9) fC = 58 fJ

Cout is the 5 fF load and about 1.6 fF of inverter drains. The hand figure leaves out the crowbar current of the latch and the inverters while latp and latn pass slowly through mid-supply, which is taken to make up the difference to the simulated energy.

### Hand figures

| Figure | Hand value |
|---|---|
| input-referred noise at tt and 27 C | 384 uV rms (0.061 LSB) |
| integration time at tt and 27 C | 55 ps |
| regeneration time constant at ss and 125 C | 34 ps |
| decision time at 3.1 mV, ss and 125 C | 204 ps |
| energy per comparison from vdd | 58 fJ |

### Tool figures against the hand calculation

The tool evaluates the same noise formula from its tables (doc/sizing.md). The table below sets both at the 12 um pair of the hand calculation, with the other devices at their first sizes, at tt and 27 C and without wiring. The tool's integration time is Q over the current of the pair, without the 15 ps that the hand calculation gives the tail.

| Quantity | Hand | Tool |
|---|---|---|
| gm/ID of MINP | 10.42 1/V | 10.54 1/V |
| ID of MINP | 228.0 uA | 214.0 uA |
| gamma | 0.85 | 0.854 |
| Cx | 9.52 fF (simulated) | 11.88 fF |
| Clat | 9.7 fF | 10.85 fF |
| dVx | 0.84 V | 0.816 V |
| Q | 9.16 fC | 11.00 fC |
| input-referred noise | 384 uV | 349 uV |
| integration time | 55 ps | 51.4 ps |

The tool's Cx is 25 % above the simulated one. Its junctions are scaled to four fingers by the kit's area formula, but its gate and overlap capacitance per width comes from a single-finger device, and the kit's model gives a four-finger gate about a fifth less capacitance per width than a single finger. The larger Q puts the tool's noise 9 % below the hand figure. At the 22 um that the tool chooses now, with the reset and output devices of the table above, it predicts 272 uV at tt, and the comparator noise bench on the schematic gives 331 uV, a ratio of 0.82 (tests/comparator_prediction.test, run on commit 28c7e80 beside other simulations). At ss and 125 C with the extracted wiring, the tool's integration time at 12 um is 81.6 ps, and with about 175 ps of regeneration and 20 ps for the inverter it adds up to 277 ps, against 272 ps measured on the extracted 12 um comparator.

## Simulation

The schematic figures of this section were made with the first sizes (a 12 um pair and tail) and were not run again at the later sizes. The decks that hold the whole comparator instantiate the subckt sar8_comparator. The sign-off bench benches/comparator_delay.sp is run by signoff, which supplies the models, the temperature and either the schematic netlist or the extracted one. The sizing decks in benches/sizing include the netlist that xschem writes (build/netlist/sar8_comparator.spice), so they hold no sizes of their own. comparator_op_tt.sp and comparator_latch_ss.sp are partial circuits with their own few devices and do not include the cell. They hold the first sizes (a 12 um pair), with which their figures below were made.

A sizing deck runs with one thread from its own folder under build/sizing, beside a copy of the kit's .spiceinit. comparator_window.sp takes its corner from a file corner.spice in that folder, which holds the .lib line of the corner and its .temp. The other sizing decks name their corner themselves, so they need no corner.spice. For example, comparator_window.sp at ss and 125 C is run as follows:

```
make build/netlist/sar8_comparator.spice
mkdir -p build/sizing/window_ss && cd build/sizing/window_ss
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
printf '.lib cornerMOSlv.lib mos_ss\n.temp 125\n' > corner.spice
PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/comparator_window.sp
```

The figures below were made in that way, from the folders window_tt, window_ss, window_ff, reset_ss, latch_ss and op_tt.

### Decision time and energy

comparator_delay.sp applies +3.1 mV (0.5 LSB) for one cycle and -3.1 mV for the next, at a common mode of vdd/2, with 1 ns of evaluation and 1 ns of reset, clk edges of 20 ps and 5 fF on each output. The decision time runs from clk at 50 % to the rising output at vdd/2, and each output must rise within its own evaluation phase, so a wrong decision fails the measure and voids the run. The bench prints the slower of the two signs as decision_ps. The energy (energy_fj) is the vdd energy over the first full cycle of evaluation and reset. The row comparator_decision of the sign-off configuration limits decision_ps to 300 ps at every corner on the extracted netlist.

The figures below were made on the schematic netlist by `signoff sim signoff/sar8.toml comparator_delay --schematic --corner tt,ss_hot,ff_cold -j 1`. The decision times of both signs are echoed in each run's log.

| Figure | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| decision time, +3.1 mV (ps) | 169.6 | 198.9 | 136.0 |
| decision time, -3.1 mV (ps) | 168.0 | 196.8 | 134.6 |
| decision_ps (ps) | 169.6 | 198.9 | 136.0 |
| energy_fj (fJ) | 84.7 | 86.6 | 86.6 |

The schematic meets the 300 ps limit at every corner, with about 100 ps to spare at ss and 125 C for the wiring of the layout.

The energy per comparison of the first sizes is about 86 fJ on the schematic, above the energy budget of 60 fJ per comparison. After extraction gives the energy of the present sizes.

### Integration window and regeneration

comparator_window.sp applies the stimulus of comparator_delay.sp at 1.2 V to the schematic netlist and reads the model quantities of MINP through @-probes, which the extracted netlist does not support because its devices are renumbered. The clock load is the charge that clk delivers on its rising edge divided by vdd, and its energy is the charge times vdd that a clock buffer would draw. The integration time runs from clk at 50 % until the common mode of latp and latn has fallen to 1.08 V. Over that window the deck integrates gm, ID and the drain noise density sid of MINP as read from the model. The average gm is the integral of gm over the window length. Cx is the drain current of MINP divided by the slope of xp where xp passes 1.0 V, before the latch conducts. The regeneration time constant is the time that latn - latp takes to grow from 20 mV to 200 mV, divided by ln(10). The last row applies the noise formula above with the model's own sid and the integral of gm, sqrt(integral of sid) / (integral of gm), so it rests only on simulated inputs.

| Figure | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| clock load (fF) | 27.7 | 26.4 | 29.2 |
| clock energy (fJ) | 39.9 | 38.0 | 42.1 |
| integration time (ps) | 56.2 | 62.9 | 47.4 |
| average gm of MINP (mS) | 1.85 | 1.53 | 2.21 |
| gm/ID of MINP | 10.61 | 9.76 | 10.72 |
| Cx (fF) | 9.52 | 9.62 | 9.48 |
| regeneration time constant (ps) | 42.2 | 51.5 | 34.6 |
| pair noise over the window (uV rms) | 368 | 448 | 316 |

### Operating points and reset

comparator_op_tt.sp gives the integration bias at tt and 27 C (ID = 228.0 uA, gm = 2.38 mS, gm/ID = 10.42, gamma = 0.85, tail at 25 mV). comparator_latch_ss.sp gives the latch at its balance point at ss and 125 C (gmn = 243 uS, gmp = 39 uS, ID of the latch NMOS 22.6 uA).

comparator_reset_ss.sp runs four cycles of 600 ps at ss and 125 C with about 190 ps of reset and an input of 3.1 mV whose sign alternates every cycle. With reset devices of 1.0 um on latp and latn, latp was still about 20 mV below latn when clk rose again, and the comparator repeated its previous decision in the second and fourth cycles, which is why MRLP and MRLN are 1.5 um wide. With 1.5 um all four decisions are correct, at 198.9, 199.3, 199.2 and 199.2 ps. After clk falls, xp reaches 95 % of vdd in 155 ps, latp in 103 ps, and outp falls below 5 % of vdd in 163 ps, all within the reset phase.

### Comparison with the hand figures

The pair noise over the window (368 uV at tt) is the pair-only figure of the hand model and lies within 5 % of the hand value of 384 uV, and the simulated integration time at tt (56.2 ps) is within 3 % of the hand value of 55 ps. The pair noise is not the comparator noise. The comparator noise bench gives the full figure, which also contains the latch.

`signoff sim signoff/sar8.toml comparator_noise --schematic --corner tt` gives 380.8 uV rms (0.061 LSB) on the schematic at tt and 27 C, with an offset of -0.001 mV. The hand figure of 384 uV is 1.01 times that value. Within the accuracy of the bench, the latch noise that the hand model omits is therefore small at tt. The bench figure rests on 40 decisions at each of seven inputs, so an agreement closer than about 10 % is partly chance.

The simulated regeneration time constant is longer than the hand value because the window from 20 mV to 200 mV still contains part of the common-mode fall, where latp and latn are above the balance point of the hand model and the latch PMOS is not yet fully on. The hand decision time (204 ps) is close to the 198.9 ps of comparator_delay at ss and 125 C, although its time constant is 17 ps shorter than the simulated one. The simulated energy of the schematic is about 50 % above the hand figure because of the slow common-mode passage. The clock energy is drawn by the clock driver and is not part of it.

## After extraction

The sign-off configuration extracts the comparator with parasitics = "rc", so Magic extracts the resistance of the wiring as well as its capacitance. Magic's resistance extraction ran on this cell and wrote a resistor network for all 12 nets, so signoff/pending needs no 'tool:' row for it.

The rc figures below come from `signoff run signoff/sar8.toml` on commit 28c7e80, which passed drc, lvs and pex of sar8_comparator (497.42 um2) and ran comparator_delay and comparator_noise on the extracted netlist. That netlist holds 198 resistors and 206 capacitors. The c columns come from `signoff sim` of comparator_delay on the same layout with the capacitance-only extraction, in a copy of the configuration with parasitics = "c". The noise bench was run on the rc netlist alone. The decision times of both signs are echoed in each run's log.

| Figure | tt, c | tt, rc | ss_hot, c | ss_hot, rc | ff_cold, c | ff_cold, rc |
|---|---|---|---|---|---|---|
| decision_ps, +3.1 mV (ps) | 186.6 | 206.9 | 224.0 | 242.0 | 147.4 | 167.6 |
| decision_ps, -3.1 mV (ps) | 184.5 | 203.0 | 221.2 | 238.1 | 145.9 | 164.0 |
| energy_fj (fJ) | 168.9 | 164.6 | 177.1 | 171.3 | 170.2 | 166.6 |
| noise_uv (uV rms) | | 279.0 | | 360.0 | | 228.7 |
| noise_lsb (LSB rms) | | 0.045 | | 0.058 | | 0.037 |
| offset_mv (mV) | | 0.16 | | 0.13 | | 0.20 |

The rc netlist keeps the capacitors of the capacitance-only extraction and splits each of them into four equal parts on pieces of its two nets, so the wiring capacitance is the same in both netlists (42.0 fF in all). The wiring capacitance of a net is the sum of the capacitors with a terminal on any piece of that net, so a capacitor between two of the nets below counts on both. Summed in this way, the rc netlist and the capacitance-only extraction agree within 0.01 fF on every net.

| Net | xp | xn | latp | latn | tail | outp | outn |
|---|---|---|---|---|---|---|---|
| wiring capacitance (fF) | 6.96 | 6.94 | 7.46 | 7.44 | 11.46 | 2.99 | 2.99 |

The extracted comparator meets the decision row of 300 ps with 58 ps to spare at ss_hot and the noise row of 0.3 LSB at every corner. The wiring on xp and latp is the one that the specification gives the tool (7.0 and 7.5 fF). The remaining difference of about 4 ps between the two signs is left by the input row. Its outer fingers put the xp drains next to the dummies, so xp sees more coupling to vss than xn, which the routing cannot mirror away.

The energy per comparison is 164 to 171 fJ on the extracted netlist at the three corners and at most 205 fJ at ff and 125 C, above the energy budget of 60 fJ per comparison. At 100 MS/s, eight comparisons of 205 fJ draw 164 uW, so the power row of the converter (1.5 mW) is not at risk.

### Wiring resistance

Against the capacitance-only netlist, the rc netlist decides 17 to 20 ps later at the three corners and draws 3.6 to 5.8 fJ less per comparison. The table below gives the series resistance of the wiring on the nets of the decision path. Each value was computed from the resistors of the rc netlist, with the device terminals at each end joined and the nodal equations of the net's resistors solved between the two ends, by a script outside the project that was not kept. The same script gave the table of the 13 um layout within 0.5 ohm.

| Net | From | To | Resistance (ohm) |
|---|---|---|---|
| xp | drains of MINP | sources of MLNP | 33 |
| xp | drains of MINP | drain of MRXP | 45 |
| latp | drains of MLNP | gates of MOPP and MOPN | 45 |
| latp | drains of MLNP | gates of MLNN and MLPN | 64 |
| outp | port | drains of MOPP | 23 |
| outp | port | drain of MOPN | 31 |
| clk | port | gates of MTAIL | 15 |
| clk | port | gates of MRXP, MRXN, MRLP and MRLN | 44 |
| tail | drains of MTAIL | sources of MINP and MINN | 19 |
| vss | port | sources of MTAIL | 12 |

With the capacitance of their nets (about 20 fF on xp and latp, which is Cx or Clat of the tool plus the wiring), these resistances give time constants of about 1 ps at most, so the netlist does not show the extra delay as wiring RC on xp, latp, outp or clk. The whole tail current passes the 31 ohm between the sources of the pair and the vss port (the last two rows), but no run has separated the share of the delay that this or any other resistance causes.

Note that the two netlists also differ in one device. The capacitance-only extraction gives the source of one of the dummies (MDUM1, MDUM2) the area and perimeter of the whole tail diffusion (10.96 um2 and 139.6 um, as Magic records them for the net), on top of the junctions that the other devices on tail carry. The rc extraction gives that source no junction, so the rc netlist has less junction capacitance on tail. The difference between the c and rc columns is therefore not the resistance alone.

### Cold corners

The decision row is held at ss and 125 C, but the input pair at a 0.6 V common mode works close to its threshold, which rises when the die is cold, so ss cold is the slower corner. The project row comparator_decision_cold holds the same 300 ps at -40 and 27 C for each process corner of the specification. The rc figures below come from `signoff sim signoff/sar8.toml comparator_delay --corner ss_hot,tt,ff_cold --at temp=-40,27,125` on commit 28c7e80, and the c figures from the same command on the capacitance-only copy of the configuration. The schematic, without wiring, gives 260 ps at ss and -40 C and 213 ps at ss and 27 C.

| Corner | -40 C, c | -40 C, rc | 27 C, c | 27 C, rc |
|---|---|---|---|---|
| tt | 222.1 ps | 246.6 ps | 186.6 ps | 206.9 ps |
| ss (with the wcs parasitics of ss_hot) | 351.1 ps | 381.8 ps | 284.1 ps | 308.8 ps |
| ff (with the bcs parasitics of ff_cold) | 147.4 ps | 167.6 ps | 129.0 ps | 146.2 ps |

The rc netlist is 17 to 31 ps slower here, most at ss and -40 C. The row misses at ss at both temperatures and stands in signoff/pending, and tt at -40 C meets it with 53 ps to spare. The tool's model finds the same trend. Its integration time with the extracted wiring capacitance (the model has no wiring resistance) is 243 ps at ss and -40 C against 68 ps at ss and 125 C. The 22 um pair was chosen for the conversion at ss and -40 C: with it the loop bench ends every conversion at 50 MS/s within 9.23 ns there (doc/loop.md). The decision row itself would need less wiring on xp, latp and tail, whose schematic without wiring already meets it at ss and -40 C.

## Outputs near balance

During evaluation latp and latn fall together until the latch has grown their difference. For a small input they are still close to each other when both have fallen below the switching threshold of the output inverters, which are skewed towards the PMOS, so both outputs rise. The cross-coupled PMOS devices then pull the losing node back to vdd and the losing output falls. Near balance the regeneration is slow, so the loser can stay above vdd/2 for several hundred picoseconds. Both outputs pass vdd/2 for every input inside a window around the balance point, so neither output alone is a decision there.

### Bench

benches/comparator_outputs.sp measures this window and the timing of both outputs, with 5 fF on each output. It first finds the balance point, the differential input at which the decision changes sign. Two short runs at plus and minus 0.5 mV read latn - latp 190 ps after the clock edge, where it is still linear in the input, and a secant through them gives an estimate. Regula falsi then refines it on latn - latp late in the regeneration, at the time when a run 10 uV below the estimate reaches 50 mV, until that difference is below 1 % of its first value.

Every clocked run starts from the operating point with clk low, so each decision follows a complete reset, as the first decision of a conversion does. clk rises at 50 ps with a 20 ps edge and falls about 50 ps after the outputs first differ by 0.8 vdd, as clkc does once the logic has taken a decision. A run ends when both outputs are below 0.1 vdd again, or at 4 ns. The inputs are 0.002, 0.01, 0.05, 0.2, 0.5, 2, 8 and 32 LSB beyond the balance point on each side (1 LSB = 6.25 mV). Each edge of the window is then searched by regula falsi on the loser's peak, which is close to linear in the log of the input near an edge, until the last input that passes both outputs and the first that does not lie within 40 uV of each other. The edge is placed where the loser's peak reaches vdd/2 on a straight line between these two runs.

benches/comparator_outputs.tcl reads the run log through lib/aursar/outputs.tcl and prints the figures below. It prints none and exits non-zero when a run did not separate its outputs, a run was decided against the sign of its input, an edge is bracketed to more than 0.05 mV, an input that passes both outputs lies beyond one that does not, or the search of the balance point stopped above 1 % of its first value. tests/outputs.test holds these cases.

| Figure | Meaning |
|---|---|
| offset_mv | balance point |
| window_low_mv, window_high_mv | edges of the window, relative to the balance point |
| window_mv, window_lsb | width of the window |
| window_resolution_mv | widest bracket of an edge |
| lag_ps | largest delay from the winner's vdd/2 crossing to the loser's, over every run inside the window |
| loser_high_ps | longest time that the loser stays above vdd/2 |
| decision_pos_ps, decision_neg_ps | decision time (clk at 50 % to the winner at vdd/2) at 0.5 LSB beyond the balance point on each side |
| reset_ps | longest time from clk falling through vdd/2 until both outputs are below vdd/2 |
| decision_S_L_ps | decision time at L LSB beyond the balance point on side S (plus or minus), with p for the decimal point (0p002 for 0.002) |
| lag_S_L_ps, loser_high_S_L_ps | lag of the loser and its time above vdd/2 at that input, where both outputs pass vdd/2 |
| swing_S_L_ps | time from clk at 50 % until the outputs first differ by 0.8 vdd |

### Window

The figures below were made on commit 28c7e80 by the commands

```
signoff sim signoff/sar8.toml comparator_outputs --schematic --corner ss_hot
signoff sim signoff/sar8.toml comparator_outputs --corner tt,ss_hot,ff_cold -j 3
```

on the schematic and on the netlist extracted with wiring resistance. Each run took one core, and the three extracted corners took 50 s together.

| Figure | schematic, ss_hot | extracted, tt | extracted, ss_hot | extracted, ff_cold |
|---|---|---|---|---|
| offset_mv (mV) | 0 | 0.167 | 0.134 | 0.215 |
| window_low_mv (mV) | -1.234 | -1.712 | -2.302 | -1.910 |
| window_high_mv (mV) | 1.234 | 1.717 | 2.307 | 1.919 |
| window_mv (mV) | 2.467 | 3.429 | 4.609 | 3.829 |
| window_lsb (LSB) | 0.395 | 0.549 | 0.737 | 0.613 |
| window_resolution_mv (mV) | 0.021 | 0.036 | 0.036 | 0.036 |
| lag_ps (ps) | 111.5 | 117.9 | 151.8 | 86.7 |
| loser_high_ps (ps) | 612.2 | 719.6 | 909.2 | 550.8 |
| decision_pos_ps (ps) | 176.1 | 205.4 | 240.7 | 166.2 |
| decision_neg_ps (ps) | 176.1 | 205.4 | 240.7 | 166.2 |
| reset_ps (ps) | 101.3 | 88.8 | 113.7 | 69.4 |

At ss_hot the window of the extracted netlist is 1.9 times as wide as that of the schematic. At every corner it is symmetric about the balance point within 0.01 mV. The output inverters are skewed further towards the PMOS than in the earlier sizes, which took 40 to 50 ps off the decision and widened the window from 0.58 LSB at ss_hot. The largest lag is found next to an edge, where the loser reaches vdd/2 only at its peak. There its time above vdd/2 shrinks towards zero, so an input just inside an edge gives a runt on the loser (3.2 ps at -2.302 mV at ss_hot in the run log). The decision times at 0.5 LSB agree within 1.4 ps with the decision_ps of comparator_delay on the same netlist (see After extraction), which applies 3.1 mV without regard to the offset.

### Timing against the input

The table gives the positive side of the extracted netlist. The negative side agrees within 0.5 ps in every decision. A lag and a time above vdd/2 are given only where both outputs pass vdd/2.

| Input (LSB) | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.002 | decision (ps) | 243.1 | 277.6 | 192.8 |
| | lag of the loser (ps) | 0.4 | 0.4 | 0.3 |
| | loser above vdd/2 (ps) | 719.1 | 908.5 | 550.5 |
| | swing to 0.8 vdd (ps) | 1000.5 | 1233.9 | 772.8 |
| 0.01 | decision (ps) | 242.1 | 276.7 | 192.1 |
| | lag of the loser (ps) | 2.4 | 2.2 | 1.6 |
| | loser above vdd/2 (ps) | 552.7 | 706.2 | 425.7 |
| | swing to 0.8 vdd (ps) | 835.1 | 1032.6 | 648.7 |
| 0.05 | decision (ps) | 237.5 | 272.5 | 188.9 |
| | lag of the loser (ps) | 12.7 | 11.2 | 8.6 |
| | loser above vdd/2 (ps) | 381.5 | 499.7 | 297.7 |
| | swing to 0.8 vdd (ps) | 670.0 | 831.2 | 524.8 |
| 0.2 | decision (ps) | 223.7 | 259.4 | 179.3 |
| | lag of the loser (ps) | 59.4 | 48.5 | 38.8 |
| | loser above vdd/2 (ps) | 165.3 | 277.5 | 145.8 |
| | swing to 0.8 vdd (ps) | 509.6 | 646.0 | 406.3 |
| 0.5 | decision (ps) | 205.4 | 240.7 | 166.2 |
| | swing to 0.8 vdd (ps) | 358.5 | 483.1 | 296.3 |
| 2 | decision (ps) | 166.9 | 197.3 | 137.5 |
| | swing to 0.8 vdd (ps) | 188.5 | 228.0 | 154.9 |
| 8 | decision (ps) | 131.6 | 153.8 | 109.9 |
| | swing to 0.8 vdd (ps) | 144.5 | 170.2 | 120.2 |
| 32 | decision (ps) | 100.1 | 119.7 | 84.3 |
| | swing to 0.8 vdd (ps) | 111.4 | 133.9 | 93.3 |

Inside the window both outputs rise together with the common mode of latp and latn, so the decision time falls by only 7 % from 0.002 to 0.2 LSB, and the regeneration shows in the loser's time above vdd/2 and in the swing. Near balance each factor of 5 in the input takes about 200 ps off the swing at ss_hot. Outside the window the loser still rises part of the way (to 0.46 V at 0.5 LSB at ss_hot, in the run log), so at 0.5 LSB at ss_hot the outputs differ by 0.8 vdd 242 ps after the winner has passed vdd/2, not when it passes. The reset of the outputs takes at most 89, 114 and 69 ps at tt, ss_hot and ff_cold. The bench does not cover a decision that follows a short reset.
