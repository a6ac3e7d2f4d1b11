namespace eval aursar::beta {}

# a beta as a double, or an error naming it
proc aursar::beta::value {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    if {[catch {expr {double($value)}} number] || abs($number) == Inf} {
        error "$name is not finite: $value"
    }
    if {$number <= 0} {
        error "$name is not positive: $value"
    }
    return $number
}

# beta of each trim code 0 to count - 1 as printed in a run log
proc aursar::beta::read_log {text count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "the number of trim codes is not a positive whole number: $count"
    }
    set betas [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match beta_trim* $line]} continue
        if {![regexp {^beta_trim_(\d+)\s*=\s*(\S+)$} $line -> digits number]} {
            error "unreadable beta line: $line"
        }
        scan $digits %d code
        if {$code >= $count} {
            error "beta_trim_$digits lies outside the trim codes 0 to [expr {$count - 1}]"
        }
        if {[dict exists $betas $code]} {
            error "beta_trim_$code is given twice"
        }
        dict set betas $code [value beta_trim_$digits $number]
    }
    if {[dict size $betas] == 0} {
        error "the log gives no beta_trim line"
    }
    set missing {}
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $betas $code]} {
            lappend missing beta_trim_$code
        }
    }
    if {[llength $missing] > 0} {
        error "the log gives no [join $missing {, }]"
    }
    return $betas
}

# largest deviation of measured from predicted beta over the trim codes
proc aursar::beta::compare {measured predicted} {
    dict for {code -} $measured {
        if {![dict exists $predicted $code]} {
            error "no predicted beta for trim code $code"
        }
    }
    dict for {code -} $predicted {
        if {![dict exists $measured $code]} {
            error "no measured beta for trim code $code"
        }
    }
    if {[dict size $measured] == 0} {
        error "no trim code to compare"
    }

    # codes in rising order, so that a tie keeps the lower code
    set ratios [dict create]
    set worst_code ""
    set error_pct 0.0
    foreach code [lsort -dictionary [dict keys $measured]] {
        set numerator [value "measured beta of trim code $code" [dict get $measured $code]]
        set denominator [value "predicted beta of trim code $code" [dict get $predicted $code]]
        set ratio [expr {$numerator / $denominator}]
        dict set ratios $code $ratio
        set deviation [expr {abs($ratio - 1.0) * 100.0}]
        if {$worst_code eq "" || $deviation > $error_pct} {
            set error_pct $deviation
            set worst_code $code
        }
    }
    return [dict create error_pct $error_pct worst_code $worst_code ratios $ratios]
}

package provide aursar::beta 0.1
