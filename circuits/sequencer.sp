* Wake sequencer and polarity: RTL in Icarus through d_cosim, each clamp driven by a kit inverter

.subckt sequencer vcc vss en blank1 blank0 data_n sq_cmos clamp_a clamp_b

* input bridges at half supply
aread [%vd(sq_cmos vss) %vd(en vss) %vd(blank1 vss) %vd(blank0 vss) %vd(data_n vss) %vd(start vss)]
+ [clk_d en_d blank1_d blank0_d data_n_d start_d] half_supply
.model half_supply adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Start-up clear. Icarus sets its inputs before its processes wait on them,
* so an en that is low from time zero is never seen as an edge and the flops
* stay unknown. The logic's en is held high for about 20 ps and low for about
* 10 ps before it follows the pin, which clears the flops whatever en does at
* the start.
vstart start vss pwl(0 {vdd} 10p {vdd} 11p 0)
astart_late start_d start_late_d start_delay
.model start_delay d_buffer rise_delay=10p fall_delay=10p
aen_gate [en_d ~start_late_d] en_gated_d gate_and
.model gate_and d_and rise_delay=1p fall_delay=1p
aen_logic [en_gated_d start_d] en_logic_d gate_or
.model gate_or d_or rise_delay=1p fall_delay=1p

* RTL, bits in the module's port order (clk, en, blank[1:0], data_n, arm_a, arm_b)
* The output delay stands in for a flop's clock-to-Q and its side's gate. The
* kit's Liberty gives near 0.2 ns for sg13g2_dfrbp_1 at typ, and a few tens of
* ps for the gate. The RTL itself has no delays.
alogic [clk_d en_logic_d blank1_d blank0_d data_n_d] [arm_a_d arm_b_d] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer"]
+ delay=200p

* output bridges
* Edges of 50 ps instead of the 1 ns default, near a kit gate's at light load.
adrive_a [arm_a_d] [%vd(arm_a vss)] arm_drive
adrive_b [arm_b_d] [%vd(arm_b vss)] arm_drive
.model arm_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* a clamp high blanks its side, so each clamp is its arm inverted
xclamp_a clamp_a arm_a vcc vss sg13g2_inv_1
xclamp_b clamp_b arm_b vcc vss sg13g2_inv_1

.ends sequencer
