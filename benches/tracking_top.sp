* tracking_top: alternating samples of plus and minus 0.9 of full scale at 50 MS/s on sar8, the logic converting every sample
.include $ROOT/build/size/sar8.param
.param fs=50e6 period={1/fs} vcm={vdd/2} swing={0.9*1.6/4}
.param edge=50p
* the converter's latches leave the operating point of a transient hard to find;
* 1e12 Ohm from every node to ground lets source stepping finish
.options method=gear rshunt=1e12

Vdd vdd 0 {vdd}

* the LSB of the design full scale, as a node for the control section
Vlsb lsb_node 0 {lsb_v}

* clk starts high, so the run begins with a tracking phase
Vclk clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})

* the input steps between samples, a quarter period after each sampling edge
Vinp vinp 0 pulse({vcm+swing} {vcm-swing} {0.75*period} 100p 100p {period-100p} {2*period})
Vinn vinn 0 pulse({vcm-swing} {vcm+swing} {0.75*period} 100p 100p {period-100p} {2*period})

Vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
Vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

* the converter converts every sample, so the clear and the return of the drivers
* come before the switches close as they do in use
Xadc vinp vinn clk trim2 trim1 trim0 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 sar8
.include $ROOT/xschem/sar8/sar8_wiring.spice
Cd7 d7 0 {output_load}
Cd6 d6 0 {output_load}
Cd5 d5 0 {output_load}
Cd4 d4 0 {output_load}
Cd3 d3 0 {output_load}
Cd2 d2 0 {output_load}
Cd1 d1 0 {output_load}
Cd0 d0 0 {output_load}
Cdone done 0 {output_load}

* the boot capacitors hold no charge at the operating point, so a nodeset puts each
* top plate and boot capacitor's bottom plate at its input and each boosted gate a
* gate drive above it, or the operating point of the whole converter can fail
.nodeset v(xadc.xswp.ctop)={vcm+swing+switch_vgs} v(xadc.xswp.gate)={vcm+swing+switch_vgs}
.nodeset v(xadc.xswp.cbot)={vcm+swing} v(xadc.topp)={vcm+swing}
.nodeset v(xadc.xswn.ctop)={vcm-swing+switch_vgs} v(xadc.xswn.gate)={vcm-swing+switch_vgs}
.nodeset v(xadc.xswn.cbot)={vcm-swing} v(xadc.topn)={vcm-swing}

* the masters of the output register hold their last bit while clk is high, a loop
* with two solutions that the operating point of the whole converter can fail on;
* a nodeset picks one
.nodeset v(xadc.xlogic.reg0_m1)=0 v(xadc.xlogic.reg1_m1)=0 v(xadc.xlogic.reg2_m1)=0 v(xadc.xlogic.reg3_m1)=0 v(xadc.xlogic.reg4_m1)=0 v(xadc.xlogic.reg5_m1)=0 v(xadc.xlogic.reg6_m1)=0 v(xadc.xlogic.reg7_m1)=0

.control
set num_threads=1
* the whole converter cannot take the 5 ps step of the tracking bench, so the peaks
* of the stress figure here are those of a 20 ps step
tran 5p 160n 0 20p
let supply = v(vdd)[0]
let lsb = v(lsb_node)[0]

* delay from the rising clock to the release of the boosted gate, third period
meas tran clock_rise when v(clk)=0.6 rise=2
meas tran boost_rise when v(xadc.xswp.boost)=0.6 rise=2
let boost_delay_ps = (boost_rise - clock_rise)*1e12
echo "boost_delay_ps = $&boost_delay_ps"

* sampled difference against the input from the third sample on, where the
* comparator first reads it, 10 ps before the first rising clkc of the conversion,
* and just before each sampling edge. The tracking bench reads it half a nanosecond
* after the edge; at ff_cold the first clkc rises about then (0.39 ns after clk on
* the logic bench, and the clock input buffer here), and that read gave 3.19 LSB.
let top_diff = v(xadc.topp) - v(xadc.topn)
let input_diff = v(vinp) - v(vinn)
let error_lsb = 0
let settle_lsb = 0
let n = 2
while n < 8
  let t_edge = n*20n + 10n
  meas tran t_clkc when v(xadc.clkc)=0.6 rise=1 from=$&t_edge
  let t_held = t_clkc - 10p
  let t_before = n*20n + 10n - 0.1n
  meas tran held_top find top_diff at=$&t_held
  meas tran held_input find input_diff at=$&t_held
  meas tran before_top find top_diff at=$&t_before
  meas tran before_input find input_diff at=$&t_before
  let held = abs(held_top - held_input)/lsb
  let before = abs(before_top - before_input)/lsb
  echo "sample $&n: input $&held_input V, held error $&held LSB, before the edge $&before LSB"
  let error_lsb = error_lsb*(error_lsb ge held) + held*(held gt error_lsb)
  let settle_lsb = settle_lsb*(settle_lsb ge before) + before*(before gt settle_lsb)
  let n = n + 1
end

