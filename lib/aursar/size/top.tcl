namespace eval aursar::size {
    # the decoupling meets the droop with its capacitance a tenth lower or higher, on
    # a grid of 5 pF up to 1 nF
    variable decap_tolerance 0.1
    variable decap_step_f 5e-12
    variable decap_most_f 1e-9
    variable decap_finger_um 2.0
    variable decap_fingers 5
    # periods simulated before the droop is read, so the package's ring has died out
    variable droop_periods 10
    # core area estimate: a ring of dummy units, the MIM spacing, and about 4 um2 a device
    variable dummy_ring_units 1
    variable mim_space_um 0.6
    variable device_area_um2 4.0
}

# state of the package (the deviation of vdd from the supply, the inductor current)
# after dt with no load: the exact solution of the series RL into C
proc aursar::size::package_step {state r_ohm l_h c_f dt} {
    lassign $state e i
    set a11 0.0
    set a12 [expr {1.0 / $c_f}]
    set a21 [expr {-1.0 / $l_h}]
    set a22 [expr {-$r_ohm / $l_h}]
    set s [expr {($a11 + $a22) / 2.0}]
    set d2 [expr {$s * $s - ($a11 * $a22 - $a12 * $a21)}]
    # exp(s dt) times cos or cosh and sin or sinh over w, the overdamped case as
    # two exponentials so that a stiff package does not overflow
    if {$d2 < 0} {
        set w [expr {sqrt(-$d2)}]
        set g [expr {exp($s * $dt)}]
        set c [expr {$g * cos($w * $dt)}]
        set k [expr {$g * sin($w * $dt) / $w}]
    } elseif {$d2 > 0} {
        set w [expr {sqrt($d2)}]
        set up [expr {exp(($s + $w) * $dt)}]
        set down [expr {exp(($s - $w) * $dt)}]
        set c [expr {($up + $down) / 2.0}]
        set k [expr {($up - $down) / (2.0 * $w)}]
    } else {
        set g [expr {exp($s * $dt)}]
        set c $g
        set k [expr {$g * $dt}]
    }
    set m11 [expr {$c + $k * ($a11 - $s)}]
    set m12 [expr {$k * $a12}]
    set m21 [expr {$k * $a21}]
    set m22 [expr {$c + $k * ($a22 - $s)}]
    return [list [expr {$m11 * $e + $m12 * $i}] [expr {$m21 * $e + $m22 * $i}]]
}

# the largest change of vdd from the sampling instant (time 0 of a period) to any
# decision of the same conversion, once the response repeats from period to period.
# The decisions' charge is drawn as one current from the sampling instant to the last
# decision, because a conversion of a few nanoseconds draws it faster than the
# package responds; the return to tracking draws its charge at half the period.
proc aursar::size::droop_v {r_ohm l_h c_f period_s decisions decision_q return_q} {
    variable droop_periods
    foreach t $decisions {
        if {$t <= 0 || $t >= $period_s / 2.0} {
            error "a decision at [format %.3g $t] s lies outside the conversion"
        }
    }
    set decisions [lsort -real $decisions]
    set last [lindex $decisions end]
    set current [expr {[llength $decisions] * $decision_q / $last}]

    set state {0.0 0.0}
    set droop 0.0
    for {set n 0} {$n < $droop_periods} {incr n} {
        set sampled [lindex $state 0]
        set now 0.0
        foreach t $decisions {
            set state [package_load $state $r_ohm $l_h $c_f [expr {$t - $now}] $current]
            set now $t
            if {$n == $droop_periods - 1} {
                set droop [expr {max($droop, abs([lindex $state 0] - $sampled))}]
            }
        }
        set state [package_load $state $r_ohm $l_h $c_f [expr {$period_s / 2.0 - $now}] 0.0]
        lset state 0 [expr {[lindex $state 0] - $return_q / $c_f}]
        set state [package_load $state $r_ohm $l_h $c_f [expr {$period_s / 2.0}] 0.0]
    }
    return $droop
}

