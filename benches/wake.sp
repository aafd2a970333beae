* pomspike wake bench: enable, pulse, sleep, enable again; the second wake is judged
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

* Within about 5 ns after a trigger edge the Schmitt trigger leaves its wake
* hold in its high state and hands the sequencer an edge of its own, so the
* two cases sit on either side of that window.
* Single wakes were tried at tt with en 0.5, 4, 8, 10, 12 and 16 ns after an
* edge.
* code 3: en 8 ns after an edge, the latest first pulse of those, twice; the
* second wake is judged
* code 1: en 4 ns after an edge, after a burst and a sleep; the hold's own edge
* counts, so this gives the earliest first pulse of those
* Each en edge starts 75 ps off the trigger's 0.125 ns grid: with en rising
* exactly 6 ns after a trigger edge, ngspice stopped with "timestep too small"
* at the first step of the edge.
* the post splits the run at 315 ns
Ven en_source 0 PWL(0 0 30.2n 0 30.3n {vdd} 130n {vdd} 130.1n 0
+ 190.2n 0 190.3n {vdd} 310n {vdd} 310.1n 0
+ 346.2n 0 346.3n {vdd})
Ren en_source en 50
Vblank1 blank1 0 PWL(0 {vdd} 320n {vdd} 320.1n 0)
Vblank0 blank0 0 {vdd}

Rload out 0 50
Xdut vcc 0 trig en blank1 blank0 iref out pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(en) v(trig) v(xdut.xschmitt.c1) v(xdut.xschmitt.sq) v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vb) v(xdut.lc) v(xdut.xshaper.eo)
tran 1p 405n 0 2p
wrdata wake.txt v(out) v(en) v(trig)
wrdata vce.txt v(xdut.xschmitt.c1)-v(xdut.xschmitt.tail) v(xdut.xschmitt.sq)-v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vb) v(xdut.lc)-v(xdut.xshaper.eo)
.endc
.end
