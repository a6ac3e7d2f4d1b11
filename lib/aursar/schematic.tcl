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
        set x0 [expr {$x - 2.5}]; set y0 [expr {$y - 2.5}]
        set x1 [expr {$x + 2.5}]; set y1 [expr {$y + 2.5}]
        append text "B 5 $x0 $y0 $x1 $y1 {name=$port dir=$direction}\n"
        if {$x < 0} {
            append text "L 4 $x $y -60 $y {}\nT {$port} -55 [expr {$y - 6}] 0 0 0.15 0.15 {}\n"
        } elseif {$x > 0} {
            append text "L 4 60 $y $x $y {}\nT {$port} 55 [expr {$y - 6}] 0 1 0.15 0.15 {}\n"
        } elseif {$y < 0} {
            append text "L 4 0 -80 0 $y {}\nT {$port} 5 -78 0 0 0.15 0.15 {}\n"
        } else {
            append text "L 4 0 80 0 $y {}\nT {$port} 5 62 0 0 0.15 0.15 {}\n"
        }
    }
    return $text
}

proc aursar::schematic::write_comparator {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_comparator.sch] [comparator_sch $sizes]
    write_file [file join $folder sar8_comparator.sym] [comparator_sym]
}

package provide aursar::schematic 0.1
