* pomspike pulse bench: 50 MHz trigger, 50 ohm load, settled train
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/pomspike.sp
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp

* supplies and reference
Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* 0 to vdd clock, 200 ps 10-90 % edges, 50 ohm source
* The second edge, 22 ns after en, is the first that the wake release takes
* at every corner and mismatch sample, so the first pulse leaves at 42 ns; the
* post reads the two whole periods from there.
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* enabled from the start, code 0
Ven en 0 {vdd}
Vblank1 blank1 0 0
Vblank0 blank0 0 0

Rload out 0 50
Xdut vcc 0 trig en blank1 blank0 iref out pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(trig) v(vcc) i(Vcc) v(xdut.xschmitt.c1) v(xdut.xschmitt.sq) v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vb) v(xdut.lc) v(xdut.xshaper.eo) v(xdut.vdrv)
* step and length from the pulse table of Time steps of the testbenches
tran 1p 84n 0 3p
wrdata out.txt v(out)
wrdata trig.txt v(trig)
wrdata supply.txt v(vcc) i(Vcc)
wrdata vce.txt v(xdut.xschmitt.c1)-v(xdut.xschmitt.tail) v(xdut.xschmitt.sq)-v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vb) v(xdut.lc)-v(xdut.xshaper.eo) v(xdut.vdrv)
.endc
.end
