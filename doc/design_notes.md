# Design notes

Each entry is a failure met while bringing the macro up on transistors and closing its corners, with its cause and the fix that went in. Figures come from hand runs of the block in ngspice at the corner named, unless a bench is named.

## The pair's collector cannot source current into vb

The first schematic hung the spike node on the collector of the input transistor. An npn collector sinks current, so vb was pulled down to the tail and the input transistor saturated with 0.76 V across its base-collector junction (tt). The current into vb now comes from a PMOS source of 25 bias units (0.5 mA), steered by two PMOS switches between vb and ground from CMOS copies of the trigger state. vb carries no current while trig is low because the source is steered to ground then.

## A PMOS mirror in the pair's collector leaves no headroom at slow_cold

A diode-connected PMOS in the input collector would have copied the tail into vb, but it holds that collector at vcc minus a VSG of about 0.65 V. At slow_cold the base sits at VBE plus 0.2 V, about 1.1 V, so the base-collector junction would have been forward biased by up to 0.9 V. Both collectors now have 2 kohm loads (0.5 V swing), and the steering comes from the restoring stage instead.

## The first feedback gave a loop gain under one

With 90 kohm from sq to the input base and 10 kohm to the replica, the loop gain was 0.5, so the pair never latched and sat near balance after each edge (tt, top-level run). The feedback now runs from each collector to the opposite base (40 kohm against 10 kohm, share 0.2), which gives a loop gain of about 1.8 and keeps the load on the replica constant in both states.

## A weak replica shifted with the Schmitt state

The replica's output resistance is about 14 kohm, so the feedback currents moved vref by 90 mV between the two states. The input base, with 190 fF on it, lagged the reference base, and the pair drifted back to balance within a few ns of each falling edge (tt). The reference base now carries a matching 190 fF, so a step of vref moves both bases alike, and the symmetric feedback removed most of the shift.

## vb left floating after each spike gave a small, wide spike

With nothing on vb while trig was low, vb decayed to about 0.56 V, T3's base with it, and the next spike came out at 1 mA and 90 ps (30 mV at the output, tt). A reset NMOS now holds vb at 0 V while trig is low, driven by the same signal that steers the current away. Every spike, the first after wake included, starts from the same state, which is also what the blanking clamp leaves behind.

## Too little spike current at slow_cold

The first sizes (0.25 mA, 200 ohm emitter resistor, 9 kohm spike resistor) gave 38 mV. A sweep at tt, slow_cold and fast_hot settled on 0.5 mA, 75 ohm and 5.5 kohm: 112 mV at tt, 79 mV at slow_cold and 136 mV at fast_hot from the top-level run. The spread is larger than the plan's 80 to 130 mV window because the steered source runs out of headroom near the spike's peak at 1.2 V.

## One mismatch sample under 70 mV at slow_cold

The first whole sign-off run, with a 75 ohm emitter resistor, gave 39 of 40 mismatch samples at slow_cold over 70 mV, the lowest at 69.6 mV and the mean at 77.6 mV (about 4.5 mV of spread). That meets the row only at its edge. The emitter resistor is now 60 ohm, which lifts slow_cold to 87 mV and fast_hot to 151 mV (pulse bench). The peak VCE at fast_hot rises from 1.28 V to 1.31 V, still under the 1.45 V design limit.

## The PMOS mirror starved at 1.2 V

PMOS units of 4u/0.5u had 0.3 V of overdrive, which put the replica feed in triode at slow_cold. The unit is now 6u/0.25u (0.12 V), driven by two NMOS units so that the wider line still charges within a few ns at wake.

## Feedback resistors fed the replica in power-down

The first sleep run drew 18 uA at fast_hot. With the tail off, vcc reached the replica diode through the collector loads, the 40 kohm feedback resistors and the 10 kohm base resistors. A PMOS switch now opens the collector loads in power-down, and the same run reads 0.64 uA (0.57 uA macro, 0.07 uA logic).

## Tail headroom at slow_cold

The Schmitt bench read a lowest tail voltage of 0.18 V at tt and 0.11 V at slow_cold, and the input device's VCE fell to 0.25 V while it conducted. The base sat at VBE + 0.35 V, the collectors swung 0.5 V, and a trigger edge lifted the base another 0.25 V, so the input device saturated and the replica's PMOS feed ran out of room near 1.1 V.

The pair was re-planned around its levels. The collectors now swing 0.18 V (1.5 kohm at 0.12 mA), so the collector common mode sits only 0.09 V under vcc. The cross-coupled feedback takes 0.55 of that swing (50 kohm against 60 kohm to vref), which gives a loop gain near 1.7 at 70 C. The trigger reaches the base through 66 fF against 180 fF, so an edge moves the base about a quarter of its height, and the 7 ns base time constant keeps the clock's excursion well under the full edge. The replica sets vref at VBE + 0.27 V. With the feedback's pull to the collectors, the tail rests near 0.27 V at slow_cold. The Schmitt bench now reads a lowest VCE of 0.47, 0.48 and 0.46 V and a lowest tail of 0.29, 0.22 and 0.37 V at tt, slow_cold and fast_hot (schematic; rows schmitt_vce and tail_headroom).

## The first feedback share was too weak to switch the pair fully

A share of 0.44 of a 0.16 V swing (loop gain 1.4 at 27 C) gave a hysteresis bench reading of 46 to 78 mV, but at fast_hot the pair rested with only 73 mV of its 160 mV swing across the collectors, because the loop gain there was barely over one. The comparator then sees a partial swing. The share went up to 0.55 of 0.18 V, and the pair now rests with at least 0.14 V across its collectors at every corner.

## The hysteresis bench read high with a fast ramp, then at the wrong point

The first hysteresis bench ramped the injected base current over 100 ns and read 123 to 155 mV, because the pair slows down near its fold and the base kept moving for a few time constants past each trip. With 400 ns ramps it read the base voltage at each trip, but the base moves on through the trip while the feedback settles through the 7 ns network, so that reading depended on where it was taken (a review of the changed plan showed -10 to +39 mV at tt for the same run). The bench now takes the injected current at each trip on 800 ns ramps and multiplies it by the base network's resistance, read from the ramp's slope where nothing switches. That is the swing a signal at the base must have. With 30 kohm feedback resistors it read 83 to 97 mV, over the 80 mV budget, so the feedback went up to 50 kohm (share 0.55). The drawn Schmitt reads 43.5 to 71.8 mV (block sign-off run).

