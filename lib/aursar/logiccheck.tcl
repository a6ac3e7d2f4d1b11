namespace eval aursar::logiccheck {
    variable tracking {0 126 0 126}
    variable words {PH PL NH NL}
}

# a finite number from one field of a log line
proc aursar::logiccheck::number {field name where} {
    if {![string is double -strict $field] || [catch {expr {double($field)}} value] || abs($value) == Inf} {
        error "$where: the $name $field is not a number"
    }
    return $value
}

# ngspice prints whole numbers as floats too, so a field within 1e-6 of a
# whole number is taken as that number
proc aursar::logiccheck::whole {field name where} {
    set value [number $field $name $where]
    set nearest [expr {round($value)}]
    if {abs($value - $nearest) > 1e-6} {
        error "$where: the $name $field is not a whole number"
    }
    return $nearest
}

# edges of one kind must come in strictly rising time
proc aursar::logiccheck::later {times time name where} {
    if {[llength $times] > 0 && $time <= [lindex $times end]} {
        error "$where: $name at $time ps is not after the one at [lindex $times end] ps"
    }
}

# edges, codes and driver words printed by the logic deck
proc aursar::logiccheck::read_log {text} {
    variable words
    set counts {logic {} fall 5 rise 3 clkc 6 done 2}
    set deadband ""
    set conversions ""
    set ended 0
    set falls {}
    set fall_times {}
    set rises {}
    set edges {}
    set edge_times {}
    set dones {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        if {![dict exists $counts $keyword]} continue
        set where "line $number ([string trim $line])"
        if {$ended} {
            error "$where: comes after logic end"
        }
        set count [dict get $counts $keyword]
        if {$count ne "" && [llength $fields] != $count} {
            error "$where: a $keyword line has $count fields, not [llength $fields]"
        }
        switch -- $keyword {
            logic {
                lassign $fields - name value
                if {$name eq "end" && [llength $fields] == 2} {
                    set ended 1
                } elseif {$name eq "deadband_lsb" && [llength $fields] == 3} {
                    if {$deadband ne ""} {
                        error "$where: deadband_lsb is given twice"
                    }
                    set deadband [number $value deadband_lsb $where]
                    if {$deadband < 0} {
                        error "$where: the dead band is negative"
                    }
                } elseif {$name eq "conversions" && [llength $fields] == 3} {
                    if {$conversions ne ""} {
                        error "$where: conversions is given twice"
                    }
                    set conversions [whole $value "number of conversions" $where]
                    if {$conversions < 1} {
                        error "$where: no conversion to judge"
                    }
                } else {
                    error "$where: unreadable logic line"
                }
            }
            fall {
                lassign $fields - k time vin code
                set k [whole $k "fall number" $where]
                set time [number $time time $where]
                set vin [number $vin input $where]
                set code [whole $code code $where]
                if {$k != [llength $falls] + 1} {
                    error "$where: fall $k where fall [expr {[llength $falls] + 1}] was due"
                }
                if {$code < 0 || $code > 255} {
                    error "$where: the code $code lies outside 0 to 255"
                }
                later $fall_times $time "fall $k" $where
                lappend fall_times $time
                lappend falls [list $time $vin $code]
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
                set edge [list $time]
                foreach name $words field [lrange $fields 2 end] {
                    set value [whole $field $name $where]
                    if {$value < 0 || $value > 127} {
                        error "$where: $name $value lies outside 0 to 127"
                    }
                    if {$name in {PL NL} && $value % 2} {
                        error "$where: $name $value is odd, but $name has no bit 0"
                    }
                    lappend edge $value
                }
                later $edge_times $time clkc $where
                lappend edge_times $time
                lappend edges $edge
            }
            done {
                set time [number [lindex $fields 1] time $where]
                later $dones $time done $where
                lappend dones $time
            }
        }
    }

    if {!$ended} {
        error "the log has no logic end line"
    }
    if {$deadband eq ""} {
        error "the log has no logic deadband_lsb line"
    }
    if {$conversions eq ""} {
        error "the log has no logic conversions line"
    }
    set due [expr {$conversions + 1}]
    if {[llength $falls] != $due} {
        error "the log has [llength $falls] fall lines, not $due"
    }
    if {[llength $rises] != $due} {
        error "the log has [llength $rises] rise lines, not $due"
    }
    return [dict create deadband_lsb $deadband conversions $conversions \
        falls $falls rises $rises clkc $edges done $dones]
}

