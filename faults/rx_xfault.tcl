#!/usr/bin/env tclsh
# rx_xfault.tcl: planted errors the receiver's cross-checks (XCHECK) must
# catch, each a patch (tests/cases/patches/rx_xcheck/<case>.patch, its first
# line saying what it plants) applied by plant::patch (faults/plant.tcl) to a
# copy of the project's file under build/fault/rx_xfault/<case>/; the copy is
# rerun on what make test left, with no new simulation or layout run:
#   bench/rx/rx_bench.tcl sir  on make test's lin0, lin_0 and nl_0 runs (.res)
#                              at each corner of build/meas/test/rx_sir_*.meas
#     supp_blk_half   the linear run's blocker halved in the I output's figure
#     supp_blk_sense  linear and nonlinear runs exchanged in the I output's figure
#     gss_drop_half   the drop's voltage ratio halved in the I output's figure
#     gss_drop_sense  linear and nonlinear runs exchanged in the I output's figure
#     gss_drop_swap   lin0 and nl_0 exchanged in the I and the Q output alike:
#                     the I/Q route shares it, the 10 us reference route must
#                     catch it (exchanging the loads instead stops the bench:
#                     lin0 has no blocker to fit)
#     i_rf_half       each run's average current halved where the record's
#                     figure is picked (its line against the largest
#                     operating point must catch it)
#   bench/rx/rx_bench.tcl gain on make test's gain runs, at the LOs of each
#                              corner's build/meas/test/rx_gain_*.meas
#     gain_lin_half   the voltage gain halved (the EMF doubled)
#     gain_lin_sense  the gain's ratio inverted
#   flow/area.tcl              on the magic.log of make test's rx_top build
#     area_half       the bounding box's height halved
# The records judged are those the planted copy writes: sir's .xcheck (the
# I/Q route and the ref10 route), gain's _ref.xcheck (ref10) and area.tcl's
# .xcheck. gain_lin's route with the switches held (make rx-xgain, gainx) runs
# a small-signal simulation for its b and only reads a from the gain record: it
# is not rerun; its line is made from the planted copy's gain record (a, at the
# same LO) and b of make test's own rx_xgain_<corner>.xcheck, as gainx writes it.
# Each record is judged as checks/spec_check.tcl does, with the tolerance of
# its plan declaration (checks/xtol.tcl). The same reruns of the unmodified
# files (build/fault/rx_xfault/good_<row>/) must reproduce make test's XCHECK lines
# and PASS every record of the row; else the case is void (NOT caught). A case
# is caught when, at every corner, at least one record of its row FAILs.
# A patch that is missing or no longer applies, or a rerun that stops, is
# reported NOT caught, naming it.
# Writes build/fault/xcheck_rx_<case>.fault.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks xtol.tcl]
source [file join $root faults plant.tcl]
set meas [file join $root build meas test]
set fdir [file join $root build fault]
set wd [file join $fdir rx_xfault]
file delete -force $wd
file mkdir $fdir $wd
set pdir [file join $root tests cases patches rx_xcheck]
# case, the rerun it needs, the row it plants in
set cases {
    supp_blk_half  sir  supp_blk
    supp_blk_sense sir  supp_blk
    gss_drop_half  sir  gss_drop
    gss_drop_sense sir  gss_drop
    gss_drop_swap  sir  gss_drop
    i_rf_half      sir  i_rf
    gain_lin_half  gain gain_lin
    gain_lin_sense gain gain_lin
    area_half      area area
}
foreach p [glob -nocomplain -directory $pdir *.patch] {
    if {[file rootname [file tail $p]] ni [lmap {c v r} $cases { set c }]} { puts "rx_xfault: [file tail $p] in $pdir is none of the cases (not run)" }
}

