namespace eval aursar::tables {
    variable grid_columns {l_um vsb_v vds_v vgs_v}
    variable columns {
        l_um vsb_v vds_v vgs_v id_a_um gm_id gds_id cgg_f_um cgs_f_um cgd_f_um
        cdd_f_um cjd_f_um cjs_f_um vth_v ron_ohm_um sid_a2hz_um
    }
    variable loaded
    array set loaded {}
}

proc aursar::tables::path {folder device corner temperature} {
    if {$device ni {nmos pmos}} {
        error "no table for device $device"
    }
    return [file join $folder ${device}_${corner}_${temperature}.tsv]
}

proc aursar::tables::sorted_unique {values} {
    return [lsort -real -unique $values]
}

# a table is a dict: path, the grid of each axis, and one flat list per quantity
proc aursar::tables::parse {text source} {
    variable columns
    variable grid_columns
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend lines $line
    }
    if {[llength $lines] < 2} {
        error "table $source has no rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [regexp -all -inline {\S+} $columns]} {
        error "table $source has the header '$header', not the columns of a table"
    }
    set count [llength $header]
    set rows {}
    set number 0
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "table $source, row $number: [llength $fields] fields, $count expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) == Inf} {
                error "table $source, row $number: '$field' is not a finite number"
            }
        }
        lappend rows $fields
    }

    # the rows must be a whole grid in ascending order
    set grid [dict create]
    set axis 0
    foreach name $grid_columns {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $axis]
        }
        dict set grid $name [sorted_unique $values]
        incr axis
    }
    set expected 1
    foreach name $grid_columns {
        set expected [expr {$expected * [llength [dict get $grid $name]]}]
    }
    if {[llength $rows] != $expected} {
        error "table $source has [llength $rows] rows where its grid needs $expected"
    }
    set index 0
    foreach l [dict get $grid l_um] {
        foreach vsb [dict get $grid vsb_v] {
            foreach vds [dict get $grid vds_v] {
                foreach vgs [dict get $grid vgs_v] {
                    set row [lindex $rows $index]
                    if {[lrange $row 0 3] != [list $l $vsb $vds $vgs]} {
                        error "table $source, row [expr {$index + 1}]: grid point [lrange $row 0 3] out of order"
                    }
                    incr index
                }
            }
        }
    }

    set table [dict create source $source grid $grid]
    set column 0
    foreach name $columns {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        dict set table values $name $values
        incr column
    }
    return $table
}

proc aursar::tables::load {folder device corner temperature} {
    variable loaded
    set path [path $folder $device $corner $temperature]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    if {![file readable $path]} {
        error "table $path cannot be read; build it with 'aursar tables'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set loaded($path) [parse $text $path]
    return $loaded($path)
}

proc aursar::tables::forget {} {
    variable loaded
    array unset loaded
}

# lower grid index and weight of value on one axis; never beyond the grid
proc aursar::tables::bracket {quantity axis points value} {
    set tolerance 1e-9
    set first [lindex $points 0]
    set last [lindex $points end]
    if {![string is double -strict $value] || $value < $first - $tolerance || $value > $last + $tolerance} {
        error "lookup of $quantity: $axis = $value lies outside the grid $first to $last"
    }
    set count [llength $points]
    if {$count == 1} {
        return [list 0 0.0]
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value < [lindex $points [expr {$i + 1}]]} break
    }
    set low [lindex $points $i]
    set high [lindex $points [expr {$i + 1}]]
    set weight [expr {($value - $low) / ($high - $low)}]
    return [list $i [expr {min(1.0, max(0.0, $weight))}]]
}

# interpolated in vsb, vds and vgs; the length must be a grid length
proc aursar::tables::lookup {table quantity l vsb vds vgs} {
    variable grid_columns
    if {![dict exists $table values $quantity] || $quantity in $grid_columns} {
        error "lookup of $quantity: no such quantity in a table"
    }
    set grid [dict get $table grid]
    set lengths [dict get $grid l_um]
    set il -1
    set position 0
    foreach length $lengths {
        if {[string is double -strict $l] && abs($length - $l) < 1e-9} {
            set il $position
        }
        incr position
    }
    if {$il < 0} {
        error "lookup of $quantity: l_um = $l is not a grid length ($lengths)"
    }
    set nsb [llength [dict get $grid vsb_v]]
    set nds [llength [dict get $grid vds_v]]
    set ngs [llength [dict get $grid vgs_v]]
    lassign [bracket $quantity vsb_v [dict get $grid vsb_v] $vsb] isb wsb
    lassign [bracket $quantity vds_v [dict get $grid vds_v] $vds] ids wds
    lassign [bracket $quantity vgs_v [dict get $grid vgs_v] $vgs] igs wgs
    set values [dict get $table values $quantity]
    set sum 0.0
    foreach {dsb fsb} [list 0 [expr {1.0 - $wsb}] 1 $wsb] {
        if {$fsb == 0} continue
        foreach {dds fds} [list 0 [expr {1.0 - $wds}] 1 $wds] {
            if {$fds == 0} continue
            foreach {dgs fgs} [list 0 [expr {1.0 - $wgs}] 1 $wgs] {
                if {$fgs == 0} continue
                set index [expr {((($il * $nsb) + $isb + $dsb) * $nds + $ids + $dds) * $ngs + $igs + $dgs}]
                set sum [expr {$sum + $fsb * $fds * $fgs * [lindex $values $index]}]
            }
        }
    }
    return $sum
}

# the entry that wins a comparison among {name value} pairs; the first of equals wins
proc aursar::tables::pick {pairs operator what} {
    if {[llength $pairs] == 0} {
        error "nothing to choose the $what of"
    }
    lassign [lindex $pairs 0] best value
    foreach pair [lrange $pairs 1 end] {
        lassign $pair name candidate
        if {[::tcl::mathop::$operator $candidate $value]} {
            set best $name
            set value $candidate
        }
    }
    return [list $best $value]
}

proc aursar::tables::greatest {pairs} {
    return [pick $pairs > greatest]
}

proc aursar::tables::least {pairs} {
    return [pick $pairs < least]
}

package provide aursar::tables 0.1
