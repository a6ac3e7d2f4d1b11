* dac_settling: the bit 6 step of both arrays through their drivers, as after a first decision with topp higher
.include $ROOT/build/size/sar8.param
.options method=gear

Vdd vdd 0 {vdd}

* the LSB and the settling window, as nodes for the control section
Vlsb lsb_node 0 {lsb_v}
Vwindow window_node 0 {dac_settling_s}

* driver inputs in the tracking state (h halves and bit 0 at vdd, l halves at vss);
* at 1 ns the p array's bit 6 h half falls to vss and the n array's l half rises to
* vdd, with the 40 ps edges of a buffer
.param edge=40p
V_p_h_6 in_p_h_6 0 pwl(0 0 1n 0 {1n+edge} {vdd})
V_p_l_6 in_p_l_6 0 {vdd}
V_p_h_5 in_p_h_5 0 0
V_p_l_5 in_p_l_5 0 {vdd}
V_p_h_4 in_p_h_4 0 0
V_p_l_4 in_p_l_4 0 {vdd}
V_p_h_3 in_p_h_3 0 0
V_p_l_3 in_p_l_3 0 {vdd}
V_p_h_2 in_p_h_2 0 0
V_p_l_2 in_p_l_2 0 {vdd}
V_p_h_1 in_p_h_1 0 0
V_p_l_1 in_p_l_1 0 {vdd}
V_p_h_0 in_p_h_0 0 0
V_n_h_6 in_n_h_6 0 0
V_n_l_6 in_n_l_6 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
V_n_h_5 in_n_h_5 0 0
V_n_l_5 in_n_l_5 0 {vdd}
V_n_h_4 in_n_h_4 0 0
V_n_l_4 in_n_l_4 0 {vdd}
V_n_h_3 in_n_h_3 0 0
V_n_l_3 in_n_l_3 0 {vdd}
V_n_h_2 in_n_h_2 0 0
V_n_l_2 in_n_l_2 0 {vdd}
V_n_h_1 in_n_h_1 0 0
V_n_l_1 in_n_l_1 0 {vdd}
V_n_h_0 in_n_h_0 0 0
Xdac topp topn in_p_h_6 in_p_l_6 in_p_h_5 in_p_l_5 in_p_h_4 in_p_l_4 in_p_h_3 in_p_l_3
+ in_p_h_2 in_p_l_2 in_p_h_1 in_p_l_1 in_p_h_0 in_n_h_6 in_n_l_6 in_n_h_5 in_n_l_5 in_n_h_4
+ in_n_l_4 in_n_h_3 in_n_l_3 in_n_h_2 in_n_l_2 in_n_h_1 in_n_l_1 in_n_h_0 trim0 trim1 trim2 vdd 0 sar8_dac
Vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
Vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

* the top-plate load of the converter: both switches open, the comparator in reset
Xswp vcm 0 topp vdd 0 sar8_switch
Xswn vcm 0 topn vdd 0 sar8_switch
Xcmp topp topn 0 outp outn vdd 0 sar8_comparator
Vcm vcm 0 {vdd/2}

* the open top plates need a DC path for the operating point; at 1 MHz this reads
* well under a ppm off
Rbiasp topp vcm 1G
Rbiasn topn vcm 1G

* each weight is the top-plate response to vdd with that half alone at vdd, less the
* response with every bottom plate at vss, which holds the coupling through the
* switches and the comparator
.control
set num_threads=1
tran 1p 5n
let lsb = v(lsb_node)[0]
let window = v(window_node)[0]
let supply = v(vdd)[0]
let half = supply/2
let top_diff = v(topp) - v(topn)
meas tran start when v(in_p_h_6)=half rise=1
meas tran initial find top_diff at=0.9n
meas tran final find top_diff at=4.9n
let step_lsb = abs(final - initial)/lsb
let error = abs(top_diff - final)/lsb
let t_error = start + window
meas tran error_at_window find error at=$&t_error
let error_lsb = error_at_window
meas tran settled when error=0.25 cross=last
let settle_ps = (settled - start)*1e12
echo "step_lsb = $&step_lsb"
echo "settle_ps = $&settle_ps"
echo "error_lsb = $&error_lsb"
.endc
.end
