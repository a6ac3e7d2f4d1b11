namespace eval aursar::sarloop {
    variable codes 256
}

# h and l halves for bits 6 to 1, the h unit only for bit 0
proc aursar::sarloop::names {} {
    set names {}
    foreach side {p n} {
        foreach bit {6 5 4 3 2 1} {
            foreach half {h l} {
                lappend names weight_${side}_${half}_$bit
            }
        }
        lappend names weight_${side}_h_0
    }
    return $names
}

# weights printed in a run log, as side half bit value
proc aursar::sarloop::read_weights {text} {
    set known [names]
    set weights [dict create]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*weight} $line]} continue
        if {![regexp {^\s*(weight_\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "unreadable weight line: [string trim $line]"
        }
        if {$name ni $known} {
            error "unknown weight $name"
        }
        if {$name in $found} {
            error "$name is given twice"
        }
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$name is not finite: $value"
        }
        if {$value <= 0} {
            error "$name is not positive: $value"
        }
        lappend found $name
        lassign [split $name _] - side half bit
        dict set weights $side $half $bit [expr {double($value)}]
    }
    if {[llength $found] == 0} {
        error "the log gives no weight"
    }
    set missing {}
    foreach name $known {
        if {$name ni $found} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "the log gives no [join $missing {, }]"
    }
    return $weights
}

# change of v when a bit switches after the decision above it
proc aursar::sarloop::step {weights bit decision} {
    if {$bit == 0} {
        if {$decision} {
            return [expr {-[dict get $weights p h 0]}]
        }
        return [dict get $weights n h 0]
    }
    if {$decision} {
        return [expr {-([dict get $weights p h $bit] + [dict get $weights n l $bit])}]
    }
    return [expr {[dict get $weights n h $bit] + [dict get $weights p l $bit]}]
}

# decisions and the residue each one sees, bit 7 first; the forced decisions,
# from bit 7 down, stand in for the comparator
proc aursar::sarloop::run {weights x {forced {}}} {
    set v $x
    set decisions {}
    set residues {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        if {$bit < 7} {
            set v [expr {$v + [step $weights $bit $decision]}]
        }
        lappend residues $v
        if {[llength $decisions] < [llength $forced]} {
            set decision [lindex $forced [llength $decisions]]
        } else {
            set decision [expr {$v > 0}]
        }
        lappend decisions $decision
    }
    return [list $decisions $residues]
}

proc aursar::sarloop::convert {weights x} {
    set code 0
    foreach decision [lindex [run $weights $x] 0] {
        set code [expr {2 * $code + $decision}]
    }
    return $code
}

# The residue at a decision is x plus the steps before it, so T(c) is minus the
# residue seen with x = 0 at the lowest set bit of c, where c and c-1 part.
proc aursar::sarloop::transitions {weights} {
    variable codes
    set levels {}
    for {set code 1} {$code < $codes} {incr code} {
        set bit 0
        while {!(($code >> $bit) & 1)} {
            incr bit
        }
        set forced {}
        for {set above 7} {$above > $bit} {incr above -1} {
            lappend forced [expr {($code >> $above) & 1}]
        }
        set residue [lindex [run $weights 0.0 $forced] 1 [expr {7 - $bit}]]
        lappend levels [expr {0.0 - $residue}]
    }
    return $levels
}

# index and value of the largest magnitude; the first one wins a tie
proc aursar::sarloop::worst {values} {
    if {[llength $values] == 0} {
        error "no values to search"
    }
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $values $best]]
}

proc aursar::sarloop::linearity {weights} {
    variable codes
    set levels [transitions $weights]
    set first [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $first) / ($codes - 2.0)}]
    if {!($lsb > 0)} {
        error "the transition to code [expr {$codes - 1}] does not lie above the one to code 1"
    }

    # widths of codes 1 to 254
    set dnl {}
    for {set i 0} {$i < $codes - 2} {incr i} {
        lappend dnl [expr {([lindex $levels $i+1] - [lindex $levels $i]) / $lsb - 1.0}]
    }

    # endpoint fit through T(1) and T(255)
    set inl {}
    set step 0
    foreach level $levels {
        lappend inl [expr {($level - $first) / $lsb - $step}]
        incr step
    }

    lassign [worst $dnl] dnl_index dnl_worst
    lassign [worst $inl] inl_index inl_worst
    return [dict create \
        dnl_lsb [expr {abs($dnl_worst)}] \
        inl_lsb [expr {abs($inl_worst)}] \
        dnl $dnl \
        inl $inl \
        dnl_code [expr {$dnl_index + 1}] \
        inl_code [expr {$inl_index + 1}] \
        lsb $lsb]
}

package provide aursar::sarloop 0.1
