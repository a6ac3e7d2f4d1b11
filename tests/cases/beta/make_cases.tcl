cd [file dirname [info script]]

set supply 1.2
set predicted {0.7662 0.7501 0.7347 0.7200 0.7059 0.6923 0.6791 0.6665}

# Take the array as measured to carry a fixed amount less parasitic capacitance
# than predicted, which lowers 1/beta by the same step at every trim code. The
# step puts code 0 at 0.778265.
proc measured {} {
    global predicted
    set step [expr {1.0 / 0.7662 - 1.0 / 0.778265}]
    return [lmap beta $predicted {format %.6g [expr {1.0 / (1.0 / $beta - $step)}]}]
}

# the three lines the deck echoes for one trim code
proc code_lines {code beta} {
    global supply
    set lines [list "beta_trim_$code = $beta"]
    if {[string is double -strict $beta] && ![catch {expr {2.0 * $beta * $supply}} full_scale]} {
        lappend lines [format "full_scale_trim_%d = %.6g" $code $full_scale]
    }
    lappend lines [format "side difference at trim code %d: %.5E" $code [expr {(3.21563 - 0.287 * $code) * 1e-11}]]
    return $lines
}

proc log_text {name lines} {
    set text "* written by tests/cases/beta/make_cases.tcl ($name)\n"
    append text "\nCircuit: beta: ac attenuation of the whole array of each side at every trim code\n\n"
    append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
    append text "No. of Data Rows : 1\n"
    foreach line $lines {
        append text $line\n
    }
    append text "\nngspice-42 done\n"
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a log of one beta per code; an entry of code and beta pairs prints those
# codes in its place, an empty one prints nothing
proc write_log {name betas} {
    set lines {}
    set code 0
    foreach entry $betas {
        if {$entry eq ""} {
            incr code
            continue
        }
        foreach {printed beta} [expr {[llength $entry] > 1 ? $entry : [list $code $entry]}] {
            lappend lines {*}[code_lines $printed $beta]
        }
        incr code
    }
    write $name.txt [log_text $name $lines]
}

proc sizes_text {name bits betas} {
    set text "# written by tests/cases/beta/make_cases.tcl ($name)\n\n"
    append text "beta 0.6667\n"
    if {$bits ne ""} {
        append text "trim_bits $bits\n"
    }
    append text "# beta of the drawn array at each trim code\n"
    set code 0
    foreach beta $betas {
        if {$beta ne ""} {
            append text "beta_trim_$code $beta\n"
        }
        incr code
    }
    return $text
}

# good cases
write_log good [measured]
write_log equal $predicted
write good.tcl [sizes_text good 3 $predicted]

# code 4 at the edges of the 25 % limit
foreach {name ratio} {past 1.2501 inside 1.2499 below 0.7499} {
    set betas $predicted
    lset betas 4 [format %.6g [expr {[lindex $predicted 4] * $ratio}]]
    write_log limit_$name $betas
}

# bad logs
set good [measured]
write empty.txt ""
write_log no_betas {}
write_log missing [lreplace $good 5 5 {}]
write_log repeated [lreplace $good 2 2 [list 2 [lindex $good 2] 2 [lindex $good 2]]]
write_log outside [lreplace $good 7 7 [list 7 [lindex $good 7] 8 0.654321]]
write_log not_number [lreplace $good 4 4 abc]
write_log nan [lreplace $good 6 6 nan]
write_log infinite [lreplace $good 1 1 inf]
write_log zero [lreplace $good 1 1 0]
write_log negative [lreplace $good 7 7 -0.675607]
set lines {}
set code 0
foreach beta $good {
    if {$code == 3} {
        lappend lines "beta_trim_3 ="
    } else {
        lappend lines {*}[code_lines $code $beta]
    }
    incr code
}
write garbled.txt [log_text garbled $lines]

# bad sizes
write no_trim_bits.tcl [sizes_text no_trim_bits "" $predicted]
write no_beta_5.tcl [sizes_text no_beta_5 3 [lreplace $predicted 5 5 {}]]
write zero_beta_2.tcl [sizes_text zero_beta_2 3 [lreplace $predicted 2 2 0]]
