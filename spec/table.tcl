# Specification table of the Ugvane receiver, as data.
# One row per figure. Fields:
#   brief   the statement of work's figure (operator and number), printed beside
#           the specification's limit forever
#   limit   the specification's limit (operator and number); equal to brief unless revised
#   reason  the written engineering reason for a revision (empty unless revised);
#           a limit may be revised once, at milestone 1 (docs/notes/2026-12-16-milestone1.md), never after
#   unit    unit of value and limit
#   def     the exact definition we measure
#   alt     where the statement of work leaves the definition open: the alternative we print beside it
#   block   the block a row belongs to: rx (the receiver, the statement of work's rows; the
#           default) or a block's own rows (tia: spec/table_tia.tcl, sourced at
#           the end of this file), which have no figure of the statement of work (brief empty) and
#           instead
#   from    the receiver's rows the limit is derived from, and
#   derive  the derivation, written beside the limit
# The table is read by checks/spec_check.tcl; nothing else holds a limit.

namespace eval spec {
    variable rows {}
    proc row {id args} {
        variable rows
        variable R
        set d [dict create brief {} limit {} reason {} unit {} def {} alt {} block rx from {} derive {}]
        foreach {k v} $args {
            if {![dict exists $d $k]} { error "spec row $id: unknown field '$k'" }
            dict set d $k $v
        }
        # the same row read again (the table sourced twice): nothing new
        if {[info exists R($id)]} {
            if {$R($id) eq $d} { return }
            error "spec row $id: given twice, differently"
        }
        # a receiver row carries the statement of work's figure; a block's row
        # carries none, the receiver's rows it comes from and its derivation
        set need [expr {[dict get $d block] eq "rx" ? {brief limit unit def} : {limit unit def from derive}}]
        foreach k $need {
            if {[dict get $d $k] eq ""} { error "spec row $id: field '$k' is empty" }
        }
        if {[dict get $d block] ne "rx"} {
            if {![regexp {^[a-z][a-z0-9_]*$} [dict get $d block]]} { error "spec row $id: block '[dict get $d block]' is not a block name" }
            foreach k {brief reason alt} { if {[dict get $d $k] ne ""} { error "spec row $id: a [dict get $d block] row has no $k (its limit is derived: from, derive)" } }
            foreach f [dict get $d from] { if {![info exists R($f)] || [dict get $R($f) block] ne "rx"} { error "spec row $id: from '$f' is not a receiver row" } }
        } else {
            foreach k {from derive} { if {[dict get $d $k] ne ""} { error "spec row $id: a receiver row has no $k" } }
        }
        foreach k [expr {[dict get $d block] eq "rx" ? {brief limit} : {limit}}] {
            if {![regexp {^(<=|>=|<|>) ?(-?[0-9.eE+-]+)$} [dict get $d $k] -> op num]} {
                error "spec row $id: $k '[dict get $d $k]' is not <op> <number>"
            }
        }
        lappend rows $id
        set R($id) $d
    }
    # {op number} of a row's field (limit or brief); a block's row has no
    # brief figure: {- {}}
    proc bound {id {field limit}} {
        variable R
        if {![info exists R($id)]} { error "no spec row '$id'" }
        if {$field eq "brief" && [dict get $R($id) block] ne "rx"} { return [list - {}] }
        regexp {^(<=|>=|<|>) ?(.*)$} [dict get $R($id) $field] -> op n
        return [list $op $n]
    }
    # does a value meet an {op number}? a non-number never does
    proc holds {op value n} {
        if {![string is double -strict $value]} { return 0 }
        switch -- $op {
            <  { return [expr {$value <  $n}] }
            <= { return [expr {$value <= $n}] }
            >  { return [expr {$value >  $n}] }
            >= { return [expr {$value >= $n}] }
        }
        error "bad operator '$op'"
    }
    # the rows of one block (rx: the receiver's)
    proc block_rows {b} {
        variable rows
        variable R
        return [lmap id $rows { expr {[dict get $R($id) block] eq $b ? $id : [continue]} }]
    }
    # does a value meet row id's limit?
    proc meets {id value} {
        lassign [bound $id] op n
        return [holds $op $value $n]
    }
}

