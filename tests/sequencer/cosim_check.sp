pomspike sequencer co-simulation check

.param vdd=1.2

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/sequencer.sp

vcc vcc 0 {vdd}

* trigger copy, 50 MHz, rising edges centred on 10 ns + k 20 ns
vclk sq_cmos 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)

* en 0.5 ns after the edge at 50 ns (latest phase), low again at 150.5 ns
ven en 0 pwl(0 0 50.4n 0 50.6n {vdd} 150.4n {vdd} 150.6n 0)

* c = 1
vblank1 blank1 0 0
vblank0 blank0 0 {vdd}

* data_n low fires side A. It rises in the high phase after the pulse at 90 ns
* and falls in the low phase after the falling edge at 120 ns, so the pulses
* at 90, 110, 130 and 150 ns should leave on sides A, B, B and A.
vdata data_n 0 pwl(0 0 94.9n 0 95.1n {vdd} 124.9n {vdd} 125.1n 0)

xsequencer vcc 0 en blank1 blank0 data_n sq_cmos clamp_a clamp_b sequencer

* gates of the clamp switches
cclamp_a clamp_a 0 2f
cclamp_b clamp_b 0 2f

* With the default reltol the run can stop with "timestep too small" at the
* first clock edge after arm rises (seen with the bridges and the kit inverter
* alone, without d_cosim), so the tolerance is tightened.
.options method=gear reltol=1e-4
.tran 5p 170n

.meas tran t_en when v(en)='vdd/2' rise=1
.meas tran t_en_low when v(en)='vdd/2' fall=1

* both sides blanked while the sequencer counts
.meas tran clamp_a_blanking find v(clamp_a) at=60n
.meas tran clamp_b_blanking find v(clamp_b) at=60n

* each side at the rising edges
.meas tran clamp_a_at_70 find v(clamp_a) at=70n
.meas tran clamp_b_at_70 find v(clamp_b) at=70n
.meas tran clamp_a_at_90 find v(clamp_a) at=90n
.meas tran clamp_b_at_90 find v(clamp_b) at=90n
.meas tran clamp_a_at_110 find v(clamp_a) at=110n
.meas tran clamp_b_at_110 find v(clamp_b) at=110n
.meas tran clamp_a_at_130 find v(clamp_a) at=130n
.meas tran clamp_b_at_130 find v(clamp_b) at=130n
.meas tran clamp_a_at_150 find v(clamp_a) at=150n
.meas tran clamp_b_at_150 find v(clamp_b) at=150n

* clamp moves
.meas tran t_clamp_a_fall when v(clamp_a)='vdd/2' fall=1
.meas tran t_clamp_a_rise when v(clamp_a)='vdd/2' rise=1 td=85n
.meas tran t_clamp_b_fall when v(clamp_b)='vdd/2' fall=1
.meas tran t_clamp_b_rise when v(clamp_b)='vdd/2' rise=1 td=105n
.meas tran t_clamp_a_fall_again when v(clamp_a)='vdd/2' fall=1 td=105n
.meas tran t_clamp_a_clear when v(clamp_a)='vdd/2' rise=1 td=145n

* never both open
.meas tran clamp_sum_min min par('v(clamp_a)+v(clamp_b)') from=55n to=170n

.meas tran clamp_a_after find v(clamp_a) at=168n
.meas tran clamp_b_after find v(clamp_b) at=168n

.control
set num_threads=1
.endc

.end
