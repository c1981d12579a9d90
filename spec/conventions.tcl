# Port, level and bench conventions, used by every bench and analysis script.
#
# RF input: differential, 50 ohm per side (100 ohm differential), driven in
# benches by a 100 ohm differential source, as from an off-chip balun fed by a
# 50 ohm generator. The balun's centre tap is left floating (it passes no
# common-mode current), so the cell sets its own input common mode.
# A level in dBm is the generator's available power. Available power P into a
# matched 100 ohm differential load from a differential EMF of peak E is
# P = E^2 / (8 * 100 ohm): 0 dBm is E = 0.894 V peak differential EMF, and
# 0.447 V peak differential at a matched input.
# A_LS (blocker amplitude) and every DC-transfer abscissa are differential
# EMF in volts peak unless the file name says _v (voltage at the pins).

# Load of nis_gm in every cell bench: each output through a static mixer
# switch (nfet_01v8_lvt W=60 L=0.15 nf=12, gate at VDDA: the mixer4 switch when
# its LO phase is high) into the TIA virtual ground at VOCM = 0.8 V. 0.8 V sits
# midway between the PMOS and NMOS offset-pair sources (about 1.16 and 0.42 V
# at tt), which gives both pairs the same drain headroom; the switch's
# resistance (about 12 ohm) is part of the load the transfer is judged with.

namespace eval conv {
    variable rsrc_diff 100.0
    variable load {VOCM 0.8 WSW 60 NFSW 12 SWDEV sky130_fd_pr__nfet_01v8_lvt}
    # values every bench accepts, and the sets make test / make use
    variable corners  {tt ss ff sf fs}
    variable views    {sch pex}
    variable lens     {short long}
    variable modes    {lin nl}
    # CI corners: typical and the two extremes that matter (slow hot, fast cold)
    variable ci_pvt   {{tt 27} {ss 85} {ff -40}}
    variable long_pvt {}
    foreach c {tt ss ff sf fs} { foreach t {-40 27 85} { lappend long_pvt [list $c $t] } }
    # Supply of a process corner (vdda, vddlo and vddd alike), the value every
    # bench applies unless VDD is given: the slow corner at the low end of the
    # 1.8 V +-5 % range, the fast corner at the high end (the corners the CI
    # gate judges are ss 85 C at 1.71 V and ff -40 C at 1.89 V), typical and the
    # skewed corners at 1.8 V. The LO path is also swept over all three supplies
    # at every corner in make (mk/lo.mk), where the worst supply counts.
    variable vdd_of {tt 1.8 ss 1.71 ff 1.89 sf 1.8 fs 1.8}
    proc vdd {corner} {
        variable vdd_of
        regsub {_mm$} $corner {} c
        if {![dict exists $vdd_of $c]} { error "no supply for corner '$corner' (spec/conventions.tcl vdd_of)" }
        return [dict get $vdd_of $c]
    }

    proc dbm_to_emf {dbm} {
        variable rsrc_diff
        return [expr {sqrt(8.0 * $rsrc_diff * 1e-3 * pow(10.0, $dbm / 10.0))}]
    }
    proc emf_to_dbm {emf} {
        variable rsrc_diff
        return [expr {10.0 * log10($emf * $emf / (8.0 * $rsrc_diff) / 1e-3)}]
    }
    proc check_value {name value allowed} {
        if {[lsearch -exact $allowed $value] < 0} {
            error "unknown $name '$value' (allowed: [join $allowed {, }])"
        }
    }
    proc check_number {name value} {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    # Monte Carlo: {samples first_seed} of each run, at the corners each
    # plan names (mismatch libraries <corner>_mm); make's variables must agree
    # (checks/spec_test.tcl): NIS_TEST_MC/NIS_LONG_MC (nis_gm DC, tt_mm 27),
    # LO_TEST_NMC/LO_LONG_NMC/LO_SEED0 (LO path), RXSEEDS (receiver small
    # signal), PEXSEEDS/PEXSEEDS_LONG and PEXLO_NMC/PEXLO_NMC_LONG (extracted),
    # TIA_TEST_MC/TIA_LONG_MC (the TIA alone, tt_mm 27, both views)
    variable mc {
        nis_test {20 1}   nis_long {200 1}
        lo_test  {30 1}   lo_long  {200 1}
        rx_test  {5 1}    rx_long  {5 1}
        pex_rx_test {5 1} pex_rx_long {5 1}
        pex_lo_test {5 1} pex_lo_long {30 1}
        tia_test {10 1}   tia_long {50 1}
    }
    # Steady state of the receiver's transients (issues 24, 31): the
    # settledness gate's limits between consecutive parts of a fit window
    # (wanted and blocker, dB), the short form's agreement with the cold-start
    # reference (dB), the reference's length (us) and LO path, and the short
    # form's settling time and fit window (us; every run starts cold; the
    # nonlinear runs' window one whole period of the 0.7 MHz wanted IF:
    # bench/rx/rx_bench.tcl reads them and says why);
    # checks/spec_test.tcl holds bench/rx/rx_settle.tcl and bench/rx/rx_bench.tcl to these
    variable settle {tol_w 0.3 tol_b 0.2 ref_tol 0.5 ref_us 10 lopath real short_tset 0.7 short_twin 0.6 short_twin_nl 1.4286}
    # VIEW=pex: the extraction each device corner is simulated with. Magic
    # extracts one RC, the nominal values of the kit's sky130A.tech (its
    # default extract style; flow/pex.tcl selects no other), and every device
    # corner runs on that one netlist (build/pex/<cell>.spice).
    variable pex_rc {tt nominal ss nominal ff nominal sf nominal fs nominal}
    # the rows measured at VIEW=pex in make test, at each CI corner
    variable pex_rows {s11 nf_gm i_rf i_lo_ctrl quad_phase lo_overlap lo_gap dsup_coup asup_rej supp_blk gss_drop gain_lin}
}
