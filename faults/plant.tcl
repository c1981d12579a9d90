# plant.tcl: the planted copies of the tests (issue 32, issue 34: written
# once here). A planted bug is a patch file under tests/cases/patches/<group>/
# applied to a copy of the product's code, never a switch in it: the copy is
# written under build/ with a first line saying it is a deliberate test bug,
# and the product's file is not touched. Used by the gates (checks/gate_*.tcl),
# the fault drivers (faults/*.tcl), checks/patches_test.tcl and, from the
# command line, mk/tia.mk's tia-cm-selftest.
#
#   plant::patch PATCH SRC DST ?RELOCATE?
#                                 (issue 34) the planted copy of file SRC at
#                                 DST (DST may be SRC itself inside a copied
#                                 tree): the unified diff PATCH (a file under
#                                 tests/cases/patches/) applied by GNU patch
#                                 with no fuzz, and a first line "# deliberate
#                                 test bug (patch <name>): <the patch's first
#                                 line>" (or "* ..." for a .spice file). PATCH
#                                 must begin with a line "# deliberate test
#                                 bug: ..." and name one file (+++ b/<path>),
#                                 which SRC must end with; else, or if a hunk
#                                 does not apply exactly, an error naming the
#                                 patch (the case is void, never silently the
#                                 unchanged code). RELOCATE 1 (default 0):
#                                 [file dirname [info script]] replaced by
#                                 SRC's own folder, so that a copy written
#                                 outside the tree finds the project's files
#                                 as SRC does; returns DST
#   plant::patches DIR            the patch files of DIR (tests/cases/patches/<DIR>),
#                                 sorted; an error if there are none
#   plant::header PATCH           {what path}: the patch's first line after
#                                 "# deliberate test bug: " and the one file
#                                 it names; an error if either is missing
#   plant::loaded COPY PROCS SCRIPT
#                                 for a gate that calls the procs itself: the
#                                 planted copy COPY (a file plant::patch wrote)
#                                 sourced in a child interpreter, each proc of
#                                 PROCS (qualified names) taken from it while
#                                 SCRIPT runs at the caller's level, then the
#                                 procs as they were (also when SCRIPT fails);
#                                 each taken body starts with a comment saying
#                                 it is a deliberate test bug. Every proc of
#                                 PROCS must differ in the copy, else an error
#                                 and nothing redefined (the patch does not
#                                 reach it). Returns SCRIPT's result
#
# From the command line (for make): tclsh faults/plant.tcl PATCH SRC DST ?RELOCATE?
# runs plant::patch; exit 1 with the error on stderr if it fails.

namespace eval plant {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # a patch's first line (its header) and the one file it names
    proc header {pfile} {
        if {![file exists $pfile]} { error "patch $pfile not found" }
        set fh [open $pfile]; set t [read $fh]; close $fh
        set first [lindex [split $t \n] 0]
        if {![regexp {^# deliberate test bug: (.+)$} $first -> what]} {
            error "patch $pfile: its first line is not '# deliberate test bug: ...' (got '$first')"
        }
        set targets [regexp -all -inline -line {^\+\+\+ b/(\S+)} $t]
        if {[llength $targets] != 2} {
            error "patch $pfile: names [expr {[llength $targets] / 2}] files (+++ b/<path>), not one"
        }
        return [list $what [lindex $targets 1]]
    }
    proc patch {pfile src dst {relocate 0}} {
        variable root
        if {[auto_execok patch] eq ""} { error "patch $pfile: the tool 'patch' (GNU patch) is not on PATH" }
        lassign [header $pfile] what path
        set nsrc [file normalize $src]
        if {![string match "*/$path" $nsrc]} { error "patch $pfile is for $path, not for $src" }
        if {![file exists $nsrc]} { error "patch $pfile: $src not found" }
        set tmp "[file normalize $dst].patched"
        file mkdir [file dirname $tmp]
        file delete -force $tmp
        if {[catch {exec patch --batch --forward --fuzz=0 --no-backup-if-mismatch \
                        --reject-file=- --quiet -o $tmp $nsrc < $pfile 2>@1} msg]} {
            file delete -force $tmp
            error "the patch no longer applies: $pfile on $src ([regsub -all {\s*\n\s*} [string trim $msg] {; }])"
        }
        set fh [open $tmp]; set txt [read $fh]; close $fh
        file delete -force $tmp
        if {$relocate} {
            set here [file dirname $nsrc]
            set txt [string map [list {[file dirname [info script]]} [list $here]] $txt]
        }
        set name [file tail $pfile]
        set c [expr {[string match *.spice $src] ? "*" : "#"}]
        set fh [open $dst w]
        puts $fh "$c deliberate test bug (patch $name): $what"
        puts -nonewline $fh $txt
        close $fh
        return $dst
    }
    proc patches {dir} {
        variable root
        set d [file join $root tests cases patches $dir]
        set l [lsort [glob -nocomplain -directory $d *.patch]]
        if {![llength $l]} { error "no patch in $d" }
        return $l
    }
    # a proc's definition in interpreter i ({} for this one): {args body},
    # the arguments with their defaults as proc takes them; p a qualified
    # name (::ns::name: interp eval {} keeps the caller's namespace)
    proc procdef {i p} {
        if {[interp eval $i [list info procs $p]] eq ""} { error "no proc $p" }
        set args {}
        foreach a [interp eval $i [list info args $p]] {
            if {[interp eval $i [list info default $p $a ::plant_dv]]} {
                lappend args [list $a [interp eval $i [list set ::plant_dv]]]
            } else { lappend args $a }
        }
        return [list $args [interp eval $i [list info body $p]]]
    }
    proc loaded {copy procs script} {
        # the copy in a child interpreter: argv0 is not the copy, so that a
        # file's "run as a script" part stays off, as when a gate sources it
        set i [interp create]
        try {
            interp eval $i [list set ::argv {}]
            interp eval $i [list set ::argv0 [info nameofexecutable]]
            interp eval $i [list source $copy]
            set saved {}; set new {}
            foreach p $procs {
                set p ::[string trimleft $p :]
                set here [procdef {} $p]
                if {[catch {procdef $i $p} there]} { error "the planted copy $copy does not define $p" }
                if {$there eq $here} { error "the patch does not reach $p: the planted copy $copy defines it unchanged" }
                lassign $there args body
                lappend saved $p {*}$here
                lappend new $p $args "# deliberate test bug: $p as the planted copy [file tail $copy] defines it\n$body"
            }
        } finally {
            interp delete $i
        }
        foreach {p args body} $new { interp eval {} [list proc $p $args $body] }
        try {
            return [uplevel 1 $script]
        } finally {
            foreach {p args body} $saved { interp eval {} [list proc $p $args $body] }
        }
    }
}

# the command line: plant::patch for make's recipes
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3 || [llength $::argv] > 4} {
        puts stderr "usage: tclsh faults/plant.tcl PATCH SRC DST ?RELOCATE?"; exit 2
    }
    if {[catch {plant::patch {*}$::argv} m]} { puts stderr "plant: $m"; exit 1 }
    puts $m
}
