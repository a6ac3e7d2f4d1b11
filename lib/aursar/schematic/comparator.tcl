namespace eval aursar::schematic {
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

proc aursar::schematic::comparator_sch {sizes} {
    variable comparator_devices
    variable comparator_ports
    set l [dict get $sizes l_um]
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {written by lib/aursar/schematic/ from the comparator sizes; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}\n"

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
    append text "T {written by lib/aursar/schematic/} -60 -120 0 0 0.2 0.2 {}\n"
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

proc aursar::schematic::write_comparator {sizes folder} {
    set ::aursar::schematic::label 0
    write_file [file join $folder sar8_comparator.sch] [comparator_sch $sizes]
    write_file [file join $folder sar8_comparator.sym] [comparator_sym]
}
