package require tcltest

namespace eval ::fft_split_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the codes line of one bench's command log at tt
    proc codes {bench} {
        variable root
        set path [file join $root build signoff fft_$bench spec fft_$bench tt command.log]
        set text [read [set channel [open $path]]][close $channel]
        if {![regexp -line {^codes: (.*)$} $text -> codes]} {
            error "$path has no codes line"
        }
        return $codes
    }

    # A decision within a few microvolts of its threshold can go either way with small
    # changes of the run: two fft runs at tt, one with reltol=1e-4 and one at the
    # default tolerance, on decks that differed in the decoupling (215 and 225 pF)
    # and 10 fF on the package pin, read 12 of 64 codes 1 LSB apart. A segment joined
    # at the wrong sample, phase or noise value moves codes by tens of LSB, so each
    # code must lie within 1 LSB of the one deck's, and the differences are printed.
    test split-equals-whole {two segments of eight samples give the codes of one deck of sixteen, each within 1 LSB} -setup {
        file mkdir [file join $root build signoff]
        # both runs at once, each ngspice run with one thread; the shell waits for both
        set runs {}
        foreach bench {split whole} {
            file delete -force [file join $root build signoff fft_$bench]
            append runs "signoff sim signoff/sar8.toml fft_$bench --schematic --corner tt --out build/signoff/fft_$bench > build/signoff/fft_$bench.txt 2>&1 & "
        }
        catch {exec sh -c "cd '$root' && $runs wait"}
    } -body {
        set split [codes split]
        set whole [codes whole]
        puts "split: $split"
        puts "whole: $whole"
        set apart 0
        set worst 0
        foreach a $split b $whole {
            if {$a != $b} {
                incr apart
            }
            set worst [expr {max($worst, abs($a - $b))}]
        }
        puts "codes apart: $apart of 16, by at most $worst LSB"
        list [llength $split] [llength $whole] [expr {$worst <= 1}]
    } -result {16 16 1}

    cleanupTests
}
namespace delete ::fft_split_test
