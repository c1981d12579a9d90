#!/usr/bin/env tclsh
# pex.tcl: parasitic extraction of one cell's layout into build/pex/CELL.spice,
# the netlist VIEW=pex puts into every bench (bench/bench.tcl cell_path).
#
# usage: tclsh flow/pex.tcl CELL ?LAY=build/layout/CELL? ?OUT=build/pex? ?RNETS=<nets>|none?
#   RNETS overrides the nets given resistance (none: capacitance only), to see
#   what the resistance of a net costs.
#
# Input: the layout as `make layout-CELL` built it (LAY/CELL.mag and its device
# cells, from layout/CELL.tcl) and the LVS report of that run: only a layout
# that matched its schematic (lvs.rpt: "Circuits match uniquely", no property
# errors) is extracted, so a pex figure always belongs to an LVS-clean layout.
# The .mag files are copied into OUT/CELL/ and extracted there; build/layout/
# is never written, so a later `make layout-CELL` cannot race with this.
#
# What is extracted (one fresh Magic, the cell flattened first: the kit's
# device generators put every device in a subcell, and extresist follows a
# net only through the geometry of one cell):
#  - Capacitance everywhere: `ext2spice cthresh 0`, every coupling and
#    area/fringe cap Magic's sky130A extraction style knows, down to 0 fF.
#    Caps to the substrate land on the net labelled on the substrate taps
#    (vssa in the analog cells); a cell whose substrate is unlabelled would
#    leave them on VSUBS, which is refused below.
#  - Resistance only on the nets listed in `rnets` (extresist include, one
#    call per net; `extresist all` then splits those nets into R networks with
#    the device terminals at their nodes, tolerance 10). Everywhere else a net
#    is one node: a bias or supply net carries DC or a slow signal, where a few
#    ohm of metal change nothing, and R networks on every net would multiply
#    the node count (all nets of nis_gm: 7000 resistors) and the run time.
#    The nets with resistance, and why:
#      nis_gm  rfp rfn   the 50 ohm common-gate input: series R of the input
#                        routing adds to Rin (S11) and its thermal noise to NF
#              stp stn sbp sbn  the offset-pair source (tail) nodes: the
#                        Gilbert quads steer the tail current here, and an
#                        R imbalance between the pairs on one tail shifts the
#                        offsets the suppression depends on
#      mixer4  lo0..lo3  the switch gates (poly and metal of 12-finger gates):
#                        gate RC slows the edges and skews the phases
#              rfp rfn ip in qp qn  the switch channels' wiring, in series
#                        with the ~12 ohm on-resistance of each switch
#      lo_and4 lo0..lo3  the driver outputs that run to the mixer gates
#      tia     inp inn outp outn  the nets of the Rf/Cf feedback network (Rf is
#                        a device; the wiring around it and the large MIM Cf
#                        plates add R in the loop)
#    lo_div2, ctrl_dac, ctrl_reg: capacitance only (the divider's internal
#    nodes are short; the DAC and register are static while receiving).
# Source/drain diffusion of the FETs on the R nets (correction, 2026-12-16):
#    the kit's FET models hold the diffusion between the gate and the middle
#    of the contact column themselves (nrd = nrs = 0.14/w, "distance of the
#    contact middle to the gate", times the model's rsh: 12.9 ohm for a 5 um
#    nfet_01v8(_lvt) finger side, 43.7 ohm for a pfet); the foundry's
#    extraction table (skywater-pdk docs/rules/rcx, "All Periphery FETs":
#    modeled RX diff(min), no contacts; CAD RX licon/mcon/vias, diff(ext))
#    leaves exactly that piece to the model and the contacts to the
#    extraction. Magic's extresist splits the S/D diffusion from the gate edge
#    to the contact middle as well: measured on a one-finger w 5 device
#    (analysis/nis_pex_sd.tcl, make nis-pex-sd) it put 3.48 ohm (n) / 5.71 ohm
#    (p) of diffusion per column side beside 13.2 / 41.8 ohm of licon (the
#    kit deck's 185 / 585 ohm per cut, which are the documented values), i.e.
#    the diffusion piece twice. So the R nets are extracted with the 1.8 V
#    S/D diffusion sheet (ndiff/pdiff and their contacts, 120 / 197 ohm/sq in
#    the kit deck) set to 1 mohm/sq in a copy of the kit's tech file
#    (OUT/<cell>/sky130A_sdmodel.tech, made here; the kit is not written);
#    contacts, li, metals and vias keep the kit's values. The capacitance is
#    unchanged (same .ext totals). Cost of the double count it removes: under
#    0.05 dB of nis_gm NF (docs/notes/2026-12-16-nf-pex-sd.md).
# Glue cells (rx_core, rx_top): netlists of project cells only. Their pex
# view is their schematic netlist, which then instantiates the extracted
# leaf cells. The routing between the leaf cells in rx_top's layout is NOT in
# this view (see docs/pex.md).
#
# Checks (exit 1 with the cause named; exit 2 if a tool, the kit or an input
# is missing): the layout was LVS-clean; the extraction wrote the top cell;
# the ports are the schematic's ports, none missing, none extra (written in
# the schematic's order); device count > 0 and at least the schematic's
# instance count; every listed R net got resistors; no negative, zero or
# non-numeric R or C; no VSUBS node.
# Prints one line: PEX <cell>: <devices> devices, <n> C (<total> pF), <n> R on
#   <nets> (<s> s) PASS|FAIL

