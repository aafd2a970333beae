* pomspike spike mirror bench: the Schmitt's kick into vb, spike through the output device, side A then side B
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/inductor.sp

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u
Ven en 0 {vdd}
Venb enb 0 0

* 50 MHz clock, 200 ps 10-90 % edges, 50 ohm source, high at the start
Vtrig trig_source 0 PULSE({vdd} 0 1n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* A rising edge from the operating point left the Schmitt trigger where it
* was, with no spike, so the clock starts high and falls first. Side A's spike
* is taken at the first rising edge (11.125 ns), which mark flags, and side
* B's at the second (31.125 ns), which mark_b flags.
Vmark mark 0 PWL(0 0 11.1n 0 11.15n 1)
Vmark_b mark_b 0 PWL(0 0 31.1n 0 31.15n 1)

* side A's clamp open and side B's blanked, as after wake with data at 1, then
* the other way round in the low phase after the first rising edge, as the
* sequencer steers the edge after a falling data bit
Vclamp clamp 0 PWL(0 0 25n 0 25.2n {vdd})
Vclamp_b clamp_b 0 PWL(0 {vdd} 25n {vdd} 25.2n 0)

Xbias vcc 0 iref en enb en pbias vref vdrv tap bias
* enabled from the start, with the hold's pull-up off as after the macro's wake release
Xschmitt vcc 0 trig en enb vref iref vdrv vb vbb sq_cmos reset hold en clamp clamp_b schmitt
Xspike 0 vb clamp reset spike
* Side A's output stage as copies of its devices, so that the spike is read
* as the four units' collector current through a probe. The emitter current
* would hide the collector current's drop when Q_out nears saturation.
* output stage, circuits/shaper.sp
XQo1 lc_q vb eo 0 npn13G2 Nx=1
XQo2 lc_q vb eo 0 npn13G2 Nx=1
XQo3 lc_q vb eo 0 npn13G2 Nx=1
XQo4 lc_q vb eo 0 npn13G2 Nx=1
XRe eo 0 0 rsil w=0.5u l=1.43u
XCs lc out cap_cmim w=8.4u l=8.4u

Vq lc lc_q 0
Cw_stage vb 0 3f      $ the drawn output stage's own wiring on vb, from its extraction
* side B's the same
Xspike_b 0 vbb clamp_b reset spike
XQob1 lcb_q vbb eob 0 npn13G2 Nx=1
XQob2 lcb_q vbb eob 0 npn13G2 Nx=1
XQob3 lcb_q vbb eob 0 npn13G2 Nx=1
XQob4 lcb_q vbb eob 0 npn13G2 Nx=1
XReb eob 0 0 rsil w=0.5u l=1.43u
XCsb lcb outb cap_cmim w=8.4u l=8.4u
Vqb lcb lcb_q 0
Cw_stage_b vbb 0 3f
Xcoil lc tap inductor
Xcoil_b lcb tap inductor
Rload out 0 50
Rload_b outb 0 50

* The operating point's Newton steps can drive an npn13G2's self-heating to NaN
* (tt at 1.3 V and at 50 C), and gmin and source stepping then fail. These
* hints near the bias's and the outputs' own levels only start the solve.
.nodeset v(tap)=0.8 v(vdrv)=1.0 v(vref)=1.0 v(vb)=0 v(vbb)=0 v(lc)=0.8 v(lcb)=0.8 v(out)=0 v(outb)=0

* wire loads of the macro top, copied from the assembled macro's extraction
* in circuits/pomspike.sp (scripts/top_loads.py); the bench's vb, lc and clamp
* stand for side A's vba, lca and clamp_a, and en for en_i
Cw_trig trig 0 25.636f
Cw_vb vb 0 7.665f
Cw_vbb vbb 0 7.638f
Cw_lc lc 0 2.137f
Cw_lcb lcb 0 2.297f
Cw_out out 0 2.239f
Cw_outb outb 0 2.320f
Cw_tap tap 0 7.038f
Cw_vref vref 0 8.331f
Cw_vdrv vdrv 0 9.045f
Cw_iref iref 0 8.468f
Cw_en en 0 42.758f
Cw_enb enb 0 27.559f
Cw_sq sq_cmos 0 26.368f
Cw_clamp clamp 0 32.303f
Cw_clamp_b clamp_b 0 31.368f
Cw_reset reset 0 10.178f
Cw_hold hold 0 26.604f

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save i(Vq) v(mark) v(out) i(Vqb) v(mark_b)
tran 0.5p 35n 0 1p
wrdata spike.txt i(Vq) v(mark)
wrdata out.txt v(out)
wrdata spike_b.txt i(Vqb) v(mark_b)
.endc
.end
