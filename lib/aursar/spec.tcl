package require aursar::kit

namespace eval aursar::spec {
    # key, then kind, least and greatest
    variable keys {
        kit                       {name {} {}}
        bits                      {integer 4 12}
        vdd_v                     {number 0.8 1.5}
        vcm_v                     {number 0.1 1.4}
        fs_msps                   {number 1 1000}
        fs_target_msps            {number 1 2000}
        full_scale_vppd           {number 0.1 3.0}
        fft_points                {integer 16 4096}
        fin_bin                   {integer 1 2047}
        input_dbfs                {number -20 0}
        comparator_noise_lsb      {number 0.01 1}
        comparator_integration_ps {number 10 1000}
        comparator_decision_ps    {number 10 10000}
        comparator_wiring_x_ff    {number 0 100}
        comparator_wiring_latch_ff {number 0 100}
        sampled_noise_lsb         {number 0.01 1}
        matching_lsb              {number 0.01 1}
        switch_distortion_lsb     {number 0.01 4}
        boot_cap_ff               {number 10 5000}
        boot_parasitic_ff         {number 0 2000}
        top_plate_wiring_ff       {number 0 1000}
        top_plate_wiring_max_ff   {number 0 1000}
        trim_bits                 {integer 1 6}
        dac_settling_ps           {number 10 10000}
        dac_settling_lsb          {number 0.01 1}
        output_load_ff            {number 0 1000}
        logic_wiring_ff           {number 0 100}
        package_l_nh              {number 0 100}
        package_r_ohm             {number 0 100}
        droop_mv                  {number 0.01 100}
        conversion_charge_fc      {number 1 1000000}
        return_charge_fc          {number 0 1000000}
        comparator_charge_fc      {number 0 100000}
    }
}

proc aursar::spec::check_value {key value} {
    variable keys
    lassign [dict get $keys $key] kind least greatest

    # Tcl reads an integer with a leading zero as octal, so 010 would be taken as 8
    if {$kind ne "name" && [regexp {^\s*[-+]?0[0-9]} $value]} {
        error "$key has a leading zero: '$value'"
    }
    switch -- $kind {
        name {
            aursar::kit::get $value nmos
            return
        }
        integer {
            if {![string is entier -strict $value]} {
                error "$key is not an integer: '$value'"
            }
        }
        number {
            if {![string is double -strict $value] || $value != $value} {
                error "$key is not a number: '$value'"
            }
        }
    }
    if {$value < $least || $value > $greatest} {
        error "$key = $value is out of range $least to $greatest"
    }
}

# relations between keys that no single range can hold
proc aursar::spec::check_relations {spec} {
    dict with spec {}
    if {$vcm_v >= $vdd_v} {
        error "vcm_v = $vcm_v must lie below vdd_v = $vdd_v"
    }
    if {$full_scale_vppd > 2.0 * $vdd_v} {
        error "full_scale_vppd = $full_scale_vppd exceeds 2 x vdd_v"
    }
    if {$fs_target_msps < $fs_msps} {
        error "fs_target_msps = $fs_target_msps lies below fs_msps = $fs_msps"
    }
    if {$fft_points & ($fft_points - 1)} {
        error "fft_points = $fft_points is not a power of two"
    }
    if {$fin_bin >= $fft_points / 2} {
        error "fin_bin = $fin_bin must lie below fft_points / 2"
    }
    if {$top_plate_wiring_max_ff < $top_plate_wiring_ff} {
        error "top_plate_wiring_max_ff = $top_plate_wiring_max_ff lies below top_plate_wiring_ff"
    }
    set swing [expr {$full_scale_vppd / 4.0}]
    if {$vcm_v - $swing < -1e-9 || $vcm_v + $swing > $vdd_v + 1e-9} {
        error "vcm_v = $vcm_v leaves no room for a swing of $swing V on each side"
    }
}

# a specification is a Tcl dict; lines that start with '#' are comments
proc aursar::spec::parse {text {source specification}} {
    variable keys
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {llength $body} count] || $count % 2} {
        error "$source is not a dict of keys and values"
    }
    set spec [dict create]
    foreach {key value} $body {
        if {![dict exists $keys $key]} {
            error "$source: unknown key $key"
        }
        if {[dict exists $spec $key]} {
            error "$source: $key given twice"
        }
        dict set spec $key $value
    }
    foreach key [dict keys $keys] {
        if {![dict exists $spec $key]} {
            error "$source: missing key $key"
        }
    }
    # the kit first, so that every later message can trust it
    if {[catch {check_value kit [dict get $spec kit]} message]} {
        error "$source: kit: $message"
    }
    dict for {key value} $spec {
        if {[catch {check_value $key $value} message]} {
            error "$source: $message"
        }
    }
    if {[catch {check_relations $spec} message]} {
        error "$source: $message"
    }
    return $spec
}

proc aursar::spec::read {path} {
    if {![file readable $path]} {
        error "specification $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

package provide aursar::spec 0.1
