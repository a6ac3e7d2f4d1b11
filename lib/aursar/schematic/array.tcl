# array side: net names of each bit half and its driver input
proc aursar::schematic::dac_halves {sizes} {
    set halves {}
    foreach key [lsort -decreasing -dictionary [dict keys $sizes bit_*_units]] {
        regexp {^bit_([0-9]+)_units$} $key -> k
        set units [dict get $sizes $key]
        if {![string is entier -strict $units] || $units < 1} {
            error "$key is not a count of units: '$units'"
        }
        if {$k == 0} {
            lappend halves $k h $units
        } else {
            lappend halves $k h [expr {($units + 1) / 2}] $k l [expr {$units / 2}]
        }
    }
    if {[llength $halves] == 0} {
        error "the sizes hold no bit_K_units"
    }
    return $halves
}

proc aursar::schematic::dac_ports {sizes} {
    set ports {topp inout topn inout}
    foreach side {p n} {
        foreach {k half units} [dac_halves $sizes] {
            lappend ports [expr {$k == 0 ? "$side$k" : "$side$half$k"}] in
        }
    }
    for {set k 0} {[dict exists $sizes trim_${k}_side_um]} {incr k} {
        lappend ports trim$k in
    }
    lappend ports vdd inout vss inout
    return $ports
}

proc aursar::schematic::dac_sch {sizes} {
    aursar::sizes::need $sizes unit_side_um termination_units catt_side_um l_um
    set unit [dict get $sizes unit_side_um]
    set l [dict get $sizes l_um]
    set text [header "the array sizes"]
    set y 0
    foreach side {p n} {
        set x 0
        set devices {}
        foreach {k half units} [dac_halves $sizes] {
            set input [expr {$k == 0 ? "$side$k" : "$side$half$k"}]
            set bottom b$input
            aursar::sizes::need $sizes driver_${k}_nmos_w_um driver_${k}_nmos_ng driver_${k}_pmos_w_um driver_${k}_pmos_ng
            lappend devices \
                MP[string toupper $input] pmos $bottom $input vdd vdd [dict get $sizes driver_${k}_pmos_w_um] $l [dict get $sizes driver_${k}_pmos_ng] \
                MN[string toupper $input] nmos $bottom $input vss vss [dict get $sizes driver_${k}_nmos_w_um] $l [dict get $sizes driver_${k}_nmos_ng]
            for {set u 1} {$u <= $units} {incr u} {
                append text [mim C[string toupper $input]_$u top$side $bottom $unit [expr {$x * 60}] $y]
                incr x
            }
        }
        for {set u 1} {$u <= [dict get $sizes termination_units]} {incr u} {
            append text [mim C[string toupper $side]T_$u top$side vss $unit [expr {$x * 60}] $y]
            incr x
        }
        append text [mim C[string toupper $side]ATT top$side vss [dict get $sizes catt_side_um] [expr {$x * 60}] $y]
        incr x
        for {set k 0} {[dict exists $sizes trim_${k}_side_um]} {incr k} {
            aursar::sizes::need $sizes trim_${k}_w_um trim_${k}_ng
            append text [mim C[string toupper $side]TRIM$k top$side t$side$k [dict get $sizes trim_${k}_side_um] [expr {$x * 60}] $y]
            incr x
            lappend devices MT[string toupper $side]$k nmos t$side$k trim$k vss vss [dict get $sizes trim_${k}_w_um] $l [dict get $sizes trim_${k}_ng]
        }
        append text [device_rows $devices 0 [expr {$y + 200}]]
        incr y 1200
    }
    append text [port_pins [dac_ports $sizes] 0]
    return $text
}

proc aursar::schematic::write_dac {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_dac.sch] [dac_sch $sizes]
    write_file [file join $folder sar8_dac.sym] [block_sym [dac_ports $sizes]]
}
