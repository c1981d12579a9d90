#!/usr/bin/env tclsh
# gate_dnw.tcl: the deep n-well gate's own cases, just past its limit.
# The check (checks/layout_dnw.tcl) passes an RF device of nis_gm when its
# whole instance box (the device cell's box through the instance transform,
# tap guard ring included) is covered by deep n-well, with no margin asked
# for: a dnwell edge exactly on the box edge passes, one grid step inside it
# fails (the "min dnwell margin" it prints is reported, not enforced); and
# when the device cell's tap diffusion closes a ring on its own outline.
#
# usage: tclsh checks/gate_dnw.tcl ?DEV?        (DEV: an RF device of nis_gm,
#        default XMCGNP, the CG nfet of the p input)
# Needs the built layout build/layout/nis_gm/ (make layout-nis_gm). Each case
# copies build/layout/nis_gm/*.mag into build/gate/dnw/<case>/, edits the copy
# as text and runs layout_dnw.tcl nis_gm OUT=<copy>. Magic .mag units: with
# "magscale 1 2" one unit is 5 nm, the smallest step a .mag holds (the grid
# step here). The edits:
#   base      none: the unedited copy must PASS, else every case is void
#   out       DEV's covering dnwell rect (the one rect of `<< dnwell >>` in
#             nis_gm.mag holding DEV's box; no device cell holds dnwell) has
#             its left edge x1 set to the box's x1 + 1: the box sticks out of
#             the deep n-well by one step (5 nm) -> must FAIL (exit 1), with
#             DEV the one instance named, "outside deep n-well"
#   edge      x1 = the box's x1: the dnwell edge on the box edge -> must PASS
#   in        x1 = the box's x1 - 1: one step beyond the box -> must PASS
#   ring_copy DEV's device cell copied to <cell>_gapref.mag and DEV's `use`
#             line pointed at the copy, nothing else changed -> must PASS
#             (the control of ring_gap: the renaming alone does not fail)
#   ring_gap  as ring_copy, <cell>_gap.mag, with the longest tap rect on the
#             top side of the ring (psubdiff/nsubdiff or their contacts)
#             split in two around a one-step (5 nm) gap at its middle, so the
#             ring is open there; only DEV uses the edited cell -> must FAIL
#             (exit 1), DEV the one instance named, "not closed"
# Prints one line per case:
#   GATE dnw_<case>: <edit>; layout_dnw exit <e> (want <w>) ... PASS|FAIL
# (PASS: the gate behaved as required) and the rule; exit 1 if a case
# misbehaves, the set-up does not hold or the unedited copy does not pass.
# About 4 s (six runs of layout_dnw.tcl, about 0.5 s each, and the copies).
set root [file normalize [file join [file dirname [info script]] ..]]
set src [file join $root build layout nis_gm]
set work [file join $root build gate dnw]
set check [file join $root checks layout_dnw.tcl]
set dev [expr {[llength $argv] ? [lindex $argv 0] : "XMCGNP"}]
set t0 [clock milliseconds]

