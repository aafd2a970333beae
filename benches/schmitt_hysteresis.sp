* pomspike Schmitt hysteresis at the input base: slow current ramps into the base
* The AC coupling hides a slow signal at the pin, so the bench pushes a ramped
* current straight into the input base. The base voltage moves on through each
* trip while the feedback settles, so the trips are read as input currents and
* turned into volts with the base network's own resistance, taken from the
* ramp's slope where nothing switches.

Vcc vcc 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0

* bias lines as in the bias mirror: nmos unit, VBE replica, drive rail
Iref vcc nbias 20u
XMr nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Idrv vcc vdrv 60u
XQdrv vdrv db 0 0 npn13G2 Nx=1
XRdrv1 vdrv db 0 rppd w=0.5u l=61.6u
XRdrv2 db 0 0 rppd w=0.5u l=154u
Ivref vcc vref 240u
XRr vref rb 0 rppd w=4u l=17.7u
XQr1 rb rb 0 0 npn13G2 Nx=6
XQr2 rb rb 0 0 npn13G2 Nx=6
XCr vref 0 cap_cmim w=8u l=8u

* trigger pin at rest behind 50 ohm
Rtrig trig 0 50

* spike node loaded by a diode, the logic input by an inverter's gate
XQd vb vb 0 0 npn13G2 Nx=4
Csq sq_cmos 0 3f
Vclamp clamp 0 0
Vclamp_b clamp_b 0 {vdd}

* enabled from the start, with the hold's pull-up off as after the macro's wake release
Xschmitt vcc 0 trig en enb vref nbias vdrv vb vbb sq_cmos hb hold en clamp clamp_b schmitt

* 6 uA ramps over 800 ns: up, down past zero, and up again
Iinj 0 xschmitt.inp PWL(0 0 30n 0 830n 6u 1630n 0 1660n 0 2460n -6u 3260n 0 3290n 0 4090n 6u 4890n 0)

.control
option reltol=1e-4 method=gear
save v(xschmitt.inp) v(xschmitt.c1) v(xschmitt.sq)
tran 50p 4890n 0 500p
let diff = v(xschmitt.c1)-v(xschmitt.sq)

* network resistance on the falling ramp, in the high state
meas tran base_early find v(xschmitt.inp) at=1030n
meas tran base_late find v(xschmitt.inp) at=1430n
let r_network = (base_early-base_late)/3u

* trips, as currents on the ramps
meas tran state_high find diff at=1650n
meas tran state_low find diff at=3280n
meas tran t_down when diff=0 rise=1 td=1660n
meas tran t_up when diff=0 fall=1 td=3290n
let i_down = -6u*(t_down-1660n)/800n
let i_up = 6u*(t_up-3290n)/800n
let threshold_up_mv = i_up*r_network*1e3
let threshold_down_mv = i_down*r_network*1e3
let hysteresis_mv = threshold_up_mv-threshold_down_mv
let r_network_kohm = r_network/1e3
echo "state_high_v = $&state_high"
echo "state_low_v = $&state_low"
echo "r_network_kohm = $&r_network_kohm"
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