## vref settled in 27 ns after the base networks grew

With 60 kohm base resistors, the replica (13.8 kohm at 20 uA) had to charge both base networks after en, and vref took 23 to 31 ns to come within 2 % (bias bench). The replica now runs six units (120 uA) into 2.3 kohm and an Nx=6 diode, so vref is about six times stiffer, and its decoupling went down from 200 to 95 fF. The bias bench reads 10.8, 11.4 and 10.0 ns. On the drawn mirror, with the top's wire loads between the blocks on its outputs (10 fF on vref, 18 fF on pbias, 27 fF on iref), the block row reads 14.1, 15.0 and 12.7 ns, so slow_cold meets it by 0.02 ns only.

## A wider steering switch made the spike wider

To give the steered source more room at slow_cold, Ma was doubled to 16 um with its driver. The spike bench got wider instead, from 82 to 92 ps at tt and from 109 to 119 ps at slow_cold, because Ma's drain adds capacitance to vb, and vb's capacitance sets how fast it overshoots. Ma is back at 8 um. A run with the whole Schmitt on a supply 0.2 V higher showed what headroom alone is worth at slow_cold: 109 to 94 ps.

## Band edges held by the shaper's Q and a shorter spike

The spike still widens from 47 ps (fast_hot) to 93 ps (slow_cold), because vb peaks near 1.1 V and the source is in triode at the peak at 1.2 V. Two changes keep the band inside 3.4 to 10.3 GHz. The shaper's Q went from 2.3 to 2.8 (4.9 nH with its 18.5 ohm loss, 132 fF), which narrows the band around the same 6.25 GHz, so the edges depend less on the spike. The spike resistor went from 5.5 to 4.6 kohm, which shortens the time vb spends clipped at slow_cold and lifts its amplitude from 95 to 108 mV. The pulse bench then read 4.15 to 9.0 GHz at tt, 3.7 to 8.05 GHz at slow_cold and 4.55 to 10.15 GHz at fast_hot (schematic).

## The extracted mismatch run missed the band row's spread

On the extracted core, the 40 samples at slow_cold spread more than on the schematic (amplitude sigma 8.3 mV against 5.3 mV, lower edge sigma 0.125 GHz against 0.088 GHz), and the extracted netlists list each finger of the steered source as a device of its own with its own draw. The lower edge's mean less three sigma read 3.07 GHz, under the 3.1 GHz row, and the amplitude's 70.1 mV, at the row's edge. The spike resistor went from 4.6 to 4.2 kohm, which shortens the spike at every corner. The extracted samples now read 77.1 mV and 3.27 GHz for the mean less three sigma, and fast_hot's upper edge stays at 9.5 GHz (sign-off run).

## A -15 dBm sine still does not fire the trigger

The sine row was tried three times (sine bench, tt). In the first cut the input divider left about 10 mV of the sine at the base, far inside the hysteresis, and the output read 1 uV. The re-planned input brings a quarter of the pin's swing to the base through a 7 ns network, about 25 mV of the sine, but with a 30 kohm feedback the trips sat about 40 mV either side of the base's rest, and the output read 1.2 uV. With the final 50 kohm feedback the trips sit about 30 mV either side (half of the 59 mV hysteresis), still just over the sine, and the output again reads 1.2 uV. A trigger that fires from 25 mV would need a loop gain nearer one, which leaves the pair half switched at fast_hot (previous note), so the row stays listed with its best figure of 1.2 uV.

## Wake into a high trigger adds a clock edge

When en rises shortly after a trigger edge, the Schmitt trigger powers up in its high state and gives sq_cmos a rising edge, which the sequencer counts. In the first cut the window was about 3 ns, so code 3 let its first pulse out on the third trigger edge and code 1 at 18 ns after en (tt), both inside the wake rows.

## The slow base networks let the first pulse out before the bias settled

With the re-planned input, the base networks take about 7 ns to settle, and until then the pair can sit in its high state even when trig is already low. A review of the changed plan found the case: with en at the falling trigger edge, the pair showed a short high state, the sequencer took it as its synchronising edge, and code 1 fired on the very next rising edge, 10 ns after en. Single wakes at tt on the extracted core confirmed it (en 10 ns after a rising edge: first pulse 10.2 ns after en, 5.7 % under the settled amplitude). The comparator's pull-up Mpu now holds its output in the low state for about 5 ns after en through a 25 kohm and 200 fF delay, so a state that the pair shows before its bases settle never reaches sq_cmos. The same single wakes, on the schematic with the hold, give the earliest code-1 pulse 16.2 ns after en (0.31 %) and the latest code-3 pulse 72.2 ns after en. At ss, 70 C and 1.2 V on the extracted core, with en 0.5 ns and 2 to 18 ns after an edge, the earliest code-1 pulse leaves 14.3 ns after en (0.63 %) and the latest code-3 pulse 72.4 ns after en.

## ngspice stopped at the en edge

With the re-planned Schmitt trigger, the wake bench stopped with "timestep too small" at the very first step of the en edge, 6 ns after a trigger edge, at every corner, on the schematic and the extracted core alike. The same deck ran with the first cut's 10 kohm base resistors, with the en edge 75 ps later, and with the trigger stopped. Changing the integration method, gmin, rshunt, itl4, the edge time or the step limit did not help. The wake bench now starts each en edge 75 ps off the trigger's 0.125 ns grid.

## vb rose in 35 ps after extraction

The drawn Schmitt trigger's x, h and hb nets carry 28, 9 and 10 fF, and the Schmitt bench's 20 to 80 % rise at vb went from 28 ps on the schematic to 35 ps extracted at slow_cold, over the 30 ps budget. A dump diode that kept x near vb's level while the current went to ground was tried and changed the schematic's rise by only 0.2 ps, so it was taken out. The two stages that turn Ma on were made stronger instead (Mip1 from 2 to 6 um, Min2 from 1 to 3 um), which gives 17.5, 22.4 and 15.6 ps extracted at tt, slow_cold and fast_hot.

## Peak VCE near the design limit at fast and cold

