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

All devices have L = 0.13 um. Widths are totals over all fingers, so every finger is 1 um wide except the single 0.5 um and 1.5 um fingers.

| Device | Type | W (um) | Fingers |
|---|---|---|---|
| MTAIL | nmos | 8.0 | 8 |
| MINP, MINN | nmos | 8.0 | 8 |
| MDUM1, MDUM2 | nmos | 1.0 | 1 |
| MLNP, MLNN | nmos | 1.0 | 1 |
| MLPP, MLPN | pmos | 0.5 | 1 |
| MRLP, MRLN | pmos | 1.0 | 1 |
| MRXP, MRXN | pmos | 1.0 | 1 |
| MOPN, MONN | nmos | 0.5 | 1 |
| MOPP, MONP | pmos | 1.5 | 1 |

The decision time at ss and 125 C sets the pair and the tail, not the noise. With the other sizes provisional, a pair of 4 um was about 90 ps slower at ss and 125 C than a pair of 8 um. The latch PMOS devices are kept small because they only load latp and latn during the common-mode fall. The output inverters are skewed towards the PMOS, because the decision edge is the rising output and a strong NMOS only adds crowbar current while latp and latn pass through mid-supply. The reset devices are 1 um wide so that a reset of about 190 ps restores every node at ss and 125 C. With 0.75 um the comparator repeated its previous decision at that reset length.

## Hand calculation

### Noise of the integration phase

During integration each input device injects a drain noise current of one-sided density 4kT gamma gm into its own node, and the difference of the two drain currents carries the signal gm Vid. Both are integrated over the same window. With gm taken as constant over the window, the input-referred variance is

vn^2 = 4 k T gamma / (gm Tint)

The charge that each device removes in the window is Q = ID Tint, so gm Tint = (gm/ID) Q. That charge is the fall of xp across Cx plus the fall of latp across Clat, which leads the current through the latch NMOS into xp.

Q = Cx dVx + Clat dVlat

vn^2 = 4 k T gamma / ((gm/ID) Q)

The window ends where the common mode of latp and latn has fallen by 10 % of vdd, so dVlat = 0.12 V. At that point xp has fallen from the clock feedthrough peak (about 0.1 V above vdd) to one latch NMOS threshold (0.52 V at a source-bulk voltage of 0.6 V) and about 0.1 V of overdrive below 1.08 V, which gives dVx = 0.84 V. Only the latch and the pair are modelled. The noise of the latch devices during regeneration and the kT/C noise of the precharge are left out.

| Quantity | Value | Source |
|---|---|---|
| gm/ID of MINP | 10.85 1/V | comparator_op_tt.sp |
| ID of MINP | 124.7 uA | comparator_op_tt.sp |
| gm of MINP | 1.35 mS | comparator_op_tt.sp |
| gamma (sid / 4kT gm) | 0.84 | comparator_op_tt.sp |
| Cx | 6.34 fF | comparator_window.sp at tt |
| Clat | 6.5 fF | hand, gate and drain widths on latp |
| dVx | 0.84 V | hand |
| dVlat | 0.12 V | definition of the window |
| Q | 6.11 fC | hand |
| (gm/ID) Q | 6.63e-14 A s | hand |
| T | 300.15 K | |

The operating point holds xp and xn at 0.8 V, the middle of their fall, with clk high and both inputs at 0.6 V. The tail then sits at 22 mV.

**Hand-calculated input-referred noise at tt and 27 C: 0.459 mV rms, which is 0.073 LSB of 6.25 mV.**

This is half of the design target of 0.94 mV (0.15 LSB), so the omitted latch noise may add as much again before the target is reached.

### Integration time

The window opens with the clock edge. The tail needs about 15 ps after clk passes 50 % to pull the source of the pair from its precharged 0.56 V down to 22 mV. After that the pair removes Q at about ID.

Tint = 15 ps + Q / ID = 15 ps + 6.11 fC / 124.7 uA = 64 ps

### Regeneration and decision time at ss and 125 C

At the start of regeneration latp and latn sit near 0.62 V and xp and xn near 50 mV. There the latch NMOS has gm = 121 uS and the latch PMOS 39 uS (comparator_latch_ss.sp). Clat is 6.5 fF, summed from the gates of MLNN, MLPN, MOPP and MOPN and the drains of MLNP, MLPP and MRLP on latp.

tau = Clat / (gmn + gmp) = 6.5 fF / 160 uS = 41 ps

A 3.1 mV input leaves (gm/ID) dVx Vid = 10.2 x 0.84 x 3.1 mV = 27 mV between xp and xn at the end of integration, of which about 20 mV is taken to reach the latch. The latch must grow that to 0.6 V, which takes ln(30) = 3.4 time constants. The ss integration time is taken as 76 ps, because ID falls by about a fifth at ss and 125 C. The output inverter adds about 25 ps into 5 fF.

t_dec = 76 ps + 3.4 x 41 ps + 25 ps = 239 ps

This is within the 300 ps target and near the 250 ps comparator share of the 600 ps bit cycle.

### Energy

Every comparison discharges xp and xn fully, latp of the deciding side fully, latn by about 0.6 V, and charges one output. The precharge and the output inverters return this charge from vdd.

E = vdd (2 Cx vdd + Clat vdd + Clat 0.6 V + Cout vdd) = 1.2 V x (15.2 + 7.8 + 3.9 + 7.6) fC = 41 fJ

