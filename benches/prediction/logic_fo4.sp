sar8 delay of the logic's unit inverter into four of its kind, ss and 125 C

.lib cornerMOSlv.lib mos_ss
.temp 125
.include params.spice
.options method=gear

.subckt unit a y vdd scale=1
XMP y a vdd vdd sg13_lv_pmos w={gate_pmos_w*scale} l=0.13u ng=1
XMN y a 0 0 sg13_lv_nmos w={gate_nmos_w*scale} l=0.13u ng=1
.ends

* a chain of fanout 4, so the measured stage sees the input slope and the Miller load
* of its own kind; the stage from b to c is measured
Vdd vdd 0 1.2
Vin in 0 pulse(0 1.2 0.2n 50p 50p 1n 2n)
X1 in a vdd unit scale=1
X2 a b vdd unit scale=4
X3 b c vdd unit scale=16
X4 c d vdd unit scale=64
X5 d e vdd unit scale=256

.control
set num_threads=1
tran 1p 4n
meas tran rising trig v(b) val=0.6 fall=1 targ v(c) val=0.6 rise=1
meas tran falling trig v(b) val=0.6 rise=1 targ v(c) val=0.6 fall=1
let fo4_ps = (rising + falling) / 2 * 1e12
echo "fo4_ps = $&fo4_ps"
.endc
.end
