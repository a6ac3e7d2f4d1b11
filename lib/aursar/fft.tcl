namespace eval aursar::fft {
    variable bits 8
    variable noise_tolerance 0.25
    variable mask64 0xFFFFFFFFFFFFFFFF
}

# A field is read as a decimal number only. Tcl's own reading would take 012
# as octal 10 and accept 0x1f, which a log line never means.
proc aursar::fft::number {field name where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
        error "$where: the $name \"$field\" is not a number"
    }
    set value [scan $field %g]
    if {abs($value) == Inf} {
        error "$where: the $name $field is not finite"
    }
    return $value
}

# ngspice prints whole numbers as floats too, so a value within 1e-6 of a
# whole number is taken as that number
proc aursar::fft::whole {value name where} {
    if {![string is double -strict $value] || [catch {expr {abs($value) == Inf}} infinite] || $infinite} {
        error "$where: the $name \"$value\" is not a number"
    }
    set nearest [expr {round($value)}]
    if {abs($value - $nearest) > 1e-6} {
        error "$where: the $name $value is not an integer"
    }
    return $nearest
}

proc aursar::fft::count_argument {value name} {
    if {![regexp {^[0-9]+$} $value]} {
        error "the $name \"$value\" is not a whole number"
    }
    set digits [string trimleft $value 0]
    return [expr {$digits eq "" ? 0 : $digits}]
}

# lines of the bench in one segment log
proc aursar::fft::parse_log {text} {
    set shapes {
        sample {sample K code C done D}
        noise {noise K VP VN}
        energy_pj {energy_pj E window_ns W}
        droop_mv {droop_mv X}
    }
    set samples {}
    set noise {}
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string range $line 0 4] ne "fft: "} continue
        set where "log line $number \"[string trimright $line]\""
        set fields [regexp -all -inline {\S+} [string range $line 5 end]]
        set key [lindex $fields 0]
        if {![dict exists $shapes $key]} {
            error "$where: unknown key \"$key\""
        }
        set shape [dict get $shapes $key]
        if {[llength $fields] != [llength $shape]} {
            error "$where: [llength $fields] words where [llength $shape] are expected ($shape)"
        }
        foreach word $shape field $fields {
            if {[regexp {^[a-z_]+$} $word] && $field ne $word} {
                error "$where: \"$field\" stands where \"$word\" is expected"
            }
        }
        switch -- $key {
            sample {
                lassign $fields - k - code - done
                set k [whole [number $k index $where] index $where]
                set code [number $code code $where]
                set done [whole [number $done done $where] done $where]
                if {$done ni {0 1}} {
                    error "$where: done $done is neither 0 nor 1"
                }
                lappend samples [list $k $code $done]
            }
            noise {
                lassign $fields - k vp vn
                set k [whole [number $k index $where] index $where]
                lappend noise [list $k [number $vp VP $where] [number $vn VN $where]]
            }
            energy_pj {
                if {[dict exists $result energy_pj]} {
                    error "$where: a second energy line"
                }
                set energy [number [lindex $fields 1] energy $where]
                set window [number [lindex $fields 3] window $where]
                if {$energy <= 0} {
                    error "$where: the energy drawn from the supply is not positive"
                }
                if {$window <= 0} {
                    error "$where: the window is not positive"
                }
                dict set result energy_pj $energy
                dict set result window_ns $window
            }
            droop_mv {
                if {[dict exists $result droop_mv]} {
                    error "$where: a second droop line"
                }
                set droop [number [lindex $fields 1] droop $where]
                if {$droop < 0} {
                    error "$where: the droop is negative"
                }
                dict set result droop_mv $droop
            }
        }
    }

    if {[llength $samples] == 0} {
        error "the log holds no fft: sample line"
    }
    foreach key {energy_pj droop_mv} {
        if {![dict exists $result $key]} {
            error "the log holds no fft: $key line"
        }
    }
    dict set result samples $samples
    dict set result noise $noise
    return $result
}

