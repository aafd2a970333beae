* pomspike output device and series capacitor, one side of the balanced port
.subckt shaper vss vb lc out
* output device
* Each npn13G2 draws its own 10 % area mismatch whatever its size, and
* Q_out's area sets the side's share of the kick, so Q_out is four unit
* devices whose draws average, for the balance between the two sides.
XQo1 lc vb eo vss npn13G2 Nx=1            $ four units share 1.7 to 2.4 mA peak, well inside the model range
XQo2 lc vb eo vss npn13G2 Nx=1            $ as XQo1
XQo3 lc vb eo vss npn13G2 Nx=1            $ as XQo1
XQo4 lc vb eo vss npn13G2 Nx=1            $ as XQo1
XRe eo vss vss rsil w=0.5u l=1.43u         $ 37 ohm with its contacts: keeps ss, 70 C and 1.2 V over 70 mV, where the rail's VBE and a wider spike leave the least drive

* series capacitor into the 50 ohm load
XCs lc out cap_cmim w=8.4u l=8.4u        $ 108 fF: with Q_out's four units on lc, rings 4.9 nH near 6.1 GHz, Q about 3 on 50 ohm and the coil
.ends shaper
