sar8 attenuation of a 32-unit array with its top-plate devices, tt and 27 C

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include params.spice
.options method=gear

* bias
Vcm vcm 0 0.6
Vtail tail 0 0.025
Vdrain drain 0 0.625

* array, all bottom plates on one source
Vbottom bottom 0 dc 0 ac 1
XC1 top bottom cap_cmim w={unit_side} l={unit_side}
XC2 top bottom cap_cmim w={unit_side} l={unit_side}
XC3 top bottom cap_cmim w={unit_side} l={unit_side}
XC4 top bottom cap_cmim w={unit_side} l={unit_side}
XC5 top bottom cap_cmim w={unit_side} l={unit_side}
XC6 top bottom cap_cmim w={unit_side} l={unit_side}
XC7 top bottom cap_cmim w={unit_side} l={unit_side}
XC8 top bottom cap_cmim w={unit_side} l={unit_side}
XC9 top bottom cap_cmim w={unit_side} l={unit_side}
XC10 top bottom cap_cmim w={unit_side} l={unit_side}
XC11 top bottom cap_cmim w={unit_side} l={unit_side}
XC12 top bottom cap_cmim w={unit_side} l={unit_side}
XC13 top bottom cap_cmim w={unit_side} l={unit_side}
XC14 top bottom cap_cmim w={unit_side} l={unit_side}
XC15 top bottom cap_cmim w={unit_side} l={unit_side}
XC16 top bottom cap_cmim w={unit_side} l={unit_side}
XC17 top bottom cap_cmim w={unit_side} l={unit_side}
XC18 top bottom cap_cmim w={unit_side} l={unit_side}
XC19 top bottom cap_cmim w={unit_side} l={unit_side}
XC20 top bottom cap_cmim w={unit_side} l={unit_side}
XC21 top bottom cap_cmim w={unit_side} l={unit_side}
XC22 top bottom cap_cmim w={unit_side} l={unit_side}
XC23 top bottom cap_cmim w={unit_side} l={unit_side}
XC24 top bottom cap_cmim w={unit_side} l={unit_side}
XC25 top bottom cap_cmim w={unit_side} l={unit_side}
XC26 top bottom cap_cmim w={unit_side} l={unit_side}
XC27 top bottom cap_cmim w={unit_side} l={unit_side}
XC28 top bottom cap_cmim w={unit_side} l={unit_side}
XC29 top bottom cap_cmim w={unit_side} l={unit_side}
XC30 top bottom cap_cmim w={unit_side} l={unit_side}
XC31 top bottom cap_cmim w={unit_side} l={unit_side}
XC32 top bottom cap_cmim w={unit_side} l={unit_side}
XCATT top 0 cap_cmim w={catt_side} l={catt_side}

* top plate: comparator input while it integrates, sampling switch off
Rbias top vcm 1G
XMIN drain top tail 0 sg13_lv_nmos w={input_w} l={input_l} ng={input_ng}
XMSW top 0 vcm 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}

* the same devices without the array, driven directly to read their capacitance
Valone alone 0 dc 0.6 ac 1
XMINA drain alone tail 0 sg13_lv_nmos w={input_w} l={input_l} ng={input_ng}
XMSWA alone 0 vcm 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}

.control
set num_threads=1
ac lin 1 100meg 100meg
let beta = mag(v(top)) / mag(v(bottom))
let cdev_ff = abs(imag(valone#branch)) / (2 * pi * real(frequency)) * 1e15
echo "beta = $&beta"
echo "cdev_ff = $&cdev_ff"
.endc
.end