# ideal SAR with a dead band, decision 7 first
proc aursar::logiccheck::expected {vin_lsb deadband_lsb} {
    set residue $vin_lsb
    set code 0
    set held -1
    set decisions {}
    for {set i 7} {$i >= 0} {incr i -1} {
        if {abs($residue) < $deadband_lsb} {
            set held $i
            set code [expr {$code | (1 << $i)}]
            break
        }
        set decision [expr {$residue > 0}]
        lappend decisions $decision
        set code [expr {$code | ($decision << $i)}]
        if {$i >= 1} {
            set residue [expr {$residue - ($decision ? 1 : -1) * (1 << ($i - 1))}]
        }
    }
    return [dict create code $code held $held decisions $decisions]
}

# driver words after none, one, .. all of the decisions, tracking state first
proc aursar::logiccheck::states {decisions} {
    variable tracking
    if {[llength $decisions] > 8} {
        error "more than eight decisions: $decisions"
    }
    lassign $tracking ph pl nh nl
    set states [list $tracking]
    set bit 6
    foreach decision $decisions {
        if {$bit >= 1} {
            set step [expr {1 << $bit}]
            if {$decision} {
                incr ph $step
                incr nl -$step
            } else {
                incr nh $step
                incr pl -$step
            }
        } elseif {$bit == 0} {
            if {$decision} {
                incr ph
            } else {
                incr nh
            }
        }
        lappend states [list $ph $pl $nh $nl]
        incr bit -1
    }
    return $states
}

# edges whose time, the first element, lies in [start, end)
proc aursar::logiccheck::within {edges start end} {
    return [lmap edge $edges {
        set time [lindex $edge 0]
        expr {$time >= $start && $time < $end ? $edge : [continue]}
    }]
}

# wrong conversions and the longest completed conversion of a read log
proc aursar::logiccheck::judge {log} {
    variable words
    set falls [dict get $log falls]
    set rises [dict get $log rises]
    set edges [dict get $log clkc]
    set dones [dict get $log done]
    set deadband [dict get $log deadband_lsb]
    set count [dict get $log conversions]

    # each rise between its own fall and the next
    for {set k 1} {$k <= [llength $rises]} {incr k} {
        set rise [lindex $rises $k-1]
        set fall [lindex $falls $k-1 0]
        if {$rise <= $fall} {
            error "rise $k at $rise ps is not after fall $k at $fall ps"
        }
        if {$k < [llength $falls] && $rise >= [lindex $falls $k 0]} {
            error "rise $k at $rise ps is not before fall [expr {$k + 1}] at [lindex $falls $k 0] ps"
        }
    }

    set code_errors 0
    set conversion_ps ""
    set results {}
    for {set m 1} {$m <= $count} {incr m} {
        lassign [lindex $falls $m-1] start vin
        lassign [lindex $falls $m] end - code
        set rise [lindex $rises $m-1]
        set ideal [expected $vin $deadband]
        set held [dict get $ideal held]
        set decisions [dict get $ideal decisions]
        set reasons {}

        if {$code != [dict get $ideal code]} {
            lappend reasons "conversion $m: code $code, expected [dict get $ideal code]"
        }

        # one clkc edge per decision, a held one included
        set window [within $edges $start $end]
        set seen [llength $window]
        set due [expr {[llength $decisions] + ($held >= 0)}]
        if {$seen != $due} {
            lappend reasons "conversion $m: $seen clkc edges, expected $due"
        }
        set states [states $decisions]
        for {set e 0} {$e < min($seen, $due)} {incr e} {
            foreach name $words value [lrange [lindex $window $e] 1 end] state [lindex $states $e] {
                if {$value != $state} {
                    lappend reasons "conversion $m: clkc [expr {$e + 1}] $name $value, expected $state"
                }
            }
        }

        set inside [within $dones $start $rise]
        set completed 0
        set took ""
        if {$held >= 0} {
            if {[llength [within $dones $start $end]] > 0} {
                lappend reasons "conversion $m: done edge with decision $held held"
            }
        } elseif {[llength $inside] == 1} {
            set completed 1
            set took [expr {[lindex $inside 0] - $start}]
            if {$conversion_ps eq "" || $took > $conversion_ps} {
                set conversion_ps $took
            }
        } elseif {[llength $inside] == 0} {
            lappend reasons "conversion $m: no done edge before the rising clk"
        } else {
            lappend reasons "conversion $m: [llength $inside] done edges before the rising clk"
        }

        if {[llength $reasons] > 0} {
            incr code_errors
        }
        lappend results [dict create vin_lsb $vin code $code expected [dict get $ideal code] \
            held $held completed $completed conversion_ps $took reasons $reasons]
    }

    if {$conversion_ps eq ""} {
        error "no conversion completed"
    }
    return [dict create code_errors $code_errors conversion_ps $conversion_ps conversions $results]
}

package provide aursar::logiccheck 0.1
