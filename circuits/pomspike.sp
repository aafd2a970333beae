* pomspike macro top
.subckt pomspike vcc vss trig en blank1 blank0 iref out
* interface cells
Xenb enb en_buf vcc vss sg13g2_inv_1
Xenbuf en_buf en vcc vss sg13g2_buf_1
Xen en_i enb vcc vss sg13g2_inv_1

* analog core
Xbias vcc vss iref en_i enb pbias vref bias
Xschmitt vcc vss trig en_i enb vref iref pbias vb sq_cmos reset schmitt
Xspike vss vb clamp reset spike
Xshaper vcc vss vb lc tap out iref shaper
Xcoil lc tap inductor

* sequencer
Xseq vcc vss en_i blank1 blank0 sq_cmos clamp sequencer

* estimated wire loads
Cw_trig trig vss 10f
Cw_vb vb vss 3f
Cw_lc lc vss 8f
Cw_out out vss 15f
Cw_tap tap vss 20f
Cw_vref vref vss 5f
Cw_iref iref vss 15f
Cw_sq sq_cmos vss 3f
Cw_clamp clamp vss 2f
Cw_reset reset vss 3f
.ends pomspike
