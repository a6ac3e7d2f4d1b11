namespace eval aursar::size {
    # drivers and trim switches are sized at the slowest corner for the settling
    # share; fingers no wider than this
    variable driver_corner {ss 125}
    variable driver_finger_um 2.0
}

# rms of the sampled noise on one capacitor, single-ended
proc aursar::size::ktc_noise_v {capacitance_f temperature_k} {
    variable boltzmann
    if {$capacitance_f <= 0} {
        error "kT/C of a capacitance of $capacitance_f F"
    }
    return [expr {sqrt($boltzmann * $temperature_k / $capacitance_f)}]
}

proc aursar::size::beta {cdac cpar catt} {
    return [expr {double($cdac) / ($cdac + $cpar + $catt)}]
}

proc aursar::size::mim_capacitance {kit side_um} {
    set area [aursar::kit::get $kit mim_area_f_um2]
    set perimeter [aursar::kit::get $kit mim_perimeter_f_um]
    return [expr {$area * $side_um * $side_um + $perimeter * 4.0 * $side_um}]
}

# side of a square MIM of the given capacitance, off the grid
proc aursar::size::mim_side_um {kit capacitance_f} {
    if {$capacitance_f <= 0} {
        error "no MIM capacitor of [format %.3g $capacitance_f] F"
    }
    set area [aursar::kit::get $kit mim_area_f_um2]
    set b [expr {4.0 * [aursar::kit::get $kit mim_perimeter_f_um]}]
    return [expr {(-$b + sqrt($b * $b + 4.0 * $area * $capacitance_f)) / (2.0 * $area)}]
}

# unit capacitor: the largest of the matching, thermal and kit bounds
proc aursar::size::unit_capacitor {spec} {
    set basics [basics $spec]
    set kit [dict get $spec kit]
    set grid [aursar::kit::get $kit grid_um]
    set mismatch [aursar::kit::get $kit mim_mismatch_um]
    set midscale [dict get $basics midscale_units]
    set units [dict get $basics units]
    set beta [dict get $basics beta]
    set lsb [dict get $basics lsb_v]
    variable boltzmann

    set match_area [expr {($mismatch * sqrt($midscale) / [dict get $spec matching_lsb]) ** 2}]
    set match_side [expr {sqrt($match_area)}]

    # sqrt(2kT/Cs) differential at the hottest corner, with Cs = units Cu / beta
    set noise [expr {[dict get $spec sampled_noise_lsb] * $lsb}]
    set cs_least [expr {2.0 * $boltzmann * [dict get $basics hottest_k] / ($noise * $noise)}]
    set cu_least [expr {$cs_least * $beta / $units}]
    set thermal_side [mim_side_um $kit $cu_least]

    set kit_side [aursar::kit::get $kit mim_min_side_um]
    lassign [aursar::tables::greatest [list \
        [list matching $match_side] [list thermal $thermal_side] [list kit $kit_side]]] binding side
    set side [snap_up $side $grid]
    while {$side * $side < [aursar::kit::get $kit mim_min_area_um2] - 1e-12} {
        set side [expr {$side + $grid}]
    }
    set side [format %.3f $side]
    set cu [mim_capacitance $kit $side]
    set sigma [expr {$mismatch / $side}]
    return [dict create \
        unit_side_um $side \
        unit_area_um2 [expr {$side * $side}] \
        unit_f $cu \
        unit_sigma [expr {$sigma}] \
        midscale_sigma_lsb [expr {sqrt($midscale) * $sigma}] \
        side_matching_um $match_side \
        side_thermal_um $thermal_side \
        side_kit_um $kit_side \
        binding $binding \
        cdac_f [expr {$units * $cu}]]
}