set root [file normalize [file join [file dirname [info script]] ..]]

proc stop {msg} { puts "PEX: cannot run: $msg"; exit 2 }
proc fail {cell msg} { puts "PEX $cell: $msg FAIL"; exit 1 }

# nets given resistance, per cell (see above); a cell not listed gets C only
set rnets {
    nis_gm  {rfp rfn stp stn sbp sbn}
    mixer4  {lo0 lo1 lo2 lo3 rfp rfn ip in qp qn}
    lo_and4 {lo0 lo1 lo2 lo3}
    tia     {inp inn outp outn}
}
set glue {rx_core rx_top}

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: pex.tcl CELL ?LAY=dir? ?OUT=dir?"; exit 2 }
set opt [dict create LAY [file join $root build layout $cell] OUT [file join $root build pex] RNETS default MERGE conservative]
foreach a [lrange $argv 1 end] {
    if {![regexp {^([A-Z]+)=(.*)$} $a -> k v] || ![dict exists $opt $k]} { stop "unknown argument '$a'" }
    dict set opt $k [expr {$k in {RNETS MERGE} ? $v : [file normalize $v]}]
}
set lay [dict get $opt LAY]; set out [dict get $opt OUT]; set merge [dict get $opt MERGE]
if {$merge ni {none conservative aggressive}} { stop "MERGE '$merge': none, conservative or aggressive" }
set sch [file join $root cells $cell.spice]
if {![file exists $sch]} { stop "schematic $sch not found (no cell '$cell')" }
file mkdir $out

# the .subckt line of a netlist: {name ports}
proc subckt_ports {text name} {
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(\[^\\n\]*)$" $text -> ports]} { return "" }
    set p {}
    foreach t [regexp -all -inline {\S+} $ports] { if {[string first = $t] < 0} { lappend p $t } }
    return $p
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# SPICE value with a unit suffix (f p n u m k meg) to a number, or "" if it is none
proc spval {v} {
    if {[string is double -strict $v]} { return $v }
    array set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])$} $v -> x s] && [string is double -strict $x]} {
        return [expr {$x * $m([string tolower $s])}]
    }
    return ""
}

set stext [slurp $sch]
set sports [subckt_ports $stext $cell]
if {![llength $sports]} { stop "no .subckt $cell in $sch" }

# --- glue cells: the schematic netlist instantiating the extracted leaf cells
if {$cell in $glue} {
    set dst [file join $out $cell.spice]
    set fh [open $dst w]
    puts $fh "* $cell, VIEW=pex: the schematic netlist $sch (connectivity only);"
    puts $fh "* the leaf cells it instantiates come from build/pex/<cell>.spice."
    puts $fh "* The routing between the leaf cells is not extracted here (docs/pex.md)."
    puts -nonewline $fh $stext
    close $fh
    puts "PEX $cell: glue netlist (schematic connectivity, leaf cells extracted) PASS"
    exit 0
}