A review of the changed plan found 1.467 V on Q_out at ff, 0 C and 1.35 V (schematic), because the spike height follows vcc and the tap follows it one for one. The tap's resistor went from 750 to 820 ohm, which puts the tap 0.22 V under vcc and lowers Q_out's VCE by about 19 mV at every corner (0.27 mA through 70 ohm more).

## Two transients in one wake deck broke the co-simulation

The first wake deck ran its second case after `reset`, and d_cosim came back with no ports on its Icarus instance. The wake bench now runs one transient with both cases in sequence (code 3, then code 1 set during the sleep between them), and the measurement splits the run at 315 ns.

## The logic started unknown when en was low from time zero

Icarus sets its inputs before its processes wait on them, so an en that is low at time zero is never seen as a falling edge and the flops stay unknown. The wrapper holds the logic's en high for 20 ps and then low for 10 ps before it follows the pin, which clears the flops in every deck.

## Timestep too small after arm rose

With the default tolerances, a run could stop with "timestep too small" at the first trigger edge after arm rose. The two bridges and the kit inverter alone showed it. Every bench runs with reltol=1e-4, which cleared it in every trial.

## Current budget moved into the Schmitt block

In the plan the steered current was the Schmitt tail itself, 0.25 mA inside a 0.65 mA block budget. The steered source is now a separate 0.5 mA, so the Schmitt block carries about 0.81 mA (tail 0.25 mA, comparator 0.06 mA, steered source 0.5 mA, the last half of each period dumped to ground). The macro draws 1.69 mW at tt, under the 3.2 mW design limit and the 4 mW row, so the block budget was moved rather than the design squeezed.

## vref settled in 15.9 ns at two crossings

At ff, 1.35 V, 70 C and at ss, 1.2 V, 70 C, both with wcs passives, the drawn bias mirror's vref came within 2 % of its final value 15.8 and 15.9 ns after en (crossings table), and at slow_cold it met the 15 ns row by 0.02 ns. vref was last every time: after en the two base networks of the Schmitt trigger charge through their 60 kohm resistors from vref, and that charge dips vref by the current times the replica's 2.5 kohm. The replica now runs twelve units (240 uA) into 1.15 kohm and two Nx=6 diodes, the same 0.27 V over VBE at half the impedance. The extracted bias bench reads at most 13.7 ns over the seven crossings and 13.5 ns at slow_cold, where the steered source now settles last, for 0.15 mW more at tt.

## The model's spike came from a bench without the top's wire loads

The first model fit took the spike's peak and width from the Schmitt-driven spike bench, which had none of the top's estimated wire loads (6 fF on vb among them). Its peak read 2.13 mA at tt against 1.99 mA on the output device in the macro's own pulse bench, and the model's amplitude came out 8.8 % over the macro's at fast_hot. The spike bench now carries the top's wire loads, and the model agrees with the macro within 2.5 % at the three corners.

## The shaper fit found no node capacitance at fast_hot

The first fit held the series capacitor at its drawn 132 fF and fitted the collector node's capacitance and the coil's loss to the output stage's ring. At fast_hot the bcs capacitor is smaller, the ring sits at 6.25 GHz, and no positive node capacitance gave it. The fit now holds the node at 10 fF and fits the series capacitance (120 fF at fast_hot, 146 fF at slow_cold) with the loss.

## The model's trigger delay slowed its steered edge

A first-order bistable with its time constant set by the trigger's 0.42 ns delay (trig crossing to vb, pulse bench at tt) switched its steered current in about as long, which widened the model's spike and cut its amplitude to 33 mV. The bistable now switches in a few 5 ps time constants, and a lag line of four equal poles ahead of it makes up the delay. The model's delay from the trigger's half-supply crossing to the first dip of out is 429 ps against 442 ps for the macro at tt.

## The stock flow's power grid needs a wider core

The sequencer on a 30 um core stopped the flow with PDN-0185, because the kit's TopMetal1 stripes need a core at least about 54 um wide. The die is 95 um with a 59.5 x 56.7 um core on the 0.48 um site and 3.78 um row grid, so the floorplan does not snap it (IFP-0028).

## The flow's Liberty is an older revision than the kit's

The flow's platform carries Liberty 0.1.3, and the kit's is 0.1.4, with other pin capacitances and footprint names. The flow's configuration points every corner at the kit's files, so the flow repairs against the same views that its slack script reads.

## A clean route leaves an empty violation report

Detailed routing writes no violations to its report when it ends clean, so an empty report could equally mean a missing one. The flow script reads the count from the router's log and checks it against the report's markers.

## The flow writes into the kit's folder when run from there

Run as root with make -C on the flow's folder, the flow writes its results next to the platform's files. The script runs make -f on the flow's Makefile from build/flow instead.

## Icarus 13 stopped on the testbench's own constructs

vvp crashed when an automatic function returned from inside a begin block that declared its own variable, and iverilog aborted with an internal assertion when a queue was passed as an inout task argument. The declarations now sit at the top of each function, and the lists are module-level queues. A genvar named clocking, a SystemVerilog keyword, gave errors at unrelated lines until it was renamed.

## The reset test missed a synchronous clear at first

A mutant of the sequencer whose count cleared only on a clock edge passed the first reset test, because the clock ran during sleep and cleared the count before the wake. The reset test now also restarts the clock only after en rises, which catches it.

## .noise refused KLU, and vectors did not survive an analysis

ngspice 45 stops with "Noise simulation is not (yet) supported with 'option KLU'", so the jitter bench sets the sparse solver. A vector made with let stays in its analysis's plot and is gone after the next analysis, so the bench carries the noise figure to the transient in a set variable.

## Yosys's write_spice cannot give the logic's netlist

write_spice orders each cell's pins as the Liberty does (sg13g2_inv_1 as A Y) and leaves out VDD and VSS, so ngspice stops with "too few nodes". The kit's Verilog has the SPICE pin order, but read_verilog -lib fails on its specify blocks. A Tcl parser of the kit's SPICE with blackbox stubs gave the same logic_power_mw at the three corners, but it only moved the generator's work into Tcl without its checks, so scripts/cells_to_spice.py stays.

## The model's GPS-band lines sat 5 dB high