# the package and the decoupling over dt with a constant load current, whose steady
# state (vdd less load times r, the inductor carrying the load) shifts the free one
proc aursar::size::package_load {state r_ohm l_h c_f dt load_a} {
    lassign $state e i
    set steady_e [expr {-$load_a * $r_ohm}]
    lassign [package_step [list [expr {$e - $steady_e}] [expr {$i - $load_a}]] $r_ohm $l_h $c_f $dt] e i
    return [list [expr {$e + $steady_e}] [expr {$i + $load_a}]]
}

# the decisions of one conversion from the loop timing at a corner: the last one at
# the end of the conversion, the earlier ones a bit cycle apart before it
proc aursar::size::decision_times {corner} {
    set t [dict get $corner conversion_s]
    set times [list $t]
    foreach cycle [lreverse [dict get $corner cycle_s]] {
        set t [expr {$t - $cycle}]
        set times [linsert $times 0 $t]
    }
    return $times
}

# the decoupling: the least capacitance on the grid whose droop, and the droop of a
# tenth less and a tenth more, stays below droop_mv at every timing corner. The droop
# is not monotonic in the capacitance near the package's resonance, so the grid is
# searched from below and no formula is taken alone.
proc aursar::size::decoupling {spec folder logic} {
    variable decap_tolerance
    variable decap_step_f
    variable decap_most_f
    variable decap_finger_um
    variable decap_fingers
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd_v]
    set period [expr {1.0 / ([dict get $spec fs_msps] * 1e6)}]
    set r [dict get $spec package_r_ohm]
    set l [expr {[dict get $spec package_l_nh] * 1e-9}]
    set target [expr {[dict get $spec droop_mv] * 1e-3}]
    set return_q [expr {[dict get $spec return_charge_fc] * 1e-15}]
    set decision_q [expr {([dict get $spec conversion_charge_fc] - [dict get $spec return_charge_fc]) * 1e-15 / [dict get $spec bits]
        + [dict get $spec comparator_charge_fc] * 1e-15}]
    if {$decision_q <= 0} {
        error "conversion_charge_fc = [dict get $spec conversion_charge_fc] leaves no charge for the decisions beside return_charge_fc = [dict get $spec return_charge_fc]"
    }
    set corners [dict get $logic corners]
    if {[llength $corners] == 0} {
        error "the logic gives no timing corner to place the decisions"
    }

    set chosen ""
    set steps [expr {int(round($decap_most_f / $decap_step_f))}]
    for {set j 1} {$j <= $steps} {incr j} {
        set c [expr {$j * $decap_step_f}]
        set worst 0.0
        foreach corner $corners {
            set times [decision_times $corner]
            foreach factor [list [expr {1.0 - $decap_tolerance}] 1.0 [expr {1.0 + $decap_tolerance}]] {
                set droop [droop_v $r $l [expr {$c * $factor}] $period $times $decision_q $return_q]
                if {$droop > $worst} {
                    set worst $droop
                    set worst_corner [dict get $corner name]
                }
            }
        }
        if {$worst < $target} {
            set chosen $c
            break
        }
    }
    if {$chosen eq ""} {
        error "no decoupling up to [format %.0f [expr {$decap_most_f * 1e12}]] pF holds the droop below droop_mv = [dict get $spec droop_mv] mV with conversion_charge_fc = [dict get $spec conversion_charge_fc] and return_charge_fc = [dict get $spec return_charge_fc]"
    }

    # thin-oxide nmos of length 1 um, gate on vdd: its capacitance per area at the
    # least dense corner, with the channel inverted
    set least ""
    foreach point [all_corners $kit] {
        lassign $point corner temperature
        set table [dict get [tables_at $folder $corner $temperature] nmos]
        set per_um [aursar::tables::lookup $table cgg_f_um 1.0 0 0.1 $vdd]
        if {$least eq "" || $per_um < $least} {
            set least $per_um
        }
    }
    set finger_w [expr {$decap_finger_um * $decap_fingers}]
    set count [expr {int(ceil($chosen / ($least * $finger_w)))}]
    set area [expr {$count * $finger_w * 1.0}]
    return [dict create capacitance_f $chosen droop_v $worst worst_corner $worst_corner decision_q $decision_q \
        density_f_um2 $least w_um $finger_w l_um 1.0 ng $decap_fingers m $count gate_area_um2 $area]
}

