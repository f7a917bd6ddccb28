package ifneeded borsamp 0.1 [list apply {{dir} {
    foreach file {kit constants spec capacitor switch clock predict example size parasitics} {
        source [file join $dir $file.tcl]
    }
    package provide borsamp 0.1
}} $dir]