With its coil tied straight to the supply, the model met the macro's amplitude within 1 % at tt, but its lines from 0.96 to 1.61 GHz left 0.1 dB to the -75.3 dBm/MHz mask against the macro's 5.0 dB (sign-off run at 2ee6d5b and the same model deck rerun by hand). In the macro the coil hangs from a tap fed through 820 ohm and decoupled by 4 pF, which is about 30 ohm at 1.3 GHz, so the held current's harmonics there see another network. The model now has the tap as drawn, and the fit holds it while it fits the series capacitance and the coil's loss. The same deck then read 5.2 dB in the GPS band and a lower 10-dB edge of 4.05 GHz, as the macro does.

## The wake hold released before the base networks settled

At ss, 1.2 V, 70 C with wcs passives, on the extracted core, code 1 with en 7.125 ns after a rising trigger edge gave a runt first pulse 20.04 % under the settled amplitude (wake phase sweep, in the wake phases table as run at commit 98197b2). The 25 kohm and 200 fF hold released after about 6.5 ns there, while the base networks settle in about 12.8 ns; a false high of the pair then ended just before a real rising edge, sq_cmos stayed low for only 0.22 ns, and the clamp opened in the middle of the spike. The hold capacitor is now 520 fF (11.5 x 29.7 um, tall so that it clears inp on Metal2), about 13 ns with Rh. Single wakes at the same corner on the extracted core with the new hold, code 1 at phases 6.5 to 8 ns (fine steps around 7.125 ns): every first pulse on the second clock edge, at most 0.085 % off, 32.4 to 33.9 ns after en; code 3 at phases 0.5, 4.5, 7.25, 12.5, 16.5 and 19.5 ns: at most 80.9 ns after en and 0.16 % off. These were run with signoff sim on the wake phase configuration at commit 98197b2, with the hold change of commit 33d371d applied but not yet committed. The full sweep (`make wake-phases`), rerun with the new hold at commits 6007402 and 8ebb813, met both rows in every case (wake phases table): the latest first pulse was 81.8 ns after en and the largest pulse error 0.19 %, both at ss, 70 C, 1.2 V, and every first pulse left on clock edge max(c, 1) + 1. A trigger edge less than about 1.5 ns after en is not passed on there, so the latest first pulse now comes with en just before an edge, where the old hold gave it with en 8 ns after one.

## The wake hold can let go just before the trigger falls

The wake bench at commit 49d14ff wakes twice with code 3 and en 0.5 ns after a rising trigger edge, the second time after a 72 ns sleep. In that second wake the first pulse left on the third trigger edge after en, 59.9 ns after en, at slow_cold on the extracted core, and 59.7 ns at tt and slow_cold on the schematic, where the fourth edge (about 80 ns) was due. We reran the decks with the hold node, the comparator output o and sq_cmos written out. At slow_cold the comparator overcame the hold's pull-up about 8.5 ns after en, while the trigger was still high, and sq_cmos went high for 1.1 ns until the trigger fell. At tt on the schematic o only dipped to 0.68 V as the trigger fell, and sq_cmos gave a 0.12 ns pulse. The sequencer took either as its synchronising edge. In the first wake, from a cold start, o had not moved by the falling edge. Why the comparator pulls sooner after the sleep was not traced further.

The pulses stayed within 0.16 % of the settled amplitude, so the wake rows are met. The cause is that the hold lets go slowly and asynchronously to the trigger, so some enable phase always puts the release just before a falling edge and the high it passes on can be as short as the time left. The fix in view is a release that takes effect only at a rising trigger edge. We tried it on the wake bench's deck at tt on the schematic, outside the project's circuits: the hold node brought out of the Schmitt trigger through a kit sg13g2_buf_1 into the D input of a kit sg13g2_dfrbpq_1 clocked by trig and cleared by en, whose output drives the hold's pull-up in place of the RC node. Both code-3 wakes then fired on the fourth clock edge, 79.7 ns after en, the first high of sq_cmos after the release lasted 9.9 ns, and the largest pulse error was 0.12 %. The earliest first pulse at code 1 moves from about 22 ns to 42 ns after en, because the first edge counted is now the first rising edge after the release. The buffer let go about 9.8 ns after en at tt, short of the base networks' 12.8 ns at ss, 70 C, so we expected the hold to have to grow with it, and estimated the latest first pulse at code 3 near 94 ns, inside the 100 ns row but past the plan's 90 ns. The wake phase sweep did not show this, because each of its runs wakes once from a cold start. The release as built is the next note.

## The wake release at a trigger edge

The release is now in the macro: the hold node leaves the Schmitt trigger as a port, a kit sg13g2_buf_1 squares it into the D input of a kit sg13g2_dfrbpq_1 that en clears, and the flop's output drives the comparator's pull-up. The flop samples at each rising trigger edge, so sq_cmos first rises at a trigger edge and its first high is a whole half period.

A longer hold was not needed. With Rh at 35 kohm the buffer crossed its threshold 14.0 ns after en at tt, 17.3 ns at slow_cold and 11.2 ns at fast_hot (the wake phase deck on the schematic, code 1, phase 0.5 ns, rerun by hand with the hold, the buffer's output and the flop's output written out), which would have put the latest code-3 pulse near 98 ns at the slow corners. We kept 25 kohm and first ran single wakes at ss, 70 C, 1.2 V on the extracted core, code 1, phases 3 to 9 ns (signoff sim on the wake phase configuration, with the release in the circuits but before the clock gate below). Up to phase 6.25 ns the release took the first edge after en, from 6.5 ns on it passed it over. Every high and low of sq_cmos after en lasted 9.70 to 10.10 ns, and every pulse was within 0.124 % of the settled amplitude. The release waits for a whole trigger edge after the hold, so the pair's first transition the sequencer sees is a real edge, even where that edge comes only 13.4 ns after en at ss, 70 C.

The flop's clock ran through power-down with the trigger, and the sleep bench at fast_hot read 1.78 uA (0.68 uA before, limit 2 uA); the flop's clock inverters toggling at 50 MHz drew the difference. A kit sg13g2_and2_1 now gates the flop's clock with en, and the same bench read 0.70 uA. A clock edge that the gate passes as en rises samples a hold that has not yet moved, so it does nothing.

