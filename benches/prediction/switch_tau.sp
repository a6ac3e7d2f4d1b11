sar8 tracking time constant of the sampling switch at the top of the input range, ss and 125 C

.lib cornerMOSlv.lib mos_ss
.temp 125
.include params.spice
.options method=gear

* source steps by 10 mV with the bootstrapped gate held at vin + vgs
Vin source 0 pwl(0 {vin - 0.01} 1n {vin - 0.01} 1.001n {vin})
Vgate gate 0 {vin + switch_vgs}
XMSW top gate source 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
Cs top 0 {cs}

.control
set num_threads=1
tran 1p 10n

* error of the top plate down to 1/e of its start
let start = v(top)[0]
let final = v(source)[length(v(source)) - 1]
let edge = (start + final) / 2
let level = final - (final - start) / exp(1)
meas tran t_step when v(source)=$&edge rise=1
meas tran t_level when v(top)=$&level rise=1
let tau_ns = (t_level - t_step) * 1e9
let step_mv = (final - start) * 1e3
echo "step_mv = $&step_mv"
echo "tau_ns = $&tau_ns"
.endc
.end
