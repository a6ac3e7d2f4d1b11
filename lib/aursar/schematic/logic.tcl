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
    aursar::sizes::need $sizes gate_nmos_w_um gate_pmos_w_um l_um mutex_scale filter_scale idle_scale clkcb_scale clkcd_scale set_scale \
        done_scale run_scale runb_scale hold_scale pointer_scale clkc_gate_scale clkc_scale keeper_scale wait_scale timeout_pairs \
        transfer_stages start_stages clks_delay_stages register_scale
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
    # The grants drive the clkc driver and the latch pairs of every decision.
    # The timeout enters beside outp, so a forced 1 and outn are exclusive too; outn
    # has a device of its gate tied to vss in the same place to keep both sides alike.
    set devices [concat [cgate mxp {and {or outp late} mxn} mxp $mutex_scale] [cgate mxn {and {or outn vss} mxp} mxn $mutex_scale]]
    foreach side {p n} own {mxp mxn} other {mxn mxp} {
        lappend devices {*}[mos MPgrant$side pmos grant$side $own $other $filter_scale]
        lappend devices {*}[mos MNgrant$side nmos grant$side $own rail $filter_scale]
    }
    lappend devices {*}[nor idle {outp outn} idle $idle_scale] {*}[inv clkcb clkc clkcb $clkcb_scale] {*}[inv clkcd clkcb clkcd $clkcd_scale]
    lappend devices {*}[nor gidle {grantp grantn} gidle 2]

    # clear after the transfer, the switch clock after the clear, the first clkc
    lappend devices {*}[chain transfer clk clkt $transfer_stages] {*}[nand clr {clk clkt} clearn]
    lappend devices {*}[taper $sizes clear clear clearn clear]
    lappend devices {*}[chain clksdelay clear clkr $clks_delay_stages] {*}[nand swclk {clk clkr} clksn]
    lappend devices {*}[taper $sizes clks clks clksn clks]
    lappend devices {*}[chain start clk start $start_stages]

    # timeout: a late copy of clkc passes a chain that clkc itself clears at once
    # when it falls, so late rises only once clkc has stayed high for the whole chain,
    # and a forced decision holds the next rise of clkc for as short a time as can be
    lappend devices {*}[inv clkct clkcb clkct]
    set previous clkct
    for {set j 1} {$j <= $timeout_pairs} {incr j} {
        set next [expr {$j == $timeout_pairs ? "late" : "timeout_$j"}]
        lappend devices {*}[nand timeout${j}a [list $previous clkc] timeoutn_$j] {*}[inv timeout${j}b timeoutn_$j $next]
        set previous $next
    }

    # decisions. The latch pair takes a grant while its pointer (arm) is set and the
    # other latch is clear. The pointer of the next decision is set once this one is
    # decided and both grants have fallen (gidle), which they do once the comparator
    # has reset, so an output left high by this decision cannot set the next pair.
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
        lappend devices {*}[pair_latch qp$i grantp $arm qnb$i qp$i qpb$i $scale $hold_scale]
        lappend devices {*}[pair_latch qn$i grantn $arm qpb$i qn$i qnb$i $scale $hold_scale]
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
    # settling, and the gate holds it high until the driver ends the evaluation
    lappend devices {*}[nand runb $run runb $runb_scale] {*}[inv run runb run $run_scale]
    lappend devices {*}[cgate clkcgate {and run {or {and idle ready} clkc}} clkcn $clkc_gate_scale]
    lappend devices {*}[clkc_driver $clkc_scale $keeper_scale]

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

# a latch of a decision pair: qb falls while the grant, the pointer and the clear
# other latch hold and stays low through q, which the clear resets. The grant
# reaches every pair, so its pmos, which only holds qb high while the pair waits
# for a grant, is drawn at the hold scale to keep the grant's load small.
proc aursar::schematic::pair_latch {name grant arm other q qb scale hold} {
    set devices [mos MN${name}s_g nmos $qb $grant ${name}s_n1 [expr {3.0 * $scale}]]
    lappend devices {*}[mos MN${name}s_a nmos ${name}s_n1 $arm ${name}s_n2 [expr {3.0 * $scale}]]
    lappend devices {*}[mos MN${name}s_o nmos ${name}s_n2 $other rail [expr {3.0 * $scale}]]
    lappend devices {*}[mos MN${name}s_q nmos $qb $q rail [expr {3.0 * $scale}]]
    lappend devices {*}[mos MP${name}s_q pmos ${name}s_p1 $q rail [expr {2.0 * $scale}]]
    lappend devices {*}[mos MP${name}s_g pmos $qb $grant ${name}s_p1 $hold]
    lappend devices {*}[mos MP${name}s_a pmos $qb $arm ${name}s_p1 [expr {2.0 * $scale}]]
    lappend devices {*}[mos MP${name}s_o pmos $qb $other ${name}s_p1 [expr {2.0 * $scale}]]
    lappend devices {*}[nor ${name}r [list $qb clear] $q $scale]
    return $devices
}

# the driver of clkc ends the evaluation itself: a grant pulls clkc low through a
# stack with clkc two stages late, so a grant left from the last decision cannot
# end the next evaluation at its start. clkc rises through clkcn while clkcd is
# still low; once clkcd is high only a weak keeper on clkcb holds it until a grant.
proc aursar::schematic::clkc_driver {scale keeper} {
    set devices [mos MPclkc_a pmos clkc_m clkcn rail [expr {2.0 * $scale}]]
    lappend devices {*}[mos MPclkc_b pmos clkc clkcd clkc_m [expr {2.0 * $scale}]]
    lappend devices {*}[mos MPclkc_k pmos clkc clkcb rail $keeper]
    lappend devices {*}[mos MNclkc_a nmos clkc clkcn rail $scale]
    lappend devices {*}[mos MNclkc_p nmos clkc grantp clkc_g [expr {2.0 * $scale}]]
    lappend devices {*}[mos MNclkc_n nmos clkc grantn clkc_g [expr {2.0 * $scale}]]
    lappend devices {*}[mos MNclkc_d nmos clkc_g clkcd rail [expr {2.0 * $scale}]]
    return $devices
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
    set out "* written by aursar schematics (lib/aursar/schematic/): the wiring estimate logic_wiring on every net between gates of sar8_logic, for an instance named xlogic\n"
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
