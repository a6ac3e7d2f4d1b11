namespace eval aursar::size {
    # comparator devices other than the input pair and the tail; they are set by
    # the regeneration and the reset of the latch, not by the noise target
    variable comparator_fixed {
        dummy_w_um 1.0 dummy_ng 1
        latchn_w_um 2.0 latchn_ng 2
        latchp_w_um 0.5 latchp_ng 1
        resetl_w_um 3.0 resetl_ng 1
        resetx_w_um 1.5 resetx_ng 1
        invn_w_um 1.0 invn_ng 1
        invp_w_um 4.0 invp_ng 2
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
