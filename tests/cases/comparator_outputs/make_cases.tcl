cd [file dirname [info script]]

# a run log of the deck's own lines, with a short table (0.002 and 0.5 LSB) and two edge runs
# on each side, which bracket the edges to 0.036 mV and put them at -1.816 and +1.820 mV
proc base_runs {} {
    return [list \
        {run -0.0125 n 1 316.6 0.6 788.5 1.18 1156.2 151.9} \
        {run 0.0125 p 1 316.7 0.5 788.3 1.18 1155.9 152.1} \
        {run -3.125 n 0 275.2 - - 0.42 489.8 149.2} \
        {run 3.125 p 0 275.4 - - 0.42 490.0 149.4} \
        {run -1.81 n 1 288.8 130.4 18.8 0.601 579.5 150.5} \
        {run -1.846 n 0 288.4 - - 0.595 576.5 150.5} \
        {run 1.814 p 1 288.7 130.3 18.9 0.601 579.3 150.7} \
        {run 1.85 p 0 288.3 - - 0.595 576.3 150.7}]
}

proc run_log {name {runs ""} {options {}}} {
    if {$runs eq ""} {
        set runs [base_runs]
    }
    set balance [dict merge {balance 0.0001 residue 5e-05 reference 0.05 count ""} $options]
    set text "* written by tests/cases/comparator_outputs/make_cases.tcl ($name)\n"
    append text "supply_v 1.2\n"
    append text "balance_coarse_v 0.000102\n"
    append text "balance_fine_time_s 8.7e-10\n"
    append text "balance_step 0.000112 0.1\n"
    if {[dict get $balance balance] ne ""} {
        append text "balance_v [dict get $balance balance] [dict get $balance residue] [dict get $balance reference]\n"
    }
    append text "lsb_v 0.00625\n"
    append text "table_lsb 0.002 0.5\n"
    foreach run $runs {
        append text "$run\n"
    }
    set count [dict get $balance count]
    if {$count eq ""} {
        set count [llength $runs]
    }
    if {$count ne "none"} {
        append text "clocked_runs $count\n"
    }
    set channel [open $name.txt w]
    puts -nonewline $channel $text
    close $channel
}

proc replace_run {runs index line} {
    return [lreplace $runs $index $index $line]
}

run_log clean
run_log reversed [lreverse [base_runs]]

# worst of every run, larger value in the first and in the second passing run
run_log lag_first [replace_run [base_runs] 4 {run -1.81 n 1 288.8 140.0 18.8 0.601 579.5 150.5}]
run_log lag_second [replace_run [base_runs] 6 {run 1.814 p 1 288.7 140.0 18.9 0.601 579.3 150.7}]
run_log high_first [replace_run [base_runs] 0 {run -0.0125 n 1 316.6 0.6 800.0 1.18 1156.2 151.9}]
run_log high_second [replace_run [base_runs] 1 {run 0.0125 p 1 316.7 0.5 800.0 1.18 1155.9 152.1}]
run_log reset_first [replace_run [base_runs] 2 {run -3.125 n 0 275.2 - - 0.42 489.8 160.0}]
run_log reset_second [replace_run [base_runs] 7 {run 1.85 p 0 288.3 - - 0.595 576.3 160.0}]

# brackets: a further passing run inside, and a further failing run outside, must not move an edge
run_log inner_extra [linsert [base_runs] 4 {run -1.5 n 1 290.0 100.0 60.0 0.66 560.0 150.5}]
run_log outer_extra [linsert [base_runs] 5 {run -2.5 n 0 280.0 - - 0.5 520.0 150.0}]

# edge resolution of 0.05 mV, just inside and just past
run_log resolution_in [replace_run [base_runs] 7 {run 1.863 p 0 288.3 - - 0.595 576.3 150.7}]
run_log resolution_past [replace_run [base_runs] 7 {run 1.865 p 0 288.3 - - 0.595 576.3 150.7}]

# edges: no passing run on the negative side, and a passing run whose peak lies below vdd/2
run_log no_inner [lreplace [lreplace [base_runs] 4 4] 0 0 {run -0.0125 n 0 316.6 - - 0.59 1156.2 151.9}]
run_log peak_below_half [replace_run [base_runs] 6 {run 1.814 p 1 288.7 130.3 18.9 0.599 579.3 150.7}]

# balance residue of 1 % of the first point, just inside and just past
run_log balance_in "" {residue 0.000495}
run_log balance_past "" {residue 0.000505}
run_log balance_missing "" {balance ""}

# runs that cannot stand
run_log wrong_winner [replace_run [base_runs] 1 {run 0.0125 n 1 316.7 0.5 788.3 1.18 1155.9 152.1}]
run_log unresolved [replace_run [base_runs] 1 {run 0.0125 unresolved}]
run_log garbled [replace_run [base_runs] 3 {run 3.125 p 0 275.4 - - 0.42 490.0}]
run_log lag_without_both [replace_run [base_runs] 3 {run 3.125 p 0 275.4 20.0 - 0.42 490.0 149.4}]
run_log pass_beyond_fail [linsert [base_runs] 7 {run 2.5 p 1 280.0 150.0 5.0 0.61 520.0 150.0}]
run_log no_outer [lreplace [lreplace [base_runs] 7 7] 3 3]
run_log missing_level [lreplace [base_runs] 3 3]
run_log no_count "" {count none}
run_log count_mismatch "" {count 9}

# a balance search that failed, and an empty log
set channel [open balance_failed.txt w]
puts $channel "* written by tests/cases/comparator_outputs/make_cases.tcl (balance_failed)"
puts $channel "supply_v 1.2"
puts $channel "balance_failed no sign change of latn - latp up to 0.128 V"
close $channel
close [open empty.txt w]