Cout is the 5 fF load and about 1.3 fF of inverter drains. The hand figure leaves out the crowbar current of the latch and the inverters while latp and latn pass slowly through mid-supply, which is taken to make up the difference to the simulated energy.

### Hand figures

| Figure | Hand value |
|---|---|
| input-referred noise at tt and 27 C | 459 uV rms (0.073 LSB) |
| integration time at tt and 27 C | 64 ps |
| regeneration time constant at ss and 125 C | 41 ps |
| decision time at 3.1 mV, ss and 125 C | 239 ps |
| energy per comparison from vdd | 41 fJ |

## Simulation

The decks that hold the whole comparator instantiate the subckt sar8_comparator. The sign-off bench benches/comparator_delay.sp is run by signoff, which supplies the models, the temperature and either the schematic netlist or the extracted one. The sizing decks in benches/sizing include the netlist that xschem writes (build/netlist/sar8_comparator.spice), so they hold no sizes of their own. comparator_op_tt.sp and comparator_latch_ss.sp are partial circuits with their own few devices and do not include the cell.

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

The figures were made by signoff sim comparator_delay on a copy of signoff/sar8.toml that holds the comparator_delay bench and the comparator_decision row, once with --schematic on the xschem netlist and once on the netlist extracted from build/gds/sar8_comparator.gds. The decision times of both signs are echoed in each run's log.

| Figure | Netlist | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| decision time, +3.1 mV (ps) | schematic | 221.5 | 263.4 | 175.3 |
| decision time, -3.1 mV (ps) | schematic | 219.6 | 261.0 | 173.7 |
| decision_ps (ps) | schematic | 221.5 | 263.4 | 175.3 |
| energy_fj (fJ) | schematic | 61.9 | 63.2 | 63.2 |
| decision time, +3.1 mV (ps) | extracted | 362.6 | 432.5 | 279.1 |
| decision time, -3.1 mV (ps) | extracted | 360.5 | 430.5 | 279.1 |
| decision_ps (ps) | extracted | 362.6 | 432.5 | 279.1 |
| energy_fj (fJ) | extracted | 98.1 | 101.9 | 98.3 |

The schematic meets the 300 ps limit at every corner. The extracted comparator misses it at tt and at ss and 125 C, and draws about 60 % more energy. Its netlist adds 8.2 to 8.3 fF of wiring capacitance on each of latp and latn, 9.0 to 9.7 fF on xp and xn and 9.8 fF on tail (sums of its coupling capacitors), which is more than the device capacitance that the sizes above were chosen for (Cx = 6.34 fF, Clat = 6.5 fF).

### Integration window and regeneration

comparator_window.sp applies the stimulus of comparator_delay.sp at 1.2 V to the schematic netlist and reads the model quantities of MINP through @-probes, which the extracted netlist does not support because its devices are renumbered. The clock load is the charge that clk delivers on its rising edge divided by vdd, and its energy is the charge times vdd that a clock buffer would draw. The integration time runs from clk at 50 % until the common mode of latp and latn has fallen to 1.08 V. Over that window the deck integrates gm, ID and the drain noise density sid of MINP as read from the model. The average gm is the integral of gm over the window length. Cx is the drain current of MINP divided by the slope of xp where xp passes 1.0 V, before the latch conducts. The regeneration time constant is the time that latn - latp takes to grow from 20 mV to 200 mV, divided by ln(10). The last row applies the noise formula above with the model's own sid and the integral of gm, sqrt(integral of sid) / (integral of gm), so it rests only on simulated inputs.

| Figure | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| clock load (fF) | 19.2 | 18.3 | 20.3 |
| clock energy (fJ) | 27.7 | 26.3 | 29.3 |
| integration time (ps) | 71.0 | 80.5 | 58.3 |
| average gm of MINP (mS) | 1.09 | 0.90 | 1.33 |
| gm/ID of MINP | 11.04 | 10.24 | 11.01 |
| Cx (fF) | 6.34 | 6.41 | 6.32 |
| regeneration time constant (ps) | 48.7 | 59.4 | 39.0 |
| pair noise over the window (uV rms) | 423 | 512 | 366 |

### Operating points and reset

comparator_op_tt.sp gives the integration bias at tt and 27 C (ID = 124.7 uA, gm = 1.35 mS, gm/ID = 10.85, gamma = 0.84, tail at 22 mV). comparator_latch_ss.sp gives the latch at its balance point at ss and 125 C (gmn = 121 uS, gmp = 39 uS).

comparator_reset_ss.sp runs four cycles of 600 ps at ss and 125 C with about 190 ps of reset and an input of 3.1 mV whose sign alternates every cycle. All four decisions are correct, at 263, 270, 270 and 270 ps. After clk falls, xp reaches 95 % of vdd in 111 ps, latp in 103 ps, and outp falls below 5 % of vdd in 156 ps.

### Comparison with the hand figures

The pair noise over the window is the pair-only figure of the hand model, not the comparator noise. The comparator noise bench gives the full figure, which also contains the latch. The simulated regeneration time constant is longer than the hand value because the window from 20 mV to 200 mV still contains part of the common-mode fall, where the latch PMOS is not yet fully on. The simulated energy of the schematic is about 50 % above the hand figure because of that same slow common-mode passage. On the schematic the vdd energy is within about 5 % of the 60 fJ budget at every corner, and on the extracted netlist it is 65 to 70 % above it. The clock energy is drawn by the clock driver and is not part of it.
