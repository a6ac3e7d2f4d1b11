sar8 comparator latch at its balance point, ss and 125 C

.lib cornerMOSlv.lib mos_ss
.temp 125

* latp and latn held at 0.62 V, xp near vss as seen when regeneration starts
VDD vdd 0 1.2
VL lat 0 0.62
VX x 0 0.05
XMLN lat lat x 0 sg13_lv_nmos w=2u l=0.13u ng=2
XMLP lat lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.control
set num_threads=1
op
let gmn_us = @n.xmln.nsg13_lv_nmos[gm]*1e6
let gmp_us = @n.xmlp.nsg13_lv_pmos[gm]*1e6
let idn_ua = @n.xmln.nsg13_lv_nmos[ids]*1e6
echo "gmn_us = $&gmn_us"
echo "gmp_us = $&gmp_us"
echo "idn_ua = $&idn_ua"
.endc
.end
