* fft noise: the comparator's input-referred noise for the fft segments, from .noise at its static integration point and the integration time
.include @HEADER@
.include @NETLIST@
.include noise.spice
.options method=gear
.csparam ktc_v2={ktc_v2}

* static integration point of a copy of the comparator for .noise: clk high, latch
* nodes held at vdd, the differential current out
Vcopies copies 0 {vdd}
Vsclk sclk 0 {vdd}
Vscm scm 0 {vcm}
Vsd sinp scm dc 0 ac 1
Xstat sinp scm sclk sop son copies 0 sar8_comparator
Vholdp xstat.latp copies 0
Vholdn xstat.latn copies 0
Hp sa 0 Vholdp 1
Hn sout sa Vholdn -1

* a second copy clocked once, for the integration time at zero input
Vint iclk 0 pulse(0 {vdd} 100p 20p 20p 10u 20u)
Xint scm scm iclk iop ion copies 0 sar8_comparator
Ciop iop 0 5f
Cion ion 0 5f

.control
set num_threads=1
* comparator noise: the input-referred density at the static integration point
* over the integration time, as in the comparator noise bench
op
noise v(sout) Vsd dec 20 1e7 1e10
setplot noise1
let band = (frequency ge 1e8) and (frequency le 3e9)
let density = inoise_spectrum * inoise_spectrum
let white = mean(density * band) / mean(band)
set white_value = "$&white"
tran 10p 1n
let latchsum = v(xint.latp) + v(xint.latn)
meas tran t_clock when v(iclk)=0.6 rise=1
meas tran t_latch when latchsum=2.16 fall=1
let integration = t_latch - t_clock
let comparator_v = sqrt($white_value / (2 * integration))
let side_v = sqrt(comparator_v * comparator_v / 2 + ktc_v2)
echo "fft_noise: comparator_noise_v $&comparator_v integration_s $&integration side_v $&side_v"

.endc
.end
