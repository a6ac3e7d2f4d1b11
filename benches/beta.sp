* beta: AC attenuation of the whole array of each side at every trim code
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
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim2 trim2 0 dc 0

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

* beta is the response to vdd with every half at vdd less that with every bottom plate
* at vss; the termination unit, which stays at vss, adds one unit as bit 0 does.
* Values pass between analyses as strings, because each analysis starts a new plot.
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
  let level = $bit0 * $supply
  alter vtrim0 dc = $&level
  let level = $bit1 * $supply
  alter vtrim1 dc = $&level
  let level = $bit2 * $supply
  alter vtrim2 dc = $&level
  foreach name p_h_6 p_l_6 n_h_6 n_l_6 p_h_5 p_l_5 n_h_5 n_l_5 p_h_4 p_l_4 n_h_4 n_l_4 p_h_3 p_l_3 n_h_3 n_l_3 p_h_2 p_l_2 n_h_2 n_l_2 p_h_1 p_l_1 n_h_1 n_l_1 p_h_0 n_h_0
    alter v_$name dc = $supply
  end
  ac lin 1 1meg 1meg
  let response = real(v(topp))
  set low_p = "$&response"
  let response = real(v(topn))
  set low_n = "$&response"
  alter v_p_h_0 dc = 0
  alter v_n_h_0 dc = 0
  ac lin 1 1meg 1meg
  let response = real(v(topp)) - $low_p
  set unit_p = "$&response"
  let response = real(v(topn)) - $low_n
  set unit_n = "$&response"
  foreach name p_h_6 p_l_6 n_h_6 n_l_6 p_h_5 p_l_5 n_h_5 n_l_5 p_h_4 p_l_4 n_h_4 n_l_4 p_h_3 p_l_3 n_h_3 n_l_3 p_h_2 p_l_2 n_h_2 n_l_2 p_h_1 p_l_1 n_h_1 n_l_1
    alter v_$name dc = 0
  end
  ac lin 1 1meg 1meg
  let beta_p = real(v(topp)) - $low_p + $unit_p
  let beta_n = real(v(topn)) - $low_n + $unit_n
  let beta = (beta_p + beta_n)/2
  let side_difference = beta_p - beta_n
  let full_scale = 2*beta*$supply
  let code = 4*$bit2 + 2*$bit1 + $bit0
  echo "beta_trim_$&code = $&beta"
  echo "full_scale_trim_$&code = $&full_scale"
  echo "side difference at trim code $&code: $&side_difference"
end
end
end
.endc
.end
