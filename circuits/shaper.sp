* pomspike output device, series capacitor and coil tap feed
.subckt shaper vcc vss vb lc tap out nbias
* output device
XQo lc vb eo vss npn13G2 Nx=1             $ 1.7 to 2.4 mA peak, inside the 3 mA per Nx model range
XRe eo vss vss rsil w=0.5u l=1.43u         $ 20 ohm: keeps ss, 70 C and 1.2 V over 70 mV, where the rail's VBE and a wider spike leave the least drive

* series capacitor into the 50 ohm load
XCs lc out cap_cmim w=9.3u l=9.3u        $ 132 fF with 4.9 nH rings near 6.25 GHz, Q 2.8 on 50 ohm and the coil

* tap feed, about 0.48 V under vcc
XRt vcc tap vss rppd w=2u l=26u             $ 3.6 kohm: with the bleed and Q_out's average the tap sits 0.48 V under vcc, so Q_out peaks under 1.35 V at ff, 0 C and 1.35 V, where the pulse is largest
XCt tap vss cap_cmim w=52u l=52u           $ 4 pF holds the tap through the spike; 14.4 ns with Rt, so the tap sits about 50 mV high at the earliest first pulse, 31 ns after en
XMb tap nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.7u pd=12.7u  $ five units of the bias mirror, 0.1 mA, off in power-down
.ends shaper
