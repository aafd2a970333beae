* pomspike output device, series capacitor and coil tap feed
.subckt shaper vcc vss vb lc tap out nbias
* output device
XQo lc vb eo vss npn13G2 Nx=1             $ 1.7 to 2.4 mA peak, inside the 3 mA per Nx model range
XRe eo vss vss rsil w=0.5u l=4.29u         $ 60 ohm: about 139 mV at tt and 100 mV at slow_cold, where the mismatch run needs margin above 70 mV

* series capacitor into the 50 ohm load
XCs lc out cap_cmim w=9.3u l=9.3u        $ 132 fF with 4.9 nH rings near 6.25 GHz, Q 2.8 on 50 ohm and the coil

* tap feed, about 0.22 V under vcc
XRt vcc tap vss rppd w=2u l=5.9u            $ 820 ohm times the 0.27 mA bleed: 0.22 V, so Q_out peaks under 1.45 V at ff and 1.35 V
XCt tap vss cap_cmim w=52u l=52u           $ 4 pF holds the tap through the spike, 3.3 ns with 820 ohm
XMb tap nbias vss vss sg13_lv_nmos w=27u l=0.5u ng=6 as=4.6p ad=4.6p ps=34u pd=34u  $ 13.5 units of the bias mirror, 0.27 mA, off in power-down
.ends shaper
