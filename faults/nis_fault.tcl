#!/usr/bin/env tclsh
# nis_fault.tcl: planted faults on a copy of nis_gm in build/fault/<name>/.
#   offset_half  the devices that set the offset of one offset pair (its Vc
#                mirror outputs) at half width: supp_blk must FAIL at a CI corner
#   halfpair     the transistors of one offset pair at half width (the
#                customer's wording; measured in the long run, see milestone1)
# Writes build/fault/nis_<name>.fault with one FAULT line. The fault counts as
# caught only if the unmodified cell passes the same check in the same run.

source [file join [file dirname [info script]] .. bench nis_gm nis_dc.tcl]
source [file join $::ROOT spec table.tcl]


# copy $src to $dst, scaling the W (and nf) of the named devices by $k
proc plant_scale {src dst devices k} {
    set f [open $src]; set t [read $f]; close $f
    set n 0
    set out {}
    foreach line [split $t \n] {
        set dev [lindex $line 0]
        if {[lsearch -exact $devices $dev] >= 0 && [regexp {^(.*)W=(\S+)(.*)nf=(\S+)(.*)$} $line -> h w m nf tl]} {
            set nf2 [expr {max(1, int($nf * $k))}]
            set line "${h}W=[expr {$w * $k}]${m}nf=$nf2$tl"
            incr n
        }
        lappend out $line
    }
    if {$n != [llength $devices]} { error "fault not planted: found $n of the devices $devices in $src" }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
}

# supp_blk at the CI corners (conv::ci_pvt, at each corner's supply), the good cell once and
# each fault's copy; a fault is caught if the good cell passes everywhere and
# the faulty one fails somewhere. faults: {name devices k ...}
# returns a dict name -> {goodok caught}
proc supp_faults {faults} {
    set good [dict create]
    set goodok 1
    foreach ct $conv::ci_pvt {
        lassign $ct c t
        set g [dict get [nis::analyse [nis::settings [list CORNER=$c TEMP=$t TAG=fault_good_${c}_$t CELLDIR=[file join $::ROOT cells]]]] emf supp]
        dict set good "$c $t" $g
        if {![spec::meets supp_blk $g]} { set goodok 0 }
    }
    set out [dict create]
    foreach {name devices k} $faults {
        set dir [file join $::ROOT build fault $name]
        plant_scale [file join $::ROOT cells nis_gm.spice] [file join $dir nis_gm.spice] $devices $k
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

# run as a script (rx_fault.tcl sources this file for plant_scale)
#   nis_fault.tcl NAME... : each fault on its own copy, the good cell run once
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    # the devices each fault halves
    set devices [dict create \
        offset_half {XMVNA XMVPC} \
        halfpair    {XMPA1 XMPA2 XMNB1 XMNB2}]
    # offset_half: the devices that make the offset of one offset pair (the Vc
    #   sink on pap and the Vc source into pbn: the gates of the pair on stp)
    # halfpair: the customer's wording, the transistors of one offset pair
    #   (the -2Vc pair, PMOS on stp and NMOS on sbn). Measured and printed;
    #   see docs/nis_gm.md for why the suppression does not move (scaling
    #   both devices of a pair leaves its offset unchanged): NOT caught, on the
    #   unmet list (spec/unmet.tcl) until a check catches it.
    set faults {}
    foreach name $argv {
        if {![dict exists $devices $name]} { puts stderr "nis_fault: unknown fault '$name' (known: [dict keys $devices])"; exit 2 }
        lappend faults $name [dict get $devices $name] 0.5
    }
    if {![llength $faults]} { puts stderr "usage: nis_fault.tcl NAME... (known: [dict keys $devices])"; exit 2 }
    if {[catch {supp_faults $faults} res]} {
        set res [dict create]
        foreach {name dv k} $faults { dict set res $name [list err $::errorInfo] }
    }
    foreach {name dv k} $faults {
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
