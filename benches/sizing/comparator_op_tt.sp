sar8 comparator input pair at the integration bias, tt and 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27

* clk high, inputs at the common mode, xp and xn held at the middle of their fall
VCLK clk 0 1.2
VIN in 0 0.6
VX x 0 0.8
XMTAIL tail clk 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
XMINP x in tail 0 sg13_lv_nmos w=12u l=0.13u ng=4
XMINN x in tail 0 sg13_lv_nmos w=12u l=0.13u ng=4
XMDUM1 tail 0 tail 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMDUM2 tail 0 tail 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
set num_threads=1
op
let id_ua = @n.xminp.nsg13_lv_nmos[ids]*1e6
let gm_ms = @n.xminp.nsg13_lv_nmos[gm]*1e3
let gm_id = @n.xminp.nsg13_lv_nmos[gm]/@n.xminp.nsg13_lv_nmos[ids]
let gamma = @n.xminp.nsg13_lv_nmos[sid]/(4*1.380649e-23*300.15*@n.xminp.nsg13_lv_nmos[gm])
let tail_mv = v(tail)*1e3
echo "id_ua = $&id_ua"
echo "gm_ms = $&gm_ms"
echo "gm_id = $&gm_id"
echo "gamma = $&gamma"
echo "tail_mv = $&tail_mv"
.endc
.end
