lappend auto_path [file normalize [file join [file dirname [info script]] .. .. .. lib aursar]]
package require aursar::noisefit
cd [file dirname [info script]]

proc header {name} {
    return "* written by tests/cases/comparator_noise/make_cases.tcl ($name)\n"
}

# a run log with shares drawn from a known sigma and offset
proc run_log {name sigma offset repeats positions {measured_ratio 1.0}} {
    set text [header $name]
    append text "static_density_v2hz 2.4e-17\n"
    append text "check_predicted_v 0.0002\n"
    append text "integration_s 7.1e-11\n"
    append text "offset_v $offset\nbisection_range_v 0.02\n"
    append text "expected_sigma_v $sigma\n"
    foreach position $positions {
        set input [expr {$offset + $position * $sigma}]
        set ones [expr {round($repeats * [aursar::noisefit::normal_cdf $position])}]
        append text "share $input $ones $repeats\n"
        append text "check_measured_v [expr {0.0002 * $measured_ratio}]\n"
    }
    set channel [open $name.txt w]
    puts -nonewline $channel $text
    close $channel
}

run_log exact 400e-6 1e-3 100000 {-2 -1.5 -1 -0.5 0 0.5 1 1.5 2}
run_log reversed 400e-6 1e-3 100000 {2 1.5 1 0.5 0 -0.5 -1 -1.5 -2}
run_log check_low 400e-6 0 100000 {-1 0 1} 0.86
run_log check_past_low 400e-6 0 100000 {-1 0 1} 0.84
run_log check_high 400e-6 0 100000 {-1 0 1} 1.14
run_log check_past_high 400e-6 0 100000 {-1 0 1} 1.16
run_log three_points 400e-6 0 100000 {-3 -1 0 1 3}
run_log two_points 400e-6 0 100000 {-3 -1 1 3}
