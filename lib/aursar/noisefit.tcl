namespace eval aursar::noisefit {
    variable share_low 0.05
    variable share_high 0.95
    variable least_points 3
    variable check_tolerance 0.15
    variable lsb_v 6.25e-3
}

# standard normal distribution, erf after Abramowitz and Stegun 7.1.26
proc aursar::noisefit::normal_cdf {z} {
    set x [expr {abs($z) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    set erf [expr {1.0 - $poly * exp(-$x * $x)}]
    return [expr {$z >= 0 ? 0.5 * (1.0 + $erf) : 0.5 * (1.0 - $erf)}]
}

proc aursar::noisefit::probit {share} {
    set low -10.0
    set high 10.0
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[normal_cdf $middle] < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# parse the lines the deck echoes; every line of the result section must be known
proc aursar::noisefit::parse {text} {
    set result [dict create shares {} measured {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            static_density_v2hz - check_predicted_v - integration_s - offset_v - expected_sigma_v - bisection_range_v {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    error "unreadable line: $line"
                }
                dict set result [lindex $words 0] [lindex $words 1]
            }
            check_measured_v {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    error "unreadable line: $line"
                }
                dict lappend result measured [lindex $words 1]
            }
            share {
                lassign $words - input ones repeats
                if {[llength $words] != 4 || ![string is double -strict $input]
                        || ![string is integer -strict $ones] || ![string is integer -strict $repeats]
                        || $repeats <= 0 || $ones < 0 || $ones > $repeats} {
                    error "unreadable line: $line"
                }
                dict lappend result shares [list $input $ones $repeats]
            }
        }
    }
    foreach key {static_density_v2hz check_predicted_v integration_s offset_v bisection_range_v} {
        if {![dict exists $result $key]} {
            error "the run printed no $key"
        }
    }
    set range [dict get $result bisection_range_v]
    if {abs([dict get $result offset_v]) > 0.99 * $range} {
        error "the offset lies at the edge of the bisection range of $range V"
    }
    if {[llength [dict get $result shares]] == 0} {
        error "the run printed no share of ones"
    }
    if {[llength [dict get $result measured]] == 0} {
        error "the run printed no check_measured_v"
    }
    return $result
}

# compare the injected source, seen through one pole, with .noise of that pole
proc aursar::noisefit::source_check {result} {
    variable check_tolerance
    set measured [dict get $result measured]
    set sum 0.0
    foreach value $measured {
        set sum [expr {$sum + $value * $value}]
    }
    set rms [expr {sqrt($sum / [llength $measured])}]
    set predicted [dict get $result check_predicted_v]
    if {$predicted <= 0} {
        error "the predicted rms of the source check is not positive"
    }
    set ratio [expr {$rms / $predicted}]
    if {abs($ratio - 1.0) > $check_tolerance} {
        error [format "the injected source gives %.3g V rms through one pole where .noise gives %.3g V (ratio %.3f)" $rms $predicted $ratio]
    }
    return $ratio
}

# probit line through the inputs whose share of ones lies inside the band
proc aursar::noisefit::fit {shares} {
    variable share_low
    variable share_high
    variable least_points
    set xs {}
    set zs {}
    foreach point $shares {
        lassign $point input ones repeats
        set share [expr {double($ones) / $repeats}]
        if {$share < $share_low || $share > $share_high} continue
        lappend xs $input
        lappend zs [probit $share]
    }
    set n [llength $xs]
    if {$n < $least_points} {
        error "only $n inputs have a share of ones between $share_low and $share_high, $least_points are needed"
    }
    set mx 0.0
    set mz 0.0
    foreach x $xs z $zs {
        set mx [expr {$mx + $x / $n}]
        set mz [expr {$mz + $z / $n}]
    }
    set sxz 0.0
    set sxx 0.0
    foreach x $xs z $zs {
        set sxz [expr {$sxz + ($x - $mx) * ($z - $mz)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    if {$sxx <= 0 || $sxz <= 0} {
        error "the share of ones does not rise with the input"
    }
    set slope [expr {$sxz / $sxx}]
    set sigma [expr {1.0 / $slope}]
    set mean [expr {$mx - $mz / $slope}]
    return [list $sigma $mean $n]
}

# figures of one run, as name value pairs
proc aursar::noisefit::figures {text} {
    variable lsb_v
    set result [parse $text]
    source_check $result
    lassign [fit [dict get $result shares]] sigma mean points
    return [list \
        noise_lsb [expr {$sigma / $lsb_v}] \
        noise_uv [expr {$sigma * 1e6}] \
        offset_mv [expr {[dict get $result offset_v] * 1e3}]]
}

package provide aursar::noisefit 0.1
