* pomspike macro top
.subckt pomspike vcc vss trig en blank1 blank0 data iref out outb lca lcb tap
* interface cells
Xenb enb en_buf vcc vss sg13g2_inv_1
Xenbuf en_buf en vcc vss sg13g2_buf_1
Xen en_i enb vcc vss sg13g2_inv_1
Xdata data_n data en_i vcc vss sg13g2_nand2_1             $ data stops at this gate in power-down, whatever the pin does

* analog core
Xbias vcc vss iref en_i enb rel pbias vref vdrv tap bias
Xschmitt vcc vss trig en_i enb vref iref vdrv vba vbb sq_cmos reset hold rel clamp_a clamp_b schmitt

* wake release
* The comparator's hold lets go only at a rising trigger edge. A release
* between edges can meet a falling edge and hand the sequencer a clock pulse
* far shorter than a period, which it counts as its synchronising edge.
Xholdbuf hold_d hold vcc vss sg13g2_buf_1                 $ squares the hold's slow ramp for the flop's D
Xrelclk rel_clk trig en_i vcc vss sg13g2_and2_1           $ stops the flop's clock in power-down, where it drew 1.1 uA at fast_hot
Xrel rel rel_clk hold_d en_i vcc vss sg13g2_dfrbpq_1      $ cleared while en is low, so the hold's pull-up is on in power-down

* balanced output, side A into out and side B into outb
* The two sides are the same cells. Their coils sit outside the macro, on
* lca, lcb and the shared tap.
Xspike_a vss vba clamp_a reset spike
Xshaper_a vss vba lca out shaper
Xspike_b vss vbb clamp_b reset spike
Xshaper_b vss vbb lcb outb shaper

* sequencer
Xseq vcc vss en_i blank1 blank0 data_n sq_cmos clamp_a clamp_b sequencer

* estimated wire loads between blocks
* From the drawn pins in a row of bias, Schmitt trigger and the two output
* halves, one each side of the Schmitt trigger's steering switches, 2 um
* apart, at 0.1 fF a um of Metal3. The pins of the coils, trig, data and the
* outputs are the macro's own and keep their first estimates.
Cw_trig trig vss 10f
Cw_data data vss 10f
Cw_vba vba vss 6f      $ 55 um: Schmitt's switch to the spike mirror, across it, 8 um into the output stage
Cw_vbb vbb vss 6f      $ as vba, the mirror image
Cw_lca lca vss 8f
Cw_lcb lcb vss 8f
Cw_out out vss 15f
Cw_outb outb vss 15f
Cw_tap tap vss 30f     $ from the bias block's tap feed to both coil pins
Cw_vref vref vss 10f   $ 100 um from the replica to the Schmitt's bases
Cw_vdrv vdrv vss 18f   $ 180 um from the drive rail to the kick capacitor's switch
Cw_iref iref vss 27f   $ 270 um from the nmos diode to the Schmitt's tails and the tap bleed
Cw_en en_i vss 14f     $ 140 um to the power-down switches of the bias and the Schmitt, and the data gate
Cw_enb enb vss 12f     $ as en
Cw_sq sq_cmos vss 3f
Cw_data_n data_n vss 3f
Cw_clamp_a clamp_a vss 5f  $ 46 um to the Schmitt's side A arm, beside reset
Cw_clamp_b clamp_b vss 5f  $ as clamp_a
Cw_reset reset vss 8f  $ from the Schmitt's hb to both spike mirrors' resets
Cw_hold hold vss 3f    $ 30 um to the release cells beside the Schmitt trigger
Cw_rel rel vss 13f     $ beside the Schmitt trigger, and 100 um on to the drive rail's wake feed
.ends pomspike
