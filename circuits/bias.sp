* pomspike bias mirror with power-down switches
.subckt bias vcc vss iref en enb pbias vref
* reference diode, one unit
XMr iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA unit
XMs iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shunts the 20 uA reference in power-down; 1u holds it near 0 V

* pmos mirror line, 20 uA a unit
XMn1 pbias iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.8p ps=6.2u pd=6.2u  $ two units, so the wide pmos line charges in a few ns
XMp0 pbias pbias vcc vcc sg13_lv_pmos w=12u l=0.25u ng=2 as=2.2p ad=2.2p ps=15.4u pd=15.4u  $ two units of 6u/0.25u: 0.12 V overdrive leaves room under 1.2 V
XMp1 vref pbias vcc vcc sg13_lv_pmos w=6u l=0.25u ng=1 as=2.0p ad=2.0p ps=12.7u pd=12.7u  $ one unit feeds the replica
XMps pbias en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ pulls pbias up in power-down; small, since only leakage opposes it

* base-bias replica, VBE plus 0.35 V
XRr vref rb vss rppd w=0.5u l=33.6u        $ 17.5 kohm at 20 uA: 0.2 V tail through the feedback dip, plus the 50 mV density offset
XQr rb rb vss vss npn13G2 Nx=1            $ smallest device, the density gap to the pair is in Rr
XCr vref vss cap_cmim w=11.5u l=11.5u      $ 200 fF against the pair's kicks; 3.5 ns with 17.5 kohm
.ends bias
