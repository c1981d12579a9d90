#!/usr/bin/env tclsh
# rx_xfault.tcl: planted errors the receiver's cross-checks must catch, on the
# XCHECK records make test wrote (build/meas/test/rx_*.xcheck), no new runs:
#   half    the reported figure off by a factor of 2 (a voltage ratio halved:
#           -6.02 dB on a dB row; a current halved on i_rf)
#   sense   the sense swapped (linear and nonlinear mode exchanged: the dB
#           figure's sign flipped; i_rf: the operating point taken for the average
#           is not a sense error and is skipped)
# For each record of supp_blk, gss_drop, gain_lin, i_rf and area (area.xcheck,
# flow/area.tcl: the box halved) that PASSes as
# measured, the planted copy must FAIL (|a' - b| > tol, the tolerance of the
# record's plan declaration, checks/xtol.tcl).
# And one planted in the bench itself, so that both routes of a record share it:
#   swap    gss_drop with lin0 and nl_0 exchanged where bench/rx/rx_bench.tcl sir
#           forms the drop, in the I and the Q output alike (a copy of the
#           bench, rerun on make test's own runs at each CI corner, no new
#           simulation): the I/Q route shares the swap and the SPEC line
#           passes the negative drop, so the 10 us reference route must FAIL.
#           (Exchanging the loads instead stops the bench: lin0 has no
#           blocker to fit.)
# Writes build/fault/xcheck_rx_<row>_<error>.fault.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks xtol.tcl]
set meas [file join $root build meas test]
set fdir [file join $root build fault]
file mkdir $fdir
set recs {}
foreach f [lsort [concat [glob -nocomplain -directory $meas rx_*.xcheck] [glob -nocomplain -directory $meas area.xcheck]]] {
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {[string trim $l] eq ""} continue
        set kv [dict create id [lindex $l 0] route -]
        foreach w [lrange $l 1 end] { if {[regexp {^([a-z_0-9]+)=(.*)$} $w -> k v]} { dict set kv $k $v } }
        lappend recs $kv
    }
    close $fh
}
proc verdict {name ok detail} {
    set line [expr {$ok ? "FAULT $name caught by xcheck ($detail)" : "FAULT $name NOT caught ($detail)"}]
    set fh [open [file join $::fdir $name.fault] w]; puts $fh $line; close $fh
    puts $line
}
foreach row {supp_blk gss_drop gain_lin i_rf area} {
    foreach err {half sense} {
        if {$row in {i_rf area} && $err eq "sense"} continue
        set n 0; set caught 0; set honest 1; set det {}
        foreach kv $recs {
            if {[dict get $kv id] ne $row} continue
            set a [dict get $kv a]; set b [dict get $kv b]
            # a record without a number (a reference missing or stale) FAILs
            # in the checker as it stands: nothing to plant on
            if {![string is double -strict $b] || ![string is double -strict $a]} { set honest 0; continue }
            set tol [xtol::abs $row [dict get $kv corner] [dict get $kv temp] [dict get $kv view] [dict get $kv route] $b]
            if {abs($a - $b) > $tol} { set honest 0 }
            set a2 [switch -- $err {
                half  { expr {$row in {i_rf area} ? $a / 2.0 : $a - 20.0 * log10(2.0)} }
                sense { expr {-$a} }
            }]
            incr n
            if {abs($a2 - $b) > $tol} { incr caught }
            lappend det "[dict get $kv corner] [dict get $kv temp][expr {[dict get $kv route] eq "-" ? "" : " [dict get $kv route]"}]: |a'-b| [format %.2f [expr {abs($a2 - $b)}]] vs tol [format %.3g $tol]"
        }
        set name xcheck_rx_${row}_$err
        if {!$n} { verdict $name 0 "no XCHECK record of $row in $meas"; continue }
        if {!$honest} { verdict $name 0 "the honest record FAILs too: the planted error proves nothing"; continue }
        verdict $name [expr {$caught == $n}] "$caught of $n records caught: [join $det {; }]"
    }
}

