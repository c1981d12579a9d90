# ledgers of the time-point gate's cases: {name expected_exit lines}
# (target tag bench points= iters= traniters= sec=), against budget.tcl
variable cases {
    at_limit 0 {
        {rx-run.tt.27.lin0 a tb points=300 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
    }
    iters_past 1 {
        {rx-run.tt.27.lin0 a tb points=300 iters=601 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
    }
    points_past 1 {
        {rx-run.tt.27.lin0 a tb points=301 iters=600 traniters=590 sec=1}
        {rx-run.tt.27.nl_0 b tb points=200 iters=400 traniters=390 sec=1}
    }
    no_limit 1 {
        {nis-dc.tt.27 c tb points=1 iters=1 traniters=0 sec=1}
    }
    malformed 2 {
        {rx-run.tt.27.lin0 a tb points=300 sec=1}
    }
}
