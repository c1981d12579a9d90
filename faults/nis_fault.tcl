#!/usr/bin/env tclsh
# nis_fault.tcl: planted faults on a copy of nis_gm in build/fault/<name>/:
# cells/nis_gm.spice with the patch tests/cases/patches/nis_fault/<name>.patch
# applied (faults/plant.tcl; issue 34). A patch that no longer applies makes
# its fault NOT caught, naming the patch.
#   offset_half  the devices that set the offset of one offset pair (its Vc
#                mirror outputs) at half width: supp_blk must FAIL at a CI corner
#   halfpair     the transistors of one offset pair at half width (the
#                customer's wording; measured in the long run, see milestone1)
# Writes build/fault/nis_<name>.fault with one FAULT line. The fault counts as
# caught only if the unmodified cell passes the same check in the same run.

source [file join [file dirname [info script]] .. bench nis_gm nis_dc.tcl]
source [file join $::ROOT spec table.tcl]
source [file join $::ROOT faults plant.tcl]


# the planted copy of fault $name: cells/nis_gm.spice with the patch
# tests/cases/patches/nis_fault/<name>.patch applied (faults/plant.tcl), at
# $dst; an error naming the patch if it no longer applies
proc plant_nis {name dst} {
    file mkdir [file dirname $dst]
    plant::patch [file join $::ROOT tests cases patches nis_fault $name.patch] \
        [file join $::ROOT cells nis_gm.spice] $dst
}

# supp_blk at the CI corners (conv::ci_pvt, at each corner's supply), the good cell once and
# each fault's copy; a fault is caught if the good cell passes everywhere and
# the faulty one fails somewhere. Each copy is planted before any run: a
# patch that no longer applies voids its fault alone (err, naming the patch),
# and with no copy planted nothing is simulated. faults: {name ...}
# returns a dict name -> {goodok caught} ({err message} for a void fault)
proc supp_faults {faults} {
    set out [dict create]
    set planted {}
    foreach name $faults {
        set dir [file join $::ROOT build fault $name]
        if {[catch {plant_nis $name [file join $dir nis_gm.spice]} msg]} {
            dict set out $name [list err $msg]
        } else { lappend planted $name $dir }
    }
    if {![llength $planted]} { return $out }
    set good [dict create]
    set goodok 1
    foreach ct $conv::ci_pvt {
        lassign $ct c t
        set g [dict get [nis::analyse [nis::settings [list CORNER=$c TEMP=$t TAG=fault_good_${c}_$t CELLDIR=[file join $::ROOT cells]]]] emf supp]
        dict set good "$c $t" $g
        if {![spec::meets supp_blk $g]} { set goodok 0 }
    }
    foreach {name dir} $planted {
        set caught {}
        foreach ct $conv::ci_pvt {
            lassign $ct c t
            set r [nis::analyse [nis::settings [list CORNER=$c TEMP=$t TAG=fault_${name}_${c}_$t CELLDIR=$dir]]]
            set b [dict get $r emf supp]
            if {[dict get $r emf zc_nl] != 3} { set b missing }
            puts [format "nis fault %s at %s %s C: supp_blk good %.1f dB, faulty %s dB" $name $c $t [dict get $good "$c $t"] \
                [expr {[string is double -strict $b] ? [format %.1f $b] : $b}]]
            if {![spec::meets supp_blk $b]} { lappend caught "$c $t" }
        }
        dict set out $name [list $goodok $caught]
    }
    return $out
}

# run as a script (rx_fault.tcl applies the same offset_half patch itself)
#   nis_fault.tcl NAME... : each fault on its own copy, the good cell run once
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    # the faults, each a patch tests/cases/patches/nis_fault/<name>.patch:
    # offset_half: the devices that make the offset of one offset pair (the Vc
    #   sink on pap and the Vc source into pbn: the gates of the pair on stp)
    #   at half width
    # halfpair: the customer's wording, the transistors of one offset pair
    #   (the -2Vc pair, PMOS on stp and NMOS on sbn) at half width. Measured
    #   and printed; see docs/nis_gm.md for why the suppression does not move
    #   (scaling both devices of a pair leaves its offset unchanged): NOT
    #   caught, on the unmet list (spec/unmet.tcl) until a check catches it.
    set known {offset_half halfpair}
    set faults {}
    foreach name $argv {
        if {$name ni $known} { puts stderr "nis_fault: unknown fault '$name' (known: $known)"; exit 2 }
        lappend faults $name
    }
    if {![llength $faults]} { puts stderr "usage: nis_fault.tcl NAME... (known: $known)"; exit 2 }
    if {[catch {supp_faults $faults} res]} {
        set res [dict create]
        foreach name $faults { dict set res $name [list err $::errorInfo] }
    }
    foreach name $faults {
        lassign [dict get $res $name] goodok caught
        if {$goodok eq "err"} {
            set line "FAULT $name NOT caught (the fault run failed: [lindex [split $caught \n] 0])"
        } elseif {!$goodok} {
            set line "FAULT $name NOT caught (the good cell fails supp_blk too)"
        } elseif {[llength $caught]} {
            set line "FAULT $name caught by supp_blk"
        } else {
            set line "FAULT $name NOT caught"
        }
        set f [open [file join $::ROOT build fault nis_$name.fault] w]; puts $f $line; close $f
        puts $line
    }
}
