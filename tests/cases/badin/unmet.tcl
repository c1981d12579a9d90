# the unmet list of the bad-input case: empty (the case is about figures not
# measured, which must FAIL whatever spec/unmet.tcl holds)
