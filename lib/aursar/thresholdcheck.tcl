package require aursar::logiccheck

namespace eval aursar::thresholdcheck {
    foreach name {number whole log_lines} {
        interp alias {} ::aursar::thresholdcheck::$name {} ::aursar::logiccheck::$name
    }
    variable settings_needed {bisection_range_lsb lsb_uv step_uv conversions centre_uv}
    variable right_codes {127 128}
    variable least_span_nv 500.0
    variable largest_step_nv 100.0
    variable tolerance_nv 0.5
}

# settings and conversions printed by the threshold deck: bisection steps that a
# latch of decision 7's pair ended (bisect), bisection steps that ran to the end
# of the conversion (bisect_whole) and the conversions of the sweep
proc aursar::thresholdcheck::read_log {text} {
    variable settings_needed
    set counts {threshold {} bisect 5 bisect_whole 9 sweep 10}
    set settings [dict create]
    set conversions {}
    foreach entry [log_lines $text $counts threshold] {
        lassign $entry where fields
        set keyword [lindex $fields 0]
        if {$keyword eq "threshold"} {
            lassign $fields - name value
            if {$name ni $settings_needed || [llength $fields] != 3} {
                error "$where: unreadable threshold line"
            }
            if {[dict exists $settings $name]} {
                error "$where: $name is given twice"
            }
            if {$name eq "conversions"} {
                set value [whole $value "number of conversions" $where]
            } else {
                set value [number $value $name $where]
            }
            dict set settings $name $value
            continue
        }

        if {$keyword eq "bisect"} {
            # a bisection step that a latch of decision 7's pair ended
            lassign $fields - k input decision stop
        } elseif {$keyword eq "bisect_whole"} {
            lassign $fields - k input code decisions dones fall rise done
            set relative ""
        } else {
            lassign $fields - k input relative code decisions dones fall rise done
            set relative [number $relative "relative input" $where]
        }
        set k [whole $k "conversion number" $where]
        if {$k != [llength $conversions]} {
            error "$where: conversion $k where conversion [llength $conversions] was due"
        }
        if {$keyword ne "sweep" && [llength $conversions] > 0 && [dict get [lindex $conversions end] kind] eq "sweep"} {
            error "$where: a bisection step after the sweep began"
        }
        set input [number $input input $where]
        if {$keyword eq "bisect"} {
            set decision [whole $decision "decision" $where]
            if {$decision > 1} {
                error "$where: the decision $decision is neither 0 nor 1"
            }
            set stop [number $stop "time of the stop" $where]
            if {$stop <= 0} {
                error "$where: the step stopped $stop ps after the falling clk, not after it"
            }
            lappend conversions [dict create kind $keyword input_uv $input decision $decision stop_ps $stop]
            continue
        }
        set code [whole $code code $where]
        if {$code < 0 || $code > 255} {
            error "$where: the code $code lies outside 0 to 255"
        }
        set fall [number $fall "falling clk" $where]
        set rise [number $rise "rising clk" $where]
        if {$rise <= $fall} {
            error "$where: the rising clk at $rise ps is not after the falling clk at $fall ps"
        }
        set dones [whole $dones "count of done edges" $where]
        set done [number $done "done time" $where]
        if {$dones > 0 && $done < 0} {
            error "$where: $dones done edges and no done time"
        }
        lappend conversions [dict create kind $keyword input_uv $input relative_nv $relative \
            code $code decision [expr {$code >= 128}] decisions [whole $decisions "count of clkc edges" $where] dones $dones \
            fall_ps $fall rise_ps $rise done_ps $done]
    }

    foreach name $settings_needed {
        if {![dict exists $settings $name]} {
            error "the log has no threshold $name line"
        }
    }
    if {[llength $conversions] != [dict get $settings conversions]} {
        error "the log has [llength $conversions] conversions, not [dict get $settings conversions]"
    }
    return [dict merge $settings [dict create list $conversions]]
}

# The bisection brackets the threshold only where it saw decisions on both sides
# of it, and the sweep must step finely enough across both sides of its centre.
proc aursar::thresholdcheck::check_steps {log} {
    variable least_span_nv
    variable largest_step_nv
    variable tolerance_nv
    set below 0
    set above 0
    set relatives {}
    foreach conversion [dict get $log list] {
        if {[dict get $conversion kind] ne "sweep"} {
            if {[dict get $conversion decision]} {
                incr above
            } else {
                incr below
            }
        } else {
            lappend relatives [dict get $conversion relative_nv]
        }
    }
    if {$below == 0 || $above == 0} {
        error "the bisection read $below decisions below the threshold and $above above it, so it bracketed no threshold"
    }
    if {[llength $relatives] < 2} {
        error "the sweep has [llength $relatives] conversions"
    }
    set relatives [lsort -real $relatives]
    if {[lindex $relatives 0] > -$least_span_nv + $tolerance_nv || [lindex $relatives end] < $least_span_nv - $tolerance_nv} {
        error [format "the sweep spans %.1f to %.1f nV around the threshold, not -%g to +%g nV" \
            [lindex $relatives 0] [lindex $relatives end] $least_span_nv $least_span_nv]
    }
    foreach lower [lrange $relatives 0 end-1] upper [lrange $relatives 1 end] {
        if {$upper - $lower > $largest_step_nv + $tolerance_nv} {
            error [format "the sweep steps %.1f nV from %.1f nV, more than %g nV" [expr {$upper - $lower}] $lower $largest_step_nv]
        }
    }
}

# wrong codes and incomplete conversions of a read log, among the whole conversions
proc aursar::thresholdcheck::judge {log} {
    variable right_codes
    check_steps $log
    set wrong 0
    set incomplete 0
    set results {}
    foreach conversion [dict get $log list] {
        set reasons {}
        set k [llength $results]
        if {[dict get $conversion kind] eq "bisect"} {
            # a step that read decision 7 alone has no code and no done to judge
            lappend results [dict merge $conversion [dict create reasons $reasons]]
            continue
        }
        set code [dict get $conversion code]
        if {$code ni $right_codes} {
            incr wrong
            lappend reasons "conversion $k: code $code, not [join $right_codes { or }]"
        }
        set dones [dict get $conversion dones]
        set fall [dict get $conversion fall_ps]
        set rise [dict get $conversion rise_ps]
        set done [dict get $conversion done_ps]
        if {$dones != 1} {
            incr incomplete
            lappend reasons "conversion $k: $dones done edges"
        } elseif {$fall + $done >= $rise} {
            incr incomplete
            lappend reasons [format "conversion %d: done %.0f ps after the falling clk, after the rising clk at %.0f ps" $k $done [expr {$rise - $fall}]]
        }
        if {[dict get $conversion decisions] != 8} {
            lappend reasons "conversion $k: [dict get $conversion decisions] rising edges of clkc"
        }
        lappend results [dict merge $conversion [dict create reasons $reasons]]
    }
    return [dict create wrong_codes $wrong incomplete $incomplete centre_uv [dict get $log centre_uv] conversions $results]
}

package provide aursar::thresholdcheck 0.1
