* pomspike spike mirror bench: the Schmitt's steered current into vb, spike through the output device
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/inductor.sp

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u
Ven en 0 {vdd}
Venb enb 0 0

* 50 MHz clock, 200 ps 10-90 % edges, 50 ohm source
Vtrig trig_source 0 PULSE(0 {vdd} 1n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* The Schmitt trigger's state at the operating point is arbitrary, so the
* spike is taken at the second edge (21.125 ns), which this marker flags.
Vmark mark 0 PWL(0 0 21.1n 0 21.15n 1)

* blanking clamp open, as after wake
Vclamp clamp 0 0

Xbias vcc 0 iref en enb en pbias vref vdrv bias
* enabled from the start, with the hold's pull-up off as after the macro's wake release
Xschmitt vcc 0 trig en enb vref iref vdrv vb sq_cmos reset hold en clamp schmitt
Xspike 0 vb clamp reset spike
Xshaper vcc 0 vb lc tap out iref shaper
Xcoil lc tap inductor
Rload out 0 50

* estimated wire loads of the macro top
Cw_trig trig 0 10f
Cw_vb vb 0 6f
Cw_lc lc 0 8f
Cw_out out 0 15f
Cw_tap tap 0 20f
Cw_vref vref 0 10f
Cw_vdrv vdrv 0 18f
Cw_iref iref 0 27f
Cw_en en 0 12f
Cw_enb enb 0 12f
Cw_sq sq_cmos 0 3f
Cw_clamp clamp 0 2f
Cw_reset reset 0 5f

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save @q.xshaper.xqo.qnpn13g2[ic] v(mark)
tran 0.5p 25n 0 1p
wrdata spike.txt @q.xshaper.xqo.qnpn13g2[ic] v(mark)
.endc
.end
