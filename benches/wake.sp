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

* Within about 3 ns after a trigger edge the Schmitt trigger powers up in its
* high state and hands the sequencer an edge of its own, so the two cases sit
* on either side of that window.
* code 3: en 6 ns after an edge, the latest of the phases tried (0.5, 2, 3 and
* 6 ns after an edge), twice;
* the second wake is judged
* code 1: en 2 ns after an edge, after a burst and a sleep; the power-up edge
* counts, so this gives the earliest first pulse of the phases tried
* the post splits the run at 315 ns
Ven en_source 0 PWL(0 0 28.125n 0 28.225n {vdd} 130n {vdd} 130.1n 0
+ 188.125n 0 188.225n {vdd} 310n {vdd} 310.1n 0
+ 344.125n 0 344.225n {vdd})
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
