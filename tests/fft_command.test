package require tcltest

# the fft command's own options, which it checks before any simulation
namespace eval ::fft_command_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the command's first line of error output, with the environment emptied of
    # signoff's variables so that no run can start
    proc first_error {args} {
        variable root
        set saved [array get ::env]
        foreach name [array names ::env SIGNOFF*] {
            unset ::env($name)
        }
        catch {exec [info nameofexecutable] [file join $root benches fft.tcl] {*}$args 2>@1} output
        array set ::env $saved
        return [lindex [split $output \n] 0]
    }

    test reltol-missing {-reltol without a value fails with the usage line} {
        string match "usage: *" [first_error -reltol]
    } 1

    test rate-missing {-rate without a value fails with the usage line, rather than running at the specification's rate} {
        string match "usage: *" [first_error -rate]
    } 1

    test samples-missing {-samples without a value fails with the usage line, rather than running every sample} {
        string match "usage: *" [first_error -stop-at-miss -samples]
    } 1

    test reltol-garbled {a garbled -reltol fails naming the value} {
        first_error -reltol 1e-4x
    } "fft: -reltol takes a relative tolerance above 0 and below 0.01, not '1e-4x'"

    test reltol-at-limit {-reltol at 0.01 fails} {
        first_error -reltol 0.01
    } "fft: -reltol takes a relative tolerance above 0 and below 0.01, not '0.01'"

    test reltol-zero {-reltol at 0 fails} {
        first_error -reltol 0
    } "fft: -reltol takes a relative tolerance above 0 and below 0.01, not '0'"

    test reltol-inside {-reltol just inside the limit passes the check and stops later, for want of signoff's environment} {
        set line [first_error -reltol 0.0099]
        list [string match "*-reltol*" $line] [string match "*is not set*" $line]
    } {0 1}

    cleanupTests
}
namespace delete ::fft_command_test
