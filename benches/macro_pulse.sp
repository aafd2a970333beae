* pomspike macro pulse bench: 50 MHz trigger, 50 ohm loads, settled train at data 1 on the drawn macro
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/inductor.sp

* supplies and reference
Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* 0 to vdd clock, 200 ps 10-90 % edges, 50 ohm source
* The same trigger as the pulse bench. The post's two settled periods run from
* the rising edge at 42 ns to the one at 82 ns.
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* enabled from the start, code 0
Ven en 0 {vdd}
Vblank1 blank1 0 0
Vblank0 blank0 0 0

* data falls 5 ns before the falling edge at 72 ns, so the edge at 82 ns is
* the first to expect polarity 0 and ends the train
Vdata data 0 PWL(0 {vdd} 67n {vdd} 67.1n 0)

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

.control
set wr_singlescale
set wr_vecnames
* Every node gets 1 Tohm to ground. The extracted macro holds some 840 floating
* nets, nearly all of them the poly of the sequencer's fill cells, which the
* extraction ties down through 1e15 ohm. At that value ngspice took minutes for
* each nanosecond, and at 1e12 ohm seconds. The shunt draws about 1 pA a node.
option reltol=1e-4 method=gear rshunt=1e12
save v(out) v(trig) v(data)
tran 1p 82.5n 0 3p
wrdata out.txt v(out)
wrdata trig.txt v(trig)
wrdata data.txt v(data)
.endc
.end
