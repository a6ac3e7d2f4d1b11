lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::spec
package require aursar::sizes
package require aursar::fft

proc fail {message} {
    puts stderr "fft: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh benches/fft.tcl ?-rate MSPS? ?-stop-at-miss? ?-samples COUNT? ?-segment N? ?-jobs N? ?-reltol R?"
    exit 2
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this command from signoff or give it the environment that signoff gives"
    }
    return $::env($name)
}

# a piecewise-linear source holding one value per sample from the rising clk before
# that sample (time 0 for the warm-up) through its sampling
proc held_values {values period} {
    set points "0 [lindex $values 0]"
    set j 0
    foreach value [lrange $values 1 end] {
        incr j
        set edge [expr {$j * $period}]
        append points [format " %.6g %s %.6g %s" [expr {$edge + 50e-12}] [lindex $values $j-1] [expr {$edge + 100e-12}] $value]
    }
    return $points
}

set root [file normalize [file join [file dirname [info script]] ..]]
set rate ""
set stop_at_miss 0
set first 0
set count ""
set segment_size 8
set jobs 8
set reltol ""
set rest $argv
# an option that takes a value and stands last without one fails, rather than
# leaving its default in place
while {[llength $rest] > 0} {
    set rest [lassign $rest option]
    if {$option in {-rate -samples -segment -jobs -reltol} && [llength $rest] == 0} {
        usage
    }
    switch -- $option {
        -rate { set rest [lassign $rest rate] }
        -stop-at-miss { set stop_at_miss 1 }
        -samples { set rest [lassign $rest count] }
        -segment { set rest [lassign $rest segment_size] }
        -jobs { set rest [lassign $rest jobs] }
        -reltol { set rest [lassign $rest reltol] }
        default usage
    }
}
foreach {name value} [list jobs $jobs segment $segment_size] {
    if {![string is entier -strict $value] || $value < 1} {
        fail "-$name takes a whole number, not '$value'"
    }
}

