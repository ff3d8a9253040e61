source [file join [file dirname [info script]] .. tools mim.tcl]

# The filter's levels come from the harness that every whole-filter bench includes,
# and its cells, extracted where drawn, from the netlist of this run.
set harness [file join [pwd] benches harness.spice]
set handle [open $harness]
set paths [list $::env(SIGNOFF_NETLIST)]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
        lappend paths [file normalize [file join [file dirname $harness] $path]]
    }
}
close $handle

set areas [mim::areas [mim::subcircuits $paths] cicbiquad]
if {![llength $areas]} {
    error "no cap_cmim in the filter"
}
puts "mim_area_um2 = [format %.6g [tcl::mathfunc::round [expr [join $areas +]]]]"
puts "mim_largest_um2 = [format %.6g [tcl::mathfunc::max {*}$areas]]"
puts "mim_devices = [llength $areas]"
