* pomspike bias bench: mirror lines and replica settling after en, loaded as in the macro
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 20u

* en rises at 5 ns with a 100 ps edge, through kit inverters as in the macro top
Ven en_pin 0 PWL(0 0 5n 0 5.1n {vdd})
Xenb enb en_pin vcc 0 sg13g2_inv_1
Xen en enb vcc 0 sg13g2_inv_1

* wake hold from en, circuits/schmitt.sp
XRh en hold 0 rppd w=0.5u l=48u
XCh hold 0 cap_cmim w=11.5u l=29.7u

* The release buffer drives rel directly, which lets go as the hold crosses
* the buffer's threshold: the earliest release, as if a trigger edge came
* just then.
Xholdbuf rel hold vcc 0 sg13g2_buf_1

Xdut vcc 0 iref en enb rel pbias vref vdrv tap bias

* Copies of the loads carry the instance names and sizes of the circuit
* named above each group, and tests/test_bench_copies.py checks them.

* kick capacitor on the drive rail, circuits/schmitt.sp, its switch on as while trig is low
XMpre x 0 vdrv vcc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCk x 0 cap_cmim w=19.71u l=19.71u

* pair tail and comparator tail, circuits/schmitt.sp
XMt tail iref 0 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=2.1p ad=2.1p ps=16u pd=16u
XMct cs iref 0 0 sg13_lv_nmos w=6u l=0.5u ng=2 as=1.2p ad=1.2p ps=8.7u pd=8.7u
Vtail tail 0 0.3
Vcs cs 0 0.5

* The tap is held at vcc, so the feed resistor carries nothing and the tap's
* source reads the bleed alone.
Vtap tap 0 {vdd}

* input dividers on vref, circuits/schmitt.sp
XCin inp 0 cap_cmim w=6.6u l=6.6u
XCsh inp 0 cap_cmim w=11u l=11u
XRb1 inp rbp 0 rppd w=0.5u l=57.7u
XRb2 rbp vref 0 rppd w=0.5u l=57.7u
XRf1 sq rfp 0 rppd w=0.5u l=48u
XRf2 rfp inp 0 rppd w=0.5u l=48u
XRq1 inq rbq 0 rppd w=0.5u l=57.7u
XRq2 rbq vref 0 rppd w=0.5u l=57.7u
XRg1 c1 rfq 0 rppd w=0.5u l=48u
XRg2 rfq inq 0 rppd w=0.5u l=48u
XCq inq 0 cap_cmim w=13u l=13u

* The collectors are bench sources that come up with en, because the loads
* are open in power-down and would otherwise feed the replica.
Vsq sq 0 PWL(0 0 5n 0 6n {vdd})
Vc1 c1 0 PWL(0 0 5n 0 6n {vdd-0.2})

* estimated wire loads of the macro top
Cw_vref vref 0 10f
Cw_iref iref 0 27f
Cw_vdrv vdrv 0 18f
Cw_rel rel 0 13f

.control
option reltol=1e-4 method=gear
save v(en_pin) v(vref) v(vdrv) i(Vtail) i(Vcs) i(Vtap)
tran 5p 80n 0 20p

* en edge at the pin
let t_en = -1
let en_half = 0.5*vecmax(v(en_pin))
meas tran t_en when v(en_pin)=en_half rise=1

* final values over the last 5 ns
let drive_end = 0
let tail_end = 0
let cs_end = 0
let tap_end = 0
let vref_end = 0
meas tran drive_end avg v(vdrv) from=75n to=80n
meas tran tail_end avg i(Vtail) from=75n to=80n
meas tran cs_end avg i(Vcs) from=75n to=80n
meas tran tap_end avg i(Vtap) from=75n to=80n
meas tran vref_end avg v(vref) from=75n to=80n

* last time outside 2 % of the final value
let drive_out = abs(v(vdrv) - drive_end) gt 0.02*abs(drive_end)
let tail_out = abs(i(Vtail) - tail_end) gt 0.02*abs(tail_end)
let cs_out = abs(i(Vcs) - cs_end) gt 0.02*abs(cs_end)
let tap_out = abs(i(Vtap) - tap_end) gt 0.02*abs(tap_end)
let vref_out = abs(v(vref) - vref_end) gt 0.02*abs(vref_end)
let drive_settle_ns = (vecmax(time*drive_out) - t_en)*1e9
let tail_settle_ns = (vecmax(time*tail_out) - t_en)*1e9
let cs_settle_ns = (vecmax(time*cs_out) - t_en)*1e9
let tap_settle_ns = (vecmax(time*tap_out) - t_en)*1e9
let vref_settle_ns = (vecmax(time*vref_out) - t_en)*1e9
let bias_settle_ns = max(max(max(drive_settle_ns, tail_settle_ns), max(cs_settle_ns, tap_settle_ns)), vref_settle_ns)

* A current that never came up would settle at once, so the finals are printed too.
let drive_v = drive_end
let tail_ua = abs(tail_end)*1e6
let cs_ua = abs(cs_end)*1e6
let tap_ua = abs(tap_end)*1e6
let vref_v = vref_end
if t_en > 0
  echo "bias_settle_ns = $&bias_settle_ns"
  echo "drive_settle_ns = $&drive_settle_ns"
  echo "tail_settle_ns = $&tail_settle_ns"
  echo "comparator_settle_ns = $&cs_settle_ns"
  echo "tap_settle_ns = $&tap_settle_ns"
  echo "vref_settle_ns = $&vref_settle_ns"
  echo "drive_v = $&drive_v"
  echo "tail_ua = $&tail_ua"
  echo "comparator_ua = $&cs_ua"
  echo "tap_ua = $&tap_ua"
  echo "vref_v = $&vref_v"
else
  echo "error: en never rose"
end
.endc
.end