set spec [aursar::spec::read [file join $root specs sar8.tcl]]
set sizes [aursar::sizes::read [file join $root build size sar8.tcl]]
set points [dict get $spec fft_points]
set bin [dict get $spec fin_bin]
if {$rate eq ""} {
    set rate [dict get $spec fs_msps]
}
# the segment decks at a relative tolerance of their own, for a reference run
if {$reltol ne "" && (![string is double -strict $reltol] || $reltol <= 0 || $reltol >= 0.01)} {
    fail "-reltol takes a relative tolerance above 0 and below 0.01, not '$reltol'"
}
if {![string is double -strict $rate] || $rate <= 0} {
    fail "-rate takes a rate in MS/s, not '$rate'"
}
if {$count eq ""} {
    set count $points
}
if {![string is entier -strict $count] || $count < 1 || $count > $points} {
    fail "-samples takes a count of 1 to $points, not '$count'"
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
set temperature [environment SIGNOFF_TEMP]
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# the input at -1 dBFS of the full scale that the trim code gives (a differential
# peak of beta vdd), bin 31 of 64
set trim_code [dict get $sizes trim_code]
aursar::sizes::need $sizes switch_vgs_v
set vgs [dict get $sizes switch_vgs_v]
aursar::sizes::need $sizes beta_trim_$trim_code cs_ff
set beta [dict get $sizes beta_trim_$trim_code]
set period [expr {1e-6 / $rate}]
set fin [expr {double($bin) / $points / $period}]
set amplitude [expr {pow(10.0, [dict get $spec input_dbfs] / 20.0) * $beta * $vdd}]
set kelvin [expr {$temperature + 273.15}]
set ktc_v2 [expr {1.380649e-23 * $kelvin / ([dict get $sizes cs_ff] * 1e-15)}]

# one unit normal value per sample and side, drawn by global sample index, so a
# sample has the same value in whichever segment it falls
set unitp [aursar::fft::gaussian [expr {2 * $seed}] $points]
set unitn [aursar::fft::gaussian [expr {2 * $seed + 1}] $points]

# a folder of its own for one deck, beside the kit's .spiceinit, from a template
proc deck_folder {name source} {
    global folder header netlist root
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set text [read [set channel [open [file join $root benches $source]]]][close $channel]
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] $text]
    set channel [open [file join $run run.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $run
}

# one segment deck: a tracking phase and a warm-up conversion on the sample before
# its first (the last sample of the run for the first segment), then its samples
proc write_deck {name start size stop} {
    global points bin period fin amplitude spec side_v unitp unitn vgs reltol
    set run [deck_folder $name fft.sp]

    set warm [expr {($start - 1 + $points) % $points}]
    set indices [list $warm]
    for {set j 0} {$j < $size} {incr j} {
        lappend indices [expr {$start + $j}]
    }
    # the sine at the deck's time t is the run's sine at the warm-up sample's time
    set phase [expr {fmod(360.0 * ($bin * double($warm) / $points - $fin * $period / 2.0), 360.0)}]
    set text "* written by benches/fft.tcl for samples $start to [expr {$start + $size - 1}] of the run\n"
    append text ".param period=$period samples=$size first=$start stop_at_miss=$stop\n"
    append text ".param fin=$fin amplitude=$amplitude phase=$phase vcm=[dict get $spec vcm_v] side_v=$side_v\n"
    append text ".param package_r=[dict get $spec package_r_ohm] package_l=[expr {[dict get $spec package_l_nh] * 1e-9}]\n"
    # the boot capacitors hold no charge at the operating point, so a nodeset puts
    # each top plate and boot capacitor's bottom plate at its input and each boosted
    # gate a gate drive above it, or the operating point of the whole converter can
    # fail at ff_cold
    set offset [expr {$amplitude / 2.0 * sin($phase * acos(-1.0) / 180.0)}]
    foreach side {p n} sign {1 -1} {
        set input [expr {[dict get $spec vcm_v] + $sign * $offset}]
        set boosted [format %.4f [expr {$input + $vgs}]]
        set input [format %.4f $input]
        append text ".nodeset v(xadc.xsw$side.ctop)=$boosted v(xadc.xsw$side.gate)=$boosted"
        append text " v(xadc.xsw$side.cbot)=$input v(xadc.top$side)=$input\n"
    }
    if {$reltol ne ""} {
        append text ".options reltol=$reltol\n"
    }
    append text "Vunitp unitp 0 pwl([held_values [lmap g $indices {lindex $unitp $g}] $period])\n"
    append text "Vunitn unitn 0 pwl([held_values [lmap g $indices {lindex $unitn $g}] $period])\n"
    set channel [open [file join $run segment.spice] w]
    puts -nonewline $channel $text
    close $channel
    return $run
}

# the decks as parallel workers of one thread each. Several segments run at nice 10:
# the sign-off runs the fft beside single-thread benches of 7 to 17 minutes of
# processor time each (the comparator noise bench the longest), which end the run's
# benches alone unless they have the cores first, and the segments fill the cores
# that those leave. A lone deck (the noise deck, a first conversion, or a run of one
# segment) is one long run itself and keeps nice 0. Priority changes only the order
# in which the runs get the cores, not their figures.
proc run_decks {decks} {
    global jobs
    set niceness [expr {[llength $decks] > 1 ? 10 : 0}]
    set running {}
    set pending $decks
    set failed {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $pending] > 0 && [llength $running] < $jobs} {
            set pending [lassign $pending run]
            exec sh -c "cd '$run' && /usr/bin/time -f '%U %S' -o cpu.txt nice -n $niceness ngspice -b run.sp > run.log 2>&1; echo \$? > status" &
            lappend running $run
        }
        after 2000
        set still {}
        foreach run $running {
            if {[file exists [file join $run status]]} {
                set status [string trim [read [set channel [open [file join $run status]]]][close $channel]]
                if {$status ne "0"} {
                    lappend failed "[file tail $run] (exit $status)"
                }
            } else {
                lappend still $run
            }
        }
        set running $still
    }
    if {[llength $failed] > 0} {
        fail "ngspice failed in [join $failed {, }]"
    }
}

# the processor time of the decks, user and system, in seconds
proc cpu_seconds {decks} {
    set total 0.0
    foreach run $decks {
        set text [string trim [read [set channel [open [file join $run cpu.txt]]]][close $channel]]
        if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex [split $text \n] end] -> user system]} {
            fail "[file tail $run] has no processor time"
        }
        set total [expr {$total + $user + $system}]
    }
    return $total
}

