# xtol.tcl: the tolerances of the independent second measurements (XCHECK).
#
# A tolerance lives in the plan, beside the `xcheck` declaration it belongs to
# (spec/plan_test.tcl, spec/plan_long.tcl), never in the record a bench writes (issue 25):
#   xcheck <id> <corner> <temp> <view> ?<route>? tol <x>
#     x   a number: |a - b| allowed, in the row's unit
#         <n>%: a fraction of |b| (the second route's value), e.g. 10%
#     route: the second route's name where a figure has more than one
#         (e.g. ref10), '-' or left out where none is given
# checks/spec_check.tcl judges every XCHECK record with the tolerance of its
# key {id corner temp view route} from the plans; the drivers that plant
# errors in the cross-checks (faults/rx_xfault.tcl, faults/lo_xfault.tcl,
# faults/nis_xfault.tcl, faults/tia_xfault.tcl: patched copies of the
# benches, tests/cases/patches/) read the same one here.
namespace eval xtol {
    variable T [dict create]
    variable loaded 0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
# the arguments after <view> of an xcheck declaration: {route tol}
proc xtol::parse {id args} {
    switch [llength $args] {
        2 { lassign $args k tol; set route - }
        3 { lassign $args route k tol }
        default { error "xcheck $id: expected ?route? tol <x>, got '$args'" }
    }
    if {$k ne "tol"} { error "xcheck $id: expected 'tol <x>' (the tolerance lives in the plan), got '$args'" }
    check $id $tol
    return [list $route $tol]
}
# a tolerance: a finite number >= 0, or a percentage of |b|
proc xtol::check {id tol} {
    set n [expr {[string match *% $tol] ? [string range $tol 0 end-1] : $tol}]
    if {![string is double -strict $n] || $n != $n || $n < 0 || $n > 1e300} {
        error "xcheck $id: tolerance '$tol' is not a number >= 0 or a percentage"
    }
}
# |a - b| allowed for tolerance spec tol and second-route value b
proc xtol::value {tol b} {
    if {[string match *% $tol]} {
        return [expr {[string range $tol 0 end-1] / 100.0 * abs($b)}]
    }
    return [expr {double($tol)}]
}
# the declarations of the project's plans (make test's and make's)
proc xtol::load {} {
    variable T; variable loaded; variable root
    if {$loaded} return
    namespace eval ::xtol::p {}
    proc ::xtol::p::need {args} {}
    proc ::xtol::p::fault {args} {}
    proc ::xtol::p::xcheck {id corner temp view args} {
        lassign [::xtol::parse $id {*}$args] route tol
        ::xtol::declare [list $id $corner $temp $view $route] $tol
    }
    foreach f [list [file join $root spec plan_test.tcl] [file join $root spec plan_long.tcl]] {
        namespace eval ::xtol::p [list source $f]
    }
    set loaded 1
}
proc xtol::declare {key tol} {
    variable T
    if {[dict exists $T $key] && [dict get $T $key] ne $tol} {
        error "xcheck $key declared with two tolerances ([dict get $T $key], $tol)"
    }
    dict set T $key $tol
}
# the tolerance spec of key {id corner temp view route}; an error if no plan
# declares it
proc xtol::spec {id corner temp view {route -}} {
    variable T
    load
    set key [list $id $corner $temp $view $route]
    if {![dict exists $T $key]} { error "no plan declares the XCHECK $key (spec/plan_test.tcl, spec/plan_long.tcl: xcheck ... tol <x>)" }
    return [dict get $T $key]
}
# |a - b| allowed for key and second-route value b
proc xtol::abs {id corner temp view route b} {
    value [spec $id $corner $temp $view $route] $b
}
