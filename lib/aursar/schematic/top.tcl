namespace eval aursar::schematic {}

proc aursar::schematic::top_ports {sizes} {
    set ports {vinp in vinn in clk in}
    set trims {}
    foreach {port direction} [dac_ports $sizes] {
        if {[string match trim* $port]} {
            lappend trims $port
        }
    }
    foreach port [lreverse $trims] {
        lappend ports $port in
    }
    for {set i [llength [dict keys $sizes bit_*_units]]} {$i >= 0} {incr i -1} {
        lappend ports d$i out
    }
    lappend ports done out vdd inout vss inout
    return $ports
}

# pin places of a symbol from its text: the centre of each pin box
proc aursar::schematic::symbol_pins {text} {
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}$} $line -> x1 y1 x2 y2 port]} {
            dict set pins $port [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    return $pins
}

# one instance of a block symbol with a net label on each pin
proc aursar::schematic::instance {symbol name symbol_text nets x y} {
    set text "C {$symbol} $x $y 0 0 {name=$name}\n"
    set pins [symbol_pins $symbol_text]
    dict for {port place} $pins {
        if {![dict exists $nets $port]} {
            error "instance $name leaves its pin $port unconnected"
        }
        lassign $place px py
        set flip [expr {$px > 0 ? 1 : 0}]
        append text "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=l_${name}_[incr ::aursar::schematic::label] lab=[dict get $nets $port]}\n"
    }
    foreach port [dict keys $nets] {
        if {![dict exists $pins $port]} {
            error "instance $name has no pin $port"
        }
    }
    return $text
}

# the clock input buffer and the decoupling, as device rows
proc aursar::schematic::top_devices {sizes} {
    variable logic_units
    variable logic_l
    aursar::sizes::need $sizes gate_nmos_w_um gate_pmos_w_um l_um
    set logic_units [dict create nmos [dict get $sizes gate_nmos_w_um] pmos [dict get $sizes gate_pmos_w_um]]
    set logic_l [dict get $sizes l_um]
    return [taper $sizes clock_buffer clkbuf clk clkin]
}

proc aursar::schematic::decap {sizes x y} {
    aursar::sizes::need $sizes decap_w_um decap_l_um decap_ng decap_m
    dict with sizes {}
    return [device MDECAP nmos {vss vdd vss vss} [list $decap_w_um $decap_l_um $decap_ng] $x $y $decap_m]
}

# the converter: both sampling switches on the switch clock, the array with its
# trim, the comparator on the top plates, the logic behind a clock input buffer,
# and the decoupling between vdd and vss
proc aursar::schematic::top_sch {sizes} {
    set text [header "the converter sizes"]
    set array [dac_ports $sizes]
    set logic [logic_ports $sizes]

    set nets [dict create vin vinp clk clks vout topp vdd vdd vss vss]
    append text [instance sar8_switch/sar8_switch.sym xswp [block_sym {vin in clk in vout inout vdd inout vss inout}] $nets 0 0]
    dict set nets vin vinn
    dict set nets vout topn
    append text [instance sar8_switch/sar8_switch.sym xswn [block_sym {vin in clk in vout inout vdd inout vss inout}] $nets 0 300]

    set nets [dict create]
    foreach {port direction} $array {
        dict set nets $port $port
    }
    append text [instance sar8_dac/sar8_dac.sym xdac [block_sym $array] $nets 500 0]

    set nets [dict create inp topp inn topn clk clkc outp outp outn outn vdd vdd vss vss]
    append text [instance sar8_comparator/sar8_comparator.sym xcmp [comparator_sym] $nets 1000 0]

    set nets [dict create]
    foreach {port direction} $logic {
        dict set nets $port $port
    }
    dict set nets clk clkin
    append text [instance sar8_logic/sar8_logic.sym xlogic [block_sym $logic] $nets 1500 0]

    append text [device_rows [top_devices $sizes] 0 1000]
    append text [decap $sizes 1000 1000]
    append text [port_pins [top_ports $sizes] 0]
    return $text
}

proc aursar::schematic::write_top {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8.sch] [top_sch $sizes]
    write_file [file join $folder sar8.sym] [block_sym [top_ports $sizes]]
    write_file [file join $folder sar8_wiring.spice] [top_wiring $sizes]
}

# the logic's wiring estimate inside the converter, for an instance named xadc
proc aursar::schematic::top_wiring {sizes} {
    set lines [split [string trimright [logic_wiring $sizes] \n] \n]
    set out "* written by aursar schematics (lib/aursar/schematic/top.tcl): the wiring estimate logic_wiring on every net between gates of sar8_logic inside sar8, for an instance named xadc\n"
    foreach line [lrange $lines 1 end] {
        if {![regsub {^(Cwire[0-9]+) xlogic\.} $line {\1 xadc.xlogic.} line]} {
            error "unexpected line in the logic's wiring estimate: $line"
        }
        append out $line\n
    }
    return $out
}

# devices of the converter other than its capacitors and the decoupling
proc aursar::schematic::device_count {sizes} {
    variable comparator_devices
    set count [expr {[llength [logic_devices $sizes]] / 9 + 2 * [llength [switch_devices $sizes]] / 9 + [llength $comparator_devices] / 7}]
    foreach side {p n} {
        incr count [expr {2 * [llength [dac_halves $sizes]] / 3}]
        for {set k 0} {[dict exists $sizes trim_${k}_side_um]} {incr k} {
            incr count
        }
    }
    return $count
}
