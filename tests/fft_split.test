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

    test split-equals-whole {two segments of eight samples give the codes of one deck of sixteen} -setup {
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
        expr {[llength $split] == 16 && $split eq $whole}
    } -result 1

    cleanupTests
}
namespace delete ::fft_split_test
