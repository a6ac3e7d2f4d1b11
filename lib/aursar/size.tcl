package require aursar::kit
package require aursar::tables

namespace eval aursar::size {
    variable boltzmann 1.380649e-23

    # comparator devices other than the input pair and the tail; they are set by
    # the regeneration and the reset of the latch, not by the noise target
    variable comparator_fixed {
        dummy_w_um 1.0 dummy_ng 1
        latchn_w_um 2.0 latchn_ng 2
        latchp_w_um 0.5 latchp_ng 1
        resetl_w_um 1.5 resetl_ng 1
        resetx_w_um 1.0 resetx_ng 1
        invn_w_um 0.5 invn_ng 1
        invp_w_um 2.0 invp_ng 2
    }
    variable comparator_fingers 4
    variable comparator_step_um 1.0

    # integration-phase model of the comparator: the tail settles near vss, xp and xn
    # start 0.1 V above vdd from clock feedthrough and the window ends when the latch
    # common mode has fallen by a tenth of vdd
    variable tail_v 0.025
    variable feedthrough_v 0.1
    variable latch_overdrive_v 0.1
    variable latch_fall 0.1

    # the comparator decides its 0.5 LSB input at ss and the hottest temperature
    variable decision_corner {ss 125}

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

    # drivers and trim switches are sized at the slowest corner for the settling
    # share; fingers no wider than this
    variable driver_corner {ss 125}
    variable driver_finger_um 2.0

    # logic: every gate is drawn in multiples of one unit inverter; the timing of the
    # logic is set at the slowest corner
    variable gate_nmos_w_um 0.3
    variable logic_corner {ss 125}

    # clear waits this many stages after clk rises, past the closing of the output
    # register's master latch two stages after clk
    variable transfer_stages 4

    # the sampling switch turns off through its clock inverter, clkd, the release
    # nand, boost and the discharge device; the first clkc waits for these and for
    # the two gates of the switch clock
    variable switch_off_stages 7

    # scales of the gates on the loop: the mutex and the idle nor on the comparator
    # outputs, the end of the evaluation, the late copy of clkc, the grants to every
    # latch pair and the gate that makes clkc, the ready gate of the settling waits
    # and the timeout, and the pointers
    variable logic_scales {
        mutex_scale 3.0
        idle_scale 3.0
        end_scale 3.0
        clkcd_scale 2.0
        set_scale 1.5
        clkc_gate_scale 4.0
        wait_scale 3.0
        pointer_scale 2.0
    }

    # a decision that nothing has answered this many 0.5 LSB decision times after
    # clkc rose, beside the path from an answer to the falling clkc, is forced to 1;
    # a timeout shorter than that path would run out on every decision. The
    # conversion is given with and without one such decision.
    variable timeout_decisions 1.5

    # the comparator decides a 32 LSB residue in about half the time of a 0.5 LSB one
    # (136 and 275 ps extracted at ss and 125 C)
    variable fastest 0.5

    # the comparator's outputs fall within the reset of xp, but its latch still holds
    # part of the last decision: the extracted comparator at ss and 125 C repeated it
    # after 200 ps of reset and matched a full reset after 400 ps, so clkc stays low
    # for at least this many resets of xp
    variable memory_ratio 2.0

    # the effective-current model times the gates of the loop slower than the logic
    # bench does: one conversion at ss and 125 C with no settling wait gave a bit
    # cycle of 0.90 of the model's, so the loop is timed with currents 1/0.90 as large
    variable gate_ratio 0.90

    # the logic bench drives each half of the array as one inverter into a lumped
    # load, whose buffer and driver settle this much slower than the tool's model,
    # because the buffer's slow edge and the triode tail stretch the step
    variable driver_ratio 1.6

    # the conversion is held to half a period at the corners of the specification;
    # ss at -40 C is none of them, and its comparator is threshold-limited
    variable timing_corners {{tt tt 27} {ss_hot ss 125} {ff_cold ff -40}}
}

proc aursar::size::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

proc aursar::size::snap_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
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

