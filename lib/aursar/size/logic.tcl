namespace eval aursar::size {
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
    # outputs, the grants to every latch pair and the gate that makes clkc, the
    # ready gate of the settling waits and the timeout, the pointers, and the keeper
    # that holds clkc high during an evaluation
    variable logic_scales {
        mutex_scale 4.0
        idle_scale 4.0
        set_scale 1.5
        clkc_gate_scale 6.0
        wait_scale 3.0
        pointer_scale 2.0
        keeper_scale 1.0
        hold_scale 0.5
    }

    # a decision that nothing has answered this many 0.5 LSB decision times after
    # clkc rose, beside the path from an answer to the falling clkc, is forced to 1;
    # a timeout shorter than that path would run out on every decision. The
    # conversion is given with and without one such decision.
    variable timeout_decisions 1.5

    # the comparator decides a 32 LSB residue in about half the time of a 0.5 LSB one
    # (120 and 241 ps extracted at ss and 125 C)
    variable fastest 0.5

    # the comparator's outputs fall within the reset of xp, but its latch still holds
    # part of the last decision: the extracted comparator of 13 um at ss and 125 C
    # repeated it after 200 ps of reset and matched a full reset after 400 ps, so clkc
    # stays low for at least this many resets of xp
    variable memory_ratio 2.0

    # the effective-current model times the gates of the loop slower than the logic
    # bench does: one conversion of the earlier loop at ss and 125 C with no settling
    # wait gave a bit cycle of 0.90 of the model's, so the loop is timed with currents
    # 1/0.90 as large
    variable gate_ratio 0.90

    # the logic bench drives each half of the array as one inverter into a lumped
    # load, whose buffer and driver settle this much slower than the tool's model,
    # because the buffer's slow edge and the triode tail stretch the step
    variable driver_ratio 1.6

    # the conversion is held to half a period at these corners; slow transistors at
    # -40 and 27 C, where the comparator is threshold-limited, are held by the loop
    # bench, because the stage model scales the comparator with the gates
    variable timing_corners {{tt tt 27} {ss_hot ss 125} {ff_cold ff -40}}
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
    append out "# gates on the loop: the mutex, its filters that grant to the clkc driver and every latch pair, the idle nor on the comparator\n"
    append out "# outputs, clkc's late copies, the clkc gate and driver with its keeper, the run gates, the ready gate of the waits and the timeout,\n# and the pointers\n"
    foreach key {mutex_scale filter_scale idle_scale clkcb_scale clkcd_scale set_scale clkc_gate_scale clkc_scale keeper_scale hold_scale run_scale runb_scale wait_scale pointer_scale} {
        append out "$key [format %.2f [set $key]]\n"
    }
    append out "# a grant left from the last decision falls [scaled [dict get $timing stale_margin_s] 1e12 1] ps before clkcd opens the grant stack of the clkc driver;\n"
    set margins [lmap {k bit} [dict get $timing bits] {dict get $bit pointer_margin_s}]
    append out "# the next pointer is set at least [scaled [tcl::mathfunc::min {*}$margins] 1e12 1] ps before the grant of the largest next residue reaches the pairs;\n"
    append out "# after the last decision run falls [scaled [dict get $timing stop_margin_s] 1e12 1] ps before clkc could rise again\n"
    append out "# one bit cycle at $corner C: outp to the falling clkc [scaled [dict get $timing fall_s] 1e12 1] ps after the comparator's [dict get $spec comparator_decision_ps] ps,\n"
    append out "# then the comparator's outputs back low and the idle nor [scaled [dict get $timing reset_path_s] 1e12 1] ps (latp to mid-supply [scaled [dict get $timing latch_reset_s] 1e12 1] ps);\n"
    append out "# clkc stays low [scaled [dict get $timing clkc_low_s] 1e12 1] ps against $aursar::size::memory_ratio resets of xp of [scaled [dict get $timing xp_reset_s] 1e12 1] ps each\n"
    append out "# clkc: [scaled $clkc_total_f 1e15 1] fF, of which [scaled $clkc_load_f 1e15 1] fF are comparator clock gates; a grant pulls it low\n"
    append out "# in [scaled [dict get $timing stages driver_fall] 1e12 1] ps, and clkcn pulls it high in [scaled [dict get $timing stages driver_rise] 1e12 1] ps\n"
    append out "# timeout: [format %.1f $timeout_decisions] decisions of a 0.5 LSB input and the path from an answer to the falling clkc, [scaled [dict get $timing timeout_s] 1e12 1] ps,\n"
    append out "# in pairs of a nand and an inverter that a falling clkc clears\n"
    append out "timeout_pairs $timeout_pairs\n"
    append out "# each bit: its buffer and its driver's settling to [dict get $spec dac_settling_lsb] LSB, times the $aursar::size::driver_ratio of the logic bench's lumped driver, against the window from its latch to the next rising clkc;\n"
    append out "# a bit that does not fit, or after which the next pointer would come less than a stage before the grant of the largest\n"
    append out "# next residue, waits for an even number of stages of clkc low, from a chain that a rising clkc clears\n"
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
    dict set result timeout_pairs 1
    # clkc clears the chain through one nand input a pair, for about as many pairs as
    # the decisions of the timeout take before the path to the falling clkc is added
    set timeout_clear [expr {ceil($timeout_decisions * $decision / $pair) * [gate_input $model 1 2 1]}]

    # clkc: the comparator's clock gates, its own gate and the inverter of its late
    # copies; the driver is as strong as an inverter of twice the clkc gate, its
    # pmos pair and its grant stack drawn twice as wide. Its late copy clkcd drives
    # the second of the pair, the foot of the grant stack and the grants to the
    # pairs, and clkcb drives clkcd, the keeper, the timeout copy and the waits.
    set csizes [dict get $comparator sizes]
    set clock_gates [expr {[dict get $csizes tail_w_um] * [dict get $model cgn_um_f]
        + 2.0 * ([dict get $csizes resetl_w_um] + [dict get $csizes resetx_w_um]) * [dict get $model cgp_um_f]}]
    dict set result clkc_load_f $clock_gates
    dict set result clkc_scale [format %.2f [expr {2.0 * [dict get $result clkc_gate_scale]}]]
    set drive [dict get $result clkc_scale]
    set clkcd_load [expr {[gate_input $model $drive 2 2] + $wire}]
    dict set result clkcd_scale [format %.2f [expr {max(1.0, $clkcd_load / (4.0 * $cin))}]]
    set clkcb_load [expr {[dict get $result clkcd_scale] * $cin + $cin + [gate_input $model [dict get $result keeper_scale] 0 1]
        + 2.0 * [gate_input $model 1 2 1] + $wire}]
    dict set result clkcb_scale [format %.2f [expr {max(1.0, $clkcb_load / (4.0 * $cin))}]]
    set clkc_load [expr {$clock_gates + [dict get $result clkcb_scale] * $cin + [gate_input $model [dict get $result clkc_gate_scale] 3 2]
        + $timeout_clear}]
    dict set result clkc_total_f $clkc_load

    # the filters of the mutex drive the grant stack of the clkc driver, the set
    # input of every latch pair and the nor of both grants, at a fanout of four
    set filter_load [expr {[gate_input $model $drive 2 0] + [set_inputs $model $result] + [gate_input $model 2 1 2] + $wire}]
    dict set result filter_scale [format %.2f [expr {max([dict get $result mutex_scale], $filter_load / (4.0 * $cin))}]]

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

    # clk inputs: the transfer and start chains, the clear and switch clock nands and
    # the register's clock buffer
    dict set result clk_load_f [expr {(2.0 + [dict get $result register_scale]) * $cin + 2.0 * [gate_input $model 1 2 1]}]
    set load [expr {[dict get $spec output_load_ff] * 1e-15}]
    dict set result output [taper $model $load 1]
    dict set result done_scale [format %.2f [expr {max(1.0, $load / (4.0 * $cin))}]]

    # run ends the conversion: once the last pair is set, run must fall before the
    # comparator has reset and clkc could rise again, so the last pair, the nand of
    # its latches and the inverter into the clkc gate are drawn at a fanout of four
    set run_load [expr {[gate_input $model [dict get $result clkc_gate_scale] 3 2] + $wire}]
    dict set result run_scale [format %.2f [expr {max(1.0, $run_load / (4.0 * $cin))}]]
    dict set result runb_scale [format %.2f [expr {max(1.0, sqrt([dict get $result run_scale]))}]]
    set last_load [expr {[gate_input $model [dict get $result runb_scale] 3 1] + [gate_input $model [dict get $result done_scale] 2 1]
        + [gate_input $model 1 2 1] + [gate_input $model 1 2 2] + [gate_input $model 1 1 2] + $wire}]
    dict set result set_scale [format %.2f [expr {max([dict get $result set_scale], $last_load / (4.0 * [gate_input $model 1 3 2]))}]]

    # the first clkc follows the switch's turn-off, and a bit whose buffer and driver
    # do not settle within the loop waits for an even number of stages of clkc low
    dict set result start_stages 1
    set timing [loop_timing $spec $model $result $comparator $drivers $tables $decision]
    dict set result start_stages [stages_for [expr {[dict get $timing switch_off_s] - [dict get $timing start_gates_s]}] $fo1 1 1]
    set copy [expr {[dict get $timing stages clkcb] + [gate_s $model [gate inv 1 1] [expr {$cin + $wire}]]}]
    dict set result timeout_pairs [expr {max(1, int(ceil(($timeout_decisions * $decision + [dict get $timing fall_s] - $copy) / $pair - 1e-9)))}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set timing [loop_timing $spec $model $result $comparator $drivers $tables $decision]
        dict for {k bit} [dict get $timing bits] {
            set stages [dict get $result bits $k stages]
            if {$stages == 0 && [dict get $bit chain_need_s] >= 0} {
                dict set result bits $k stages [expr {2 * (1 + int(ceil([dict get $bit chain_need_s] / $pair - 1e-9)))}]
            } elseif {$stages > 0 && [dict get $bit short_s] > 1e-15} {
                dict set result bits $k stages [expr {$stages + 2 * int(ceil([dict get $bit short_s] / $pair - 1e-9))}]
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
    if {[dict get $timing stop_margin_s] < 0} {
        error "run falls [format %.1f [expr {-[dict get $timing stop_margin_s] * 1e12}]] ps after clkc could rise again past the last decision"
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
    set hold [gate_input $model [dict get $sizes hold_scale] 0 1]
    set total [expr {[gate_input $model [dict get $sizes set_scale] 3 0] + $hold}]
    dict for {k bit} [dict get $sizes bits] {
        set total [expr {$total + [gate_input $model [dict get $bit set_scale] 3 0] + $hold}]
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
        clkc { return [list $scale 3 2 1 3] }
        drive { return [list $scale 2 2 3 2] }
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

    # comparator outputs to the falling clkc: the mutex, its filter and the grant
    # stack of the clkc driver
    set mutex [gate_s $model [gate aoi21 2 $mutex_scale] [expr {[gate_input $model $mutex_scale 1 1] + 2.0 * [gate_input $model $filter_scale 1 1] + $wire}]]
    set grant [gate_s $model [gate inv 1 $filter_scale] [expr {[gate_input $model $clkc_scale 2 0] + [set_inputs $model $sizes] + [gate_input $model 2 1 2] + $wire}]]
    set driver_fall [gate_s $model [gate drive 0 $clkc_scale] $clkc_total_f]
    set fall [expr {$mutex + $grant + $driver_fall}]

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

    # clkc rises once both outputs are low, through the clkc gate and the pmos pair
    # of the driver
    set idle [gate_s $model [gate nor 2 $idle_scale] [expr {[gate_input $model $clkc_gate_scale 3 2] + $wire}]]
    set reset_path [expr {$latch_reset + $output_fall + $idle}]
    set clkc_gate [gate_s $model [gate clkc 0 $clkc_gate_scale] [expr {[gate_input $model $clkc_scale 1 2] + $wire}]]
    set driver_rise [gate_s $model [gate drive 0 $clkc_scale] $clkc_total_f]
    set rise_gates [expr {$clkc_gate + $driver_rise}]

    # a grant left from the last decision must fall before the late copy of clkc
    # rises, and the next pointer, which waits for both grants to fall once the
    # comparator has reset, must be set before the next grant
    set clkcb [gate_s $model [gate inv 1 $clkcb_scale] [expr {[gate_input $model $clkcd_scale 1 1] + $cin + [gate_input $model $keeper_scale 0 1] + 2.0 * [gate_input $model 1 2 1] + $wire}]]
    set clkcd [gate_s $model [gate inv 1 $clkcd_scale] [expr {[gate_input $model $clkc_scale 2 2] + $wire}]]
    set stale_margin [expr {$idle + $rise_gates + $clkcb + $clkcd - $mutex - $grant}]
    set arm [expr {[gate_s $model [gate aoi21 0 $pointer_scale] [expr {[gate_input $model $pointer_scale 1 2] + $wire}]]
        + [gate_s $model [gate nor 2 $pointer_scale] [expr {[gate_input $model 1 2 1] + [gate_input $model 1 3 2] + [gate_input $model $pointer_scale 2 2] + $wire}]]}]
    set gidle [gate_s $model [gate nor 2 2] [expr {$others * [gate_input $model $pointer_scale 2 2] + $wire}]]
    set reset_out [expr {$latch_reset + $output_fall}]

    # the latch pair of the open decision, its decided flag, and the hold of a bit
    # that settles more slowly than the loop
    set pair_load [expr {[gate_input $model $set_scale 1 2] + [gate_input $model $set_scale 3 2] + [gate_input $model $runb_scale 3 1] + [gate_input $model $done_scale 2 1] + [gate_input $model 1 2 2] + $wire}]
    set decided_flag [gate_s $model [gate nand 2 1] [expr {[gate_input $model 1 3 2] + 2.0 * $cin + $wire}]]
    set run_gates [expr {[gate_s $model [gate nand 3 $runb_scale] [expr {$run_scale * $cin + $wire}]]
        + [gate_s $model [gate inv 1 $run_scale] [expr {[gate_input $model $clkc_gate_scale 3 2] + $wire}]]}]

    # a bit that settles more slowly holds clkc low through a chain of nand and
    # inverter pairs from clkcb, tapped at a nand, and the ready gate of all waits
    set lengths [lsort -unique [lmap {k bit} [dict get $sizes bits] {expr {[dict get $bit stages] > 0 ? [dict get $bit stages] : [continue]}}]]
    set pair [expr {[gate_s $model [gate nand 2 1] [expr {$cin + $wire}]] + [gate_s $model [gate inv 1 1] [expr {[gate_input $model 1 2 1] + $wire}]]}]
    set tap_fall [gate_s $model [gate nand 2 1] [expr {2 * $cin + [gate_input $model $wait_scale 2 [llength $lengths]] + $wire}]]
    set wait_gate [gate_s $model [gate wait [expr {[llength $lengths] + 1}] $wait_scale] [expr {[gate_input $model $clkc_gate_scale 3 2] + $wire}]]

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
        set latched [expr {$granted + [gate_s $model [gate set 0 $scale] $latch_load]}]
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
        # the next decision's residue reaches 2^k LSB, and its grant must find the next
        # pointer set a stage before, which waits for both grants to fall
        set fast [expr {$decision - (1.0 - $fastest) * $decision * log(min(2.0 ** $k, 32.0) / 0.5) / log(64.0)}]
        set pointed [expr {$falling + $reset_out + $gidle + $arm + $fo1 - $fast}]
        set required [expr {max($latched + $need, $pointed)}]
        set chain_need [expr {$required <= $next ? -1.0 : max(0.0, $required - $unheld)}]
        dict set bits_out $k [dict create settle_s $settle buffer_s $buffer_s window_s [expr {$next - $latched}] \
            short_s [expr {$required - $next}] chain_need_s $chain_need pointer_margin_s [expr {$next - $pointed + $fo1}]]
    }

    # the first clkc after clk falls, the switch's own stages without the wiring of
    # the logic, and done after the last decision
    set start_gates [expr {$run_gates + $rise_gates}]
    set swclk [gate_s $model [gate nand 2 1] [expr {[lindex [dict get $clks scales] 0] * $cin + $wire}]]
    set switch_off [expr {$swclk + [taper_s $model $clks $clks_load_f] + $switch_off_stages * [stage_s $model 1 $cin]}]
    set start [expr {$start_stages * $fo1 + $start_gates}]
    set last [expr {$decision + $mutex + $grant + [gate_s $model [gate set 0 $set_scale] $pair_load]
        + [gate_s $model [gate nand 2 $done_scale] [expr {[dict get $spec output_load_ff] * 1e-15}]]}]

    # after the last grant run falls through the last pair, before the comparator has
    # reset and clkc could rise once more
    set stop [expr {[gate_s $model [gate set 0 $set_scale] $pair_load] + $run_gates}]
    set stop_margin [expr {$driver_fall + $reset_path + $rise_gates - $stop}]
    set timeout [expr {$clkcb + $clkcd + $timeout_pairs * ([gate_s $model [gate nand 2 1] [expr {$cin + $wire}]]
        + [gate_s $model [gate inv 1 1] [expr {[gate_input $model 1 2 1] + $wire}]])}]
    set conversion [expr {$start + $conversion + $last}]
    set forced [expr {$conversion + max(0.0, $timeout - $decision - $mutex - $grant)}]

    return [dict create stage_s $fo1 cycle_s $cycles bits $bits_out conversion_s $conversion forced_s $forced \
        start_s $start start_gates_s $start_gates switch_off_s $switch_off \
        fall_s $fall reset_path_s $reset_path timeout_s $timeout \
        clkc_low_s [expr {$reset_path + $rise_gates}] xp_reset_s $xp_reset latch_reset_s $latch_reset \
        stale_margin_s $stale_margin stop_margin_s $stop_margin \
        stages [dict create mutex $mutex grant $grant driver_fall $driver_fall clkc_gate $clkc_gate driver_rise $driver_rise \
            output_fall $output_fall idle $idle clkcb $clkcb clkcd $clkcd \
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