# --- tools, kit, layout ---
if {![info exists ::env(PDK_ROOT)]} { stop "PDK_ROOT is not set (the sky130A kit)" }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file exists $magicrc]} { stop "kit file $magicrc not found" }
if {[auto_execok magic] eq ""} { stop "tool 'magic' not on PATH" }
if {![file exists [file join $lay $cell.mag]]} {
    stop "layout $lay/$cell.mag not found (run make layout-$cell first)"
}
set rpt [file join $lay lvs.rpt]
if {![file exists $rpt]} { stop "no LVS report $rpt: the layout was not checked (make layout-$cell)" }
# the same reading as the LVS gate (flow/lvs_read.tcl: every cell pair)
source [file join [file dirname [info script]] lvs_read.tcl]
set lr [lvs::read $rpt]
if {![dict get $lr ok]} {
    fail $cell "layout in $lay did not pass LVS ($rpt: [lvs::summary $lr]); not extracted"
}

# --- extraction ---
set work [file join $out $cell]
file delete -force $work
file mkdir $work
foreach f [glob -directory $lay *.mag] { file copy $f $work }
set nets [expr {[dict exists $rnets $cell] ? [dict get $rnets $cell] : {}}]
if {[dict get $opt RNETS] ne "default"} {
    set nets [expr {[dict get $opt RNETS] eq "none" ? {} : [dict get $opt RNETS]}]
}
set inc ""
foreach n $nets { append inc "extresist include $n\n" }
# the tech copy for the R nets (see the header: S/D diffusion to the contact
# middle is the model's); every line changed is counted, so a kit whose deck
# moved on stops here instead of extracting silently with its own values
set techload ""
if {[llength $nets]} {
    set ktech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {![file exists $ktech]} { stop "kit file $ktech not found" }
    set tt [slurp $ktech]
    set nch 0
    set out_t {}
    foreach line [split $tt \n] {
        if {[regexp {^(\s*resist\s+\((\*ndiff,nsd|\*pdiff,\*psd)\)/active\s+)(\d+)\s*$} $line -> pre lay v]} {
            set line "${pre}1"; incr nch
        }
        lappend out_t $line
    }
    if {$nch < 2} { stop "kit tech $ktech: the S/D diffusion resist lines were not found (changed $nch)" }
    set techf [file join $work sky130A_sdmodel.tech]
    set fh [open $techf w]; puts -nonewline $fh [join $out_t \n]; close $fh
    set techload "tech load $techf -noprompt"
}
# run 1: flatten, extract, split the listed nets into R networks
set script [file join $work pex_run.tcl]
set fh [open $script w]
puts $fh [string map [list @CELL@ $cell @INC@ $inc @RES@ [expr {[llength $nets] > 0}] @TECH@ $techload] {
@TECH@
load @CELL@
select top cell
# flat: extresist follows a net only inside one cell, and the generators put
# every device in a subcell of its own
flatten @CELL@_flat
load @CELL@_flat
select top cell
save @CELL@_flat
extract path .
if {@RES@} { extract do resistance }
extract all
if {@RES@} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
@INC@
    extresist all
}
quit -noprompt
}]
close $fh
# run 2: the SPICE netlist, from the .ext (and .res.ext) as patched below
set script2 [file join $work pex_spice.tcl]
set fh [open $script2 w]
puts $fh [string map [list @CELL@ $cell @MERGE@ $merge @RES@ [expr {[llength $nets] > 0}]] {
load @CELL@_flat
select top cell
ext2spice lvs
ext2spice cthresh 0
ext2spice merge @MERGE@
if {@RES@} { ext2spice extresist on }
ext2spice -o @CELL@_flat.spice
quit -noprompt
}]
close $fh

