* logic: the self-timed SAR logic alone, its comparator outputs answered by a behavioural comparator, the drivers of both arrays as its load
.include $ROOT/build/size/sar8.param
.param period=20n edge=50p
.param answer=250p reset=150p deadband=0.25
.options method=gear noinit

Vdd vdd 0 {vdd}

* clk starts high, so the run begins with a tracking phase; falling edge K is at
* 10 ns + (K-1) x 20 ns
Vclk clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})

Xlogic clk outp outn lclkc lclks
+ lph6 lpl6 lph5 lpl5 lph4 lpl4 lph3 lpl3 lph2 lpl2 lph1 lpl1 lp0 lnh6 lnl6 lnh5 lnl5 lnh4 lnl4
+ lnh3 lnl3 lnh2 lnl2 lnh1 lnl1 ln0 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 ldone vdd 0 sar8_logic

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

* input of each conversion in LSB, changed in the middle of the tracking phase before it:
* codes 128, 127, 0, 255, 85, 170, the threshold between 175 and 176 (48 LSB, whose
* decision 4 has no residue and is never answered) and 63
Vin vin 0 pwl(0n 0.5 25n 0.5 25.01n -0.5
+ 45n -0.5 45.01n -127.5 65n -127.5
+ 65.01n 127.5 85n 127.5 85.01n -42.5
+ 105n -42.5 105.01n 42.5 125n 42.5
+ 125.01n 48 145n 48 145.01n -64.5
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

* the comparator holds the residue from each rising clkc, answers after the answer
* delay and resets its outputs the reset delay after clkc falls; a residue inside
* the dead band is never answered, like a decision that does not resolve
Bhold ctl 0 V={v(lclkc) < vdd/2 ? 1 : 0}
Shold res held ctl 0 track
.model track sw vt=0.5 vh=0.1 ron=1 roff=1e12
Chold held 0 1p
Eanswer answer_in 0 lclkc 0 2
Ranswer_in answer_in answer_line 50
Tanswer answer_line 0 answer_out 0 z0=50 td={answer}
Ranswer_out answer_out 0 50
Ereset reset_in 0 lclkc 0 2
Rreset_in reset_in reset_line 50
Treset reset_line 0 reset_out 0 z0=50 td={reset}
Rreset_out reset_out 0 50
.func step(x) {0.5*(1+tanh(x))}
Boutp outp_src 0 V={vdd*step((v(held)-deadband)/0.01)*step((v(answer_out)-vdd/2)/0.005)*step((v(reset_out)-vdd/2)/0.005)}
Boutn outn_src 0 V={vdd*step((-v(held)-deadband)/0.01)*step((v(answer_out)-vdd/2)/0.005)*step((v(reset_out)-vdd/2)/0.005)}
Routp outp_src outp 500
Routn outn_src outn 500

.control
set num_threads=1
tran 20p 180.2n 0 100p
let half = v(vdd)[0]/2

* driver input words: bit k of a word is bit k's half, bit 0 of the h words is bit 0
let word_ph = (v(lp0) gt half) + 2*(v(lph1) gt half) + 4*(v(lph2) gt half) + 8*(v(lph3) gt half) + 16*(v(lph4) gt half) + 32*(v(lph5) gt half) + 64*(v(lph6) gt half)
let word_pl = 2*(v(lpl1) gt half) + 4*(v(lpl2) gt half) + 8*(v(lpl3) gt half) + 16*(v(lpl4) gt half) + 32*(v(lpl5) gt half) + 64*(v(lpl6) gt half)
let word_nh = (v(ln0) gt half) + 2*(v(lnh1) gt half) + 4*(v(lnh2) gt half) + 8*(v(lnh3) gt half) + 16*(v(lnh4) gt half) + 32*(v(lnh5) gt half) + 64*(v(lnh6) gt half)
let word_nl = 2*(v(lnl1) gt half) + 4*(v(lnl2) gt half) + 8*(v(lnl3) gt half) + 16*(v(lnl4) gt half) + 32*(v(lnl5) gt half) + 64*(v(lnl6) gt half)
let word_d = 1*(v(ld0) gt half) + 2*(v(ld1) gt half) + 4*(v(ld2) gt half) + 8*(v(ld3) gt half) + 16*(v(ld4) gt half) + 32*(v(ld5) gt half) + 64*(v(ld6) gt half) + 128*(v(ld7) gt half)

echo "logic deadband_lsb 0.25"
echo "logic conversions 8"

* every falling and rising edge of clk, with the input and the code read at the fall
let k = 1
while k <= 9
  meas tran t_fall when v(clk)=half fall=$&k
  meas tran input find v(vin) at=$&t_fall
  meas tran code find word_d at=$&t_fall
  let t_ps = t_fall*1e12
  echo "fall $&k $&t_ps $&input $&code"
  meas tran t_rise when v(clk)=half rise=$&k
  let t_ps = t_rise*1e12
  echo "rise $&k $&t_ps"
  let k = k + 1
end

* every rising clkc, with the driver inputs at that edge; the loop stops at the last
* edge, so no measure is asked for an edge that is not there
meas tran t_last when v(lclkc)=half rise=last
let k = 1
while k <= 200
  meas tran t_edge when v(lclkc)=half rise=$&k
  meas tran ph find word_ph at=$&t_edge
  meas tran pl find word_pl at=$&t_edge
  meas tran nh find word_nh at=$&t_edge
  meas tran nl find word_nl at=$&t_edge
  let t_ps = t_edge*1e12
  echo "clkc $&t_ps $&ph $&pl $&nh $&nl"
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
echo "logic end"
.endc
.end
