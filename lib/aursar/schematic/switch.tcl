namespace eval aursar::schematic {
    variable switch_ports {
        vin in clk in vout inout vdd inout vss inout
    }
}

# the bootstrapped switch: a CMOS switch on the plain clock, and the boosted main
# device released after the delay stages
proc aursar::schematic::switch_devices {sizes} {
    set need {switch_w_um switch_ng switch_l_um cmos_nmos_w_um cmos_pmos_w_um boot_charge_w_um
        boot_pass_w_um boot_pullup_w_um boot_follow_w_um boot_start_w_um boot_input_w_um
        boot_bottom_w_um boot_discharge_w_um boot_cascode_w_um boot_hold_w_um clock_nmos_w_um
        clock_pmos_w_um release_nmos_w_um release_pmos_w_um delay_nmos_w_um delay_pmos_w_um delay_l_um delay_stages l_um}
    aursar::sizes::need $sizes {*}$need
    dict with sizes {}
    set l $l_um
    set stages $delay_stages
    if {![string is entier -strict $stages] || $stages < 1 || $stages % 2 == 0} {
        error "delay_stages must be an odd count, not '$stages'"
    }

    # clock, delay stages and the release of the boosted gate
    set devices [list \
        MCKP pmos clkb clk vdd vdd $clock_pmos_w_um $l 1 \
        MCKN nmos clkb clk vss vss $clock_nmos_w_um $l 1 \
        MCDP pmos clkd clkb vdd vdd $clock_pmos_w_um $l 1 \
        MCDN nmos clkd clkb vss vss $clock_nmos_w_um $l 1]
    set previous clkb
    for {set i 1} {$i <= $stages} {incr i} {
        lappend devices MDP$i pmos delay$i $previous vdd vdd $delay_pmos_w_um $delay_l_um 1
        lappend devices MDN$i nmos delay$i $previous vss vss $delay_nmos_w_um $delay_l_um 1
        set previous delay$i
    }
    # clkd, which falls first at the sampling edge, drives the lower nmos of the nand,
    # so its edge does not kick the release node below vss
    set nand_nmos [expr {2 * $release_nmos_w_um}]
    lappend devices \
        MNAP1 pmos boostb clkd vdd vdd $release_pmos_w_um $l 1 \
        MNAP2 pmos boostb $previous vdd vdd $release_pmos_w_um $l 1 \
        MNAN1 nmos boostb $previous nand vss $nand_nmos $l 1 \
        MNAN2 nmos nand clkd vss vss $nand_nmos $l 1 \
        MBP pmos boost boostb vdd vdd $release_pmos_w_um $l 1 \
        MBN nmos boost boostb vss vss $release_nmos_w_um $l 1

    # main device and the CMOS switch in parallel. The CMOS switch closes with clk and
    # opens once the boosted gate is released, so at the sampling edge only the
    # boosted device is on: a plain switch left on until then tracks with an
    # input-dependent resistance and made a third harmonic of -44.6 dBc at tt.
    lappend devices \
        MCGN1 nmos cmosn clkb vss vss $clock_nmos_w_um $l 1 \
        MCGN2 nmos cmosn boost vss vss $clock_nmos_w_um $l 1 \
        MCGP1 pmos cmosm clkb vdd vdd [expr {2 * $clock_pmos_w_um}] $l 1 \
        MCGP2 pmos cmosn boost cmosm vdd [expr {2 * $clock_pmos_w_um}] $l 1 \
        MCIP pmos cmosp cmosn vdd vdd $clock_pmos_w_um $l 1 \
        MCIN nmos cmosp cmosn vss vss $clock_nmos_w_um $l 1 \
        MSW nmos vout gate vin vss $switch_w_um $switch_l_um $switch_ng \
        MCN nmos vout cmosn vin vss $cmos_nmos_w_um $l 1 \
        MCP pmos vout cmosp vin vdd $cmos_pmos_w_um $l 1

    # bootstrap loop; the pmos devices on ctop sit in a well tied to ctop, which
    # never falls below vdd
    lappend devices \
        MCHG pmos vdd gate ctop ctop $boot_charge_w_um $l 1 \
        MPASS pmos gate pgate ctop ctop $boot_pass_w_um $l 1 \
        MPULL pmos pgate gate ctop ctop $boot_pullup_w_um $l 1 \
        MFOL nmos pgate gate cbot vss $boot_follow_w_um $l 1 \
        MSTA nmos pgate boost cbot vss $boot_start_w_um $l 1 \
        MIN nmos cbot gate vin vss $boot_input_w_um $l 1 \
        MBOT nmos cbot boostb vss vss $boot_bottom_w_um $l 1

    # gate discharge; the cascode's source is held at vdd while tracking so that
    # no device sees more than vdd across it
    lappend devices \
        MCAS nmos gate vdd cascode vss $boot_cascode_w_um $l 1 \
        MDIS nmos cascode boostb vss vss $boot_discharge_w_um $l 1 \
        MHLD pmos cascode boostb vdd vdd $boot_hold_w_um $l 1
    return $devices
}

proc aursar::schematic::switch_sch {sizes} {
    variable switch_ports
    aursar::sizes::need $sizes boot_cap_side_um
    set text [header "the sampling switch sizes"]
    append text [device_rows [switch_devices $sizes] 0 0]
    append text [mim CBOOT ctop cbot [dict get $sizes boot_cap_side_um] -150 0]
    append text [port_pins $switch_ports 0]
    return $text
}

proc aursar::schematic::write_switch {sizes folder} {
    variable switch_ports
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_switch.sch] [switch_sch $sizes]
    write_file [file join $folder sar8_switch.sym] [block_sym $switch_ports]
}
