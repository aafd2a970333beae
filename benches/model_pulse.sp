* pomspike model pulse bench: 50 MHz trigger, 50 ohm load, settled train

* supply
Vcc vcc 0 {vdd}

* 0 to vdd clock, 200 ps 10-90 % edges, 50 ohm source
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* enabled, clamp open, side A only
Ven en 0 {vdd}
Vclamp clamp 0 0
Vdata data 0 {vdd}

Rload out 0 50
Rloadb outb 0 50
Ndut vcc 0 trig en clamp data out outb pomspike_fitted
.model pomspike_fitted pomspike tau_spike={tau_spike} i_peak={i_peak} i_hold={i_hold}
+ l_coil={l_coil} c_series={c_series} c_node={c_node} r_coil={r_coil} r_tap={r_tap} c_tap={c_tap}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(trig)
tran 1p 184n 0 2p
wrdata out.txt v(out)
wrdata trig.txt v(trig)
.endc
.end