The sweep at commit b3a276d (`make wake-phases`, table Wake phases) met the wake rows in every run with the trigger running: at ss, 70 C, 1.2 V the release took an edge 13.43 ns after en and passed over one 13.36 ns after en, at tt the same fell between 10.4 and 10.9 ns, every first pulse left on clock edge max(c, 1) + 1, the shortest high or low of sq_cmos was 9.70 ns, and the largest pulse error 0.15 %. The latest first pulse is now 80 ns plus the release time: 93.82 ns at ss, 70 C, 1.2 V, code 3, phase 6.5625 ns, and 90.82 ns at tt. The earliest code-1 pulse left 31.3 ns after en at tt and 33.9 ns at ss, 70 C (it was about 22 ns with the hold that let go between edges). Two runs with the trigger stopped miss the 100 ns row: held high until 30 ns after en, the first rising edge comes 40 ns after en, and code 3 fires on the fourth edge from there, 100.38 ns after en at ss, 70 C and 100.32 ns at tt. The old hold gave 80.4 ns in those runs only because it let go while the trigger was high and the sequencer counted that as an edge, the fault of the note above. The specification's wake row is for a running 50 MHz trigger; the two runs stay in the table as misses. The release's gate and flop take trig at the pin as their clock, so they need a trigger that reaches CMOS levels; the -15 dBm sine of the stretch row, which does not fire the trigger either, would not clock them.

The wake bench now raises en 7.575 ns after an edge for code 3, so that the release passes over the next edge at the slow corners, and 5.575 ns after one for code 1, so that it takes that edge at every corner; each wake runs two periods past its latest first pulse. The first retimed deck split its run at 430 ns for the post, which left a whole trigger period after en fell in the code-3 part; the post took that flat period as the settled amplitude and printed a pulse error of 2.6e5 to 1.5e6 % (single-corner runs before commit fd875b6). The split is now at 395 ns, after the second wake's last whole period. In the sign-off run at e82fcbc it read 72.82, 92.89 and 72.79 ns at tt, slow_cold and fast_hot, every pulse within 0.17 % of the settled amplitude, and no high or low of sq_cmos under 9.70 ns through both code-3 wakes and the code-1 wake (project row wake_clock, at least 5 ns).

The plan's 90 ns for the latest code-3 pulse is missed. Any release that waits for the base networks to settle and then for a rising edge puts the latest first pulse at 80 ns plus that wait, and the base networks, with their 7 ns time constant, settle in about 12.8 ns at ss, 70 C. Of the three holds tried, the 200 fF hold that let go between edges (latest 72.4 ns) passed a runt first pulse, the 520 fF hold that let go between edges (latest 81.8 ns in the sweep) passed a 0.12 to 1.1 ns clock pulse after a sleep, and the release at a trigger edge gives 93.82 ns at ss, 70 C and 92.89 ns at slow_cold (the runs above, and the wake bench of the sign-off run at e82fcbc). The specification's 100 ns row is met, and the plan budget is on the pending list.


## The steered source's own drain made the spike follow vcc

The signed-off macro spent 1.81 mW at tt, and its amplitude rose from 116 to 150 mV between 1.2 and 1.35 V (pulse deck at tt on the schematic, 84 ns, run by hand). We first moved only the steered source, its switches and the PMOS diode that biases it onto a fixed 1.275 V rail while the rest of the macro saw vcc step: the amplitude then read 133.4, 134.7 and 136.4 mV at 1.2, 1.275 and 1.35 V, so the whole supply dependence sat in the drive. The waveforms showed why. Between Mb opening and Ma closing, the source's own drain x (the drain of a 150 um PMOS) charged to within 40 to 100 mV of vcc, and Ma then dumped that charge into vb before the source's current mattered. Most of the spike was this kick, which is the drain's capacitance times vcc less vb's level, and the amplitude fell on a line through zero near 0.83 V of rail, the diode's settled level. A smaller emitter resistor (30 or 20 ohm in place of 60) raised the amplitude but left the same spread of -14 to +12 %, because the drive, not the output device, set it.

## The kick drive

Since the kick carried the spike, we kept it and took the current source away. A cap_cmim Ck on x is charged while trig is low through Mpre from a drive rail vdrv, and Ma dumps it into vb at the rising edge. With an ideal rail at 1.15 V, Ck at 100, 200 and 400 fF gave 19, 73 and 113 mV at tt, and 7, 45 and 82 mV at slow_cold (same hand runs). A fixed rail left slow_cold short, where the VBE is highest, so the rail is now a VBE multiplier in the bias mirror at 1.4 VBE (1.09 V at tt, 1.12 V at slow_cold, 1.02 V at fast_hot), and both the rail and vb's level move with the VBE. With Ck at 600 fF and a 30 ohm emitter resistor the train read 115, 100 and 101 mV at tt, slow_cold and fast_hot, and 111.5 to 118.4 mV at tt from 1.2 to 1.35 V.

The source's dump current, the held Q_out current and the source itself are gone, so the drive draws from vcc only the charge that it moves. A rail fed by two mirror units (40 uA) could not refill Ck within the low half of the trigger, and the amplitude fell to 65 mV at tt. Four units (80 uA) refill it in about 5 ns. With the tap bleed cut from 0.27 to 0.1 mA, the pulse deck read 0.90 mW at tt, about 18 pJ a pulse. A decoupling capacitor on the rail made no difference once Ck itself is refilled from it, so the rail has none.

Ma must not open on a blanked edge any more. The old clamp sank a steady 0.5 mA, but Ck's charge arrives as a 3 mA kick that a 2 um clamp cannot hold under a VBE. The steering gate is now a NAND of h and arm, where arm is the sequencer's clamp inverted inside the Schmitt trigger, so a blanked edge moves no charge at all.

## The drive rail settled late after en

The bias bench read the rail within 2 % of its final value 17.4 ns after en at slow_cold, over the 15 ns budget, because the four feed units must charge Ck from 0 V and run out of headroom in the last 80 mV under vcc. Six more units now feed the rail from en until the wake release, through a PMOS switch that rel opens, and the divider of the multiplier runs at 10 uA instead of 20 uA. The rail's level drops by about 30 mV when the release opens the switch, a whole trigger period before the first pulse can leave, and settles in about 1 ns. The bias bench reads 14.1 ns at slow_cold on the schematic with the release 9 ns after en (the earliest at a trigger edge), and the extra units cost nothing after the wake.