# capacitance that devices add to one top plate: the comparator's input gate while it
# integrates, and the off sampling switch with its CMOS switch at the common mode
proc aursar::size::top_plate_device_f {spec folder input_w_um switch_w_um {cmos_nmos_w_um 0.0} {cmos_pmos_w_um 0.0}} {
    set tables [tables_at $folder tt 27]
    set kit [dict get $spec kit]
    set l [aursar::kit::get $kit l_min_um]
    set vcm [dict get $spec vcm_v]
    set vdd [dict get $spec vdd_v]
    variable tail_v
    set nmos [dict get $tables nmos]
    set pmos [dict get $tables pmos]
    set gate [expr {$input_w_um * [aursar::tables::lookup $nmos cgg_f_um $l $tail_v 0.6 [expr {$vcm - $tail_v}]]}]
    set off_nmos [expr {[aursar::tables::lookup $nmos cjs_f_um $l $vcm 0.1 0]
        + [aursar::tables::lookup $nmos cgs_f_um $l $vcm 0.1 0]}]
    set off_pmos [expr {[aursar::tables::lookup $pmos cjs_f_um $l [expr {$vdd - $vcm}] 0.1 0]
        + [aursar::tables::lookup $pmos cgs_f_um $l [expr {$vdd - $vcm}] 0.1 0]}]
    set switch [expr {($switch_w_um + $cmos_nmos_w_um) * $off_nmos + $cmos_pmos_w_um * $off_pmos}]
    return [list $gate $switch]
}

# the binary array of one side: bits 6 to 1 as two equal halves, bit 0 and the
# termination unit as one unit each
proc aursar::size::dac_array {spec} {
    set bits [dict get $spec bits]
    set units {}
    for {set k [expr {$bits - 2}]} {$k >= 0} {incr k -1} {
        dict set units $k [expr {2 ** $k}]
    }
    return [dict create bit_units $units termination_units 1 \
        total [expr {[tcl::mathop::+ {*}[dict values $units]] + 1}]]
}

# a device of the given width split into fingers of at most the given width, on the
# 10 nm finger grid that the kit's PCells need
proc aursar::size::fingers {kit width_um finger_limit_um} {
    set width_um [expr {max($width_um, [aursar::kit::get $kit w_min_um])}]
    set ng [expr {max(1, int(ceil($width_um / $finger_limit_um - 1e-9)))}]
    set finger [snap_up [expr {$width_um / $ng}] 0.01]
    return [list [format %.2f [expr {$finger * $ng}]] $ng]
}

# large-signal and triode resistance per width of a device fully on, ohm um
proc aursar::size::on_resistance_w {tables type kit vdd} {
    set l [aursar::kit::get $kit l_min_um]
    set table [dict get $tables $type]
    set saturated [expr {0.75 * $vdd / [aursar::tables::lookup $table id_a_um $l 0 $vdd $vdd]}]
    set triode [aursar::tables::lookup $table ron_ohm_um $l 0 0.1 $vdd]
    return [list $saturated $triode]
}

# load of a driver: its half of the array in series with the rest of the top plate
proc aursar::size::driver_load_f {cu_f cs_f units} {
    set c_half [expr {$units * $cu_f}]
    return [expr {$c_half * ($cs_f - $c_half) / $cs_f}]
}

# time for the half of bit k to settle to the given error, for a device of the
# given width at one corner
proc aursar::size::driver_settle_s {tables type kit vdd k load_f width_um error_lsb} {
    lassign [on_resistance_w $tables $type $kit $vdd] saturated triode
    set settle [expr {max(0.0, log(2.0 ** $k / (2.0 * $error_lsb)))}]
    return [expr {$load_f * ($saturated * log(2.0) + $triode * $settle) / $width_um}]
}

