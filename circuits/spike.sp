* pomspike spike mirror
.subckt spike vss vb clamp reset
* spike diode, tau = Rs * CBE
XT3a vb b3 vss vss npn13G2 Nx=1           $ four unit devices, as Q_out, so their area draws average
XT3b vb b3 vss vss npn13G2 Nx=1           $ as XT3a
XT3c vb b3 vss vss npn13G2 Nx=1           $ as XT3a
XT3d vb b3 vss vss npn13G2 Nx=1           $ as XT3a
XRs vb b3 vss rppd w=0.5u l=6.5u          $ 3.4 kohm: with Q_out's four units also on vb, the lower band edge stays near 3.6 GHz at slow_cold

* blanking clamp and low-phase reset
XMc vb clamp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds vb at 0 V while blanking, when the steering stays shut; drain about 2 fF
XMr vb reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties vb while trig is low, so every spike starts from 0 V
.ends spike
