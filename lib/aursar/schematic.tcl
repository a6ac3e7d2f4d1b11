package require aursar::sizes

namespace eval aursar::schematic {
    variable kit_symbols {sg13g2_pr/sg13_lv_nmos.sym sg13g2_pr/sg13_lv_pmos.sym}

    # name type drain gate source bulk size-prefix
    variable comparator_devices {
        MTAIL nmos tail  clk  vss  vss tail
        MINP  nmos xp    inp  tail vss input
        MINN  nmos xn    inn  tail vss input
        MDUM1 nmos tail  vss  tail vss dummy
        MDUM2 nmos tail  vss  tail vss dummy
        MLNP  nmos latp  latn xp   vss latchn
        MLNN  nmos latn  latp xn   vss latchn
        MLPP  pmos latp  latn vdd  vdd latchp
        MLPN  pmos latn  latp vdd  vdd latchp
        MRLP  pmos latp  clk  vdd  vdd resetl
        MRLN  pmos latn  clk  vdd  vdd resetl
        MRXP  pmos xp    clk  vdd  vdd resetx
        MRXN  pmos xn    clk  vdd  vdd resetx
        MOPP  pmos outp  latp vdd  vdd invp
        MOPN  nmos outp  latp vss  vss invn
        MONP  pmos outn  latn vdd  vdd invp
        MONN  nmos outn  latn vss  vss invn
    }
    variable comparator_ports {
        inp in inn in clk in outp out outn out vdd inout vss inout
    }
    variable switch_ports {
        vin in clk in vout inout vdd inout vss inout
    }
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

# one device symbol with a labelled stub on each terminal
proc aursar::schematic::device {name type pins size x y} {
    lassign $pins drain gate source bulk
    lassign $size w l ng
    # terminal offsets of the kit's MOS symbols; a pmos has its source on top
    if {$type eq "nmos"} {
        set offsets [list $drain 20 -30 $gate -20 0 $source 20 30 $bulk 20 0]
    } else {
        set offsets [list $drain 20 30 $gate -20 0 $source 20 -30 $bulk 20 0]
    }
    set text "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name\nl=[um $l]\nw=[um $w]\nng=$ng\nm=1\nmodel=sg13_lv_$type\nspiceprefix=X\n}\n"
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

proc aursar::schematic::comparator_sch {sizes} {
    variable comparator_devices
    variable comparator_ports
    set l [dict get $sizes l_um]
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {written by lib/aursar/schematic.tcl from the comparator sizes; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}\n"

    set column 0
    foreach {name type drain gate source bulk prefix} $comparator_devices {
        aursar::sizes::need $sizes ${prefix}_w_um ${prefix}_ng
        set size [list [dict get $sizes ${prefix}_w_um] $l [dict get $sizes ${prefix}_ng]]
        set x [expr {($column % 6) * 200}]
        set y [expr {($column / 6) * 160}]
        append text [device $name $type [list $drain $gate $source $bulk] $size $x $y]
        incr column
    }

    set y 500
    foreach {port direction} $comparator_ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        append text "C {$symbol} 0 $y 0 0 {name=p_$port lab=$port}\n"
        incr y 30
    }
    return $text
}

proc aursar::schematic::comparator_sym {} {
    variable comparator_ports
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "T {written by lib/aursar/schematic.tcl} -60 -120 0 0 0.2 0.2 {}\n"
    append text "P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}\n"
    append text "T {@symname} -50 -10 0 0 0.25 0.25 {}\nT {@name} -50 -100 0 0 0.2 0.2 {}\n"
    set places {
        inp {-80 -40} inn {-80 0} clk {-80 40}
        outp {80 -20} outn {80 20} vdd {0 -100} vss {0 100}
    }
    foreach {port direction} $comparator_ports {
        lassign [dict get $places $port] x y
        append text [pin $port $direction $x $y 60 -80 80 0.15]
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
    append text "T {written by lib/aursar/schematic.tcl from $what; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}\n"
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
    append text "T {written by lib/aursar/schematic.tcl} -80 [expr {-$half - 60}] 0 0 0.2 0.2 {}\n"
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

    # main device and the CMOS switch in parallel
    lappend devices \
        MSW nmos vout gate vin vss $switch_w_um $switch_l_um $switch_ng \
        MCN nmos vout clkd vin vss $cmos_nmos_w_um $l 1 \
        MCP pmos vout clkb vin vdd $cmos_pmos_w_um $l 1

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

proc aursar::schematic::logic_ports {sizes} {
    set ports {clk in outp in outn in clkc out clks out}
    foreach {port direction} [dac_ports $sizes] {
        if {[regexp {^[pn](h|l)?[0-9]+$} $port]} {
            lappend ports $port out
        }
    }
    for {set i 7} {$i >= 0} {incr i -1} {
        lappend ports d$i out
    }
    lappend ports done out vdd inout vss inout
    return $ports
}

# the self-timed logic: decisions are numbered by the output bit, 7 first; decision
# i sets the latch pair qp/qn of its bit and moves array bit i-1
proc aursar::schematic::logic_devices {sizes} {
    variable logic_units
    variable logic_l
    aursar::sizes::need $sizes gate_nmos_w_um gate_pmos_w_um l_um mutex_scale idle_scale end_scale clkcd_scale set_scale \
        grant_first_scale grant_scale done_scale pointer_scale clkc_gate_scale wait_scale timeout_pairs transfer_stages start_stages clks_delay_stages register_scale
    set logic_units [dict create nmos [dict get $sizes gate_nmos_w_um] pmos [dict get $sizes gate_pmos_w_um]]
    set logic_l [dict get $sizes l_um]
    # one decision for each array bit and the last one, which moves nothing
    set top [llength [dict keys $sizes bit_*_units]]
    if {$top != 7} {
        error "the logic draws eight decisions, and the sizes hold [expr {$top + 1}]"
    }
    dict with sizes {}

    # mutual exclusion of the comparator outputs; each grant is an inverter supplied
    # from the other side, so it passes only once the two sides differ by a threshold.
    # The timeout enters beside outp, so a forced 1 and outn are exclusive too; outn
    # has a device of its gate tied to vss in the same place to keep both sides alike.
    set devices [concat [cgate mxp {and {or outp late} mxn} mxp $mutex_scale] [cgate mxn {and {or outn vss} mxp} mxn $mutex_scale]]
    foreach side {p n} own {mxp mxn} other {mxn mxp} {
        lappend devices {*}[mos MPgrant$side pmos grant$side $own $other $mutex_scale]
        lappend devices {*}[mos MNgrant$side nmos grant$side $own rail $mutex_scale]
    }

    # a grant while clkc is high ends the evaluation; clkc then holds itself low until
    # both outputs are low (idle). The end also reads clkc two stages late, so a grant
    # that falls just after idle rises cannot end the next evaluation at its start.
    lappend devices {*}[nor idle {outp outn} idle $idle_scale] {*}[inv clkcb clkc clkcb] {*}[inv clkcd clkcb clkcd $clkcd_scale]
    lappend devices {*}[cgate end {and {or grantp grantn} clkc clkcd} endb $end_scale]

    # the grants to every latch pair, passed only while clkc (two stages late) is high,
    # so a grant left from this decision is gone before the next pointer is set
    lappend devices {*}[nand grantpxb {grantp clkcd} grantpxb $grant_first_scale] {*}[inv grantpx grantpxb grantpx $grant_scale]
    lappend devices {*}[nand grantnxb {grantn clkcd} grantnxb $grant_first_scale] {*}[inv grantnx grantnxb grantnx $grant_scale]
    lappend devices {*}[nor gidle {grantpx grantnx} gidle 2]

    # clear after the transfer, the switch clock after the clear, the first clkc
    lappend devices {*}[chain transfer clk clkt $transfer_stages] {*}[nand clr {clk clkt} clearn]
    lappend devices {*}[taper $sizes clear clear clearn clear]
    lappend devices {*}[chain clksdelay clear clkr $clks_delay_stages] {*}[nand swclk {clk clkr} clksn]
    lappend devices {*}[taper $sizes clks clks clksn clks]
    lappend devices {*}[chain start clk start $start_stages]

    # timeout: a late copy of clkc passes a chain that every falling clkc clears at
    # once, so late rises only once clkc has stayed high for the whole chain
    lappend devices {*}[inv clkct clkcb clkct]
    set previous clkct
    for {set j 1} {$j <= $timeout_pairs} {incr j} {
        set next [expr {$j == $timeout_pairs ? "late" : "timeout_$j"}]
        lappend devices {*}[nand timeout${j}a [list $previous clkct] timeoutn_$j] {*}[inv timeout${j}b timeoutn_$j $next]
        set previous $next
    }

    # decisions. The latch pair takes a grant while its pointer (arm) is set and the
    # other latch is clear. The pointer of the next decision is set once this one is
    # decided and both grants to the pairs have fallen (gidle), which they do once
    # clkc has fallen. A grant can reach the pairs again only two stages after clkc
    # rises, and clkc rises only once both comparator outputs are low, so an output
    # left high by this decision cannot set the next pair. Reading the outputs here
    # as well would leave the pointer too little time before a fast next answer.
    set run {start qpb0 qnb0}
    set waits {}
    for {set i $top} {$i >= 0} {incr i -1} {
        if {$i == $top} {
            set arm start
        } else {
            set arm arm$i
            lappend devices {*}[set_latch arm$i [list and dec[expr {$i + 1}] gidle] clear arm$i armb$i $pointer_scale]
        }
        if {$i > 0} {
            aursar::sizes::need $sizes set_scale_$i
        }
        set scale [expr {$i > 0 ? [dict get $sizes set_scale_$i] : $set_scale}]
        lappend devices {*}[set_latch qp$i [list and grantpx $arm qnb$i] clear qp$i qpb$i $scale]
        lappend devices {*}[set_latch qn$i [list and grantnx $arm qpb$i] clear qn$i qnb$i $scale]
        lappend devices {*}[nand dec$i [list qpb$i qnb$i] dec$i]

        if {$i > 0} {
            set k [expr {$i - 1}]
            aursar::sizes::need $sizes settle_${k}_stages
            set stages [dict get $sizes settle_${k}_stages]
            if {$stages % 2} {
                error "settle_${k}_stages is $stages, and a settling delay takes an even count"
            }
            if {$stages > 0} {
                lappend waits [list $i [expr {$stages / 2}]]
            }
        }
    }

    # a bit that settles more slowly than the loop holds clkc low until clkc has been
    # low for its own number of stages: a chain from clkcb that a rising clkc clears
    # at once, tapped once for each wait. A wait holds from the start of the
    # conversion until the decision after its bit is made, so the bits above it wait
    # at least as long, and each wait is in place before the comparator resets.
    set branches {}
    if {[llength $waits] > 0} {
        set lengths [dict create]
        foreach entry $waits {
            lassign $entry i count
            dict set lengths $count [expr {$i - 1}]
        }
        set pairs [tcl::mathfunc::max {*}[dict keys $lengths]]
        set previous clkcb
        for {set j 1} {$j <= $pairs} {incr j} {
            lappend devices {*}[nand low${j}a [list $previous clkcb] lown$j] {*}[inv low${j}b lown$j low$j]
            set previous low$j
        }
        dict for {count below} $lengths {
            lappend devices {*}[inv open$below dec$below open$below]
            lappend branches [list and open$below lown$count]
        }
    }

    # a forced decision leaves both outputs low, so clkc would rise again three gates
    # after it fell, while the timeout still holds the mutex; the timeout therefore
    # holds clkc low until it has cleared, and a timeout that runs out just after a
    # grant has ended the evaluation only delays the next rise
    lappend devices {*}[cgate ready [list or {*}$branches late] ready $wait_scale]

    # clkc: a decision is left; it rises once both outputs are low and no bit is
    # settling, and holds itself until a grant ends the evaluation
    lappend devices {*}[nand runb $run runb] {*}[inv run runb run]
    set gate {and run endb {or {and idle ready} clkc}}
    lappend devices {*}[cgate clkcgate $gate clkcn $clkc_gate_scale]
    lappend devices {*}[taper $sizes clkc clkc clkcn clkc]

    # buffers to the drivers, all from the latch node that switches first, an odd count
    # of stages to one half and an even count to the other: the outp latch moves the
    # p array's h half down and the n array's l half up, the outn latch the mirror pair
    for {set i $top} {$i >= 1} {incr i -1} {
        set k [expr {$i - 1}]
        if {$k > 0} {
            lappend devices {*}[taper $sizes buffer_$k bph$k qpb$i ph$k] {*}[taper $sizes buffer_${k}_even bnl$k qpb$i nl$k]
            lappend devices {*}[taper $sizes buffer_$k bnh$k qnb$i nh$k] {*}[taper $sizes buffer_${k}_even bpl$k qnb$i pl$k]
        } else {
            lappend devices {*}[taper $sizes buffer_$k bp$k qpb$i p$k] {*}[taper $sizes buffer_$k bn$k qnb$i n$k]
        }
    }

    # output register: a 1 in the place of the open decision, which is open from the
    # decided flag of the decision above, not from its own pointer, so a transfer
    # between the two still reads it as 1; done is a nand of the last latch pair of
    # its own, wide enough for the receiver
    lappend devices {*}[inv ckn clk ckn $register_scale] {*}[inv ckp ckn ckp $register_scale]
    for {set i $top} {$i >= 0} {incr i -1} {
        set open [expr {$i == $top ? "start" : "dec[expr {$i + 1}]"}]
        lappend devices {*}[cgate din$i [list or [list and $open qnb$i] qp$i] dinb$i]
        lappend devices {*}[flipflop reg$i dinb$i q$i ckn ckp]
        lappend devices {*}[taper $sizes output bd$i q$i d$i]
    }
    lappend devices {*}[nand done {qpb0 qnb0} done $done_scale]
    return [unique $devices]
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

proc aursar::schematic::write_switch {sizes folder} {
    variable switch_ports
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_switch.sch] [switch_sch $sizes]
    write_file [file join $folder sar8_switch.sym] [block_sym $switch_ports]
}

proc aursar::schematic::write_dac {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_dac.sch] [dac_sch $sizes]
    write_file [file join $folder sar8_dac.sym] [block_sym [dac_ports $sizes]]
}

proc aursar::schematic::logic_sch {sizes} {
    set text [header "the logic sizes"]
    append text [device_rows [logic_devices $sizes] 0 0]
    append text [port_pins [logic_ports $sizes] 0]
    return $text
}

# nets between gates: every net that reaches a gate terminal and is not a port;
# the nodes inside a series stack have no wiring of their own
proc aursar::schematic::wired_nets {devices ports} {
    set nets [dict create]
    foreach {name type drain gate source bulk w l ng} $devices {
        if {$gate ni $ports} {
            dict set nets $gate 1
        }
    }
    return [lsort [dict keys $nets]]
}

# the wiring estimate that the benches add to the logic until it has a layout, as
# capacitors on the inner nets of the instance xlogic
proc aursar::schematic::logic_wiring {sizes} {
    set ports [dict keys [logic_ports $sizes]]
    set out "* written by aursar schematics (lib/aursar/schematic.tcl): the wiring estimate logic_wiring on every net between gates of sar8_logic, for an instance named xlogic\n"
    set j 0
    foreach net [wired_nets [logic_devices $sizes] $ports] {
        append out "Cwire[incr j] xlogic.$net 0 {logic_wiring}\n"
    }
    return $out
}

proc aursar::schematic::write_logic {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_logic.sch] [logic_sch $sizes]
    write_file [file join $folder sar8_logic.sym] [block_sym [logic_ports $sizes]]
    write_file [file join $folder sar8_logic_wiring.spice] [logic_wiring $sizes]
}

proc aursar::schematic::write_comparator {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_comparator.sch] [comparator_sch $sizes]
    write_file [file join $folder sar8_comparator.sym] [comparator_sym]
}

package provide aursar::schematic 0.1
