package require tcltest

namespace eval ::spec_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases spec]
    variable sar8 [file join $root specs sar8.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::spec

    set channel [open $sar8]
    variable text [read $channel]
    close $channel

    # the text of sar8.tcl with the value of one key replaced
    proc with {key value {base {}}} {
        variable pinned
        if {$base eq ""} {
            set base $pinned
        }
        if {[regsub -line "^$key\[ \t\]+\\S+\$" $base "$key $value" result] != 1} {
            error "sar8.tcl has no single line for $key"
        }
        return $result
    }

    proc without {key} {
        variable pinned
        if {[regsub -line "^$key\[ \t\]+\\S+\n" $pinned {} result] != 1} {
            error "sar8.tcl has no single line for $key"
        }
        return $result
    }

    # the keys of the relations held at the values that the messages below quote
    variable pinned $text
    foreach {key value} {vdd_v 1.2 vcm_v 0.6 full_scale_vppd 1.6 fs_msps 50 fs_target_msps 100
            fft_points 64 fin_bin 31 top_plate_wiring_ff 30 top_plate_wiring_max_ff 80} {
        set pinned [with $key $value $pinned]
    }

    proc parse {text} {
        return [aursar::spec::parse $text variant]
    }

    # each key and value as the lines of the file give them
    test read-sar8 {sar8.tcl gives every key with its value} -body {
        set expected {}
        foreach line [split $text \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            lassign $line key value
            lappend expected $key $value
        }
        expr {[lsort -stride 2 [aursar::spec::read $sar8]] eq [lsort -stride 2 $expected]}
    } -result 1

    test read-keys {sar8.tcl holds every key that the reader knows} -body {
        expr {[lsort [dict keys [aursar::spec::read $sar8]]] eq [lsort [dict keys $aursar::spec::keys]]}
    } -result 1

    # form
    test unknown-key {a key the reader does not know fails} -body {
        parse "$pinned\nvref_v 1.0\n"
    } -returnCodes error -result {variant: unknown key vref_v}

    test missing-key {a key left out fails} -body {
        parse [without vcm_v]
    } -returnCodes error -result {variant: missing key vcm_v}

    test key-twice {a key given twice fails} -body {
        parse "$pinned\nbits 8\n"
    } -returnCodes error -result {variant: bits given twice}

    test odd-words {an odd number of words is not a dict} -body {
        parse "$pinned\norphan\n"
    } -returnCodes error -result {variant is not a dict of keys and values}

    test missing-file {a missing file is named} -body {
        aursar::spec::read [file join $cases no_such_spec.tcl]
    } -returnCodes error -result "specification [file join $cases no_such_spec.tcl] cannot be read"

    test unknown-kit {a kit that is not known fails} -body {
        parse [with kit nokit]
    } -returnCodes error -match glob -result {variant: kit: kit nokit is not known*}

    # values
    test not-number {a word where a number belongs fails} -body {
        parse [with vdd_v abc]
    } -returnCodes error -result {variant: vdd_v is not a number: 'abc'}

    test not-number-nan {nan is no number} -body {
        parse [with vdd_v nan]
    } -returnCodes error -result {variant: vdd_v is not a number: 'nan'}

    test not-integer {a fraction where an integer belongs fails} -body {
        parse [with bits 8.5]
    } -returnCodes error -result {variant: bits is not an integer: '8.5'}

    # a leading zero makes an octal number of an integer in Tcl 8.6, so that bits 010
    # would pass as 8 bits and boot_cap_ff 0200 as 128 fF; each must be refused or
    # read in decimal
    foreach {key value decimal} {bits 010 10 boot_cap_ff 0200 200} {
        test leading-zero-$key "$key $value is not read as octal" -body {
            if {[catch {parse [with $key $value]} spec]} {
                set outcome refused
            } elseif {[expr {[dict get $spec $key] + 0}] == $decimal} {
                set outcome decimal
            } else {
                set outcome "read as [expr {[dict get $spec $key] + 0}]"
            }
            set outcome
        } -match regexp -result {^(refused|decimal)$}
    }

    foreach {key value} {bits 3 bits 13 vdd_v 0.799999 vdd_v 1.500001 trim_bits 0 trim_bits 7
            fs_msps 0.999 input_dbfs 0.001} {
        test range-$key-$value "$key = $value lies outside its range" -body {
            parse [with $key $value]
        } -returnCodes error -match glob -result "variant: $key = $value is out of range *"
    }

    foreach {key value} {bits 4 bits 12 vdd_v 1.5 trim_bits 1 trim_bits 6 input_dbfs 0} {
        test inside-$key-$value "$key = $value lies inside its range" -body {
            dict get [parse [with $key $value]] $key
        } -result $value
    }

    test inside-vdd_v-0.8 {the least vdd_v passes with a common mode that fits it} -body {
        dict get [parse [with vdd_v 0.8 [with vcm_v 0.4]]] vdd_v
    } -result 0.8

    # relations, each just past
    test relation-vcm-vdd {vcm_v at vdd_v fails} -body {
        parse [with vcm_v 1.2]
    } -returnCodes error -result {variant: vcm_v = 1.2 must lie below vdd_v = 1.2}

    test relation-full-scale {full_scale_vppd just above 2 x vdd_v fails} -body {
        parse [with full_scale_vppd 2.400001]
    } -returnCodes error -result {variant: full_scale_vppd = 2.400001 exceeds 2 x vdd_v}

    test relation-target-rate {fs_target_msps just below fs_msps fails} -body {
        parse [with fs_target_msps 49.999]
    } -returnCodes error -result {variant: fs_target_msps = 49.999 lies below fs_msps = 50}

    test relation-fft-points {fft_points one past a power of two fails} -body {
        parse [with fft_points 65]
    } -returnCodes error -result {variant: fft_points = 65 is not a power of two}

    test relation-fin-bin {fin_bin at fft_points / 2 fails} -body {
        parse [with fin_bin 32]
    } -returnCodes error -result {variant: fin_bin = 32 must lie below fft_points / 2}

    test relation-wiring {top_plate_wiring_max_ff just below top_plate_wiring_ff fails} -body {
        parse [with top_plate_wiring_max_ff 29.999]
    } -returnCodes error -result {variant: top_plate_wiring_max_ff = 29.999 lies below top_plate_wiring_ff}

    test relation-swing-low {vcm_v just below the swing fails} -body {
        parse [with vcm_v 0.399999]
    } -returnCodes error -match glob -result {variant: vcm_v = 0.399999 leaves no room for a swing of 0.4 V*}

    test relation-swing-high {vcm_v just above vdd_v less the swing fails} -body {
        parse [with vcm_v 0.800001]
    } -returnCodes error -match glob -result {variant: vcm_v = 0.800001 leaves no room for a swing of 0.4 V*}

    test relation-swing-low-edge {vcm_v at the swing passes} -body {
        dict get [parse [with vcm_v 0.4]] vcm_v
    } -result 0.4

    # 0.8 + 1.6 / 4 is 1.2000000000000002 in doubles, so the edge that the relation
    # means to allow is refused unless it is checked with a tolerance
    test relation-swing-high-edge {vcm_v at vdd_v less the swing passes} -body {
        dict get [parse [with vcm_v 0.8]] vcm_v
    } -result 0.8

    cleanupTests
}
namespace delete ::spec_test
