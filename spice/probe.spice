* probe $ROOT in include
.subckt probe a
r1 a 0 1k
.ends
