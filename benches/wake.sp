* pomspike wake bench: enable, pulse, sleep, enable again; the second wake is judged, and en falls after each polarity
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/pomspike.sp
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* trigger edges cross half supply at 2.125 ns + k 20 ns
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* The wake release lets the Schmitt trigger's output go at the first rising
* trigger edge after the hold has ramped past the release buffer's threshold,
* and the sequencer counts from that edge. An edge 13.43 ns after en is the
* first it takes at ss, 70 C, 1.2 V on the extracted core, and one 13.36 ns
* after en is passed over; at tt the same falls between 10.4 and 10.9 ns
* (wake phases table).
* code 3: en 7.575 ns after an edge, twice. The next edge comes 12.425 ns
* after en, before the slow corners' release, so the first pulse leaves on
* the fifth edge after en there, the latest case; the second wake, after a
* burst and an 86 ns sleep, is judged.
* code 1: en 5.575 ns after an edge. The next edge comes 14.425 ns after en,
* after the release at every corner, so the first pulse leaves on the second
* edge after en, the earliest that the slow corners allow, with the least
* time for the bias to settle.
* Each en edge starts 75 ps off the trigger's 0.125 ns grid: with en rising
* exactly 6 ns after a trigger edge, ngspice stopped with "timestep too small"
* at the first step of the edge.
* Each wake runs two whole periods past its latest first pulse, since the
* post takes the settled amplitude from the last whole period; the post
* splits the run at 395 ns, after the second wake's last whole period, and
* ends the code 1 case at 545 ns.
* en falls in a high phase after each polarity, 1.1 ns after the edge (the
* kick's window has just shut) and 8 ns after it (just before the falling
* edge that moves the arms): after side A at 163.2 and 390.1 ns, after side B
* at 543.2 ns and, following a short code 1 wake whose first pulse is side
* B's at 582 ns, at 590.1 ns. Nothing may leave either output after a fall.
Ven en_source 0 PWL(0 0 29.7n 0 29.8n {vdd} 163.1n {vdd} 163.2n 0
+ 249.7n 0 249.8n {vdd} 390n {vdd} 390.1n 0
+ 467.7n 0 467.8n {vdd} 543.1n {vdd} 543.2n 0
+ 547.7n 0 547.8n {vdd} 590n {vdd} 590.1n 0)
Ren en_source en 50
Vblank1 blank1 0 PWL(0 {vdd} 400n {vdd} 400.1n 0)
Vblank0 blank0 0 {vdd}

* data at 1 through both judged wakes, then 0 from the pulse at 542 ns on
Vdata data 0 PWL(0 {vdd} 527n {vdd} 527.1n 0)

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(outb) v(en) v(trig) v(xdut.sq_cmos) v(xdut.xschmitt.c1) v(xdut.xschmitt.sq) v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vba) v(xdut.vbb) v(lca) v(lcb) v(xdut.xshaper_a.eo) v(xdut.xshaper_b.eo) v(xdut.vdrv)
* step from the wake table of Time steps of the testbenches
tran 1p 600n 0 10p
wrdata wake.txt v(out) v(en) v(trig)
wrdata outb.txt v(outb)
wrdata sq.txt v(xdut.sq_cmos)
wrdata vce.txt v(xdut.xschmitt.c1)-v(xdut.xschmitt.tail) v(xdut.xschmitt.sq)-v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vba) v(xdut.vbb) v(lca)-v(xdut.xshaper_a.eo) v(lcb)-v(xdut.xshaper_b.eo) v(xdut.vdrv)
.endc
.end
