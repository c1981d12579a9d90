# need_tools.tcl: stop with a message naming what is missing on this machine.
set missing {}
if {![info exists ::env(PDK_ROOT)] || ![file exists $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice]} {
    lappend missing "PDK: \$PDK_ROOT/sky130A (sky130.lib.spice) not found"
}
# patch: GNU patch applies the planted test bugs (tests/cases/patches/,
# faults/plant.tcl); git: the unmet list's recorded attempts
foreach t {ngspice magic netgen patch git} {
    if {[auto_execok $t] eq ""} { lappend missing "tool: $t not on PATH" }
}
# tcllib: md5, the references' fingerprint (bench/rx/rx_warm.tcl)
if {[catch {package require md5}]} { lappend missing "tcllib: package md5 not found by tclsh" }
if {[llength $missing]} {
    foreach m $missing { puts stderr "missing $m" }
    exit 1
}
