#!/usr/bin/env tclsh
# rx_notch.tcl: the width of the suppression notch over blocker level (issue
# 15; make rx-notch.<corner>.<temp>), with the SIR bench itself.
#
# usage: tclsh analysis/rx_notch.tcl list   CORNER=c TEMP=t [PBS="-5 .. 6"] [VCS="36 37"]
#        tclsh analysis/rx_notch.tcl run    CORNER=c TEMP=t MODE=lin|nl PB=<dBm> [VC=<code>]
#        tclsh analysis/rx_notch.tcl report CORNER=c TEMP=t [PBS=..] [VCS=..]
#        tclsh analysis/rx_notch.tcl selftest   (the width on planted verdicts)
#   list    the make goals (rx-notchrun.<c>.<t>.<mode>.<vc>.<level tag>)
#   run     one case at one blocker level: the short form, started cold
#           (issue 31), gated; the nonlinear run with the word of Vc code VC at the
#           receiver table's Id (default: the table's code), the linear run
#           with the table's linear word; .res under notch_ (linear) or
#           notch<vc>_ (nonlinear). At 0 dBm with the table's code, make
#           test's own runs stand for them and nothing is run.
#   report  per level: supp_blk (the linear run's blocker at that level over
#           the nonlinear run's) and gss_drop (lin0's wanted over the nonlinear
#           run's wanted), at the I output as the SIR bench reports them, from
#           gated runs only; per code the range of levels around 0 dBm over
#           which supp_blk >= its limit (the notch width), the code that holds
#           it at each level (the level table), the thesis's range beside;
#           writes build/notch/rx_notch_<c>_<t>.txt and .svg (suppression
#           against level, one line per code).
# PBS: blocker levels in dBm (default -5 .. 6 in 1 dB steps); VCS: Vc codes
# (default: the receiver table's code). The nonlinear short form's wanted is
# not gated (it is held to the 10 us reference at 0 dBm only, docs/rx.md,
# Settling): gss_drop away from 0 dBm is known to about 1 dB.
set cmd [lindex $argv 0]
set targs [lrange $argv 1 end]
set ::argv {}
source [file join [file dirname [info script]] .. bench rx rx_bench.tcl]
source [file join $::ROOT report plot.tcl]
namespace eval tbl [list source [file join $::ROOT spec table.tcl]]

namespace eval notch {
    # the thesis's notch (its section 5.4, Fig. 5.9(d) and Table 5.1: measured
    # with Vc and Id set for each blocker level): >= 20 dB over -4.4 to 9.6
    # dBm, >= 38 dB over 0 to 9.6 dBm
    variable thesis {20 -4.4 9.6 38 0 9.6}

    proc settings {args} {
        set d [rx::settings [concat LEN=short $args]]
        lassign [codes::rx_lookup [dict get $d CORNER] [dict get $d TEMP]] vc id
        dict set d VC0 [ctrlword::code_of vc $vc]
        dict set d ID0 [ctrlword::code_of id $id]
        if {![dict exists $d PBS] || [string trim [dict get $d PBS]] eq ""} {
            set l {}; for {set p -5} {$p <= 6} {incr p} { lappend l $p }
            dict set d PBS $l
        }
        if {![dict exists $d VCS] || [string trim [dict get $d VCS]] eq ""} { dict set d VCS [dict get $d VC0] }
        foreach p [dict get $d PBS] {
            if {![string is double -strict $p] || $p < -20 || $p > 10} { error "PBS: '$p' is not a blocker level in dBm (-20 .. 10)" }
        }
        foreach c [dict get $d VCS] {
            if {![string is integer -strict $c] || $c < 0} { error "VCS: '$c' is not a Vc code" }
        }
        return $d
    }
    # a level as a make word and a case name: - as m, . as p (-4.5 -> m4p5)
    proc tag {pb} {
        set s [format %g $pb]
        return [string map {- m . p} $s]
    }
    proc untag {t} {
        set s [string map {m - p .} $t]
        if {![string is double -strict $s]} { error "'$t' is not a level tag" }
        return $s
    }
    proc bits {id vc} { ctrlword::bitstr [ctrlword::pack 1 $id $vc] }
    proc pfx {mode vc} { return [expr {$mode eq "lin" ? "notch_" : "notch${vc}_"}] }
    # the run that stands for (mode, vc, level): make test's own at 0 dBm and
    # the table code, else this tool's
    proc res_of {d mode vc pb} {
        set case ${mode}_[tag $pb]
        if {$pb == 0 && ($mode eq "lin" || $vc == [dict get $d VC0])} {
            set f [rx::resfile $d ${mode}_0]
            if {[file exists $f]} { return [list $d ${mode}_0] }
        }
        return [list [dict replace $d RXNAME [pfx $mode $vc]] $case]
    }
    proc goals {d} {
        set c [dict get $d CORNER]; set t [dict get $d TEMP]; set g {}
        foreach pb [dict get $d PBS] {
            if {$pb != 0} { lappend g "rx-notchrun.$c.$t.lin.[dict get $d VC0].[tag $pb]" }
            foreach vc [dict get $d VCS] {
                if {$pb == 0 && $vc == [dict get $d VC0]} continue
                lappend g "rx-notchrun.$c.$t.nl.$vc.[tag $pb]"
            }
        }
        return $g
    }
    # supp_blk's verdict at one level: 1 meets the table's limit, 0 does not
    proc meets {supp} {
        lassign [tbl::spec::bound supp_blk] op lim
        expr {[tbl::spec::holds $op $supp $lim] ? 1 : 0}
    }
    # the contiguous range of levels around 0 dBm (or the nearest judged
    # level to it) where ok holds; {} if none
    proc width {pbs oks} {
        set idx -1; set best 1e9
        foreach p $pbs o $oks { if {$o eq "1" && abs($p) < $best} { set best [expr {abs($p)}]; set idx [lsearch -exact $pbs $p] } }
        if {$idx < 0} { return {} }
        set lo $idx; set hi $idx
        while {$lo > 0 && [lindex $oks [expr {$lo - 1}]] eq "1"} { incr lo -1 }
        while {$hi < [llength $pbs] - 1 && [lindex $oks [expr {$hi + 1}]] eq "1"} { incr hi }
        return [list [lindex $pbs $lo] [lindex $pbs $hi]]
    }
}

