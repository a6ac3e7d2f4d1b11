package require tcltest

namespace eval ::logic_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases logic]
    variable bench [file join $root benches logic.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::logiccheck

    proc slurp {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    variable clean [slurp [file join $cases clean.txt]]
    variable first_logic [slurp [file join $cases first_logic_tt.txt]]
    variable second_logic [slurp [file join $cases second_logic_tt.txt]]

    # the limit of a row of the sign-off configuration
    proc row_max {name} {
        variable root
        set text [slurp [file join $root signoff sar8.toml]]
        foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            if {[regexp -line "^name = \"$name\"$" $block]
                    && [regexp -line {^max = (\S+)$} $block -> value]} {
                return $value
            }
        }
        error "no row $name with a max"
    }

    proc judged {text} {
        return [aursar::logiccheck::judge [aursar::logiccheck::read_log $text]]
    }

    # wrong conversions and every reason given
    proc faults {text} {
        set result [judged $text]
        set reasons {}
        foreach conversion [dict get $result conversions] {
            lappend reasons {*}[dict get $conversion reasons]
        }
        return [list [dict get $result code_errors] $reasons]
    }

    proc field {result name} {
        return [lmap conversion [dict get $result conversions] {dict get $conversion $name}]
    }

    # a command that runs a script on the fields of a line, given as fields
    proc with {script} {
        return [list apply [list fields $script]]
    }

    # the text with line number index (from 0) of a keyword rewritten by a command
    # that gets its fields, and dropped where the command returns ""
    proc rewrite {text keyword index command} {
        set lines {}
        set count 0
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] eq $keyword} {
                if {$count == $index} {
                    set line [{*}$command $fields]
                    if {$line eq ""} {
                        incr count
                        continue
                    }
                    if {[string first \n $line] < 0} {
                        set line [join $line]
                    }
                }
                incr count
            }
            lappend lines $line
        }
        if {$index >= $count} {
            error "the text has $count $keyword lines, no number $index"
        }
        return [join $lines \n]
    }

    # index among the clkc lines of edge e (from 0) of conversion m
    proc edge_index {text m e} {
        set log [aursar::logiccheck::read_log $text]
        set start [lindex [dict get $log falls] $m-1 0]
        set index 0
        foreach edge [dict get $log clkc] {
            if {[lindex $edge 0] >= $start} {
                return [expr {$index + $e}]
            }
            incr index
        }
        error "conversion $m has no clkc edge"
    }

    # the code read for conversion m
    proc set_code {text m code} {
        return [rewrite $text fall $m [list apply {{code fields} {lset fields 4 $code; return $fields}} $code]]
    }

    # edge e of conversion m with its residue moved so that it lies error_lsb from
    # the residue that its words settle to
    proc set_settling {text m e error_lsb} {
        set log [aursar::logiccheck::read_log $text]
        set vin [lindex [dict get $log falls] $m-1 1]
        set index [edge_index $text $m $e]
        set words [lrange [lindex [dict get $log clkc] $index] 1 4]
        set residue [expr {[aursar::logiccheck::settled $vin $words] + $error_lsb}]
        return [rewrite $text clkc $index [list apply {{residue fields} {lset fields 6 $residue; return $fields}} $residue]]
    }

    # conversion m with decision e (0 for decision 7) taken the other way and the
    # ideal SAR after it: the words at the later edges and at the rise, the code,
    # and every later residue moved with its settled value
    proc rebranch {text m e} {
        set log [aursar::logiccheck::read_log $text]
        lassign [lindex [dict get $log falls] $m-1] - vin
        set old [dict get [lindex [dict get [judged $text] conversions] $m-1] decisions]
        set decisions [lrange $old 0 $e-1]
        lappend decisions [expr {![lindex $old $e]}]
        set residue $vin
        for {set j 0} {$j < 8} {incr j} {
            set i [expr {7 - $j}]
            if {$j > $e} {
                lappend decisions [expr {$residue >= 0}]
            }
            if {$i >= 1} {
                set residue [expr {$residue - ([lindex $decisions $j] ? 1 : -1) * (1 << ($i - 1))}]
            }
        }
        set first [edge_index $text $m 0]
        for {set j [expr {$e + 1}]} {$j < 8} {incr j} {
            set index [expr {$first + $j}]
            set edge [lindex [dict get $log clkc] $index]
            set words [aursar::logiccheck::state [lrange $decisions 0 $j-1]]
            set residue [expr {[lindex $edge 5] - [aursar::logiccheck::settled $vin [lrange $edge 1 4]]
                + [aursar::logiccheck::settled $vin $words]}]
            set text [rewrite $text clkc $index [list apply {{words residue fields} {
                return [list {*}[lrange $fields 0 1] {*}$words $residue]
            }} $words $residue]]
        }
        set words [aursar::logiccheck::state $decisions]
        set text [rewrite $text rise [expr {$m - 1}] [list apply {{words fields} {
            return [list {*}[lrange $fields 0 2] {*}$words]
        }} $words]]
        set code 0
        foreach decision $decisions {
            set code [expr {($code << 1) | $decision}]
        }
        return [set_code $text $m $code]
    }

    # conversion m with another input, its residues moved by the same amount
    proc reinput {text m vin} {
        set log [aursar::logiccheck::read_log $text]
        set delta [expr {$vin - [lindex [dict get $log falls] $m-1 1]}]
        set text [rewrite $text fall [expr {$m - 1}] [list apply {{vin fields} {lset fields 3 $vin; return $fields}} $vin]]
        set first [edge_index $text $m 0]
        for {set j 0} {$j < 8} {incr j} {
            set text [rewrite $text clkc [expr {$first + $j}] [list apply {{delta fields} {
                lset fields 6 [expr {[lindex $fields 6] + $delta}]
                return $fields
            }} $delta]]
        }
        return $text
    }

    # exit code, figures on stdout, stdout and stderr
    proc bench {args} {
        variable bench
        close [file tempfile outputs]
        close [file tempfile errors]
        set status [catch {exec [info nameofexecutable] $bench {*}$args > $outputs 2> $errors} - options]
        set texts {}
        foreach path [list $outputs $errors] {
            lappend texts [slurp $path]
            file delete $path
        }
        lassign $texts output message
        set output [string trimright $output \n]
        set exit 0
        if {$status} {
            set code [dict get $options -errorcode]
            set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        }
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return [list $exit $figures $output $message]
    }

    # the bench run on a log written to a temporary file
    proc bench_text {text} {
        set channel [file tempfile path]
        puts -nonewline $channel $text
        close $channel
        set outcome [bench $path]
        file delete $path
        return $outcome
    }

    # driver words and settled residue

    test state-tracking {no decision leaves the tracking state} -body {
        aursar::logiccheck::state {}
    } -result {0 126 0 126}

    test state-hand {code 0b10110101 after decisions 7, 6 and all eight} -body {
        list [aursar::logiccheck::state {1}] [aursar::logiccheck::state {1 0}] \
            [aursar::logiccheck::state {1 0 1 1 0 1 0}] [aursar::logiccheck::state {1 0 1 1 0 1 0 1}]
    } -result {{64 126 0 62} {64 94 32 62} {90 90 37 36} {90 90 37 36}}

    test state-bit-0 {decision 1 moves bit 0 of one side, decision 0 moves nothing} -body {
        list [aursar::logiccheck::state {0 0 0 0 0 0 1}] [aursar::logiccheck::state {0 0 0 0 0 0 0}] \
            [aursar::logiccheck::state {0 0 0 0 0 0 0 1}]
    } -result {{1 0 126 126} {0 0 127 126} {0 0 127 126}}

    test settled-tracking {the tracking words leave the input} -body {
        aursar::logiccheck::settled 12.25 {0 126 0 126}
    } -result 12.25

    # After the last move the residue of code c lies half an LSB from the input
    # c - 127.5, above it for odd codes.
    test settled-sweep {every code settles to plus or minus half an LSB} -body {
        set off {}
        for {set c 0} {$c < 256} {incr c} {
            set decisions [split [format %08b $c] ""]
            set residue [aursar::logiccheck::settled [expr {$c - 127.5}] [aursar::logiccheck::state $decisions]]
            if {abs($residue - ($c % 2 ? 0.5 : -0.5)) > 1e-9} {
                lappend off $c
            }
        }
        set off
    } -result {}

    test settled-in-transit {a word between two whole values counts as read} -body {
        aursar::logiccheck::settled 0.0 {0 126 0 125.5}
    } -result -0.25

    # window

    test answers-inside {residues just inside the window allow either answer} -body {
        list [aursar::logiccheck::answers 0.1999 0.2] [aursar::logiccheck::answers -0.1999 0.2] \
            [aursar::logiccheck::answers 0.0 0.2]
    } -result {{1 0} {1 0} {1 0}}

    test answers-outside {residues on and just past the window allow one answer} -body {
        list [aursar::logiccheck::answers 0.2001 0.2] [aursar::logiccheck::answers -0.2001 0.2] \
            [aursar::logiccheck::answers 0.2 0.2] [aursar::logiccheck::answers -0.2 0.2]
    } -result {1 0 1 0}

    # ideal branches

    test follow-sweep {with no word read, input c - 127.5 gives code c} -body {
        set off {}
        for {set c 0} {$c < 256} {incr c} {
            set branch [aursar::logiccheck::follow [expr {$c - 127.5}] 0.2 [lrepeat 8 ""] 0]
            if {[dict get $branch code] != $c || [join [dict get $branch decisions] ""] ne [format %08b $c]} {
                lappend off $c
            }
        }
        set off
    } -result {}

    test follow-residues {residues before each decision of 48.002 LSB} -body {
        set branch [aursar::logiccheck::follow 48.002 0.2 [lrepeat 8 ""] 176]
        lmap residue [dict get $branch residues] {format %.3f $residue}
    } -result {48.002 -15.998 16.002 0.002 -7.998 -3.998 -1.998 -0.998}

    # The words after decision 7 at 0.1999 LSB show either answer, and the code
    # follows them. At 0.2001 LSB the other answer is a wrong one, and the words
    # are still followed.
    foreach {case vin answer result} {
        inside-one 0.1999 1 {128 {} {}}
        inside-zero 0.1999 0 {127 {} {}}
        outside-one 0.2001 1 {128 {} {}}
        outside-zero 0.2001 0 {127 {{0 0 0.2001}} {}}
        inside-negative-one -0.1999 1 {128 {} {}}
        inside-negative-zero -0.1999 0 {127 {} {}}
        outside-negative-one -0.2001 1 {128 {{0 1 -0.2001}} {}}
        outside-negative-zero -0.2001 0 {127 {} {}}
    } {
        test follow-window-$case "decision 7 at $vin LSB read as $answer" -body {
            set observed [list [aursar::logiccheck::state $answer] {*}[lrepeat 7 ""]]
            set preferred [expr {$answer ? 128 : 127}]
            set branch [aursar::logiccheck::follow $vin 0.2 $observed $preferred]
            list [dict get $branch code] [dict get $branch wrong] [dict get $branch mismatches]
        } -result $result
    }

    test follow-exact {an input on the threshold of decision 4 allows either answer there} -body {
        set one [aursar::logiccheck::follow 48.0 0.2 [lrepeat 8 ""] 176]
        set zero [aursar::logiccheck::follow 48.0 0.2 [lrepeat 8 ""] 175]
        list [dict get $one code] [dict get $zero code] [lindex [dict get $one residues] 3]
    } -result {176 175 0.0}

    test follow-both-halves {a decision that moves both halves matches no answer} -body {
        set observed [list {64 62 64 62} {*}[lrepeat 7 ""]]
        dict get [aursar::logiccheck::follow 0.1 0.2 $observed 128] mismatches
    } -result {{0 {64 126 0 62}}}

    # clean log

    test read-clean {the clean log reads} -body {
        variable clean
        set log [aursar::logiccheck::read_log $clean]
        list [dict get $log window_lsb] [dict get $log conversions] [llength [dict get $log falls]] \
            [llength [dict get $log rises]] [llength [dict get $log clkc]] [llength [dict get $log done]]
    } -result {0.2 9 10 9 72 9}

    test judge-clean {the clean log has no wrong conversion} -body {
        variable clean
        set result [judged $clean]
        list [dict get $result code_errors] [field $result code] [field $result reasons]
    } -result {0 {128 127 0 255 85 170 176 176 63} {{} {} {} {} {} {} {} {} {}}}

    test judge-clean-figures {the clean log's settling and longest conversion} -body {
        variable clean
        set result [judged $clean]
        list [format %.6f [dict get $result settling_lsb]] [dict get $result conversion_ps]
    } -result {0.003400 8553.7}

    # either answer inside the window

    foreach {m e what} {
        1 0 {0.002 LSB at decision 7}
        5 6 {-0.15 LSB at decision 1}
        6 7 {-0.15 LSB at decision 0}
        7 3 {the exact threshold of decision 4}
        8 3 {0.002 LSB at decision 4}
        9 7 {0.15 LSB at decision 0}
    } {
        test window-other-$m "conversion $m taking the other answer at $what passes" -body {
            variable clean
            set result [judged [rebranch $clean $m $e]]
            list [dict get $result code_errors] \
                [expr {[lindex [field $result code] $m-1] != [lindex [field [judged $clean] code] $m-1]}]
        } -result {0 1}
    }

    test window-other-outside {conversion 3 taking the other answer at -127.5 LSB fails} -body {
        variable clean
        faults [rebranch $clean 3 0]
    } -result {1 {{conversion 3: decision 7 answered 1 at a residue of -127.5 LSB (words at clkc 2)}}}

    # conversion 5 with its decision 1 residue just inside and just outside the
    # window, on either side: the answer that the ideal SAR does not take
    foreach {case m e vin count} {
        negative-inside 5 6 -42.1999 0
        negative-outside 5 6 -42.2001 1
        positive-inside 8 3 48.1999 0
        positive-outside 8 3 48.2001 1
    } {
        test window-edge-$case "conversion $m at $vin LSB taking the other answer" -body {
            variable clean
            lindex [faults [rebranch [reinput $clean $m $vin] $m $e]] 0
        } -result $count
    }

    test window-edge-ideal {the ideal answer just outside the window passes} -body {
        variable clean
        list [lindex [faults [reinput $clean 5 -42.2001]] 0] [lindex [faults [reinput $clean 8 48.2001]] 0]
    } -result {0 0}

    test window-narrower {with a window of 0.1 LSB the other answer at 0.15 LSB fails, at 0.002 LSB passes} -body {
        variable clean
        set narrow [rewrite $clean logic 0 [with {list logic window_lsb 0.1}]]
        list [lindex [faults [rebranch $narrow 5 6]] 0] [lindex [faults [rebranch $narrow 1 0]] 0]
    } -result {1 0}

    # wrong codes

    test fault-code-above {a code one above} -body {
        variable clean
        faults [set_code $clean 3 1]
    } -result {1 {{conversion 3: code 1, expected 0}}}

    test fault-code-below {a code one below} -body {
        variable clean
        faults [set_code $clean 4 254]
    } -result {1 {{conversion 4: code 254, expected 255}}}

    test fault-code-window {a code that differs from the branch of the words inside the window} -body {
        variable clean
        set code [lindex [field [judged $clean] code] 4]
        lindex [faults [set_code $clean 5 [expr {$code ^ 2}]]] 0
    } -result 1

    test fault-missing-done {conversion 2 raises no done} -body {
        variable clean
        set result [judged [rewrite $clean done 1 [with {return ""}]]]
        list [dict get $result code_errors] [lindex [field $result reasons] 1] [lindex [field $result conversion_ps] 1]
    } -result {1 {{conversion 2: no done edge before the rising clk}} {}}

    test fault-late-done {done of conversion 2 after the rising clk still times it} -body {
        variable clean
        set result [judged [rewrite $clean done 1 [with {lset fields 1 40100; return $fields}]]]
        list [dict get $result code_errors] [lindex [field $result reasons] 1] [dict get $result conversion_ps]
    } -result {1 {{conversion 2: no done edge before the rising clk}} 10075.0}

    test fault-two-done {a second done edge in conversion 2} -body {
        variable clean
        faults [rewrite $clean done 1 [with {return "[join $fields]\ndone 39000"}]]
    } -result {1 {{conversion 2: 2 done edges before the rising clk}}}

    test fault-word {bit 1 of one NL word wrong} -body {
        variable clean
        faults [rewrite $clean clkc [edge_index $clean 4 6] [with {lset fields 5 [expr {[lindex $fields 5] ^ 2}]; return $fields}]]
    } -result {1 {{conversion 4: clkc 7 NL 2, expected 0}}}

    test fault-word-in-transit {a word read while a driver input crosses mid-supply} -body {
        variable clean
        faults [rewrite $clean clkc [edge_index $clean 4 6] [with {lset fields 5 1.25; return $fields}]]
    } -result {1 {{conversion 4: clkc 7 NL 1.25, expected 0}}}

    test fault-both-halves {decision 7 of conversion 3 moves both halves of bit 6} -body {
        variable clean
        lindex [faults [rewrite $clean clkc [edge_index $clean 3 1] [with {lset fields 2 64; return $fields}]]] 1
    } -result {{conversion 3: clkc 2 PH 64, expected 0}}

    test fault-tracking-words {the first clkc of a conversion away from the tracking state} -body {
        variable clean
        faults [rewrite $clean clkc [edge_index $clean 2 0] [with {lset fields 3 124; return $fields}]]
    } -result {1 {{conversion 2: clkc 1 PL 124, expected 126}}}

    test fault-rise-words {bit 0 moved on the wrong side at the rise} -body {
        variable clean
        faults [rewrite $clean rise 3 [with {list rise 4 [lindex $fields 2] 126 126 1 0}]]
    } -result {1 {{conversion 4: rise PH 126, expected 127} {conversion 4: rise NH 1, expected 0}}}

    test fault-missing-clkc {conversion 4 with seven clkc edges} -body {
        variable clean
        lindex [faults [rewrite $clean clkc [edge_index $clean 4 7] [with {return ""}]]] 1
    } -result {{conversion 4: 7 clkc edges, expected 8}}

    test fault-extra-clkc {conversion 4 with a ninth clkc edge} -body {
        variable clean
        faults [rewrite $clean clkc [edge_index $clean 4 7] [with {return "[join $fields]\nclkc 79000 127 126 0 0 0.5"}]]
    } -result {1 {{conversion 4: 9 clkc edges, expected 8}}}

    test fault-two-conversions {faults in conversions 3 and 4 count twice} -body {
        variable clean
        lindex [faults [set_code [set_code $clean 3 1] 4 254]] 0
    } -result 2

    # settling

    test settling-past {0.2501 LSB at one edge is past the settling row} -body {
        variable clean
        set text [set_settling $clean 2 3 0.2501]
        lassign [bench_text $text] exit figures
        list $exit [dict get $figures settling_lsb] [expr {[dict get $figures settling_lsb] > [row_max settling]}] \
            [dict get [judged $text] code_errors]
    } -result {0 0.2501 1 0}

    test settling-within {0.2499 LSB at one edge is within the settling row} -body {
        variable clean
        lassign [bench_text [set_settling $clean 2 3 -0.2499]] exit figures
        list $exit [dict get $figures settling_lsb] [expr {[dict get $figures settling_lsb] <= [row_max settling]}]
    } -result {0 0.2499 1}

    test settling-greatest {the greater of two errors, in both orders} -body {
        variable clean
        set early [set_settling [set_settling $clean 2 3 0.2] 4 5 -0.1]
        set late [set_settling [set_settling $clean 2 3 0.1] 4 5 -0.2]
        set times [lmap text [list $early $late] {
            set result [judged $text]
            list [format %.4f [dict get $result settling_lsb]] [dict get $result settling_at_ps]
        }]
        set edges [dict get [aursar::logiccheck::read_log $clean] clkc]
        list [lindex $times 0 0] [lindex $times 1 0] \
            [expr {[lindex $times 0 1] == [lindex $edges [edge_index $clean 2 3] 0]}] \
            [expr {[lindex $times 1 1] == [lindex $edges [edge_index $clean 4 5] 0]}]
    } -result {0.2000 0.2000 1 1}

    test conversion-longest {the longer of two conversions, in both orders} -body {
        variable clean
        set longer [rewrite [rewrite $clean done 1 [with {lset fields 1 39500; return $fields}]] done 4 [with {lset fields 1 99000; return $fields}]]
        set shorter [rewrite [rewrite $clean done 1 [with {lset fields 1 39000; return $fields}]] done 4 [with {lset fields 1 99500; return $fields}]]
        list [dict get [judged $longer] conversion_ps] [dict get [judged $shorter] conversion_ps]
    } -result {9475.0 9475.0}

    # the first logic has no timeout, so the exact threshold of conversion 7 is
    # never decided

    test first-logic {the first logic's log has one wrong code, the exact threshold} -body {
        variable first_logic
        faults $first_logic
    } -result {1 {{conversion 7: 4 clkc edges, expected 8} {conversion 7: rise PH 80, expected 88} {conversion 7: rise PL 94, expected 88} {conversion 7: rise NH 32, expected 39} {conversion 7: rise NL 46, expected 38} {conversion 7: no done edge before the rising clk}}}

    # In the second logic the timeout forces decision 4 of the exact threshold,
    # clkc rises again before bit 3 has settled, and decision 3 is forced too.

    test second-logic {the second logic's log has one wrong code and settles 3.14 LSB short} -body {
        variable second_logic
        set result [judged $second_logic]
        set edges [dict get [aursar::logiccheck::read_log $second_logic] clkc]
        list [dict get $result code_errors] [lindex [field $result reasons] 6 0] [lindex [field $result reasons] 6 1] \
            [format %.4f [dict get $result settling_lsb]] \
            [expr {[dict get $result settling_at_ps] == [lindex $edges [edge_index $second_logic 7 4] 0]}] \
            [format %.1f [dict get $result conversion_ps]]
    } -result {1 {conversion 7: 7 clkc edges, expected 8} {conversion 7: decision 3 answered 1 at a residue of -8 LSB (words at clkc 6)} 3.1427 1 8146.3}

    test bench-second-logic {the second logic's figures past both rows} -body {
        variable cases
        lassign [bench [file join $cases second_logic_tt.txt]] exit figures
        list $exit [dict get $figures code_errors] [dict get $figures settling_lsb] \
            [expr {[dict get $figures settling_lsb] > [row_max settling]}] [expr {[dict get $figures code_errors] > [row_max logic]}]
    } -result {0 1 3.1427 1 1}

    # bad logs

    set lines [split $clean \n]
    foreach {case text pattern} [list \
        empty "" {*no logic end line} \
        truncated [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n] {*no logic end line} \
        no-end [rewrite $clean logic 2 [with {return ""}]] {*no logic end line} \
        no-window [rewrite $clean logic 0 [with {return ""}]] {*no logic window_lsb line} \
        window-zero [rewrite $clean logic 0 [with {list logic window_lsb 0}]] {*the window is not positive} \
        window-garbled [rewrite $clean logic 0 [with {list logic window_lsb 0.2x}]] {*the window_lsb 0.2x is not a number} \
        no-conversions [rewrite $clean logic 1 [with {return ""}]] {*no logic conversions line} \
        garbled-input [rewrite $clean fall 1 [with {lset fields 3 -0.1x; return $fields}]] {*the input -0.1x is not a number} \
        fractional-code [rewrite $clean fall 3 [with {lset fields 4 0.5; return $fields}]] {*the code 0.5 is not a whole number} \
        code-256 [rewrite $clean fall 4 [with {lset fields 4 256; return $fields}]] {*the code 256 lies outside 0 to 255} \
        few-falls [rewrite $clean fall 9 [with {return ""}]] {*9 fall lines, not 10} \
        few-rises [rewrite $clean rise 8 [with {return ""}]] {*8 rise lines, not 9} \
        fall-order [rewrite $clean fall 1 [with {lset fields 1 3; return $fields}]] {*fall 3 where fall 2 was due} \
        rise-words [rewrite $clean rise 2 [with {lrange $fields 0 5}]] {*a rise line has 6 fields, not 7} \
        clkc-residue [rewrite $clean clkc 5 [with {lrange $fields 0 5}]] {*a clkc line has 6 fields, not 7} \
        garbled-residue [rewrite $clean clkc 5 [with {lset fields 6 nan; return $fields}]] {*the residue nan is not a number} \
        clkc-back [rewrite $clean clkc 5 [with {lset fields 1 [expr {[lindex $fields 1] - 2000}]; return $fields}]] {*is not after the one at*} \
        odd-word [rewrite $clean clkc 5 [with {lset fields 3 13; return $fields}]] {*PL 13 is odd*} \
        word-128 [rewrite $clean clkc 5 [with {lset fields 2 128; return $fields}]] {*PH 128 lies outside 0 to 127} \
        late-rise [rewrite $clean rise 1 [with {lset fields 2 51000; return $fields}]] {*rise 2 at 51000.0 ps is not before fall 3*} \
        clkc-early [rewrite $clean clkc 0 [with {return "clkc 5000 0 126 0 126 0.002\n[join $fields]"}]] {*clkc at 5000.0 ps comes before the first falling clk} \
        no-clkc [join [lsearch -all -inline -not -regexp $lines {^clkc }] \n] {*no clkc line} \
        no-done [join [lsearch -all -inline -not -regexp $lines {^done }] \n] {*no conversion raised done} \
    ] {
        test bad-$case "the $case log fails in the check and in the bench" -body {
            set failed [catch {judged $text} message]
            lassign [bench_text $text] exit figures output errors
            list $failed [string match $pattern $message] $exit $output [string match $pattern [string trim $errors]]
        } -result {1 1 1 {} 1}
    }

    # bench

    test bench-clean {the clean log prints three figures and nothing on stderr} -body {
        variable cases
        lassign [bench [file join $cases clean.txt]] exit - output errors
        list $exit $output $errors
    } -result [list 0 "code_errors = 0\nsettling_lsb = 0.0034\nconversion_ps = 8553.7" ""]

    test bench-first-logic {each reason goes to stderr and the count to stdout} -body {
        variable cases
        lassign [bench [file join $cases first_logic_tt.txt]] exit figures output errors
        list $exit [dict get $figures code_errors] [llength [split [string trim $errors] \n]] \
            [lindex [split $errors \n] 0]
    } -result {0 1 6 {logic: conversion 7: 4 clkc edges, expected 8}}

    test bench-missing-log {a missing log fails with nothing on stdout} -body {
        variable cases
        lassign [bench [file join $cases no_such_run.log]] exit - output errors
        list $exit $output [string match "*no_such_run.log*" $errors]
    } -result {1 {} 1}

    test bench-signoff-dir {with no argument the bench reads run.log in SIGNOFF_DIR and the sizes of the corner} -setup {
        variable cases
        set saved [array get ::env SIGNOFF_*]
        set folder [file join [temporaryDirectory] signoff_run]
        file mkdir $folder
        file copy -force [file join $cases clean.txt] [file join $folder run.log]
        set ::env(SIGNOFF_DIR) $folder
        set ::env(SIGNOFF_CORNER) ss_hot
    } -body {
        lassign [bench] exit figures
        list $exit [dict get $figures code_errors] [dict keys $figures]
    } -cleanup {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER)
        array set ::env $saved
        file delete -force $folder
    } -result {0 0 {code_errors settling_lsb conversion_ps conversion_predicted_ps conversion_error_pct}}

    # the prediction is held to the bench in % of the bench's conversion, a factor
    # of 1.25 either way: 10 ns against 8 ns is 25 %, 8 ns against 10 ns is 20 %
    test prediction-both-orders {the distance of the tool from the bench, the bench slower and the tool slower} -body {
        list [format %.3f [aursar::logiccheck::prediction_error_pct 8000.0 10.0]] \
            [format %.3f [aursar::logiccheck::prediction_error_pct 10000.0 8.0]] \
            [format %.3f [aursar::logiccheck::prediction_error_pct 8000.0 8.0]]
    } -result {25.000 20.000 0.000}

    test prediction-key {the prediction of the corner is read from the sizes} -body {
        aursar::logiccheck::predicted_ns "# conversion\nforced_tt_ns 7.5\nconversion_ss_hot_ns 9.1\nforced_ss_hot_ns 9.758\n" ss_hot
    } -result 9.758

    foreach {name text message} {
        missing "forced_tt_ns 7.5\nconversion_ss_hot_ns 9.1\n" {*no forced_ss_hot_ns*}
        garbled "forced_ss_hot_ns 9.7x\n" {*not a number*}
        twice "forced_ss_hot_ns 9.7\nforced_ss_hot_ns 9.8\n" {*more than once*}
        zero "forced_ss_hot_ns 0\n" {*forced_ss_hot_ns = 0*}
        bare "forced_ss_hot_ns\n" {*without a single value*}
    } {
        test prediction-bad-$name "a sizes file with a $name prediction fails" -body [list aursar::logiccheck::predicted_ns [subst $text] ss_hot] \
            -returnCodes error -match glob -result $message
    }

    test prediction-no-conversion {a bench with no conversion time cannot be compared} -body {
        aursar::logiccheck::prediction_error_pct 0 9.0
    } -returnCodes error -result {no conversion time to compare with}

    test bench-sizes-missing {a sizes file that cannot be read fails with the figures printed before it} -body {
        variable cases
        lassign [bench [file join $cases clean.txt] [file join $cases no_such_sizes.tcl] ss_hot] exit figures output errors
        list $exit [string match "*no_such_sizes*" $errors]
    } -result {1 1}

    test bench-usage {two arguments are a usage error} -body {
        lassign [bench a b] exit - output errors
        list $exit $output [string match "usage:*" $errors]
    } -result {2 {} 1}

    cleanupTests
}
namespace delete ::logic_test
