package require aursar::kit
package require aursar::tables

namespace eval aursar::size {
    variable boltzmann 1.380649e-23
}

proc aursar::size::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

proc aursar::size::snap_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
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
    set out "# written by aursar size (lib/aursar/size/) from the specification and the tables; edit neither this file nor its copies\n"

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

# the figures that the benches include, as ngspice parameters
proc aursar::size::format_params {spec derived} {
    set out "* written by aursar size (lib/aursar/size/) from the specification and the tables\n"
    append out ".param trim_code=[dict get $derived attenuation code]\n"
    append out ".param lsb_v=[format %.6g [dict get $derived basics lsb_v]]\n"
    append out ".param switch_vgs=[format %.4f [dict get $derived switch switch_vgs_v]]\n"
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

package provide aursar::size 0.1
