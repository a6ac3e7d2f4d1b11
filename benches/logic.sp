* logic: the self-timed SAR logic alone, its comparator outputs answered by sources that follow the extracted comparator, the drivers of both arrays as its load
.include $ROOT/build/size/sar8.param
.param period=20n edge=50p
* 1e12 Ohm from every node to ground lets the operating point of the latches finish
.options method=gear noinit rshunt=1e12

* comparator figures, per corner picked by its temperature (tt 27 C, ss_hot
* 125 C, ff_cold -40 C), from the comparator outputs bench on the comparator
* extracted with wiring resistance: half is the decision of a 0.5 LSB residue, reset
* the fall of both outputs after clkc falls, tau the growth of the decision from 32
* LSB down to 0.5 LSB, window the widest range on each side of the balance point in
* which both outputs rise (0.37 LSB at ss_hot) and regeneration a time that the
* loser stays up (up to 909 ps there)
.param half_tt=205p half_ss=241p half_ff=166p
.param reset_tt=89p reset_ss=114p reset_ff=69p
.param tau=29p floor_lsb=32 regeneration=300p exact_lsb=1e-6
.param window_lsb=0.37
.csparam window_lsb={window_lsb}

Vdd vdd 0 {vdd}

* clk starts high, so the run begins with a tracking phase; falling edge K is at
* 10 ns + (K-1) x 20 ns
Vclk clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})

Xlogic clk outp outn lclkc lclks
+ lph6 lpl6 lph5 lpl5 lph4 lpl4 lph3 lpl3 lph2 lpl2 lph1 lpl1 lp0 lnh6 lnl6 lnh5 lnl5 lnh4 lnl4
+ lnh3 lnl3 lnh2 lnl2 lnh1 lnl1 ln0 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 ldone vdd 0 sar8_logic
.include $ROOT/xschem/sar8_logic/sar8_logic_wiring.spice

* loads: the comparator's clock gates, the clock inputs of both switches, the
* receiver on every output
Cclkc lclkc 0 {clkc_load}
Cclks lclks 0 {clks_load}
Cd7 ld7 0 {output_load}
Cd6 ld6 0 {output_load}
Cd5 ld5 0 {output_load}
Cd4 ld4 0 {output_load}
Cd3 ld3 0 {output_load}
Cd2 ld2 0 {output_load}
Cd1 ld1 0 {output_load}
Cd0 ld0 0 {output_load}
Cdone ldone 0 {output_load}

* the drivers of both arrays, each into the bottom-plate load of its half
.subckt driver in out vdd wn=1u ngn=1 wp=1u ngp=1 load=1f
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XMN out in 0 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn}
C1 out 0 {load}
.ends
Xdph6 lph6 bph6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdpl6 lpl6 bpl6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdph5 lph5 bph5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdpl5 lpl5 bpl5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdph4 lph4 bph4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdpl4 lpl4 bpl4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdph3 lph3 bph3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdpl3 lpl3 bpl3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdph2 lph2 bph2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdpl2 lpl2 bpl2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdph1 lph1 bph1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdpl1 lpl1 bpl1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdp0 lp0 bp0 vdd driver wn={driver_0_nmos_w} ngn={driver_0_nmos_ng} wp={driver_0_pmos_w} ngp={driver_0_pmos_ng} load={driver_0_load}
Xdnh6 lnh6 bnh6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdnl6 lnl6 bnl6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdnh5 lnh5 bnh5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdnl5 lnl5 bnl5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdnh4 lnh4 bnh4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdnl4 lnl4 bnl4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdnh3 lnh3 bnh3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdnl3 lnl3 bnl3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdnh2 lnh2 bnh2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdnl2 lnl2 bnl2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdnh1 lnh1 bnh1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdnl1 lnl1 bnl1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdn0 ln0 bn0 vdd driver wn={driver_0_nmos_w} ngn={driver_0_nmos_ng} wp={driver_0_pmos_w} ngp={driver_0_pmos_ng} load={driver_0_load}

