# gate cases of checks/spec_check.tcl (run by checks/gate_spec.tcl):
#   bad      values that are no measurement: each must FAIL with a message
#   worst    repeated records of one figure (seeds, LOs): the worst must count,
#            {row values expected}
variable bad   {NaN Inf -Inf {} text 1e400}
variable worst {
    op_le {1.0 3.0 2.0} 3.0
    op_lt {-12 -11 -13} -11
    op_ge {30 10 20} 10
    op_gt {0.9 0.6 0.7} 0.6
}
