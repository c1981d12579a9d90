# the FAIL is not listed: the run fails
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
