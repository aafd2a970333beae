* pomspike Schmitt trigger, CMOS restoring stage and steered spike current
.subckt schmitt vcc vss trig en enb vref nbias pbias vb sq_cmos hb
* input coupling and divider
XCin trig inp cap_cmim w=5.2u l=5.2u       $ 40 fF pin load
XCsh inp vss cap_cmim w=10u l=10u          $ 150 fF: a 1.275 V edge gives about 0.25 V at the base
XRb inp vref vss rppd w=0.5u l=19.2u       $ 10 kohm to the replica level
XRf sq inp vss rppd w=0.5u l=77u           $ 40 kohm: feedback share 0.2, loop gain about 1.8

* reference side, mirror image of the input side
XRb2 inq vref vss rppd w=0.5u l=19.2u      $ as Rb
XRf2 c1 inq vss rppd w=0.5u l=77u          $ as Rf, from the other collector
XCq inq vss cap_cmim w=11.5u l=11.5u       $ 190 fF like the input side, so a vref step moves both bases alike

* emitter-coupled pair
XQ1 c1 inp tail vss npn13G2 Nx=2           $ Nx=2 keeps the input capacitance low at 0.25 mA
XQ2 sq inq tail vss npn13G2 Nx=2           $ matched to Q1
XRl1 vload c1 vss rppd w=1u l=7.7u         $ 2 kohm: 0.5 V swing at 0.25 mA
XRl2 vload sq vss rppd w=1u l=7.7u         $ as Rl1
XMld vload enb vcc vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.7u pd=12.7u  $ opens the loads in power-down, where the feedback resistors would feed the replica; 10 mV drop
XMt tail nbias vss vss sg13_lv_nmos w=25u l=0.5u ng=6 as=4.3p ad=4.3p ps=32u pd=32u  $ 12.5 units, 0.25 mA; saturated down to 0.15 V

* restoring comparator
XMn1 o sq cs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gates sit near vcc - 0.25 V, so an nmos pair has room
XMn2 o2 c1 cs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matched to Mn1
XMp1 o2 o2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ short mirror load for speed
XMp2 o o2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matched to Mp1
XMct cs nbias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.2p ad=1.2p ps=8.7u pd=8.7u  $ three units, 60 uA: output edges near 100 ps
XMpu o en vcc vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds o high in power-down; minimum size, it only fights leakage

* CMOS copies of the trigger state
XMip1 h o vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sharpens o; pmos twice the nmos
XMin1 h o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos width for equal edges
XMip2 hb h vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives Ma, the reset nmos and the last inverter
XMin2 hb h vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos width for equal edges
XMip3 sq_cmos hb vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ kit inv_1 sizes, one logic input to drive
XMin3 sq_cmos hb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ kit inv_1 sizes

* steered spike current
XMs x pbias vcc vcc sg13_lv_pmos w=150u l=0.25u ng=30 as=26p ad=26p ps=180u pd=180u  $ 25 units, 0.5 mA: sets the spike's height
XMa vb hb x vcc sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.4p ps=10u pd=10u  $ into vb while trig is high; about 0.1 V drop at 0.5 mA
XMb vss h x vcc sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.4p ps=10u pd=10u  $ as Ma, to ground while trig is low, so the source keeps its current
.ends schmitt
