#!/usr/bin/env tclsh
# patches_test.tcl: the planted test bugs (issue 34) as files, before any
# driver applies them. Every patch under tests/cases/patches/<group>/ must
#   - begin with a line "# deliberate test bug: <what it plants>",
#   - name one file of the project (+++ b/<path>) that exists,
#   - apply to that file as it is now with no fuzz (faults/plant.tcl
#     plant::patch, GNU patch), and change it,
#   - be named by a driver: its group folder appears in faults/, checks/ or
#     mk/ (a patch nothing applies would be a fault that never runs).
# Prints "PATCHES <group>/<name>: <target> PASS|FAIL (<why>)" per patch and
# a summary line; exit 1 if one fails, 2 if there is no patch at all.
# Planted (each must be refused by the same reading; FAULT lines):
#   patches_noheader  a copy of the first patch with its header line dropped
#   patches_stale     a copy whose first removed line no longer matches the file
#   patches_twofiles  a copy naming a second file
#   patches_nofile    a copy for a file that does not exist
# Writes build/fault/patches_<case>.fault. Under 2 s.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root faults plant.tcl]
set work [file join $root build patches_test]
file delete -force $work; file mkdir $work [file join $root build fault]

# the verdict on one patch file: {ok why target}
proc judge {pfile} {
    global root work
    if {[catch {plant::header $pfile} h]} { return [list 0 $h -] }
    lassign $h what path
    set src [file join $root $path]
    if {![file exists $src]} { return [list 0 "names $path, which does not exist" $path] }
    set dst [file join $work [file tail $pfile].out]
    if {[catch {plant::patch $pfile $src $dst} m]} { return [list 0 $m $path] }
    set fh [open $src]; set a [read $fh]; close $fh
    set fh [open $dst]; set b [read $fh]; close $fh
    # the copy's first line is the header plant::patch writes; the rest must differ
    set b [join [lrange [split $b \n] 1 end] \n]
    if {$a eq $b} { return [list 0 "applies but changes nothing" $path] }
    return [list 1 "applies, $what" $path]
}
# the text a driver's source could name a group by
set drivers ""
foreach d {faults checks mk} {
    foreach f [glob -nocomplain -directory [file join $root $d] *] {
        if {[file tail $f] eq "patches_test.tcl"} continue
        set fh [open $f]; append drivers [read $fh]; close $fh
    }
}
set patches [lsort [glob -nocomplain -directory [file join $root tests cases patches] */*.patch]]
if {![llength $patches]} { puts "PATCHES: no patch under tests/cases/patches/ FAIL"; exit 2 }
set nbad 0
foreach p $patches {
    set group [file tail [file dirname $p]]
    lassign [judge $p] ok why target
    if {$ok && [string first "patches $group" $drivers] < 0 && [string first "patches/$group" $drivers] < 0} {
        set ok 0; set why "no driver in faults/, checks/ or mk/ names its group '$group'"
    }
    if {!$ok} { incr nbad }
    puts "PATCHES $group/[file tail $p]: $target [expr {$ok ? "PASS" : "FAIL"}] ($why)"
}
puts "PATCHES: [llength $patches] patches, [expr {[llength $patches] - $nbad}] apply with their header and a driver, $nbad do not [expr {$nbad ? "FAIL" : "PASS"}]"

# planted copies of the first patch: each must be refused
set first [lindex $patches 0]
set fh [open $first]; set text [read $fh]; close $fh
set lines [split $text \n]
set minus [lsearch -regexp $lines {^-[^-]}]
set plus  [lsearch -regexp $lines {^\+\+\+ b/}]
set cases [dict create \
    noheader [join [lrange $lines 1 end] \n] \
    stale    [join [lreplace $lines $minus $minus "[lindex $lines $minus] planted_mismatch"] \n] \
    twofiles "$text\n--- a/README.md\n+++ b/README.md\n@@ -1 +1 @@\n-x\n+y\n" \
    nofile   [regsub -line {^(\+\+\+ b/)(\S+)} [regsub -line {^(--- a/)(\S+)} $text {\1\2.planted_missing}] {\1\2.planted_missing}]]
set fail 0
dict for {c t} $cases {
    set pf [file join $work planted_$c.patch]
    set fh [open $pf w]; puts -nonewline $fh $t; close $fh
    lassign [judge $pf] ok why
    set line [expr {$ok ? "FAULT patches_$c NOT caught (accepted: $why)" : "FAULT patches_$c caught by patches_test ($why)"}]
    if {$ok} { set fail 1 }
    set fh [open [file join $root build fault patches_$c.fault] w]; puts $fh $line; close $fh
    puts $line
}
exit [expr {$nbad > 0 || $fail}]
