cd [file dirname [info script]]

# a clean run of the threshold deck: twenty steps of bisection over plus and
# minus 1 LSB, each ended by a latch of decision 7 1.2 ns after the falling clk but
# step 3, which ran to the end of its conversion, then 11 conversions 0.1 uV apart
# from 0.5 uV below the middle to 0.5 uV above it; every conversion reads 127 below
# a threshold of 150.1234 uV and 128 above it, with eight decisions and done
# 8.6 ns after its falling clk
set threshold_uv 150.1234
set lsb_uv 6250.0
set range 1
set steps 20
set sweep 11

set lines [list "* written by tests/cases/threshold/make_cases.tcl (clean)" "" \
    "Circuit: threshold: conversions of the loop bench stepped through the threshold of decision 7, one transient each" ""]
lappend lines "threshold bisection_range_lsb $range" "threshold lsb_uv [format %g $lsb_uv]" "threshold step_uv 0.1" \
    "threshold conversions [expr {$steps + $sweep}]"
set low -$range
set high $range
proc code_of {input_uv} {
    return [expr {$input_uv > $::threshold_uv ? 128 : 127}]
}
for {set k 0} {$k < $steps} {incr k} {
    set middle [expr {($low + $high) / 2.0}]
    set code [code_of [expr {$middle * $lsb_uv}]]
    if {$k == 3} {
        lappend lines [format "bisect_whole %d %g %d 8 1 10025 20025 8600.5" $k [expr {$middle * $lsb_uv}] $code]
    } else {
        lappend lines [format "bisect %d %g %d 1200.25" $k [expr {$middle * $lsb_uv}] [expr {$code >= 128}]]
    }
    if {$code >= 128} {
        set high $middle
    } else {
        set low $middle
    }
}
set centre [expr {($low + $high) / 2.0}]
lappend lines [format "threshold centre_uv %g" [expr {$centre * $lsb_uv}]]
for {set j -5} {$j <= 5} {incr j} {
    set input_uv [expr {$centre * $lsb_uv + 0.1 * $j}]
    lappend lines [format "sweep %d %g %g %d 8 1 10025 20025 8600.5" [expr {$steps + $j + 5}] $input_uv [expr {100.0 * $j}] [code_of $input_uv]]
}
lappend lines "threshold end" ""

set channel [open clean.txt w]
puts -nonewline $channel [join $lines \n]
close $channel