* input of each conversion in LSB and the lag of the losing output in ps, both
* changed in the middle of the tracking phase before it:
*   1   0.002    code 128, residue +0.002 at decision 7, lag 0
*   2  -0.1      code 127, residue -0.1 at decision 7, lag 40
*   3  -127.5    code 0
*   4   127.5    code 255
*   5  -42.15    code 85, residue -0.15 at decision 1, lag 80
*   6   42.85    code 170, residue -0.15 at decision 0, lag 130
*   7   48       code 176 or 175, exactly on the threshold of decision 4
*   8   48.002   code 176, residue +0.002 at decision 4, lag 80
*   9  -64.85    code 63, residue +0.15 at decision 0, lag 130
Vin vin 0 pwl(0n 0.002 25n 0.002 25.01n -0.1
+ 45n -0.1 45.01n -127.5 65n -127.5
+ 65.01n 127.5 85n 127.5 85.01n -42.15
+ 105n -42.15 105.01n 42.85 125n 42.85
+ 125.01n 48 145n 48 145.01n 48.002
+ 165n 48.002 165.01n -64.85
+ )
Vlag lag_ps 0 pwl(0n 0 25n 0 25.01n 40
+ 45n 40 45.01n 0 85n 0 85.01n 80
+ 105n 80 105.01n 130 125n 130 125.01n 0
+ 145n 0 145.01n 80 165n 80 165.01n 130
+ )

* residue in LSB from the bottom plates: a half of bit k moves its top plate by
* 2^(k-1) LSB, a p plate falling lowers the difference and an n plate falling raises it
Bres res 0 V={v(vin)
+ - 32*((1-v(bph6)/vdd) - v(bpl6)/vdd) + 32*((1-v(bnh6)/vdd) - v(bnl6)/vdd)
+ - 16*((1-v(bph5)/vdd) - v(bpl5)/vdd) + 16*((1-v(bnh5)/vdd) - v(bnl5)/vdd)
+ - 8*((1-v(bph4)/vdd) - v(bpl4)/vdd) + 8*((1-v(bnh4)/vdd) - v(bnl4)/vdd)
+ - 4*((1-v(bph3)/vdd) - v(bpl3)/vdd) + 4*((1-v(bnh3)/vdd) - v(bnl3)/vdd)
+ - 2*((1-v(bph2)/vdd) - v(bpl2)/vdd) + 2*((1-v(bnh2)/vdd) - v(bnl2)/vdd)
+ - 1*((1-v(bph1)/vdd) - v(bpl1)/vdd) + 1*((1-v(bnh1)/vdd) - v(bnl1)/vdd)
+ - (1-v(bp0)/vdd) + (1-v(bn0)/vdd)}

* comparator: the nodes half, reset, decide, evaluate and after carry times in ns,
* lag_ps in ps; the timers evaluate and after are 1 pF charged at 1 mA, and these
* and answered each have a resistor that gives the operating point a path to ground
.func step(x) {0.5*(1+tanh(x))}
.func high() {step((v(lclkc)-vdd/2)/0.02)}
.func level(x) {step((x-vdd/2)/0.01)}
Bhalf half 0 V={1e9*(temper < -10 ? half_ff : temper > 75 ? half_ss : half_tt)}
Breset reset 0 V={1e9*(temper < -10 ? reset_ff : temper > 75 ? reset_ss : reset_tt)}

* the residue that the plates settle to, from the logic levels of the driver inputs
Bfinal final 0 V={v(vin)
+ - 32*(level(v(lph6)) + level(v(lpl6)) - 1) + 32*(level(v(lnh6)) + level(v(lnl6)) - 1)
+ - 16*(level(v(lph5)) + level(v(lpl5)) - 1) + 16*(level(v(lnh5)) + level(v(lnl5)) - 1)
+ - 8*(level(v(lph4)) + level(v(lpl4)) - 1) + 8*(level(v(lnh4)) + level(v(lnl4)) - 1)
+ - 4*(level(v(lph3)) + level(v(lpl3)) - 1) + 4*(level(v(lnh3)) + level(v(lnl3)) - 1)
+ - 2*(level(v(lph2)) + level(v(lpl2)) - 1) + 2*(level(v(lnh2)) + level(v(lnl2)) - 1)
+ - 1*(level(v(lph1)) + level(v(lpl1)) - 1) + 1*(level(v(lnh1)) + level(v(lnl1)) - 1)
+ - level(v(lp0)) + level(v(ln0))}

