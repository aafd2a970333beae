* pomspike macro top
.subckt pomspike vcc vss trig en blank1 blank0 iref out
* interface cells
Xenb enb en_buf vcc vss sg13g2_inv_1
Xenbuf en_buf en vcc vss sg13g2_buf_1
Xen en_i enb vcc vss sg13g2_inv_1

* analog core
Xbias vcc vss iref en_i enb rel pbias vref vdrv bias
Xschmitt vcc vss trig en_i enb vref iref vdrv vb sq_cmos reset hold rel clamp schmitt

* wake release
* The comparator's hold lets go only at a rising trigger edge. A release
* between edges can meet a falling edge and hand the sequencer a clock pulse
* far shorter than a period, which it counts as its synchronising edge.
Xholdbuf hold_d hold vcc vss sg13g2_buf_1                 $ squares the hold's slow ramp for the flop's D
Xrelclk rel_clk trig en_i vcc vss sg13g2_and2_1           $ stops the flop's clock in power-down, where it drew 1.1 uA at fast_hot
Xrel rel rel_clk hold_d en_i vcc vss sg13g2_dfrbpq_1      $ cleared while en is low, so the hold's pull-up is on in power-down
Xspike vss vb clamp reset spike
Xshaper vcc vss vb lc tap out iref shaper
Xcoil lc tap inductor

* sequencer
Xseq vcc vss en_i blank1 blank0 sq_cmos clamp sequencer

* estimated wire loads between blocks
* From the drawn pins in a row of bias, Schmitt trigger, spike mirror and
* output stage, 2 um apart, at 0.1 fF a um of Metal3. The pins of the coil,
* trig and out are the macro's own and keep their first estimates.
Cw_trig trig vss 10f
Cw_vb vb vss 6f        $ 55 um: Schmitt's vb 23 um from its edge, across the spike mirror, 8 um into the output stage
Cw_lc lc vss 8f
Cw_out out vss 15f
Cw_tap tap vss 20f
Cw_vref vref vss 10f   $ 100 um from the replica to the Schmitt's bases
Cw_vdrv vdrv vss 18f   $ 180 um from the drive rail to the kick capacitor's switch
Cw_iref iref vss 27f   $ 270 um from the nmos diode to the Schmitt's tails and the tap bleed
Cw_en en_i vss 12f     $ 120 um to the power-down switches of the bias and the Schmitt
Cw_enb enb vss 12f     $ as en
Cw_sq sq_cmos vss 3f
Cw_clamp clamp vss 5f  $ 46 um to the Schmitt's steering enable, beside reset
Cw_reset reset vss 5f  $ 46 um from the Schmitt's hb to the spike mirror's reset
Cw_hold hold vss 3f    $ 30 um to the release cells beside the Schmitt trigger
Cw_rel rel vss 13f     $ beside the Schmitt trigger, and 100 um on to the drive rail's wake feed
.ends pomspike