# the clock input buffer: a non-inverting taper into the logic's clk inputs
proc aursar::size::clock_buffer {model logic} {
    set load [expr {[dict get $logic clk_load_f] + [dict get $model wire_f]}]
    return [dict create load_f $load taper [taper $model $load 0]]
}

proc aursar::size::format_top {spec top} {
    dict with top {}
    set out "\n# clock input buffer into [scaled [dict get $clock load_f] 1e15 1] fF of the logic's clk inputs and wiring\n"
    append out [format_taper clock_buffer [dict get $clock taper] "clock input buffer"]
    append out "# decoupling: [scaled [dict get $decap capacitance_f] 1e12 0] pF holds the droop from the sampling instant to any decision to [scaled [dict get $decap droop_v] 1e3 2] mV\n"
    append out "# (worst at [dict get $decap worst_corner], capacitance a tenth either way) against droop_mv [dict get $spec droop_mv] mV, behind a package of\n"
    append out "# [dict get $spec package_l_nh] nH and [dict get $spec package_r_ohm] Ohm, with [scaled [dict get $decap decision_q] 1e15 0] fC a decision (the conversion's [dict get $spec conversion_charge_fc] fC less the return's\n"
    append out "# [dict get $spec return_charge_fc] fC over [dict get $spec bits] decisions, and [dict get $spec comparator_charge_fc] fC of the comparator) drawn as one current from the sampling instant\n"
    append out "# to the last decision, and [dict get $spec return_charge_fc] fC at the return to tracking;\n"
    append out "# drawn as nmos of length 1 um with the gate on vdd at [scaled [dict get $decap density_f_um2] 1e15 2] fF/um2, the least of every corner\n"
    append out "decap_pf [scaled [dict get $decap capacitance_f] 1e12 0]\n"
    append out "decap_w_um [format %.1f [dict get $decap w_um]]\n"
    append out "decap_l_um [format %.1f [dict get $decap l_um]]\n"
    append out "decap_ng [dict get $decap ng]\n"
    append out "decap_m [dict get $decap m]\n"
    append out "decap_area_um2 [format %.0f [dict get $decap gate_area_um2]]\n"
    append out "# core area estimate: [join [lmap {name value} [dict get $area parts] {format {%s %.0f um2} $name $value}] {, }]\n"
    append out "core_area_um2 [format %.0f [dict get $area total_um2]]\n"
    return $out
}

# core area before layout: the arrays on a grid of units with a ring of dummies,
# Catt and the trim bank, the decoupling's gate area with its contacts, and every
# other device at the area of a logic gate's device
proc aursar::size::core_area {unit units trim decap device_count} {
    variable dummy_ring_units
    variable device_area_um2
    variable mim_space_um
    set pitch [expr {[dict get $unit unit_side_um] + $mim_space_um}]
    set per_side [expr {$units + 1}]
    set columns [expr {int(ceil(sqrt(2.0 * $per_side))) + 2 * $dummy_ring_units}]
    set array [expr {$columns * $columns * $pitch * $pitch}]
    set attenuation 0.0
    set sides [list [dict get $trim catt_side_um]]
    dict for {k bank} [dict get $trim trim] {
        lappend sides [dict get $bank side_um]
    }
    foreach side $sides {
        set attenuation [expr {$attenuation + 2.0 * pow($side + $mim_space_um, 2)}]
    }
    set decoupling [expr {1.3 * [dict get $decap gate_area_um2]}]
    set devices [expr {$device_count * $device_area_um2}]
    set parts [list array $array {Catt and trim} $attenuation decoupling $decoupling devices $devices]
    return [dict create parts $parts total_um2 [expr {$array + $attenuation + $decoupling + $devices}]]
}

proc aursar::size::top {spec folder logic unit units trim device_count} {
    set model [gate_model [tables_at $folder tt 27] [dict get $spec kit] [dict get $spec vdd_v] \
        [dict get $logic nmos_w_um] [dict get $logic pmos_w_um] [dict get $logic wire_f]]
    set clock [clock_buffer $model $logic]
    set decap [decoupling $spec $folder $logic]
    set area [core_area $unit $units $trim $decap $device_count]
    return [dict create clock $clock decap $decap area $area]
}
