* pomspike wake phase bench: one wake from power-down at a set phase of the trigger
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/pomspike.sp
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp

* phase: ns from a rising trigger edge to en (stopped = 0, 0 to 19.875)
* code: blank code, 0 to 3
* stopped: 0 running, 1 held low, 2 held high until restart
* restart: ns from en to the first trigger edge after the hold (stopped = 1, 2)
.param phase = 8 code = 3 stopped = 0 restart = 10

* en grid point
* The trigger's edges lie on a 0.125 ns grid, and en starts 75 ps after the
* grid point 10 ns into the run. With en rising exactly 6 ns after a trigger
* edge, ngspice stopped with "timestep too small" at the first step of the en
* edge, so neither phase nor restart moves en onto the grid.
.param en_ns = 10

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* trigger
* A 50 MHz square wave with 250 ps edges, as in the wake bench. A trigger that
* is high at time zero starts on its falling edge, so the source swaps its
* levels: a running trigger whose last rising edge before en lies before time
* zero, and a trigger held high.
.param trig_high_first = {stopped == 2 || (stopped == 0 && phase > en_ns - 0.125)}
.param trig_start = {trig_high_first ? vdd : 0}
.param trig_pulse = {trig_high_first ? 0 : vdd}
Vtrig trig_source 0 PULSE({trig_start} {trig_pulse}
+ {((stopped == 0 ? en_ns - phase + 10 * trig_high_first : en_ns + restart) - 0.125) * 1n}
+ 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* en from power-down
Ven en_source 0 PWL(0 0 {en_ns * 1n + 75p} 0 {en_ns * 1n + 175p} {vdd})
Ren en_source en 50

* blank code
Vblank1 blank1 0 {floor(code / 2) * vdd}
Vblank0 blank0 0 {(code - 2 * floor(code / 2)) * vdd}

* data at 1, side A fires
Vdata data 0 {vdd}

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

* run length
* The wake release lets go at the first rising edge after the hold passes
* its threshold, at most about 14 ns after en (ss, 70 C, 1.2 V, extracted),
* and the rule puts the first pulse on rising edge max(code, 1) + 1 counted
* from that edge. An edge sooner than 16 ns after en may be passed over, so
* the run allows for one more period then, and goes on for three periods and
* 5 ns after the first pulse.
.param first_rise_ns = {stopped == 0 ? 20 - phase : restart + (stopped == 2 ? 10 : 0)}
.param release_ns = {first_rise_ns < 16 ? first_rise_ns + 20 : first_rise_ns}
.param stop_ns = {en_ns + release_ns + 20 * max(code, 1) + 65}
* 40 ps: on the wake bench's deck this step kept every wake time within 0.001 ns
* and every pulse error within 0.23 points of a 2 ps run (table Time steps of the
* testbenches), which this sweep's rows, 100 ns and 10 %, do not feel.
.tran 1p {stop_ns * 1n} 0 40p

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(en) v(trig) v(xdut.sq_cmos)
run
wrdata wake.txt v(out) v(en) v(trig)
wrdata sq.txt v(xdut.sq_cmos)
.endc
.end