proc void {msg} {
    puts "GATE dnw: $msg"
    puts "GATE dnw: every case void FAIL"
    exit 1
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

set top [file join $src nis_gm.mag]
if {![file exists $top]} { void "$top not found (make layout-nis_gm first)" }
set lines [split [slurp $top] \n]

# DEV's use record: def, transform, box; and the dnwell rects with their line numbers
set def ""; set tr ""; set box ""; set uline -1
set dnw {}; set layer ""; set cur ""
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {[regexp {^<< (\S+) >>} $l -> layer]} { set cur ""; continue }
    if {[regexp {^use (\S+)\s+(\S+)} $l -> d n]} { set layer ""; set cur $n; if {$n eq $dev} { set def $d; set uline $i }; continue }
    if {$cur eq $dev && [regexp {^transform (.*)$} $l -> tr]} continue
    if {$cur eq $dev && [regexp {^box (.*)$} $l -> box]} { set cur ""; continue }
    if {$layer eq "dnwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $l -> a b c d rest]} {
        lappend dnw [list $i $a $b $c $d $rest]
    }
}
if {$def eq "" || [llength $tr] != 6 || [llength $box] != 4} { void "no use record of $dev (transform and box) in $top" }
# the box through the transform (as layout_dnw.tcl: x' = a x + b y + c, y' = d x + e y + f)
lassign $tr ta tb tc td te tf
lassign $box x1 y1 x2 y2
set xs {}; set ys {}
foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
    lappend xs [expr {$ta*$x + $tb*$y + $tc}]; lappend ys [expr {$td*$x + $te*$y + $tf}]
}
set bx1 [tcl::mathfunc::min {*}$xs]; set by1 [tcl::mathfunc::min {*}$ys]
set bx2 [tcl::mathfunc::max {*}$xs]; set by2 [tcl::mathfunc::max {*}$ys]

# set-up: exactly one top dnwell rect touches DEV's box and holds all of it,
# with room to its left edge; no device cell holds dnwell of its own
set home {}
foreach r $dnw {
    lassign $r i a b c d
    if {$a >= $bx2 || $c <= $bx1 || $b >= $by2 || $d <= $by1} continue
    lappend home $r
}
if {[llength $home] != 1} { void "$dev's box $bx1 $by1 $bx2 $by2 meets [llength $home] dnwell rects of nis_gm.mag, the cases want one" }
lassign [lindex $home 0] hi ha hb hc hd hrest
if {!($ha < $bx1 && $hb <= $by1 && $hc >= $bx2 && $hd >= $by2)} { void "the dnwell rect $ha $hb $hc $hd does not hold $dev's box $bx1 $by1 $bx2 $by2 with room on the left" }
foreach f [glob -directory $src *.mag] {
    if {[file tail $f] eq "nis_gm.mag"} continue
    if {[regexp -line {^<< dnwell >>} [slurp $f]]} { void "[file tail $f] holds dnwell of its own: moving nis_gm.mag's rect is not the whole edit" }
}

# the ring of DEV's cell: the tap rects, their outline, the top side's longest rect
set dtext [slurp [file join $src $def.mag]]
set dl [split $dtext \n]
set taps {}; set layer ""
for {set i 0} {$i < [llength $dl]} {incr i} {
    set l [lindex $dl $i]
    if {[regexp {^<< (\S+) >>} $l -> layer]} continue
    if {$layer in {psubdiff nsubdiff psubdiffcont nsubdiffcont} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $l -> a b c d rest]} {
        lappend taps [list $i $a $b $c $d $rest]
    }
}
if {![llength $taps]} { void "$def.mag has no tap rects" }
set ty2 [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 4}]]
set cut {}
foreach r $taps {
    lassign $r i a b c d
    if {$d == $ty2 && ($cut eq "" || $c - $a > [lindex $cut 3] - [lindex $cut 1])} { set cut $r }
}
lassign $cut ci ca cb cc cd crest
set gx [expr {($ca + $cc) / 2}]
foreach r $taps {
    lassign $r i a b c d
    if {$i != $ci && $a < $gx + 1 && $c > $gx && $b < $ty2 && $d > $ty2 - 1} { void "another tap rect of $def.mag ($a $b $c $d) covers x $gx..[expr {$gx+1}] on the ring's top side: the gap would not open it" }
}

# the cases: name, want (exit status), the edit: {dnw x1} or {ring gap|copy}
set cases [list \
    base      0 {} \
    out       1 [list dnw [expr {$bx1 + 1}]] \
    edge      0 [list dnw $bx1] \
    in        0 [list dnw [expr {$bx1 - 1}]] \
    ring_copy 0 {ring copy} \
    ring_gap  1 {ring gap}]
