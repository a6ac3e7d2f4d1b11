package require tcltest

namespace eval ::size_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases size]
    variable tables [file join $root build tables]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::spec
    package require aursar::size

    variable spec [aursar::spec::read [file join $root specs sar8.tcl]]

    proc near {value expected tolerance} {
        if {abs($value - $expected) <= $tolerance} {
            return ok
        }
        return "got $value, expected $expected"
    }

    # sar8 with the keys of a hand figure pinned, whatever the file holds today
    proc pinned {args} {
        variable spec
        return [dict merge $spec {full_scale_vppd 1.6 vdd_v 1.2 vcm_v 0.6} $args]
    }

    # derive takes some seconds, so the tests share one run
    proc derived {} {
        variable spec
        variable tables
        variable derived
        if {![info exists derived]} {
            set derived [aursar::size::derive $spec $tables]
        }
        return $derived
    }

    proc corner_names {} {
        set names {}
        foreach point [aursar::size::all_corners ihp-sg13g2] {
            lappend names [join $point]
        }
        return $names
    }

    # unit capacitor
    test unit-sar8 {sar8 gives a 1.41 um unit of about 3.2 fF} -body {
        set unit [aursar::size::unit_capacitor $spec]
        list [expr {[dict get $unit unit_side_um] == 1.41}] \
            [expr {[dict get $unit unit_area_um2] >= 1.30}] \
            [near [dict get $unit unit_f] 3.2e-15 0.05e-15] \
            [expr {[dict get $unit midscale_sigma_lsb] <= 0.08}]
    } -result {1 1 ok 1}

    # 1.14 um squared is 1.2996 um2, under rule MIM.f; the next side on the 5 nm grid
    # is 1.145 um with 1.311 um2
    test unit-mim-f {with tiny matching and thermal bounds the kit area holds} -body {
        set unit [aursar::size::unit_capacitor [dict merge $spec {matching_lsb 1 sampled_noise_lsb 1}]]
        set side [dict get $unit unit_side_um]
        list [dict get $unit binding] [expr {$side == 1.145}] \
            [expr {$side * $side >= 1.30}] [expr {($side - 0.005) ** 2 < 1.30}]
    } -result {kit 1 1 1}

    test mim-capacitance {a 1.41 um square by the area and perimeter figures} -body {
        near [aursar::size::mim_capacitance ihp-sg13g2 1.41] [expr {1.5e-15 * 1.9881 + 40e-18 * 5.64}] 1e-20
    } -result ok

    test mim-capacitance-kit {a kit that is not known fails} -body {
        aursar::size::mim_capacitance nokit 1.41
    } -returnCodes error -match glob -result {kit nokit is not known*}

    # noise and feedback
    test ktc-noise {100 fF at 300 K gives 203.5 uV} -body {
        near [aursar::size::ktc_noise_v 100e-15 300] 203.5e-6 0.5e-6
    } -result ok

    test ktc-noise-zero {a zero capacitance fails} -body {
        aursar::size::ktc_noise_v 0 300
    } -returnCodes error -result {kT/C of a capacitance of 0 F}

    test ktc-noise-negative {a negative capacitance fails} -body {
        aursar::size::ktc_noise_v -1e-15 300
    } -returnCodes error -match glob -result {kT/C of a capacitance of *}

    # 411 / (411 + 65 + 140) = 411 / 616 = 0.667208
    test beta {Cdac over the sum with Cpar and Catt} -body {
        near [aursar::size::beta 411 65 140] 0.667208 1e-6
    } -result ok

    # attenuation
    # beta 1.6 / 2.4 makes Cpar + Catt half of Cdac: 200 fF for 400 fF. Cpar runs
    # from 30 fF of devices to 100 fF with 70 fF of wiring, so Catt is 100 fF fixed
    # and 7 steps of 10 fF; the 60 fF estimate needs 140 fF, code 4
    test attenuation-hand {fixed part, step and code by hand} -body {
        set result [aursar::size::attenuation \
            [pinned trim_bits 3 top_plate_wiring_ff 30 top_plate_wiring_max_ff 70] 400e-15 30e-15]
        list [near [dict get $result total_f] 200e-15 1e-20] \
            [near [dict get $result fixed_f] 100e-15 1e-20] \
            [near [dict get $result step_f] 10e-15 1e-20] \
            [dict get $result code]
    } -result {ok ok ok 4}

    test attenuation-range {the fixed part and seven steps span Cpar exactly} -body {
        set result [aursar::size::attenuation \
            [pinned trim_bits 3 top_plate_wiring_ff 30 top_plate_wiring_max_ff 70] 400e-15 30e-15]
        dict with result {}
        list [near [expr {$fixed_f + $cpar_high_f}] $total_f 1e-20] \
            [near [expr {$fixed_f + 7 * $step_f + $cpar_low_f}] $total_f 1e-20]
    } -result {ok ok}

    test attenuation-no-room {Cpar up to the largest wiring above the total fails} -body {
        aursar::size::attenuation \
            [pinned trim_bits 3 top_plate_wiring_ff 30 top_plate_wiring_max_ff 80] 100e-15 30e-15
    } -returnCodes error -result {Cpar up to 110.0 fF leaves no room for Catt under a total of 50.0 fF}

    # tables
    test tables-missing-folder {a missing table folder is named} -body {
        aursar::tables::forget
        aursar::size::derive $spec [file join $cases no_tables]
    } -returnCodes error -match glob -result "table [file join $cases no_tables]* cannot be read*"

    # the real tables come from 'aursar tables'; a missing one fails these tests
    test tables-real {every real table can be read} -body {
        set missing {}
        foreach device {nmos pmos} {
            foreach point [aursar::size::all_corners ihp-sg13g2] {
                set path [aursar::tables::path $tables $device {*}$point]
                if {![file readable $path]} {
                    lappend missing $path
                }
            }
        }
        set missing
    } -result {}

    test switch-worst-corner {the worst corner is one of the 15 points} -body {
        set switch [dict get [derived] switch]
        list [llength [corner_names]] \
            [expr {[dict get $switch worst_corner] in [corner_names]}] \
            [expr {[dict get $switch slope_corner] in [corner_names]}]
    } -result {15 1 1}

    test switch-worst-is-greatest {the worst corner has the greatest Ron W} -body {
        set switch [dict get [derived] switch]
        set basics [dict get [derived] basics]
        set rons {}
        foreach point [aursar::size::all_corners ihp-sg13g2] {
            lassign [aursar::size::switch_corner [aursar::size::tables_at $tables {*}$point] \
                $spec $basics [dict get $switch switch_vgs_v]] ron
            lappend rons [list [join $point] $ron]
        }
        expr {[lindex [aursar::tables::greatest $rons] 0] eq [dict get $switch worst_corner]}
    } -result 1

    test switch-width {the switch has a positive width and a named bound} -body {
        set switch [dict get [derived] switch]
        list [expr {[dict get $switch switch_w_um] > 0}] [dict get $switch binding]
    } -match regexp -result {^1 (settling|distortion)$}

    test dac-array {bits 6 to 0 of 64 down to 1 unit and the termination make 128} -body {
        set array [aursar::size::dac_array $spec]
        list [dict values [dict get $array bit_units]] [dict get $array termination_units] [dict get $array total]
    } -result {{64 32 16 8 4 2 1} 1 128}

    test fingers {the least width, an exact split and a split rounded up on the 10 nm step} -body {
        list [aursar::size::fingers ihp-sg13g2 0.1 2.0] [aursar::size::fingers ihp-sg13g2 4.0 2.0] \
            [aursar::size::fingers ihp-sg13g2 5.0 2.0] [aursar::size::fingers ihp-sg13g2 2.001 2.0]
    } -result {{0.15 1} {4.00 2} {5.01 3} {2.02 2}}

    # 32 units of 3.2077 fF are 102.646 fF; in series with the other 513.244 fF of 615.89 fF
    # they load the driver with 102.646 x 513.244 / 615.89 = 85.539 fF
    test driver-load {the half of bit 6 in series with the rest of the top plate, by hand} -body {
        near [expr {[aursar::size::driver_load_f 3.2077e-15 615.89e-15 32] * 1e15}] 85.539 0.001
    } -result ok

    test driver-window {the drawn bit 6 driver settles within the window, one a tenth narrower does not} -body {
        variable tables
        set drivers [dict get [derived] drivers]
        set ss_hot [aursar::size::tables_at $tables ss 125]
        set load [dict get $drivers 6 load_f]
        set window [expr {[dict get $spec dac_settling_ps] * 1e-12}]
        set target [dict get $spec dac_settling_lsb]
        set result {}
        foreach type {nmos pmos} {
            set width [dict get $drivers 6 ${type}_w_um]
            lappend result [expr {[aursar::size::driver_settle_s $ss_hot $type ihp-sg13g2 1.2 6 $load $width $target] <= $window}]
            lappend result [expr {[aursar::size::driver_settle_s $ss_hot $type ihp-sg13g2 1.2 6 $load [expr {0.9 * $width}] $target] <= $window}]
        }
        set result
    } -result {1 0 1 0}

    test driver-order {the drivers narrow from bit 6 down and each pmos is wider than its nmos} -body {
        set drivers [dict get [derived] drivers]
        set result {}
        foreach k {6 5 4 3} {
            lappend result [expr {[dict get $drivers $k pmos_w_um] > [dict get $drivers $k nmos_w_um]}]
        }
        foreach {upper lower} {6 5 5 4 4 3} {
            lappend result [expr {[dict get $drivers $upper nmos_w_um] > [dict get $drivers $lower nmos_w_um]}]
        }
        set result
    } -result {1 1 1 1 1 1 1}

    test trim-beta {beta falls with each trim code and equals the plain formula at code 0 and 7} -body {
        set derived [derived]
        set trim [dict get $derived trim]
        set cdac [dict get $derived unit cdac_f]
        set device [expr {[dict get $derived device_gate_f] + [dict get $derived device_switch_f]}]
        set falling 1
        set previous 1.0
        for {set code 0} {$code < 8} {incr code} {
            set value [aursar::size::trim_beta $cdac $device 0.0 $trim $code]
            if {$value >= $previous} {
                set falling 0
            }
            set previous $value
        }
        set all [expr {[dict get $trim catt_f] + [dict get $trim trim 0 capacitance_f]
            + [dict get $trim trim 1 capacitance_f] + [dict get $trim trim 2 capacitance_f]}]
        list $falling \
            [near [aursar::size::trim_beta $cdac $device 0.0 $trim 0] [aursar::size::beta $cdac $device [dict get $trim catt_f]] 1e-12] \
            [near [aursar::size::trim_beta $cdac $device 0.0 $trim 7] [aursar::size::beta $cdac $device $all] 1e-12]
    } -result {1 ok ok}

    # scale 2 into 4 fF with 0.5 fF of own drain per unit: (4 + 1) fF x 0.6 V = 3 fC,
    # at 100 uA and 50 uA per unit the edges take 3 fC x (1/200 uA + 1/100 uA) / 2 = 22.5 ps
    test stage-hand {the delay of one stage, by hand} -body {
        set model [dict create vdd 1.2 cin_f 1e-15 cself_f 0.5e-15 ieff_nmos 100e-6 ieff_pmos 50e-6]
        near [expr {[aursar::size::stage_s $model 2 4e-15] * 1e12}] 22.5 1e-9
    } -result ok

    test taper-even {16 units of load take two stages of ratio 4 from a unit, or of ratio 2.83 from a first stage of 2} -body {
        set model [dict create vdd 1.2 cin_f 1e-15 cself_f 1e-15 ieff_nmos 100e-6 ieff_pmos 100e-6]
        set plain [aursar::size::taper $model 16e-15 0]
        set doubled [aursar::size::taper $model 16e-15 0 2.0]
        list [dict get $plain stages] [lmap x [dict get $plain scales] {format %.3f $x}] \
            [dict get $doubled stages] [lmap x [dict get $doubled scales] {format %.3f $x}]
    } -result {2 {1.000 4.000} 2 {2.000 5.657}}

    # at 16 units one stage takes (16 + 1) units of charge and three of ratio 2.52
    # take 3 x (2.52 + 1) = 10.56, so three stages are picked; at 2 units one stage wins
    test taper-odd {an odd buffer picks three stages for 16 units and one for 2} -body {
        set model [dict create vdd 1.2 cin_f 1e-15 cself_f 1e-15 ieff_nmos 100e-6 ieff_pmos 100e-6]
        list [dict get [aursar::size::taper $model 16e-15 1] stages] [dict get [aursar::size::taper $model 2e-15 1] stages]
    } -result {3 1}

    test taper-floor {a load below one unit keeps every stage at the unit} -body {
        set model [dict create vdd 1.2 cin_f 1e-15 cself_f 1e-15 ieff_nmos 100e-6 ieff_pmos 100e-6]
        dict get [aursar::size::taper $model 0.3e-15 0] scales
    } -result {1.0 1.0}

    test stages-for {a delay just past a count takes the next count of the parity, never fewer than the least} -body {
        list [aursar::size::stages_for 40.1e-12 10e-12 0 2] [aursar::size::stages_for 39.9e-12 10e-12 0 2] \
            [aursar::size::stages_for 20.1e-12 10e-12 1 1] [aursar::size::stages_for -5e-12 10e-12 0 2] \
            [aursar::size::stages_for 0.0 10e-12 1 1]
    } -result {6 4 3 2 1}

    test logic-settling-order {the settling waits never grow towards bit 0, are even and take at most two lengths} -body {
        set bits [dict get [derived] logic bits]
        set result {}
        foreach {upper lower} {6 5 5 4 4 3 3 2 2 1 1 0} {
            lappend result [expr {[dict get $bits $upper stages] >= [dict get $bits $lower stages]}]
        }
        set lengths {}
        foreach k {6 5 4 3 2 1 0} {
            set stages [dict get $bits $k stages]
            lappend result [expr {$stages % 2 == 0 && [dict get $bits $k buffer stages] == 1 && [dict get $bits $k even stages] == 2}]
            if {$stages > 0} {
                lappend lengths $stages
            }
        }
        lappend result [expr {[llength [lsort -unique $lengths]] <= 2}]
        set result
    } -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

    test logic-buffer-order {the buffer of bit 6 is the widest and drives the largest driver input} -body {
        set bits [dict get [derived] logic bits]
        set last [dict get $bits 6 buffer scales]
        list [expr {[dict get $bits 6 input_f] > [dict get $bits 5 input_f]}] \
            [expr {[lindex $last end] >= [lindex [dict get $bits 5 buffer scales] end]}] \
            [expr {[lindex $last end] >= [lindex [dict get $bits 0 buffer scales] end]}]
    } -result {1 1 1}

    # at 100 MS/s half a period is 5 ns, which no corner's conversion fits
    test logic-rate-refused {a rate whose half period the conversion does not fit is refused, naming fs_msps} -body {
        variable tables
        set derived [derived]
        set fast [dict replace $spec fs_msps 100 fs_target_msps 100]
        aursar::size::logic $fast $tables [dict get $derived comparator] [dict get $derived drivers] [dict get $derived switch_cell]
    } -returnCodes error -match glob -result {fs_msps = 100 leaves 5.00 ns to convert, and the logic at tt 27 C takes * ns*}

    test logic-rate-margin {the conversion at every timing corner fits half a period of fs_msps, slowest at ss_hot} -body {
        set logic [dict get [derived] logic]
        set result {}
        foreach entry [dict get $logic corners] {
            lappend result [dict get $entry name] [expr {[dict get $entry margin_s] > 0}]
        }
        set times [lmap entry [dict get $logic corners] {dict get $entry conversion_s}]
        lappend result [expr {[lindex $times 1] == [tcl::mathfunc::max {*}$times]}]
    } -result {tt 1 ss_hot 1 ff_cold 1 1}

    # the loop as the tool times it at ss and 125 C, from the sizes it derived, with the
    # settling waits and the run gates replaced as a test asks
    proc loop_at_ss_hot {args} {
        variable spec
        variable tables
        set derived [derived]
        set logic [dict get $derived logic]
        set model [aursar::size::gate_model [aursar::size::tables_at $tables ss 125] [dict get $spec kit] [dict get $spec vdd_v] \
            [dict get $logic nmos_w_um] [dict get $logic pmos_w_um] [dict get $logic wire_f]]
        foreach {key value} $args {
            if {$key eq "waits"} {
                dict for {k bit} [dict get $logic bits] {
                    dict set logic bits $k stages $value
                }
            } else {
                dict set logic $key $value
            }
        }
        return [aursar::size::loop_timing $spec $model $logic [dict get $derived comparator] [dict get $derived drivers] \
            [aursar::size::tables_at $tables ss 125] [expr {[dict get $spec comparator_decision_ps] * 1e-12}]]
    }

    # after the decisions that leave a residue of 16 LSB or more the next answer is
    # fast, so those bits wait until the pointer that follows the grants is set
    test logic-pointer-wait {with its waits every bit leaves the next pointer a stage ahead of the grant of its largest next residue; without them bits 6, 5 and 4 do not} -body {
        set with [loop_at_ss_hot]
        set without [loop_at_ss_hot waits 0]
        set stage [dict get $with stage_s]
        set result {}
        foreach k {6 5 4 3 2 1 0} {
            lappend result [expr {[dict get $with bits $k pointer_margin_s] >= $stage}]
        }
        foreach k {6 5 4 3 2 1 0} {
            lappend result [expr {[dict get $without bits $k pointer_margin_s] >= $stage}]
        }
        set result
    } -result {1 1 1 1 1 1 1 0 0 0 1 1 1 1}

    # run must fall through the last pair before the comparator has reset and clkc
    # could rise once more; run gates a tenth of their scale lose that race
    test logic-stop {the run gates that the tool draws end the conversion before clkc could rise again, a tenth of them do not} -body {
        set logic [dict get [derived] logic]
        set drawn [loop_at_ss_hot]
        set weak [loop_at_ss_hot run_scale [expr {[dict get $logic run_scale] / 10.0}] runb_scale [expr {[dict get $logic runb_scale] / 10.0}]]
        list [expr {[dict get $drawn stop_margin_s] > 0}] [expr {[dict get $weak stop_margin_s] > 0}]
    } -result {1 0}

    # Cx of 18 fF, 1 um of reset pmos: the saturated charge to 0.6 V and ln 10 = 2.3 triode time constants
    test comparator-reset-formula {the reset of xp, recomputed in the test from the same table points} -body {
        variable tables
        set ss_hot [aursar::size::tables_at $tables ss 125]
        set pmos [dict get $ss_hot pmos]
        set current [aursar::tables::lookup $pmos id_a_um 0.13 0 1.2 1.2]
        set triode [aursar::tables::lookup $pmos ron_ohm_um 0.13 0 0.1 1.2]
        set hand [expr {18e-15 * 0.6 / $current + 18e-15 * $triode * log(10.0)}]
        near [aursar::size::comparator_reset_s $ss_hot ihp-sg13g2 1.2 {resetx_w_um 1.0} 18e-15] $hand 1e-15
    } -result ok

    test logic-reset-cover {a reset pmos too weak for the shortest clkc low time is refused} -body {
        variable tables
        set derived [derived]
        set comparator [dict get $derived comparator]
        dict set comparator sizes resetx_w_um 0.15
        aursar::size::logic $spec $tables $comparator [dict get $derived drivers] [dict get $derived switch_cell]
    } -returnCodes error -match glob -result {clkc stays low for * ps, less than the * ps in which the comparator forgets its last decision}

    cleanupTests
}
namespace delete ::size_test