## Peak VCE at fast and cold

With the kick drive, the macro's pulse bench at ff, 0 C, 1.35 V with bcs passives read 168 mV and a peak VCE of 1.433 V on Q_out (schematic, crossings configuration and the same hand runs), over the 1.40 V budget. The amplitude spread over process is larger than over supply, because the fast process both steepens the kick and narrows the spike. The tap's resistor went from 2.2 to 3.2 kohm, which puts the tap about 0.43 V under vcc and gives 1.324 V there, with 106 mV and a peak VCE of 1.04 V at slow_cold. The tap now settles with a 12.8 ns time constant and sits about 40 mV high at the earliest first pulse, which the wake bench's peak VCE row covers.

## x coupled into vb while Ck refilled

The first extracted Schmitt bench read 0.25 to 0.30 uA into vb while trig was low, over the 0.1 uA row, against 0.0004 uA on the schematic. It was no leakage. After the falling edge the feed recharged Ck at about 0.1 V/ns, and the extraction put 2.1 fF between x and vb, most of it where the strap of Ma's vb strip ran up between its two x strips to a track far above. With Ma on one finger and vb on the lowest track the coupling fell to 0.9 fF, and the bench read 0.108 uA at tt. Two ways of slowing x down were tried on that extracted netlist at tt: a 1 pF decoupling capacitor on vdrv at the switch, which hands Ck most of its charge at once as trig falls, read 0.051 uA, and three feed units in place of four read 0.082 uA. The capacitor could not stay, because the rail then settled 22 ns after en at slow_cold (bias bench), and three units left fast_hot at 0.098 uA.

Ma now opens only for a window of about 0.8 ns after the rising edge (h delayed through 11 kohm and 95 fF into a kit-sized inverter, a third input of the steering NAND), and Mpre refills Ck as soon as Ma closes, while trig is still high. x then stands still through the whole low phase. The first cut of the window had its delay charged and emptied through the same resistor, so its output flipped about 1.6 ns after the falling edge, inside the low phase, and the extracted bench read 0.80 uA at tt from that edge coupling through the NAND into Ma's gate. An NMOS from hb now empties the delay as trig falls. The extracted Schmitt bench reads 0.0009, 0.0037 and 0.0007 uA at tt, slow_cold and fast_hot, with a vb rise of 19.1, 22.9 and 17.4 ps (signoff sim of the Schmitt bench on the extracted block). The window also closes the drive after the spike, so vb decays through T3 alone and the held Q_out current is gone. With three feed units and Ck at 750 fF the pulse deck read 116.4, 104.5 and 100.0 mV at tt, slow_cold and fast_hot and 0.88 mW at tt (hand runs on the schematic).

## The drive rail's temperature slope at the crossings

The first crossings run with the kick drive read 65.8 mV at ss, 1.2 V, 70 C with wcs passives (make crossings, extracted core), under the specification's 70 mV, while ss at 0 C read 118 mV and ff at 0 C and 1.35 V 160 mV. The rail at 1.4 VBE falls by about 2.8 mV/K, faster than vb's settled level, and the spike is also wider when hot, so the hot corners lose drive on both counts. Two rails with a gentler slope were tried on the schematic: a diode with a series resistor (VBE plus a fixed drop) and a multiplier at 1.2 VBE with a series resistor. Both lifted ss, 70 C to 84 to 93 mV, but they put the rail close enough to 1.2 V that the feed ran out of headroom at slow_cold, where the amplitude then moved by -16 % from 1.275 to 1.2 V. The rail stays at 1.4 VBE, and the drive's gain went up instead: the emitter resistor from 30 to 20 ohm and Ck from 750 to 890 fF. The largest pulse, at ff, 0 C and 1.35 V, then needed more tap drop to keep Q_out's VCE under 1.40 V, so the tap resistor went from 3.2 to 3.6 kohm.

## The pulse bench's first edge came too early for some samples

The pulse bench was first shortened to 77 ns by moving its first trigger edge to 16 ns after en, so that the release would take it and the first pulse leave at 36 ns. Every corner passed, but 7 of the 40 mismatch samples at slow_cold had no pulse in the first of the two periods read (the sign-off run at b5b0e31): the release at slow_cold comes late enough that mismatch in the hold, its buffer and the flop put it past 16 ns. The bench keeps the trigger's original phase, whose edge 22 ns after en the release takes in every sample, so the first pulse leaves at 42 ns and the run stops at 84 ns.

## Bench steps and lengths

The clean-clone sign-off took 31 minutes before this work, most of it the pulse bench at 184 ns and a 2 ps maximum step, 43 times. Each bench's maximum step and length were chosen against a 2 ps run of the same deck at tt, slow_cold and fast_hot, with the amplitude within 0.5 %, the 10-dB edges within 0.05 GHz and the mask margins within 0.2 dB; for the wake bench the wake time within 0.05 ns, the pulse error within 0.2 points and the peak VCE within 5 mV. `make step-check` (scripts/step_check.py) runs the pulse, wake and sine comparisons and writes the table Time steps of the testbenches (doc/bench_steps.md), which names the commit and netlists of its runs.

The 10-dB edges move in 50 MHz steps, one line of the spectrum, so a coarser step that shifts an edge by one line is at the tolerance and by two lines is outside it. Length cost less than step: the pulse bench reads two settled periods after its first pulse, at 42 ns, and stops at 84 ns. The sine bench stops at 84 ns as well; its output stays under a microvolt because the sine never fires the trigger, so its comparison has no figure to hold. The supply bench was compared by hand on the extracted core (step_check.py holds no tolerance for its figures): at 4 ps the three amplitudes at each corner were within 0.24 % (tt), 0.06 % (slow_cold) and 0.32 % (fast_hot) of a 2 ps run and the spread within 0.13 points, at a third of the run time (runs at c6b9a78 in build/steps_supply). With these steps and lengths, `.ci/run` on a clean clone of 8df5b29 with an empty HOME took 14 min 47 s on 8 cores, every configuration ending SIGNOFF PASS; the pomspike configuration's rows took 638 s of it.

