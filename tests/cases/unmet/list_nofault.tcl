fault no_such_fault value {NOT caught} reason {case: no plan runs it} issue 15
