bench that rebuilds blk by hand, with n1 named mid
va a 0 0
XI1 vdd vss a mid inv
xi2 vdd vss
+ mid y inv
c1 mid vss 2f
rl y vss 1k
