* pomspike spike mirror bench: the kick capacitor into vb, spike through a copy of the output device

Vcc vcc 0 {vdd}

* Copies of neighbouring devices carry the instance names and sizes of the
* circuit named above each group, and tests/test_bench_copies.py checks them.

* pmos line at its two units (40 uA), circuits/bias.sp
Ipbias pbias 0 40u
XMp0 pbias pbias vcc vcc sg13_lv_pmos w=12u l=0.25u ng=2 as=2.2p ad=2.2p ps=15.4u pd=15.4u

* drive rail after the wake release, circuits/bias.sp
XMd vdrv pbias vcc vcc sg13_lv_pmos w=18u l=0.25u ng=3 as=3.1p ad=3.1p ps=23.1u pd=23.1u
XQd vdrv db 0 0 npn13G2 Nx=1
XRd1 vdrv db 0 rppd w=0.5u l=61.6u
XRd2 db 0 0 rppd w=0.5u l=154u

* kick capacitor and its switches, circuits/schmitt.sp
XMpre x hr vdrv vcc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMaa vb hs x vcc sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMab vbb vcc x vcc sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCk x 0 cap_cmim w=19.71u l=19.71u

* output device and emitter resistor, circuits/shaper.sp
XQo1 lc vb eo 0 npn13G2 Nx=1
XQo2 lc vb eo 0 npn13G2 Nx=1
XQo3 lc vb eo 0 npn13G2 Nx=1
XQo4 lc vb eo 0 npn13G2 Nx=1
XRe eo 0 0 rsil w=0.5u l=1.43u
Vlc lc 0 {vdd-0.3}

* trigger state: h rises at 2 ns, hb and the steering gate hs fall 10 ps later,
* and the window closes 0.8 ns after that, 20 ps edges
Vhb hb 0 PWL(0 {vdd} 2.01n {vdd} 2.03n 0)
Vhs hs 0 PWL(0 {vdd} 2.01n {vdd} 2.03n 0 2.83n 0 2.85n {vdd})
Vhr hr 0 PWL(0 0 2n 0 2.02n {vdd} 2.85n {vdd} 2.87n 0)
Vh h 0 PWL(0 0 2n 0 2.02n {vdd})

* side A's clamp open as after wake, side B blanked, reset from hb as in the macro
Vclamp clamp 0 0
Vclamp_b clamp_b 0 {vdd}
Xdut 0 vb clamp hb spike
Xdut_b 0 vbb clamp_b hb spike

* estimated wire load of the macro top
Cw_vb vb 0 6f
Cw_vbb vbb 0 6f
Cw_vdrv vdrv 0 18f

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save i(Vlc) v(h)
tran 0.5p 6n 0 1p
* the four units' collector current, drawn from Vlc
let spike = -i(Vlc)
wrdata spike.txt spike v(h)
.endc
.end
