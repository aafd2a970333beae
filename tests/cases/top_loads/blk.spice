* blk, extracted on its own
.subckt blk vss p q
X0 p q vss rppd l=6.5u w=0.5u b=0
Cw0 p vss 2e-15
Cw1 p q 0.5e-15
Cw2 q vss 1f
Cw3 q inner 0.25e-15
Cw4 inner vss 1e-15
.ends blk
