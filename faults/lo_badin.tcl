#!/usr/bin/env tclsh
# lo_badin.tcl: bad input to the quadrature LO bench (make lo-badin, one of
# make test's fault targets). Moved out of bench/lo/lo_bench.tcl (issue 34:
# no test job in the product); it calls the bench's own lob::one.
#   lo_clk_range  LO 1.2 GHz, above the band: the clock check must stop the
#                 run ("clock out of range ...") before any simulation
#   lo_no_clock   LO 0.9 GHz with the generator off: the waveform check must
#                 refuse the phase ("no valid LO ...")
# usage: tclsh faults/lo_badin.tcl ?KEY=VALUE ...? (settings as lo_bench.tcl
# reads them; default tt 27, sch, short)
# Writes build/fault/<name>.fault: FAULT <name> caught by <check> (message) |
# FAULT <name> NOT caught (got: what happened instead). Exit 1 if the
# settings cannot be read, else 0 (spec_check judges the fault lines).
set root [file normalize [file join [file dirname [info script]] ..]]
set words $argv
set argv {}
source [file join $root bench lo lo_bench.tcl]
if {[catch {bench::settings $words {CKDBM 0}} d]} { puts stderr "lo_badin: $d"; exit 1 }

foreach {name over check pattern} {
    lo_clk_range {LO 1.2 CKDBM 0}   clock_check    "clock out of range*"
    lo_no_clock  {LO 0.9 CKDBM off} waveform_check "no valid LO*"
} {
    if {[catch {lob::one [dict merge $d $over]} msg] && [string match $pattern $msg]} {
        lob::writefault $name "FAULT $name caught by $check ($msg)"
    } else {
        lob::writefault $name "FAULT $name NOT caught (got: [regsub -all {\s*\n\s*} $msg {; }])"
    }
}
