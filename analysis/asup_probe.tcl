#!/usr/bin/env tclsh
# asup_probe.tcl: where a vdda ripple enters the receiver's IF (row asup_rej).
#
# usage: tclsh analysis/asup_probe.tcl DECK OUTDIR [CELL ...]
#
# DECK is a deck written by bench/rx/rx_bench.tcl ac (build/run/rxac_*/deck.spice,
# any PORT); the cells it includes (default: nis_gm tia ctrl_dac) are copied
# into OUTDIR with a 0 V source in series with the first terminal of every
# device (the drain of a FET, the first end of a resistor or cap), so each
# branch current is a vector. The deck is rerun with 1 V AC on vdda at 1 MHz
# (vddd and rf AC off) and every probe current is printed, largest first,
# as |I| in uA per V of vdda with its phase, plus CM / differential figures
# of the pairs named below. Nothing in the circuit changes: 0 V sources only,
# in copies under build/.
#
# The printed table is the measured input of the budget in
# analysis/asup_budget.tcl.

proc instrument {src dst} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set out {}; set in 0
    foreach l $lines {
        if {[regexp -nocase {^\.subckt} $l]} { set in 1 }
        if {[regexp -nocase {^\.ends} $l]} { set in 0 }
        if {$in && [regexp {^([Xx][A-Za-z0-9_]+)\s+(\S+)\s+(.*)$} $l -> inst n1 rest]} {
            set p "${n1}__p_[string tolower $inst]"
            lappend out "VP[string tolower $inst] $n1 $p 0"
            lappend out "$inst $p $rest"
            continue
        }
        lappend out $l
    }
    set f [open $dst w]; puts $f [join $out \n]; close $f
}

# ngspice ascii raw file, one point: dict name -> {re im}
proc readraw {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set names {}; set mode hdr; set vals {}
    foreach l $lines {
        if {$mode eq "hdr"} {
            if {[string match "Variables:*" $l]} { set mode var; continue }
        } elseif {$mode eq "var"} {
            if {[string match "Values:*" $l]} { set mode val; continue }
            set w [regexp -all -inline {\S+} $l]
            if {[llength $w] >= 2} { lappend names [lindex $w 1] }
        } else {
            set w [regexp -all -inline {\S+} $l]
            if {[llength $w] == 2} { set w [lrange $w 1 end] }
            foreach x $w { lappend vals $x }
        }
    }
    set d [dict create]
    foreach n $names v $vals {
        lassign [split $v ,] re im
        if {$im eq ""} { set im 0.0 }
        dict set d $n [list $re $im]
    }
    return $d
}

proc cabs {c} { lassign $c re im; expr {hypot($re, $im)} }
proc cph {c} { lassign $c re im; expr {atan2($im, $re) * 180.0 / acos(-1)} }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }

