# Shared test helpers

# Reuse the build that make made, or size into a scratch folder
proc sized_build {root scratch} {
    if {[info exists ::env(CUNLINK_BUILD)] && [file exists [file join $::env(CUNLINK_BUILD) supply_tile sizing.tcl]]} {
        return $::env(CUNLINK_BUILD)
    }
    set build [file join $scratch build]
    exec [file join $root bin cunlink] size [file join $root specs supply_tile.tcl] --build $build
    return $build
}
