package require aursar::sizes

namespace eval aursar::schematic {
    variable kit_symbols {sg13g2_pr/sg13_lv_nmos.sym sg13g2_pr/sg13_lv_pmos.sym}
}

proc aursar::schematic::um {value} {
    return [format %gu $value]
}

proc aursar::schematic::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one device symbol with a labelled stub on each terminal, m of them in parallel
proc aursar::schematic::device {name type pins size x y {m 1}} {
    lassign $pins drain gate source bulk
    lassign $size w l ng
    # terminal offsets of the kit's MOS symbols; a pmos has its source on top
    if {$type eq "nmos"} {
        set offsets [list $drain 20 -30 $gate -20 0 $source 20 30 $bulk 20 0]
    } else {
        set offsets [list $drain 20 30 $gate -20 0 $source 20 -30 $bulk 20 0]
    }
    set text "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name\nl=[um $l]\nw=[um $w]\nng=$ng\nm=$m\nmodel=sg13_lv_$type\nspiceprefix=X\n}\n"
    foreach {net dx dy} $offsets {
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        set ex [expr {$dx < 0 ? $px - 20 : $px + 20}]
        append text "N $px $py $ex $py {lab=$net}\n"
        set flip [expr {$dx < 0 ? 0 : 1}]
        append text "C {lab_pin.sym} $ex $py 0 $flip {name=l_${name}_[incr ::aursar::schematic::label] lab=$net}\n"
    }
    return $text
}

# one symbol pin with its line to the body, whose sides lie at plus and minus
# edge, top and bottom
proc aursar::schematic::pin {port direction x y edge top bottom size} {
    set text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}\n"
    if {$x < 0} {
        append text "L 4 $x $y -$edge $y {}\nT {$port} [expr {5 - $edge}] [expr {$y - 6}] 0 0 $size $size {}\n"
    } elseif {$x > 0} {
        append text "L 4 $edge $y $x $y {}\nT {$port} [expr {$edge - 5}] [expr {$y - 6}] 0 1 $size $size {}\n"
    } elseif {$y < 0} {
        append text "L 4 0 $top 0 $y {}\nT {$port} 5 [expr {$top + 2}] 0 0 $size $size {}\n"
    } else {
        append text "L 4 0 $bottom 0 $y {}\nT {$port} 5 [expr {$bottom - 18}] 0 0 $size $size {}\n"
    }
    return $text
}

# one cap_cmim with a labelled stub on each plate; c0 is the top plate (PLUS)
proc aursar::schematic::mim {name top bottom side x y} {
    set text "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=[um $side]\nl=[um $side]\nm=1\nspiceprefix=X\n}\n"
    foreach {net dy} [list $top -30 $bottom 30] {
        set py [expr {$y + $dy}]
        set ey [expr {$dy < 0 ? $py - 20 : $py + 20}]
        append text "N $x $py $x $ey {lab=$net}\n"
        set rotation [expr {$dy < 0 ? 3 : 1}]
        append text "C {lab_pin.sym} $x $ey $rotation 0 {name=l_${name}_[incr ::aursar::schematic::label] lab=$net}\n"
    }
    return $text
}

proc aursar::schematic::header {what} {
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {written by lib/aursar/schematic/ from $what; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}\n"
    return $text
}

proc aursar::schematic::port_pins {ports y} {
    set text ""
    foreach {port direction} $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        append text "C {$symbol} -300 $y 0 0 {name=p_$port lab=$port}\n"
        incr y 30
    }
    return $text
}

# devices as rows of name type drain gate source bulk w l ng, placed six to a row
proc aursar::schematic::device_rows {devices x0 y0} {
    set text ""
    set column 0
    foreach {name type drain gate source bulk w l ng} $devices {
        set x [expr {$x0 + ($column % 6) * 200}]
        set y [expr {$y0 + ($column / 6) * 160}]
        append text [device $name $type [list $drain $gate $source $bulk] [list $w $l $ng] $x $y]
        incr column
    }
    return $text
}

