.subckt mirror vcc vss in out
MM1 in in vss vss sg13_lv_nmos w=2u l=0.5u
MM2 out in vss vss sg13_lv_nmos w=4u l=0.5u
MP1 out out vcc vcc sg13_lv_pmos w=6u l=0.25u
RR1 vcc in vss rppd w=0.5u l=10u
RR2 out vss vss rsil w=0.5u l=4u
QQ1 out in vss vss npn13G2 Nx=2 le=0.9u we=0.07u
CC1 out vss cap_cmim w=10u l=10u
.ends mirror
