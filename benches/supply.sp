* pomspike supply pushing bench: one pulse train with vcc stepped from 1.275 to 1.2 and 1.35 V
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/pomspike.sp
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp

* vcc steps
* The first pulse leaves 42 ns in, as in the pulse bench. Each step comes 3 ns
* after a trigger edge, when the pulse has rung out, and each plateau runs two
* periods, about three time constants of the coil's tap, before the period
* that is measured. The corner's own vdd sets only the logic bridges'
* thresholds here.
Vcc vcc 0 PWL(0 1.275 85n 1.275 86n 1.2 145n 1.2 146n 1.35)
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* 0 to vcc clock, 200 ps 10-90 % edges, 50 ohm source
Btrig trig_source 0 V = v(vcc) * v(phase)
Vphase phase 0 PULSE(0 1 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* enabled from the start, code 0
Ven en 0 PWL(0 1.275 85n 1.275 86n 1.2 145n 1.2 146n 1.35)
Vblank1 blank1 0 0
Vblank0 blank0 0 0

* data at 1 on the stepped supply, side A fires
Vdata data vcc 0

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(trig) v(vcc)
* 4 ps holds every amplitude within 0.4 % of a 2 ps run (design notes, 'Bench steps and lengths')
tran 1p 203n 0 4p
wrdata out.txt v(out)
wrdata trig.txt v(trig)
wrdata supply.txt v(vcc)
.endc
.end
