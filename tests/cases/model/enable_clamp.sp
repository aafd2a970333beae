* pomspike model: pulses at out while enabled with the clamp open and data at 1, none while clamped or in power-down
.param vdd=1.275
Vcc vcc 0 {vdd}
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* 0 to 100 ns pulsing, 100 to 200 ns clamped, 200 to 300 ns in power-down
Vclamp clamp 0 PWL(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
Ven en 0 PWL(0 {vdd} 200n {vdd} 200.1n 0)

Vdata data 0 {vdd}
Rload out 0 50
Rloadb outb 0 50
Ndut vcc 0 trig en clamp data out outb pomspike_typical
.model pomspike_typical pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(outb) v(trig)
tran 2p 300n 0 2p
wrdata out.txt v(out) v(outb)
.endc
.end
