#!/usr/bin/env tclsh
# nis_fault.tcl: planted faults on a copy of nis_gm in build/fault/<name>/.
#   offset_half  the devices that set the offset of one offset pair (its Vc
#                mirror outputs) at half width: supp_blk must FAIL at a CI corner
#   halfpair     the transistors of one offset pair at half width (the
#                customer's wording; measured in the long run, see milestone1)
# Writes build/fault/nis_<name>.fault with one FAULT line. The fault counts as
# caught only if the unmodified cell passes the same check in the same run.

source [file join [file dirname [info script]] .. analysis nis_dc.tcl]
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

# supp_blk at the CI corners, good and faulty; caught if the good cell passes
# everywhere and the faulty one fails somewhere
proc supp_fault {name devices k} {
    set dir [file join $::ROOT build fault $name]
    plant_scale [file join $::ROOT cells nis_gm.spice] [file join $dir nis_gm.spice] $devices $k
    set goodok 1; set caught {}
    foreach {c t} {tt 27 ss 85 ff -40} {
        set g [dict get [nis::analyse [nis::settings [list CORNER=$c TEMP=$t TAG=fault_good_${c}_$t]]] emf supp]
        set r [nis::analyse [nis::settings [list CORNER=$c TEMP=$t TAG=fault_${name}_${c}_$t CELLDIR=$dir]]]
        set b [dict get $r emf supp]
        if {[dict get $r emf zc_nl] != 3} { set b missing }
        puts [format "nis fault %s at %s %s C: supp_blk good %.1f dB, faulty %s dB" $name $c $t $g \
            [expr {[string is double -strict $b] ? [format %.1f $b] : $b}]]
        if {![spec::meets supp_blk $g]} { set goodok 0 }
        if {![spec::meets supp_blk $b]} { lappend caught "$c $t" }
    }
    return [list $goodok $caught]
}

# run as a script (rx_fault.tcl sources this file for plant_scale)
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    set res [file join $::ROOT build fault [expr {$name eq "halfpair" ? "long/" : ""}]nis_$name.fault]
    file mkdir [file dirname $res]
    if {[catch {
        # the devices each fault halves
        set devices [dict create \
            offset_half {XMVNA XMVPC} \
            halfpair    {XMPA1 XMPA2 XMNB1 XMNB2}]
        # offset_half: the devices that make the offset of one offset pair (the Vc
        #   sink on pap and the Vc source into pbn: the gates of the pair on stp)
        # halfpair: the customer's wording, the transistors of one offset pair
        #   (the -2Vc pair, PMOS on stp and NMOS on sbn). Measured and printed;
        #   see docs/milestone1.md for why the suppression does not move (scaling
        #   both devices of a pair leaves its offset unchanged).
        if {![dict exists $devices $name]} { error "unknown fault '$name'" }
        lassign [supp_fault $name [dict get $devices $name] 0.5] goodok caught
        if {!$goodok} {
            set line "FAULT $name NOT caught (the good cell fails supp_blk too)"
        } elseif {[llength $caught]} {
            set line "FAULT $name caught by supp_blk"
        } else {
            set line "FAULT $name NOT caught"
        }
    } msg]} {
        set line "FAULT $name NOT caught (the fault run failed: $msg)"
    }
    set f [open $res w]; puts $f $line; close $f
    puts $line
}
