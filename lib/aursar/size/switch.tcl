namespace eval aursar::size {
    variable switch_finger_um 4.0
    variable source_step_v 0.05

    # devices of the bootstrapped switch beside the main device, set on the tracking
    # bench rather than by a bound: the CMOS switch pulls the top plate towards the
    # input while the long delay stages hold the boosted gate back, and the weak
    # discharge device lets the boosted gate fall with its cascode source, so that
    # no device sees much more than vdd
    variable switch_fixed {
        cmos_nmos_w_um 1.0
        cmos_pmos_w_um 2.0
        boot_charge_w_um 1.0
        boot_pass_w_um 2.0
        boot_pullup_w_um 0.5
        boot_follow_w_um 0.5
        boot_start_w_um 1.0
        boot_input_w_um 1.0
        boot_bottom_w_um 4.0
        boot_discharge_w_um 0.5
        boot_cascode_w_um 1.0
        boot_hold_w_um 1.0
        clock_nmos_w_um 0.6
        clock_pmos_w_um 1.2
        release_nmos_w_um 1.2
        release_pmos_w_um 2.4
        delay_nmos_w_um 0.3
        delay_pmos_w_um 0.6
        delay_l_um 1.0
        delay_stages 5
    }
}

# resistance of the switch over the source range at one corner, ohm um
proc aursar::size::switch_ron_w {tables spec vgs vsource} {
    set l [aursar::kit::get [dict get $spec kit] l_min_um]
    return [aursar::tables::lookup [dict get $tables nmos] ron_ohm_um $l $vsource 0.1 $vgs]
}

proc aursar::size::source_points {basics} {
    variable source_step_v
    set low [dict get $basics source_low_v]
    set high [dict get $basics source_high_v]
    set count [expr {int(round(($high - $low) / $source_step_v))}]
    set points {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$low + ($high - $low) * $i / double($count)}]
    }
    return $points
}

# worst Ron W over the source range at one corner, and the relative change of the
# differential sum Ron(vcm + x) + Ron(vcm - x) from x = 0 to the full swing
proc aursar::size::switch_corner {tables spec basics vgs} {
    set worst 0.0
    foreach vsource [source_points $basics] {
        set worst [expr {max($worst, [switch_ron_w $tables $spec $vgs $vsource])}]
    }
    set vcm [dict get $spec vcm_v]
    set middle [expr {2.0 * [switch_ron_w $tables $spec $vgs $vcm]}]
    set edge [expr {[switch_ron_w $tables $spec $vgs [dict get $basics source_low_v]]
        + [switch_ron_w $tables $spec $vgs [dict get $basics source_high_v]]}]
    return [list $worst [expr {abs($edge - $middle) / $middle}]]
}

proc aursar::size::boot_vgs {spec gate_f} {
    set cb [expr {[dict get $spec boot_cap_ff] * 1e-15}]
    set cp [expr {[dict get $spec boot_parasitic_ff] * 1e-15}]
    return [expr {[dict get $spec vdd_v] * $cb / ($cb + $gate_f + $cp)}]
}

# sampling switch: Ron from (N+1) ln 2 time constants in half a period at the target
# rate, and from the phase error of the signal-dependent Ron, at the worst corner
proc aursar::size::sampling_switch {spec folder cs_f} {
    variable switch_finger_um
    set basics [basics $spec]
    set kit [dict get $spec kit]
    set bits [dict get $spec bits]
    set l [aursar::kit::get $kit l_min_um]
    set tau_settle [expr {1.0 / (2.0 * [dict get $spec fs_target_msps] * 1e6) / (($bits + 1) * log(2.0))}]
    set error_v [expr {[dict get $spec switch_distortion_lsb] * [dict get $basics lsb_v]}]
    set omega [expr {2.0 * acos(-1) * [dict get $basics fin_hz]}]
    set amplitude [dict get $basics amplitude_vpd]
    set typical [tables_at $folder tt 27]

    set vgs [boot_vgs $spec 0.0]
    set width 0.0
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set rons {}
        set slopes {}
        foreach point [all_corners $kit] {
            lassign $point corner temperature
            lassign [switch_corner [tables_at $folder $corner $temperature] $spec $basics $vgs] ron slope
            lappend rons [list "$corner $temperature" $ron]
            lappend slopes [list "$corner $temperature" $slope]
        }
        lassign [aursar::tables::greatest $rons] worst_corner ron_w
        lassign [aursar::tables::greatest $slopes] slope_corner slope

        # the phase error 2 pi fin tau dRon/Ron on the differential amplitude
        set tau_distortion [expr {$slope > 0 ? $error_v / ($amplitude * $omega * $slope) : Inf}]
        lassign [aursar::tables::least [list [list settling $tau_settle] [list distortion $tau_distortion]]] binding tau
        set ron [expr {$tau / $cs_f}]
        set new_width [expr {$ron_w / $ron}]
        set gate [expr {$new_width * [aursar::tables::lookup [dict get $typical nmos] cgg_f_um $l [dict get $spec vcm_v] 0.1 $vgs]}]
        set new_vgs [boot_vgs $spec $gate]
        set converged [expr {abs($new_width - $width) <= 1e-4 * $new_width && abs($new_vgs - $vgs) < 1e-5}]
        set width $new_width
        set vgs $new_vgs
        if {$converged} break
    }
    if {!$converged} {
        error "the switch width and the bootstrap Vgs did not converge in 50 iterations"
    }

    set fingers [expr {max(1, int(ceil($width / $switch_finger_um - 1e-9)))}]
    set finger [snap_up [expr {$width / $fingers}] 0.01]
    set drawn [format %.2f [expr {$finger * $fingers}]]
    return [dict create \
        switch_w_um $drawn \
        switch_ng $fingers \
        switch_l_um $l \
        switch_vgs_v $vgs \
        switch_gate_f [expr {$drawn * [aursar::tables::lookup [dict get $typical nmos] cgg_f_um $l [dict get $spec vcm_v] 0.1 $vgs]}] \
        tau_settle_s $tau_settle \
        tau_distortion_s $tau_distortion \
        binding $binding \
        ron_w_ohm_um $ron_w \
        worst_corner $worst_corner \
        slope $slope \
        slope_corner $slope_corner \
        ron_ohm [expr {$ron_w / $drawn}] \
        tau_s [expr {$ron_w / $drawn * $cs_f}] \
        phase_rad [expr {$omega * $ron_w / $drawn * $cs_f * $slope}]]
}

# predicted time constant of the switch with its load at one corner and source voltage
proc aursar::size::switch_tau_s {folder spec corner temperature vsource width_um vgs load_f} {
    set tables [tables_at $folder $corner $temperature]
    return [expr {[switch_ron_w $tables $spec $vgs $vsource] / $width_um * $load_f}]
}

# the bootstrapped switch: the main device, the fixed devices and a square boot capacitor
proc aursar::size::switch_cell {spec} {
    variable switch_fixed
    set kit [dict get $spec kit]
    set side [snap_up [mim_side_um $kit [expr {[dict get $spec boot_cap_ff] * 1e-15}]] [aursar::kit::get $kit grid_um]]
    return [dict merge $switch_fixed [dict create boot_cap_side_um $side boot_cap_f [mim_capacitance $kit $side]]]
}
