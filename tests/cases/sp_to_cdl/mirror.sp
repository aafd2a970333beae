* mirror with every kit device the converter knows
.subckt mirror vcc vss in out
XM1 in in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit
XM2 out in vss vss sg13_lv_nmos w=4u l=0.5u ng=2
+ as=0.8p ad=0.8p
XP1 out out vcc vcc sg13_lv_pmos w=6u l=0.25u ng=1
XR1 vcc in vss rppd w=0.5u l=10u
XR2 out vss vss rsil w=0.5u l=4u
XQ1 out in vss vss npn13G2 Nx=2
XC1 out vss cap_cmim w=10u l=10u
.ends mirror
