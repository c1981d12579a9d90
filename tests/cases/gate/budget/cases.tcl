# ledgers of the time-point gate's cases: {name expected_exit lines}
# (target tag bench points= iters= traniters= sec=), against budget.tcl:
# receiver (rx-*) {1000 iterations, 500 points}, nis_gm (nis-*) {250 300},
# lo_path (lo-*) {250 200}, total 1400 iterations. Each 'past' case puts one
# stage's iterations or points, or the total alone, one count past its limit
# while the rest sit at theirs.
variable cases {
    at_limit 0 {
        {rx-run.tt.27.lin0 a tb points=300 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=200 traniters=0 sec=1}
        {lo-test d tb points=200 iters=200 traniters=190 sec=1}
    }
    iters_past 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=601 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=199 traniters=0 sec=1}
        {lo-test d tb points=200 iters=200 traniters=190 sec=1}
    }
    points_past 1 {
        {rx-run.tt.27.lin0 a tb points=301 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=200 traniters=0 sec=1}
        {lo-test d tb points=200 iters=200 traniters=190 sec=1}
    }
    nis_iters_past 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=549 traniters=540 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=251 traniters=0 sec=1}
        {lo-test d tb points=200 iters=200 traniters=190 sec=1}
    }
    nis_points_past 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=301 iters=200 traniters=0 sec=1}
        {lo-test d tb points=200 iters=200 traniters=190 sec=1}
    }
    lo_iters_past 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=549 traniters=540 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=200 traniters=0 sec=1}
        {lo-test d tb points=200 iters=251 traniters=240 sec=1}
    }
    lo_points_past 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=200 traniters=0 sec=1}
        {lo-test d tb points=201 iters=200 traniters=190 sec=1}
    }
    total_only 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
        {nis-dc.tt.27 c tb points=300 iters=200 traniters=0 sec=1}
        {lo-test d tb points=200 iters=201 traniters=190 sec=1}
    }
    no_limit 1 {
        {ctrl-reg.tt.27 c tb points=1 iters=1 traniters=0 sec=1}
    }
    malformed 2 {
        {rx-run.tt.27.lin0 a tb points=300 sec=1}
    }
    nonfinite 2 {
        {rx-run.tt.27.lin0 a tb points=300 iters=nan traniters=590 sec=1}
    }
}
