* pomspike Schmitt trigger, CMOS restoring stage and kick drive
.subckt schmitt vcc vss trig en enb vref nbias vdrv vba vbb sq_cmos hb hold rel clamp_a clamp_b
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
* A side's Ma opens with h and that side's arm and closes again as the delayed
* copy of h crosses, about 0.8 ns later. A blanked edge moves no charge into
* either vb, which the clamps alone could not hold under a VBE against the
* kick, and Ck refills while trig is still high, so x stands still beside
* both vb nodes while trig is low. A clear of one arm can only shut its own
* side, never open the other.
XMiea arm_a clamp_a vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ kit inv_1 sizes; moves only at falling edges
XMnea arm_a clamp_a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ kit inv_1 sizes
XMieb arm_b clamp_b vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ as XMiea
XMneb arm_b clamp_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ as XMnea
XRw h hd vss rppd w=0.5u l=21u             $ 11 kohm
XCw hd vss cap_cmim w=8u l=8u              $ 95 fF: 1.1 ns with Rw, the window closes about 0.8 ns after the edge, well past the spike; a smaller cmim breaks TopMetal1 width
XMwr hd hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties the delay as trig falls, so the window logic settles with the edge and not inside the low phase
XMwp hw hd vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u  $ kit inv_1 sizes
XMwn hw hd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u  $ kit inv_1 sizes

* side A window gate
XMsp1a hsa h vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ closes Ma as the window ends
XMsp2a hsa arm_a vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMsp1a
XMsp3a hsa hw vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMsp1a
XMsn1a hsa h sna vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ stack of three as strong as Min2, so Ma opens within the vb rise budget
XMsn2a sna arm_a swa vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as XMsn1a
XMsn3a swa hw vss vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as XMsn1a

* side B window gate, a copy of side A's
XMsp1b hsb h vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMsp1a
XMsp2b hsb arm_b vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMsp1a
XMsp3b hsb hw vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMsp1a
XMsn1b hsb h snb vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as XMsn1a
XMsn2b snb arm_b swb vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as XMsn1a
XMsn3b swb hw vss vss sg13_lv_nmos w=9u l=0.13u ng=3 as=1.4p ad=1.4p ps=10.8u pd=10.8u  $ as XMsn1a

* refill gate, low only while both window gates are high
XMrpa hr hsa vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ opens Mpre as soon as Ma closes
XMrpb hr hsb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMrpa
XMrna hr hsa rn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a stack of two as strong as the inverter's 1u it replaces
XMrnb rn hsb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMrna

* kick drive
* Ck charges to the drive rail, 1.4 VBE from the bias, whenever both Ma are
* shut, and one side's Ma dumps it into that side's vb at the rising edge.
* The spike's charge is Ck times the rail less vb's level, both set by a VBE,
* so it holds over supply and draws from vcc only the charge it moves.
XMpre x hr vdrv vcc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ refills Ck within 5 ns of the window's end, long before the next edge
XMaa vba hsa x vcc sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ drives the four T3 and four Q_out units, so vb rises within its budget at slow_cold; wider adds its drain to vb
XMab vbb hsb x vcc sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as XMaa, side B
XCk x vss cap_cmim w=19.71u l=19.71u      $ 600 fF: Q_out's four units take a larger share of the kick than one did; the drawn units' wiring on vb and lc takes some back
.ends schmitt
