namespace eval aursar::kit {
    # facts of each kit that the derivations use; MIM figures are those of the
    # kit's cap_cmim model and rules MIM.a and MIM.f, diffusion lengths those
    # that the MOS subcircuits use for their junction areas (z1 and z2)
    variable kits {
        ihp-sg13g2 {
            nmos sg13_lv_nmos
            pmos sg13_lv_pmos
            corners {tt ss ff sf fs}
            temperatures {-40 27 125}
            l_min_um 0.13
            w_min_um 0.15
            grid_um 0.005
            mim_area_f_um2 1.5e-15
            mim_perimeter_f_um 40e-18
            mim_mismatch_um 0.01
            mim_min_area_um2 1.30
            mim_min_side_um 1.14
            diffusion_end_um 0.34
            diffusion_inner_um 0.38
        }
    }
}

proc aursar::kit::names {} {
    variable kits
    return [dict keys $kits]
}

proc aursar::kit::get {kit key} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "kit $kit is not known (known: [join [names] {, }])"
    }
    return [dict get $kits $kit $key]
}

package provide aursar::kit 0.1
