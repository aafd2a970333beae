* pomspike spike mirror bench: the steered 0.5 mA into vb, spike through a copy of the output device

Vcc vcc 0 {vdd}

* Copies of neighbouring devices carry the instance names and sizes of the
* circuit named above each group, and tests/test_bench_copies.py checks them.

* pmos line at its two units (40 uA), circuits/bias.sp
Ipbias pbias 0 40u
XMp0 pbias pbias vcc vcc sg13_lv_pmos w=12u l=0.25u ng=2 as=2.2p ad=2.2p ps=15.4u pd=15.4u

* steered source and its switches, circuits/schmitt.sp
XMs x pbias vcc vcc sg13_lv_pmos w=150u l=0.25u ng=30 as=26p ad=26p ps=180u pd=180u
XMa vb hb x vcc sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
XMb 0 h x vcc sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.4p ps=10u pd=10u

* output device and emitter resistor, circuits/shaper.sp
XQo lc vb eo 0 npn13G2 Nx=1
XRe eo 0 0 rsil w=0.5u l=4.29u
Vlc lc 0 {vdd-0.3}

* trigger state: h rises at 2 ns and hb falls 10 ps later, 20 ps edges
Vh h 0 PWL(0 0 2n 0 2.02n {vdd})
Vhb hb 0 PWL(0 {vdd} 2.01n {vdd} 2.03n 0)

* clamp open as after wake, reset from hb as in the macro
Vclamp clamp 0 0
Xdut 0 vb clamp hb spike

* estimated wire load of the macro top
Cw_vb vb 0 6f

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save @q.xqo.qnpn13g2[ic] v(h)
tran 0.5p 6n 0 1p
wrdata spike.txt @q.xqo.qnpn13g2[ic] v(h)
.endc
.end
