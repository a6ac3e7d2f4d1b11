namespace eval aursar::outputs {
    variable edge_resolution_mv 0.05
    variable balance_residue 0.01
}

proc aursar::outputs::number {line word} {
    if {![string is double -strict $word]} {
        error "unreadable line: $line"
    }
    return $word
}

# a line that starts with one of the deck's keywords must be whole
proc aursar::outputs::parse {text} {
    set result [dict create runs {} steps {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            supply_v - lsb_v - clocked_runs {
                if {[llength $words] != 2} {
                    error "unreadable line: $line"
                }
                dict set result [lindex $words 0] [number $line [lindex $words 1]]
            }
            table_lsb {
                if {[llength $words] < 2} {
                    error "unreadable line: $line"
                }
                set levels {}
                foreach word [lrange $words 1 end] {
                    lappend levels [number $line $word]
                }
                dict set result table_lsb $levels
            }
            balance_failed {
                error "the balance search failed: [join [lrange $words 1 end]]"
            }
            balance_v {
                if {[llength $words] != 4} {
                    error "unreadable line: $line"
                }
                foreach key {balance_v balance_residue_v balance_reference_v} word [lrange $words 1 end] {
                    dict set result $key [number $line $word]
                }
            }
            run {
                dict lappend result runs [parse_run $line $words]
            }
        }
    }
    foreach key {supply_v lsb_v table_lsb balance_v clocked_runs} {
        if {![dict exists $result $key]} {
            error "the run printed no $key"
        }
    }
    set count [llength [dict get $result runs]]
    if {$count == 0 || $count != [dict get $result clocked_runs]} {
        error "the run printed $count clocked runs and counted [dict get $result clocked_runs]"
    }
    return $result
}

proc aursar::outputs::parse_run {line words} {
    set x [number $line [lindex $words 1]]
    if {[llength $words] == 3 && [lindex $words 2] eq "unresolved"} {
        error "the outputs did not separate within the run at $x mV"
    }
    if {[llength $words] != 10} {
        error "unreadable line: $line"
    }
    lassign $words - - winner both decision lag high peak swing reset
    if {$winner ni {p n} || $both ni {0 1}} {
        error "unreadable line: $line"
    }
    foreach word [list $decision $peak $swing $reset] {
        number $line $word
    }
    if {$both} {
        number $line $lag
        number $line $high
    } elseif {$lag ne "-" || $high ne "-"} {
        error "unreadable line: $line"
    }
    if {($x > 0 && $winner ne "p") || ($x < 0 && $winner ne "n") || $x == 0} {
        error "the run at $x mV beyond the balance point was decided by out$winner"
    }
    return [dict create x $x winner $winner both $both decision $decision lag $lag \
        high $high peak $peak swing $swing reset $reset]
}

# largest input that passes both outputs and least that does not on one side, as magnitudes in
# mV with the loser's peaks. With no passing run the balance point is the inner end.
proc aursar::outputs::bracket {runs sign} {
    set inner 0.0
    set inner_peak ""
    set outer ""
    set outer_peak ""
    foreach run $runs {
        set x [dict get $run x]
        if {$x * $sign <= 0} continue
        set magnitude [expr {abs($x)}]
        if {[dict get $run both]} {
            if {$magnitude > $inner} {
                set inner $magnitude
                set inner_peak [dict get $run peak]
            }
        } elseif {$outer eq "" || $magnitude < $outer} {
            set outer $magnitude
            set outer_peak [dict get $run peak]
        }
    }
    set name [expr {$sign > 0 ? "positive" : "negative"}]
    if {$outer eq ""} {
        error "no input on the $name side left both outputs apart"
    }
    if {$inner >= $outer} {
        error "both outputs pass vdd/2 at $inner mV on the $name side, beyond an input of $outer mV where they do not"
    }
    return [list $inner $inner_peak $outer $outer_peak]
}

