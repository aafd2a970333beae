* pomspike trigger jitter estimate: Schmitt noise at balance over the base slew at the trip
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so every figure here is an estimate. The pair's noise at its
* balance point (.noise, referred to the input base) is divided by the base's
* slew where the collectors cross under the pulse bench's trigger.

* ngspice refuses .noise under KLU, so this deck runs on Sparse
.options sparse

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

* 0 to vdd clock, 250 ps edges, 50 ohm source, rising at 2 ns + k 20 ns
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50
Cw_trig trig 0 25.636f $ the macro's wire load on trig, from its extraction in circuits/pomspike.sp

* spike node loaded by a diode, the logic input by an inverter's gate
XQd vb vb 0 0 npn13G2 Nx=4
Csq sq_cmos 0 3f
Vclamp clamp 0 0
Vclamp_b clamp_b 0 {vdd}

* enabled from the start, with the hold's pull-up off as after the macro's wake release
Xschmitt vcc 0 trig en enb vref nbias vdrv vb vbb sq_cmos hb hold en clamp clamp_b schmitt

* small-signal input at the base
* The balance is unstable in a transient, but the symmetric pair's .op lands
* on it without a dc current, and .noise and .ac linearise it there.
Iinj 0 xschmitt.inp dc 0 ac 1

.control
option reltol=1e-4 method=gear

* balance point
op
let balance_uv = (v(xschmitt.c1)-v(xschmitt.sq))*1e6
echo "jitter_estimate_balance_uv = $&balance_uv"
if abs(balance_uv) > 1000
  echo "error: the operating point is not at the balance point"
  quit 1
end

* noise at the collectors, referred to the base
* .noise refers it to the injected current. Times the base's own impedance
* that gives the density at the base, since the injection enters there.
noise v(xschmitt.c1,xschmitt.sq) Iinj dec 50 1e6 1e11
ac dec 50 1e6 1e11
let z_base = mag(v(xschmitt.inp))
let gain = mag(v(xschmitt.c1)-v(xschmitt.sq))/z_base
let density = noise1.inoise_spectrum*z_base

* band: 1 MHz to the pair's -3 dB edge
* Below the base network's 23 MHz corner its resistor noise is flat, and the
* density at the base stays near 4 nV/rtHz far past the pair's bandwidth, so
* the pair's -3 dB edge, where the collectors stop following the base, ends
* the band.
meas ac pair_gain find gain at=300e6
let gain_cut = pair_gain/sqrt(2)
let band_edge = -1
meas ac band_edge when gain=gain_cut fall=1 from=300e6
if band_edge < 0
  echo "error: the pair's -3 dB edge is outside the sweep"
  quit 1
end
let in_band = real(frequency) le band_edge
let noise_uv = sqrt(vecmax(integ(density^2*in_band)))*1e6
let band_ghz = band_edge/1e9
echo "jitter_estimate_band_ghz = $&band_ghz"
echo "jitter_estimate_noise_uv = $&noise_uv"
* Vectors stay in their analysis's plot, so the noise goes on to the
* transient as a variable.
set noise_text = "$&noise_uv"

* slew of the base where the collectors cross on the third rising edge
tran 1p 44n 0 2p
let diff = v(xschmitt.c1)-v(xschmitt.sq)
let slope = deriv(v(xschmitt.inp))*1e-9
let t_trip = -1
meas tran t_trip when diff=0 fall=1 td=42n
if t_trip < 0
  echo "error: no trip on the rising edge at 42 ns"
  quit 1
end
meas tran jitter_estimate_slew_v_per_ns find slope at=t_trip
let jitter_fs = $noise_text/jitter_estimate_slew_v_per_ns
echo "jitter_estimate_fs = $&jitter_fs"
.endc
.end
