* fft segment: sar8 behind the package model, a tracking phase, one warm-up conversion and the segment's samples
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/size/sar8.param
.include segment.spice
* the converter's latches leave the operating point of a transient hard to find;
* 1e12 Ohm from every node to ground lets source stepping finish
.options method=gear rshunt=1e12
.csparam period={period}
.csparam samples={samples}
.csparam first={first}
.csparam stop_at_miss={stop_at_miss}
.csparam vdd_level={vdd}

* supply through the package
Vsupply supply 0 {vdd}
Rpackage supply package {package_r}
Lpackage package vddc {package_l}
* 1 pF on the pin gives the node between the resistance and the inductance a state
* of its own; without it, and with 10 fF, the step control failed on that node in
* one segment at ff_cold. Against the decoupling of the converter it is small.
Cpackage package 0 1p

* clk starts high, so the deck begins with a tracking phase
Vclk clk 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})

* the input sine of the segment's first sample and its noise: one value per sample
* and side, held from the rising clk before that sample through its sampling
Vsinep sinep 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase})
Vsinen sinen 0 sin({vcm} {-amplitude/2} {fin} 0 0 {phase})
Vsigma sigma 0 {side_v}
Bnoisep vinp sinep V = v(unitp)*v(sigma)
Bnoisen vinn sinen V = v(unitn)*v(sigma)

Vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
Vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

Xadc vinp vinn clk trim2 trim1 trim0 d7 d6 d5 d4 d3 d2 d1 d0 done vddc 0 sar8
.include @ROOT@/xschem/sar8/sar8_wiring.spice
Cd7 d7 0 {output_load}
Cd6 d6 0 {output_load}
Cd5 d5 0 {output_load}
Cd4 d4 0 {output_load}
Cd3 d3 0 {output_load}
Cd2 d2 0 {output_load}
Cd1 d1 0 {output_load}
Cd0 d0 0 {output_load}
Cdone done 0 {output_load}

* the masters of the output register hold their last bit while clk is high, a loop
* with two solutions that the operating point of the whole converter can fail on;
* a nodeset picks one
.nodeset v(xadc.xlogic.reg0_m1)=0 v(xadc.xlogic.reg1_m1)=0 v(xadc.xlogic.reg2_m1)=0 v(xadc.xlogic.reg3_m1)=0 v(xadc.xlogic.reg4_m1)=0 v(xadc.xlogic.reg5_m1)=0 v(xadc.xlogic.reg6_m1)=0 v(xadc.xlogic.reg7_m1)=0

.control
set num_threads=1
let half = vdd_level/2

* the segment: the warm-up conversion and the segment's samples, each code read at
* the falling clk a period after its sampling
let stop = period * (samples + 1.5) + 200p
if stop_at_miss > 0
  let stop = period * 1.5 + 200p
end
* a largest step of 20 ps: with 100 ps the step control failed in a tracking phase
* at ff_cold, on the converter with 320 pF of decoupling
tran 20p $&stop 0 20p

* the warm-up conversion: done low at its sampling and high before the next rising clk
meas tran t_fall when v(clk)=half fall=1
meas tran t_rise when v(clk)=half rise=1
let t_late = t_rise - 20p
meas tran done_low find v(done) at=t_fall
meas tran done_high find v(done) at=t_late
let complete = (done_low lt half) and (done_high gt half)
echo "fft_info: warmup done $&complete"
if stop_at_miss > 0
  echo "fft_info: end"
  quit
end

let word = v(d0) gt half
let word = word + 2*(v(d1) gt half) + 4*(v(d2) gt half) + 8*(v(d3) gt half)
let word = word + 16*(v(d4) gt half) + 32*(v(d5) gt half) + 64*(v(d6) gt half) + 128*(v(d7) gt half)
let noisep = v(vinp) - v(sinep)
let noisen = v(vinn) - v(sinen)

* each sample: done, the code at the falling clk a period later, and the noise at
* the sampling instant
let j = 1
while j <= samples
  let k = j + 1
  meas tran t_fall when v(clk)=half fall=$&k
  meas tran t_rise when v(clk)=half rise=$&k
  let t_late = t_rise - 20p
  let next = k + 1
  meas tran t_read when v(clk)=half fall=$&next
  meas tran done_low find v(done) at=t_fall
  meas tran done_high find v(done) at=t_late
  let complete = (done_low lt half) and (done_high gt half)
  meas tran code find word at=t_read
  meas tran t_open when v(xadc.clks)=half fall=1 from=$&t_fall
  meas tran vp find noisep at=t_open
  meas tran vn find noisen at=t_open
  let g = first + j - 1
  echo "fft: sample $&g code $&code done $&complete"
  echo "fft: noise $&g $&vp $&vn"
  let j = j + 1
end

* energy from the supply over the periods of the segment's samples
meas tran t_from when v(clk)=half fall=2
let last = samples + 2
meas tran t_to when v(clk)=half fall=$&last
meas tran charge integ i(vsupply) from=t_from to=t_to
let energy_pj = -charge * vdd_level * 1e12
let window_ns = (t_to - t_from) * 1e9
echo "fft: energy_pj $&energy_pj window_ns $&window_ns"

* droop: vdd at every falling clkc of a conversion against vdd where the switch
* clock fell for that conversion, warm-up included
let droop = 0
meas tran t_final when v(xadc.clkc)=half fall=last
let kc = 1
let j = 0
while j <= samples
  let k = j + 1
  meas tran t_fall when v(clk)=half fall=$&k
  meas tran t_rise when v(clk)=half rise=$&k
  meas tran t_open when v(xadc.clks)=half fall=1 from=$&t_fall
  meas tran v_open find v(vddc) at=t_open
  while kc <= 400
    meas tran t_decide when v(xadc.clkc)=half fall=$&kc
    if t_decide > t_rise
      break
    end
    if t_decide > t_open
      meas tran v_decide find v(vddc) at=t_decide
      let change = abs(v_decide - v_open)
      let droop = droop*(droop ge change) + change*(change gt droop)
    end
    if t_decide >= t_final
      let kc = 401
      break
    end
    let kc = kc + 1
  end
  if kc > 400
    break
  end
  let j = j + 1
end
let droop_mv = droop * 1e3
echo "fft: droop_mv $&droop_mv"
rusage totaltime
echo "fft_info: end"
.endc
.end
