* pomspike whole-macro netlist: parse and 2 ns of transient on the kit's tt models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include pomspike.sp

* The supply ramps up from 0 V, since the operating point at full supply did
* not converge with the routed sequencer in the netlist.
Vcc vcc 0 PWL(0 0 200p 1.275)
Iref vcc iref PWL(0 0 200p 20u)
Vtrig trig 0 PULSE(0 1.275 0.5n 100p 100p 0.4n 1n)
Ven en 0 PWL(0 0 200p 1.275)
Vblank1 blank1 0 0
Vblank0 blank0 0 0
Vdata data 0 PWL(0 0 200p 1.275)
Rload out 0 50
Rloadb outb 0 50
Lca lca tap 4.9n
Lcb lcb tap 4.9n
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 10p 2n
let last = length(time) - 1
let en_i = v(xdut.en_i)[last]
let sq_cmos = v(xdut.sq_cmos)[last]
echo "macro parse: points $&last en_i $&en_i sq_cmos $&sq_cmos"
.endc
.end
