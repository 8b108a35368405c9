* source wave with two points at the same time
vin in 0 pwl(0 0 1n 1 1n 0 2n 1)
r1 in out 1k
rl out 0 1k
.end
