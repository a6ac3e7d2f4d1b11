package require tcltest

namespace eval ::predictions_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::spec
    package require aursar::sizes
    package require aursar::size

    variable tables [file join $root build tables]
    variable sizes_path [file join $root build size sar8.tcl]
    variable spec_path [file join $root specs sar8.tcl]

    proc pdk_root {} {
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            return $::env(PDK_ROOT)
        }
        return /opt/pdk
    }

    proc spec {} {
        variable spec_path
        return [aursar::spec::read $spec_path]
    }

    proc sizes {} {
        variable sizes_path
        set sizes [aursar::sizes::read $sizes_path]
        aursar::sizes::need $sizes unit_side_um cs_ff switch_w_um switch_ng switch_l_um switch_vgs_v \
            l_um input_w_um input_ng
        return $sizes
    }

    # within 25 %, so that a factor of 2 in either the tool or the bench fails
    proc agree {name prediction simulation unit scale} {
        foreach {role value} [list prediction $prediction ngspice $simulation] {
            if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
                error "$name: the $role '$value' is not a positive number, outside 25 %"
            }
        }
        set ratio [expr {double($prediction) / $simulation}]
        set text [format "%s: prediction %s, ngspice %s, ratio %.3f" $name \
            [string trim [format "%.4g %s" [expr {$prediction * $scale}] $unit]] \
            [string trim [format "%.4g %s" [expr {$simulation * $scale}] $unit]] $ratio]
        if {abs($ratio - 1.0) > 0.25} {
            error "$text, outside 25 %"
        }
        return $text
    }

    # one ngspice run in build/prediction/NAME, beside the kit's .spiceinit and its parameters
    proc simulate {name deck parameters} {
        variable root
        if {[auto_execok ngspice] eq ""} {
            error "$name: ngspice is not on the PATH"
        }
        set folder [file join $root build prediction $name]
        file delete -force $folder
        file mkdir $folder
        file copy [file join [pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        file copy [file join $root benches prediction $deck] [file join $folder deck.sp]
        set channel [open [file join $folder params.spice] w]
        dict for {key value} $parameters {
            puts $channel ".param $key = $value"
        }
        close $channel

        # ngspice reads .spiceinit from its working folder
        set here [pwd]
        cd $folder
        set failed [catch {
            exec env PDK=ihp-sg13g2 PDK_ROOT=[pdk_root] ngspice -b deck.sp >& ngspice.log
        } message options]
        cd $here
        set log [file join $folder ngspice.log]
        if {$failed} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                error "$name: ngspice exited with status [lindex $code 2], see $log"
            }
            error "$name: ngspice failed ($message), see $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc figure {name text key} {
        if {![regexp -line "^$key = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "$name: ngspice printed no $key"
        }
        return $value
    }

    proc switch_parameters {sizes} {
        return [dict create \
            switch_w [dict get $sizes switch_w_um]u \
            switch_l [dict get $sizes switch_l_um]u \
            switch_ng [dict get $sizes switch_ng] \
            switch_vgs [dict get $sizes switch_vgs_v]]
    }

    # side of a square MIM capacitor of the given capacitance, on the kit grid
    proc mim_side_um {kit capacitance_f} {
        set grid [aursar::kit::get $kit grid_um]
        return [format %.3f [expr {round([aursar::size::mim_side_um $kit $capacitance_f] / $grid) * $grid}]]
    }

    test agree-bounds {a ratio just past 25 % on either side fails, one just inside passes} -body {
        set outcomes {}
        foreach prediction {0.7499 0.7501 1.2499 1.2501} {
            lappend outcomes [expr {[catch {agree bounds $prediction 1.0 V 1}] ? "fails" : "passes"}]
        }
        set outcomes
    } -result {fails passes passes fails}

    test agree-message {a factor of 2 and a missing figure fail with the words of the fault entry} -body {
        set messages {}
        foreach simulation {0.5 {}} {
            catch {agree message 1.0 $simulation V 1} text
            lappend messages [string match {*outside 25 %} $text]
        }
        set messages
    } -result {1 1}

    test ktc-203 {kT/C of 100 fF at 300 K is 203.5 uV rms} -body {
        set noise [expr {[aursar::size::ktc_noise_v 100e-15 300.0] * 1e6}]
        if {abs($noise - 203.5) > 0.5} {
            error [format "kT/C of 100 fF at 300 K: %.2f uV where 203.5 uV is expected" $noise]
        }
        format ok
    } -result ok

    test ktc-noise {the sampled noise of the tracking network at tt and 27 C} -body {
        set sizes [sizes]
        set cs [expr {[dict get $sizes cs_ff] * 1e-15}]
        set parameters [switch_parameters $sizes]
        dict set parameters cs [dict get $sizes cs_ff]f
        set text [simulate ktc_noise ktc_noise.sp $parameters]
        set simulated [expr {[figure ktc-noise $text noise_uv] * 1e-6}]
        set predicted [aursar::size::ktc_noise_v $cs [aursar::size::kelvin 27]]
        puts [agree ktc-noise $predicted $simulated uV 1e6]
        format ok
    } -result ok

    test tau {the tracking time constant at ss and 125 C at the top of the input range} -body {
        variable tables
        set spec [spec]
        set sizes [sizes]
        set vin [dict get [aursar::size::basics $spec] source_high_v]
        set cs [expr {[dict get $sizes cs_ff] * 1e-15}]
        set parameters [switch_parameters $sizes]
        dict set parameters cs [dict get $sizes cs_ff]f
        dict set parameters vin $vin
        set text [simulate switch_tau switch_tau.sp $parameters]
        set simulated [expr {[figure tau $text tau_ns] * 1e-9}]
        set predicted [aursar::size::switch_tau_s $tables $spec ss 125 $vin \
            [dict get $sizes switch_w_um] [dict get $sizes switch_vgs_v] $cs]
        puts [agree tau $predicted $simulated ns 1e9]
        format ok
    } -result ok

    # the effective-current model that times every gate, buffer and delay of the logic
    test logic-fo4 {the unit inverter of the logic into four of its kind at ss and 125 C} -body {
        variable tables
        set spec [spec]
        set sizes [aursar::sizes::read $::predictions_test::sizes_path]
        aursar::sizes::need $sizes gate_nmos_w_um gate_pmos_w_um
        set parameters [dict create gate_nmos_w [dict get $sizes gate_nmos_w_um]u gate_pmos_w [dict get $sizes gate_pmos_w_um]u]
        set text [simulate logic_fo4 logic_fo4.sp $parameters]
        set simulated [expr {[figure logic-fo4 $text fo4_ps] * 1e-12}]
        set corner [aursar::size::tables_at $tables ss 125]
        set model [aursar::size::gate_model $corner [dict get $spec kit] [dict get $spec vdd_v] \
            [dict get $sizes gate_nmos_w_um] [dict get $sizes gate_pmos_w_um]]
        set predicted [aursar::size::stage_s $model 1 [expr {4 * [dict get $model cin_f]}]]
        puts [agree logic-fo4 $predicted $simulated ps 1e12]
        format ok
    } -result ok

    # Catt takes what the target leaves of the array and the devices that the tool sees;
    # the array has 32 units, because the comparator's input gate alone takes more than
    # the target leaves of 16
    test beta {the attenuation of a 32-unit array with its top-plate devices at tt and 27 C} -body {
        variable tables
        set spec [spec]
        set sizes [sizes]
        set kit [dict get $spec kit]
        set target [dict get [aursar::size::basics $spec] beta]
        set unit_side [dict get $sizes unit_side_um]
        set cdac [expr {32 * [aursar::size::mim_capacitance $kit $unit_side]}]
        lassign [aursar::size::top_plate_device_f $spec $tables \
            [dict get $sizes input_w_um] [dict get $sizes switch_w_um]] gate switch
        set cdev [expr {$gate + $switch}]
        set catt_side [mim_side_um $kit [expr {$cdac / $target - $cdac - $cdev}]]
        set catt [aursar::size::mim_capacitance $kit $catt_side]
        set predicted [aursar::size::beta $cdac $cdev $catt]

        set parameters [switch_parameters $sizes]
        dict set parameters unit_side ${unit_side}u
        dict set parameters catt_side ${catt_side}u
        dict set parameters input_w [dict get $sizes input_w_um]u
        dict set parameters input_l [dict get $sizes l_um]u
        dict set parameters input_ng [dict get $sizes input_ng]
        set text [simulate beta_ac beta_ac.sp $parameters]
        set simulated [figure beta $text beta]
        set cdev_ac [expr {[figure beta $text cdev_ff] * 1e-15}]
        puts [format "beta: Cdac %.2f fF, Catt %.2f fF (side %s um); Cdev from the tool %.2f fF (gate %.2f, switch %.2f), from AC %.2f fF" \
            [expr {$cdac * 1e15}] [expr {$catt * 1e15}] $catt_side [expr {$cdev * 1e15}] \
            [expr {$gate * 1e15}] [expr {$switch * 1e15}] [expr {$cdev_ac * 1e15}]]
        puts [agree beta $predicted $simulated {} 1]
        format ok
    } -result ok

    cleanupTests
}
namespace delete ::predictions_test
