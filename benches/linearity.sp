* linearity: AC weight of every bit half of both arrays, with the mismatch sample of the run
.include $ROOT/build/size/sar8.param
.options method=gear

Vdd vdd 0 dc {vdd} ac 1

* driver inputs; high puts a bottom plate at vss
V_p_h_6 in_p_h_6 0 dc {vdd}
V_p_l_6 in_p_l_6 0 dc {vdd}
V_p_h_5 in_p_h_5 0 dc {vdd}
V_p_l_5 in_p_l_5 0 dc {vdd}
V_p_h_4 in_p_h_4 0 dc {vdd}
V_p_l_4 in_p_l_4 0 dc {vdd}
V_p_h_3 in_p_h_3 0 dc {vdd}
V_p_l_3 in_p_l_3 0 dc {vdd}
V_p_h_2 in_p_h_2 0 dc {vdd}
V_p_l_2 in_p_l_2 0 dc {vdd}
V_p_h_1 in_p_h_1 0 dc {vdd}
V_p_l_1 in_p_l_1 0 dc {vdd}
V_p_h_0 in_p_h_0 0 dc {vdd}
V_n_h_6 in_n_h_6 0 dc {vdd}
V_n_l_6 in_n_l_6 0 dc {vdd}
V_n_h_5 in_n_h_5 0 dc {vdd}
V_n_l_5 in_n_l_5 0 dc {vdd}
V_n_h_4 in_n_h_4 0 dc {vdd}
V_n_l_4 in_n_l_4 0 dc {vdd}
V_n_h_3 in_n_h_3 0 dc {vdd}
V_n_l_3 in_n_l_3 0 dc {vdd}
V_n_h_2 in_n_h_2 0 dc {vdd}
V_n_l_2 in_n_l_2 0 dc {vdd}
V_n_h_1 in_n_h_1 0 dc {vdd}
V_n_l_1 in_n_l_1 0 dc {vdd}
V_n_h_0 in_n_h_0 0 dc {vdd}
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
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 1meg 1meg
let base = real(v(topp))
set base_p = "$&base"
let base = real(v(topn))
set base_n = "$&base"
foreach name p_h_6 p_l_6 p_h_5 p_l_5 p_h_4 p_l_4 p_h_3 p_l_3 p_h_2 p_l_2 p_h_1 p_l_1 p_h_0
  alter v_$name dc = 0
  ac lin 1 1meg 1meg
  let weight = real(v(topp)) - $base_p
  echo "weight_$name = $&weight"
  alter v_$name dc = $supply
end
foreach name n_h_6 n_l_6 n_h_5 n_l_5 n_h_4 n_l_4 n_h_3 n_l_3 n_h_2 n_l_2 n_h_1 n_l_1 n_h_0
  alter v_$name dc = 0
  ac lin 1 1meg 1meg
  let weight = real(v(topn)) - $base_n
  echo "weight_$name = $&weight"
  alter v_$name dc = $supply
end
.endc
.end
