sar8 comparator decision time and energy at 0.5 LSB
.param vcm={vdd/2}
.param vid=3.1m
.options method=gear

* one cycle at +3.1 mV, one at -3.1 mV, 1 ns evaluate and 1 ns reset
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
Vinp inp 0 pwl(0 {vcm+vid/2} 2.5n {vcm+vid/2} 2.52n {vcm-vid/2})
Vinn inn 0 pwl(0 {vcm-vid/2} 2.5n {vcm-vid/2} 2.52n {vcm+vid/2})
Xdut inp inn clk outp outn vdd 0 sar8_comparator
Cloadp outp 0 5f
Cloadn outn 0 5f

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdd) i(vdd)
tran 0.5p 5n

* meas prints its own "name = value" line, which would count as a figure, so its
* report goes to a file. A failed meas still reports its error on the console.
let supply = v(vdd)[0]
let half = supply/2

* each output must rise inside its own evaluation, so a wrong decision fails the meas
meas tran clk_rise_pos when v(clk)=half rise=1 > measures.log
meas tran clk_fall_pos when v(clk)=half fall=1 >> measures.log
meas tran clk_rise_neg when v(clk)=half rise=2 >> measures.log
meas tran clk_fall_neg when v(clk)=half fall=2 >> measures.log
meas tran out_rise_pos when v(outp)=half rise=1 from=clk_rise_pos to=clk_fall_pos >> measures.log
meas tran out_rise_neg when v(outn)=half rise=1 from=clk_rise_neg to=clk_fall_neg >> measures.log

* vdd energy over the first full cycle of evaluation and reset
meas tran charge_vdd integ i(vdd) from=0.99n to=2.99n >> measures.log

let decision_pos = (out_rise_pos-clk_rise_pos)*1e12
let decision_neg = (out_rise_neg-clk_rise_neg)*1e12
let decision_ps = decision_pos*(decision_pos ge decision_neg) + decision_neg*(decision_neg gt decision_pos)
let energy_fj = -charge_vdd*supply*1e15
echo "decision at +3.1 mV: $&decision_pos ps"
echo "decision at -3.1 mV: $&decision_neg ps"
echo "decision_ps = $&decision_ps"
echo "energy_fj = $&energy_fj"
.endc
.end
