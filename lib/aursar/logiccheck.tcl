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

# the four driver input words of a line, from its field at start on. A word
# read while one of its inputs crosses mid-supply is interpolated between two
# time points and is not whole. It is kept as it is, so that the judgement
# counts it against its conversion.
proc aursar::logiccheck::word_fields {fields start where} {
    variable words
    set values {}
    foreach name $words field [lrange $fields $start [expr {$start + 3}]] {
        set value [number $field $name $where]
        if {$value < 0 || $value > 127} {
            error "$where: $name $field lies outside 0 to 127"
        }
        set nearest [expr {round($value)}]
        if {abs($value - $nearest) <= 1e-6} {
            set value $nearest
            if {$name in {PL NL} && $value % 2} {
                error "$where: $name $value is odd, but $name has no bit 0"
            }
        }
        lappend values $value
    }
    return $values
}

# the lines of a log whose first field is a keyword of counts, each as its place
# and its fields, up to the line "BENCH end"; a count of "" takes any number of
# fields, and a counted line may not come after that end
proc aursar::logiccheck::log_lines {text counts bench} {
    set entries {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        if {![dict exists $counts $keyword]} continue
        set where "line $number ([string trim $line])"
        if {$ended} {
            error "$where: comes after $bench end"
        }
        set count [dict get $counts $keyword]
        if {$count ne "" && [llength $fields] != $count} {
            error "$where: a $keyword line has [llength $fields] fields, not $count"
        }
        if {$fields eq [list $bench end]} {
            set ended 1
            continue
        }
        lappend entries [list $where $fields]
    }
    if {!$ended} {
        error "the log has no $bench end line"
    }
    return $entries
}

