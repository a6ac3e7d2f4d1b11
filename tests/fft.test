package require tcltest

namespace eval ::fft_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::fft

    variable count 64
    variable bin 31
    variable ideal [aursar::fft::ideal_codes 64 31 -1.0 8]
    variable seed 20240611

    # the message of a call that must fail, or "no error"
    proc failure {args} {
        if {[catch {uplevel 1 $args} message]} {
            return $message
        }
        return "no error"
    }

    proc near {value expected tolerance} {
        return [expr {abs($value - $expected) <= $tolerance}]
    }

    # the text ngspice and the deck write for samples first to last
    proc segment_log {first last args} {
        variable ideal
        variable seed
        set options [dict merge {droop 1.2 energy 10.5 window 160.0 extra {} done {}} $args]
        set noise [aursar::fft::gaussian $seed [expr {$last + 1}]]
        set lines {
            "Note: Compatibility modes selected: hs a lvs"
            ""
            "Circuit: fft segment"
            ""
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
            ""
            "Initial Transient Solution"
            "--------------------------"
            "vdd                                     1.2"
            "No. of Data Rows : 18342"
        }
        for {set k $first} {$k <= $last} {incr k} {
            set done [expr {$k in [dict get $options done] ? 0 : 1}]
            lappend lines "fft: sample $k code [lindex $ideal $k] done $done"
            set value [lindex $noise $k]
            lappend lines [format "fft: noise %d %.6e %.6e" $k [expr {1e-3 * $value}] [expr {-1e-3 * $value}]]
        }
        lappend lines "fft: energy_pj [dict get $options energy] window_ns [dict get $options window]"
        lappend lines "fft: droop_mv [dict get $options droop]"
        lappend lines {*}[dict get $options extra]
        lappend lines "" "ngspice-45 done"
        return [join $lines \n]
    }

    # the text with each old line replaced by its new one, or dropped for ""
    proc edit {text args} {
        set lines [split $text \n]
        foreach {old new} $args {
            set at [lsearch -all -exact $lines $old]
            if {[llength $at] != 1} {
                error "[llength $at] lines read \"$old\""
            }
            if {$new eq ""} {
                set lines [lreplace $lines $at $at]
            } else {
                lset lines $at $new
            }
        }
        return [join $lines \n]
    }

    # eight segments of eight samples
    proc segment_logs {} {
        set logs {}
        for {set first 0} {$first < 64} {incr first 8} {
            lappend logs [aursar::fft::parse_log [segment_log $first [expr {$first + 7}]]]
        }
        return $logs
    }

    # The sine at bin 31 with fixed tones at the aliases of harmonics 2 to 5 and
    # at Nyquist, scaled so that the signal over their sum is exactly sndr_db.
    # The expected SNDR then follows from the construction alone.
    proc toned_codes {sndr_db} {
        set pi [expr {acos(-1.0)}]
        set amplitude [expr {10.0 ** (-1.0 / 20.0) * 128}]
        set tones {2 1.0 0.4 29 0.8 1.3 4 0.5 2.1 27 0.4 0.7}
        set nyquist 0.3
        set pattern_power [expr {$nyquist * $nyquist}]
        foreach {tone weight phase} $tones {
            set pattern_power [expr {$pattern_power + $weight * $weight / 2.0}]
        }
        set scale [expr {sqrt($amplitude * $amplitude / 2.0 / 10.0 ** ($sndr_db / 10.0) / $pattern_power)}]
        set codes {}
        for {set n 0} {$n < 64} {incr n} {
            set x [expr {128.0 + $amplitude * sin(2.0 * $pi * ((31 * $n) % 64) / 64.0)}]
            foreach {tone weight phase} $tones {
                set x [expr {$x + $scale * $weight * sin(2.0 * $pi * (($tone * $n) % 64) / 64.0 + $phase)}]
            }
            lappend codes [expr {$x + $scale * $nyquist * ($n % 2 ? -1.0 : 1.0)}]
        }
        return $codes
    }

    # the sine at bin 31 with a tone of each given amplitude at its bin
    proc spurred_codes {args} {
        set pi [expr {acos(-1.0)}]
        set codes {}
        for {set n 0} {$n < 64} {incr n} {
            set x [expr {128.0 + 100.0 * sin(2.0 * $pi * ((31 * $n) % 64) / 64.0)}]
            foreach {tone amplitude} $args {
                if {$tone == 32} {
                    set x [expr {$x + $amplitude * ($n % 2 ? -1.0 : 1.0)}]
                } else {
                    set x [expr {$x + $amplitude * cos(2.0 * $pi * (($tone * $n) % 64) / 64.0 + 0.3)}]
                }
            }
            lappend codes $x
        }
        return $codes
    }

    # ideal quantizer

    test ideal-codes {the ideal codes span the sine at -1 dBFS} -body {
        variable ideal
        list [llength $ideal] [lindex $ideal 0] [tcl::mathfunc::min {*}$ideal] [tcl::mathfunc::max {*}$ideal]
    } -result {64 128 13 242}

    test ideal-clipped {codes of a sine above full scale are clipped to 0 and 255} -body {
        set codes [aursar::fft::ideal_codes 64 16 6.0 8]
        list [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
    } -result {0 255}

    test ideal-sndr {the ideal 8-bit quantizer at bin 31 reads the same SNDR by both calculations} -body {
        variable ideal
        set spectrum [aursar::fft::spectrum $ideal 31]
        set fitted [aursar::fft::fit_sndr $ideal 31]
        set sndr [dict get $spectrum sndr_db]
        puts [format "ideal 8-bit quantizer, bin 31 of 64, -1 dBFS: spectrum %.3f dB, fit %.3f dB, sfdr %.3f dB at bin %d, enob %.3f" \
            $sndr $fitted [dict get $spectrum sfdr_db] [dict get $spectrum spur_bin] [dict get $spectrum enob]]
        list [near $sndr $fitted 0.5] [expr {$sndr >= 48.0 && $sndr <= 50.0}] [expr {$fitted >= 48.0 && $fitted <= 50.0}] \
            [near [dict get $spectrum enob] [expr {($sndr - 1.76) / 6.02}] 1e-12]
    } -result {1 1 1 1}

    # SNDR either side of 44 dB

    test sndr-below-limit {a record built to 43.9 dB reads 43.9 dB by both calculations and fails 44 dB} -body {
        set codes [toned_codes 43.9]
        set sndr [dict get [aursar::fft::spectrum $codes 31] sndr_db]
        set fitted [aursar::fft::fit_sndr $codes 31]
        puts [format "record built to 43.9 dB: spectrum %.4f dB, fit %.4f dB" $sndr $fitted]
        list [near $sndr 43.9 0.05] [near $fitted 43.9 0.05] [expr {$sndr >= 44.0}] [expr {$fitted >= 44.0}]
    } -result {1 1 0 0}

    test sndr-above-limit {a record built to 44.1 dB reads 44.1 dB by both calculations and meets 44 dB} -body {
        set codes [toned_codes 44.1]
        set sndr [dict get [aursar::fft::spectrum $codes 31] sndr_db]
        set fitted [aursar::fft::fit_sndr $codes 31]
        puts [format "record built to 44.1 dB: spectrum %.4f dB, fit %.4f dB" $sndr $fitted]
        list [near $sndr 44.1 0.05] [near $fitted 44.1 0.05] [expr {$sndr >= 44.0}] [expr {$fitted >= 44.0}]
    } -result {1 1 1 1}

    test sndr-nyquist-once {a tone at Nyquist enters the noise once, at its mean square} -body {
        set spectrum [aursar::fft::spectrum [spurred_codes 32 0.5] 31]
        list [near [dict get $spectrum noise_power] 0.25 1e-9] [near [dict get $spectrum signal_power] 5000.0 1e-6] \
            [dict get $spectrum spur_bin]
    } -result {1 1 32}

    # largest spur

    test spur-lower-larger {the larger spur at the lower bin sets sfdr} -body {
        set spectrum [aursar::fft::spectrum [spurred_codes 5 0.5 20 0.3] 31]
        list [dict get $spectrum spur_bin] [near [dict get $spectrum sfdr_db] [expr {20.0 * log10(100.0 / 0.5)}] 1e-6] \
            [near [dict get $spectrum noise_power] [expr {(0.25 + 0.09) / 2.0}] 1e-9]
    } -result {5 1 1}

    test spur-higher-larger {the larger spur at the higher bin sets sfdr} -body {
        set spectrum [aursar::fft::spectrum [spurred_codes 5 0.3 20 0.5] 31]
        list [dict get $spectrum spur_bin] [near [dict get $spectrum sfdr_db] [expr {20.0 * log10(100.0 / 0.5)}] 1e-6]
    } -result {20 1}

    # spectrum and fit inputs

    test spectrum-few {7 codes fail} -body {
        failure aursar::fft::spectrum {1 2 3 4 5 6 7} 1
    } -result {7 codes, at least 8 are needed}

    test spectrum-not-power {48 codes fail} -body {
        variable ideal
        failure aursar::fft::spectrum [lrange $ideal 0 47] 5
    } -result {48 codes is not a power of 2}

    test spectrum-bin-zero {bin 0 fails} -body {
        variable ideal
        failure aursar::fft::spectrum $ideal 0
    } -result {the signal bin "0" lies outside 1 to 31}

    test spectrum-bin-nyquist {bin 32 of 64 fails} -body {
        variable ideal
        failure aursar::fft::spectrum $ideal 32
    } -result {the signal bin "32" lies outside 1 to 31}

    test spectrum-not-number {a code that is not a number fails} -body {
        variable ideal
        failure aursar::fft::spectrum [lreplace $ideal 9 9 x12] 31
    } -result {code 9: the code "x12" is not a number}

    test spectrum-constant {constant codes have no signal and fail} -body {
        failure aursar::fft::spectrum [lrepeat 64 128] 31
    } -result {no signal at bin 31 (power 0.0 of 0.0)}

    test spectrum-other-bin {an unquantized sine at bin 29 read at bin 31 has no signal and fails} -body {
        set pi [expr {acos(-1.0)}]
        set codes {}
        for {set n 0} {$n < 64} {incr n} {
            lappend codes [expr {128.0 + 100.0 * sin(2.0 * $pi * ((29 * $n) % 64) / 64.0)}]
        }
        string match "no signal at bin 31 *" [failure aursar::fft::spectrum $codes 31]
    } -result 1

    # Quantization leaves some power at every bin, so the ideal codes of a sine at
    # bin 29 give a figure, and one far below any limit.
    test spectrum-quantized-other-bin {ideal codes of a sine at bin 29 read at bin 31 give an SNDR below 0 dB} -body {
        expr {[dict get [aursar::fft::spectrum [aursar::fft::ideal_codes 64 29 -1.0 8] 31] sndr_db] < 0.0}
    } -result 1

    test fit-few {the fit fails on 7 codes} -body {
        failure aursar::fft::fit_sndr {1 2 3 4 5 6 7} 1
    } -result {7 codes, at least 8 are needed}

    test fit-constant {the fit fails on constant codes} -body {
        string match "no signal at bin 31 *" [failure aursar::fft::fit_sndr [lrepeat 64 128] 31]
    } -result 1

    test fit-not-number {the fit fails on a code that is not a number} -body {
        variable ideal
        failure aursar::fft::fit_sndr [lreplace $ideal 3 3 {}] 31
    } -result {code 3: the code "" is not a number}

    # segment logs

    test parse-clean {a clean log gives its samples, noise, energy, window and droop} -body {
        set log [aursar::fft::parse_log [segment_log 8 15 energy 11.25 window 160.0 droop 1.7]]
        list [llength [dict get $log samples]] [lindex [dict get $log samples] 0] [llength [dict get $log noise]] \
            [lindex [dict get $log noise] 0 0] [dict get $log energy_pj] [dict get $log window_ns] [dict get $log droop_mv]
    } -result {8 {8 47.0 1} 8 8 11.25 160.0 1.7}

    test parse-ngspice-lines {lines that do not begin with "fft: " are ignored} -body {
        set text [segment_log 0 7 extra {"  fft: sample 99 code garbled" "fft:droop_mv x" "xfft: unknown 1"}]
        llength [dict get [aursar::fft::parse_log $text] samples]
    } -result 8

    test parse-float-fields {whole numbers printed as floats are read as whole} -body {
        set text [edit [segment_log 0 7] "fft: sample 3 code 161 done 1" "fft: sample 3.000000e+00 code 1.610000e+02 done 1.0"]
        lindex [dict get [aursar::fft::parse_log $text] samples] 3
    } -result {3 161.0 1}

    test parse-decimal {a field with a leading zero is read as decimal, not octal} -body {
        set text [edit [segment_log 0 7] "fft: sample 3 code 161 done 1" "fft: sample 03 code 0161 done 1"]
        lindex [dict get [aursar::fft::parse_log $text] samples] 3
    } -result {3 161.0 1}

    test parse-word-count {a sample line with a missing word fails and names the line} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: sample 3 code 161 done 1" "fft: sample 3 code 161 done"]
    } -result {log line 17 "fft: sample 3 code 161 done": 5 words where 6 are expected (sample K code C done D)}

    test parse-not-number {a code that is not a number fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: sample 3 code 161 done 1" "fft: sample 3 code 16l done 1"]
    } -result {log line 17 "fft: sample 3 code 16l done 1": the code "16l" is not a number}

    test parse-wrong-word {a wrong keyword inside a line fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: energy_pj 10.5 window_ns 160.0" "fft: energy_pj 10.5 window 160.0"]
    } -result {log line 27 "fft: energy_pj 10.5 window 160.0": "window" stands where "window_ns" is expected}

    test parse-done-two {done 2 fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: sample 3 code 161 done 1" "fft: sample 3 code 161 done 2"]
    } -result {log line 17 "fft: sample 3 code 161 done 2": done 2 is neither 0 nor 1}

    test parse-infinite {an infinite droop fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: droop_mv 1.2" "fft: droop_mv 1e999"]
    } -result {log line 28 "fft: droop_mv 1e999": the droop 1e999 is not finite}

    test parse-unknown-key {an unknown fft key fails} -body {
        failure aursar::fft::parse_log [segment_log 0 7 extra {"fft: jitter_ps 0.1"}]
    } -result {log line 29 "fft: jitter_ps 0.1": unknown key "jitter_ps"}

    test parse-no-energy {a log with no energy line fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: energy_pj 10.5 window_ns 160.0" ""]
    } -result {the log holds no fft: energy_pj line}

    test parse-no-droop {a log with no droop line fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: droop_mv 1.2" ""]
    } -result {the log holds no fft: droop_mv line}

    test parse-no-sample {a log with no sample line fails} -body {
        set text [segment_log 0 7]
        failure aursar::fft::parse_log [join [lsearch -all -inline -not -glob [split $text \n] "fft: sample *"] \n]
    } -result {the log holds no fft: sample line}

    test parse-empty {an empty log fails} -body {
        failure aursar::fft::parse_log ""
    } -result {the log holds no fft: sample line}

    test parse-second-droop {a second droop line fails} -body {
        failure aursar::fft::parse_log [segment_log 0 7 extra {"fft: droop_mv 0.8"}]
    } -result {log line 29 "fft: droop_mv 0.8": a second droop line}

    test parse-zero-window {a window of 0 ns fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: energy_pj 10.5 window_ns 160.0" "fft: energy_pj 10.5 window_ns 0"]
    } -result {log line 27 "fft: energy_pj 10.5 window_ns 0": the window is not positive}

    test parse-negative-energy {an energy below 0 fails} -body {
        failure aursar::fft::parse_log [edit [segment_log 0 7] "fft: energy_pj 10.5 window_ns 160.0" "fft: energy_pj -10.5 window_ns 160.0"]
    } -result {log line 27 "fft: energy_pj -10.5 window_ns 160.0": the energy drawn from the supply is not positive}

    # joining segments

    test join-clean {eight clean segments give the ideal codes in order, the sums and the noise} -body {
        variable ideal
        variable seed
        set joined [aursar::fft::join [segment_logs] 64]
        set noise [aursar::fft::gaussian $seed 64]
        list [expr {[dict get $joined codes] eq $ideal}] [dict get $joined complete] [dict get $joined energy_pj] \
            [dict get $joined window_ns] [dict get $joined droop_mv] \
            [expr {[lmap record [dict get $joined noise] {lindex $record 0}] eq [lsearch -all [lrepeat 64 x] x]}] \
            [near [lindex [dict get $joined noise] 40 1] [expr {1e-3 * [lindex $noise 40]}] 1e-9]
    } -result {1 1 84.0 1280.0 1.2 1 1}

    test join-order {segments given in reverse order give the same codes} -body {
        variable ideal
        set joined [aursar::fft::join [lreverse [segment_logs]] 64]
        list [expr {[dict get $joined codes] eq $ideal}] [lmap record [lrange [dict get $joined noise] 0 2] {lindex $record 0}]
    } -result {1 {0 1 2}}

    test join-missing {a sample dropped from its log fails and is named} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [edit [segment_log 16 23] "fft: sample 17 code 241 done 1" ""]]
        failure aursar::fft::join $logs 64
    } -result {the logs hold 63 samples of 64, missing index 17}

    test join-few {seven segments of eight give fewer than 64 samples and fail} -body {
        failure aursar::fft::join [lrange [segment_logs] 0 6] 64
    } -result {the logs hold 56 samples of 64, missing index 56, 57, 58, 59, 60, 61, 62, 63}

    test join-repeat-across {the same index in two logs fails} -body {
        set logs [segment_logs]
        lset logs 1 [aursar::fft::parse_log [segment_log 7 15]]
        failure aursar::fft::join $logs 64
    } -result {segment 2: sample index 7 is repeated (first in segment 1)}

    test join-repeat-within {the same index twice in one log fails} -body {
        set logs [segment_logs]
        lset logs 3 [aursar::fft::parse_log [segment_log 24 31 extra {"fft: sample 30 code 116 done 1"}]]
        failure aursar::fft::join $logs 64
    } -result {segment 4: sample index 30 is repeated (first in segment 4)}

    test join-outside {an index of 64 fails} -body {
        set logs [segment_logs]
        lset logs 7 [aursar::fft::parse_log [segment_log 56 63 extra {"fft: sample 64 code 128 done 1"}]]
        failure aursar::fft::join $logs 64
    } -result {segment 8: sample index 64 lies outside 0 to 63}

    test join-negative {an index of -1 fails} -body {
        set logs [segment_logs]
        lset logs 0 [aursar::fft::parse_log [segment_log 0 7 extra {"fft: sample -1 code 128 done 1"}]]
        failure aursar::fft::join $logs 64
    } -result {segment 1: sample index -1 lies outside 0 to 63}

    test join-not-integer {a code of 16.5 fails} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [edit [segment_log 16 23] "fft: sample 17 code 241 done 1" "fft: sample 17 code 16.5 done 1"]]
        failure aursar::fft::join $logs 64
    } -result {segment 3, sample 17: the code 16.5 is not an integer}

    test join-code-last {a code of 255 is accepted} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [edit [segment_log 16 23] "fft: sample 17 code 241 done 1" "fft: sample 17 code 255 done 1"]]
        lindex [dict get [aursar::fft::join $logs 64] codes] 17
    } -result 255

    test join-code-256 {a code of 256 fails} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [edit [segment_log 16 23] "fft: sample 17 code 241 done 1" "fft: sample 17 code 256 done 1"]]
        failure aursar::fft::join $logs 64
    } -result {segment 3, sample 17: code 256 lies outside 0 to 255}

    test join-code-negative {a code of -1 fails} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [edit [segment_log 16 23] "fft: sample 17 code 241 done 1" "fft: sample 17 code -1 done 1"]]
        failure aursar::fft::join $logs 64
    } -result {segment 3, sample 17: code -1 lies outside 0 to 255}

    test join-incomplete {a conversion not done before its rising edge gives complete 0} -body {
        set logs [segment_logs]
        lset logs 5 [aursar::fft::parse_log [segment_log 40 47 done 44]]
        set joined [aursar::fft::join $logs 64]
        list [dict get $joined complete] [llength [dict get $joined codes]]
    } -result {0 64}

    test join-droop-later {the larger droop in a later segment is taken} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [segment_log 16 23 droop 1.5]]
        lset logs 6 [aursar::fft::parse_log [segment_log 48 55 droop 2.3]]
        dict get [aursar::fft::join $logs 64] droop_mv
    } -result 2.3

    test join-droop-earlier {the larger droop in an earlier segment is taken} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [segment_log 16 23 droop 2.3]]
        lset logs 6 [aursar::fft::parse_log [segment_log 48 55 droop 1.5]]
        dict get [aursar::fft::join $logs 64] droop_mv
    } -result 2.3

    test join-noise-missing {a sample with no noise record fails} -body {
        set logs [segment_logs]
        set text [segment_log 16 23]
        set line [lsearch -inline -glob [split $text \n] "fft: noise 20 *"]
        lset logs 2 [aursar::fft::parse_log [edit $text $line ""]]
        failure aursar::fft::join $logs 64
    } -result {no noise record for sample 20}

    test join-noise-repeated {a noise record given twice fails} -body {
        set logs [segment_logs]
        lset logs 2 [aursar::fft::parse_log [segment_log 16 23 extra {"fft: noise 20 1e-4 -1e-4"}]]
        failure aursar::fft::join $logs 64
    } -result {segment 3: the noise of sample 20 is repeated}

    test join-garbled-log {a segment that is not a parsed log fails} -body {
        set logs [segment_logs]
        lset logs 4 {samples {}}
        failure aursar::fft::join $logs 64
    } -result {segment 5: no noise}

    test join-no-logs {no segment at all fails} -body {
        failure aursar::fft::join {} 64
    } -result {no segment log to join}

    # repeatable noise

    test gaussian-repeatable {the same seed gives the same values} -body {
        variable seed
        expr {[aursar::fft::gaussian $seed 64] eq [aursar::fft::gaussian $seed 64]}
    } -result 1

    test gaussian-count {the value of an index does not depend on the count} -body {
        variable seed
        expr {[aursar::fft::gaussian $seed 9] eq [lrange [aursar::fft::gaussian $seed 64] 0 8]}
    } -result 1

    test gaussian-seed {another seed gives other values} -body {
        variable seed
        expr {[aursar::fft::gaussian $seed 8] ne [aursar::fft::gaussian [expr {$seed + 1}] 8]}
    } -result 1

    test gaussian-values {the first values of seed 20240611 are fixed} -body {
        variable seed
        lmap value [aursar::fft::gaussian $seed 3] {format %.12f $value}
    } -result {2.652035377801 1.449561708829 0.977081983941}

    test gaussian-moments {10000 draws have a mean within 0.03 of 0 and an rms within 0.03 of 1} -body {
        variable seed
        set values [aursar::fft::gaussian $seed 10000]
        set sum 0.0
        set squares 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
            set squares [expr {$squares + $value * $value}]
        }
        set mean [expr {$sum / 10000}]
        set rms [expr {sqrt($squares / 10000)}]
        puts [format "gaussian, seed %d, 10000 draws: mean %.4f, rms %.4f" $seed $mean $rms]
        list [expr {abs($mean) <= 0.03}] [expr {abs($rms - 1.0) <= 0.03}]
    } -result {1 1}

    test gaussian-bad-seed {a seed that is not a whole number fails} -body {
        failure aursar::fft::gaussian 1.5 8
    } -result {the seed "1.5" is not a whole number}

    # injected noise against its target

    # the fixed draws scaled to an rms of exactly factor times 1 mV
    proc scaled_noise {factor} {
        variable seed
        set values [aursar::fft::gaussian $seed 64]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + $value * $value}]
        }
        set scale [expr {$factor * 1e-3 / sqrt($squares / 64)}]
        return [lmap value $values {expr {$value * $scale}}]
    }

    test noise-high-inside {1.24 times the target passes} -body {
        near [aursar::fft::noise_check [scaled_noise 1.24] 1e-3] 1.24e-3 1e-12
    } -result 1

    test noise-high-past {1.26 times the target fails} -body {
        failure aursar::fft::noise_check [scaled_noise 1.26] 1e-3
    } -result {the injected noise is 0.00126 rms where 0.001 is the target (ratio 1.260)}

    test noise-low-inside {0.76 times the target passes} -body {
        near [aursar::fft::noise_check [scaled_noise 0.76] 1e-3] 0.76e-3 1e-12
    } -result 1

    test noise-low-past {0.74 times the target fails} -body {
        failure aursar::fft::noise_check [scaled_noise 0.74] 1e-3
    } -result {the injected noise is 0.00074 rms where 0.001 is the target (ratio 0.740)}

    test noise-empty {an empty list fails} -body {
        failure aursar::fft::noise_check {} 1e-3
    } -result {no noise value to check}

    test noise-not-number {a value that is not a number fails} -body {
        failure aursar::fft::noise_check [lreplace [scaled_noise 1.0] 5 5 1e-3V] 1e-3
    } -result {noise value 5: the value "1e-3V" is not a number}

    test noise-zero-target {a target of 0 fails} -body {
        failure aursar::fft::noise_check [scaled_noise 1.0] 0
    } -result {the target rms 0.0 is not positive}

    # the noise read in the decks against the values drawn for them
    variable drawn {{0 1.0e-4 -2.0e-4} {1 3.0e-4 5.0e-5}}

    test match-clean {values as drawn, in another order, pass} -body {
        aursar::fft::noise_match {{1 3.05e-4 5.0e-5} {0 1.0e-4 -2.0e-4}} $drawn
    } -result {}

    test match-past {a value 2 % and 1 uV past its drawn value fails} -body {
        failure aursar::fft::noise_match {{0 1.0e-4 -2.0e-4} {1 3.07e-4 5.0e-5}} $drawn
    } -result {sample 1: noise on p is 3.07e-4 V where 3.0e-4 V was drawn}

    test match-n-side {a wrong value on the n side fails} -body {
        failure aursar::fft::noise_match {{0 1.0e-4 2.0e-4} {1 3.0e-4 5.0e-5}} $drawn
    } -result {sample 0: noise on n is 2.0e-4 V where -2.0e-4 V was drawn}

    test match-missing {a missing record fails} -body {
        failure aursar::fft::noise_match {{0 1.0e-4 -2.0e-4}} $drawn
    } -result {1 noise records where 2 were drawn}

    test match-unknown {a record of a sample not drawn fails} -body {
        failure aursar::fft::noise_match {{0 1.0e-4 -2.0e-4} {2 3.0e-4 5.0e-5}} $drawn
    } -result {noise of sample 2, which was not drawn}

    test match-garbled {a value that is not a number fails} -body {
        failure aursar::fft::noise_match {{0 1.0e-4 -2.0e-4} {1 x 5.0e-5}} $drawn
    } -result {sample 1: noise on p is x V where 3.0e-4 V was drawn}

    # what signoff sim prints for the fft bench, read by the SNDR check
    variable printed "fft ss_hot: fs_msps=50, sndr_db=43.99, sfdr_db=52.1, enob=7.01, power_mw=0.52, droop_mv=1.4\nrow sndr, missed on the schematic\n"

    test figure-read {the figure of the corner is read} -body {
        aursar::fft::sim_figure $printed fft ss_hot sndr_db
    } -result 43.99

    test figure-other-corner {a corner that did not run fails} -body {
        failure aursar::fft::sim_figure $printed fft tt sndr_db
    } -result {0 lines of figures of fft at tt, where one was due}

    test figure-missing {a figure that was not printed fails} -body {
        failure aursar::fft::sim_figure "fft ss_hot: fs_msps=50, power_mw=0.52\n" fft ss_hot sndr_db
    } -result {fft at ss_hot printed sndr_db 0 times, where once was due}

    test figure-twice {a corner printed twice fails} -body {
        failure aursar::fft::sim_figure "$printed$printed" fft ss_hot sndr_db
    } -result {2 lines of figures of fft at ss_hot, where one was due}

    test figure-garbled {a figure that is not a number fails} -body {
        failure aursar::fft::sim_figure "fft ss_hot: sndr_db=4x.1, power_mw=0.52\n" fft ss_hot sndr_db
    } -result {fft at ss_hot printed sndr_db=4x.1, which is not a number}

    test verdict-below {SNDR just below 44 dB is below} -body {
        aursar::fft::sndr_verdict 43.99 44 ss_hot
    } -result {1 {SNDR 43.99 dB at ss_hot, below 44 dB}}

    test verdict-at {SNDR of exactly 44 dB holds} -body {
        aursar::fft::sndr_verdict 44.0 44 ss_hot
    } -result {0 {SNDR 44.00 dB at ss_hot, at or above 44 dB}}

    test verdict-above {SNDR just above 44 dB holds} -body {
        aursar::fft::sndr_verdict 44.01 44 ss_hot
    } -result {0 {SNDR 44.01 dB at ss_hot, at or above 44 dB}}

    cleanupTests
}
namespace delete ::fft_test
