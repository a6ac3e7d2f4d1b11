package ifneeded aursar::sizes 0.1 [list source [file join $dir sizes.tcl]]
package ifneeded aursar::schematic 0.1 [list source [file join $dir schematic.tcl]]
package ifneeded aursar::noisefit 0.1 [list source [file join $dir noisefit.tcl]]