# The substrate capacitance of a net split by extresist: extresist recomputes
# it per R-network node (rnode lines of .res.ext) and ext2spice ADDS those to
# the net's own substrate cap from the .ext (node line). The recomputed sum
# came out 4-18x the .ext figure (nis_gm rfp: 1.86 pF against 0.106 pF; a
# single 10 um pfet: 3.5 fF against 0.54 fF), which counts the plates over
# device diffusion (whose junction C the models already hold via ad/as/pd/ps)
# and ignores shielding. So the .ext figure is kept as the net's total and
# only its distribution is taken from extresist: each rnode's cap is scaled by
# C_ext / sum(rnode caps) and the node line's own cap is set to 0. Coupling
# caps between nets stay as the .ext has them (on the net's label node).
proc fix_rnode_caps {ext res} {
    set fh [open $ext]; set etext [read $fh]; close $fh
    array set cext {}
    foreach line [split $etext \n] {
        if {[regexp {^node "([^"]+)" (\S+) (\S+) } $line -> n r c]} { set cext($n) $c }
    }
    set fh [open $res]; set rtext [read $fh]; close $fh
    array set csum {}
    set lines [split $rtext \n]
    foreach line $lines {
        if {[regexp {^rnode "([^"]+)" (\S+) (\S+) } $line -> rn r c]} {
            set net [regsub {\.[tn][0-9]+$} $rn ""]
            set csum($net) [expr {[info exists csum($net)] ? $csum($net) + $c : $c}]
        }
    }
    set report {}
    set out {}
    foreach line $lines {
        if {[regexp {^(rnode "([^"]+)" \S+ )(\S+)( .*)$} $line -> pre rn c post]} {
            set net [regsub {\.[tn][0-9]+$} $rn ""]
            if {![info exists cext($net)]} { error "extresist node $rn: no net $net in $ext" }
            set k [expr {$csum($net) > 0 ? $cext($net) / $csum($net) : 0.0}]
            set line "$pre[format %.6g [expr {$c * $k}]]$post"
        }
        lappend out $line
    }
    set fh [open $res w]; puts -nonewline $fh [join $out \n]; close $fh
    set out {}
    foreach line [split $etext \n] {
        if {[regexp {^(node "([^"]+)" \S+ )(\S+)( .*)$} $line -> pre n c post] && [info exists csum($n)]} {
            set line "${pre}0$post"
        }
        lappend out $line
    }
    set fh [open $ext w]; puts -nonewline $fh [join $out \n]; close $fh
    foreach net [lsort [array names csum]] {
        lappend report [format "%s %.3g/%.3g fF" $net [expr {$csum($net) / 1e3}] [expr {$cext($net) / 1e3}]]
    }
    return $report
}

set t0 [clock milliseconds]
cd $work
catch {exec magic -dnull -noconsole -rcfile $magicrc $script > pex.log 2>@1}
set capnote {}
if {[llength $nets]} {
    set resf [file join $work ${cell}_flat.res.ext]
    set extf [file join $work ${cell}_flat.ext]
    if {![file exists $resf] || ![file exists $extf]} { fail $cell "extresist wrote no ${cell}_flat.res.ext (see $work/pex.log)" }
    if {[catch {fix_rnode_caps $extf $resf} capnote]} { fail $cell "substrate caps of the R networks: $capnote" }
    set fh [open [file join $work rnode_caps.txt] w]
    puts $fh "# net: extresist's substrate C (sum of rnodes) / the .ext's, aF->fF; the .ext's kept"
    puts $fh [join $capnote \n]; close $fh
}
catch {exec magic -dnull -noconsole -rcfile $magicrc $script2 > pex_spice.log 2>@1}
set tx [expr {([clock milliseconds] - $t0) / 1000.0}]
set raw [file join $work ${cell}_flat.spice]
if {![file exists $raw]} { fail $cell "Magic wrote no netlist (see $work/pex.log)" }
set text [slurp $raw]

# --- checks ---
set lports [subckt_ports $text ${cell}_flat]
if {![llength $lports]} { fail $cell "no .subckt ${cell}_flat in $raw (see $work/pex.log)" }
set miss {}; foreach p $sports { if {$p ni $lports} { lappend miss $p } }
set extra {}; foreach p $lports { if {$p ni $sports} { lappend extra $p } }
if {[llength $miss]} { fail $cell "ports missing from the extraction: $miss" }
if {[llength $extra]} { fail $cell "extraction has ports the schematic lacks: $extra" }
set body [regsub -all {\n\+} $text " "]
set ndev 0; set nc 0; set nr 0; set ctot 0.0; set bad {}
array set rcount {}
foreach line [split $body \n] {
    set w [regexp -all -inline {\S+} $line]
    switch -regexp -- [lindex $w 0] {
        {^[Xx]} { incr ndev }
        {^[Cc]} {
            set v [spval [lindex $w 3]]
            if {$v eq "" || $v < 0} { lappend bad $line; continue }
            incr nc; set ctot [expr {$ctot + $v}]
        }
        {^[Rr]} {
            set v [spval [lindex $w 3]]
            if {$v eq "" || $v <= 0} { lappend bad $line; continue }
            incr nr
            set seen {}
            foreach n [lrange $w 1 2] {
                if {[regexp {^([^.]+)\.} $n -> base] && $base ni $seen} { lappend seen $base; incr rcount($base) }
            }
        }
    }
}
if {[llength $bad]} {
    fail $cell "[llength $bad] parasitic(s) with a negative, zero or unreadable value, e.g. '[lindex $bad 0]' ($raw)"
}
if {[regexp {\mVSUBS\M} $body]} { fail $cell "caps on VSUBS: the substrate is not a labelled net of the cell ($raw)" }
set nsch 0
foreach line [split [regsub -all {\n\+} $stext " "] \n] { if {[regexp {^[XxMmRrCc]} $line]} { incr nsch } }
if {$ndev == 0} { fail $cell "no devices in the extraction ($raw)" }
if {$ndev < $nsch} { fail $cell "$ndev devices extracted, fewer than the $nsch instances of $sch" }
# a node with nothing but caps on it has no DC path: the operating point would
# be singular (or float). Ports are excluded (the bench drives them).
array set cn {}; array set dn {}
foreach line [split $body \n] {
    set w [regexp -all -inline {\S+} $line]
    switch -regexp -- [lindex $w 0] {
        {^[Cc]} { set cn([lindex $w 1]) 1; set cn([lindex $w 2]) 1 }
        {^[XxRr]} { foreach t [lrange $w 1 end] { if {[string first = $t] < 0} { set dn($t) 1 } } }
    }
}
set flo {}
foreach n [array names cn] { if {![info exists dn($n)] && $n ni $lports} { lappend flo $n } }
if {[llength $flo]} { fail $cell "[llength $flo] node(s) with only capacitors on them (floating), e.g. [lindex $flo 0] ($raw)" }
set nor {}
foreach n $nets { if {![info exists rcount($n)]} { lappend nor $n } }
if {[llength $nor]} { fail $cell "no resistance extracted on $nor (net renamed or not in the layout? see $work/pex.log)" }

# --- the pex netlist: the top cell renamed to the cell, ports in the
# schematic's order (the same names, so only the header changes)
set lines {}
set i 0
set blines [split $body \n]
set hdr "[format {.subckt %s} $cell]"
set out_lines {}
set in_top 0
foreach line $blines {
    if {[regexp -nocase "^\\.subckt\\s+${cell}_flat\\s" $line]} {
        set l "* ports in the order of $sch\n.subckt $cell"
        set col 0
        foreach p $sports { append l " $p"; incr col; if {$col % 12 == 0} { append l "\n+" } }
        lappend out_lines $l
        continue
    }
    if {[regexp -nocase "^\\.ends\\s+${cell}_flat" $line]} { set line ".ends $cell" }
    # merged parallel FETs (ext2spice merge): M=k copies one finger k times;
    # the kit's mismatch is sigma / sqrt(l*w*mult) and reads mult, not M, so
    # mult=k gives the k fingers the mismatch of one device of k times the
    # area (as the schematic's nf device has), not k times one finger's
    if {[regexp {^[Xx]\S* .*fet_.* M=(\d+)} $line -> k] && $k > 1} { append line " mult=$k" }
    lappend out_lines $line
}
set dst [file join $out $cell.spice]
set fh [open $dst w]
puts $fh "* $cell, VIEW=pex: extracted by flow/pex.tcl from the layout of layout/$cell.tcl"
puts $fh "* (Magic, flattened; C everywhere, cthresh 0; R on: [expr {[llength $nets] ? $nets : {none}}])"
puts $fh [format "* %d devices, %d C (%.3f pF total), %d R; generated, never committed" $ndev $nc [expr {$ctot * 1e12}] $nr]
puts -nonewline $fh [join $out_lines \n]
close $fh
set rs {}
foreach n $nets { lappend rs "$n:$rcount($n)" }
puts [format "PEX %s: %d devices, %d C (%.2f pF), %d R%s (extract %.1f s, %s) PASS" $cell $ndev $nc \
    [expr {$ctot * 1e12}] $nr [expr {[llength $nets] ? " on [join $rs { }]" : ""}] $tx $dst]
exit 0