# --- swap: lin0 and nl_0 exchanged in a copy of the SIR bench's analysis ---
set fh [open [file join $root bench rx rx_bench.tcl]]; set src [read $fh]; close $fh
set from0 {set drop [expr {$g0 - [rxfit::db [dict get $rn wanted_i]]}]}
set from1 {set qdrop [expr {[rxfit::db [dict get $r0 wanted_q]] - [rxfit::db [dict get $rn wanted_q]]}]}
set name xcheck_rx_gss_drop_swap
if {[string first $from0 $src] < 0 || [string first $from1 $src] < 0} {
    verdict $name 0 "the SIR bench's drop (I and Q) not found in bench/rx/rx_bench.tcl: the planted copy could not be made"
} else {
    set wd [file join $root build fault rx_swap]
    file delete -force $wd; file mkdir $wd
    set src [string map [list $from0 {set drop [expr {[rxfit::db [dict get $rn wanted_i]] - $g0}]} \
        $from1 {set qdrop [expr {[rxfit::db [dict get $rn wanted_q]] - [rxfit::db [dict get $r0 wanted_q]]}]}] $src]
    set src [string map [list {[file dirname [info script]] .. bench.tcl} [list [file join $root bench bench.tcl]]] $src]
    set copy [file join $wd rx_bench_swap.tcl]
    set fh [open $copy w]; puts -nonewline $fh $src; close $fh
    set det {}; set ncorner 0; set ncaught 0; set honest 1
    foreach kv $recs {
        if {[dict get $kv id] ne "gss_drop" || [dict get $kv route] ne "ref10"} continue
        set c [dict get $kv corner]; set t [dict get $kv temp]
        incr ncorner
        if {![string is double -strict [dict get $kv b]] || abs([dict get $kv a] - [dict get $kv b]) > [xtol::abs gss_drop $c $t [dict get $kv view] ref10 [dict get $kv b]]} { set honest 0 }
        set m [file join $wd sir_${c}_$t.meas]
        if {[catch {exec tclsh $copy sir CORNER=$c TEMP=$t LEN=short PB=0 MEAS=$m 2>@1} out]} {
            lappend det "$c $t: the planted copy stopped ([lindex [split $out \n] end])"; continue
        }
        set fails {}; set spec ""
        set fh [open $m]; foreach l [split [read $fh] \n] { if {[lindex $l 0] eq "gss_drop"} { regexp {value=(\S+)} $l -> spec } }; close $fh
        set fh [open [file rootname $m].xcheck]
        foreach l [split [read $fh] \n] {
            if {[lindex $l 0] ne "gss_drop"} continue
            set x [dict create route -]
            foreach w [lrange $l 1 end] { if {[regexp {^([a-z_0-9]+)=(.*)$} $w -> k v]} { dict set x $k $v } }
            set a [dict get $x a]; set b [dict get $x b]
            set ok [expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= [xtol::abs gss_drop $c $t [dict get $x view] [dict get $x route] $b]}]
            if {!$ok} { lappend fails "route [dict get $x route] a=$a b=[string range $b 0 11] FAIL" }
        }
        close $fh
        if {[llength $fails]} { incr ncaught }
        lappend det "$c $t: the record reads $spec dB; [expr {[llength $fails] ? [join $fails {, }] : "every gss_drop XCHECK still PASSes"}]"
    }
    if {!$ncorner} {
        verdict $name 0 "no gss_drop ref10 XCHECK record in $meas"
    } elseif {!$honest} {
        verdict $name 0 "the honest ref10 record FAILs already: the planted swap proves nothing ([join $det {; }])"
    } else {
        verdict $name [expr {$ncaught == $ncorner}] "$ncaught of $ncorner corners caught: [join $det {; }]"
    }
}
