* top, extracted whole: each block as on its own, plus the top's wiring
.subckt top vcc vss a b
X0 a mid vss rppd l=6.5u w=0.5u b=0
X1 mid b vss rppd l=6.5u w=0.5u b=0
Cw0 a vss 2e-15
Cw1 a mid 0.5e-15
Cw2 mid vss 1e-15
Cw3 mid x1_inner 0.25e-15
Cw4 x1_inner vss 1e-15
Cw5 mid vss 2e-15
Cw6 mid b 0.5e-15
Cw7 b vss 1e-15
Cw8 b x2_inner 0.25e-15
Cw9 x2_inner vss 1e-15
Cw10 mid vss 3e-15
Cw11 a vss 0.1e-15
Cw12 a b 0.2e-15
Cw13 b_buf vss 0.6e-15
Cw14 vcc vss 5e-15
.ends top
