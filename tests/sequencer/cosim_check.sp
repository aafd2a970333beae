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

xsequencer vcc 0 en blank1 blank0 sq_cmos clamp sequencer

* gate of the clamp switch
cclamp clamp 0 2f

* With the default reltol the run can stop with "timestep too small" at the
* first clock edge after arm rises (seen with the bridges and the kit inverter
* alone, without d_cosim), so the tolerance is tightened.
.options method=gear reltol=1e-4
.tran 5p 170n

.meas tran t_en when v(en)='vdd/2' rise=1
.meas tran clamp_blanking find v(clamp) at=60n
.meas tran t_clamp_fall when v(clamp)='vdd/2' fall=1
.meas tran t_en_low when v(en)='vdd/2' fall=1
.meas tran t_clamp_rise when v(clamp)='vdd/2' rise=1 td=100n

.control
set num_threads=1
.endc

.end