# edges, codes, driver words and residues printed by the logic deck
proc aursar::logiccheck::read_log {text} {
    set counts {logic {} fall 5 rise 7 clkc 7 done 2}
    set window ""
    set conversions ""
    set falls {}
    set fall_times {}
    set rises {}
    set rise_times {}
    set edges {}
    set edge_times {}
    set dones {}
    foreach entry [log_lines $text $counts logic] {
        lassign $entry where fields
        set keyword [lindex $fields 0]
        switch -- $keyword {
            logic {
                lassign $fields - name value
                if {$name eq "window_lsb" && [llength $fields] == 3} {
                    if {$window ne ""} {
                        error "$where: window_lsb is given twice"
                    }
                    set window [number $value window_lsb $where]
                    if {$window <= 0} {
                        error "$where: the window is not positive"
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
                later $rise_times $time "rise $k" $where
                lappend rise_times $time
                lappend rises [list $time {*}[word_fields $fields 3 $where]]
            }
            clkc {
                set time [number [lindex $fields 1] time $where]
                set edge [list $time {*}[word_fields $fields 2 $where]]
                lappend edge [number [lindex $fields 6] residue $where]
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

    if {$window eq ""} {
        error "the log has no logic window_lsb line"
    }
    if {$conversions eq ""} {
        error "the log has no logic conversions line"
    }
    if {[llength $falls] != $conversions + 1} {
        error "the log has [llength $falls] fall lines, not [expr {$conversions + 1}]"
    }
    if {[llength $rises] != $conversions} {
        error "the log has [llength $rises] rise lines, not $conversions"
    }
    return [dict create window_lsb $window conversions $conversions \
        falls $falls rises $rises clkc $edges done $dones]
}

# driver words after the given decisions, decision 7 first; decision i moves
# bit i-1, so decision 0 moves nothing
proc aursar::logiccheck::state {decisions} {
    variable tracking
    if {[llength $decisions] > 8} {
        error "more than eight decisions: $decisions"
    }
    lassign $tracking ph pl nh nl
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
        incr bit -1
    }
    return [list $ph $pl $nh $nl]
}

# two sets of driver words are equal
proc aursar::logiccheck::same {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# residue in LSB that the bottom plates settle to under a set of driver words.
# Bit 0 has one unit per side where the other bits have two halves, so it
# counts twice. A word in transit counts with its interpolated value.
proc aursar::logiccheck::settled {vin words} {
    lassign $words ph pl nh nl
    set p0 [expr {fmod(floor($ph), 2)}]
    set n0 [expr {fmod(floor($nh), 2)}]
    return [expr {$vin - ($ph + $pl + $p0 - $nh - $nl - $n0) / 2.0}]
}

# decisions that either answer may take: those whose residue lies inside the window
proc aursar::logiccheck::answers {residue window} {
    if {abs($residue) < $window} {
        return {1 0}
    }
    return [expr {$residue > 0}]
}

# ideal SAR of one input along the branch that the observed driver words show.
# observed holds the words after each of the eight decisions, or "" where none
# were read. Where the words allow both answers (decision 0 moves nothing) the
# bit of the preferred code is taken. Words that show the answer that the
# residue does not allow are followed, so that one wrong decision is told once,
# as a wrong answer; words that show neither answer are told as they are, and
# the preferred bit is taken if it is allowed.
proc aursar::logiccheck::follow {vin window observed preferred} {
    set residue $vin
    set decisions {}
    set residues {}
    set wrong {}
    set mismatches {}
    for {set e 0} {$e < 8} {incr e} {
        set i [expr {7 - $e}]
        lappend residues $residue
        set choices [answers $residue $window]
        set seen [lindex $observed $e]
        set bit [expr {($preferred >> $i) & 1}]
        set fitting {1 0}
        if {$seen ne ""} {
            set fitting [lmap choice {1 0} {
                expr {[same [state [list {*}$decisions $choice]] $seen] ? $choice : [continue]}
            }]
        }
        set allowed [lmap choice $fitting {expr {$choice in $choices ? $choice : [continue]}}]
        if {[llength $allowed] > 0} {
            set taken [expr {$bit in $allowed ? $bit : [lindex $allowed 0]}]
        } elseif {[llength $fitting] > 0} {
            set taken [lindex $fitting 0]
            lappend wrong [list $e $taken $residue]
        } else {
            set taken [expr {$bit in $choices ? $bit : [lindex $choices 0]}]
            lappend mismatches [list $e [state [list {*}$decisions $taken]]]
        }
        lappend decisions $taken
        if {$i >= 1} {
            set residue [expr {$residue - ($taken ? 1 : -1) * (1 << ($i - 1))}]
        }
    }
    set code 0
    foreach decision $decisions {
        set code [expr {($code << 1) | $decision}]
    }
    return [dict create decisions $decisions residues $residues code $code wrong $wrong \
        mismatches $mismatches]
}

# edges whose time, the first element, lies in [start, end)
proc aursar::logiccheck::within {edges start end} {
    return [lmap edge $edges {
        set time [lindex $edge 0]
        expr {$time >= $start && $time < $end ? $edge : [continue]}
    }]
}

# wrong conversions, the largest settling error at a rising clkc and the
# longest conversion of a read log
proc aursar::logiccheck::judge {log} {
    variable words
    variable tracking
    set falls [dict get $log falls]
    set rises [dict get $log rises]
    set edges [dict get $log clkc]
    set dones [dict get $log done]
    set window [dict get $log window_lsb]
    set count [dict get $log conversions]

    # each rise between its own fall and the next
    for {set k 1} {$k <= [llength $rises]} {incr k} {
        set rise [lindex $rises $k-1 0]
        set fall [lindex $falls $k-1 0]
        if {$rise <= $fall} {
            error "rise $k at $rise ps is not after fall $k at $fall ps"
        }
        if {$rise >= [lindex $falls $k 0]} {
            error "rise $k at $rise ps is not before fall [expr {$k + 1}] at [lindex $falls $k 0] ps"
        }
    }

    # settling at every rising clkc, against the input of the fall before it
    set settling_lsb ""
    set worst ""
    foreach edge $edges {
        set time [lindex $edge 0]
        set vin ""
        foreach fall $falls {
            if {[lindex $fall 0] <= $time} {
                set vin [lindex $fall 1]
            }
        }
        if {$vin eq ""} {
            error "clkc at $time ps comes before the first falling clk"
        }
        set error_lsb [expr {abs([lindex $edge 5] - [settled $vin [lrange $edge 1 4]])}]
        if {$settling_lsb eq "" || $error_lsb > $settling_lsb} {
            set settling_lsb $error_lsb
            set worst $time
        }
    }
    if {$settling_lsb eq ""} {
        error "the log has no clkc line"
    }

    set code_errors 0
    set conversion_ps ""
    set results {}
    for {set m 1} {$m <= $count} {incr m} {
        lassign [lindex $falls $m-1] start vin
        lassign [lindex $falls $m] end - code
        set rise [lindex $rises $m-1]
        set window_edges [within $edges $start $end]
        set seen [llength $window_edges]
        set reasons {}

        # eight decisions, one clkc edge each
        if {$seen != 8} {
            lappend reasons "conversion $m: $seen clkc edges, expected 8"
        }
        if {$seen > 0 && ![same [lrange [lindex $window_edges 0] 1 4] $tracking]} {
            foreach name $words value [lrange [lindex $window_edges 0] 1 4] state $tracking {
                if {$value != $state} {
                    lappend reasons "conversion $m: clkc 1 $name $value, expected $state"
                }
            }
        }

        # the words after decision e are read at clkc e+2, those after decision 0 at the rise
        set observed {}
        for {set e 0} {$e < 7} {incr e} {
            lappend observed [expr {$e + 1 < $seen ? [lrange [lindex $window_edges $e+1] 1 4] : ""}]
        }
        lappend observed [lrange $rise 1 4]
        set branch [follow $vin $window $observed $code]
        foreach answer [dict get $branch wrong] {
            lassign $answer e taken residue
            set place [expr {$e < 7 ? "clkc [expr {$e + 2}]" : "rise"}]
            lappend reasons [format "conversion %d: decision %d answered %d at a residue of %.4g LSB (words at %s)" \
                $m [expr {7 - $e}] $taken $residue $place]
        }
        foreach mismatch [dict get $branch mismatches] {
            lassign $mismatch e state
            set place [expr {$e < 7 ? "clkc [expr {$e + 2}]" : "rise"}]
            foreach name $words value [lindex $observed $e] expected $state {
                if {$value != $expected} {
                    lappend reasons "conversion $m: $place $name $value, expected $expected"
                }
            }
        }
        if {$code != [dict get $branch code]} {
            lappend reasons "conversion $m: code $code, expected [dict get $branch code]"
        }

        # exactly one done edge between the fall and the rise of clk. A done edge
        # after the rise is a wrong code but still times the conversion.
        set inside [within $dones $start [lindex $rise 0]]
        set period [within $dones $start $end]
        set took ""
        if {[llength $period] > 0} {
            set took [expr {[lindex $period 0] - $start}]
            if {$conversion_ps eq "" || $took > $conversion_ps} {
                set conversion_ps $took
            }
        }
        if {[llength $inside] == 0} {
            lappend reasons "conversion $m: no done edge before the rising clk"
        } elseif {[llength $inside] > 1} {
            lappend reasons "conversion $m: [llength $inside] done edges before the rising clk"
        }

        if {[llength $reasons] > 0} {
            incr code_errors
        }
        lappend results [dict create vin_lsb $vin code $code expected [dict get $branch code] \
            decisions [dict get $branch decisions] residues [dict get $branch residues] \
            conversion_ps $took reasons $reasons]
    }

    if {$conversion_ps eq ""} {
        error "no conversion raised done"
    }
    return [dict create code_errors $code_errors settling_lsb $settling_lsb settling_at_ps $worst \
        conversion_ps $conversion_ps conversions $results]
}

# the tool's predicted conversion at one corner with one decision forced by the
# timeout, the longest that it gives, from the text of a sizes file
proc aursar::logiccheck::predicted_ns {text corner} {
    set key forced_${corner}_ns
    set found ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $key} continue
        if {$found ne "" || [llength $fields] != 2} {
            error "the sizes give $key more than once or without a single value"
        }
        set found [number [lindex $fields 1] $key "the sizes"]
    }
    if {$found eq ""} {
        error "the sizes give no $key"
    }
    if {$found <= 0} {
        error "the sizes give $key = $found"
    }
    return $found
}

# the distance of the bench's longest conversion from the tool's, in % of the bench's
proc aursar::logiccheck::prediction_error_pct {bench_ps predicted_ns} {
    if {$bench_ps <= 0} {
        error "no conversion time to compare with"
    }
    return [expr {abs($predicted_ns * 1e3 - $bench_ps) / $bench_ps * 100.0}]
}

package provide aursar::logiccheck 0.1
