comparator noise: offset by bisection, .noise at the static integration point, share of ones around the offset
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vcm=0.6
.options method=gear

* clocked comparator, low 1 ns to reset and high 1 ns to decide
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 20p 20p 980p 2n)
Vinp inpc 0 {vcm}
Vinn inn 0 {vcm}
Xdut inp inn clk outp outn vdd 0 sar8_comparator
Cloadp outp 0 5f
Cloadn outn 0 5f

* repeatable gaussian source in series with inp, scaled by v(gain); the control section takes
* the same 10 ps step for the source level and the sampling grid
* its steps fall half a step off the clock edges, because coincident breakpoints stall the extracted netlist
Vraw raw 0 dc 0 trrandom(2 10p 5p 1 0)
Vgain gain 0 0
Vsigma sigma 0 0
Bnoise inp inpc V = v(raw)*v(sigma)*v(gain)

* static integration point: clk high, latch nodes held at vdd, differential current out
Vsclk sclk 0 {vdd}
Vscm scm 0 {vcm}
Vsd sinp scm dc 0 ac 1
Xstat sinp scm sclk sop son vdd 0 sar8_comparator
Vholdp xstat.latp vdd 0
Vholdn xstat.latn vdd 0
Hp sa 0 Vholdp 1
Hn sout sa Vholdn -1

* static check of the injected source: one pole at 1 GHz, fed by it in the transient
* and by the thermal noise of its own resistor in .noise
Brc rcin 0 V = v(raw)*v(sigma)
Rrc rcin rc 1k
Crc rc 0 159f

.control
set num_threads=1
set repeats = 40

* input-referred density at the static integration point
op
noise v(sout) Vsd dec 20 1e7 1e10
setplot noise1
let band = (frequency ge 1e8) and (frequency le 3e9)
let density = inoise_spectrum * inoise_spectrum
let inband = mean(density * band) / mean(band)
set white = "$&inband"
echo "static_density_v2hz $white"

* the same source through one pole, against .noise of that pole
let sourcesigma = sqrt($white / (2 * 10p))
alter vsigma dc = $&sourcesigma
noise v(rc) Vsd dec 20 1e6 1e11
setplot noise3
let rclow = onoise_spectrum[0]
setplot noise4
let predicted = onoise_total * sqrt($white) / noise3.rclow
echo "check_predicted_v $&predicted"

* integration time at zero input
tran 10p 1.98n
let latchsum = v(xdut.latp) + v(xdut.latn)
meas tran tclk when v(clk)=0.6 rise=1 > measures.log
meas tran tlatch when latchsum=2.16 fall=1 >> measures.log
let integration = tlatch - tclk
set tint = "$&integration"
destroy $curplot
echo "integration_s $tint"

* offset by bisection with the source off; the first cycle starts from the operating
* point with the tail precharged, so each step decides on its third cycle, as in steady clocking
set low = -0.02
set high = 0.02
echo "bisection_range_v $high"
repeat 16
  let middle = ($low + $high) / 2
  let vp = 0.6 + middle / 2
  let vn = 0.6 - middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  set middlevalue = "$&middle"
  tran 10p 5.98n
  let decision = v(outp) - v(outn)
  let last = decision[length(decision) - 1]
  if last gt 0
    set high = "$middlevalue"
  else
    set low = "$middlevalue"
  end
  destroy $curplot
end
let offset = ($low + $high) / 2
set offsetvalue = "$&offset"
echo "offset_v $offsetvalue"

* share of ones at seven inputs around the offset, source on, first cycle left out
let spread = sqrt($white / (2 * $tint))
echo "expected_sigma_v $&spread"
alter vgain dc = 1
set spreadvalue = "$&spread"
foreach position -3 -2 -1 0 1 2 3
  let vd = $offsetvalue + $position * 0.667 * $spreadvalue
  let vp = 0.6 + vd / 2
  let vn = 0.6 - vd / 2
  set vdvalue = "$&vd"
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let stop = ($repeats + 1) * 2n
  tran 10p $&stop
  linearize v(outp) v(outn) v(rc)
  let difference = v(outp) - v(outn)
  let ones = 0
  let k = 1
  while k le $repeats
    let index = floor((k * 2n + 1.98n) / 10p + 0.5)
    if difference[index] gt 0
      let ones = ones + 1
    end
    let k = k + 1
  end
  let rcsquare = mean(v(rc) * v(rc))
  let rcmean = mean(v(rc))
  let rcrms = sqrt(rcsquare - rcmean * rcmean)
  echo "share $vdvalue $&ones $repeats"
  echo "check_measured_v $&rcrms"
  destroy all
end
.endc
.end
