* pomspike supply current by block: the macro's top with each block on its own supply pin
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/sequencer.sp
.include $ROOT/build/cells/sequencer_cells.sp

* the macro's top, split by supply
* Every line is the top's own, with vcc renamed at each block, and
* tests/test_power_items.py checks it against circuits/pomspike.sp.
.subckt pomspike_items vcc_io vcc_bias vcc_schmitt vcc_release vcc_sequencer vss trig en blank1 blank0 data iref out outb lca lcb tap
Xenb enb en_buf vcc_io vss sg13g2_inv_1
Xenbuf en_buf en vcc_io vss sg13g2_buf_1
Xen en_i enb vcc_io vss sg13g2_inv_1
Xdata data_n data en_i vcc_io vss sg13g2_nand2_1
Xbias vcc_bias vss iref en_i enb rel pbias vref vdrv tap bias
Xschmitt vcc_schmitt vss trig en_i enb vref iref vdrv vba vbb sq_cmos reset hold rel clamp_a clamp_b schmitt
Xholdbuf hold_d hold vcc_release vss sg13g2_buf_1
Xrelclk rel_clk trig en_i vcc_release vss sg13g2_and2_1
Xrel rel rel_clk hold_d en_i vcc_release vss sg13g2_dfrbpq_1
Xspike_a vss vba clamp_a reset spike
Xshaper_a vss vba lca out shaper
Xspike_b vss vbb clamp_b reset spike
Xshaper_b vss vbb lcb outb shaper
Xseq vcc_sequencer vss en_i blank1 blank0 data_n sq_cmos clamp_a clamp_b sequencer
Cw_enb enb vss 27.559f
Cw_en_buf en_buf vss 2.281f
Cw_en en vss 25.170f
Cw_en_i en_i vss 42.758f
Cw_data_n data_n vss 20.291f
Cw_data data vss 19.589f
Cw_iref iref vss 8.468f
Cw_rel rel vss 25.318f
Cw_pbias pbias vss 0.615f
Cw_vref vref vss 8.331f
Cw_vdrv vdrv vss 9.045f
Cw_tap tap vss 7.038f
Cw_trig trig vss 25.636f
Cw_vba vba vss 7.665f
Cw_vbb vbb vss 7.638f
Cw_sq_cmos sq_cmos vss 26.368f
Cw_reset reset vss 10.178f
Cw_hold hold vss 26.604f
Cw_clamp_a clamp_a vss 32.303f
Cw_clamp_b clamp_b vss 31.368f
Cw_hold_d hold_d vss 3.177f
Cw_rel_clk rel_clk vss 3.544f
Cw_lca lca vss 2.137f
Cw_out out vss 2.239f
Cw_lcb lcb vss 2.297f
Cw_outb outb vss 2.320f
Cw_blank1 blank1 vss 3.746f
Cw_blank0 blank0 vss 4.414f
.ends pomspike_items

.param enable=1
Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* 0 to vdd clock, 200 ps 10-90 % edges, 50 ohm source
Vtrig trig_source 0 PULSE(0 {vdd} 2n 250p 250p 9.75n 20n)
Rtrig trig_source trig 50

* enable = 1 runs the pulse bench's train at code 0, enable = 0 the sleep bench's power-down
Ven en 0 {enable*vdd}
Vblank1 blank1 0 {(1-enable)*vdd}
Vblank0 blank0 0 {(1-enable)*vdd}

* data at 1 while pulsing, as in the pulse bench's train, and toggling once a
* period in power-down, as in the sleep bench
Vdata data 0 PULSE({enable*vdd} {vdd} 7n 100p 100p 19.9n 40n)

Rload out 0 50
Rloadb outb 0 50
Xcoila lca tap inductor
Xcoilb lcb tap inductor

* a block's supply current flows into the positive end of its source
Vio vcc vcc_io 0
Vbias vcc vcc_bias 0
Vschmitt vcc vcc_schmitt 0
Vrelease vcc vcc_release 0
Vsequencer vcc vcc_sequencer 0
Xdut vcc_io vcc_bias vcc_schmitt vcc_release vcc_sequencer 0 trig en blank1 blank0 data iref out outb lca lcb tap pomspike_items

* The logic runs in d_cosim, which draws no supply current, so its
* synthesised netlist sits beside the macro in power-down, as in the sleep
* bench; its share while pulsing is the logic bench's.
Vlogic logic_vcc 0 {vdd}
Xlogic logic_vcc 0 0 logic_vcc logic_vcc logic_vcc 0 logic_arm_a logic_arm_b sequencer_cells

.control
option reltol=1e-4 method=gear
save i(Vio) i(Vbias) i(Vschmitt) i(Vrelease) i(Vsequencer) i(Vlogic) i(Vcc)
tran 1p 164.3n 0 2p
meas tran io avg i(Vio) from=124.3n to=164.3n
meas tran bias avg i(Vbias) from=124.3n to=164.3n
meas tran schmitt avg i(Vschmitt) from=124.3n to=164.3n
meas tran release avg i(Vrelease) from=124.3n to=164.3n
meas tran sequencer avg i(Vsequencer) from=124.3n to=164.3n
meas tran logic avg i(Vlogic) from=124.3n to=164.3n
meas tran total avg i(Vcc) from=124.3n to=164.3n
let io_ua = io*1e6
let bias_ua = bias*1e6
let schmitt_ua = schmitt*1e6
let release_ua = release*1e6
let sequencer_ua = sequencer*1e6
let logic_ua = -logic*1e6
let total_ua = -total*1e6
echo "io_ua = $&io_ua"
echo "bias_ua = $&bias_ua"
echo "schmitt_ua = $&schmitt_ua"
echo "release_ua = $&release_ua"
echo "sequencer_ua = $&sequencer_ua"
echo "logic_ua = $&logic_ua"
echo "total_ua = $&total_ua"
.endc
.end
