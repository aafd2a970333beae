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

* code 3: en 2 ns after an edge, just after sq_cmos has risen (latest phase), twice;
* the second wake is judged
* code 1: en 0.5 ns before an edge (earliest phase), after a burst and a sleep
* the post splits the run at 315 ns
Ven en_source 0 PWL(0 0 24.125n 0 24.225n {vdd} 130n {vdd} 130.1n 0
+ 184.125n 0 184.225n {vdd} 310n {vdd} 310.1n 0
+ 341.625n 0 341.725n {vdd})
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
