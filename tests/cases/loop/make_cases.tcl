cd [file dirname [info script]]

# a clean run of the loop deck: the offset from a bisection of nine steps over
# plus and minus 1 LSB, thirteen conversions 0.05 LSB apart around it, each
# reading the ideal code of its printed input, its eight decisions 900 ps apart
# and done 7 ns after its falling clk
set threshold 0.0130
set range 1
set steps 9
set conversions 13

set lines [list "* written by tests/cases/loop/make_cases.tcl (clean)" "" \
    "Circuit: loop: the self-timed SAR logic with the comparator's own netlist" ""]
lappend lines "loop bisection_range_lsb $range"
set low -$range
set high $range
for {set s 0} {$s < $steps} {incr s} {
    set middle [expr {($low + $high) / 2.0}]
    set lead [expr {$middle > $threshold ? 0.42 : -0.38}]
    lappend lines [format "bisect %g %g" $middle $lead]
    if {$lead > 0} {
        set high $middle
    } else {
        set low $middle
    }
}
set offset [expr {($low + $high) / 2.0}]
set offset [format %e $offset]
lappend lines "loop offset_lsb $offset" "loop conversions $conversions"

set inputs {}
for {set m 0} {$m < $conversions} {incr m} {
    lappend inputs [format %e [expr {$offset - 0.30 + 0.05 * $m}]]
}
set code 0
for {set k 1} {$k <= $conversions + 1} {incr k} {
    set time [expr {10000.0 + 20000.0 * ($k - 1)}]
    set input [lindex $inputs [expr {min($k, $conversions) - 1}]]
    lappend lines [format "fall %d %e %e %d" $k $time $input $code]
    set code [expr {int(floor($input - $offset + 128.0))}]
    if {$k <= $conversions} {
        lappend lines [format "rise %d %e" $k [expr {$time + 10000.0}]]
    }
}
lappend lines "loop clkc_edges [expr {8 * $conversions}]"
for {set k 1} {$k <= $conversions} {incr k} {
    for {set i 0} {$i < 8} {incr i} {
        lappend lines [format "clkc %.1f" [expr {10000.0 + 20000.0 * ($k - 1) + 400.0 + 900.0 * $i}]]
    }
}
lappend lines "loop done_edges $conversions"
for {set k 1} {$k <= $conversions} {incr k} {
    lappend lines [format "done %e" [expr {10000.0 + 20000.0 * ($k - 1) + 7000.0}]]
}
lappend lines "loop end" "" "ngspice-45 done"

set channel [open clean.txt w]
puts -nonewline $channel [join $lines \n]\n
close $channel