if {[catch {
switch -- $cmd {
    list {
        puts [join [notch::goals [notch::settings {*}$targs]]]
    }
    run {
        set d [notch::settings {*}$targs]
        foreach k {MODE PB} { if {![dict exists $d $k]} { error "run: $k not given" } }
        set mode [dict get $d MODE]
        if {$mode ni {lin nl}} { error "run: MODE '$mode' is neither lin nor nl" }
        set pb [dict get $d PB]
        set vc [expr {[dict exists $d VC] ? [dict get $d VC] : [dict get $d VC0]}]
        if {![string is integer -strict $vc] || $vc < 0} { error "run: VC '$vc' is not a code" }
        set c [dict get $d CORNER]; set t [dict get $d TEMP]
        if {$mode eq "lin"} {
            set wf [file join $::ROOT build rx short ${c}_${t}_sch_word_lin.txt]
            if {![file exists $wf]} { error "no linear word read back at $c $t: $wf (make rx-write.$c.$t.lin)" }
            set fh [open $wf]; set word [lindex [read $fh] 0]; close $fh
        } else {
            set word [notch::bits [dict get $d ID0] $vc]
        }
        set r [exec tclsh [file join $::ROOT bench rx rx_bench.tcl] run ${mode}_[notch::tag $pb] CORNER=$c TEMP=$t \
            LEN=short MODE=$mode PB=$pb WARM=0 WORD=$word RXNAME=[notch::pfx $mode $vc] 2>@1]
        puts $r
    }
    report {
        set d [notch::settings {*}$targs]
        set c [dict get $d CORNER]; set t [dict get $d TEMP]
        lassign [tbl::spec::bound supp_blk] sop slim
        lassign [tbl::spec::bound gss_drop] gop glim
        set r0 [rx::load $d lin0]; rx::settled $r0 lin0
        set g0 [rxfit::db [dict get $r0 wanted_i]]
        set pbs [lsort -real [dict get $d PBS]]
        set vcs [dict get $d VCS]
        set out [list "# notch width at $c $t C (analysis/rx_notch.tcl, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]): SIR bench," \
            "# short form started cold, gated; supp_blk = linear blocker" \
            "# over nonlinear at the same level, gss_drop = lin0's wanted ([format %.2f $g0] dBV) over the nonlinear wanted;" \
            "# Id code [dict get $d ID0] ([format %.2f [ctrlword::id_of [dict get $d ID0]]] mA); limits supp_blk $sop$slim dB, gss_drop $gop$glim dB" \
            [format "%-8s %-10s %s" PB(dBm) lin_blk [join [lmap vc $vcs {format "%-17s" "vc$vc supp/drop"}] " "]]]
        set nmiss 0
        foreach vc $vcs { set oks($vc) {}; set pts($vc) {} }
        set table {}; set jpbs {}
        foreach pb $pbs {
            lassign [notch::res_of $d lin [dict get $d VC0] $pb] dl kl
            set fl [rx::resfile $dl $kl]
            set bl ""
            if {![file exists $fl]} {
                incr nmiss; set lcol "no run"
            } else {
                set rl [rx::load $dl $kl]
                if {[catch {rx::settled $rl $kl} why]} { set lcol "unsettled" } else {
                    set bl [rxfit::db [dict get $rl blocker_i]]; set lcol [format %.2f $bl]
                }
            }
            set cols {}; set best ""; set judged 0
            foreach vc $vcs {
                lassign [notch::res_of $d nl $vc $pb] dn kn
                set fn [rx::resfile $dn $kn]
                set ok -
                if {![file exists $fn]} { incr nmiss; set col "no run" } else {
                    set rn [rx::load $dn $kn]
                    if {[catch {rx::settled $rn $kn} why]} { set col "unsettled" } elseif {$bl eq ""} { set col "no linear" } else {
                        set supp [expr {$bl - [rxfit::db [dict get $rn blocker_i]]}]
                        set drop [expr {$g0 - [rxfit::db [dict get $rn wanted_i]]}]
                        set ok [notch::meets $supp]
                        set judged 1
                        set col [format "%.2f/%.2f" $supp $drop]
                        lappend pts($vc) $pb $supp
                        if {$ok && ($best eq "" || $supp > [lindex $best 1])} { set best [list $vc $supp $drop] }
                    }
                }
                lappend oks($vc) $ok
                lappend cols [format "%-17s" $col]
            }
            lappend out [format "%-8s %-10s %s" [format %g $pb] $lcol [join $cols " "]]
            lappend table $pb $best $judged
            if {$judged} { lappend jpbs [format %g $pb] }
        }
        foreach vc $vcs {
            set w [notch::width $pbs $oks($vc)]
            lappend out [expr {[llength $w] ? [format "RXNOTCH %s %s vc %d (Vc %.3f V): supp_blk >= %s dB from %g to %g dBm (levels judged: %s)" $c $t $vc [ctrlword::vc_of $vc] $slim {*}$w [join $jpbs {, }]] \
                : "RXNOTCH $c $t vc $vc: supp_blk >= $slim dB at no level judged"}]
        }
        lassign $notch::thesis s1 a1 b1 s2 a2 b2
        lappend out "RXNOTCH thesis (40 nm, LO 1.5 GHz, Vc and Id set per level): >= $s1 dB from $a1 to $b1 dBm, >= $s2 dB from $a2 to $b2 dBm"
        set held 1
        foreach {pb best judged} $table {
            if {!$judged} { set held 0; lappend out [format "RXLEVEL %s %s %g dBm: not judged (no settled pair of runs)" $c $t $pb]; continue }
            if {$best eq ""} { set held 0; lappend out [format "RXLEVEL %s %s %g dBm: no code searched holds supp_blk >= %s dB" $c $t $pb $slim]; continue }
            lassign $best vc supp drop
            lappend out [format "RXLEVEL %s %s %g dBm: vc %d (Vc %.3f V) supp_blk %.2f dB, gss_drop %.2f dB" $c $t $pb $vc [ctrlword::vc_of $vc] $supp $drop]
        }
        lappend out [expr {$held ? "RXLEVEL $c $t: every level judged has a code" : "RXLEVEL $c $t: the level table has gaps"}]
        file mkdir [file join $::ROOT build notch]
        set base [file join $::ROOT build notch rx_notch_${c}_$t]
        set fh [open $base.txt w]; puts $fh [join $out \n]; close $fh
        set series {}; set cols {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b}
        set k 0
        foreach vc $vcs {
            if {[llength $pts($vc)] >= 4} { lappend series [list "vc $vc" [lindex $cols [expr {$k % 6}]] $pts($vc)] }
            incr k
        }
        if {[llength $series]} {
            lappend series [list "limit $slim dB" "#888888" [list [lindex $pbs 0] $slim [lindex $pbs end] $slim]]
            plot::lines $base.svg "Blocker suppression against level, $c $t C (SIR bench)" "blocker level (dBm)" "supp_blk (dB)" $series
        }
        puts [join $out \n]
        if {$nmiss} { error "$nmiss of the runs have no result (make rx-notch.$c.$t runs them)" }
    }
    selftest {
        # the notch width on planted verdicts (tests/cases/notch/cases.tcl)
        namespace eval nc [list source [file join $::ROOT tests cases notch cases.tcl]]
        set nbad 0; set n 0
        foreach {name pbs oks want} $nc::cases {
            incr n
            set got [notch::width $pbs $oks]
            set ok [expr {$got eq $want}]
            if {!$ok} { incr nbad }
            puts "GATE notch_$name: range {$got}, wants {$want} [expr {$ok ? "PASS" : "FAIL"}]"
        }
        # the verdict at the limit: supp_blk values just past and at it,
        # and one level alone just past among levels that meet
        foreach {name supps want} $nc::verdicts {
            incr n
            set got [notch::width [lrange {-2 -1 0 1 2} 0 [expr {[llength $supps] - 1}]] [lmap v $supps {notch::meets $v}]]
            set ok [expr {$got eq $want}]
            if {!$ok} { incr nbad }
            puts "GATE notch_$name: range {$got}, wants {$want} [expr {$ok ? "PASS" : "FAIL"}]"
        }
        foreach {pb t} {-4.5 m4p5 0 0 6 6 -0.25 m0p25} {
            incr n
            set ok [expr {[notch::tag $pb] eq $t && [notch::untag $t] == $pb}]
            if {!$ok} { incr nbad }
            puts "GATE notch_tag_$t: [notch::tag $pb] <-> [notch::untag $t] [expr {$ok ? "PASS" : "FAIL"}]"
        }
        puts "gate_notch: $n cases, $nbad wrong"
        exit [expr {$nbad > 0}]
    }
    default { puts stderr "usage: rx_notch.tcl list|run|report CORNER=c TEMP=t ..."; exit 2 }
}
} msg]} { puts stderr "rx_notch: $msg"; exit 1 }
