# the gate cases run with an empty unmet list
