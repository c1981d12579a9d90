#!/usr/bin/env tclsh
# nis_noise.tcl: where the noise figure of nis_gm comes from. The NF bench
# (bench/nis_gm/tb_nis_gm_ac.spice, linear mode unless MODE=nl, outputs through the
# static mixer switches into the TIA virtual ground) with ngspice's per-element
# noise contributions at 0.8 GHz, summed per schematic device (the extracted
# fingers of one device, VIEW=pex, are found by model, gate and source/drain
# nets) and per parasitic-R net; each as a share of the output noise power,
# the source's share being 1/F.
# Then a hand check of the largest contributor, the bottom tail sinks
# (XMBSP/XRBSP, XMBSN/XRBSN): a degenerated current source delivers
#     i^2 = 4kT [ (1/R) (gm R / (1 + gm R))^2 + gamma gm / (1 + gm R)^2 ]
# at its drain, here all of it to the output (the pair source is the low
# impedance at sbp); against the source's noise current into a matched CG
# input, 4kT / (4 Rs) per side. gamma is taken from the simulated ratio of the
# device's to the resistor's share. And the floor of such a sink at the same
# headroom H (= v(sbp)) if all of H were in R: 4kT I / H.
#
# usage: tclsh analysis/nis_noise.tcl CORNER=tt TEMP=27 VIEW=sch|pex [MODE=lin|nl] [VC= ID=] [TOP=n]
# Writes build/run/nis_noise_*/ (deck, log, noise.txt).

source [file join [file dirname [info script]] .. bench nis_gm nis_dc.tcl]