proc verdict {name ok detail} {
    set detail [regsub -all {\s*\n\s*} [string trim $detail] {; }]
    set line [expr {$ok ? "FAULT $name caught by xcheck ($detail)" : "FAULT $name NOT caught ($detail)"}]
    set fh [open [file join $::fdir $name.fault] w]; puts $fh $line; close $fh
    puts $line
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the key=value words of a record line, with its id and route ('-' if none)
proc words {l} {
    set kv [dict create id [lindex $l 0] route -]
    foreach w [lrange $l 1 end] { if {[regexp {^([a-z_0-9]+)=(.*)$} $w -> k v]} { dict set kv $k $v } }
    return $kv
}
# the XCHECK lines of row id in file f (an error if f is missing)
proc xlines {f id} {
    if {![file exists $f]} { error "[file tail $f] missing" }
    set out {}
    foreach l [split [slurp $f] \n] { if {[lindex $l 0] eq $id} { lappend out [string trim $l] } }
    return $out
}
# PASS or FAIL of a record as the checker judges it (a non-number FAILs)
proc judge {kv} {
    set a [dict get $kv a]; set b [dict get $kv b]
    if {![string is double -strict $a] || ![string is double -strict $b]} { return FAIL }
    set tol [xtol::abs [dict get $kv id] [dict get $kv corner] [dict get $kv temp] [dict get $kv view] [dict get $kv route] $b]
    return [expr {abs($a - $b) <= $tol ? "PASS" : "FAIL"}]
}
proc brief {kv} {
    set r [expr {[dict get $kv route] eq "-" ? "" : " [dict get $kv route]"}]
    set b [dict get $kv b]
    if {![string is double -strict $b]} { set b [string range $b 0 23] }
    return "[dict get $kv corner] [dict get $kv temp]$r a=[dict get $kv a] b=$b [judge $kv]"
}
proc tclrun {args} {
    if {[catch {exec tclsh {*}$args 2>@1} out]} { error "[file tail [lindex $args 0]] [lindex $args 1] stopped: [lindex [split [string trim $out] \n] end]" }
}

# --- the corners make test left: sir's and gain's records ---
set sirpvt {}; set gainpvt {}
foreach f [lsort [glob -nocomplain -directory $meas rx_sir_*.meas]] {
    regexp {^rx_sir_(.+)\.meas$} [file tail $f] -> pvt
    lappend sirpvt $pvt
}
foreach f [lsort [glob -nocomplain -directory $meas rx_gain_*.meas]] {
    if {[regexp {^rx_gain_(.+)\.meas$} [file tail $f] -> pvt]} { lappend gainpvt $pvt }
}
# a corner's settings from make test's records: CORNER TEMP LEN (sir's len=),
# and for gain the LOs it recorded
proc sirargs {pvt} {
    global meas
    lassign [split $pvt .] c t
    set len ""
    foreach l [split [slurp [file join $meas rx_sir_$pvt.meas]] \n] {
        if {[lindex $l 0] eq "supp_blk" && [regexp {len=(\S+)} $l -> len]} break
    }
    if {$len eq ""} { error "no len= in make test's supp_blk record of rx_sir_$pvt.meas" }
    return [list CORNER=$c TEMP=$t LEN=$len PB=0]
}
proc gainargs {pvt} {
    global meas
    lassign [split $pvt .] c t
    set los {}
    foreach l [split [slurp [file join $meas rx_gain_$pvt.meas]] \n] {
        if {[lindex $l 0] eq "gain_lin" && [regexp {lo=(\S+)} $l -> lo]} { lappend los $lo }
    }
    if {![llength $los]} { error "no gain_lin record with lo= in rx_gain_$pvt.meas" }
    # the short form (make test's RXLEN) as the corner's SIR records say
    set len short
    if {[file exists [file join $meas rx_sir_$pvt.meas]]} { lassign [sirargs $pvt] - - l; regexp {LEN=(.*)} $l -> len }
    return [list CORNER=$c TEMP=$t LEN=$len LOS=$los]
}
# the rerun of verb (sir, gain, area) with script s into folder out; returns,
# per corner, the records of row id it wrote, or an error message
proc rerun {verb s out id} {
    global meas sirpvt gainpvt
    file mkdir $out
    set res [dict create]
    switch -- $verb {
        sir {
            foreach pvt $sirpvt {
                set m [file join $out rx_sir_$pvt.meas]
                if {[catch {
                    tclrun $s sir {*}[sirargs $pvt] MEAS=$m
                    xlines [file rootname $m].xcheck $id
                } r]} { set r [list ERROR $r] }
                dict set res $pvt $r
            }
        }
        gain {
            foreach pvt $gainpvt {
                set m [file join $out rx_gain_$pvt.meas]
                if {[catch {
                    tclrun $s gain {*}[gainargs $pvt] MEAS=$m
                    set l [xlines [file rootname $m]_ref.xcheck gain_lin]
                    # the switches-held route: a from this gain record, b from
                    # make test's rx_xgain record at the same LO
                    set xf [file join $meas rx_xgain_$pvt.xcheck]
                    set xl [xlines $xf gain_lin]
                    foreach g [split [slurp $m] \n] {
                        if {[lindex $g 0] ne "gain_lin"} continue
                        regexp {lo=(\S+)} $g -> lo; regexp {value=(\S+)} $g -> a
                        set mhz [format %.0f [expr {$lo / 1e6}]]
                        set hit [lsearch -inline -glob $xl "*_at_LO_${mhz}_MHz_*"]
                        if {$hit eq ""} { error "no gain_lin line at LO $mhz MHz in make test's [file tail $xf]" }
                        lappend l [regsub { a=\S+} $hit " a=$a"]
                    }
                    set l
                } r]} { set r [list ERROR $r] }
                dict set res $pvt $r
            }
        }
        area {
            set m [file join $out area.meas]
            if {[catch {
                tclrun $s $m
                xlines [file rootname $m].xcheck area
            } r]} { set r [list ERROR $r] }
            dict set res tt.27 $r
        }
    }
    return $res
}
# make test's own XCHECK lines of row id at corner pvt, which the rerun of the
# unmodified files must reproduce
proc madelines {verb pvt id} {
    global meas
    switch -- $verb {
        sir  { return [xlines [file join $meas rx_sir_$pvt.xcheck] $id] }
        gain {
            set l [xlines [file join $meas rx_gain_${pvt}_ref.xcheck] gain_lin]
            return [concat $l [xlines [file join $meas rx_xgain_$pvt.xcheck] gain_lin]]
        }
        area { return [xlines [file join $meas area.xcheck] area] }
    }
}
set scripts [dict create sir [file join $root bench rx rx_bench.tcl] gain [file join $root bench rx rx_bench.tcl] area [file join $root flow area.tcl]]
set good [dict create]

foreach {case verb row} $cases {
    set name xcheck_rx_$case
    set pvts [dict get {sir sirpvt gain gainpvt area {}} $verb]
    if {$verb ne "area" && ![llength [set $pvts]]} { verdict $name 0 "no [expr {$verb eq "sir" ? "rx_sir" : "rx_gain"}]_*.meas of make test in $meas"; continue }
    if {$verb eq "area" && ![file exists [file join $meas area.xcheck]]} { verdict $name 0 "no area.xcheck of make test in $meas"; continue }
    # the unmodified files rerun (once per verb and row)
    if {![dict exists $good $verb $row]} {
        dict set good $verb $row [rerun $verb [dict get $scripts $verb] [file join $wd good_$row] $row]
    }
    # the planted copy (relocated: it finds the project's files as the original does)
    set src [dict get $scripts $verb]
    set pf [file join $pdir $case.patch]
    set cdir [file join $wd $case]
    file mkdir $cdir
    if {[catch {plant::patch $pf $src [file join $cdir [file tail $src]] 1} copy]} { verdict $name 0 "patch [file tail $pf]: $copy"; continue }
    set planted [rerun $verb $copy $cdir $row]
    set void {}; set det {}; set ncaught 0; set n 0
    dict for {pvt hon} [dict get $good $verb $row] {
        incr n
        if {[lindex $hon 0] eq "ERROR"} { lappend void "$pvt: the unmodified rerun: [lindex $hon 1]"; continue }
        if {[catch {madelines $verb $pvt $row} made]} { lappend void "$pvt: make test's record: $made"; continue }
        if {$hon ne $made} { lappend void "$pvt: the unmodified rerun does not reproduce make test's $row XCHECK lines"; continue }
        if {![llength $hon]} { lappend void "$pvt: no $row XCHECK record"; continue }
        set bad {}
        foreach l $hon { if {[judge [words $l]] eq "FAIL"} { lappend bad [brief [words $l]] } }
        if {[llength $bad]} { lappend void "$pvt: the honest record FAILs already ([join $bad {, }]): the planted error proves nothing"; continue }
        set pl [dict get $planted $pvt]
        if {[lindex $pl 0] eq "ERROR"} { lappend void "$pvt: the planted copy: [lindex $pl 1]"; continue }
        set nf 0; set each {}
        foreach l $pl {
            if {[judge [words $l]] eq "FAIL"} { incr nf }
            lappend each [brief [words $l]]
        }
        if {$nf} { incr ncaught }
        lappend det "$pvt: $nf of [llength $pl] FAIL ([join $each {, }])"
    }
    if {[llength $void]} {
        verdict $name 0 "[join $void {; }][expr {[llength $det] ? "; [join $det {; }]" : ""}]"
    } else {
        verdict $name [expr {$n > 0 && $ncaught == $n}] "$ncaught of $n corners caught: [join $det {; }]"
    }
}
