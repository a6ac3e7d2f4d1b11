package require tcltest

namespace eval ::comparator_prediction_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::sizes

    # the noise bench on the schematic at tt, through signoff's own simulation
    proc bench_noise_uv {} {
        variable root
        set code [catch {
            exec signoff sim [file join $root signoff sar8.toml] comparator_noise --schematic --corner tt 2>@1
        } output]
        if {![regexp {noise_uv=([0-9.eE+-]+)} $output -> value]} {
            error "the noise bench printed no noise_uv (exit $code): [string range $output end-2000 end]"
        }
        return $value
    }

    # within 25 %, so that a factor of 2 in either the bench or the tool fails
    test noise-against-tool {the bench noise at tt lies within 25 % of the tool's prediction} -body {
        set predicted [dict get [aursar::sizes::read [file join $root build size sar8.tcl]] comparator_noise_uv]
        set bench [bench_noise_uv]
        set ratio [expr {$predicted / $bench}]
        puts [format "comparator noise: tool %.0f uV, bench %.0f uV, ratio %.3f" $predicted $bench $ratio]
        if {abs($ratio - 1.0) > 0.25} {
            error [format "comparator noise: tool %.0f uV, bench %.0f uV, ratio %.2f, outside 25 %%" $predicted $bench $ratio]
        }
        format ok
    } -result ok

    cleanupTests
}
namespace delete ::comparator_prediction_test