proc p_or0 {arr k} { upvar #0 $arr a; expr {[info exists a($k)] ? $a($k) : 0.0} }

namespace eval noise {
    proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

    # the NF deck of tb_nis_gm_ac with the per-element summary (pts_per_summary 1)
    proc deck {d dir} {
        set t [slurp [file join $::ROOT bench nis_gm tb_nis_gm_ac.spice]]
        set old "noise v(nd) VEP lin @NFPTS@ 0.4e9 0.9e9\n"
        if {[string first $old $t] < 0} { error "bench/nis_gm/tb_nis_gm_ac.spice: its noise line changed; update nis_noise.tcl" }
        set t [string map [list $old "noise v(nd) VEP lin 1 0.8e9 0.8e9 1\n"] $t]
        set old "wrdata @OUT@/nf.tsv nf\n"
        if {[string first $old $t] < 0} { error "bench/nis_gm/tb_nis_gm_ac.spice: its nf line changed; update nis_noise.tcl" }
        set probe "print all > @OUT@/noise.txt\n"
        if {[dict get $d VIEW] eq "sch"} {
            # the operating point of the bottom sink for the hand check
            append probe "setplot op1\n"
            foreach q {id gm vds vdsat} { append probe "echo \"MBS $q \$&@m.x1.xmbsp.msky130_fd_pr__nfet_01v8\[$q\]\" >> @OUT@/op_mbs.txt\n" }
            append probe "echo \"MBS vsbp \$&v(x1.sbp)\" >> @OUT@/op_mbs.txt\n"
        }
        set t [string map [list $old "wrdata @OUT@/nf.tsv nf\n$probe"] $t]
        set t [string map [list "@CELL:nis_gm@" ".include [bench::cell_path nis_gm $d]" "@NFPTS@" 1] $t]
        dict set d OUT $dir
        dict set d PDKLIB $bench::lib
        dict for {k v} $d { set t [string map [list "@$k@" $v] $t] }
        if {[regexp {@[A-Z_0-9:a-z]+@} $t missing]} { error "deck: setting $missing not given" }
        return $t
    }

    # instance -> group name: the schematic's instance names; extracted
    # devices by {model gate {source drain}} of the schematic's devices
    proc groups {d pexnl} {
        set sch [slurp [file join $::ROOT cells nis_gm.spice]]
        array set key {}
        foreach line [split [regsub -all {\n\+} $sch " "] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {![regexp {^X} [lindex $w 0]]} continue
            set i [lsearch -regexp $w {^sky130_fd_pr__}]
            set key([ikey [lindex $w $i] [lrange $w 1 [expr {$i - 1}]]]) [lindex $w 0]
        }
        array set g {}
        if {$pexnl eq ""} { return [array get key] }
        foreach line [split [regsub -all {\n\+} [slurp $pexnl] " "] \n] {
            set w [regexp -all -inline {\S+} $line]
            set n [string tolower [lindex $w 0]]
            if {[regexp {^x} $n]} {
                set i [lsearch -regexp $w {^sky130_fd_pr__}]
                if {$i < 0} continue
                set nodes {}
                foreach x [lrange $w 1 [expr {$i - 1}]] { lappend nodes [regsub {\.[tn][0-9]+$} $x ""] }
                set k [ikey [lindex $w $i] $nodes]
                set g($n) [expr {[info exists key($k)] ? $key($k) : "? [lindex $w $i] $nodes"}]
            } elseif {[regexp {^r} $n]} {
                set g($n) "parasitic R [regsub {\.[tn][0-9]+$} [lindex $w 1] {}]"
            }
        }
        return [array get g]
    }
    # a device's key: model, and its nodes with the interchangeable ones sorted
    # (FET: drain/source; resistor and cap: the two ends)
    proc ikey {model nodes} {
        if {[string match *fet* $model]} {
            lassign $nodes dd gg ss bb
            return [list $model $gg [lsort [list $dd $ss]]]
        }
        return [list $model [lsort [lrange $nodes 0 1]]]
    }

    proc run {d} {
        set tag "nis_noise_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_[dict get $d MODE]_p[pid]"
        set dir [file join $::ROOT build run $tag]
        file delete -force $dir; file mkdir $dir
        set dd $d
        if {[dict get $d MODE] eq "nl"} { dict set dd IVN [dict get $d IVCNL]; dict set dd IVL 0 } else { dict set dd IVN 0; dict set dd IVL [dict get $d IVCLIN] }
        set fh [open [file join $dir deck.spice] w]; puts $fh [deck $dd $dir]; close $fh
        set fh [open [file join $dir .spiceinit] w]; puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $fh
        catch {exec sh -c "cd '$dir' && ngspice -b deck.spice > ngspice.log 2>&1"}
        if {![file exists [file join $dir noise.txt]]} { error "no noise summary in $dir (see ngspice.log)" }
        return $dir
    }
}

if {[catch {
    set d [nis::settings [lsearch -all -inline -not -regexp $argv {^(MODE|TOP)=}]]
    set mode lin; set top 25
    foreach a $argv { regexp {^MODE=(lin|nl)$} $a -> mode; regexp {^TOP=(\d+)$} $a -> top }
    dict set d MODE $mode
    set dir [noise::run $d]
    set pexnl [expr {[dict get $d VIEW] eq "pex" ? [bench::cell_path nis_gm $d] : ""}]
    array set g [noise::groups $d $pexnl]
    set tot 0; array set p {}
    foreach line [split [noise::slurp [file join $dir noise.txt]] \n] {
        if {[regexp {^onoise_spectrum = (\S+)} $line -> v]} { set tot $v; continue }
        if {[regexp {^nf = (\S+)} $line -> nf]} continue
        set grp ""
        # the resistors' _thermal / _1overf lines are parts of their total
        if {[regexp {_(thermal|1overf) = } $line]} continue
        # element totals only: MOSFETs onoise.m.x1.<inst>.m<model> = v, resistors
        # onoise_r.x1.<inst>.r<model> / onoise_r.x1.rN = v, the source resistors
        if {[regexp {^onoise\.m\.x1\.([^.]+)\.m[^. ]+ = (\S+)$} $line -> inst v]} {
            set grp [expr {$pexnl eq "" ? [string toupper $inst] : ([info exists g($inst)] ? $g($inst) : "?$inst")}]
        } elseif {[regexp {^onoise_r\.x1\.([^.]+)\.r[^. ]+ = (\S+)$} $line -> inst v] || [regexp {^onoise_r\.x1\.([^.]+)\.x[^. ]+\.rbody = (\S+)$} $line -> inst v] || [regexp {^onoise_r\.x1\.([^.]+)\.x[^. ]+\.rhead = (\S+)$} $line -> inst v]} {
            set grp [expr {$pexnl eq "" ? [string toupper $inst] : ([info exists g($inst)] ? $g($inst) : "?$inst")}]
        } elseif {[regexp {^onoise_r\.x1\.(r[0-9]+) = (\S+)$} $line -> inst v]} {
            set grp [expr {[info exists g($inst)] ? $g($inst) : "parasitic R ?"}]
        } elseif {[regexp {^onoise_(rs[pn]) = (\S+)$} $line -> inst v]} {
            set grp "source (50 ohm, $inst)"
        }
        if {$grp eq ""} continue
        set p($grp) [expr {([info exists p($grp)] ? $p($grp) : 0.0) + $v * $v}]
    }
    if {$tot <= 0} { error "no output noise in $dir/noise.txt" }
    set sum 0.0; foreach k [array names p] { set sum [expr {$sum + $p($k)}] }
    set src [expr {[p_or0 p "source (50 ohm, rsp)"] + [p_or0 p "source (50 ohm, rsn)"]}]
    puts [format "nis_noise %s %sC %s mode=%s: NF %.2f dB (F %.3f = 1/source share); parts sum to %.1f%% of the output noise power" \
        [dict get $d LIB] [dict get $d TEMP] [dict get $d VIEW] $mode $nf [expr {$tot * $tot / $src}] [expr {100.0 * $sum / $tot / $tot}]]
    puts "share of output noise power (%), in units of the source's (x src), and group:"
    set k 0
    foreach n [lsort -command [list apply {{a b} {upvar #0 p p; expr {$p($b) > $p($a) ? 1 : ($p($b) < $p($a) ? -1 : 0)}}}] [array names p]] {
        if {[incr k] > $top} break
        puts [format "  %6.2f %%  %6.3f x src  %s" [expr {100.0 * $p($n) / $tot / $tot}] [expr {$p($n) / $src}] $n]
    }
    if {[dict get $d VIEW] eq "sch" && [file exists [file join $dir op_mbs.txt]]} {
        array set op {}
        foreach line [split [noise::slurp [file join $dir op_mbs.txt]] \n] { if {[regexp {^MBS (\S+) (\S+)} $line -> q v]} { set op($q) $v } }
        # XRBSP: generic poly w 16 l 15 at the kit's 48.2 ohm/sq
        set R [expr {48.2 * 15.0 / 16.0}]
        set gm $op(gm); set I $op(id); set x [expr {$gm * $R}]
        set pr [p_or0 p XRBSP]; set pm [p_or0 p XMBSP]
        set gamma [expr {$pr > 0 ? ($pm / $pr) * (1.0 / $R) * pow($x / (1 + $x), 2) / ($gm / pow(1 + $x, 2)) : 1.0}]
        set isink [expr {(1.0 / $R) * pow($x / (1 + $x), 2) + $gamma * $gm / pow(1 + $x, 2)}]
        set isrc [expr {1.0 / (4.0 * 50.0)}]
        set H $op(vsbp)
        set floor [expr {$I / $H}]
        puts [format "hand: bottom sink XMBSP+XRBSP: Id %.3f mA, gm %.2f mS, R %.1f ohm (gm R %.2f; R at the nominal 48.2 ohm/sq), gamma %.2f (from the two shares): i^2 = 4kT x %.4f S" \
            [expr {$I * 1e3}] [expr {$gm * 1e3}] $R $x $gamma $isink]
        puts [format "      source into the matched input 4kT/(4 Rs) = 4kT x %.4f S per side: sink / source %.2f by hand, %.2f simulated" \
            $isrc [expr {$isink / $isrc}] [expr {($pr + $pm) / ($src / 2.0)}]]
        puts [format "      floor at the same headroom (v(sbp) %.3f V, all of it in R): 4kT I/H = 4kT x %.4f S, %.2f x source per side" \
            $H $floor [expr {$floor / $isrc}]]
        # what NF the schematic would have with both sinks at that floor
        set nsink [expr {$pr + $pm + [p_or0 p XRBSN] + [p_or0 p XMBSN]}]
        set nfloor [expr {$nsink * $floor / $isink}]
        set Ffl [expr {($tot * $tot - $nsink + $nfloor) / $src}]
        puts [format "      with both sinks at that floor: F %.3f, NF %.2f dB (now %.2f dB)" $Ffl [expr {10 * log10($Ffl)}] $nf]
    }
} msg]} {
    puts stderr "nis_noise: $msg"
    exit 1
}
