* pomspike sine trigger bench: -15 dBm at 50 MHz, 112 mV peak EMF behind 50 ohm
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/pomspike.sp
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

Vtrig trig_source 0 SIN(0 0.112 50MEG 2n)
Rtrig trig_source trig 50
Ven en 0 {vdd}
Vblank1 blank1 0 0
Vblank0 blank0 0 0

* data at 1, side A fires
Vdata data 0 {vdd}

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(trig)
* step from the sine table of Time steps of the testbenches
* two periods past the first pulse that a clock would fire, as in the pulse bench
tran 1p 84n 0 10p
wrdata out.txt v(out)
wrdata trig.txt v(trig)
.endc
.end
