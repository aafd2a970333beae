* pomspike Schmitt trigger, CMOS restoring stage and kick drive
.subckt schmitt vcc vss trig en enb vref nbias vdrv vb sq_cmos hb hold rel clamp
* input coupling
XCin trig inp cap_cmim w=6.6u l=6.6u       $ 66 fF: a quarter of a trigger edge reaches the base, 50 fF at the pin
XCsh inp vss cap_cmim w=11u l=11u          $ 180 fF, with the pair and wiring about 195 fF to ground
XRb1 inp rbp vss rppd w=0.5u l=57.7u       $ 30 kohm half of Rb
XRb2 rbp vref vss rppd w=0.5u l=57.7u      $ Rb 60 kohm: with Rf, 7 ns on 260 fF, so a 50 MHz sine passes
XRf1 sq rfp vss rppd w=0.5u l=48u          $ 25 kohm half of Rf
XRf2 rfp inp vss rppd w=0.5u l=48u        $ Rf 50 kohm: share 0.55 of the 0.18 V swing, loop gain 1.7 at 70 C

* reference side, mirror image of the input side
XRq1 inq rbq vss rppd w=0.5u l=57.7u       $ as Rb1
XRq2 rbq vref vss rppd w=0.5u l=57.7u      $ as Rb2
XRg1 c1 rfq vss rppd w=0.5u l=48u         $ as Rf1, from the other collector
XRg2 rfq inq vss rppd w=0.5u l=48u        $ as Rf2
XCq inq vss cap_cmim w=13u l=13u           $ 255 fF, Cin plus Csh, so a vref step moves both bases alike

* emitter-coupled pair
XQ1 c1 inp tail vss npn13G2 Nx=2           $ 60 uA a side at balance, VBE within 10 mV of the replica
XQ2 sq inq tail vss npn13G2 Nx=2           $ matched to Q1
XRl1 vload c1 vss rppd w=1u l=5.8u         $ 1.5 kohm: 0.18 V swing keeps the collectors near the bases
XRl2 vload sq vss rppd w=1u l=5.8u         $ as Rl1
XMld vload enb vcc vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.7u pd=12.7u  $ opens the loads in power-down, where the feedback resistors would feed the replica; 3 mV drop
XMt tail nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.1p ad=2.1p ps=16u pd=16u  $ six units, 0.12 mA; saturated down to 0.15 V

* restoring comparator
XMn1 o sq cs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5.4u pd=5.4u  $ gates sit near vcc - 0.1 V; wide enough to switch fully on the pair's 0.18 V
XMn2 o2 c1 cs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5.4u pd=5.4u  $ matched to Mn1
XMp1 o2 o2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ short mirror load for speed
XMp2 o o2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matched to Mp1
XMct cs nbias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.2p ad=1.2p ps=8.7u pd=8.7u  $ three units, 60 uA: output edges near 100 ps
XMpu o rel vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds o high until the wake release lets go; outpulls Mn1's 60 uA

* wake hold
* The base networks take a few time constants to settle after en, and until
* then the pair can show a trigger edge that is not there. The hold node
* ramps up from en; the macro's release flop reads it through a buffer at
* each rising trigger edge and turns Mpu off at the first edge after it has
* crossed, so the output leaves its low state on a trigger edge and only
* once the bias has settled.
XRh en hold vss rppd w=0.5u l=48u          $ 25 kohm
XCh hold vss cap_cmim w=11.5u l=29.7u      $ 520 fF: 13 ns with Rh; the release lets go at the first trigger edge past 10.4 to 10.9 ns after en at tt and 13.4 ns at ss, 70 C, 1.2 V (extracted), past the base networks' settling; tall to clear inp on m2

* CMOS copies of the trigger state
XMip1 h o vcc vcc sg13_lv_pmos w=6u l=0.13u ng=2 as=1.0p ad=1.0p ps=7.4u pd=7.4u  $ sharpens o and lifts h fast, so Ma turns on within the vb rise budget
XMin1 h o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos width for equal edges
XMip2 hb h vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the reset nmos and the last inverter
XMin2 hb h vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.55p ad=0.55p ps=4.4u pd=4.4u  $ pulls hb down fast, which starts the sequencer's clock edge
XMip3 sq_cmos hb vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ kit inv_1 sizes, one logic input to drive
XMin3 sq_cmos hb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ kit inv_1 sizes

* steering window
* Ma opens with h and arm and closes again as the delayed copy of h crosses,
* about 0.8 ns later. A blanked edge moves no charge into vb, which the clamp
* alone could not hold under a VBE against the kick, and Ck refills while
* trig is still high, so x stands still beside vb while trig is low.
XMie arm clamp vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ kit inv_1 sizes; static while pulsing
XMne arm clamp vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ kit inv_1 sizes
XRw h hd vss rppd w=0.5u l=21u             $ 11 kohm
XCw hd vss cap_cmim w=8u l=8u              $ 95 fF: 1.1 ns with Rw, the window closes about 0.8 ns after the edge, well past the spike; a smaller cmim breaks TopMetal1 width
XMwr hd hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties the delay as trig falls, so the window logic settles with the edge and not inside the low phase
XMwp hw hd vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ kit inv_1 sizes
XMwn hw hd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ kit inv_1 sizes
XMsp1 hs h vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ closes Ma as the window ends
XMsp2 hs arm vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as Msp1
XMsp3 hs hw vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as Msp1
XMsn1 hs h sn vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ stack of three as strong as Min2, so Ma opens within the vb rise budget
XMsn2 sn arm sw vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as Msn1
XMsn3 sw hw vss vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as Msn1
XMrp hr hs vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ opens Mpre as soon as Ma closes
XMrn hr hs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos width

* kick drive
* Ck charges to the drive rail, 1.4 VBE from the bias, whenever Ma is shut,
* and Ma dumps it into vb at the rising edge. The spike's charge is Ck times
* the rail less vb's level, both set by a VBE, so it holds over supply and
* draws from vcc only the charge it moves.
XMpre x hr vdrv vcc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ refills Ck within 5 ns of the window's end, long before the next edge
XMa vb hs x vcc sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ about 3 mA at the kick's peak; wider adds its drain to vb
XCk x vss cap_cmim w=24u l=24u            $ 890 fF: about 80 mV at ss, 70 C, 1.2 V extracted, the weakest crossing, and under 1.35 V of VCE at ff, 0 C, 1.35 V
.ends schmitt
