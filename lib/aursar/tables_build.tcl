# the workers run this file alone, so it finds its own package folder
lappend auto_path [file dirname [file normalize [info script]]]
package require aursar::kit

namespace eval aursar::tables_build {
    variable script [file normalize [info script]]
    variable devices {nmos pmos}
    variable corners [aursar::kit::get ihp-sg13g2 corners]
    variable temperatures [aursar::kit::get ihp-sg13g2 temperatures]
    variable lengths_um {0.13 0.18 0.26 0.5 1}
    variable vsb_v {0 0.3 0.6 0.9 1.2}
    variable vds_v {0.1 0.3 0.6 0.9 1.2}
    variable vgs_step_v 0.025
    variable vgs_points 49
    variable width_um 2
    variable triode_vds_v 0.005
    # the operating-point capacitances of the kit's PSP model leave out the gate
    # overlaps, which cgsol and cgdol carry; the table adds them back
    variable saturation_vectors {ids gm gds cgg cgs cgd cdd cjd cjs vth sid cgsol cgdol}
    variable header {l_um vsb_v vds_v vgs_v id_a_um gm_id gds_id cgg_f_um cgs_f_um cgd_f_um cdd_f_um cjd_f_um cjs_f_um vth_v ron_ohm_um sid_a2hz_um}
}

proc aursar::tables_build::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc aursar::tables_build::kit_folder {} {
    return [file join [pdk_root] ihp-sg13g2 libs.tech ngspice]
}

proc aursar::tables_build::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gives no core count; pass -jobs N"
    }
    return $count
}

# fail before any run when a tool or a kit file is missing
proc aursar::tables_build::check_tools {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set kit [kit_folder]
    foreach name {.spiceinit models/cornerMOSlv.lib osdi/psp103.osdi} {
        if {![file readable [file join $kit $name]]} {
            error "the kit file [file join $kit $name] cannot be read (PDK_ROOT=[pdk_root])"
        }
    }
}

proc aursar::tables_build::runs {} {
    variable devices
    variable corners
    variable temperatures
    set result {}
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                lappend result [list $device $corner $temperature]
            }
        }
    }
    return $result
}

proc aursar::tables_build::run_name {device corner temperature} {
    return ${device}_${corner}_$temperature
}

proc aursar::tables_build::vgs_grid {} {
    variable vgs_step_v
    variable vgs_points
    set result {}
    for {set i 0} {$i < $vgs_points} {incr i} {
        lappend result [format %.6g [expr {$i * $vgs_step_v}]]
    }
    return $result
}

proc aursar::tables_build::instance {device role k} {
    return @n.x$role$k.nsg13_lv_$device
}

# columns of one output file after the scale: per length the saturation vectors, then the triode gds
proc aursar::tables_build::vector_list {device} {
    variable lengths_um
    variable saturation_vectors
    set result {}
    for {set k 1} {$k <= [llength $lengths_um]} {incr k} {
        foreach vector $saturation_vectors {
            lappend result "[instance $device s $k]\[$vector\]"
        }
        lappend result "[instance $device t $k]\[gds\]"
    }
    return $result
}

# a pmos sees every voltage mirrored, with its source kept at ground
proc aursar::tables_build::deck {device corner temperature} {
    variable lengths_um
    variable vsb_v
    variable vds_v
    variable vgs_step_v
    variable vgs_points
    variable width_um
    variable triode_vds_v
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set vgs_last [format %.6g [expr {$sign * $vgs_step_v * ($vgs_points - 1)}]]
    set vgs_step [format %.6g [expr {$sign * $vgs_step_v}]]
    set vectors [join [vector_list $device]]

    set text "tables sweep sg13_lv_$device, mos_$corner, $temperature C\n"
    append text ".lib cornerMOSlv.lib mos_$corner\n.temp $temperature\n"
    append text "Vg g 0 0\nVd d 0 0\n"
    append text "Vt t 0 [format %.6g [expr {$sign * $triode_vds_v}]]\n"
    append text "Vb b 0 0\n"
    set k 0
    foreach l $lengths_um {
        incr k
        append text "Xs$k d g 0 b sg13_lv_$device w=${width_um}u l=${l}u ng=1\n"
        append text "Xt$k t g 0 b sg13_lv_$device w=${width_um}u l=${l}u ng=1\n"
    }

    append text ".control\nset num_threads=1\nset wr_singlescale\nsave $vectors\n"
    set i 0
    foreach vsb $vsb_v {
        set j 0
        foreach vds $vds_v {
            set vb [format %.6g [expr {-$sign * $vsb}]]
            set vd [format %.6g [expr {$sign * $vds}]]
            append text "alter vb dc = $vb\nalter vd dc = $vd\n"
            append text "dc vg 0 $vgs_last $vgs_step\n"
            append text "wrdata out_${i}_$j.txt $vectors\n"
            append text "destroy all\n"
            incr j
        }
        incr i
    }
    append text ".endc\n.end\n"
    return $text
}

