package require aursar::logiccheck

namespace eval aursar::loopcheck {
    foreach name {number whole later log_lines} {
        interp alias {} ::aursar::loopcheck::$name {} ::aursar::logiccheck::$name
    }
    variable least_conversions 13
    variable least_span_lsb 0.3
    variable span_tolerance_lsb 1e-3
}

# offset, sweep, edges and codes printed by the loop deck
proc aursar::loopcheck::read_log {text} {
    set counts {loop {} bisect 3 fall 5 rise 3 clkc 2 done 2}
    set settings [dict create]
    set bisection {}
    set falls {}
    set fall_times {}
    set rises {}
    set edges {}
    set dones {}
    foreach entry [log_lines $text $counts loop] {
        lassign $entry where fields
        set keyword [lindex $fields 0]
        switch -- $keyword {
            loop {
                lassign $fields - name value
                if {$name ni {bisection_range_lsb offset_lsb conversions clkc_edges done_edges} || [llength $fields] != 3} {
                    error "$where: unreadable loop line"
                }
                if {[dict exists $settings $name]} {
                    error "$where: $name is given twice"
                }
                if {$name in {conversions clkc_edges done_edges}} {
                    set value [whole $value "number of $name" $where]
                } else {
                    set value [number $value $name $where]
                }
                dict set settings $name $value
            }
            bisect {
                lassign $fields - middle lead
                lappend bisection [list [number $middle "bisection input" $where] [number $lead lead $where]]
            }
            fall {
                lassign $fields - k time input code
                set k [whole $k "fall number" $where]
                set time [number $time time $where]
                set input [number $input input $where]
                set code [whole $code code $where]
                if {$k != [llength $falls] + 1} {
                    error "$where: fall $k where fall [expr {[llength $falls] + 1}] was due"
                }
                if {$code < 0 || $code > 255} {
                    error "$where: the code $code lies outside 0 to 255"
                }
                later $fall_times $time "fall $k" $where
                lappend fall_times $time
                lappend falls [list $time $input $code]
            }
            rise {
                lassign $fields - k time
                set k [whole $k "rise number" $where]
                set time [number $time time $where]
                if {$k != [llength $rises] + 1} {
                    error "$where: rise $k where rise [expr {[llength $rises] + 1}] was due"
                }
                later $rises $time "rise $k" $where
                lappend rises $time
            }
            clkc {
                set time [number [lindex $fields 1] time $where]
                later $edges $time clkc $where
                lappend edges $time
            }
            done {
                set time [number [lindex $fields 1] time $where]
                later $dones $time done $where
                lappend dones $time
            }
        }
    }

    foreach name {bisection_range_lsb offset_lsb conversions clkc_edges done_edges} {
        if {![dict exists $settings $name]} {
            error "the log has no loop $name line"
        }
    }
    foreach name {clkc done} list [list $edges $dones] {
        if {[llength $list] != [dict get $settings ${name}_edges]} {
            error "the log has [llength $list] $name lines, not [dict get $settings ${name}_edges]"
        }
    }
    set count [dict get $settings conversions]
    if {[llength $falls] != $count + 1} {
        error "the log has [llength $falls] fall lines, not [expr {$count + 1}]"
    }
    if {[llength $rises] != $count} {
        error "the log has [llength $rises] rise lines, not $count"
    }
    return [dict merge $settings [dict create bisection $bisection falls $falls rises $rises clkc $edges done $dones]]
}

# ideal code of an input in LSB, 0.0 being the threshold between 127 and 128
proc aursar::loopcheck::ideal {input_lsb} {
    return [expr {min(255, max(0, int(floor($input_lsb + 128.0))))}]
}

# The bisection brackets the offset only where it saw both decisions, so an
# offset at the edge of its range is refused rather than taken as found.
proc aursar::loopcheck::check_offset {log} {
    set range [dict get $log bisection_range_lsb]
    set offset [dict get $log offset_lsb]
    if {$range <= 0} {
        error "the bisection range $range LSB is not positive"
    }
    set ones 0
    set zeros 0
    foreach step [dict get $log bisection] {
        lassign $step middle lead
        if {$lead > 0} {
            incr ones
        } else {
            incr zeros
        }
    }
    if {$ones == 0 || $zeros == 0} {
        error "the bisection saw $ones decisions of 1 and $zeros of 0, so the offset lies outside plus and minus $range LSB"
    }
    if {abs($offset) >= $range} {
        error "the offset $offset LSB lies outside plus and minus $range LSB"
    }
}

# times in [start, end)
proc aursar::loopcheck::within {times start end} {
    return [lmap time $times {expr {$time >= $start && $time < $end ? $time : [continue]}}]
}

# code error and completion of every conversion of a read log
proc aursar::loopcheck::judge {log} {
    variable least_conversions
    variable least_span_lsb
    variable span_tolerance_lsb
    check_offset $log
    set offset [dict get $log offset_lsb]
    set falls [dict get $log falls]
    set rises [dict get $log rises]
    set dones [dict get $log done]
    set count [dict get $log conversions]

    if {$count < $least_conversions} {
        error "$count conversions, fewer than $least_conversions"
    }
    for {set k 1} {$k <= $count} {incr k} {
        set rise [lindex $rises $k-1]
        if {$rise <= [lindex $falls $k-1 0]} {
            error "rise $k at $rise ps is not after fall $k at [lindex $falls $k-1 0] ps"
        }
        if {$rise >= [lindex $falls $k 0]} {
            error "rise $k at $rise ps is not before fall [expr {$k + 1}] at [lindex $falls $k 0] ps"
        }
    }

    # the sweep must reach both ends of the window around the offset
    set relative [lmap fall [lrange $falls 0 end-1] {expr {[lindex $fall 1] - $offset}}]
    set lowest [tcl::mathfunc::min {*}$relative]
    set highest [tcl::mathfunc::max {*}$relative]
    if {$lowest > -$least_span_lsb + $span_tolerance_lsb || $highest < $least_span_lsb - $span_tolerance_lsb} {
        error [format "the inputs span %.4f to %.4f LSB around the offset, not -%g to +%g LSB" \
            $lowest $highest $least_span_lsb $least_span_lsb]
    }

    set code_error 0
    set incomplete 0
    set results {}
    for {set m 1} {$m <= $count} {incr m} {
        lassign [lindex $falls $m-1] start input
        set code [lindex $falls $m 2]
        set rise [lindex $rises $m-1]
        set expected [ideal [expr {$input - $offset}]]
        set error [expr {abs($code - $expected)}]
        set reasons {}
        if {$error > 1} {
            lappend reasons "conversion $m: code $code, ideal $expected"
        }
        set inside [within $dones $start $rise]
        set took ""
        if {[llength $inside] == 1} {
            set took [expr {[lindex $inside 0] - $start}]
        } else {
            incr incomplete
            lappend reasons "conversion $m: [llength $inside] done edges before the rising clk"
        }
        set decisions [llength [within [dict get $log clkc] $start [lindex $falls $m 0]]]
        set code_error [expr {max($code_error, $error)}]
        lappend results [dict create input_lsb $input code $code ideal $expected \
            error_lsb $error done [llength $inside] done_ps $took decisions $decisions reasons $reasons]
    }
    return [dict create offset_lsb $offset code_error_lsb $code_error incomplete $incomplete conversions $results]
}

package provide aursar::loopcheck 0.1
