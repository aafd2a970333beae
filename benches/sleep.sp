* pomspike power-down bench: en low with the trigger running
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/pomspike.sp
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp
.include $ROOT/build/cells/sequencer_cells.sp

Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50
Ven en 0 0
Vblank1 blank1 0 {vdd}
Vblank0 blank0 0 {vdd}

* data toggles once a period, which the gate with en must keep out of the macro
Vdata data 0 PULSE(0 {vdd} 7n 100p 100p 19.9n 40n)

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor
Xdut vcc 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike

* The logic runs in d_cosim, which draws no supply current, so its synthesised
* netlist sits beside the macro on a supply of its own, in the same power-down
* state (en low, data_n high behind its gate, clock held low like sq_cmos).
Vlogic logic_vcc 0 {vdd}
Xlogic logic_vcc 0 0 logic_vcc logic_vcc logic_vcc 0 logic_arm_a logic_arm_b sequencer_cells

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save i(Vcc) i(Vlogic)
tran 10p 200n 0 20p
wrdata sleep.txt i(Vcc) i(Vlogic)
.endc
.end