# edge inside its bracket, where the loser's peak reaches vdd/2 on a straight line between
# the two runs, or the middle of the bracket when its inner end is the balance point
proc aursar::outputs::edge {bracket half} {
    lassign $bracket inner inner_peak outer outer_peak
    if {$inner_peak eq ""} {
        return [expr {($inner + $outer) / 2.0}]
    }
    if {$inner_peak <= $half || $outer_peak > $half} {
        error "the loser's peaks of $inner_peak and $outer_peak V do not bracket vdd/2 at $half V"
    }
    return [expr {$inner + ($inner_peak - $half) * ($outer - $inner) / ($inner_peak - $outer_peak)}]
}

# name of a table figure, for example decision_plus_0p002_ps
proc aursar::outputs::table_name {quantity sign level} {
    set side [expr {$sign > 0 ? "plus" : "minus"}]
    set text [string map {. p} [format %g $level]]
    return ${quantity}_${side}_${text}_ps
}

proc aursar::outputs::run_at {runs x} {
    foreach run $runs {
        if {abs([dict get $run x] - $x) <= 1e-6 * max(1.0, abs($x))} {
            return $run
        }
    }
    error "no run at $x mV beyond the balance point"
}

# figures of one run, as name value pairs
proc aursar::outputs::figures {text} {
    variable edge_resolution_mv
    variable balance_residue
    set result [parse $text]
    set runs [dict get $result runs]
    set lsb_mv [expr {[dict get $result lsb_v] * 1e3}]

    # balance point
    set residue [expr {abs([dict get $result balance_residue_v])}]
    set reference [expr {abs([dict get $result balance_reference_v])}]
    if {$reference <= 0 || $residue >= $balance_residue * $reference} {
        error [format "the balance search stopped with latn - latp at %.3g V, against %.3g V at its first point" \
            [dict get $result balance_residue_v] [dict get $result balance_reference_v]]
    }

    # window edges
    set half [expr {[dict get $result supply_v] / 2.0}]
    set below [bracket $runs -1]
    set above [bracket $runs 1]
    set resolution [expr {max([lindex $below 2] - [lindex $below 0], [lindex $above 2] - [lindex $above 0])}]
    if {$resolution > $edge_resolution_mv} {
        error [format "a window edge is bracketed only to %.4f mV, more than %.2f mV" $resolution $edge_resolution_mv]
    }
    set low [expr {-[edge $below $half]}]
    set high [edge $above $half]

    # worst of every run
    set lag 0.0
    set loser_high 0.0
    set reset 0.0
    foreach run $runs {
        set reset [expr {max($reset, [dict get $run reset])}]
        if {[dict get $run both]} {
            set lag [expr {max($lag, [dict get $run lag])}]
            set loser_high [expr {max($loser_high, [dict get $run high])}]
        }
    }

    set figures [list \
        window_mv [expr {$high - $low}] \
        window_lsb [expr {($high - $low) / $lsb_mv}] \
        window_low_mv $low \
        window_high_mv $high \
        window_resolution_mv $resolution \
        lag_ps $lag \
        loser_high_ps $loser_high \
        offset_mv [expr {[dict get $result balance_v] * 1e3}] \
        decision_pos_ps [dict get [run_at $runs [expr {0.5 * $lsb_mv}]] decision] \
        decision_neg_ps [dict get [run_at $runs [expr {-0.5 * $lsb_mv}]] decision] \
        reset_ps $reset]

    # table of inputs beyond the balance point
    foreach level [dict get $result table_lsb] {
        foreach sign {1 -1} {
            set run [run_at $runs [expr {$sign * $level * $lsb_mv}]]
            lappend figures [table_name decision $sign $level] [dict get $run decision]
            if {[dict get $run both]} {
                lappend figures [table_name lag $sign $level] [dict get $run lag]
                lappend figures [table_name loser_high $sign $level] [dict get $run high]
            }
            lappend figures [table_name swing $sign $level] [dict get $run swing]
        }
    }
    return $figures
}

package provide aursar::outputs 0.1
