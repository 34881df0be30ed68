bench that rebuilds blk by hand, with the second inverter on the wrong input
va a 0 0
xi1 vdd vss a mid inv
xi2 vdd vss a y inv
c1 mid vss 2f
