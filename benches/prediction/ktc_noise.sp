sar8 sampled kT/C noise of one tracking side, tt and 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.include params.spice
.options method=gear

* switch on at the common mode, loaded by the sampling capacitance
Vcm source 0 dc 0.6 ac 1
Vgate gate 0 {0.6 + switch_vgs}
XMSW top gate source 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
Cs top 0 {cs}

.control
set num_threads=1

* ngspice gives the integrated noise in V rms unless sqrnoise asks for V^2
set sqrnoise

* the band runs three decades past the pole of the switch and the load
noise v(top) vcm dec 20 1 1e12
setplot noise2
let noise_uv = sqrt(onoise_total) * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