* largest gate-source, gate-drain and drain-source difference of the main device,
* the CMOS switch and every device of the bootstrap loop from the third period on,
* once the boot capacitors hold their charge; the delay stages and the clock gates
* swing between the rails
define worse(a, b) (a*(a ge b) + b*(b gt a))
let stress_v = 0
let d = abs(v(xadc.xswp.gate)-v(vinp))
meas tran pair max d from=40n
echo "switch p gate to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.gate)-v(xadc.topp))
meas tran pair max d from=40n
echo "switch p gate to vout: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.topp)-v(vinp))
meas tran pair max d from=40n
echo "switch p vout to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cmosn)-v(vinp))
meas tran pair max d from=40n
echo "switch p cmosn to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cmosn)-v(xadc.topp))
meas tran pair max d from=40n
echo "switch p cmosn to vout: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cmosp)-v(vinp))
meas tran pair max d from=40n
echo "switch p cmosp to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cmosp)-v(xadc.topp))
meas tran pair max d from=40n
echo "switch p cmosp to vout: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.gate)-v(xadc.xswp.ctop))
meas tran pair max d from=40n
echo "switch p gate to ctop: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.gate)-v(vdd))
meas tran pair max d from=40n
echo "switch p gate to vdd: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(vdd)-v(xadc.xswp.ctop))
meas tran pair max d from=40n
echo "switch p vdd to ctop: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.pgate)-v(xadc.xswp.ctop))
meas tran pair max d from=40n
echo "switch p pgate to ctop: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.pgate)-v(xadc.xswp.gate))
meas tran pair max d from=40n
echo "switch p pgate to gate: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.gate)-v(xadc.xswp.cbot))
meas tran pair max d from=40n
echo "switch p gate to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.pgate)-v(xadc.xswp.cbot))
meas tran pair max d from=40n
echo "switch p pgate to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.boost)-v(xadc.xswp.cbot))
meas tran pair max d from=40n
echo "switch p boost to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.boost)-v(xadc.xswp.pgate))
meas tran pair max d from=40n
echo "switch p boost to pgate: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cbot)-v(vinp))
meas tran pair max d from=40n
echo "switch p cbot to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.boostb)-v(vdd))
meas tran pair max d from=40n
echo "switch p boostb to vdd: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.boostb)-v(xadc.xswp.cbot))
meas tran pair max d from=40n
echo "switch p boostb to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(vdd)-v(xadc.xswp.cascode))
meas tran pair max d from=40n
echo "switch p vdd to cascode: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.gate)-v(xadc.xswp.cascode))
meas tran pair max d from=40n
echo "switch p gate to cascode: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.boostb)-v(xadc.xswp.cascode))
meas tran pair max d from=40n
echo "switch p boostb to cascode: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cbot))
meas tran pair max d from=40n
echo "switch p cbot to vss: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.boostb))
meas tran pair max d from=40n
echo "switch p boostb to vss: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswp.cascode))
meas tran pair max d from=40n
echo "switch p cascode to vss: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.gate)-v(vinn))
meas tran pair max d from=40n
echo "switch n gate to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.gate)-v(xadc.topn))
meas tran pair max d from=40n
echo "switch n gate to vout: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.topn)-v(vinn))
meas tran pair max d from=40n
echo "switch n vout to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cmosn)-v(vinn))
meas tran pair max d from=40n
echo "switch n cmosn to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cmosn)-v(xadc.topn))
meas tran pair max d from=40n
echo "switch n cmosn to vout: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cmosp)-v(vinn))
meas tran pair max d from=40n
echo "switch n cmosp to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cmosp)-v(xadc.topn))
meas tran pair max d from=40n
echo "switch n cmosp to vout: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.gate)-v(xadc.xswn.ctop))
meas tran pair max d from=40n
echo "switch n gate to ctop: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.gate)-v(vdd))
meas tran pair max d from=40n
echo "switch n gate to vdd: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(vdd)-v(xadc.xswn.ctop))
meas tran pair max d from=40n
echo "switch n vdd to ctop: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.pgate)-v(xadc.xswn.ctop))
meas tran pair max d from=40n
echo "switch n pgate to ctop: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.pgate)-v(xadc.xswn.gate))
meas tran pair max d from=40n
echo "switch n pgate to gate: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.gate)-v(xadc.xswn.cbot))
meas tran pair max d from=40n
echo "switch n gate to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.pgate)-v(xadc.xswn.cbot))
meas tran pair max d from=40n
echo "switch n pgate to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.boost)-v(xadc.xswn.cbot))
meas tran pair max d from=40n
echo "switch n boost to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.boost)-v(xadc.xswn.pgate))
meas tran pair max d from=40n
echo "switch n boost to pgate: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cbot)-v(vinn))
meas tran pair max d from=40n
echo "switch n cbot to vin: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.boostb)-v(vdd))
meas tran pair max d from=40n
echo "switch n boostb to vdd: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.boostb)-v(xadc.xswn.cbot))
meas tran pair max d from=40n
echo "switch n boostb to cbot: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(vdd)-v(xadc.xswn.cascode))
meas tran pair max d from=40n
echo "switch n vdd to cascode: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.gate)-v(xadc.xswn.cascode))
meas tran pair max d from=40n
echo "switch n gate to cascode: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.boostb)-v(xadc.xswn.cascode))
meas tran pair max d from=40n
echo "switch n boostb to cascode: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cbot))
meas tran pair max d from=40n
echo "switch n cbot to vss: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.boostb))
meas tran pair max d from=40n
echo "switch n boostb to vss: $&pair V"
let stress_v = worse(stress_v, pair)
let d = abs(v(xadc.xswn.cascode))
meas tran pair max d from=40n
echo "switch n cascode to vss: $&pair V"
let stress_v = worse(stress_v, pair)

echo "error_lsb = $&error_lsb"
echo "settle_lsb = $&settle_lsb"
echo "stress_v = $&stress_v"
.endc
.end