# bottom-plate drivers: the half of bit k swings by vdd into its load; it slews to half
# way at the large-signal resistance and settles from there at the triode resistance,
# to dac_settling_lsb of its differential step of 2^k LSB within dac_settling_ps
proc aursar::size::drivers {spec folder array cu_f cs_f} {
    variable driver_corner
    variable driver_finger_um
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd_v]
    set window [expr {[dict get $spec dac_settling_ps] * 1e-12}]
    set target [dict get $spec dac_settling_lsb]
    set tables [tables_at $folder {*}$driver_corner]
    set result {}
    dict for {k units} [dict get $array bit_units] {
        set half [expr {$k > 0 ? $units / 2 : $units}]
        set load [driver_load_f $cu_f $cs_f $half]
        foreach type {nmos pmos} {
            set width [expr {[driver_settle_s $tables $type $kit $vdd $k $load 1.0 $target] / $window}]
            lassign [fingers $kit $width $driver_finger_um] drawn ng
            lassign [on_resistance_w $tables $type $kit $vdd] saturated triode
            dict set result $k ${type}_w_um $drawn
            dict set result $k ${type}_ng $ng
            dict set result $k ${type}_ohm [expr {$triode / $drawn}]
        }
        dict set result $k units $half
        dict set result $k load_f $load
        dict set result $k tau_s [expr {max([dict get $result $k nmos_ohm], [dict get $result $k pmos_ohm]) * $load}]
    }
    return $result
}

# Catt as drawn: a square MIM for the fixed part and one for each trim bit, and an
# NMOS switch to vss under each trim bit whose time constant with its capacitor is
# that of the bit 6 driver, so the trim adds no slower tail to the top-plate steps
proc aursar::size::trim_bank {spec folder attenuation drivers} {
    variable driver_corner
    variable driver_finger_um
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd_v]
    set grid [aursar::kit::get $kit grid_um]
    set tables [tables_at $folder {*}$driver_corner]
    lassign [on_resistance_w $tables nmos $kit $vdd] saturated triode
    set tau [dict get $drivers [expr {[dict get $spec bits] - 2}] tau_s]

    set side [snap_up [mim_side_um $kit [dict get $attenuation fixed_f]] $grid]
    set result [dict create catt_side_um $side catt_f [mim_capacitance $kit $side]]
    for {set k 0} {$k < [dict get $spec trim_bits]} {incr k} {
        set capacitance [expr {(2 ** $k) * [dict get $attenuation step_f]}]
        set side [snap_up [mim_side_um $kit $capacitance] $grid]
        set side [expr {max($side, [aursar::kit::get $kit mim_min_side_um])}]
        set drawn_f [mim_capacitance $kit $side]
        lassign [fingers $kit [expr {$triode * $drawn_f / $tau}] $driver_finger_um] width ng
        dict set result trim $k [dict create side_um $side capacitance_f $drawn_f w_um $width ng $ng]
    }
    return $result
}

# beta of the drawn array at one trim code, with the device part of Cpar and the given wiring
proc aursar::size::trim_beta {cdac_f device_f wiring_f trim code} {
    set catt [dict get $trim catt_f]
    dict for {k bit} [dict get $trim trim] {
        if {($code >> $k) & 1} {
            set catt [expr {$catt + [dict get $bit capacitance_f]}]
        }
    }
    return [beta $cdac_f [expr {$device_f + $wiring_f}] $catt]
}

# Catt: a fixed part and a binary trim that cover Cpar from the devices alone to the
# devices and the largest wiring
proc aursar::size::attenuation {spec cdac_f device_f} {
    set basics [basics $spec]
    set beta [dict get $basics beta]
    set total [expr {$cdac_f * (1.0 / $beta - 1.0)}]
    set low $device_f
    set high [expr {$device_f + [dict get $spec top_plate_wiring_max_ff] * 1e-15}]
    set estimate [expr {$device_f + [dict get $spec top_plate_wiring_ff] * 1e-15}]
    set steps [expr {2 ** [dict get $spec trim_bits] - 1}]
    set step [expr {($high - $low) / $steps}]
    set fixed [expr {$total - $high}]
    if {$fixed <= 0} {
        error "Cpar up to [format %.1f [expr {$high * 1e15}]] fF leaves no room for Catt under a total of [format %.1f [expr {$total * 1e15}]] fF"
    }
    set code [expr {$step > 0 ? int(round(($high - $estimate) / $step)) : 0}]
    return [dict create total_f $total fixed_f $fixed step_f $step code $code \
        cpar_low_f $low cpar_high_f $high cpar_estimate_f $estimate \
        cs_f [expr {$cdac_f / $beta}] \
        step_fraction [expr {$step / ($cdac_f / $beta)}]]
}
