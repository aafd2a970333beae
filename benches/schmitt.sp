* pomspike Schmitt bench: tail headroom, rest current and rise at vb with the spike mirror as load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u
Ven en 0 {vdd}
Venb enb 0 0

* 50 MHz clock, 200 ps 10-90 % edges, 50 ohm source; edges at 2.125 ns + k 20 ns
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50
Vclamp clamp 0 0
Vclamp_b clamp_b 0 {vdd}

Xbias vcc 0 iref en enb en pbias vref vdrv tap bias
* enabled from the start, with the hold's pull-up off as after the macro's wake release
Xschmitt vcc 0 trig en enb vref iref vdrv vb_drive vbb sq_cmos reset hold en clamp clamp_b schmitt
Vvb vb_drive vb 0
Xspike 0 vb clamp reset spike
Xspike_b 0 vbb clamp_b reset spike
XQout1 lc vb eo 0 npn13G2 Nx=1
XQout2 lc vb eo 0 npn13G2 Nx=1
XQout3 lc vb eo 0 npn13G2 Nx=1
XQout4 lc vb eo 0 npn13G2 Nx=1
Rout eo 0 37
Vlc lc 0 {vdd-0.2}
Csq sq_cmos 0 3f

.control
option reltol=1e-4 method=gear
save v(xschmitt.tail) v(xschmitt.c1) v(xschmitt.sq) v(vcc) i(Vvb) v(vb) v(trig) v(sq_cmos)
tran 1p 44n 0 2p
meas tran tail_low min v(xschmitt.tail) from=22n to=42n

* VCE of each pair device while its collector load carries over a tenth of the tail
let on1 = (v(vcc)-v(xschmitt.c1)) gt 0.02
let on2 = (v(vcc)-v(xschmitt.sq)) gt 0.02
let vce1 = v(xschmitt.c1)-v(xschmitt.tail)+10*(1-on1)
let vce2 = v(xschmitt.sq)-v(xschmitt.tail)+10*(1-on2)
meas tran vce1_low min vce1 from=22n to=42n
meas tran vce2_low min vce2 from=22n to=42n
meas tran rest_in max i(Vvb) from=34n to=42n
meas tran rest_out min i(Vvb) from=34n to=42n
meas tran vb_high find v(vb) at=30n
let vb_20 = 0.2*vb_high
let vb_80 = 0.8*vb_high
meas tran t20 when v(vb)=vb_20 rise=1 td=22n
meas tran t80 when v(vb)=vb_80 rise=1 td=22n
let tail_min_v = tail_low
let vb_rest_ua = max(abs(rest_in), abs(rest_out))*1e6
let vb_rise_ps = (t80-t20)*1e12
let vce_min_v = min(vce1_low, vce2_low)
echo "tail_min_v = $&tail_min_v"
echo "vce_min_v = $&vce_min_v"
echo "vb_rest_ua = $&vb_rest_ua"
echo "vb_rise_ps = $&vb_rise_ps"
.endc
.end
