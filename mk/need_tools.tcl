# need_tools.tcl: stop with a message naming what is missing on this machine.
set missing {}
if {![info exists ::env(PDK_ROOT)] || ![file exists $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice]} {
    lappend missing "PDK: \$PDK_ROOT/sky130A (sky130.lib.spice) not found"
}
foreach t {ngspice magic netgen} {
    if {[auto_execok $t] eq ""} { lappend missing "tool: $t not on PATH" }
}
if {[llength $missing]} {
    foreach m $missing { puts stderr "missing $m" }
    exit 1
}
