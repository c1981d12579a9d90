# bench.tcl: run one ngspice bench deck with settings from the command line.
#
# A bench in bench/ is a template: @KEY@ is replaced by a setting, and
# @CELL:name@ by the .include of that cell's netlist for the chosen VIEW
# (sch: cells/name.spice, or CELLDIR/name.spice for a planted fault;
#  pex: build/pex/name.spice, which must exist).
# Every run gets its own folder build/run/<tag>/ with the deck, the log and the
# data the deck writes; a failed or non-converged run stops with the cause.

set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT spec conventions.tcl]

namespace eval bench {
    variable lib "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"

    proc need_tools {} {
        if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
            error "PDK missing: \$PDK_ROOT/sky130A not found ([expr {[info exists ::env(PDK_ROOT)] ? "PDK_ROOT=$::env(PDK_ROOT)" : "PDK_ROOT not set"}]; the project runs on sky130A)"
        }
        if {[auto_execok ngspice] eq ""} { error "tool missing: ngspice not on PATH" }
    }

    # parse KEY=VALUE words into a dict; check the common keys
    proc settings {words {defaults {}}} {
        set d [dict merge {CORNER tt TEMP 27 VIEW sch LEN short} $conv::load $defaults]
        foreach w $words {
            if {![regexp {^([A-Z_0-9]+)=(.*)$} $w -> k v]} { error "bad setting '$w' (want KEY=VALUE)" }
            dict set d $k $v
        }
        conv::check_value CORNER [dict get $d CORNER] $conv::corners
        conv::check_value VIEW   [dict get $d VIEW]   $conv::views
        conv::check_value LEN    [dict get $d LEN]    $conv::lens
        conv::check_number TEMP  [dict get $d TEMP]
        if {[dict exists $d MODE]} { conv::check_value MODE [dict get $d MODE] $conv::modes }
        foreach k {VC ID LO FW FB PW PB} {
            if {[dict exists $d $k]} { conv::check_number $k [dict get $d $k] }
        }
        if {![dict exists $d LIB]} { dict set d LIB [dict get $d CORNER] }
        # the corner's supply (spec/conventions.tcl) unless given
        if {![dict exists $d VDD]} { dict set d VDD [conv::vdd [dict get $d CORNER]] }
        conv::check_number VDD [dict get $d VDD]
        if {[dict get $d VDD] < 1.6 || [dict get $d VDD] > 1.95} { error "VDD [dict get $d VDD] V outside 1.6-1.95 V (1.8 V devices)" }
        if {[dict exists $d MODE]} { dict set d NL [expr {[dict get $d MODE] eq "nl"}] }
        return $d
    }

    proc cell_path {name d} {
        if {[dict get $d VIEW] eq "pex"} {
            set p [file join $::ROOT build pex $name.spice]
            if {![file exists $p]} { error "VIEW=pex: extracted netlist $p missing (run make pex)" }
            return $p
        }
        if {[dict exists $d CELLDIR]} {
            set p [file join [dict get $d CELLDIR] $name.spice]
            if {[file exists $p]} { return [file normalize $p] }
        }
        set p [file join $::ROOT cells $name.spice]
        if {![file exists $p]} { error "cell netlist $p missing" }
        return $p
    }

    # the template of bench $name: bench/<block>/$name.spice, the one block
    # folder that holds it (issue 32: each block's decks beside its driver)
    # (a name with a slash is a deck elsewhere, relative to the project:
    # tests/cases/badin/nonconv, the bad-input case)
    proc deck {name} {
        if {[string first / $name] >= 0} {
            set p [file join $::ROOT $name.spice]
            if {![file exists $p]} { error "bench $p missing" }
            return $p
        }
        set hits [glob -nocomplain [file join $::ROOT bench * $name.spice]]
        if {[llength $hits] == 0} { error "bench $name missing: no bench/<block>/$name.spice" }
        if {[llength $hits] > 1} { error "bench $name in more than one block folder: [join [lsort $hits] {, }]" }
        return [lindex $hits 0]
    }
    # run bench template $name with settings dict $d in build/run/$tag
    proc run {name d tag} {
        variable lib
        need_tools
        set tpl [deck $name]
        set f [open $tpl]; set text [read $f]; close $f
        set dir [file join $::ROOT build run $tag]
        file delete -force $dir
        file mkdir $dir
        dict set d OUT $dir
        dict set d PDKLIB $lib
        # cells first, then settings
        while {[regexp {@CELL:([a-z0-9_]+)@} $text -> cell]} {
            set text [string map [list "@CELL:$cell@" ".include [cell_path $cell $d]"] $text]
        }
        dict for {k v} $d { set text [string map [list "@$k@" $v] $text] }
        if {[regexp {@[A-Z_0-9:a-z]+@} $text missing]} {
            error "bench $name: setting $missing not given"
        }
        # the run's work in counts (time points, Newton iterations), printed
        # at the end of the log and kept in the ledger (sim_budget.tcl)
        set k [string last "\n.endc" $text]
        if {$k >= 0} {
            set text "[string range $text 0 $k]rusage totiter traniter tranpoints\n[string range $text [expr {$k + 1}] end]"
        }
        set deck [file join $dir deck.spice]
        set f [open $deck w]; puts $f $text; close $f
        set f [open [file join $dir .spiceinit] w]
        puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $f
        set log [file join $dir ngspice.log]
        set t0 [clock milliseconds]
        set rc [catch {exec sh -c "cd '$dir' && ngspice -b deck.spice > ngspice.log 2>&1"} msg]
        set sec [expr {([clock milliseconds] - $t0) / 1000.0}]
        set f [open $log]; set lt [read $f]; close $f
        ledger $name $tag $lt $sec
        # a singular matrix met on the way to the operating point is a warning
        # when a later stepping method completed it (ngspice then goes on)
        set lc $lt
        if {[regexp {stepping completed} $lt]} {
            regsub -all {Warning: singular matrix:[^\n]*} $lc {} lc
            # likewise an overflow in a kit resistor's body expression on an
            # early Newton step of the operating point (seen on the extracted
            # tia, VIEW=pex: 'Error: 2.6e+179, 2 out of range for ^ in line
            # ...brbody'), when the stepping then completed the operating point
            regsub -all {Error: [-+0-9.e]+, [-+0-9.e]+ out of range for \^\s*in line [^\n]*} $lc {} lc
        }
        foreach pat {{[Tt]imestep too small} {doAnalyses:[^\n]*} {no convergence} {[Ss]ingular matrix} {Error[^\n]*} {could not find a valid modelname} {simulation\(s\) aborted}} {
            if {[regexp -- $pat $lc hit]} {
                error "bench $name ($tag): ngspice: '$hit' (see $log)"
            }
        }
        if {$rc} { error "bench $name ($tag): ngspice failed: $msg (see $log)" }
        return $dir
    }

    # one line per ngspice run in the ledger (UGV_SIMLOG, default
    # build/log/sim_counts.log): the make target (UGV_TARGET, set by
    # mk/timed_sh), tag, bench, time points, iterations, wall seconds.
    # Appended whole in one write, so parallel runs do not interleave.
    proc ledger {name tag lt sec} {
        set pts 0; set it 0; set tit 0
        regexp {Transient timepoints = (\d+)} $lt -> pts
        regexp {Total iterations = (\d+)} $lt -> it
        regexp {Transient iterations = (\d+)} $lt -> tit
        set file [expr {[info exists ::env(UGV_SIMLOG)] ? $::env(UGV_SIMLOG) : [file join $::ROOT build log sim_counts.log]}]
        set tgt [expr {[info exists ::env(UGV_TARGET)] && $::env(UGV_TARGET) ne "" ? $::env(UGV_TARGET) : "-"}]
        file mkdir [file dirname $file]
        set f [open $file a]
        puts $f [format "%s %s %s points=%d iters=%d traniters=%d sec=%.2f" $tgt $tag $name $pts $it $tit $sec]
        close $f
    }

    # read a wrdata table: list of rows of numbers (columns as written)
    # A row whose first field is not a number is a header (skipped). A data
    # row with a field that is not a finite number (nan, inf, -nan, text:
    # Tcl's `string is double` takes nan and inf) stops the measurement
    # (issue 25), naming the file, the line, the column (and its header name)
    # and the row's first value. Cheap: one scan of the data rows for any
    # character a finite number cannot hold; a row is looked at only on a hit.
    proc table {file} {
        if {![file exists $file] || [file size $file] == 0} {
            error "measurement missing: $file was not written"
        }
        set rows {}
        set f [open $file]
        while {[gets $f line] >= 0} {
            set line [string trim $line]
            if {$line eq "" || ![string is double -strict [lindex $line 0]]} continue
            lappend rows $line
        }
        close $f
        if {![llength $rows]} { error "measurement missing: $file holds no data" }
        if {[regexp -nocase {[^-+0-9.e \t\n]} [join $rows \n]]} { nonfinite $file }
        return $rows
    }

    # the first field of a data row of file that is not a finite number: error
    proc nonfinite {file} {
        set f [open $file]; set n 0; set head {}
        while {[gets $f line] >= 0} {
            incr n
            set line [string trim $line]
            if {$line eq ""} continue
            if {![string is double -strict [lindex $line 0]]} { set head $line; continue }
            set j 0
            foreach x $line {
                incr j
                if {[regexp -nocase {[^-+0-9.e]} $x] || ![string is double -strict $x]} {
                    close $f
                    set nm [expr {[llength $head] == [llength $line] ? " ([lindex $head [expr {$j-1}]])" : ""}]
                    error "measurement $file: line $n, column $j$nm holds '$x', not a finite number (at [lindex $line 0], the row's first value)"
                }
            }
        }
        close $f
        error "measurement $file: a data row holds something that is not a finite number"
    }

    # a measurement record line for the checker
    proc record {fh id d value {extra ""}} {
        puts $fh [format "%s corner=%s temp=%s view=%s value=%s %s" $id \
            [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $value $extra]
    }
}