# the logs of the decks; a warm-up that missed its edge counts against the rate
proc read_decks {decks samples} {
    set logs {}
    set warmups 1
    foreach run $decks {
        set text [read [set channel [open [file join $run run.log]]]][close $channel]
        if {![regexp -line {^fft_info: warmup done (\S+)$} $text -> warm]} {
            fail "[file tail $run] has no warm-up line"
        }
        if {![string is double -strict $warm] || $warm != 1} {
            set warmups 0
        }
        if {![regexp -line {^fft_info: end$} $text]} {
            fail "[file tail $run] did not reach its end"
        }
        if {$samples} {
            lappend logs [aursar::fft::parse_log $text]
        }
    }
    return [list $logs $warmups]
}

# the noise of one side: the comparator's input-referred noise, which its own deck
# sizes from .noise at the static integration point and the integration time, and
# the sampled kT/C noise
set run [deck_folder noise fft_noise.sp]
set channel [open [file join $run noise.spice] w]
puts $channel "* written by benches/fft.tcl\n.param vcm=[dict get $spec vcm_v] ktc_v2=$ktc_v2"
close $channel
run_decks [list $run]
set text [read [set channel [open [file join $run run.log]]]][close $channel]
if {![regexp -line {^fft_noise: comparator_noise_v (\S+) integration_s (\S+) side_v (\S+)$} $text -> comparator integration side_v]} {
    fail "the noise deck printed no comparator noise line"
}
foreach value [list $comparator $integration $side_v] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "the noise deck printed '$value' where a positive figure was due"
    }
}
puts "comparator noise [format %.1f [expr {$comparator * 1e6}]] uV over [format %.1f [expr {$integration * 1e12}]] ps of integration, [format %.1f [expr {$side_v * 1e6}]] uV on each side with kT/C"

# at a rate that is not sure to hold, the first conversion runs alone first, and a
# miss there ends the run
if {$stop_at_miss} {
    set probe [write_deck first_conversion $first 0 1]
    run_decks [list $probe]
    lassign [read_decks [list $probe] 0] logs warmups
    if {!$warmups} {
        puts "fft: the first conversion missed its rising edge of clk at $rate MS/s, so the run stops there"
        puts "fs_msps = 0"
        exit 0
    }
}

set decks {}
set index 0
for {set start $first} {$start < $first + $count} {incr start $segment_size} {
    lappend decks [write_deck segment_[incr index] $start [expr {min($segment_size, $first + $count - $start)}] 0]
}
run_decks $decks
lassign [read_decks $decks 1] logs warmups

if {$reltol ne ""} {
    puts "the segment decks ran at reltol=$reltol"
}
puts [format "processor time of the decks: %.0f s for the noise deck and %.0f s for %d segments" [cpu_seconds [list [file join $folder noise]]] [cpu_seconds $decks] [llength $decks]]

set joined [aursar::fft::join $logs $count]
set codes [dict get $joined codes]
set complete [expr {[dict get $joined complete] && $warmups}]
puts "codes: $codes"

# the injected noise: each sample's values as drawn, and over a whole run the rms
# of the differences against its target
set expected {}
foreach entry [dict get $joined noise] {
    lassign $entry g
    lappend expected [list $g [expr {[lindex $unitp $g] * $side_v}] [expr {[lindex $unitn $g] * $side_v}]]
}
aursar::fft::noise_match [dict get $joined noise] $expected
set target [expr {sqrt(2.0) * $side_v}]
set differences [lmap entry [dict get $joined noise] {expr {[lindex $entry 1] - [lindex $entry 2]}}]
if {$count == $points} {
    set rms [aursar::fft::noise_check $differences $target]
    puts "injected noise [format %.1f [expr {$rms * 1e6}]] uV rms differential against [format %.1f [expr {$target * 1e6}]] uV"
}

puts "fs_msps = [expr {$complete ? $rate : 0}]"
if {$count == $points} {
    set spectrum [aursar::fft::spectrum $codes $bin]
    puts "sndr_db = [format %.2f [dict get $spectrum sndr_db]]"
    puts "sfdr_db = [format %.2f [dict get $spectrum sfdr_db]]"
    puts "enob = [format %.3f [dict get $spectrum enob]]"
}
puts "power_mw = [format %.4f [expr {[dict get $joined energy_pj] / [dict get $joined window_ns]}]]"
puts "droop_mv = [format %.3f [dict get $joined droop_mv]]"
