* pomspike bias mirror with power-down switches
.subckt bias vcc vss iref en enb rel pbias vref vdrv tap
* reference diode, one unit
XMr iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA unit
XMs iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shunts the 20 uA reference in power-down; 1u holds it near 0 V

* pmos mirror line, 20 uA a unit
XMn1 pbias iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.8p ps=6.2u pd=6.2u  $ two units, so the wide pmos line charges in a few ns
XMp0 pbias pbias vcc vcc sg13_lv_pmos w=12u l=0.25u ng=2 as=2.2p ad=2.2p ps=15.4u pd=15.4u  $ two units of 6u/0.25u: 0.12 V overdrive leaves room under 1.2 V
XMp1 vref pbias vcc vcc sg13_lv_pmos w=72u l=0.25u ng=12 as=12.6p ad=12.6p ps=86u pd=86u  $ twelve units, 240 uA: the base networks' charge after en dips vref by half as much as at 120 uA
XMps pbias en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ pulls pbias up in power-down, which also opens the drive rail's feed; small, since only leakage opposes it

* base-bias replica, VBE plus 0.27 V
XRr vref rb vss rppd w=4u l=17.7u          $ 1.15 kohm at 240 uA: base at VBE + 0.27 V, the tail keeps 0.2 V through the feedback dip
XQr1 rb rb vss vss npn13G2 Nx=6           $ 20 uA a unit; the pair's 30 uA a unit sits 10 mV higher, inside Rr's offset
XQr2 rb rb vss vss npn13G2 Nx=6           $ as XQr1; the device draws at most Nx=10
XCr vref vss cap_cmim w=8u l=8u            $ 95 fF against the trigger's kick through the base resistors

* drive rail, a VBE multiplier at 1.4 VBE
XMd vdrv pbias vcc vcc sg13_lv_pmos w=18u l=0.25u ng=3 as=3.1p ad=3.1p ps=23.1u pd=23.1u  $ three units, 60 uA: refills the kick capacitor over most of the low half of the trigger, so x climbs slowly beside vb
XMdw dw pbias vcc vcc sg13_lv_pmos w=60u l=0.25u ng=10 as=10.2p ad=10.2p ps=76.8u pd=76.8u  $ ten more units until the wake release, so the kick capacitor is charged before the feed runs short of headroom at slow_cold
XMdr vdrv rel dw vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.7u pd=12.7u  $ opens at the release, a whole period before the first pulse can leave
XQd vdrv db vss vss npn13G2 Nx=1          $ about 40 uA with the divider's 10 uA and the kick's average
XRd1 vdrv db vss rppd w=0.5u l=61.6u       $ 32 kohm over Rd2's 80 kohm: 1.4 VBE, 1.09 V at tt, 1.12 V at slow_cold, 80 mV under vcc for the feed
XRd2 db vss vss rppd w=0.5u l=154u         $ 80 kohm, 10 uA at a VBE

* coil tap feed, shared by both sides of the output
* One side fires at each edge, so the tap carries one spike a period and the
* second side adds no standing current.
XRt vcc tap vss rppd w=2u l=26u             $ 3.6 kohm: with the bleed and Q_out's average the tap sits 0.48 V under vcc, so Q_out peaks under 1.35 V at ff, 0 C and 1.35 V, where the pulse is largest
XCt tap vss cap_cmim w=52u l=52u           $ 4 pF holds the tap through the spike; 14.4 ns with Rt, so the tap sits about 50 mV high at the earliest first pulse, 31 ns after en
XMb tap iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.7u pd=12.7u  $ five units of the mirror, 0.1 mA, off in power-down
.ends bias
