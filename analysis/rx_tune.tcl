#!/usr/bin/env tclsh
# rx_tune.tcl: the receiver code of a corner searched with the SIR bench
# itself (issue 15; make rx-tune.<corner>.<temp>), at the steady state.
#
# usage: tclsh analysis/rx_tune.tcl list   CORNER=c TEMP=t [VCS="36 37"] [IDS="11"]
#        tclsh analysis/rx_tune.tcl run    CORNER=c TEMP=t ID=<code> VC=<code>
#        tclsh analysis/rx_tune.tcl report CORNER=c TEMP=t [VCS=..] [IDS=..]
#   list    the make goals of the search (rx-tunerun.<c>.<t>.<id>.<vc>)
#   run     the nonlinear 0 dBm run (case nl_0) of one code: the short form,
#           started cold (issue 31: the receiver settles within the short
#           form's 0.7 us start-up), the word given to the run
#           (WORD=, not written through the register: the table's word is,
#           in make test); its .res under the name tune<id>v<vc>_
#   report  each code's supp_blk (the table code's lin_0 blocker against this
#           code's nl_0 blocker) and gss_drop (lin0's wanted against nl_0's),
#           at the I output as the SIR bench reports them, only from runs that
#           passed the settledness gate; the best code (both rows met, the
#           deepest suppression) and its spec/codes.tcl line; writes
#           build/tune/rx_tune_<c>_<t>.txt
# VCS, IDS: the Vc and Id codes searched (default: the table's Id, its Vc code
# -3 .. +4). A code whose Id differs from the table's needs linear runs of its
# own Id: not searched here (the table's linear runs stand for lin0 and lin_0).
set cmd [lindex $argv 0]
set targs [lrange $argv 1 end]
set ::argv {}
source [file join [file dirname [info script]] .. bench rx rx_bench.tcl]
namespace eval tbl [list source [file join $::ROOT spec table.tcl]]

proc tune_settings {args} {
    set d [rx::settings [concat LEN=short $args]]
    lassign [codes::rx_lookup [dict get $d CORNER] [dict get $d TEMP]] vc id
    set vc0 [ctrlword::code_of vc $vc]
    set id0 [ctrlword::code_of id $id]
    dict set d VC0 $vc0; dict set d ID0 $id0
    if {![dict exists $d VCS] || [string trim [dict get $d VCS]] eq ""} {
        set l {}; for {set k -3} {$k <= 4} {incr k} { lappend l [expr {$vc0 + $k}] }
        dict set d VCS $l
    }
    if {![dict exists $d IDS] || [string trim [dict get $d IDS]] eq ""} { dict set d IDS $id0 }
    foreach k {VCS IDS} {
        foreach c [dict get $d $k] {
            if {![string is integer -strict $c] || $c < 0} { error "$k: '$c' is not a code" }
        }
    }
    foreach id [dict get $d IDS] {
        if {$id != $id0} { error "IDS: Id code $id is not the table's ($id0): its linear runs are not made here (search Vc at the table's Id)" }
    }
    return $d
}
proc bits {id vc} { ctrlword::bitstr [ctrlword::pack 1 $id $vc] }
proc pfx {id vc} { return "tune${id}v${vc}_" }
# the verdict column: both rows met, or the rows that fail
proc verdict {ok supp drop} {
    if {$ok} { return "both met" }
    set f {}
    if {![tbl::spec::holds {*}[lrange [tbl::spec::bound supp_blk] 0 0] $supp [lindex [tbl::spec::bound supp_blk] 1]]} { lappend f supp_blk }
    if {![tbl::spec::holds {*}[lrange [tbl::spec::bound gss_drop] 0 0] $drop [lindex [tbl::spec::bound gss_drop] 1]]} { lappend f gss_drop }
    return "fails [join $f {, }]"
}

