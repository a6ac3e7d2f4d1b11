sar8 comparator reset and memory at ss and 125 C

.lib cornerMOSlv.lib mos_ss
.include ../../build/netlist/sar8_comparator.spice
.temp 125
.options method=gear

* 600 ps cycle with about 190 ps of reset, input sign alternating every cycle
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 pulse(0 1.2 1n 20p 20p 370p 600p)
VINP inp 0 pwl(0 0.60155 1.35n 0.60155 1.37n 0.59845 1.95n 0.59845 1.97n 0.60155 2.55n 0.60155 2.57n 0.59845)
VINN inn 0 pwl(0 0.59845 1.35n 0.59845 1.37n 0.60155 1.95n 0.60155 1.97n 0.59845 2.55n 0.59845 2.57n 0.60155)
XC inp inn clk outp outn vdd vss sar8_comparator
CLP outp 0 5f
CLN outn 0 5f

.control
set num_threads=1
tran 0.5p 3.6n
meas tran d1 trig v(clk) val=0.6 rise=1 targ v(outp) val=0.6 rise=1
meas tran d2 trig v(clk) val=0.6 rise=2 targ v(outn) val=0.6 rise=1
meas tran d3 trig v(clk) val=0.6 rise=3 targ v(outp) val=0.6 rise=2
meas tran d4 trig v(clk) val=0.6 rise=4 targ v(outn) val=0.6 rise=2

* reset to 95 % of vdd and outputs below 5 % of vdd
meas tran rx trig v(clk) val=0.6 fall=1 targ v(xc.xp) val=1.14 rise=1
meas tran rl trig v(clk) val=0.6 fall=1 targ v(xc.latp) val=1.14 rise=1
meas tran ro trig v(clk) val=0.6 fall=1 targ v(outp) val=0.06 fall=1

let d1_ps = d1*1e12
let d2_ps = d2*1e12
let d3_ps = d3*1e12
let d4_ps = d4*1e12
let reset_x_ps = rx*1e12
let reset_lat_ps = rl*1e12
let reset_out_ps = ro*1e12
echo "decision_1_ps = $&d1_ps"
echo "decision_2_ps = $&d2_ps"
echo "decision_3_ps = $&d3_ps"
echo "decision_4_ps = $&d4_ps"
echo "reset_x_ps = $&reset_x_ps"
echo "reset_lat_ps = $&reset_lat_ps"
echo "reset_out_ps = $&reset_out_ps"
.endc
.end