file delete -force $work
set nbad 0; set codes [dict create]
foreach {c want edit} $cases {
    set dir [file join $work $c]
    file mkdir $dir
    foreach f [glob -directory $src *.mag] { file copy $f $dir }
    set tl $lines
    set what "unedited copy"
    switch -- [lindex $edit 0] {
        dnw {
            set nx [lindex $edit 1]
            set tl [lreplace $tl $hi $hi "rect $nx $hb $hc $hd$hrest"]
            set rel [expr {$nx - $bx1}]
            set what [format "dnwell rect %d %d %d %d -> x1 %d, %s %s's box x1 %d (dnwell reach past the box %+.3f um)" \
                $ha $hb $hc $hd $nx [expr {$rel > 0 ? "inside" : ($rel < 0 ? "beyond" : "on")}] $dev $bx1 [expr {-$rel*0.005}]]
        }
        ring {
            set nd ${def}_[expr {[lindex $edit 1] eq "gap" ? "gap" : "gapref"}]
            set ul [lindex $tl $uline]
            set tl [lreplace $tl $uline $uline [regsub {^use \S+} $ul "use $nd"]]
            set nl $dl
            if {[lindex $edit 1] eq "gap"} {
                set nl [lreplace $nl $ci $ci "rect $ca $cb $gx $cd$crest" "rect [expr {$gx+1}] $cb $cc $cd$crest"]
                set what "$dev -> $nd.mag: tap rect $ca $cb $cc $cd (top side) cut at x $gx..[expr {$gx+1}], a 0.005 um gap"
            } else {
                set what "$dev -> $nd.mag, an unedited copy of $def.mag"
            }
            spit [file join $dir $nd.mag] [join $nl \n]
        }
    }
    spit [file join $dir nis_gm.mag] [join $tl \n]
    set rc [catch {exec [info nameofexecutable] $check nis_gm OUT=$dir 2>@1} out]
    set code [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
    set out [regsub {\n?child process exited abnormally$} $out {}]
    set verdict [lindex [regexp -all -inline -line {^LAYOUT nis_gm dnw:.*$} $out] 0]
    set named [regexp -all -inline -line {^  dnw: .*$} $out]
    dict set codes $c $code
    set ok [expr {$code == $want}]
    set why ""
    if {$want == 1} {
        set pat [expr {$c eq "out" ? "outside deep n-well" : "not closed"}]
        if {[llength $named] != 1 || ![regexp "^  dnw: $dev: .*$pat" [lindex $named 0]]} {
            set ok 0; set why " (want $dev alone named, '$pat')"
        }
        set detail "[string trim [join $named {; }]]"
    } else {
        set detail "\[$verdict\]"
    }
    if {$c eq "base"} {
        puts "GATE dnw_$c: $what; layout_dnw exit $code (want $want): $detail [expr {$ok ? "PASS" : "FAIL"}]"
        if {!$ok} {
            puts $out
            void "the unedited copy of build/layout/nis_gm does not pass layout_dnw.tcl"
        }
        continue
    }
    if {!$ok} { incr nbad }
    puts "GATE dnw_$c: $what; layout_dnw exit $code (want $want)$why: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
# the rule as measured on the dnwell cases: exit status one step out / on the edge / one step beyond
set got [lmap c {out edge in} {dict get $codes $c}]
set rule [switch -- [join $got /] {
    1/0/0   { string cat "wholly covered, margin 0: the edge passes, one step short fails" }
    1/1/0   { string cat "a margin of one step (5 nm) asked for" }
    default { string cat "not a coverage rule at this edge" }
}]
puts [format "GATE dnw: the check's rule for %s's box (%d %d %d %d, units of 5 nm) in deep n-well, exit out/edge/in %s: %s; %d of %d cases misbehave, %.1f s" \
    $dev $bx1 $by1 $bx2 $by2 [join $got /] $rule $nbad [expr {[llength $cases]/3 - 1}] [expr {([clock milliseconds]-$t0)/1000.0}]]
exit [expr {$nbad ? 1 : 0}]
