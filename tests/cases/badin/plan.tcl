# bad input for faults/badin.tcl: a plan whose figure has no record (meas/ is
# empty of s11) and one whose record came back without a number
need s11 tt 27 sch
need nf_gm tt 27 sch
