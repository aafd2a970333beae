* pomspike model biphase train: a trigger edge in every period, data from the pseudo-random bits

* supply
Vcc vcc 0 {vdd}

* trigger and data, 200 ps 10-90 % edges, trigger from a 50 ohm source
.include biphase_source.sp
Rtrig trig_source trig 50

* enabled, clamp open
Ven en 0 {vdd}
Vclamp clamp 0 0

Rload out 0 50
Rloadb outb 0 50
Ndut vcc 0 trig en clamp data out outb pomspike_fitted
.model pomspike_fitted pomspike tau_spike={tau_spike} i_peak={i_peak} i_hold={i_hold}
+ l_coil={l_coil} c_series={c_series} c_node={c_node} r_coil={r_coil} r_tap={r_tap} c_tap={c_tap}

* Braces are not read inside .control, so the length is set here.
.tran 5p {train_stop} 0 5p

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(outb)
run
wrdata out.txt v(out) v(outb)
.endc
.end