* both residues are held from the rising clkc until the outputs have reset
Bhold track 0 V={v(lclkc) < vdd/2 && v(evaluate) < 0.002 ? 1 : 0}
Shold res held track 0 follow
Shold_final final held_final track 0 follow
.model follow sw vt=0.5 vh=0.1 ron=1 roff=1e12
Chold held 0 1p
Chold_final held_final 0 1p

* decision time of the held residue. An exact threshold is never decided. It is
* judged on the settled residue, because the present one still carries a tail of
* the last step of some 1e-5 LSB, which would be answered near the timeout.
Bdecide decide 0 V={abs(v(held_final)) < exact_lsb ? 1000
+ : v(half) + 1e9*tau*ln(0.5/max(min(abs(v(held)), floor_lsb), 1e-12))}

* after: time since clkc fell. evaluate: time since clkc rose, frozen when clkc
* falls and cleared once the outputs have reset, or at once if neither rose, so
* that an early next clkc still starts a whole decision. Whether an output rose
* is kept apart in answered: a clear that read evaluate itself would let a long
* time step find evaluate cleared as well as held, and the outputs then fall with
* clkc.
Bafter 0 after I={1m*(1-high())*step((5-v(after))/0.05) - high()*v(after)}
Cafter after 0 1p
Rafter after 0 1e9
Banswered 0 answered I={0.1*high()*step((v(evaluate)-v(decide))/0.005)*(1-v(answered))
+ - (1-high())*step((v(after)-v(reset))/0.005)*v(answered)}
Canswered answered 0 1p
Ranswered answered 0 1e9
Bevaluate 0 evaluate I={1m*high() - (1-high())*v(evaluate)
+ * max(step((0.5-v(answered))/0.05), step((v(after)-v(reset))/0.005))}
Cevaluate evaluate 0 1p
Revaluate evaluate 0 1e9

* the winner rises at the decision time and holds until the reset; inside the
* window the loser rises the lag later and falls back after the regeneration time
Bwinner winner 0 V={step((v(evaluate)-v(decide))/0.005)}
Bloser loser 0 V={(abs(v(held)) < window_lsb ? 1 : 0)
+ * step((v(evaluate)-v(decide)-1e-3*v(lag_ps))/0.005)
+ * step((v(decide)+1e-3*v(lag_ps)+1e9*regeneration-v(evaluate)-v(after))/0.005)}
Boutp outp_src 0 V={vdd*(v(held) > 0 ? v(winner) : v(loser))}
Boutn outn_src 0 V={vdd*(v(held) > 0 ? v(loser) : v(winner))}
Routp outp_src outp 500
Routn outn_src outn 500

.control
set num_threads=1
tran 20p 190.2n 0 100p
let half = v(vdd)[0]/2

