sar8 comparator integration window, input pair, regeneration and clock load

* corner.spice in the run folder holds the .lib line and the .temp of the corner
.include corner.spice
.include ../../build/netlist/sar8_comparator.spice
.options method=gear

* one cycle at +3.1 mV, one at -3.1 mV, 1 ns evaluate and 1 ns reset
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 pulse(0 1.2 1n 20p 20p 980p 2n)
VINP inp 0 pwl(0 0.60155 2.5n 0.60155 2.52n 0.59845)
VINN inn 0 pwl(0 0.59845 2.5n 0.59845 2.52n 0.60155)
XC inp inn clk outp outn vdd vss sar8_comparator
CLP outp 0 5f
CLN outn 0 5f

.control
set num_threads=1
save all @n.xc.xminp.nsg13_lv_nmos[gm] @n.xc.xminp.nsg13_lv_nmos[ids] @n.xc.xminp.nsg13_lv_nmos[sid]
tran 0.5p 5n

* clock load, charge that clk delivers on its rising edge
meas tran clk_charge integ i(VCLK) from=0.99n to=1.5n

* integration window, clk 50 % until the latch common mode is 0.12 V below vdd
let lat_cm = (v(xc.latp)+v(xc.latn))/2
meas tran t_clk when v(clk)=0.6 rise=1
meas tran t_end when lat_cm=1.08 fall=1
let tint_s = t_end-t_clk

* input pair over the window
let gm_p = @n.xc.xminp.nsg13_lv_nmos[gm]
let id_p = @n.xc.xminp.nsg13_lv_nmos[ids]
let sid_p = @n.xc.xminp.nsg13_lv_nmos[sid]
meas tran gm_integral integ gm_p from=t_clk to=t_end
meas tran id_integral integ id_p from=t_clk to=t_end
meas tran sid_integral integ sid_p from=t_clk to=t_end

* xp capacitance from the discharge slope while the latch is still off
meas tran t_x when v(xc.xp)=1.0 fall=1
let dxp = deriv(v(xc.xp))
meas tran slope_x find dxp at=t_x
meas tran id_x find id_p at=t_x

* regeneration time constant from the growth of the latch difference
let lat_diff = v(xc.latn)-v(xc.latp)
meas tran t_diff_lo when lat_diff=0.02 rise=1
meas tran t_diff_hi when lat_diff=0.2 rise=1

let clk_load_ff = -clk_charge/1.2*1e15
let clk_energy_fj = -clk_charge*1.2e15
let tint = tint_s*1e12
let gm_avg_ms = gm_integral/tint_s*1e3
let gm_id = gm_integral/id_integral
let cx_ff = -id_x/slope_x*1e15
let tau_ps = (t_diff_hi-t_diff_lo)/ln(10)*1e12
let noise_sid_uv = sqrt(sid_integral)/gm_integral*1e6
echo "clk_load_ff = $&clk_load_ff"
echo "clk_energy_fj = $&clk_energy_fj"
echo "tint_ps = $&tint"
echo "gm_avg_ms = $&gm_avg_ms"
echo "gm_id = $&gm_id"
echo "cx_ff = $&cx_ff"
echo "tau_regen_ps = $&tau_ps"
echo "noise_sid_uv = $&noise_sid_uv"
.endc
.end
