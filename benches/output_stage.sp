* pomspike output stage bench: a spike at vb rings the coil and series capacitor into 50 ohm
.include $ROOT/circuits/inductor.sp

Vcc vcc 0 {vdd}

* Copies of neighbouring devices carry the instance names and sizes of the
* circuit named above each group, and tests/test_bench_copies.py checks them.

* nmos line reference diode at 20 uA, circuits/bias.sp
Inbias nbias_source nbias 20u
Vnbias_source nbias_source 0 {vdd}
XMr nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* spike diode with its base resistor, circuits/spike.sp
XT3a vb b3 0 0 npn13G2 Nx=1
XT3b vb b3 0 0 npn13G2 Nx=1
XT3c vb b3 0 0 npn13G2 Nx=1
XT3d vb b3 0 0 npn13G2 Nx=1
XRs vb b3 0 rppd w=0.5u l=6.5u

* A 0.5 mA current step with 20 ps edges, high from 2 ns to 12 ns, spikes
* the diode much as the kick capacitor does, and the ring is all this bench
* reads.
Ispike 0 vb PWL(0 0 2n 0 2.02n 0.5m 12n 0.5m 12.02n 0)

* coil tap feed, circuits/bias.sp
XRt vcc tap 0 rppd w=2u l=26u
XCt tap 0 cap_cmim w=52u l=52u
XMb tap nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.7u pd=12.7u

Xdut 0 vb lc out shaper
Xcoil lc tap inductor
Rload out 0 50

* estimated wire loads of the macro top
Cw_vb vb 0 6f
Cw_lc lc 0 8f
Cw_out out 0 15f
Cw_tap tap 0 30f

.control
option reltol=1e-4 method=gear
save v(out) v(lc) v(xdut.eo) v(vb)
tran 0.5p 16n 0 1p

* out for the model's ring and damping
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(out)

* peak VCE of Qo over the rising and the falling edge
let vce = v(lc) - v(xdut.eo)
let vce_peak_v = vecmax(vce)

* ring frequency over two whole periods, counted from the first dip of out
* The drive itself bends the first half period, so the count starts one
* crossing after the dip.
let out_low = 0
let t_dip = -1
let t_start = -1
let t_stop = -1
meas tran out_low min v(out) from=2n to=3n
let dip_level = 0.5*out_low
meas tran t_dip when v(out)=dip_level fall=1 td=2n
meas tran t_start when v(out)=0 cross=2 td=$&t_dip
meas tran t_stop when v(out)=0 cross=6 td=$&t_dip
let ring_ghz = 2/(t_stop - t_start)/1e9
if out_low < -0.01 & t_dip > 0 & t_start > t_dip & t_stop > t_start
  echo "ring_ghz = $&ring_ghz"
else
  echo "error: fewer than six zero crossings after the spike"
end
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