spec::row s11 \
    brief {< -10} limit {< -10} unit dB \
    def {Worst (largest) differential S11 of the input, 100 ohm differential reference, over 0.4-0.9 GHz (.ac, 51 points). Cell benches: nis_gm alone with its outputs at the TIA common-mode; receiver benches: rx_top with the mixer attached.} \
    alt {none: the brief fixes it}

spec::row gain_lin \
    brief {>= 25} limit {>= 25} unit dB \
    def {Linear-mode voltage conversion gain, differential I output of the TIA (V peak) over the available-power EMF of the generator at the wanted frequency (V peak, differential), no blocker, LO 0.4/0.65/0.9 GHz; the worst LO is reported.} \
    alt {gain referred to the voltage at the matched input pins (6 dB higher).}

spec::row supp_blk \
    brief {>= 20} limit {>= 20} unit dB \
    def {Blocker suppression at 0 dBm available blocker power: 20log10(|G_LS,lin| / |G_LS,nl|), the large-signal gain seen by the blocker in linear mode over the same in nonlinear mode, both at the same blocker level and code set for that corner. Predicted from the source-in-the-loop DC transfer (analysis), measured end to end in the SIR bench.} \
    alt {suppression referred to the linear-mode small-signal gain G_SS,lin(A=0) (printed beside it: it includes the compression the linear front end already suffers).}

spec::row gss_drop \
    brief {<= 6} limit {<= 6} unit dB \
    def {Drop of the wanted-signal gain in nonlinear mode with the 0 dBm blocker present: 20log10(G_lin,0 / |G_SS,nl|), G_lin,0 the linear-mode small-signal gain with no blocker.} \
    alt {drop referred to the linear-mode G_SS with the same blocker present (smaller, since linear mode is already compressed).}

spec::row nf_gm \
    brief {<= 8} limit {<= 8} unit dB \
    def {Noise figure of the transconductor, .noise with the mixer switches held static (on), worst over 0.4-0.9 GHz, output noise current at the differential output into the TIA virtual ground, source 100 ohm differential at the standard temperature T0 = 290 K (IEEE; the source resistors at 16.85 C whatever the simulation temperature, k T0 in the divisor), linear mode, no blocker. (Until 2026-12-16: at 0.8 GHz only, source at the simulation temperature: a measurement fix, the limit is unchanged.)} \
    alt {NF taken at the differential output voltage across a kit-resistor load (same figure for a pure current output).}

spec::row i_rf \
    brief {<= 10} limit {<= 10} unit mA \
    def {DC current from the RF analog supply VDDA into nis_gm (and later the mixer/TIA on VDDA), worst of linear and nonlinear mode at the code set for the corner.} \
    alt {none}

spec::row i_lo_ctrl \
    brief {<= 4} limit {<= 4} unit mA \
    def {Average current from the LO supply (divider, AND gates, drivers) plus the digital supply (control register) at LO 0.9 GHz.} \
    alt {none}

spec::row quad_phase \
    brief {<= 1} limit {<= 1} unit deg \
    def {Worst absolute I-to-Q phase error over the Monte Carlo samples (mismatch, fixed seeds), from the 50% crossing times of the quadrature phases at the switch gates.} \
    alt {3-sigma of the phase error over the same samples (printed in the datasheet).}

spec::row dsup_coup \
    brief {<= -40} limit {<= -40} unit dB \
    def {Level of the 1 MHz component at the differential IF output over the 10 mV 1 MHz tone on the digital supply, while receiving (absolute transfer, V/V).} \
    alt {referred to the signal gain (coupling minus gain_lin), i.e. input-referred.}

spec::row asup_rej \
    brief {>= 30} limit {>= 30} unit dB \
    def {Rejection of a 10 mV 1 MHz tone on the analog supply at the differential IF output: 20log10(10 mV / V_IF(1 MHz)) (absolute).} \
    alt {referred to the signal gain: gain_lin + absolute rejection (PSRR in the usual sense).}

spec::row area \
    brief {<= 0.3} limit {<= 0.3} unit mm2 \
    def {Bounding box of the rx_top layout.} \
    alt {none}

# the blocks' own rows (derived from the receiver's, above)
source [file join [file dirname [info script]] table_tia.tcl]
source [file join [file dirname [info script]] table_lo.tcl]
