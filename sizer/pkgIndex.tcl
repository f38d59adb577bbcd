package ifneeded readoutsizer 0.1 [list apply {{dir} {
    foreach file {sizes.tcl template.tcl corners.tcl tables.tcl lookup.tcl spec.tcl size.tcl verify.tcl enc.tcl enc_bench.tcl pulse.tcl} {
        uplevel #0 [list source -encoding utf-8 [file join $dir $file]]
    }
    package provide readoutsizer 0.1
}} $dir]
