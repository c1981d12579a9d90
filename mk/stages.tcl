# stages.tcl: the stage (area) a make target belongs to, for the time report
# (mk/time_report.tcl) and the simulation budget (checks/sim_budget.tcl).
proc stage {t} {
    switch -glob -- $t {
        tia-*          { return tia }
        *-pex* - pex-* { return pex }
        layout-*       { return layout }
        rx-*           { return receiver }
        nis-* - fourier-* - tune* { return nis_gm }
        lo-*           { return lo_path }
        ctrl*          { return control }
        badin - gate-* - spec-* - unmet-* { return gate }
        default        { return other }
    }
}