# a symbol with inputs on the left, outputs on the right, vdd on top and vss below
proc aursar::schematic::block_sym {ports} {
    set left {}
    set right {}
    foreach {port direction} $ports {
        if {$port in {vdd vss}} continue
        if {$direction eq "in"} { lappend left $port } else { lappend right $port }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set half [expr {($rows + 1) * 10}]
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "T {written by lib/aursar/schematic/} -80 [expr {-$half - 60}] 0 0 0.2 0.2 {}\n"
    append text "P 4 5 -80 -$half 80 -$half 80 $half -80 $half -80 -$half {}\n"
    append text "T {@symname} -70 -10 0 0 0.25 0.25 {}\nT {@name} -70 [expr {-$half - 20}] 0 0 0.2 0.2 {}\n"
    foreach {port direction} $ports {
        if {$port eq "vdd"} {
            set x 0; set y [expr {-$half - 20}]
        } elseif {$port eq "vss"} {
            set x 0; set y [expr {$half + 20}]
        } elseif {[set i [lsearch -exact $left $port]] >= 0} {
            set x -100; set y [expr {-$half + 20 * ($i + 1)}]
        } else {
            set x 100; set y [expr {-$half + 20 * ([lsearch -exact $right $port] + 1)}]
        }
        append text [pin $port $direction $x $y 80 -$half $half 0.12]
    }
    return $text
}

# logic gates as device rows; every width is a multiple of the unit inverter's
proc aursar::schematic::gate_width {unit scale} {
    set width [expr {max(0.15, $unit * $scale)}]
    set ng [expr {max(1, int(ceil($width / 2.0 - 1e-9)))}]
    set finger [expr {ceil($width / $ng / 0.005 - 1e-6) * 0.005}]
    return [list [format %.3f [expr {$finger * $ng}]] $ng]
}

proc aursar::schematic::mos {name type drain gate source scale} {
    variable logic_units
    variable logic_l
    lassign [gate_width [dict get $logic_units $type] $scale] w ng
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    if {$source eq "rail"} {
        set source $rail
    }
    return [list $name $type $drain $gate $source $rail $w $logic_l $ng]
}

proc aursar::schematic::inv {name in out {scale 1.0}} {
    return [concat [mos MP$name pmos $out $in rail $scale] [mos MN$name nmos $out $in rail $scale]]
}

# static gate of one parallel and one series network; the first input of the
# series stack sits next to the output
proc aursar::schematic::gate {name inputs out scale parallel series} {
    set count [llength $inputs]
    set prefix [dict get {nmos MN pmos MP} $series]
    set node ${name}_[string index $series 0]
    set devices {}
    set drain $out
    set j 0
    foreach in $inputs {
        incr j
        lappend devices {*}[mos [dict get {nmos MN pmos MP} $parallel]${name}_$j $parallel $out $in rail $scale]
        set source [expr {$j == $count ? "rail" : "$node$j"}]
        lappend devices {*}[mos $prefix${name}_$j $series $drain $in $source [expr {$scale * $count}]]
        set drain $node$j
    }
    return $devices
}

proc aursar::schematic::nand {name inputs out {scale 1.0}} {
    return [gate $name $inputs $out $scale pmos nmos]
}

proc aursar::schematic::nor {name inputs out {scale 1.0}} {
    return [gate $name $inputs $out $scale nmos pmos]
}

# static gate from its pull-down expression: a net name, {and X ..} for a series
# stack or {or X ..} for parallel branches; the pull-up is the dual. Every device
# is widened by the longest stack of its own kind.
proc aursar::schematic::cgate {name expr out {scale 1.0}} {
    variable cgate_node
    set cgate_node 0
    set devices {}
    foreach type {nmos pmos} rail {vss vdd} {
        set depth [stack_depth $expr [expr {$type eq "nmos" ? "and" : "or"}]]
        lappend devices {*}[network $name $type $expr $out $rail [expr {$scale * $depth}]]
    }
    return $devices
}

# longest chain of devices in series when `series` is the operator that stacks
proc aursar::schematic::stack_depth {expr series} {
    if {[llength $expr] == 1} {
        return 1
    }
    set depths [lmap term [lrange $expr 1 end] {stack_depth $term $series}]
    if {[lindex $expr 0] eq $series} {
        return [tcl::mathop::+ {*}$depths]
    }
    return [tcl::mathfunc::max {*}$depths]
}

proc aursar::schematic::network {name type expr top bottom scale} {
    variable cgate_node
    set prefix [dict get {nmos MN pmos MP} $type]
    if {[llength $expr] == 1} {
        set source [expr {$bottom in {vss vdd} ? "rail" : $bottom}]
        return [mos $prefix${name}_[incr cgate_node] $type $top $expr $source $scale]
    }
    set operator [lindex $expr 0]
    set terms [lrange $expr 1 end]
    set series [expr {($operator eq "and") == ($type eq "nmos")}]
    set devices {}
    if {$series} {
        set node $top
        set count [llength $terms]
        set j 0
        foreach term $terms {
            incr j
            set next [expr {$j == $count ? $bottom : "${name}_[string index $type 0][incr cgate_node]"}]
            lappend devices {*}[network $name $type $term $node $next $scale]
            set node $next
        }
    } else {
        foreach term $terms {
            lappend devices {*}[network $name $type $term $top $bottom $scale]
        }
    }
    return $devices
}

# transmission gate, on while gn is high and gp low
proc aursar::schematic::tgate {name a b gn gp} {
    return [concat [mos MN$name nmos $b $gn $a 1] [mos MP$name pmos $b $gp $a 1]]
}

# gated set-reset latch of a complex gate and a nor: qb falls while the set
# expression holds and stays low through q, the clear level resets q
proc aursar::schematic::set_latch {name set clear q qb {scale 1.0}} {
    return [concat [cgate ${name}s [list or $set $q] $qb $scale] [nor ${name}r [list $qb $clear] $q $scale]]
}

# chain of unit inverters; the first stage reads in
proc aursar::schematic::chain {name in out stages} {
    set devices {}
    set previous $in
    for {set j 1} {$j <= $stages} {incr j} {
        set next [expr {$j == $stages ? $out : "${name}_$j"}]
        lappend devices {*}[inv ${name}_$j $previous $next]
        set previous $next
    }
    return $devices
}

# tapered buffer from the sizes' KEY_stages and KEY_scale_J
proc aursar::schematic::taper {sizes key name in out} {
    aursar::sizes::need $sizes ${key}_stages
    set stages [dict get $sizes ${key}_stages]
    set devices {}
    set previous $in
    for {set j 1} {$j <= $stages} {incr j} {
        aursar::sizes::need $sizes ${key}_scale_$j
        set next [expr {$j == $stages ? $out : "${name}_$j"}]
        lappend devices {*}[inv ${name}_$j $previous $next [dict get $sizes ${key}_scale_$j]]
        set previous $next
    }
    return $devices
}

# positive-edge flip-flop: master open while clk is low, slave while it is high
proc aursar::schematic::flipflop {name d q ckn ckp} {
    return [concat \
        [tgate ${name}ma $d ${name}_m1 $ckn $ckp] [inv ${name}m2 ${name}_m1 ${name}_m2] \
        [inv ${name}m3 ${name}_m2 ${name}_m3] [tgate ${name}mb ${name}_m3 ${name}_m1 $ckp $ckn] \
        [tgate ${name}sa ${name}_m2 ${name}_s1 $ckp $ckn] [inv ${name}s2 ${name}_s1 $q] \
        [inv ${name}s3 $q ${name}_s3] [tgate ${name}sb ${name}_s3 ${name}_s1 $ckn $ckp]]
}

proc aursar::schematic::unique {devices} {
    set seen [dict create]
    foreach {name type drain gate source bulk w l ng} $devices {
        if {[dict exists $seen $name]} {
            error "device $name is drawn twice"
        }
        dict set seen $name 1
    }
    return $devices
}

package provide aursar::schematic 0.1
