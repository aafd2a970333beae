* pomspike bias mirror with power-down switches
.subckt bias vcc vss iref en enb pbias vref
* reference diode, one unit
XMr iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA unit
XMs iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shunts the 20 uA reference in power-down; 1u holds it near 0 V

* pmos mirror line, 20 uA a unit
XMn1 pbias iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.8p ps=6.2u pd=6.2u  $ two units, so the wide pmos line charges in a few ns
XMp0 pbias pbias vcc vcc sg13_lv_pmos w=12u l=0.25u ng=2 as=2.2p ad=2.2p ps=15.4u pd=15.4u  $ two units of 6u/0.25u: 0.12 V overdrive leaves room under 1.2 V
XMp1 vref pbias vcc vcc sg13_lv_pmos w=72u l=0.25u ng=12 as=12.6p ad=12.6p ps=86u pd=86u  $ twelve units, 240 uA: the base networks' charge after en dips vref by half as much as at 120 uA
XMps pbias en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ pulls pbias up in power-down; small, since only leakage opposes it

* base-bias replica, VBE plus 0.27 V
XRr vref rb vss rppd w=4u l=17.7u          $ 1.15 kohm at 240 uA: base at VBE + 0.27 V, the tail keeps 0.2 V through the feedback dip
XQr1 rb rb vss vss npn13G2 Nx=6           $ 20 uA a unit; the pair's 30 uA a unit sits 10 mV higher, inside Rr's offset
XQr2 rb rb vss vss npn13G2 Nx=6           $ as XQr1; the device draws at most Nx=10
XCr vref vss cap_cmim w=8u l=8u            $ 95 fF against the trigger's kick through the base resistors
.ends bias
