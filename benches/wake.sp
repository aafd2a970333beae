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

* From power-down held since the start, a trigger edge less than about 1.5 ns
* after en (1 ns at tt) is not passed on to the sequencer (wake phases table:
* single wakes at tt with en 0.5 to 19.5 ns after an edge, and at ss, 70 C,
* 1.2 V in 0.5 ns steps). After this bench's 72 ns sleep an edge 0.5 ns after
* en was passed on at tt, so the latest case sits just after an edge instead,
* within 2 ns of the latest first pulse of the table.
* code 3: en 0.5 ns after an edge, twice; the second wake is judged
* code 1: en 18 ns after an edge, after a burst and a sleep: the earliest first
* pulse, with the least time for the bias to settle
* Each en edge starts 75 ps off the trigger's 0.125 ns grid: with en rising
* exactly 6 ns after a trigger edge, ngspice stopped with "timestep too small"
* at the first step of the edge.
* Each wake runs two whole periods past its first pulse, since the post takes
* the settled amplitude from the last whole period; the post splits the run
* at 355 ns.
Ven en_source 0 PWL(0 0 22.7n 0 22.8n {vdd} 130n {vdd} 130.1n 0
+ 202.7n 0 202.8n {vdd} 350n {vdd} 350.1n 0
+ 380.2n 0 380.3n {vdd})
Ren en_source en 50
Vblank1 blank1 0 PWL(0 {vdd} 360n {vdd} 360.1n 0)
Vblank0 blank0 0 {vdd}

Rload out 0 50
Xdut vcc 0 trig en blank1 blank0 iref out pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(en) v(trig) v(xdut.xschmitt.c1) v(xdut.xschmitt.sq) v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vb) v(xdut.lc) v(xdut.xshaper.eo)
tran 1p 465n 0 2p
wrdata wake.txt v(out) v(en) v(trig)
wrdata vce.txt v(xdut.xschmitt.c1)-v(xdut.xschmitt.tail) v(xdut.xschmitt.sq)-v(xdut.xschmitt.tail) v(xdut.xbias.rb) v(xdut.vb) v(xdut.lc)-v(xdut.xshaper.eo)
.endc
.end
