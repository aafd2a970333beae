* pomspike output device and series capacitor, one side of the balanced port
.subckt shaper vss vb lc out
* output device
* Each npn13G2 draws its own 10 % area mismatch whatever its size, and
* Q_out's area sets the side's share of the kick, so Q_out is four unit
* devices whose draws average, for the balance between the two sides.
XQo1 lc vb eo vss npn13G2 Nx=1            $ four units share 1.9 to 2.7 mA peak (spike bench, extracted), well inside the model range
XQo2 lc vb eo vss npn13G2 Nx=1            $ as XQo1
XQo3 lc vb eo vss npn13G2 Nx=1            $ as XQo1
XQo4 lc vb eo vss npn13G2 Nx=1            $ as XQo1
XRe eo vss vss rsil w=0.5u l=1.43u         $ 37 ohm with its contacts: degenerates the four units' shared current, so the spike's size follows the kick more than the units' area

* series capacitor into the 50 ohm load
XCs lc out cap_cmim w=8.4u l=8.4u        $ 108 fF: with Q_out's four units on lc, rings 4.9 nH near 6.05 GHz at tt, Q about 4 on 50 ohm and the coil (output-stage bench, extracted)
.ends shaper