# codes of every segment in sample order
proc aursar::fft::join {logs count} {
    variable bits
    set count [count_argument $count count]
    if {$count == 0} {
        error "the sample count is 0"
    }
    if {[llength $logs] == 0} {
        error "no segment log to join"
    }
    set last [expr {(1 << $bits) - 1}]
    set codes [dict create]
    set complete [dict create]
    set noise [dict create]
    set energy 0.0
    set window 0.0
    set droop ""

    set segment 0
    foreach log $logs {
        incr segment
        foreach key {samples noise energy_pj window_ns droop_mv} {
            if {[catch {dict exists $log $key} present] || !$present} {
                error "segment $segment: no $key"
            }
        }
        foreach sample [dict get $log samples] {
            lassign $sample k code done
            if {![string is integer -strict $k]} {
                error "segment $segment: the sample index \"$k\" is not an integer"
            }
            if {$done ni {0 1}} {
                error "segment $segment, sample $k: done \"$done\" is neither 0 nor 1"
            }
            if {$k < 0 || $k >= $count} {
                error "segment $segment: sample index $k lies outside 0 to [expr {$count - 1}]"
            }
            if {[dict exists $codes $k]} {
                error "segment $segment: sample index $k is repeated (first in segment [lindex [dict get $codes $k] 1])"
            }
            set code [whole $code code "segment $segment, sample $k"]
            if {$code < 0 || $code > $last} {
                error "segment $segment, sample $k: code $code lies outside 0 to $last"
            }
            dict set codes $k [list $code $segment]
            dict set complete $k $done
        }
        foreach record [dict get $log noise] {
            lassign $record k vp vn
            if {![string is integer -strict $k]} {
                error "segment $segment: the noise index \"$k\" is not an integer"
            }
            if {$k < 0 || $k >= $count} {
                error "segment $segment: noise index $k lies outside 0 to [expr {$count - 1}]"
            }
            if {[dict exists $noise $k]} {
                error "segment $segment: the noise of sample $k is repeated"
            }
            dict set noise $k [list $k $vp $vn]
        }
        set energy [expr {$energy + [dict get $log energy_pj]}]
        set window [expr {$window + [dict get $log window_ns]}]
        set value [dict get $log droop_mv]
        if {$droop eq "" || $value > $droop} {
            set droop $value
        }
    }

    set missing {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $codes $k]} {
            lappend missing $k
        }
    }
    if {[llength $missing] > 0} {
        error "the logs hold [dict size $codes] samples of $count, missing index [::join $missing {, }]"
    }
    set ordered {}
    set records {}
    set all_done 1
    for {set k 0} {$k < $count} {incr k} {
        lappend ordered [lindex [dict get $codes $k] 0]
        if {![dict get $complete $k]} {
            set all_done 0
        }
        if {![dict exists $noise $k]} {
            error "no noise record for sample $k"
        }
        lappend records [dict get $noise $k]
    }
    return [dict create codes $ordered complete $all_done energy_pj $energy \
        window_ns $window droop_mv $droop noise $records]
}

# codes as numbers, their count a power of 2 and at least 8, the bin inside
proc aursar::fft::check_record {codes bin} {
    set n [llength $codes]
    if {$n < 8} {
        error "$n codes, at least 8 are needed"
    }
    if {$n & ($n - 1)} {
        error "$n codes is not a power of 2"
    }
    set values {}
    set k 0
    foreach code $codes {
        lappend values [number $code code "code $k"]
        incr k
    }
    if {![regexp {^[0-9]+$} $bin] || [scan $bin %d] < 1 || [scan $bin %d] > $n / 2 - 1} {
        error "the signal bin \"$bin\" lies outside 1 to [expr {$n / 2 - 1}]"
    }
    return $values
}

# single-sided power of bins 1 to N/2 of a direct DFT, in codes squared
proc aursar::fft::powers {values} {
    set n [llength $values]
    set mean 0.0
    foreach x $values {
        set mean [expr {$mean + $x}]
    }
    set mean [expr {$mean / $n}]
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set m 0} {$m < $n} {incr m} {
        lappend cosines [expr {cos(2.0 * $pi * $m / $n)}]
        lappend sines [expr {sin(2.0 * $pi * $m / $n)}]
    }

    # the mean is taken off first, so that constant codes give exactly zero
    set powers [list 0.0]
    for {set k 1} {$k <= $n / 2} {incr k} {
        set re 0.0
        set im 0.0
        set i 0
        foreach x $values {
            set m [expr {($k * $i) % $n}]
            set re [expr {$re + ($x - $mean) * [lindex $cosines $m]}]
            set im [expr {$im - ($x - $mean) * [lindex $sines $m]}]
            incr i
        }
        set scale [expr {$k == $n / 2 ? 1.0 : 2.0}]
        lappend powers [expr {$scale * ($re * $re + $im * $im) / double($n) / $n}]
    }
    return $powers
}