if {[catch {
switch -- $cmd {
    list {
        set d [tune_settings {*}$targs]
        set g {}
        foreach id [dict get $d IDS] { foreach vc [dict get $d VCS] {
            lappend g "rx-tunerun.[dict get $d CORNER].[dict get $d TEMP].$id.$vc"
        }}
        puts [join $g]
    }
    run {
        set d [tune_settings {*}$targs]
        foreach k {ID VC} { if {![dict exists $d $k]} { error "run: $k not given" } }
        set id [dict get $d ID]; set vc [dict get $d VC]
        set r [exec tclsh [file join $::ROOT bench rx rx_bench.tcl] run nl_0 CORNER=[dict get $d CORNER] TEMP=[dict get $d TEMP] \
            LEN=[dict get $d LEN] MODE=nl PB=0 WARM=0 WORD=[bits $id $vc] RXNAME=[pfx $id $vc] 2>@1]
        puts $r
    }
    report {
        set d [tune_settings {*}$targs]
        set c [dict get $d CORNER]; set t [dict get $d TEMP]
        lassign [tbl::spec::bound supp_blk] sop slim
        lassign [tbl::spec::bound gss_drop] gop glim
        set r0 [rx::load $d lin0]; rx::settled $r0 lin0
        set rl [rx::load $d lin_0]; rx::settled $rl lin_0
        set g0 [rxfit::db [dict get $r0 wanted_i]]
        set bl [rxfit::db [dict get $rl blocker_i]]
        set rows {}; set best ""; set nmiss 0; set njudged 0
        set out [list "# receiver code search at $c $t C (analysis/rx_tune.tcl, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]):" \
            "# nonlinear 0 dBm runs of each code, short form started cold," \
            "# gated; supp_blk against the table's lin_0 (blocker [format %.2f $bl] dBV), gss_drop against its lin0" \
            "# (wanted [format %.2f $g0] dBV); limits supp_blk $sop$slim dB, gss_drop $gop$glim dB" \
            [format "%-4s %-4s %-8s %-8s %-9s %-9s %s" id vc Vc(V) Id(mA) supp_blk gss_drop verdict]]
        foreach id [dict get $d IDS] { foreach vc [dict get $d VCS] {
            set dd [dict replace $d RXNAME [pfx $id $vc]]
            set f [rx::resfile $dd nl_0]
            # the table code: make test's own nonlinear run stands for it
            if {![file exists $f] && $vc == [dict get $d VC0] && $id == [dict get $d ID0]} {
                set dd $d; set f [rx::resfile $dd nl_0]
            }
            set note ""
            if {![file exists $f]} {
                lappend out [format "%-4d %-4d %-8.3f %-8.2f %-9s %-9s %s" $id $vc [ctrlword::vc_of $vc] [ctrlword::id_of $id] - - "no run ($f)"]
                incr nmiss
                continue
            }
            set rn [rx::load $dd nl_0]
            if {[catch {rx::settled $rn nl_0} why]} {
                lappend out [format "%-4d %-4d %-8.3f %-8.2f %-9s %-9s %s" $id $vc [ctrlword::vc_of $vc] [ctrlword::id_of $id] - - "not settled: $why"]
                continue
            }
            incr njudged
            set supp [expr {$bl - [rxfit::db [dict get $rn blocker_i]]}]
            set drop [expr {$g0 - [rxfit::db [dict get $rn wanted_i]]}]
            set ok [expr {[tbl::spec::holds $sop $supp $slim] && [tbl::spec::holds $gop $drop $glim]}]
            lappend out [format "%-4d %-4d %-8.3f %-8.2f %-9.2f %-9.2f %s" $id $vc [ctrlword::vc_of $vc] [ctrlword::id_of $id] $supp $drop \
                "[verdict $ok $supp $drop][expr {$vc == [dict get $d VC0] && $id == [dict get $d ID0] ? " (table code)" : ""}]"]
            if {$ok && ($best eq "" || $supp > [lindex $best 2])} { set best [list $id $vc $supp $drop] }
        }}
        if {!$njudged} {
            lappend out "RXTUNE $c $t: no settled run to judge"
        } elseif {$best eq ""} {
            lappend out "RXTUNE $c $t: no code searched meets both rows: the circuit must change (issue 15), not the code"
        } else {
            lassign $best id vc supp drop
            lappend out [format "RXTUNE %s %s: best id %d vc %d (Vc %.3f V, Id %.2f mA): supp_blk %.2f dB, gss_drop %.2f dB; spec/codes.tcl rx_table entry {%s %s} {%.3f %s} (new 10 us references: make rx-ref.%s.%s)" \
                $c $t $id $vc [ctrlword::vc_of $vc] [ctrlword::id_of $id] $supp $drop $c $t [ctrlword::vc_of $vc] [ctrlword::id_of $id] $c $t]
        }
        file mkdir [file join $::ROOT build tune]
        set fh [open [file join $::ROOT build tune rx_tune_${c}_$t.txt] w]; puts $fh [join $out \n]; close $fh
        puts [join $out \n]
        if {$nmiss} { error "$nmiss of the codes searched have no run (make rx-tune.$c.$t runs them)" }
    }
    default { puts stderr "usage: rx_tune.tcl list|run|report CORNER=c TEMP=t ..."; exit 2 }
}
} msg]} { puts stderr "rx_tune: $msg"; exit 1 }