proc aursar::tables_build::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# rows of one output file, each with the scale and all vectors
proc aursar::tables_build::read_output {path device} {
    variable vgs_points
    variable lengths_um
    variable saturation_vectors
    if {![file readable $path]} {
        error "ngspice wrote no [file tail $path]"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    # ngspice writes nan and inf as words; any letter but an exponent marks one
    if {[regexp {[^-+0-9.eE \t\n]} $text]} {
        error "[file tail $path] holds a value that is not a finite number"
    }
    set lines [split $text \n]
    if {[llength $lines] != $vgs_points} {
        error "[file tail $path] has [llength $lines] rows where $vgs_points are expected"
    }
    set columns [expr {1 + [llength $lengths_um] * ([llength $saturation_vectors] + 1)}]
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set rows {}
    foreach line $lines vgs [vgs_grid] {
        if {[llength $line] != $columns} {
            error "[file tail $path] has a row of [llength $line] columns where $columns are expected"
        }
        if {abs([lindex $line 0] - $sign * $vgs) > 1e-9} {
            error "[file tail $path] has gate voltage [lindex $line 0] where [expr {$sign * $vgs}] is expected"
        }
        lappend rows $line
    }
    return $rows
}

proc aursar::tables_build::table_text {run_folder device corner temperature} {
    variable lengths_um
    variable vsb_v
    variable vds_v
    variable width_um
    variable header
    variable saturation_vectors
    set vgs_values [vgs_grid]
    set stride [expr {[llength $saturation_vectors] + 1}]
    set row_format "%s %s %s %s[string repeat " %.6g" 12]\n"

    for {set i 0} {$i < [llength $vsb_v]} {incr i} {
        for {set j 0} {$j < [llength $vds_v]} {incr j} {
            set output($i,$j) [read_output [file join $run_folder out_${i}_$j.txt] $device]
        }
    }

    set body ""
    set k 0
    foreach l $lengths_um {
        set first [expr {1 + $k * $stride}]
        set i 0
        foreach vsb $vsb_v {
            set j 0
            foreach vds $vds_v {
                foreach row $output($i,$j) vgs $vgs_values {
                    lassign [lrange $row $first [expr {$first + $stride - 1}]] \
                        ids gm gds cgg cgs cgd cdd cjd cjs vth sid cgsol cgdol triode_gds
                    set ids [expr {abs($ids)}]
                    if {$ids == 0} {
                        error "zero drain current at l=$l vsb=$vsb vds=$vds vgs=$vgs"
                    }
                    if {$triode_gds == 0} {
                        error "zero triode conductance at l=$l vsb=$vsb vds=$vds vgs=$vgs"
                    }
                    append body [format $row_format $l $vsb $vds $vgs \
                        [expr {$ids / $width_um}] \
                        [expr {abs($gm) / $ids}] \
                        [expr {abs($gds) / $ids}] \
                        [expr {(abs($cgg) + abs($cgsol) + abs($cgdol)) / $width_um}] \
                        [expr {(abs($cgs) + abs($cgsol)) / $width_um}] \
                        [expr {(abs($cgd) + abs($cgdol)) / $width_um}] \
                        [expr {(abs($cdd) + abs($cgdol)) / $width_um}] \
                        [expr {abs($cjd) / $width_um}] \
                        [expr {abs($cjs) / $width_um}] \
                        [expr {abs($vth)}] \
                        [expr {$width_um / abs($triode_gds)}] \
                        [expr {$sid / $width_um}]]
                }
                incr j
            }
            incr i
        }
        incr k
    }

    # an overflow in expr gives Inf rather than an error
    if {[regexp {[^-+0-9.e \n]} $body]} {
        error "a table value is not a finite number"
    }
    set text "# written by aursar tables (lib/aursar/tables_build.tcl) from ngspice:"
    append text " sg13_lv_$device w=${width_um}u ng=1, mos_$corner, $temperature C\n"
    append text [join $header " "] \n $body
    return $text
}

# the table appears under its own name only once it is complete
proc aursar::tables_build::write_table {folder run_folder device corner temperature} {
    set text [table_text $run_folder $device $corner $temperature]
    set path [file join $folder [run_name $device $corner $temperature].tsv]
    write_file $path.part $text
    file rename -force $path.part $path
    return $path
}

# one run inside a worker process: deck, ngspice, table
proc aursar::tables_build::work {folder device corner temperature} {
    set name [run_name $device $corner $temperature]
    set run_folder [file join $folder run $name]
    file delete -force $run_folder
    file mkdir $run_folder
    file copy [file join [kit_folder] .spiceinit] $run_folder
    write_file [file join $run_folder deck.sp] [deck $device $corner $temperature]

    # ngspice reads .spiceinit from its working folder
    set started [clock milliseconds]
    cd $run_folder
    if {[catch {exec env PDK=ihp-sg13g2 PDK_ROOT=[pdk_root] ngspice -b deck.sp >& ngspice.log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set reason "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set reason "ngspice was killed by [lindex $code 2]"}
            default {set reason "ngspice failed: $message"}
        }
        error "$reason, see [file join $run_folder ngspice.log]"
    }
    set simulated [clock milliseconds]
    set path [write_table $folder $run_folder $device $corner $temperature]
    set finished [clock milliseconds]
    return [list $path [expr {($simulated - $started) / 1000.0}] [expr {($finished - $simulated) / 1000.0}]]
}

proc aursar::tables_build::launch {run} {
    variable state
    variable script
    set channel [open |[list [info nameofexecutable] $script $state(folder) {*}$run 2>@1] r]
    fconfigure $channel -blocking 0
    set state(run,$channel) [list $run ""]
    incr state(running)
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc aursar::tables_build::start_next {} {
    variable state
    if {[llength $state(pending)] == 0} return
    set state(pending) [lassign $state(pending) next]
    if {[catch {launch $next} message]} {
        lappend state(failures) "table [run_name {*}$next]: $message"
        set state(pending) {}
    }
}

proc aursar::tables_build::collect {channel} {
    variable state
    lassign $state(run,$channel) run output
    append output [read $channel]
    if {![eof $channel]} {
        set state(run,$channel) [list $run $output]
        return
    }

    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    unset state(run,$channel)
    incr state(running) -1
    set name [run_name {*}$run]
    set output [string trim $output]
    if {$failed || [llength $output] != 3} {
        if {$output eq ""} {
            set output "the worker printed nothing"
        }
        lappend state(failures) "table $name: $output"
        set state(pending) {}
    } else {
        lassign $output path simulation conversion
        set state(simulation_seconds) [expr {$state(simulation_seconds) + $simulation}]
        set state(conversion_seconds) [expr {$state(conversion_seconds) + $conversion}]
        puts [format "table %s  ngspice %.1f s, table %.1f s" \
            [file join $state(given) [file tail $path]] $simulation $conversion]
        flush stdout
    }

    start_next
    if {$state(running) == 0} {
        set state(done) 1
    }
}

# runs go to worker processes, which keeps the table conversion off this event loop
proc aursar::tables_build::build {folder {jobs ""}} {
    variable state
    if {$jobs eq ""} {
        set jobs [cores]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, got '$jobs'"
    }
    check_tools
    file mkdir [file join $folder run]

    array unset state
    array set state [list given $folder folder [file normalize $folder] pending [runs] running 0 failures {} done 0 \
        simulation_seconds 0.0 conversion_seconds 0.0]
    set started [clock milliseconds]
    while {$state(running) < $jobs && [llength $state(pending)] > 0} {
        start_next
    }
    if {$state(running) > 0} {
        vwait [namespace current]::state(done)
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    if {[llength $state(failures)] > 0} {
        error [join $state(failures) \n]
    }
    puts [format "tables: %d in %.1f s wall, %.1f core-seconds (ngspice %.1f, table writing %.1f) with -jobs %d" \
        [llength [runs]] $wall [expr {$state(simulation_seconds) + $state(conversion_seconds)}] \
        $state(simulation_seconds) $state(conversion_seconds) $jobs]
}

package provide aursar::tables_build 0.1

# started as a worker by build: folder device corner temperature
if {[info exists ::argv0] && [file normalize $::argv0] eq $aursar::tables_build::script} {
    if {[catch {aursar::tables_build::work {*}$::argv} result]} {
        puts $result
        exit 1
    }
    puts $result
}
