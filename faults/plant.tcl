# plant.tcl: the planted copies of the gates (issue 32: written once here, for
# checks/gate_spec.tcl, gate_cases.tcl, gate_drc.tcl, gate_dnw.tcl and
# gate_agg.tcl). A planted bug is a change applied to a copy of the product's
# code, never a switch in it: the copy is written under build/ with a first
# line saying it is a deliberate test bug, and the product's file is not
# touched.
#
#   plant::text SRC MAP           SRC with each {from to} of MAP replaced; an
#                                 error naming the first 'from' not in SRC (the
#                                 patch no longer applies: the case is void,
#                                 never silently the unchanged code)
#   plant::copy ORIG MAP DST NOTE the planted copy of file ORIG at DST: the
#                                 first line "# deliberate test bug (NOTE)", MAP
#                                 applied, and [file dirname [info script]]
#                                 replaced by ORIG's own folder, so that the
#                                 copy finds the project's files as ORIG does
#                                 wherever it is written; returns DST
#   plant::procs PROCS MAP ?NOTE? each proc of PROCS redefined with MAP applied
#                                 to its body, its first line saying it is a
#                                 deliberate test bug (an in-memory copy for a gate that
#                                 calls the procs itself); every body must
#                                 change, else an error and nothing redefined;
#                                 returns what plant::restore needs
#   plant::restore SAVED          the procs as they were

namespace eval plant {
    proc text {src map} {
        foreach {from to} $map {
            if {[string first $from $src] < 0} { error "the patch no longer applies: '$from' not found" }
        }
        return [string map $map $src]
    }
    proc copy {orig map dst note} {
        set fh [open $orig]; set src [read $fh]; close $fh
        set src [text $src $map]
        set here [file dirname [file normalize $orig]]
        set src [string map [list {[file dirname [info script]]} [list $here]] $src]
        file mkdir [file dirname $dst]
        set fh [open $dst w]
        puts $fh "# deliberate test bug ($note): a planted copy of [file tail $orig], written by faults/plant.tcl"
        puts -nonewline $fh $src
        close $fh
        return $dst
    }
    proc procs {procs map {note ""}} {
        set saved {}; set new {}
        foreach p $procs {
            set args {}
            foreach a [uplevel #0 [list info args $p]] {
                if {[uplevel #0 [list info default $p $a ::plant::dv]]} { lappend args [list $a $::plant::dv] } else { lappend args $a }
            }
            set body [uplevel #0 [list info body $p]]
            set nb [string map $map $body]
            if {$nb eq $body} { error "the patch no longer applies: nothing of the map found in $p" }
            set nb "# deliberate test bug[expr {$note eq "" ? "" : " ($note)"}]: a planted copy of $p, made by faults/plant.tcl\n$nb"
            lappend saved $p $args $body
            lappend new $p $args $nb
        }
        foreach {p args body} $new { uplevel #0 [list proc $p $args $body] }
        return $saved
    }
    proc restore {saved} {
        foreach {p args body} $saved { uplevel #0 [list proc $p $args $body] }
    }
}