proc aursar::fft::spectrum {codes bin} {
    set values [check_record $codes $bin]
    set bin [scan $bin %d]
    set powers [powers $values]
    set n [llength $values]
    set signal [lindex $powers $bin]
    set noise 0.0
    set spur 0.0
    set spur_bin ""
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k == $bin} continue
        set power [lindex $powers $k]
        set noise [expr {$noise + $power}]
        if {$spur_bin eq "" || $power > $spur} {
            set spur $power
            set spur_bin $k
        }
    }
    if {$signal <= 1e-12 * ($signal + $noise)} {
        error "no signal at bin $bin (power $signal of [expr {$signal + $noise}])"
    }
    if {$noise <= 0} {
        error "no power outside bin $bin, the SNDR is unbounded"
    }
    set sndr [expr {10.0 * log10($signal / $noise)}]
    return [dict create sndr_db $sndr sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}] spur_bin $spur_bin \
        signal_power $signal noise_power $noise]
}

# least squares of a + b sin + c cos at the signal frequency
proc aursar::fft::fit_sndr {codes bin} {
    set values [check_record $codes $bin]
    set bin [scan $bin %d]
    set n [llength $values]
    set step [expr {2.0 * acos(-1.0) / $n}]

    set rows {}
    set i 0
    foreach x $values {
        set m [expr {($bin * $i) % $n}]
        lappend rows [list 1.0 [expr {sin($step * $m)}] [expr {cos($step * $m)}] $x]
        incr i
    }
    set normal {}
    for {set r 0} {$r < 3} {incr r} {
        set row {}
        for {set c 0} {$c < 4} {incr c} {
            set sum 0.0
            foreach point $rows {
                set sum [expr {$sum + [lindex $point $r] * [lindex $point $c]}]
            }
            lappend row $sum
        }
        lappend normal $row
    }

    # gaussian elimination with partial pivoting
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $normal $r $col]) > abs([lindex $normal $pivot $col])} {
                set pivot $r
            }
        }
        set swap [lindex $normal $col]
        lset normal $col [lindex $normal $pivot]
        lset normal $pivot $swap
        set head [lindex $normal $col $col]
        if {$head == 0} {
            error "the fit at bin $bin is singular"
        }
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $col} continue
            set factor [expr {[lindex $normal $r $col] / $head}]
            for {set c $col} {$c < 4} {incr c} {
                lset normal $r $c [expr {[lindex $normal $r $c] - $factor * [lindex $normal $col $c]}]
            }
        }
    }
    set fitted {}
    for {set r 0} {$r < 3} {incr r} {
        lappend fitted [expr {[lindex $normal $r 3] / [lindex $normal $r $r]}]
    }
    lassign $fitted a b c

    set residue 0.0
    set total 0.0
    foreach point $rows {
        lassign $point - s co x
        set r [expr {$x - $a - $b * $s - $c * $co}]
        set residue [expr {$residue + $r * $r}]
        set total [expr {$total + ($x - $a) * ($x - $a)}]
    }
    set signal [expr {($b * $b + $c * $c) / 2.0}]
    set residue [expr {$residue / $n}]
    if {$signal <= 1e-12 * $total / $n} {
        error "no signal at bin $bin (fitted power $signal)"
    }
    if {$residue <= 0} {
        error "the fit at bin $bin leaves no residue, the SNDR is unbounded"
    }
    return [expr {10.0 * log10($signal / $residue)}]
}

# splitmix64 output for one counter, in exact integer arithmetic
proc aursar::fft::mix {seed counter} {
    variable mask64
    set z [expr {($seed + ($counter + 1) * 0x9E3779B97F4A7C15) & $mask64}]
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask64}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask64}]
    return [expr {$z ^ ($z >> 31)}]
}

