package require tcltest

namespace eval ::sizes_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sizes]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::sizes
    package require aursar::schematic

    test read-good {a well-formed file gives its values} -body {
        aursar::sizes::read [file join $cases good.tcl]
    } -result {l_um 0.13 input_w_um 8.0}

    test read-not-number {a value that is not a number names its key} -body {
        aursar::sizes::read [file join $cases not_number.tcl]
    } -returnCodes error -match glob -result {*input_w_um is not a number*}

    test read-twice {a key given twice fails} -body {
        aursar::sizes::read [file join $cases twice.tcl]
    } -returnCodes error -match glob -result {*l_um given twice*}

    test read-three-words {a line with three words fails} -body {
        aursar::sizes::read [file join $cases three_words.tcl]
    } -returnCodes error -match glob -result {*expected 'key value'*}

    test read-missing {a missing file fails} -body {
        aursar::sizes::read [file join $cases no_such_file.tcl]
    } -returnCodes error -match glob -result {*cannot be read*}

    test schematic-missing-key {the comparator schematic needs every device size} -body {
        aursar::schematic::comparator_sch [aursar::sizes::read [file join $cases good.tcl]]
    } -returnCodes error -match glob -result {*lack the key tail_w_um*}

    test schematic-written {the schematic on disk is the one the sizes give; .ci/run compares it with the committed one} -body {
        set sizes [aursar::sizes::read [file join $root build size sar8.tcl]]
        set channel [open [file join $root xschem sar8_comparator sar8_comparator.sch]]
        set committed [read $channel]
        close $channel
        set ::aursar::schematic::label 0
        expr {$committed eq [aursar::schematic::comparator_sch $sizes]}
    } -result 1

    cleanupTests
}
namespace delete ::sizes_test
