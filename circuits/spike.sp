* pomspike spike mirror
.subckt spike vss vb clamp reset
* spike diode, tau = Rs * CBE
XT3 vb b3 vss vss npn13G2 Nx=4            $ 4x Q_out area: after the kick T3 drains vb, and Q_out follows it down
XRs vb b3 vss rppd w=0.5u l=8.1u          $ 4.2 kohm: spike near 75 ps FWHM at tt, so the lower band edge clears 3.4 GHz at slow_cold

* blanking clamp and low-phase reset
XMc vb clamp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds vb at 0 V while blanking, when the steering stays shut; drain about 2 fF
XMr vb reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties vb while trig is low, so every spike starts from 0 V
.ends spike