The wake phase sweep was rerun with the kick drive and the deck at a 40 ps step (make wake-phases at ed4fe9c, table Wake phases): every one of the 114 wakes with the trigger running met both rows, the latest first pulse left 93.95 ns after en at ss, 70 C, 1.2 V (90.92 ns at tt), the largest pulse error was 0.78 % and the shortest high or low of sq_cmos 9.57 ns. The two stopped-trigger runs held high until 30 ns after en read 100.51 and 100.42 ns, as before, and stay in the table as listed misses.

## The balanced port

Biphase modulation needs a pulse of either polarity, and a current pulled from one shaper always starts its ring the same way, so the macro has two halves, side A into out and side B into outb. Each half is a spike mirror and an output stage, the same cells in the same orientation, and each side has its own kick switch (Maa, Mab), window gate, arm and clamp. One kick capacitor and one drive rail serve both sides, since only one side fires at an edge. The tap feed, its 4 pF and the 0.1 mA bleed moved from the output stage into the bias mirror, so the two output stages are one cell and the second side adds no standing current. The first cut, with the single-ended sizes doubled up, read 134.8, 121.2 and 114.4 mV at out and a balance of 0.19, 0.08 and 0.08 % at tt, slow_cold and fast_hot, with 0.885 mW at tt against 0.891 before (hand runs on the schematic). The idle side's output carries about 10 mV peak to peak at each pulse, which reaches it through the shared tap.

## The two sides did not match under mismatch

The first cut's balance was far outside its budget in the mismatch samples: over the first 22 of the 40 samples at slow_cold the balance had a mean of 9.9 % and a sigma of 7.2 %, so mean plus three sigma was 31.5 %, and the random-data gain's mean less three sigma was 9.7 dB (signoff sim of the pulse bench on the extracted core, at d12cfb1 with the first cut uncommitted). The kit's npn13G2 mismatch model draws the device area with a 10 % sigma for every instance, whatever its Nx, so a single Q_out carries the full 10 %. On the schematic at tt a 10 % larger Q_out on side B raised that side's pulse by 4.5 %, and a 10 % larger T3 lowered it by 1.6 %, so Q_out's own draw set most of the difference.

Q_out and T3 are now four unit devices each, whose draws average to 5 %. Four Q_out units take a larger share of the kick and load vb more, so the kick capacitor went from 890 to 450 fF, the spike diode's base resistor from 4.2 to 3.4 kohm to keep the lower band edge near 3.6 GHz at slow_cold, and the series capacitor from 132 to 108 fF to bring the ring back up against the units' collector capacitance (the output stage's ring row read 5.36 GHz at slow_cold before). With four units, one unit drawn at 1.4 times its area (10 % more of that kind on side B) moved side B's pulse by -1.6 % for Q_out and -4.4 % for T3 (schematic, tt). Over 24 samples on the schematic the balance then read a mean of 2.1 % and a sigma of 1.7 % (mean plus three sigma 7.3 %), the random-data gain's mean less three sigma 11.0 dB, and the amplitude's sigma 4.8 mV against 8.7 mV before. On the extracted core the same design read 16.6 % over the 40 samples (signoff run at ed67f29), with the amplitude down to 98.4 mV at slow_cold (next note).

Two more attempts were made on the extracted core, each over the 40 samples at slow_cold (signoff sim of the pulse bench). With the kick capacitor at 600 fF and 12 um switches, for the amplitude, the balance read a mean of 4.4 % and a sigma of 4.2 %, mean plus three sigma 17.0 %, and the gain's mean less three sigma 11.1 dB (at d17ec53's parent with the change uncommitted). With the emitter resistor drawn 2 um wide and the spike diode's base resistor 1 um wide, which cut their own mismatch to about a fifth and a half, it read 18.6 % over 39 samples, and the amplitude fell by 10 mV, so that change was taken back. Sample by sample the imbalance hardly moved between the two runs (17.2 and 16.8 % in the worst sample), so the resistors do not set it. What is left is most likely the spike diode's four units, whose 5 % draw moved the pulse by 4.4 % per 10 % on the schematic, and more at slow_cold where Q_out nears saturation. More diode units would also need the kick and the base resistor retuned. The balance spread stays on the pending list with these three attempts.

## Layout of the two sides

The bias mirror's new tap level ran under the replica capacitor's bottom-plate via stack, whose Metal3 pad the layout script's own spacing check does not see, and the kit's LVS read tap and vss as one net. Both capacitors now sit 1 um higher. The Schmitt trigger's row grew by the second side's window gate and switch, which put some NMOS devices more than 20 um from a substrate tie (LU.b) and left a notch between the two 8 um switches' wells (NW.b). A tie now sits between the two window gates, and the right-hand well covers the switches' full height. Unit npn13G2 devices 1.5 um apart broke the pSD spacing, so they sit 2 um apart, and a series capacitor of 8.5 or 8.6 um on a side broke the TopMetal1 width where its strap meets the plate, so it is 8.4 um.

## The drawn units' wiring and the model's collector node

The first extracted run with four-unit devices read 108.7, 98.4 and 92.3 mV at tt, slow_cold and fast_hot, against 130, 118 and 102 mV on the schematic, and vb rose in 34.7 ps at slow_cold, over its 30 ps budget (signoff run at ed67f29). The drawn units add about 8 fF of wiring on vb and 9 fF on lc, and lc's capacitance takes current from the load. The kick capacitor went from 450 to 600 fF and the two kick switches from 8 to 12 um, which read 141.3, 126.4 and 123.4 mV and a vb rise of 24.4, 29.4 and 22.4 ps (signoff sim of the pulse and Schmitt benches on the extracted core).

The model then missed the macro by 6.5, 21.2 and 1.6 % with the collector node held at 27 fF. At slow_cold Q_out's VCE falls to 0.25 V at the spike's peak, so it nears saturation, and its collector current reaches the load less fully than a current source in a linear shaper. The spike bench had read Q_out's emitter current, which hides that drop. It now reads the collector current through a probe in a copy of the output stage, and it writes its own output, which at slow_cold reads 126.3 mV against the macro's 126.4 mV. The model bench fits the collector node's capacitance so that the model's spike through the fitted shaper gives the spike bench's output, with the ring refitted for each trial (measure/model_fit.py). The fitted node reads 33, 51 and 23 fF and the model agrees within 1.0, 0.6 and 2.6 % (signoff sim of the model bench on the extracted core).