# drain junction area per width of a device of ng fingers against the single finger
# of the tables, from the kit's own area formulas
proc aursar::size::drain_area_ratio {kit ng} {
    set end [aursar::kit::get $kit diffusion_end_um]
    set inner [aursar::kit::get $kit diffusion_inner_um]
    if {$ng % 2} {
        set area [expr {($end + ($ng - 1) / 2.0 * $inner) / $ng}]
    } else {
        set area [expr {$inner / 2.0}]
    }
    return [expr {$area / $end}]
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

proc aursar::size::tables_at {folder corner temperature} {
    return [list \
        nmos [aursar::tables::load $folder nmos $corner $temperature] \
        pmos [aursar::tables::load $folder pmos $corner $temperature]]
}

proc aursar::size::all_corners {kit} {
    set result {}
    foreach corner [aursar::kit::get $kit corners] {
        foreach temperature [aursar::kit::get $kit temperatures] {
            lappend result [list $corner $temperature]
        }
    }
    return $result
}

# figures common to every derivation
proc aursar::size::basics {spec} {
    dict with spec {}
    set lsb [expr {$full_scale_vppd / (2.0 ** $bits)}]
    set beta [expr {$full_scale_vppd / (2.0 * $vdd_v)}]
    set swing [expr {$full_scale_vppd / 4.0}]
    return [dict create \
        lsb_v $lsb \
        beta $beta \
        units [expr {2 ** ($bits - 1)}] \
        midscale_units [expr {2 ** ($bits - 1) - 1}] \
        source_low_v [expr {$vcm_v - $swing}] \
        source_high_v [expr {$vcm_v + $swing}] \
        amplitude_vpd [expr {$full_scale_vppd / 2.0 * 10.0 ** ($input_dbfs / 20.0)}] \
        fin_hz [expr {double($fin_bin) / $fft_points * $fs_target_msps * 1e6}] \
        hottest_k [kelvin [tcl::mathfunc::max {*}[aursar::kit::get $kit temperatures]]]]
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

# operating point of the integration phase, per width of each device
proc aursar::size::comparator_point {tables spec} {
    variable tail_v
    variable feedthrough_v
    variable latch_overdrive_v
    variable latch_fall
    set kit [dict get $spec kit]
    set l [aursar::kit::get $kit l_min_um]
    set vdd [dict get $spec vdd_v]
    set vcm [dict get $spec vcm_v]
    set nmos [dict get $tables nmos]
    set pmos [dict get $tables pmos]

    # xp falls from the feedthrough peak to one latch threshold and an overdrive
    # below the latch common mode at the end of the window
    set latch_end [expr {$vdd * (1.0 - $latch_fall)}]
    set vth [aursar::tables::lookup $nmos vth_v $l 0.6 0.6 0.6]
    set x_end [expr {$latch_end - $vth - $latch_overdrive_v}]
    set vth [aursar::tables::lookup $nmos vth_v $l $x_end 0.6 0.6]
    set x_end [expr {$latch_end - $vth - $latch_overdrive_v}]
    set dvx [expr {$vdd + $feedthrough_v - $x_end}]
    set x_middle [expr {($vdd + $x_end) / 2.0}]

    set vgs [expr {$vcm - $tail_v}]
    set vds [expr {$x_middle - $tail_v}]
    set id [aursar::tables::lookup $nmos id_a_um $l $tail_v $vds $vgs]
    set gm_id [aursar::tables::lookup $nmos gm_id $l $tail_v $vds $vgs]
    set sid [aursar::tables::lookup $nmos sid_a2hz_um $l $tail_v $vds $vgs]
    variable comparator_fingers
    set pair_drain [expr {[aursar::tables::lookup $nmos cdd_f_um $l $tail_v $vds $vgs]
        + [drain_area_ratio $kit $comparator_fingers] * [aursar::tables::lookup $nmos cjd_f_um $l $tail_v $vds $vgs]}]

    # the latch nmos source and the reset pmos drain sit on xp, both off
    set latch_vgs [expr {$vdd - $x_middle}]
    set latch_source [expr {[aursar::tables::lookup $nmos cgs_f_um $l $x_middle [expr {$vdd - $x_middle}] $latch_vgs]
        + [aursar::tables::lookup $nmos cjs_f_um $l $x_middle [expr {$vdd - $x_middle}] $latch_vgs]}]
    set reset_drain [expr {[aursar::tables::lookup $pmos cgd_f_um $l 0 [expr {$vdd - $x_middle}] 0]
        + [aursar::tables::lookup $pmos cjd_f_um $l 0 [expr {$vdd - $x_middle}] 0]}]

    # latp near vdd: gates of the other latch pair and the output inverter, drains of
    # the latch and the reset device
    set half [expr {$vdd / 2.0}]
    set ngate [aursar::tables::lookup $nmos cgg_f_um $l 0 $half $half]
    set pgate [aursar::tables::lookup $pmos cgg_f_um $l 0 $half $half]
    set ndrain [expr {[aursar::tables::lookup $nmos cdd_f_um $l 0 $half $half] + [aursar::tables::lookup $nmos cjd_f_um $l 0 $half $half]}]
    set pdrain [expr {[aursar::tables::lookup $pmos cdd_f_um $l 0 $half 0] + [aursar::tables::lookup $pmos cjd_f_um $l 0 $half 0]}]
    return [dict create id $id gm_id $gm_id sid $sid pair_drain $pair_drain \
        latch_source $latch_source reset_drain $reset_drain \
        ngate $ngate pgate $pgate ndrain $ndrain pdrain $pdrain \
        dvx $dvx dvlat [expr {$vdd * $latch_fall}]]
}

# noise and integration time of the comparator with input pair width w
proc aursar::size::comparator_model {point sizes width temperature_k {wiring_x_f 0.0} {wiring_latch_f 0.0}} {
    variable boltzmann
    dict with point {}
    set cx [expr {$width * $pair_drain + [dict get $sizes latchn_w_um] * $latch_source
        + [dict get $sizes resetx_w_um] * $reset_drain + $wiring_x_f}]
    set clat [expr {$wiring_latch_f + ([dict get $sizes latchn_w_um] + [dict get $sizes invn_w_um]) * $ngate
        + ([dict get $sizes latchp_w_um] + [dict get $sizes invp_w_um]) * $pgate
        + [dict get $sizes latchn_w_um] * $ndrain
        + ([dict get $sizes latchp_w_um] + [dict get $sizes resetl_w_um]) * $pdrain}]
    set charge [expr {$cx * $dvx + $clat * $dvlat}]
    set gamma [expr {$sid / (4.0 * $boltzmann * $temperature_k * $gm_id * $id)}]
    set noise [expr {sqrt(4.0 * $boltzmann * $temperature_k * $gamma / ($gm_id * $charge))}]
    return [dict create noise_v $noise integration_s [expr {$charge / ($width * $id)}] \
        cx_f $cx clat_f $clat charge_c $charge gamma $gamma gm_id $gm_id]
}

# input pair: the least width on the finger grid that meets the noise target at every
# corner and the integration time at the decision corner, both with the wiring of the
# last extraction on xp, xn, latp and latn
proc aursar::size::comparator {spec folder} {
    variable comparator_fixed
    variable comparator_fingers
    variable comparator_step_um
    set basics [basics $spec]
    set kit [dict get $spec kit]
    set target_v [expr {[dict get $spec comparator_noise_lsb] * [dict get $basics lsb_v]}]
    set target_s [expr {[dict get $spec comparator_integration_ps] * 1e-12}]
    set sizes $comparator_fixed
    set wiring [list [expr {[dict get $spec comparator_wiring_x_ff] * 1e-15}] \
        [expr {[dict get $spec comparator_wiring_latch_ff] * 1e-15}]]

    variable decision_corner
    set points {}
    foreach corner [all_corners $kit] {
        lassign $corner name temperature
        lappend points [list $name $temperature [comparator_point [tables_at $folder $name $temperature] $spec]]
    }
    lassign $decision_corner slow_corner slow_temperature
    set slow [comparator_point [tables_at $folder $slow_corner $slow_temperature] $spec]

    set noise_width {}
    set speed_width {}
    for {set width $comparator_step_um} {$width <= 64.0} {set width [expr {$width + $comparator_step_um}]} {
        set noises {}
        foreach entry $points {
            lassign $entry name temperature point
            set model [comparator_model $point $sizes $width [kelvin $temperature] {*}$wiring]
            lappend noises [list "$name $temperature" [dict get $model noise_v]]
        }
        lassign [aursar::tables::greatest $noises] noise_corner noise
        set time_corner $decision_corner
        set time [dict get [comparator_model $slow $sizes $width [kelvin $slow_temperature] {*}$wiring] integration_s]
        if {$noise_width eq "" && $noise <= $target_v} {
            set noise_width $width
            set noise_at [list $noise_corner $noise]
        }
        if {$speed_width eq "" && $time <= $target_s} {
            set speed_width $width
            set speed_at [list $time_corner $time]
        }
        if {$noise_width ne "" && $speed_width ne ""} break
    }
    if {$noise_width eq ""} {
        error "no input pair up to 64 um meets the comparator noise target of [format %.3g $target_v] V"
    }
    if {$speed_width eq ""} {
        error "no input pair up to 64 um meets the integration time of [dict get $spec comparator_integration_ps] ps"
    }
    lassign [aursar::tables::greatest [list [list noise $noise_width] [list integration $speed_width]]] binding width
    set width [format %.2f $width]
    dict set sizes input_w_um $width
    dict set sizes input_ng $comparator_fingers
    dict set sizes tail_w_um $width
    dict set sizes tail_ng $comparator_fingers
    dict set sizes l_um [aursar::kit::get $kit l_min_um]

    # the pair's threshold makes a cold corner the slowest, which the decision corner
    # does not hold, so the slowest point is reported beside it
    set times {}
    foreach entry $points {
        lassign $entry name temperature point
        set model [comparator_model $point $sizes $width [kelvin $temperature] {*}$wiring]
        lappend times [list "$name $temperature" [dict get $model integration_s]]
    }
    set slowest [aursar::tables::greatest $times]

    # the schematic figures leave the wiring out, so that the schematic bench can hold them
    set typical [comparator_point [tables_at $folder tt 27] $spec]
    set model [comparator_model $typical $sizes $width [kelvin 27]]
    set wired [comparator_model $slow $sizes $width [kelvin $slow_temperature] {*}$wiring]
    return [dict create sizes $sizes binding $binding \
        noise_width_um $noise_width noise_at $noise_at \
        speed_width_um $speed_width speed_at $speed_at \
        typical $model wired $wired slowest $slowest]
}

proc aursar::size::comparator_noise_v {spec folder corner temperature sizes} {
    set point [comparator_point [tables_at $folder $corner $temperature] $spec]
    return [dict get [comparator_model $point $sizes [dict get $sizes input_w_um] [kelvin $temperature]] noise_v]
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

# the bootstrapped switch: the main device, the fixed devices and a square boot capacitor
proc aursar::size::switch_cell {spec} {
    variable switch_fixed
    set kit [dict get $spec kit]
    set side [snap_up [mim_side_um $kit [expr {[dict get $spec boot_cap_ff] * 1e-15}]] [aursar::kit::get $kit grid_um]]
    return [dict merge $switch_fixed [dict create boot_cap_side_um $side boot_cap_f [mim_capacitance $kit $side]]]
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

# every derivation, in the order that each needs the last
proc aursar::size::derive {spec folder} {
    set basics [basics $spec]
    set unit [unit_capacitor $spec]
    set cdac [dict get $unit cdac_f]
    set cs [expr {$cdac / [dict get $basics beta]}]
    set switch [sampling_switch $spec $folder $cs]
    set cell [switch_cell $spec]
    set comparator [comparator $spec $folder]
    lassign [top_plate_device_f $spec $folder \
        [dict get $comparator sizes input_w_um] [dict get $switch switch_w_um] \
        [dict get $cell cmos_nmos_w_um] [dict get $cell cmos_pmos_w_um]] gate junction
    set attenuation [attenuation $spec $cdac [expr {$gate + $junction}]]
    set array [dac_array $spec]
    if {[dict get $array total] != [dict get $basics units]} {
        error "the array holds [dict get $array total] units, not [dict get $basics units]"
    }
    set drivers [drivers $spec $folder $array [dict get $unit unit_f] $cs]
    set trim [trim_bank $spec $folder $attenuation $drivers]
    set logic [logic $spec $folder $comparator $drivers $cell]
    return [dict create basics $basics unit $unit switch $switch switch_cell $cell comparator $comparator \
        device_gate_f $gate device_switch_f $junction attenuation $attenuation \
        array $array drivers $drivers trim $trim logic $logic]
}

proc aursar::size::scaled {value scale digits} {
    return [format %.${digits}f [expr {$value * $scale}]]
}

# the sizes file: 'key value' lines, each group under comments that give its source
proc aursar::size::format_sizes {spec derived} {
    dict with derived {}
    set out "# written by aursar size (lib/aursar/size.tcl) from the specification and the tables; edit neither this file nor its copies\n"

    append out "\n# unit capacitor: matching bound [scaled [dict get $unit side_matching_um] 1 3] um, thermal bound [scaled [dict get $unit side_thermal_um] 1 3] um, kit bound [scaled [dict get $unit side_kit_um] 1 3] um; the [dict get $unit binding] bound holds\n"
    append out "# sigma of one unit [scaled [dict get $unit unit_sigma] 100 3] %, of the mid-scale code width [scaled [dict get $unit midscale_sigma_lsb] 1 3] LSB\n"
    append out "unit_side_um [dict get $unit unit_side_um]\n"
    append out "unit_ff [scaled [dict get $unit unit_f] 1e15 4]\n"
    append out "units_per_side [dict get $basics units]\n"
    append out "cdac_ff [scaled [dict get $unit cdac_f] 1e15 2]\n"

    append out "\n# full scale [dict get $spec full_scale_vppd] V peak to peak differential, LSB [scaled [dict get $basics lsb_v] 1e3 3] mV\n"
    append out "beta [format %.4f [dict get $basics beta]]\n"
    append out "cs_ff [scaled [dict get $attenuation cs_f] 1e15 2]\n"

    append out "\n# sampling switch: tau [scaled [dict get $switch tau_settle_s] 1e9 4] ns for settling at [dict get $spec fs_target_msps] MS/s, [scaled [dict get $switch tau_distortion_s] 1e9 4] ns for a phase error of [dict get $spec switch_distortion_lsb] LSB; the [dict get $switch binding] bound holds\n"
    append out "# worst Ron W [scaled [dict get $switch ron_w_ohm_um] 1 1] ohm um at [dict get $switch worst_corner] C over sources [scaled [dict get $basics source_low_v] 1 2] to [scaled [dict get $basics source_high_v] 1 2] V; dRon/Ron [scaled [dict get $switch slope] 1 4] at [dict get $switch slope_corner] C\n"
    append out "# bootstrap Vgs from [dict get $spec boot_cap_ff] fF against [scaled [dict get $switch switch_gate_f] 1e15 2] fF of gate and [dict get $spec boot_parasitic_ff] fF of parasitics\n"
    append out "switch_w_um [dict get $switch switch_w_um]\n"
    append out "switch_ng [dict get $switch switch_ng]\n"
    append out "switch_l_um [dict get $switch switch_l_um]\n"
    append out "switch_vgs_v [format %.4f [dict get $switch switch_vgs_v]]\n"
    append out "switch_ron_ohm [scaled [dict get $switch ron_ohm] 1 1]\n"
    append out "switch_tau_ns [scaled [dict get $switch tau_s] 1e9 4]\n"
    append out "switch_phase_mrad [scaled [dict get $switch phase_rad] 1e3 3]\n"
    append out "boot_cap_ff [dict get $spec boot_cap_ff]\n"
    append out "# boot capacitor drawn as a square MIM of [scaled [dict get $switch_cell boot_cap_f] 1e15 1] fF; the other devices are fixed in the tool\n"
    append out "boot_cap_side_um [format %.3f [dict get $switch_cell boot_cap_side_um]]\n"
    foreach {key value} [dict get $switch_cell] {
        if {$key ni {boot_cap_side_um boot_cap_f}} {
            append out "$key $value\n"
        }
    }

    set typical [dict get $comparator typical]
    lassign [dict get $comparator noise_at] noise_corner noise_value
    lassign [dict get $comparator speed_at] speed_corner speed_value
    append out "\n# comparator input pair: noise target [dict get $spec comparator_noise_lsb] LSB met from [dict get $comparator noise_width_um] um ([scaled $noise_value 1e6 1] uV at $noise_corner C),\n"
    append out "# integration within [dict get $spec comparator_integration_ps] ps from [dict get $comparator speed_width_um] um ([scaled $speed_value 1e12 1] ps at $speed_corner C); the [dict get $comparator binding] bound holds\n"
    append out "# with wiring of [dict get $spec comparator_wiring_x_ff] fF on xp and [dict get $spec comparator_wiring_latch_ff] fF on latp\n"
    lassign [dict get $comparator slowest] slowest_corner slowest_time
    append out "# integration at the slowest corner: [scaled $slowest_time 1e12 1] ps at $slowest_corner C, which the integration share does not hold\n"
    append out "# at tt and 27 C: gm/ID [scaled [dict get $typical gm_id] 1 2], gamma [scaled [dict get $typical gamma] 1 3], Cx [scaled [dict get $typical cx_f] 1e15 2] fF, Clat [scaled [dict get $typical clat_f] 1e15 2] fF, Q [scaled [dict get $typical charge_c] 1e15 2] fC\n"
    foreach key {l_um tail_w_um tail_ng input_w_um input_ng dummy_w_um dummy_ng latchn_w_um latchn_ng
            latchp_w_um latchp_ng resetl_w_um resetl_ng resetx_w_um resetx_ng invn_w_um invn_ng invp_w_um invp_ng} {
        append out "$key [dict get $comparator sizes $key]\n"
    }
    append out "# schematic figures at tt and 27 C, without wiring\n"
    append out "comparator_noise_uv [scaled [dict get $typical noise_v] 1e6 1]\n"
    append out "comparator_integration_ps [scaled [dict get $typical integration_s] 1e12 1]\n"

    append out "\n# Catt: Cpar + Catt = [scaled [dict get $attenuation total_f] 1e15 2] fF; devices [scaled $device_gate_f 1e15 2] fF of comparator gate and [scaled $device_switch_f 1e15 2] fF of switch at tt and 27 C\n"
    append out "# the trim covers Cpar from [scaled [dict get $attenuation cpar_low_f] 1e15 1] to [scaled [dict get $attenuation cpar_high_f] 1e15 1] fF, one step moves the full scale by [scaled [dict get $attenuation step_fraction] 100 2] %\n"
    append out "cpar_device_ff [scaled [expr {$device_gate_f + $device_switch_f}] 1e15 2]\n"
    append out "cpar_estimate_ff [scaled [dict get $attenuation cpar_estimate_f] 1e15 2]\n"
    append out "catt_fixed_ff [scaled [dict get $attenuation fixed_f] 1e15 2]\n"
    append out "catt_step_ff [scaled [dict get $attenuation step_f] 1e15 2]\n"
    append out "trim_bits [dict get $spec trim_bits]\n"
    append out "trim_code [dict get $attenuation code]\n"
    append out "# drawn: Catt [scaled [dict get $trim catt_f] 1e15 2] fF, each trim NMOS as fast as the bit 6 driver\n"
    append out "catt_side_um [format %.3f [dict get $trim catt_side_um]]\n"
    dict for {k bit} [dict get $trim trim] {
        append out "trim_${k}_side_um [format %.3f [dict get $bit side_um]]\n"
        append out "trim_${k}_ff [scaled [dict get $bit capacitance_f] 1e15 2]\n"
        append out "trim_${k}_w_um [dict get $bit w_um]\n"
        append out "trim_${k}_ng [dict get $bit ng]\n"
    }
    set device_f [expr {$device_gate_f + $device_switch_f}]
    append out "# beta of the drawn array at each trim code, with the device part of Cpar and no wiring\n"
    for {set code 0} {$code < 2 ** [dict get $spec trim_bits]} {incr code} {
        append out "beta_trim_$code [format %.4f [trim_beta [dict get $unit cdac_f] $device_f 0.0 $trim $code]]\n"
    }

    append out "\n# array of each side: bits [expr {[dict get $spec bits] - 2}] to 1 as two halves, bit 0 and the termination as one unit\n"
    dict for {k units} [dict get $array bit_units] {
        append out "bit_${k}_units $units\n"
    }
    append out "termination_units [dict get $array termination_units]\n"

    append out "\n# bottom-plate drivers at [join $aursar::size::driver_corner { }] C: bit k settles 2^k LSB to [dict get $spec dac_settling_lsb] LSB in [dict get $spec dac_settling_ps] ps\n"
    dict for {k driver} $drivers {
        append out "# bit $k: each driver moves [dict get $driver units] unit[expr {[dict get $driver units] == 1 ? {} : {s}}], load [scaled [dict get $driver load_f] 1e15 1] fF, tau [scaled [dict get $driver tau_s] 1e12 1] ps\n"
        foreach key {nmos_w_um nmos_ng pmos_w_um pmos_ng} {
            append out "driver_${k}_$key [dict get $driver $key]\n"
        }
    }
    append out [format_logic $spec $logic]
    return $out
}

# the logic's part of the sizes file
proc aursar::size::format_logic {spec logic} {
    variable logic_corner
    variable switch_off_stages
    variable timeout_decisions
    set corner [join $logic_corner { }]
    dict with logic {}
    set out "\n# logic: unit inverter of [format %.2f $nmos_w_um] um nmos and [format %.2f $pmos_w_um] um pmos, as strong as each other at tt and 27 C; every gate\n"
    append out "# is drawn in multiples of it, and every net between gates carries [dict get $spec logic_wiring_ff] fF of wiring. At $corner C by the\n"
    append out "# effective-current model the unit takes [scaled $cin_f 1e15 2] fF, a stage into one unit and the wiring [scaled [dict get $timing stage_s] 1e12 1] ps,\n"
    append out "# and FO4 without wiring [scaled $fo4_s 1e12 1] ps ([scaled $fo4_tt_s 1e12 1] ps at tt and 27 C)\n"
    append out "gate_nmos_w_um [format %.2f $nmos_w_um]\n"
    append out "gate_pmos_w_um [format %.2f $pmos_w_um]\n"
    append out "logic_stage_ps [scaled [dict get $timing stage_s] 1e12 1]\n"
    append out "logic_fo4_ps [scaled $fo4_s 1e12 1]\n"
    append out "# gates on the loop: the mutex and the idle nor on the comparator outputs, the end of the evaluation, the late copy of clkc,\n"
    append out "# the grants to every latch pair, the clkc gate, the ready gate of the waits and the timeout, and the pointers\n"
    foreach key {mutex_scale idle_scale end_scale clkcd_scale set_scale grant_first_scale grant_scale clkc_gate_scale wait_scale pointer_scale} {
        append out "$key [format %.2f [set $key]]\n"
    }
    append out "# a grant left from the last decision falls [scaled [dict get $timing stale_margin_s] 1e12 1] ps before the late copy of clkc rises,\n"
    append out "# and the next pointer is set [scaled [dict get $timing pointer_margin_s] 1e12 1] ps before the next grant of a 32 LSB residue reaches the pairs\n"
    append out "# one bit cycle at $corner C: outp to the falling clkc [scaled [dict get $timing fall_s] 1e12 1] ps after the comparator's [dict get $spec comparator_decision_ps] ps,\n"
    append out "# then the comparator's outputs back low and the idle nor [scaled [dict get $timing reset_path_s] 1e12 1] ps (latp to mid-supply [scaled [dict get $timing latch_reset_s] 1e12 1] ps);\n"
    append out "# clkc stays low [scaled [dict get $timing clkc_low_s] 1e12 1] ps against $aursar::size::memory_ratio resets of xp of [scaled [dict get $timing xp_reset_s] 1e12 1] ps each\n"
    append out [format_taper clkc $clkc "clkc: [scaled $clkc_total_f 1e15 1] fF, of which [scaled $clkc_load_f 1e15 1] fF are comparator clock gates"]
    append out "# timeout: [format %.1f $timeout_decisions] decisions of a 0.5 LSB input and the path from an answer to the falling clkc, [scaled [dict get $timing timeout_s] 1e12 1] ps,\n"
    append out "# in pairs of a nand and an inverter that a falling clkc clears\n"
    append out "timeout_pairs $timeout_pairs\n"
    append out "# each bit: its buffer and its driver's settling to [dict get $spec dac_settling_lsb] LSB, times the $aursar::size::driver_ratio of the logic bench's lumped driver, against the window from its latch to the next rising clkc;\n"
    append out "# a bit that does not fit waits for an even number of stages of clkc low, from a chain that a rising clkc clears\n"
    dict for {k bit} $bits {
        set window [dict get $timing bits $k]
        append out "# bit $k: the driver input takes [scaled [dict get $bit input_f] 1e15 2] fF, buffer and driver [scaled [expr {$aursar::size::driver_ratio * ([dict get $window buffer_s] + [dict get $window settle_s])}] 1e12 1] ps in a window of [scaled [dict get $window window_s] 1e12 1] ps\n"
        append out "set_scale_[expr {$k + 1}] [dict get $bit set_scale]\n"
        append out [format_taper buffer_$k [dict get $bit buffer] "bit $k buffer to the h halves"]
        if {$k > 0} {
            append out [format_taper buffer_${k}_even [dict get $bit even] "bit $k buffer to the l halves"]
        }
        append out "settle_${k}_stages [dict get $bit stages]\n"
    }
    append out "# clear: three latches of each of [dict get $spec bits] decisions, after $transfer_stages stages that let the output register close\n"
    append out "transfer_stages $transfer_stages\n"
    append out [format_taper clear $clear "clear: [scaled $clear_load_f 1e15 1] fF of latch inputs"]
    append out "# switch clock: bit 6 leaves its decided state [scaled $return_s 1e12 1] ps after the clear, covered by the delay stages\n"
    append out "clks_delay_stages $clks_delay_stages\n"
    append out [format_taper clks $clks "switch clock: [scaled $clks_load_f 1e15 1] fF of clock gates of both switches after a nand"]
    append out "# first clkc after clk falls: the switch clock and the switch's turn-off ([scaled [dict get $timing switch_off_s] 1e12 1] ps, $switch_off_stages stages in the switch), less the run and clkc gates\n"
    append out "start_stages $start_stages\n"
    append out "# output register: its clock buffer for [dict get $spec bits] flip-flops, and d\[7:0\] and done into [dict get $spec output_load_ff] fF\n"
    append out "register_scale [format %.2f $register_scale]\n"
    append out [format_taper output $output "outputs"]
    append out "done_scale $done_scale\n"
    append out "# conversion at fs_msps [dict get $spec fs_msps] against half a period of [scaled $half_period_s 1e9 2] ns, every decision answered at the time\n"
    append out "# of a 0.5 LSB input; a conversion with one decision forced by the timeout is given beside it and is not held to the half period\n"
    foreach entry $corners {
        set name [dict get $entry name]
        set cycles [lmap cycle [dict get $entry cycle_s] {scaled $cycle 1e12 0}]
        append out "# $name, [join [dict get $entry corner] { }] C: decision [scaled [dict get $entry decision_s] 1e12 1] ps, bit cycles [join $cycles { }] ps\n"
        append out "conversion_${name}_ns [scaled [dict get $entry conversion_s] 1e9 3]\n"
        append out "margin_${name}_pct [scaled [expr {[dict get $entry margin_s] / $half_period_s}] 100 1]\n"
        append out "forced_${name}_ns [scaled [dict get $entry forced_s] 1e9 3]\n"
        append out "forced_margin_${name}_pct [scaled [expr {[dict get $entry forced_margin_s] / $half_period_s}] 100 1]\n"
    }
    return $out
}

proc aursar::size::format_taper {name taper about} {
    set out "# $about, [dict get $taper stages] stage[expr {[dict get $taper stages] == 1 ? {} : {s}}], [scaled [dict get $taper delay_s] 1e12 1] ps\n"
    append out "${name}_stages [dict get $taper stages]\n"
    set j 0
    foreach scale [dict get $taper scales] {
        append out "${name}_scale_[incr j] [format %.2f $scale]\n"
    }
    return $out
}

# the figures that the benches include, as ngspice parameters
proc aursar::size::format_params {spec derived} {
    set out "* written by aursar size (lib/aursar/size.tcl) from the specification and the tables\n"
    append out ".param trim_code=[dict get $derived attenuation code]\n"
    append out ".param lsb_v=[format %.6g [dict get $derived basics lsb_v]]\n"
    append out ".param dac_settling_s=[format %.6g [expr {[dict get $spec dac_settling_ps] * 1e-12}]]\n"
    dict for {k driver} [dict get $derived drivers] {
        append out ".param driver_${k}_nmos_w=[dict get $driver nmos_w_um]u driver_${k}_nmos_ng=[dict get $driver nmos_ng]"
        append out " driver_${k}_pmos_w=[dict get $driver pmos_w_um]u driver_${k}_pmos_ng=[dict get $driver pmos_ng]"
        append out " driver_${k}_load=[format %.4g [dict get $driver load_f]]\n"
    }
    set logic [dict get $derived logic]
    append out ".param clkc_load=[format %.4g [dict get $logic clkc_load_f]] clks_load=[format %.4g [dict get $logic clks_load_f]]"
    append out " output_load=[format %.4g [expr {[dict get $spec output_load_ff] * 1e-15}]]\n"
    append out ".param logic_wiring=[format %.4g [expr {[dict get $spec logic_wiring_ff] * 1e-15}]]\n"
    return $out
}

# unit inverter at one corner: gate and drain capacitance, and the effective
# current of each device, the mean of the currents at (vgs vdd, vds vdd/2) and
# (vgs vdd/2, vds vdd), which carries the input slope of a chain
proc aursar::size::gate_model {tables kit vdd nmos_w_um pmos_w_um {wire_f 0.0}} {
    set l [aursar::kit::get $kit l_min_um]
    set half [expr {$vdd / 2.0}]
    set model [dict create vdd $vdd cin_f 0.0 cself_f 0.0 wire_f $wire_f]
    foreach type {nmos pmos} width [list $nmos_w_um $pmos_w_um] short [list n p] {
        set table [dict get $tables $type]
        set high [aursar::tables::lookup $table id_a_um $l 0 $half $vdd]
        set low [aursar::tables::lookup $table id_a_um $l 0 $vdd $half]
        set gate [aursar::tables::lookup $table cgg_f_um $l 0 $half $half]
        set drain [expr {[aursar::tables::lookup $table cdd_f_um $l 0 $half $half] + [aursar::tables::lookup $table cjd_f_um $l 0 $half $half]}]
        dict set model ieff_$type [expr {($high + $low) / 2.0 * $width}]
        dict set model cg${short}_um_f $gate
        dict set model cg${short}_f [expr {$width * $gate}]
        dict set model cd${short}_f [expr {$width * $drain}]
        dict set model cin_f [expr {[dict get $model cin_f] + $width * $gate}]
        dict set model cself_f [expr {[dict get $model cself_f] + $width * $drain}]
    }
    return $model
}

# delay of an inverter of `scale` units into a load, the mean of its two edges
proc aursar::size::stage_s {model scale load_f} {
    dict with model {}
    set charge [expr {($load_f + $scale * $cself_f) * $vdd / 2.0}]
    return [expr {$charge * (1.0 / $ieff_nmos + 1.0 / $ieff_pmos) / (2.0 * $scale)}]
}

# tapered buffer from a first stage of the given scale into a load: the stage count
# of the given parity (1 odd, 0 even) with the least delay, no stage below the first
proc aursar::size::taper {model load_f parity {first 1.0}} {
    set cin [dict get $model cin_f]
    set best {}
    foreach count [expr {$parity ? {1 3 5} : {2 4 6}}] {
        set ratio [expr {max(1.0, pow($load_f / ($first * $cin), 1.0 / $count))}]
        set scales {}
        set delay 0.0
        for {set j 0} {$j < $count} {incr j} {
            lappend scales [expr {$first * pow($ratio, $j)}]
        }
        for {set j 0} {$j < $count} {incr j} {
            set next [expr {$j + 1 < $count ? [lindex $scales $j+1] * $cin : $load_f}]
            set delay [expr {$delay + [stage_s $model [lindex $scales $j] $next]}]
        }
        if {$best eq "" || $delay < [dict get $best delay_s]} {
            set best [dict create stages $count scales $scales delay_s $delay]
        }
    }
    return $best
}

# even or odd stage count of at least `least` that covers a delay
proc aursar::size::stages_for {delay_s stage_s parity least} {
    set count [expr {max($least, int(ceil($delay_s / $stage_s - 1e-9)))}]
    if {$count % 2 != $parity} {
        incr count
    }
    return $count
}

# reset of the comparator's xp through its reset pmos: the saturated charge to
# vdd/2, then the triode tail to 95 % of vdd
proc aursar::size::comparator_reset_s {tables kit vdd comparator_sizes cx_f} {
    set l [aursar::kit::get $kit l_min_um]
    set pmos [dict get $tables pmos]
    set width [dict get $comparator_sizes resetx_w_um]
    set current [expr {$width * [aursar::tables::lookup $pmos id_a_um $l 0 $vdd $vdd]}]
    set triode [expr {[aursar::tables::lookup $pmos ron_ohm_um $l 0 0.1 $vdd] / $width}]
    return [expr {$cx_f * $vdd / 2.0 / $current + $cx_f * $triode * log(10.0)}]
}

# gates, buffers and delays of the logic, sized at the logic corner; the conversion
# is then timed at each timing corner with the same sizes
proc aursar::size::logic {spec folder comparator drivers cell} {
    variable gate_nmos_w_um
    variable logic_corner
    variable timing_corners
    variable transfer_stages
    variable logic_scales
    variable timeout_decisions
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd_v]
    set l [aursar::kit::get $kit l_min_um]
    set wire [expr {[dict get $spec logic_wiring_ff] * 1e-15}]

    # unit inverter, the pmos as strong as the nmos at tt and 27 C
    set typical [tables_at $folder tt 27]
    set ratio [expr {[aursar::tables::lookup [dict get $typical nmos] id_a_um $l 0 $vdd $vdd]
        / [aursar::tables::lookup [dict get $typical pmos] id_a_um $l 0 $vdd $vdd]}]
    set nmos_w $gate_nmos_w_um
    set pmos_w [snap_up [expr {$nmos_w * $ratio}] 0.01]
    set result [dict merge $logic_scales [dict create nmos_w_um $nmos_w pmos_w_um $pmos_w wire_f $wire]]

    set tables [tables_at $folder {*}$logic_corner]
    set model [gate_model $tables $kit $vdd $nmos_w $pmos_w $wire]
    set typical_model [gate_model $typical $kit $vdd $nmos_w $pmos_w]
    set cin [dict get $model cin_f]
    set fo1 [stage_s $model 1 [expr {$cin + $wire}]]
    dict set result cin_f $cin
    dict set result fo4_s [stage_s $model 1 [expr {4 * $cin}]]
    dict set result fo4_tt_s [stage_s $typical_model 1 [expr {4 * [dict get $typical_model cin_f]}]]

    # driver buffers: an odd taper from the latch node that switches first
    dict for {k driver} $drivers {
        set input [expr {[dict get $driver nmos_w_um] * [dict get $model cgn_um_f] + [dict get $driver pmos_w_um] * [dict get $model cgp_um_f]}]
        dict set result bits $k [driver_buffers $model $input [dict get $result set_scale]]
    }

    # the grants to every latch pair: two inverters, the second at a fanout of four
    set grant_load [set_inputs $model $result]
    dict set result grant_scale [format %.2f [expr {max(1.0, $grant_load / (4.0 * $cin))}]]
    dict set result grant_first_scale [format %.2f [expr {max(1.0, sqrt([dict get $result grant_scale]))}]]

    # clear: three latches of every decision take it on a nor input
    set decisions [dict get $spec bits]
    dict set result clear_load_f [expr {$decisions * (2 * [gate_input $model 2.0 1 2] + [gate_input $model 1 1 2]) + $wire}]
    dict set result clear [taper $model [dict get $result clear_load_f] 1 2.0]
    dict set result transfer_stages $transfer_stages

    # timeout: a number of 0.5 LSB decisions after clkc rose
    set decision [expr {[dict get $spec comparator_decision_ps] * 1e-12}]
    set pair [expr {[gate_s $model [gate nand 2 1] [expr {$cin + $wire}]]
        + [gate_s $model [gate inv 1 1] [expr {[gate_input $model 1 2 1] + $wire}]]}]
    dict set result timeout_target_s [expr {$timeout_decisions * $decision}]
    set copy [expr {[gate_s $model [gate inv 1 1] [expr {[dict get $result clkcd_scale] * $cin + $wire}]]
        + [gate_s $model [gate inv 1 1] [expr {$cin + $wire}]]}]
    dict set result timeout_pairs 1

    # clkc: the comparator's clock gates, its own gate, the end gate and the inverter
    # of its late copy
    set csizes [dict get $comparator sizes]
    set clock_gates [expr {[dict get $csizes tail_w_um] * [dict get $model cgn_um_f]
        + 2.0 * ([dict get $csizes resetl_w_um] + [dict get $csizes resetx_w_um]) * [dict get $model cgp_um_f]}]
    dict set result clkc_load_f $clock_gates
    set clkc_load [expr {$clock_gates + $cin + [gate_input $model [dict get $result clkc_gate_scale] 4 2]
        + [gate_input $model [dict get $result end_scale] 3 2]}]
    dict set result clkc_total_f $clkc_load
    dict set result clkc [taper $model $clkc_load 1 [expr {2.0 * [dict get $result clkc_gate_scale]}]]

    # the switches close once bit 6 has left its decided state after the clear: the
    # latch, the bit 6 buffer and half the driver's swing
    set top [lindex [lsort -integer -decreasing [dict keys $drivers]] 0]
    set return [expr {2.0 * $fo1 + [dict get $result bits $top buffer delay_s] + log(2.0) * [dict get $drivers $top tau_s]}]
    dict set result return_s $return
    dict set result clks_delay_stages [stages_for $return $fo1 0 2]
    set switch_clock [expr {2.0 * ([dict get $cell clock_nmos_w_um] * [dict get $model cgn_um_f] + [dict get $cell clock_pmos_w_um] * [dict get $model cgp_um_f])}]
    dict set result clks_load_f $switch_clock
    dict set result clks [taper $model $switch_clock 1]

    # the output register's clock, d[7:0] and done into the receiver
    set register_gates [expr {$decisions * 2.0 * [gate_input $model 1 1 1]}]
    dict set result register_scale [expr {max(1.0, $register_gates / (4.0 * $cin))}]
    set load [expr {[dict get $spec output_load_ff] * 1e-15}]
    dict set result output [taper $model $load 1]
    dict set result done_scale [format %.2f [expr {max(1.0, $load / (4.0 * $cin))}]]

    # the first clkc follows the switch's turn-off, and a bit whose buffer and driver
    # do not settle within the loop waits for an even number of stages of clkc low
    dict set result start_stages 1
    set timing [loop_timing $spec $model $result $comparator $drivers $tables $decision]
    dict set result start_stages [stages_for [expr {[dict get $timing switch_off_s] - [dict get $timing start_gates_s]}] $fo1 1 1]
    dict set result timeout_pairs [expr {max(1, int(ceil(($timeout_decisions * $decision + [dict get $timing fall_s] - $copy) / $pair - 1e-9)))}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set timing [loop_timing $spec $model $result $comparator $drivers $tables $decision]
        dict for {k bit} [dict get $timing bits] {
            set stages [dict get $result bits $k stages]
            if {$stages == 0 && [dict get $bit chain_need_s] > 0} {
                dict set result bits $k stages [stages_for [dict get $bit chain_need_s] $fo1 0 2]
            } elseif {$stages > 0 && [dict get $bit short_s] > 1e-15} {
                dict set result bits $k stages [expr {$stages + [stages_for [dict get $bit short_s] $fo1 0 2]}]
            }
        }
    }
    # a wait holds through every decision above its bit, so the waits may not grow
    # towards bit 0, and bits of one length share a branch of the ready gate, of
    # which there are at most two
    set longest 0
    foreach k [lsort -integer [dict keys [dict get $result bits]]] {
        set stages [dict get $result bits $k stages]
        set longest [expr {max($longest, $stages)}]
        dict set result bits $k stages $longest
    }
    set lengths [lsort -integer -unique [lmap {k bit} [dict get $result bits] {expr {[dict get $bit stages] > 0 ? [dict get $bit stages] : [continue]}}]]
    if {[llength $lengths] > 2} {
        set shortest [lindex $lengths end-1]
        dict for {k bit} [dict get $result bits] {
            if {[dict get $bit stages] > 0 && [dict get $bit stages] < $shortest} {
                dict set result bits $k stages $shortest
            }
        }
    }
    set timing [loop_timing $spec $model $result $comparator $drivers $tables $decision]
    dict set result timing $timing
    dict for {k bit} [dict get $timing bits] {
        if {[dict get $bit short_s] > 1e-15} {
            error "bit $k settles [format %.1f [expr {[dict get $bit short_s] * 1e12}]] ps after the next clkc even with its delay line"
        }
    }
    variable memory_ratio
    set forget [expr {$memory_ratio * [dict get $timing xp_reset_s]}]
    if {[dict get $timing clkc_low_s] < $forget} {
        error "clkc stays low for [format %.1f [expr {[dict get $timing clkc_low_s] * 1e12}]] ps, less than the [format %.1f [expr {$forget * 1e12}]] ps in which the comparator forgets its last decision"
    }

    # the conversion at every timing corner, against half a period of fs_msps
    set half [expr {0.5 / ([dict get $spec fs_msps] * 1e6)}]
    set corners {}
    foreach point $timing_corners {
        lassign $point name corner temperature
        set corner_tables [tables_at $folder $corner $temperature]
        set corner_model [gate_model $corner_tables $kit $vdd $nmos_w $pmos_w $wire]
        set scaled [expr {$decision * [stage_s $corner_model 1 [expr {[dict get $corner_model cin_f] + $wire}]] / $fo1}]
        set corner_timing [loop_timing $spec $corner_model $result $comparator $drivers $corner_tables $scaled]
        set conversion [dict get $corner_timing conversion_s]
        lappend corners [dict create name $name corner [list $corner $temperature] decision_s $scaled \
            conversion_s $conversion margin_s [expr {$half - $conversion}] cycle_s [dict get $corner_timing cycle_s] \
            forced_s [dict get $corner_timing forced_s] forced_margin_s [expr {$half - [dict get $corner_timing forced_s]}]]
    }
    dict set result half_period_s $half
    dict set result corners $corners
    set short {}
    foreach entry $corners {
        if {[dict get $entry margin_s] < 0} {
            lappend short "[join [dict get $entry corner] { }] C takes [format %.2f [expr {[dict get $entry conversion_s] * 1e9}]] ns"
        }
    }
    if {[llength $short] > 0} {
        error "fs_msps = [dict get $spec fs_msps] leaves [format %.2f [expr {$half * 1e9}]] ns to convert, and the logic at [join $short {, at }]"
    }
    return $result
}

# the buffers of one bit from its latch: one inverter to the h halves at a fanout of
# four into the driver input, two to the l halves ending at the same size, and a
# latch pair wide enough to drive both first stages at a fanout of about four
proc aursar::size::driver_buffers {model input_f least_scale} {
    set cin [dict get $model cin_f]
    set last [expr {max(1.0, $input_f / (4.0 * $cin))}]
    set first [expr {max(1.0, sqrt($last))}]
    set odd [dict create stages 1 scales [list $last]]
    set even [dict create stages 2 scales [list $first $last]]
    dict set odd delay_s [taper_s $model $odd $input_f]
    dict set even delay_s [taper_s $model $even $input_f]
    set scale [expr {max($least_scale, ($last + $first) / 4.0)}]
    return [dict create input_f $input_f buffer $odd even $even set_scale [format %.2f $scale] stages 0]
}

# the set inputs that a grant drives: one latch of every decision, decision 0 at the
# least scale
proc aursar::size::set_inputs {model sizes} {
    set total [gate_input $model [dict get $sizes set_scale] 3 2]
    dict for {k bit} [dict get $sizes bits] {
        set total [expr {$total + [gate_input $model [dict get $bit set_scale] 3 2]}]
    }
    return $total
}

# one kind of static gate at a scale: the widening of its nmos and pmos, and how
# many of each touch its output
proc aursar::size::gate {kind inputs scale} {
    switch -- $kind {
        inv { return [list $scale 1 1 1 1] }
        nand { return [list $scale $inputs 1 1 $inputs] }
        nor { return [list $scale 1 $inputs $inputs 1] }
        aoi21 { return [list $scale 2 2 2 2] }
        set { return [list $scale 3 2 1 3] }
        end { return [list $scale 3 2 2 3] }
        clkc { return [list $scale 4 2 1 3] }
        wait { return [list $scale 2 $inputs $inputs 2] }
    }
    error "no gate of kind $kind"
}

# input capacitance of one input of a gate whose devices are widened so
proc aursar::size::gate_input {model scale nmos_times pmos_times} {
    return [expr {$scale * ($nmos_times * [dict get $model cgn_f] + $pmos_times * [dict get $model cgp_f])}]
}

# delay of a gate into a load: its stacks are widened to the drive of `scale` units,
# and its own drains load it in proportion
proc aursar::size::gate_s {model gate load_f} {
    lassign $gate scale nmos_times pmos_times nmos_out pmos_out
    dict with model {}
    set self [expr {$scale * ($nmos_times * $nmos_out * $cdn_f + $pmos_times * $pmos_out * $cdp_f)}]
    set charge [expr {($load_f + $self) * $vdd / 2.0}]
    return [expr {$charge * (1.0 / $ieff_nmos + 1.0 / $ieff_pmos) / (2.0 * $scale)}]
}

# the bit cycle of every decision and the conversion, with the sizes given, at the
# corner of the model; `decision` is the comparator's decision of a 0.5 LSB input
proc aursar::size::loop_timing {spec model sizes comparator drivers tables decision} {
    variable switch_off_stages
    variable fastest
    variable driver_ratio
    variable gate_ratio
    foreach type {nmos pmos} {
        dict set model ieff_$type [expr {[dict get $model ieff_$type] / $gate_ratio}]
    }
    dict with sizes {}
    set wire [dict get $model wire_f]
    set cin [dict get $model cin_f]
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd_v]
    set l [aursar::kit::get $kit l_min_um]
    set decisions [dict get $spec bits]
    set others [expr {$decisions - 1}]
    set fo1 [stage_s $model 1 [expr {$cin + $wire}]]

    # comparator outputs to the falling clkc: the mutex, the grant, the end gate, the
    # clkc gate and the clkc buffer
    set mutex [gate_s $model [gate aoi21 2 $mutex_scale] [expr {[gate_input $model $mutex_scale 1 1] + [gate_input $model $mutex_scale 2 2] + $wire}]]
    set grant [gate_s $model [gate inv 1 $mutex_scale] [expr {[gate_input $model $end_scale 3 2] + [gate_input $model $grant_first_scale 2 1] + $wire}]]
    set end [gate_s $model [gate end 0 $end_scale] [expr {[gate_input $model $clkc_gate_scale 4 2] + $wire}]]
    set clkc_gate [gate_s $model [gate clkc 0 $clkc_gate_scale] [expr {[lindex [dict get $clkc scales] 0] * $cin + $wire}]]
    set clkc_buffer [taper_s $model $clkc $clkc_total_f]
    set fall [expr {$mutex + $grant + $end + $clkc_gate + $clkc_buffer}]

    # the comparator resets once clkc has fallen: latp to mid-supply through its reset
    # pmos, then the output inverter into the mutex and the idle nor
    set csizes [dict get $comparator sizes]
    set point [comparator_model [comparator_point $tables $spec] $csizes [dict get $csizes input_w_um] \
        [kelvin 27] [expr {[dict get $spec comparator_wiring_x_ff] * 1e-15}] \
        [expr {[dict get $spec comparator_wiring_latch_ff] * 1e-15}]]
    set latch_reset [expr {[dict get $point clat_f] * $vdd / 2.0
        / ([dict get $csizes resetl_w_um] * [aursar::tables::lookup [dict get $tables pmos] id_a_um $l 0 $vdd $vdd])}]
    set output_load [expr {[gate_input $model $mutex_scale 2 2] + [gate_input $model $idle_scale 1 2] + $wire}]
    set output_fall [expr {$output_load * $vdd / 2.0 / ([dict get $csizes invn_w_um] * [aursar::tables::lookup [dict get $tables nmos] id_a_um $l 0 $vdd $vdd])}]
    set xp_reset [comparator_reset_s $tables $kit $vdd $csizes [dict get $point cx_f]]

    # clkc rises once both outputs are low
    set idle [gate_s $model [gate nor 2 $idle_scale] [expr {[gate_input $model $clkc_gate_scale 4 2] + $wire}]]
    set reset_path [expr {max($latch_reset + $output_fall, $xp_reset) + $idle}]
    set rise_gates [expr {$clkc_gate + $clkc_buffer}]

    # a grant left from the last decision must fall before the late copy of clkc
    # rises, and before the next pointer is set through the late copy of idle
    set clkcb [gate_s $model [gate inv 1 1] [expr {[gate_input $model $clkcd_scale 1 1] + 2 * $cin + $wire}]]
    set clkcd [gate_s $model [gate inv 1 $clkcd_scale] [expr {[gate_input $model $end_scale 3 2] + 2 * [gate_input $model $grant_first_scale 2 1] + $wire}]]
    set grant_buffer [expr {[gate_s $model [gate nand 2 $grant_first_scale] [expr {[gate_input $model $grant_scale 1 1] + $wire}]]
        + [gate_s $model [gate inv 1 $grant_scale] [expr {[set_inputs $model $sizes] + $wire}]]}]
    set stale_margin [expr {$idle + $rise_gates + $clkcb + $clkcd - $mutex - $grant}]
    set arm [expr {[gate_s $model [gate aoi21 0 $pointer_scale] [expr {[gate_input $model $pointer_scale 1 2] + $wire}]]
        + [gate_s $model [gate nor 2 $pointer_scale] [expr {[gate_input $model 1 2 1] + [gate_input $model 1 3 2] + [gate_input $model $pointer_scale 2 2] + $wire}]]}]
    set gidle [gate_s $model [gate nor 2 2] [expr {$others * [gate_input $model $pointer_scale 2 2] + $wire}]]
    set reset_out [expr {max($latch_reset + $output_fall, $xp_reset)}]
    set pointer [expr {$clkcb + $clkcd + $grant_buffer + $gidle + $arm}]
    set next_grant [expr {$reset_out + $idle + $rise_gates + max($clkcb + $clkcd, $fastest * $decision + $mutex + $grant) + $grant_buffer}]
    set pointer_margin [expr {$next_grant - $pointer}]

    # the latch pair of the open decision, its decided flag, and the hold of a bit
    # that settles more slowly than the loop
    set pair_load [expr {[gate_input $model $set_scale 1 2] + [gate_input $model $set_scale 3 2] + [gate_input $model 1 2 1] + [gate_input $model $done_scale 2 1] + [gate_input $model 1 2 2] + $wire}]
    set decided_flag [gate_s $model [gate nand 2 1] [expr {[gate_input $model 1 3 2] + 2.0 * $cin + $wire}]]
    set run_gates [expr {[gate_s $model [gate nand 3 1] [expr {$cin + $wire}]]
        + [gate_s $model [gate inv 1 1] [expr {[gate_input $model $clkc_gate_scale 4 2] + $wire}]]}]

    # a bit that settles more slowly holds clkc low through a chain of nand and
    # inverter pairs from clkcb, tapped at a nand, and the ready gate of all waits
    set lengths [lsort -unique [lmap {k bit} [dict get $sizes bits] {expr {[dict get $bit stages] > 0 ? [dict get $bit stages] : [continue]}}]]
    set pair [expr {[gate_s $model [gate nand 2 1] [expr {$cin + $wire}]] + [gate_s $model [gate inv 1 1] [expr {[gate_input $model 1 2 1] + $wire}]]}]
    set tap_fall [gate_s $model [gate nand 2 1] [expr {2 * $cin + [gate_input $model $wait_scale 2 [llength $lengths]] + $wire}]]
    set wait_gate [gate_s $model [gate wait [expr {[llength $lengths] + 1}] $wait_scale] [expr {[gate_input $model $clkc_gate_scale 4 2] + $wire}]]

    set cycles {}
    set bits_out {}
    set conversion 0.0
    for {set i [expr {$decisions - 1}]} {$i >= 1} {incr i -1} {
        set k [expr {$i - 1}]
        set bit [dict get $sizes bits $k]
        set buffer [dict get $bit buffer]
        set scale [dict get $bit set_scale]
        set latch_load [expr {[gate_input $model $scale 1 2] + [gate_input $model $scale 3 2] + [gate_input $model 1 2 1] + [gate_input $model 1 2 2] + $wire
            + ([lindex [dict get $buffer scales] 0] + [lindex [dict get $bit even scales] 0]) * $cin}]
        set granted [expr {$decision + $mutex + $grant}]
        set latched [expr {$granted + $grant_buffer + [gate_s $model [gate set 0 $scale] $latch_load]}]
        set cleared [expr {$decision + $fall + $reset_path}]
        set stages [dict get $bit stages]
        set falling [expr {$decision + $fall}]
        set released [expr {$falling + $clkcb + ($stages / 2 - 1) * $pair + $tap_fall + $wait_gate}]
        set next [expr {max($cleared, $stages > 0 ? $released : 0.0) + $rise_gates}]
        lappend cycles $next
        set conversion [expr {$conversion + $next}]

        # the bit settles through its buffer and driver before the next clkc
        set driver [dict get $drivers $k]
        set settle 0.0
        foreach type {nmos pmos} {
            set settle [expr {max($settle, [driver_settle_s $tables $type $kit $vdd $k [dict get $driver load_f] [dict get $driver ${type}_w_um] [dict get $spec dac_settling_lsb]])}]
        }
        set buffer_s [expr {max([taper_s $model $buffer [dict get $bit input_f]], [taper_s $model [dict get $bit even] [dict get $bit input_f]])}]
        set need [expr {$driver_ratio * ($buffer_s + $settle)}]
        set unheld [expr {$falling + $clkcb + $tap_fall + $wait_gate + $rise_gates}]
        set chain_need [expr {$latched + $need <= $next ? 0.0 : max(1e-15, $latched + $need - $unheld) + $pair}]
        dict set bits_out $k [dict create settle_s $settle buffer_s $buffer_s window_s [expr {$next - $latched}] \
            short_s [expr {$latched + $need - $next}] chain_need_s $chain_need]
    }

    # the first clkc after clk falls, the switch's own stages without the wiring of
    # the logic, and done after the last decision
    set start_gates [expr {$run_gates + $rise_gates}]
    set swclk [gate_s $model [gate nand 2 1] [expr {[lindex [dict get $clks scales] 0] * $cin + $wire}]]
    set switch_off [expr {$swclk + [taper_s $model $clks $clks_load_f] + $switch_off_stages * [stage_s $model 1 $cin]}]
    set start [expr {$start_stages * $fo1 + $start_gates}]
    set last [expr {$decision + $mutex + $grant + $grant_buffer + [gate_s $model [gate set 0 $set_scale] $pair_load]
        + [gate_s $model [gate nand 2 $done_scale] [expr {[dict get $spec output_load_ff] * 1e-15}]]}]
    set timeout [expr {$clkcb + $clkcd + $timeout_pairs * ([gate_s $model [gate nand 2 1] [expr {$cin + $wire}]]
        + [gate_s $model [gate inv 1 1] [expr {[gate_input $model 1 2 1] + $wire}]])}]
    set conversion [expr {$start + $conversion + $last}]
    set forced [expr {$conversion + max(0.0, $timeout - $decision - $mutex - $grant)}]

    return [dict create stage_s $fo1 cycle_s $cycles bits $bits_out conversion_s $conversion forced_s $forced \
        start_s $start start_gates_s $start_gates switch_off_s $switch_off \
        fall_s $fall reset_path_s $reset_path timeout_s $timeout \
        clkc_low_s [expr {$reset_path + $rise_gates}] xp_reset_s $xp_reset latch_reset_s $latch_reset \
        stale_margin_s $stale_margin pointer_margin_s $pointer_margin \
        stages [dict create mutex $mutex grant $grant end $end clkc_gate $clkc_gate clkc_buffer $clkc_buffer \
            output_fall $output_fall idle $idle clkcb $clkcb clkcd $clkcd grant_buffer $grant_buffer \
            decided_flag $decided_flag run $run_gates]]
}

# delay of a taper already sized, into its load
proc aursar::size::taper_s {model taper load_f} {
    set cin [dict get $model cin_f]
    set wire [dict get $model wire_f]
    set scales [dict get $taper scales]
    set delay 0.0
    for {set j 0} {$j < [llength $scales]} {incr j} {
        set next [expr {$j + 1 < [llength $scales] ? [lindex $scales $j+1] * $cin + $wire : $load_f}]
        set delay [expr {$delay + [stage_s $model [lindex $scales $j] $next]}]
    }
    return $delay
}

package provide aursar::size 0.1
