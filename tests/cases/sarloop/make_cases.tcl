cd [file dirname [info script]]

set unit 0.0026

proc header {name} {
    return "* written by tests/cases/sarloop/make_cases.tcl ($name)\n"
}

# units of each weight, in the order the deck prints them
proc nominal {} {
    set units {}
    foreach side {p n} {
        foreach bit {6 5 4 3 2 1} {
            foreach half {h l} {
                lappend units weight_${side}_${half}_$bit [expr {1 << ($bit - 1)}]
            }
        }
        lappend units weight_${side}_h_0 1
    }
    return $units
}

# the lines of a log around the weights, as ngspice prints them
proc log_text {name lines} {
    set text [header $name]
    append text "\nCircuit: sar8 linearity\n\n"
    append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
    append text "No. of Data Rows : 1\n"
    foreach line $lines {
        append text $line\n
    }
    append text "\nngspice-42 done\n"
    return $text
}

proc weight_lines {units} {
    global unit
    set lines {}
    dict for {name count} $units {
        lappend lines [format "%s = %.10e" $name [expr {$count * $unit}]]
    }
    return $lines
}

proc write {name text} {
    set channel [open $name.txt w]
    puts -nonewline $channel $text
    close $channel
}

proc good_log {name units} {
    write $name [log_text $name [weight_lines $units]]
}

# a good log with the line of one weight replaced, or dropped for an empty text
proc bad_log {name weight text} {
    set lines {}
    foreach line [weight_lines [nominal]] {
        if {[string match "$weight =*" $line]} {
            if {$text ne ""} {
                lappend lines $text
            }
        } else {
            lappend lines $line
        }
    }
    write $name [log_text $name $lines]
}

good_log ideal [nominal]

# bit 3's h half on the p side 4.25 units instead of 4
set units [nominal]
dict set units weight_p_h_3 4.25
good_log hand $units

set units [nominal]
dict set units weight_p_l_6 31
dict set units weight_n_l_6 31
good_log msb_short $units

# An extra d units on one h half of bit 6 gives DNL 253 d / (254 + d) at code 128
# and INL 127 d / (254 + d); solve for each target.
foreach {name target} {dnl_049 0.49 dnl_051 0.51} {
    set units [nominal]
    dict set units weight_p_h_6 [expr {32 + 254.0 * $target / (253.0 - $target)}]
    good_log $name $units
}
foreach {name target} {inl_099 0.99 inl_101 1.01} {
    set units [nominal]
    dict set units weight_n_l_6 [expr {32 + 254.0 * $target / (127.0 - $target)}]
    good_log $name $units
}

# Keep the spread at 0.5 % so that no code width turns negative, which the
# histogram of a sweep could not show.
expr {srand(8)}
set units [nominal]
dict for {name count} $units {
    dict set units $name [expr {$count * (1.0 + 0.01 * (rand() - 0.5))}]
}
good_log random $units

# bad logs
write empty ""
write no_weights [log_text no_weights {}]
bad_log missing weight_n_l_3 ""
set line [lindex [weight_lines {weight_p_h_2 2}] 0]
bad_log repeated weight_p_h_2 "$line\n$line"
bad_log not_number weight_n_h_4 "weight_n_h_4 = abc"
bad_log zero weight_p_l_1 "weight_p_l_1 = 0"
bad_log negative weight_n_h_0 "weight_n_h_0 = -2.6e-03"
bad_log nan weight_p_h_5 "weight_p_h_5 = nan"
bad_log infinite weight_n_l_2 "weight_n_l_2 = inf"
bad_log garbled weight_p_h_6 "weight_p_h_6 = "
bad_log unknown_side weight_p_h_6 "weight_p_h_6 = 8.3200000000e-02\nweight_q_h_6 = 8.3200000000e-02"
bad_log unknown_bit weight_p_h_6 "weight_p_h_6 = 8.3200000000e-02\nweight_p_h_7 = 1.6640000000e-01"
bad_log unknown_half weight_p_h_0 "weight_p_h_0 = 2.6000000000e-03\nweight_p_l_0 = 2.6000000000e-03"
