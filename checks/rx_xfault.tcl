#!/usr/bin/env tclsh
# rx_xfault.tcl: planted errors the receiver's cross-checks must catch, on the
# XCHECK records make test wrote (build/meas/test/rx_*.xcheck), no new runs:
#   half    the reported figure off by a factor of 2 (a voltage ratio halved:
#           -6.02 dB on a dB row; a current halved on i_rf)
#   sense   the sense swapped (linear and nonlinear mode exchanged: the dB
#           figure's sign flipped; i_rf: the operating point taken for the average
#           is not a sense error and is skipped)
# For each record of supp_blk, gss_drop, gain_lin, i_rf and area (area.xcheck,
# checks/area.tcl: the box halved) that PASSes as
# measured, the planted copy must FAIL (|a' - b| > tol). Writes
# build/fault/xcheck_rx_<row>_<error>.fault.
set root [file normalize [file join [file dirname [info script]] ..]]
set meas [file join $root build meas test]
set fdir [file join $root build fault]
file mkdir $fdir
set recs {}
foreach f [lsort [concat [glob -nocomplain -directory $meas rx_*.xcheck] [glob -nocomplain -directory $meas area.xcheck]]] {
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {[string trim $l] eq ""} continue
        set kv [dict create id [lindex $l 0]]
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
            set a [dict get $kv a]; set b [dict get $kv b]; set tol [dict get $kv tol]
            # a record without a number (a reference missing or stale) FAILs
            # in the checker as it stands: nothing to plant on
            if {![string is double -strict $b] || ![string is double -strict $a]} { set honest 0; continue }
            if {abs($a - $b) > $tol} { set honest 0 }
            set a2 [switch -- $err {
                half  { expr {$row in {i_rf area} ? $a / 2.0 : $a - 20.0 * log10(2.0)} }
                sense { expr {-$a} }
            }]
            incr n
            if {abs($a2 - $b) > $tol} { incr caught }
            lappend det "[dict get $kv corner] [dict get $kv temp]: |a'-b| [format %.2f [expr {abs($a2 - $b)}]] vs tol $tol"
        }
        set name xcheck_rx_${row}_$err
        if {!$n} { verdict $name 0 "no XCHECK record of $row in $meas"; continue }
        if {!$honest} { verdict $name 0 "the honest record FAILs too: the planted error proves nothing"; continue }
        verdict $name [expr {$caught == $n}] "$caught of $n records caught: [join $det {; }]"
    }
}
