* pomspike model: data registered at the falling trigger edge picks the side of the next pulse
.param vdd=1.275
Vcc vcc 0 {vdd}
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50
Ven en 0 {vdd}
Vclamp clamp 0 0

* Pulses at 2 + 20k ns for k = 0 to 9 carry 1 1 0 0 1 0 1 1 1 0. data moves
* 7 ns after a rising edge, 3 ns before the falling edge that registers it.
Vdata data 0 PWL(0 {vdd} 29n {vdd} 29.1n 0 69n 0 69.1n {vdd} 89n {vdd} 89.1n 0
+ 109n 0 109.1n {vdd} 169n {vdd} 169.1n 0)

Rload out 0 50
Rloadb outb 0 50
Ndut vcc 0 trig en clamp data out outb pomspike_typical
.model pomspike_typical pomspike

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v(out) v(outb)
tran 2p 204n 0 2p
wrdata out.txt v(out) v(outb)
.endc
.end
