# Control codes per corner: the word the control register holds for a 0 dBm
# blocker at LO 0.8 GHz. Found by analysis/nis_tune.tcl (make tune), which
# prints the table lines below from the DC transfer and the Fourier analysis
# (Id 2.5, 3.0 and 3.5 mA searched at every corner; the Id kept is the one
# whose chosen Vc costs the wanted signal least, or the nominal 3.0 mA when
# that is within 0.25 dB of the best): among the codes that suppress
# at least 6 dB more than the limit, the one that costs the wanted signal
# least (margin for mismatch and the code step).
#   vc   nominal Vc of the Vc code (V) = Ivc x 4 kohm, 5 mV per LSB (milestone 1)
#   id   tail current Id (mA) = 40 x Iref_id
# vc_lin: magnitude of the fixed negative Vc of linear mode (V).
namespace eval codes {
    variable vc_lin 0.30
    variable vc_lsb 0.005
    variable table {
        {tt -40} {0.215 3.0}   {tt 27} {0.200 3.0}   {tt 85} {0.200 3.0}
        {ss -40} {0.215 3.5}   {ss 27} {0.205 3.5}   {ss 85} {0.200 3.0}
        {ff -40} {0.190 3.5}   {ff 27} {0.200 3.5}   {ff 85} {0.215 3.0}
        {sf -40} {0.220 3.5}   {sf 27} {0.210 3.5}   {sf 85} {0.205 3.5}
        {fs -40} {0.215 3.0}   {fs 27} {0.205 3.0}   {fs 85} {0.215 2.5}
    }
    # {vc id} of a corner in a table; mismatch libraries use their process corner's
    proc find {tab corner temp} {
        foreach {k v} $tab {
            if {[lindex $k 0] eq $corner && [lindex $k 1] == $temp} { return $v }
        }
        regsub {_mm$} $corner {} base
        if {$base ne $corner} { return [find $tab $base $temp] }
        return {}
    }
    proc lookup {corner temp} {
        variable table
        set v [find $table $corner $temp]
        if {$v eq ""} { error "no control code for corner $corner at $temp C in spec/codes.tcl (run make tune)" }
        return $v
    }
    # The receiver's words (the codes the register holds in rx_top): the Vc code
    # searched end to end in the SIR bench (bench/rx/rx_bench.tcl, nonlinear run
    # with the 0 dBm blocker at a few codes, the deepest blocker level kept;
    # Id as above). In the receiver the null sits below the DC-transfer code
    # above: the mixer and the TIA input load nis_gm's outputs at RF and at the
    # blocker's IF (docs/notes/2026-12-17-rx-code-search.md has the searches). Corners not yet searched
    # have no receiver code, and a receiver bench there stops with that message.
    # Searched (blocker IF level in dBV, nonlinear, 0 dBm; TIA with Cf 20 pF):
    #   tt 27:  vc 35 -19.4, 36 -21.4, 37 -20.0 (40, the DC code: -10.6)
    #   ss 85:  vc 34 -19.3, 36 -26.4, 38 -29.0, 40 -19.7
    #   ff -40: vc 32 -14.5, 33 -16.5, 34 -17.4, 35 -16.4, 36 -14.4
    # Searched again with the landed TIA (b0325b2), Id as well as Vc, 2026-12-16
    # (nonlinear, 0 dBm: wanted / blocker at the I output, dBV):
    #   ss 85:  id 11 (3.0 mA) vc 38 gave gss_drop 6.84 dB (fails); id 10 (2.75 mA)
    #           vc 38 -32.53 / -37.49; id 11 vc 39 -32.81 / -24.95; id 12 vc 38
    #           -36.90 / -35.9; id 12 vc 39 -36.16 / -28.03: a lower Id keeps more
    #           of the wanted gain (the pairs' headroom at the hot, slow corner)
    #   ff -40: id 12 vc 33 -31.23 / -14.59, vc 34 -30.59 / -16.98; id 13 vc 34
    #           -30.97 / -17.87; id 14 vc 34 -32.21 / -18.44, vc 35 -31.12 / -17.66
    # Those searches read a cold start after 0.3 us (issue 24). Searched again
    # at the steady state, 2026-12-17 (short form warm from the table code's
    # 20 us run, WARM=near, the gate passed; nonlinear blocker at the I output,
    # dBV, against the linear run's; docs/notes/2026-12-17-rx-settling.md):
    #   ss 85 id 10: vc 34 -12.55, 36 -14.81, 38 -18.03, 40 -21.80, 42 -21.63
    #           (linear -2.05): the null moved up to vc 40-42 and is no deeper
    #           than 19.8 dB there; gss_drop is 10 dB at every one of them.
    #           The table keeps vc 38 until issue 15 changes the circuit:
    #           another code fails both rows too, and costs four new 20 us
    #           references (make rx-warm.ss.85).
    #   tt 27 id 11: vc 35 -17.05, 36 -21.35, 37 -28.23: the null moved up by
    #           at least one step (vc 37 about 7 dB deeper; vc 38 not run).
    #   ff -40 id 13: vc 33 -14.35, 34 -15.85, 35 -15.31: the null stayed at
    #           vc 34, 17 dB.
    #   The table keeps the codes its 20 us references were made for; issue
    #   15's search (make rx-tune) takes it from here.
    # make rx-tune (analysis/rx_tune.tcl, 2026-12-17; supp_blk / gss_drop in dB
    # against the table's linear runs, docs/notes/2026-12-17-rx-code-search.md):
    #   tt 27 id 11: vc 36 20.41 / 6.81 (table), 37 27.34 / 6.73, 38 25.06 / 6.84
    #   ss 85 id 10: vc 38 15.95 / 9.92 (table), 41 20.43 / 10.01, 43 17.82 / 9.53
    #   No code meets gss_drop at either corner: the table is not changed.
    # With the LO handover changed (exploration copies, WARM=fault, gated;
    # docs/notes/2026-12-17-nis-gain-loss.md), ss 85 id 10: ideal LO pulses
    #   vc 38 17.02 / 7.32, vc 40 not settled, vc 42 19.97 / 7.96; the code
    #   moves with the handover, so the next search follows that cell change.
    # make rx-tune on the TIA of revision B (issue 31, 2026-12-18: every run
    # started cold, the nonlinear window one wanted period, gated; supp_blk /
    # gss_drop in dB against the table's linear runs; build/tune/):
    #   tt 27 id 11: vc 33 11.15 / 6.87, 34 13.16 / 7.27, 35 16.02 / 8.10,
    #           36 20.34 / 6.43, 37 27.21 / 6.48, 38 24.63 / 6.53, 39 18.71 /
    #           6.84, 40 15.07 / 6.99
    #   ss 85 id 10: vc 35 10.47 / 9.93, 36 11.71 / 9.95, 37 13.19 / 9.92,
    #           38 14.94 / 9.59, 39 16.89 / 9.47, 40 18.70 / 9.23, 41 19.44 /
    #           9.48, 42 18.51 / 9.19
    #   ff -40 id 13: vc 31 11.02 / 4.30, 32 13.07 / 4.36, 33 15.37 / 4.18,
    #           34 17.02 / 4.72, 35 16.48 / 4.64, 36 14.35 / 5.07, 37 12.10 /
    #           5.43, 38 10.21 / 5.91
    #   No code meets both rows at any of the three corners; the table takes
    #   the deepest null of each search: tt 27 vc 37 (was 36), ss 85 vc 41
    #   (was 38), ff -40 vc 34 (unchanged).
    # make rx-tune with lo_and4 revision B (issue 35, 2026-12-19: the LO
    # handover at the switches' conduction level; same bench, cold, gated;
    # docs/notes/2026-12-19-lo-handover-level.md):
    #   ss 85 id 10: vc 38 17.08 / 7.32, 39 20.92 / 7.32, 40 24.77 / 7.36,
    #           41 22.77 / 7.46, 42 18.72 / 7.53, 43 15.71 / 7.74, 44 13.52 /
    #           7.92, 45 11.88 / 8.19
    #   tt 27 id 11 (make rx-tunerun, each code's nonlinear run against the
    #           table's linear runs): vc 34 13.41 / 5.40, 35 16.52 / 5.45,
    #           36 20.94 / 5.64, 37 23.64 / 5.53, 38 19.62 / 6.03, 39 15.60 /
    #           5.78
    #   ff -40 id 13 (the same): vc 32 13.04 / 4.15, 33 15.25 / 3.84, 34
    #           16.52 / 4.18, 35 15.60 / 4.03
    #   The null moved one code down at ss 85: vc 40 (was 41), the deeper
    #   suppression and the smaller drop of the two; it stayed at tt 27 (vc
    #   37) and ff -40 (vc 34). The spans were cut to the codes around
    #   revision A's null for the session's time (docs/rx.md, "Codes").
    variable rx_table {
        {tt 27} {0.185 3.0}   {ss 85} {0.200 2.75}   {ff -40} {0.170 3.5}
    }
    proc rx_lookup {corner temp} {
        variable rx_table
        set v [find $rx_table $corner $temp]
        if {$v eq ""} { error "no receiver code for corner $corner at $temp C in spec/codes.tcl (search it with the SIR bench, docs/rx.md)" }
        return $v
    }
}