## Two planted faults' layout builds deleted each other's file

A clean-clone CI run at c213edb failed in the faults check: the fault side_b_switch_half's build, `make layout`, stopped in the kit's PCell library with a missing /tmp/bondpad_code_pre.py. The library writes that file under a fixed name in the temporary folder and deletes it once loaded, and signoff builds the two layout faults side by side, so one run deleted the other's copy. The run before it had passed by timing alone. `make layout` now gives each run its own temporary folder.

## The spike bench's operating point failed off the corners

The model's supply and temperature sweeps stopped at tt with 1.3 V, 1.35 V and 50 C: the spike bench's operating point sent an npn13G2's self-heating temperature to NaN, and gmin and source stepping both failed, although the three sign-off corners converged. Node hints near the rest levels of tap, vdrv, vref, both spike nodes, both collectors and both outputs let source stepping finish (hints on the bias nodes alone were not enough at 50 C), and the corners' spike figures came out unchanged to the last printed digit.

## The whole macro's pulse bench crawled on floating fill poly

The first runs of benches/macro_pulse.sp on the extracted macro had not finished 1 ns after several minutes. The extraction holds about 840 floating nets, nearly all of them the poly of the sequencer's fill cells, tied down only through 1e15 ohm, and ngspice's steps stalled on them. The deck sets rshunt=1e12, a 1 Tohm shunt from every node, which runs 1 ns in seconds; on a netlist without floating nets the amplitude at tt came out the same to the printed digit with and without it.

## The kit's LVS of the whole macro failed on port names

In its flat mode the kit's KLayout LVS merged the kit cells' and the blocks' pin labels into the top's port names (such as VDD,vcc) and its port check failed, although the netlists matched. scripts/layout_lvs.sh runs the macro in the deck's deep mode, where it passes, and the blocks as before.

## Side B's planted fault ran three pulse runs at the end of the sign-off

The planted fault side_b_switch_half was caught by the pulse bench's balance row, so signoff ran three pulse runs for it after every other check of the pomspike configuration, and with the layout build before them these set the end of CI (366 s of faults at b3b4b72). The spike bench now fires side B as well and prints the two sides' peak Q_out currents, and a row spike_balance holds their difference to the balance row's 5 %. Side B at the spike bench's third edge would have made the bench 45 ns long, since the first rising edge from the operating point left the Schmitt trigger where it was and gave no spike (2.3 nA of Q_out current at slow_cold, against 2.71 mA at the second edge). The trigger now starts high and falls first, so its first rising edge, 11 ns in, fires side A and the second fires side B, and the bench runs 35 ns. Side A's figures at that first edge differ little from those at the old second edge (tt: peak 2.4796 against 2.4822 mA, width 94.72 against 94.76 ps), and the two sides differ by 0.17, 0.15 and 0.12 % at tt, slow_cold and fast_hot, while the fault reads 19.7 % at tt (signoff sim of the spike bench on the extracted blocks, before the commit that added the row).

## A larger step for the two pulse benches

To cut CI's time, both pulse benches were compared once more with 2 ps runs, now on the extracted blocks and the loads from the assembled macro. The pulse bench at 3 ps stays inside every tolerance at every corner, including the GPS-band margin that was 0.26 dB off at fast_hot on the schematics; at 4 ps the GPS-band margin moves by 0.27 dB at tt and 0.44 dB at fast_hot and the balance by 0.12 points at fast_hot, and a 4 ps run took 0.67 to 0.92 times as long as a 3 ps one over two comparisons on a shared machine, not 0.75, since ngspice needs more iterations for each larger step (table Time steps of the pulse bench, runs at 9a8a63d). The whole macro's pulse bench at 4 ps stopped with 'Timestep too small' at the first pulse, 42 ns in, at tt and slow_cold (step_check.py at commit 361f3dc with the spike bench's change uncommitted), and its comparison at 3 ps, rerun through make macro-step-check on the configuration itself at 9a8a63d, stays inside every tolerance at every corner (table Time steps of the macro's pulse bench; its runs went six at a time, not three as that table's heading says, which step_check.py now takes from its job count). Both benches stay at 3 ps.

## CI's time

CI must stay under 20 minutes on 8 cores, and the landing of the whole-macro step at 361f3dc took 1595 s on CI's own machine. Three attempts have been made. The first (b3b4b72) put the configurations other than pomspike at a lower priority, 1432 to 1335 s on the machine of the earlier local runs. The second and third are in 07e2b13: side B's planted fault caught by the spike bench's new spike_balance row instead of three pulse runs (note above), `make signoff` starting pomspike's configuration as soon as its blocks are drawn, beside the tests, the macro's LVS and its LEF (scripts/signoff_all.sh), and the macro's configuration, whose three runs are the longest single runs, at pomspike's priority rather than starting last. This session's machine runs a pulse bench in 223 s alone against about 95 s on the earlier one, so its times are not comparable with CI's: there the sign-off started 74 s into CI against 181 s for 361f3dc, the faults check took 348 s (366 s at b3b4b72 on the faster machine), and the whole clean-clone run at 07e2b13 took 2930 s, with pomspike's spec check 2513 s of it. A larger step for the pulse benches did not hold their tolerances (note above). What is left: pomspike's 43 pulse runs are over half of the machine's work; signoff starts the supply bench, whose three runs take about 310 s, only after the 40 mismatch samples, so the spec check ends some 300 s after them; and the planted faults drive_boost_on_enb and bias_enable_swapped each rerun a bench of about 270 s (a pulse run at tt, the sleep bench at fast_hot). A short bench of the enabled macro between pulses, whose supply current and drive rail would catch both faults, and a supply bench with shorter plateaus are the next steps. CI's time stays on the pending list.

## The spike mirror's own bench lost its post

The clean-clone CI run at b384931 failed in the spike mirror's configuration: its bench shares the post `measure spike` with the macro's spike bench, which had been made to require side B's file, spike_b.txt, and the spike mirror's bench has only one side. Side B is now read only with `--side-b`, which the macro's spike bench passes, and a missing spike_b.txt under that flag still fails the post (tests/test_measure_cli.py); the run at 07e2b13 passed.