* driver input words: bit k of a word is bit k's half, bit 0 of the h words is bit 0
let word_ph = (v(lp0) gt half) + 2*(v(lph1) gt half) + 4*(v(lph2) gt half) + 8*(v(lph3) gt half) + 16*(v(lph4) gt half) + 32*(v(lph5) gt half) + 64*(v(lph6) gt half)
let word_pl = 2*(v(lpl1) gt half) + 4*(v(lpl2) gt half) + 8*(v(lpl3) gt half) + 16*(v(lpl4) gt half) + 32*(v(lpl5) gt half) + 64*(v(lpl6) gt half)
let word_nh = (v(ln0) gt half) + 2*(v(lnh1) gt half) + 4*(v(lnh2) gt half) + 8*(v(lnh3) gt half) + 16*(v(lnh4) gt half) + 32*(v(lnh5) gt half) + 64*(v(lnh6) gt half)
let word_nl = 2*(v(lnl1) gt half) + 4*(v(lnl2) gt half) + 8*(v(lnl3) gt half) + 16*(v(lnl4) gt half) + 32*(v(lnl5) gt half) + 64*(v(lnl6) gt half)
let word_d = 1*(v(ld0) gt half) + 2*(v(ld1) gt half) + 4*(v(ld2) gt half) + 8*(v(ld3) gt half) + 16*(v(ld4) gt half) + 32*(v(ld5) gt half) + 64*(v(ld6) gt half) + 128*(v(ld7) gt half)

echo "logic window_lsb $&window_lsb"
echo "logic conversions 9"

* every falling edge of clk with the input and the code read there, and every
* rising edge of a judged conversion with the driver inputs at that edge
let k = 1
while k <= 10
  meas tran t_fall when v(clk)=half fall=$&k
  meas tran input find v(vin) at=$&t_fall
  meas tran code find word_d at=$&t_fall
  let t_ps = t_fall*1e12
  echo "fall $&k $&t_ps $&input $&code"
  if k <= 9
    meas tran t_rise when v(clk)=half rise=$&k
    meas tran ph find word_ph at=$&t_rise
    meas tran pl find word_pl at=$&t_rise
    meas tran nh find word_nh at=$&t_rise
    meas tran nl find word_nl at=$&t_rise
    let t_ps = t_rise*1e12
    echo "rise $&k $&t_ps $&ph $&pl $&nh $&nl"
  end
  let k = k + 1
end

* every rising clkc, with the driver inputs and the residue at that edge; the loop
* stops at the last edge, so no measure is asked for an edge that is not there
meas tran t_last when v(lclkc)=half rise=last
let k = 1
while k <= 200
  meas tran t_edge when v(lclkc)=half rise=$&k
  meas tran ph find word_ph at=$&t_edge
  meas tran pl find word_pl at=$&t_edge
  meas tran nh find word_nh at=$&t_edge
  meas tran nl find word_nl at=$&t_edge
  meas tran residue find v(res) at=$&t_edge
  let t_ps = t_edge*1e12
  echo "clkc $&t_ps $&ph $&pl $&nh $&nl $&residue"
  if t_edge >= t_last
    break
  end
  let k = k + 1
end

* every rising done
meas tran t_last when v(ldone)=half rise=last
let k = 1
while k <= 40
  meas tran t_edge when v(ldone)=half rise=$&k
  let t_ps = t_edge*1e12
  echo "done $&t_ps"
  if t_edge >= t_last
    break
  end
  let k = k + 1
end
* charge from vdd: the largest of one conversion, from its falling clk to the next,
* and the largest return to tracking, from the last falling clkc of a conversion to
* 2 ns after the rising clk
let conversion_charge = 0
let return_charge = 0
let k = 1
while k <= 9
  meas tran t_a when v(clk)=half fall=$&k
  let next = k + 1
  meas tran t_b when v(clk)=half fall=$&next
  meas tran q integ i(vdd) from=$&t_a to=$&t_b
  let conversion_charge = conversion_charge*(conversion_charge ge -q) - q*(-q gt conversion_charge)
  meas tran t_up when v(clk)=half rise=$&k
  meas tran t_c when v(lclkc)=half fall=last to=$&t_up
  let t_end = t_up + 2n
  meas tran q integ i(vdd) from=$&t_c to=$&t_end
  let return_charge = return_charge*(return_charge ge -q) - q*(-q gt return_charge)
  let k = k + 1
end
let conversion_charge_fc = conversion_charge*1e15
let return_charge_fc = return_charge*1e15
echo "conversion_charge_fc = $&conversion_charge_fc"
echo "return_charge_fc = $&return_charge_fc"
echo "logic end"
.endc
.end
