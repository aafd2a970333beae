* pomspike logic power bench: the synthesised sequencer on the kit's cells, clocked at 50 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/cells/sequencer_cells.sp

* The macro runs this logic in d_cosim, which draws no supply current, so its
* share of the power is taken here: clocked like sq_cmos (50 ps edges), enabled,
* code 0, each arm loaded like the kit inverter it drives.
* data_n toggles once a period, halfway through the high phase, so the armed
* side changes at every falling edge, the most the logic can switch.
Vlogic logic_vcc 0 {vdd}
Vclock clock 0 PULSE(0 {vdd} 2.3n 50p 50p 9.95n 20n)
Ven en 0 PWL(0 0 5n 0 5.1n {vdd})
Vdata data_n 0 PULSE(0 {vdd} 7.3n 50p 50p 19.95n 40n)
Xlogic logic_vcc 0 en 0 0 data_n clock arm_a arm_b sequencer_cells
Carm_a arm_a 0 3f
Carm_b arm_b 0 3f

.control
option reltol=1e-4 method=gear
save i(Vlogic) v(logic_vcc) v(arm_a) v(arm_b)
tran 1p 102.3n 0 5p
let supply_power = -v(logic_vcc)*i(Vlogic)
meas tran power avg supply_power from=22.3n to=102.3n
let logic_power_mw = power*1e3
echo "logic_power_mw = $&logic_power_mw"
.endc
.end