# Each value is drawn from its own two counters, so the value of an index does
# not depend on how many values are asked for or on which segment asks.
proc aursar::fft::normal {seed index} {
    set u1 [expr {(([mix $seed [expr {2 * $index}]] >> 11) + 1) / 9007199254740992.0}]
    set u2 [expr {([mix $seed [expr {2 * $index + 1}]] >> 11) / 9007199254740992.0}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

proc aursar::fft::gaussian {seed count} {
    variable mask64
    set seed [expr {[count_argument $seed seed] & $mask64}]
    set count [count_argument $count count]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [normal $seed $k]
    }
    return $values
}

proc aursar::fft::noise_check {values target} {
    variable noise_tolerance
    set target [number $target target "noise check"]
    if {$target <= 0} {
        error "the target rms $target is not positive"
    }
    if {[llength $values] == 0} {
        error "no noise value to check"
    }
    set sum 0.0
    set k 0
    foreach value $values {
        set value [number $value value "noise value $k"]
        set sum [expr {$sum + $value * $value}]
        incr k
    }
    set rms [expr {sqrt($sum / $k)}]
    if {abs($rms / $target - 1.0) > $noise_tolerance} {
        error [format "the injected noise is %.4g rms where %.4g is the target (ratio %.3f)" $rms $target [expr {$rms / $target}]]
    }
    return $rms
}

proc aursar::fft::ideal_codes {count bin amplitude_dbfs bits {phase 0.0}} {
    set count [count_argument $count count]
    set bin [count_argument $bin bin]
    set bits [count_argument $bits bits]
    set amplitude_dbfs [number $amplitude_dbfs amplitude "ideal codes"]
    set phase [number $phase phase "ideal codes"]
    if {$count == 0 || $bits == 0} {
        error "ideal codes need a count and a number of bits above 0"
    }
    set middle [expr {2 ** ($bits - 1)}]
    set last [expr {2 ** $bits - 1}]
    set amplitude [expr {10.0 ** ($amplitude_dbfs / 20.0) * $middle}]
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set code [expr {int(floor($middle + $amplitude * sin(2.0 * $pi * (($bin * $k) % $count) / $count + $phase)))}]
        lappend codes [expr {min(max($code, 0), $last)}]
    }
    return $codes
}

# the noise read at each sampling instant against the values drawn for it: every
# sample of both lists once, each value within 2 % and 1 uV
proc aursar::fft::noise_match {measured expected} {
    set drawn [dict create]
    foreach entry $expected {
        lassign $entry k p n
        dict set drawn $k [list $p $n]
    }
    if {[llength $measured] != [dict size $drawn]} {
        error "[llength $measured] noise records where [dict size $drawn] were drawn"
    }
    foreach entry $measured {
        lassign $entry k p n
        if {![dict exists $drawn $k]} {
            error "noise of sample $k, which was not drawn"
        }
        foreach value [list $p $n] want [dict get $drawn $k] side {p n} {
            if {![string is double -strict $value] || abs($value - $want) > 0.02 * abs($want) + 1e-6} {
                error "sample $k: noise on $side is $value V where $want V was drawn"
            }
        }
        dict unset drawn $k
    }
}

# one figure of one corner from what `signoff sim` printed for a bench: the line
# "BENCH CORNER: name=value, ..." must appear exactly once and hold the figure once
proc aursar::fft::sim_figure {text bench corner name} {
    set lines [regexp -all -inline -line "^$bench $corner: .*\$" $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines of figures of $bench at $corner, where one was due"
    }
    set found [regexp -all -inline "(?:: |, )$name=(\[^,\\s\]*)" [lindex $lines 0]]
    if {[llength $found] != 2} {
        error "$bench at $corner printed $name [expr {[llength $found] / 2}] times, where once was due"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$bench at $corner printed $name=$value, which is not a number"
    }
    return $value
}

# the verdict of the SNDR check: the figure against the least SNDR allowed
proc aursar::fft::sndr_verdict {sndr least corner} {
    if {$sndr < $least} {
        return [list 1 [format "SNDR %.2f dB at %s, below %g dB" $sndr $corner $least]]
    }
    return [list 0 [format "SNDR %.2f dB at %s, at or above %g dB" $sndr $corner $least]]
}

package provide aursar::fft 0.1
