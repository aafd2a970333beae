# Design notes

Each entry is a failure met while bringing the first cut up on transistors, with its cause and the fix that went in. Figures come from hand runs of the block in ngspice at the corner named, unless a bench is named.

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

## Tail headroom at slow_cold (open)

The Schmitt bench reads a lowest tail voltage of 0.18 V at tt, 0.11 V at slow_cold and 0.27 V at fast_hot (sign-off run, row tail_headroom). The budget asks for 0.2 V at slow_cold. The low point is a dip right after each falling edge, when the reference base still sits where the feedback held it, and the replica feed has only about 0.18 V across it at 1.2 V. The tail NMOS keeps about 85 % of its current at 0.11 V for the few ns of the dip. The spike current does not come from the tail, so the dip moves only the Schmitt's own swing. The rest current into vb is 0.05 nA at slow_cold and 0.12 nA at fast_hot. This stays open for the corners work.

## Spike width spreads with the corners (open)

The spike bench gives 63 ps FWHM at fast_hot, 84 ps at tt and 110 ps at slow_cold, against the plan's 60 to 80 ps, and the pulse bench's band edges follow: 3.2 to 7.95 GHz at slow_cold and 4.2 to 10.2 GHz at fast_hot. Both band rows hold, but with 0.1 GHz to spare at slow_cold. A 4.5 kohm spike resistor moved slow_cold's lower edge to 3.5 GHz and lifted its amplitude to 93 mV, but pushed fast_hot's upper edge to 10.8 GHz, so the resistor stays at 5.5 kohm. The slow corner's width comes mostly from the steered source running short of headroom at 1.2 V while vb peaks near 1 V. This stays open for the corners work.

## Wake into a high trigger adds a clock edge

When en rises within about 3 ns after a trigger edge, the Schmitt trigger powers up in its high state and gives sq_cmos a rising edge, which the sequencer counts. With en 2 ns after an edge, code 3 let its first pulse out 57 ns after en, on the third trigger edge instead of the fourth, and code 1 at 18 ns (tt). Both are inside the wake row, and the code-1 pulse at 18 ns was within 0.2 % of the settled amplitude, so the bias is settled by then. The wake bench now runs code 3 with en 6 ns after an edge, the longest wake of the phases tried (74 ns), and code 1 with en 2 ns after an edge, the earliest first pulse of the phases tried.
## Two transients in one wake deck broke the co-simulation

The first wake deck ran its second case after `reset`, and d_cosim came back with no ports on its Icarus instance. The wake bench now runs one transient with both cases in sequence (code 3, then code 1 set during the sleep between them), and the measurement splits the run at 315 ns.

## The logic started unknown when en was low from time zero

Icarus sets its inputs before its processes wait on them, so an en that is low at time zero is never seen as a falling edge and the flops stay unknown. The wrapper holds the logic's en high for 20 ps and then low for 10 ps before it follows the pin, which clears the flops in every deck.

## Timestep too small after arm rose

With the default tolerances, a run could stop with "timestep too small" at the first trigger edge after arm rose. The two bridges and the kit inverter alone showed it. Every bench runs with reltol=1e-4, which cleared it in every trial.

## Current budget moved into the Schmitt block

In the plan the steered current was the Schmitt tail itself, 0.25 mA inside a 0.65 mA block budget. The steered source is now a separate 0.5 mA, so the Schmitt block carries about 0.81 mA (tail 0.25 mA, comparator 0.06 mA, steered source 0.5 mA, the last half of each period dumped to ground). The macro draws 1.69 mW at tt, under the 3.2 mW design limit and the 4 mW row, so the block budget was moved rather than the design squeezed.
