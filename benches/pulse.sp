* pomspike pulse bench: 50 MHz trigger, 50 ohm loads, settled train at data 1, then both polarities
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
* at every corner and mismatch sample, so the first pulse leaves at 42 ns. The
* post reads the specification's rows at out over the two whole periods from
* there, with data at 1.
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* enabled from the start, code 0
Ven en 0 {vdd}
Vblank1 blank1 0 0
Vblank0 blank0 0 0

* data pattern 1 1 0 0 1 from the pulse at 42 ns: each transition and a run of
* each polarity. data moves in the middle of a high phase, 5 ns before the
* falling edge that registers it.
Vdata data 0 PWL(0 {vdd} 67n {vdd} 67.1n 0 107n 0 107.1n {vdd})

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(outb) v(trig) v(data) v(vcc) i(Vcc) v(xdut.xschmitt.c1) v(xdut.xschmitt.sq) v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vba) v(xdut.vbb) v(lca) v(lcb) v(xdut.xshaper_a.eo) v(xdut.xshaper_b.eo) v(xdut.vdrv)
* step and length from the table pulse of Time steps of the pulse bench
tran 1p 136n 0 3p
wrdata out.txt v(out)
wrdata outb.txt v(outb)
wrdata trig.txt v(trig)
wrdata data.txt v(data)
wrdata supply.txt v(vcc) i(Vcc)
wrdata vce.txt v(xdut.xschmitt.c1)-v(xdut.xschmitt.tail) v(xdut.xschmitt.sq)-v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vba) v(xdut.vbb) v(lca)-v(xdut.xshaper_a.eo) v(lcb)-v(xdut.xshaper_b.eo) v(xdut.vdrv)
.endc
.end
