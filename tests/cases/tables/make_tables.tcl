cd [file dirname [info script]]

set header {l_um vsb_v vds_v vgs_v id_a_um gm_id gds_id cgg_f_um cgs_f_um cgd_f_um cdd_f_um cjd_f_um cjs_f_um vth_v ron_ohm_um sid_a2hz_um}
set lengths {0.13 0.5}
set vsbs {0 0.5}
set vdss {0.1 1.1}
set vgss {0 0.6 1.2}

proc number {value} {
    return [format %.12g $value]
}

# each quantity is a formula whose interpolation is easy to work by hand: linear in
# one axis, square in vds or vgs so that the grid points show, or a sum and a product
# of both
proc row {l vsb vds vgs} {
    set factor [expr {$l == 0.5 ? 10.0 : 1.0}]
    set values [list $l $vsb $vds $vgs]
    lappend values [number [expr {$factor * $vgs * $vgs}]]
    lappend values [number [expr {10.0 * $vsb}]]
    lappend values [number $vds]
    lappend values [number [expr {$vsb + $vds * $vds + $vgs * $vgs}]]
    lappend values [number [expr {$vsb * $vds * $vds * $vgs * $vgs}]]
    lappend values 2 3 4 5
    lappend values $l
    lappend values [number [expr {1000.0 + 100.0 * $vsb + 10.0 * $vds + $vgs}]]
    lappend values [number [expr {1e-24 * (1.0 + $vgs)}]]
    return $values
}

set rows {}
foreach l $lengths {
    foreach vsb $vsbs {
        foreach vds $vdss {
            foreach vgs $vgss {
                lappend rows [row $l $vsb $vds $vgs]
            }
        }
    }
}

proc write {name header rows} {
    set channel [open $name w]
    puts $channel "# written by tests/cases/tables/make_tables.tcl"
    if {$header ne ""} {
        puts $channel [join $header \t]
    }
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

# the good grid
write nmos_tt_27.tsv $header $rows

# garbled copies, one fault each
write nmos_header_27.tsv [lreplace $header 5 5 gmid] $rows
write nmos_short_27.tsv $header [lreplace $rows 4 4 [lrange [lindex $rows 4] 0 end-1]]
foreach word {abc nan inf} {
    write nmos_${word}_27.tsv $header [lreplace $rows 2 2 [lreplace [lindex $rows 2] 4 4 $word]]
}
write nmos_missing_27.tsv $header [lreplace $rows 9 9]
write nmos_order_27.tsv $header [lreplace $rows 1 2 [lindex $rows 2] [lindex $rows 1]]
write nmos_empty_27.tsv "" {}
