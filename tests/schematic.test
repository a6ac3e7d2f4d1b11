package require tcltest

namespace eval ::schematic_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::sizes
    package require aursar::schematic

    variable sizes [aursar::sizes::read [file join $root build size sar8.tcl]]

    proc read_file {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # cap_cmim instances of a netlist by the net on their bottom plate
    proc bottoms {text} {
        set counts [dict create]
        foreach line [split $text \n] {
            if {[regexp {^[XC]\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s} $line -> top bottom]} {
                dict incr counts "$top $bottom"
            }
        }
        return $counts
    }

    proc units_of {text top bottom} {
        set counts [bottoms $text]
        return [expr {[dict exists $counts "$top $bottom"] ? [dict get $counts "$top $bottom"] : 0}]
    }

    # both arrays of the netlist that xschem wrote, half by half
    test dac-netlist-units {the array netlist holds each bit half with its units on each side} -body {
        set text [read_file [file join $root build netlist sar8_dac.spice]]
        set found {}
        foreach side {p n} {
            foreach k {6 5 4 3 2 1} {
                lappend found [units_of $text top$side b${side}h$k] [units_of $text top$side b${side}l$k]
            }
            lappend found [units_of $text top$side b${side}0]
        }
        set found
    } -result {32 32 16 16 8 8 4 4 2 2 1 1 1 32 32 16 16 8 8 4 4 2 2 1 1 1}

    test dac-netlist-total {every side holds 128 units, Catt and three trim capacitors} -body {
        set text [read_file [file join $root build netlist sar8_dac.spice]]
        set result {}
        foreach side {p n} {
            set units 0
            set others 0
            foreach line [split $text \n] {
                if {![regexp "^X(\\S+)\\s+top$side\\s+(\\S+)\\s+cap_cmim\\s+w=(\\S+)" $line -> name bottom w]} continue
                if {$w eq "[dict get $sizes unit_side_um]u" || $w eq "[format %g [dict get $sizes unit_side_um]]u"} {
                    incr units
                } else {
                    incr others
                }
            }
            lappend result $units $others
        }
        set result
    } -result {128 4 128 4}

    test dac-netlist-cdl {the CDL of the array names the MIM units as C lines} -body {
        set text [read_file [file join $root build netlist sar8_dac.cdl]]
        list [units_of $text topp bph6] [units_of $text topn bnl6]
    } -result {32 32}

    test dac-msb-short {bit 6 one unit short leaves 31 units in its l half} -body {
        set text [aursar::schematic::dac_sch [dict replace $sizes bit_6_units 63]]
        set counts {}
        foreach prefix {CPH6 CPL6 CNH6 CNL6} {
            lappend counts [regexp -all "name=${prefix}_\[0-9\]+\n" $text]
        }
        set counts
    } -result {32 31 32 31}

    test dac-no-units {a bit of no units fails, naming the key} -body {
        aursar::schematic::dac_sch [dict replace $sizes bit_3_units 0]
    } -returnCodes error -match glob -result {*bit_3_units is not a count of units*}

    test dac-missing-driver {a missing driver size fails, naming the key} -body {
        aursar::schematic::dac_sch [dict remove $sizes driver_4_pmos_w_um]
    } -returnCodes error -match glob -result {*lack the key driver_4_pmos_w_um*}

    test dac-ports {the array has the top plates, 26 driver inputs, the trim bits and the supplies} -body {
        set ports [aursar::schematic::dac_ports $sizes]
        list [llength $ports] [lrange $ports 0 3] [lrange $ports end-9 end]
    } -result {66 {topp inout topn inout} {trim0 in trim1 in trim2 in vdd inout vss inout}}

    test switch-even-stages {an even count of delay stages would release the boosted gate on the wrong edge} -body {
        aursar::schematic::switch_devices [dict replace $sizes delay_stages 4]
    } -returnCodes error -match glob -result {*delay_stages must be an odd count*}

    test switch-netlist {the switch netlist holds the main device at the tool's width and the boot capacitor} -body {
        set text [read_file [file join $root build netlist sar8_switch.spice]]
        set main [regexp -inline -line {^XMSW vout gate vin vss sg13_lv_nmos w=(\S+) } $text]
        set boot [regexp -inline -line {^XCBOOT ctop cbot cap_cmim w=(\S+) } $text]
        list [lindex $main 1] [lindex $boot 1]
    } -result [list [format %gu [dict get $sizes switch_w_um]] [format %gu [dict get $sizes boot_cap_side_um]]]

    test switch-wells {every pmos of the bootstrap loop sits in a well tied to ctop} -body {
        set text [read_file [file join $root build netlist sar8_switch.spice]]
        set wells {}
        foreach name {XMCHG XMPASS XMPULL} {
            regexp -line "^$name (\\S+) (\\S+) (\\S+) (\\S+) sg13_lv_pmos" $text -> drain gate source bulk
            lappend wells $source $bulk
        }
        set wells
    } -result {ctop ctop ctop ctop ctop ctop}

    # devices of the logic netlist by name: drain gate source bulk model
    proc logic_devices {} {
        variable root
        set devices [dict create]
        foreach line [split [read_file [file join $root build netlist sar8_logic.spice]] \n] {
            if {[regexp {^X(M\S+) (\S+) (\S+) (\S+) (\S+) (\S+) } $line -> name drain gate source bulk model]} {
                dict set devices $name [list $drain $gate $source $bulk $model]
            }
        }
        return $devices
    }

    test logic-devices-kit {the logic holds only the kit's low-voltage devices, nmos in vss and pmos in vdd} -body {
        set kinds [dict create]
        dict for {name device} [logic_devices] {
            lassign $device drain gate source bulk model
            dict incr kinds "$model $bulk"
        }
        lsort [dict keys $kinds]
    } -result {{sg13_lv_nmos vss} {sg13_lv_pmos vdd}}

    test logic-parts {eight flip-flops, sixteen decision latches, seven pointers and the two halves of the mutex} -body {
        set devices [logic_devices]
        list [llength [dict keys $devices MNreg*ma]] [llength [dict keys $devices MPq\[pn\]\[0-7\]r_1]] \
            [llength [dict keys $devices MParm*r_1]] [llength [dict keys $devices MNgrant?]]
    } -result {8 16 7 2}

    # each grant is an inverter of its own mutex node supplied from the other one, so
    # it rises only once the two nodes differ by a threshold
    test logic-mutex-filter {the grant devices of both sides} -body {
        set devices [logic_devices]
        list [lrange [dict get $devices MPgrantp] 0 2] [lrange [dict get $devices MPgrantn] 0 2] \
            [lrange [dict get $devices MNgrantp] 0 2]
    } -result {{grantp mxp mxn} {grantn mxn mxp} {grantp mxp vss}}

    # a decided 0 must move both arrays: the outn latch of decision 7 drives the n
    # array's h half of bit 6 through an odd buffer and the p array's l half through
    # an even one, both from its first node
    test logic-latch-pairs {each latch of decision 7 reaches one half of each array} -body {
        set devices [logic_devices]
        set result {}
        foreach {first last} {MPbph6_1 MPbph6_1 MPbnl6_1 MPbnl6_2 MPbnh6_1 MPbnh6_1 MPbpl6_1 MPbpl6_2} {
            lappend result [lindex [dict get $devices $first] 1] [lindex [dict get $devices $last] 0]
        }
        set result
    } -result {qpb7 ph6 qpb7 nl6 qnb7 nh6 qnb7 pl6}

    test logic-open-decision {the register takes the outp latch, or the decided flag above with its own outn latch clear} -body {
        set devices [logic_devices]
        set gates {}
        foreach name [lsort [dict keys $devices MNdin4_*]] {
            lappend gates [lindex [dict get $devices $name] 1]
        }
        list [lsort $gates] [lrange [dict get $devices MNreg4ma] 0 2]
    } -result {{dec5 qnb4 qp4} {reg4_m1 ckn dinb4}}

    # the timeout enters the mutex beside outp, and outn has a device of its gate
    # tied to vss in the same place
    test logic-timeout {the forced decision goes through the mutex as a 1} -body {
        set devices [logic_devices]
        set p {}
        set n {}
        foreach name [lsort [dict keys $devices MNmxp_*]] {
            lappend p [lindex [dict get $devices $name] 1]
        }
        foreach name [lsort [dict keys $devices MNmxn_*]] {
            lappend n [lindex [dict get $devices $name] 1]
        }
        list [lsort $p] [lsort $n]
    } -result {{late mxn outp} {mxp outn vss}}

    # a grant ends the evaluation in the driver of clkc itself, through a stack whose
    # foot is clkc two stages late; clkc rises through clkcn while clkcd is still low,
    # and a keeper on clkcb holds it high until the grant
    test logic-clkc-driver {the grant stack, the pmos pair and the keeper of the clkc driver} -body {
        set devices [logic_devices]
        set result {}
        foreach name {MNclkc_p MNclkc_n MNclkc_d MNclkc_a MPclkc_a MPclkc_b MPclkc_k} {
            lappend result [lrange [dict get $devices $name] 0 2]
        }
        list $result [llength [dict keys $devices *end*]]
    } -result {{{clkc grantp clkc_g} {clkc grantn clkc_g} {clkc_g clkcd vss} {clkc clkcn vss} {clkc_m clkcn vdd} {clkc clkcd clkc_m} {clkc clkcb vdd}} 0}

    # the grants reach the latch pairs themselves, and the next pointer waits for both
    # to fall; a grant's own pmos in a pair only holds the latch node high
    test logic-pair-grants {the latch pairs of decision 3 take the grants, and gidle is the nor of both} -body {
        set devices [logic_devices]
        set gidle {}
        foreach name [lsort [dict keys $devices MNgidle_*]] {
            lappend gidle [lindex [dict get $devices $name] 1]
        }
        list [lrange [dict get $devices MNqp3s_g] 0 2] [lrange [dict get $devices MNqn3s_g] 0 2] \
            [lrange [dict get $devices MPqp3s_g] 0 1] [lsort $gidle]
    } -result {{qpb3 grantp qp3s_n1} {qnb3 grantn qn3s_n1} {qpb3 grantp} {grantn grantp}}

    # clkc itself clears the timeout chain when it falls, so a forced decision holds
    # the next rise of clkc only until the chain has cleared
    test logic-timeout-clear {every nand of the timeout chain reads clkc} -body {
        set devices [logic_devices]
        set gates {}
        foreach name [lsort [dict keys $devices MNtimeout*a_2]] {
            lappend gates [lindex [dict get $devices $name] 1]
        }
        list [llength $gates] [lsort -unique $gates] [expr {[llength $gates] == [dict get $sizes timeout_pairs]}]
    } -result {5 clkc 1}

    test logic-device-count {the sizes file gives the device count of the logic netlist} -body {
        expr {[dict size [logic_devices]] == [dict get $sizes logic_devices] && [dict get $sizes logic_devices] < 890}
    } -result 1

    test logic-ports {the logic has the comparator, clock and driver ports, the code and done} -body {
        set ports [aursar::schematic::logic_ports $sizes]
        list [llength $ports] [lrange $ports 0 9] [lrange $ports end-7 end]
    } -result {84 {clk in outp in outn in clkc out clks out} {d0 out done out vdd inout vss inout}}

    test logic-missing-size {a missing settling delay fails, naming the key} -body {
        aursar::schematic::logic_devices [dict remove $sizes settle_3_stages]
    } -returnCodes error -match glob -result {*lack the key settle_3_stages*}

    test logic-odd-wait {a settling wait of an odd count of stages is refused} -body {
        aursar::schematic::logic_devices [dict replace $sizes settle_6_stages 3]
    } -returnCodes error -match glob -result {*settle_6_stages is 3*even count*}

    test logic-duplicate {a device drawn twice is refused} -body {
        aursar::schematic::unique {MA nmos d g s b 1 0.13 1 MA pmos d g s b 1 0.13 1}
    } -returnCodes error -result {device MA is drawn twice}

    cleanupTests
}