proc main {argv} {
    lassign $argv deck outdir
    set cells [lrange $argv 2 end]
    if {![llength $cells]} { set cells {nis_gm tia ctrl_dac mixer4} }
    if {![file exists $deck]} { error "deck $deck missing" }
    file mkdir $outdir
    set f [open $deck]; set text [read $f]; close $f
    foreach c $cells {
        if {![regexp "\\.include (\\S+/$c\\.spice)" $text -> path]} { error "deck includes no $c" }
        if {[file normalize $path] eq [file normalize [file join $outdir $c.spice]]} { error "deck already includes $path from $outdir" }
        instrument $path [file join $outdir $c.spice]
        set text [string map [list ".include $path" ".include [file normalize [file join $outdir $c.spice]]"] $text]
    }
    # KEEPAC=1: leave the deck's AC sources as they are (a deck of asup_budget.tcl)
    if {![info exists ::env(KEEPAC)]} {
    regsub -line {^(VDDA\s+vdda\s+0\s+dc\s+\S+\s+ac)\s+\S+} $text {\1 1} text
    }
    regsub -line {^(VDDD\s+vddd\s+0\s+dc\s+\S+\s+ac)\s+\S+} $text {\1 0} text
    regsub -line {^(VEP\s+ep\s+ct\s+dc\s+0\s+ac)\s+\S+} $text {\1 0} text
    # keep the operating point and its check lines, replace the analysis
    regsub {\.control.*\.endc} $text ".control\nset filetype=ascii\nop\nwrite op.raw all\nac lin 1 1e6 1e6\nwrite ac.raw all\n.endc" text
    set f [open [file join $outdir deck.spice] w]; puts $f $text; close $f
    set f [open [file join $outdir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
    exec sh -c "cd '$outdir' && ngspice -b deck.spice > ngspice.log 2>&1"
    set op [readraw [file join $outdir op.raw]]
    set ac [readraw [file join $outdir ac.raw]]
    return [list $op $ac]
}

# the figures a designer reads: every probe current, largest first
proc report {op ac {n 60}} {
    set rows {}
    dict for {k v} $ac {
        if {![regexp {^i\(v\.(.*)\.vp(x[a-z0-9_]+)\)$} $k -> where inst]} continue
        set dc [expr {[dict exists $op $k] ? [lindex [dict get $op $k] 0] : 0}]
        lappend rows [list "$where.$inst" [cabs $v] [cph $v] $dc]
    }
    set rows [lsort -real -decreasing -index 1 $rows]
    puts [format "%-26s %12s %8s %12s" probe "|i| uA/V" "ph deg" "DC uA"]
    foreach r [lrange $rows 0 [expr {$n - 1}]] {
        lassign $r name a p dc
        puts [format "%-26s %12.3f %8.1f %12.2f" $name [expr {1e6 * $a}] $p [expr {1e6 * $dc}]]
    }
}

# p/n pairs: each entry is a label and two lists of probes (side p, side n);
# a side's current is the sum of its probes (into the first terminal)
variable pairs {
    {gm.top_tail      {x1.xgm.xmtsp} {x1.xgm.xmtsn}}
    {gm.bot_tail      {x1.xgm.xmbsp} {x1.xgm.xmbsn}}
    {gm.cg_n          {x1.xgm.xmcgnp} {x1.xgm.xmcgnn}}
    {gm.cg_p          {x1.xgm.xmcgpp} {x1.xgm.xmcgpn}}
    {gm.out_ppairs    {x1.xgm.xmpa1 x1.xgm.xmpb1} {x1.xgm.xmpa2 x1.xgm.xmpb2}}
    {gm.out_npairs    {x1.xgm.xmna1 x1.xgm.xmnb1} {x1.xgm.xmna2 x1.xgm.xmnb2}}
    {gm.out_total     {x1.xgm.xmpa1 x1.xgm.xmpb1 x1.xgm.xmna1 x1.xgm.xmnb1} {x1.xgm.xmpa2 x1.xgm.xmpb2 x1.xgm.xmna2 x1.xgm.xmnb2}}
    {mix.into_switch  {x1.xmix.xs0p x1.xmix.xs1p} {x1.xmix.xs0n x1.xmix.xs1n}}
    {tiI.src          {x1.xti.xmsp1} {x1.xti.xmsp2}}
    {tiI.sink         {x1.xti.xms1} {x1.xti.xms2}}
    {tiI.m1m2         {x1.xti.xm1} {x1.xti.xm2}}
    {tiI.cin_gnd      {x1.xti.xcip} {x1.xti.xcim}}
    {tiI.cs_vsink     {x1.xti.xcs1} {x1.xti.xcs2}}
    {tiI.ri           {x1.xti.xri1} {x1.xti.xri2}}
    {tiQ.src          {x1.xtq.xmsp1} {x1.xtq.xmsp2}}
    {tiQ.sink         {x1.xtq.xms1} {x1.xtq.xms2}}
    {tiQ.cs_vsink     {x1.xtq.xcs1} {x1.xtq.xcs2}}
    {tiQ.cin_gnd      {x1.xtq.xcip} {x1.xtq.xcim}}
}
proc sidesum {ac list} {
    set s {0 0}
    foreach p $list {
        regexp {^(.*)\.(x[a-z0-9_]+)$} $p -> where inst
        set k "i(v.$where.vp$inst)"
        if {![dict exists $ac $k]} { return {} }
        set s [cadd $s [dict get $ac $k]]
    }
    return $s
}
proc pairreport {ac} {
    variable pairs
    puts [format "%-16s %10s %10s %10s %10s  (uA per V of vdda at 1 MHz, into the first terminal)" pair "|p|" "|n|" "|CM|" "|p-n|"]
    foreach e $pairs {
        lassign $e name pl nl
        set a [sidesum $ac $pl]; set b [sidesum $ac $nl]
        if {$a eq {} || $b eq {}} continue
        set cm [list [expr {([lindex $a 0] + [lindex $b 0]) / 2}] [expr {([lindex $a 1] + [lindex $b 1]) / 2}]]
        puts [format "%-16s %10.3f %10.3f %10.3f %10.3f" $name [expr {1e6 * [cabs $a]}] [expr {1e6 * [cabs $b]}] [expr {1e6 * [cabs $cm]}] [expr {1e6 * [cabs [csub $a $b]]}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "asup_probe.tcl"} {
    if {[catch {
        lassign [main $argv] op ac
        report $op $ac [expr {[info exists ::env(NTOP)] ? $::env(NTOP) : 40}]
        pairreport $ac
        foreach n {v(ifip) v(ifin) v(ifqp) v(ifqn) v(x1.gop) v(x1.gon)} {
            if {[dict exists $ac $n]} { puts [format "%-10s %10.4f mV/V %7.1f deg" $n [expr {1e3 * [cabs [dict get $ac $n]]}] [cph [dict get $ac $n]]] }
        }
        set hi [csub [dict get $ac v(ifip)] [dict get $ac v(ifin)]]
        set hq [csub [dict get $ac v(ifqp)] [dict get $ac v(ifqn)]]
        puts [format "vdda -> IF: I %.2f dB, Q %.2f dB (asup_rej %.1f dB)" [expr {20 * log10([cabs $hi])}] [expr {20 * log10([cabs $hq])}] \
            [expr {-20 * log10(max([cabs $hi], [cabs $hq]))}]]
    } msg]} { puts stderr "asup_probe: $msg"; exit 1 }
}
