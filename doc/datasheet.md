# pomspike datasheet

pomspike is an impulse-radio UWB pulse generator, a hard macro in IHP SG13G2 for the transmitter of a duty-cycled medical implant. Each rising edge of a 50 MHz trigger clock gives one burst of a few cycles near 6 GHz into a balanced port of two 50 ohm loads, out and outb, with its polarity set by the data pin, about 110 mV peak to peak at typical conditions, with its 10-dB band between about 4 and 8.4 GHz, for about 18 pJ a pulse. The macro draws under half a microampere from vcc in sleep, and after enable it blanks a pin-set number of trigger edges so that no pulse leaves before its bias has settled.

## How it works

A trigger edge reaches the base of a bipolar Schmitt trigger through a 66 fF coupling capacitor, so a quarter of the edge appears at the base. The npn13G2 pair swings its collectors by 0.18 V, and cross-coupled 50 kohm resistors from the collectors to the opposite bases give it about 60 mV of hysteresis. A CMOS restoring stage turns the pair's state into full-swing copies.

The spike is driven by charge, not by a standing current. A 450 fF kick capacitor Ck is charged to a drive rail vdrv while both of its switches are shut. The macro has two identical output halves, side A into out and side B into outb, and each side's spike node (vba, vbb) has its own switch (Maa, Mab). A NAND of the trigger's state, that side's arm from the sequencer and a delayed copy of the state opens the switch for about 0.8 ns at each rising edge, which dumps Ck into that side's spike node. The spike node is the collector of a diode-connected npn13G2 (four unit devices) with a 3.4 kohm resistor in its base. The diode's base has not charged when the kick arrives, so vb overshoots until the base catches up through the resistor, and the output device Q_out (four unit devices), whose base is the spike node, conducts a current spike of a few milliamperes and under 100 ps at half height (figures in the model table below). When the switch shuts again, Ck refills from the rail while trig is still high, and the spike node decays through the diode. While trig is low, both spike nodes are held at 0 V, so every spike starts from the same state.

The drive rail is a VBE multiplier at 1.4 VBE, about 1.09 V at tt, fed by three units of the bias mirror. The spike's charge is Ck times the rail less vb's level, and both follow a VBE, so the amplitude follows the bipolars rather than the supply: it moves by a few percent from 1.2 to 1.35 V. The spike rings a series RLC shaper: a 4.9 nH coil from Q_out's collector (lca or lcb) to a tap about 0.48 V under vcc, and a 108 fF capacitor into that side's 50 ohm load, which together ring near 6 GHz with a Q near 4. The two coils are outside the macro, uncoupled, and share the tap, whose feed, 4 pF decoupling and bleed sit in the bias mirror.

A bias mirror from the 20 uA reference at iref feeds the Schmitt tail, the drive rail, the tap's 0.1 mA bleed and a replica that holds the Schmitt pair's bases 0.27 V over a VBE. Power-down switches in the mirror turn every current but the reference off when en is low, and the reference is sunk to vss. The sequencer, a small SystemVerilog block clocked by the Schmitt trigger's CMOS output, holds arm low, which keeps Ma shut and a clamp on vb closed, for the first max(c, 1) rising trigger edges after en, where c is the code on blank[1:0]; the edge after them fires. At each falling trigger edge the sequencer also registers the polarity pol from data, which enters through a kit NAND with en, and gives arm_a = arm and pol and arm_b = arm and not pol, so the next rising edge fires side A for data at 1 and side B for data at 0. A low en clears both arms, so a clear can only switch a side off. After en the restoring stage is held low until the wake release lets it go: a kit flop, clocked by the trigger through a gate that en opens and cleared by en, reads a 13 ns RC hold through a kit buffer and lets go at the first rising trigger edge after the hold has passed the buffer's threshold, which is an edge 10.4 to 10.9 ns or more after en at tt and 13.4 ns at ss, 70 C, 1.2 V (extracted core, wake phase sweep at commit b3a276d). Ten more mirror units feed the drive rail until that release, so that Ck is charged within the bias settling budget, and add nothing afterwards. A state that the Schmitt pair shows before its base networks settle never reaches the sequencer, and the first high it sees is a whole half period.

For example, with blank = 3 at ss, 70 C, 1.2 V and en raised 6.6 ns after a trigger edge, the next edge, 13.4 ns after en, is the release's; the sequencer counts it as its first, the edges 20, 40 and 60 ns after it fire none, and the first pulse leaves about 73.9 ns after en. With en raised 7 ns after an edge, the release passes over the next edge and takes the one after, and the first pulse leaves 93.4 ns after en. The latest first pulse is thus 80 ns plus the release time, 94.0 ns at ss, 70 C, 1.2 V and 90.9 ns at tt (table [Wake phases](wake_phases.md), runs at ed4fe9c). A stopped trigger adds its wait: held high until 30 ns after en, its first rising edge comes 40 ns after en, and code 3 fires 100.4 ns after en.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.2 to 1.35 V | analog core and logic |
| vss | ground | 0 V | |
| trig | input | 0 to vcc square, 50 MHz | from a 50 ohm source with 200 ps edges; AC coupled into the Schmitt trigger, and also clocks the wake release's kit gate and flop, so it must reach CMOS levels; about 50 fF at the pin |
| en | input | CMOS | low is power-down; asynchronous to trig |
| blank[1:0] | input | CMOS, static | code c: the first pulse leaves on trigger edge max(c, 1) + 1, counted from the edge where the wake release lets go; hold it while en is high, since the sequencer reads it on every falling edge of its clock |
| iref | input | 20 uA into the pin while en is high | from the system's own reference supply; switch it off while en is low, since the pin sinks it to vss in power-down |
| data | input | CMOS | polarity of the next pulse: 1 fires side A (out), 0 side B (outb); set up before the falling trigger edge ahead of the pulse (Sequencer, below); may toggle in power-down |
| out | output | AC coupled | side A, into an external 50 ohm load to vss, DC level 0 V |
| outb | output | AC coupled | side B, as out |
| lca, lcb, tap | coils | - | the two coils from lca and lcb to the common tap, outside the macro; the connection from the coils' common node to the tap pin is in series with the shaper's loop, and every figure here assumes that it adds no resistance |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vcc | 1.2 to 1.35 V |
| Temperature | 0 to 70 C |
| Trigger | 50 MHz, 0 to vcc, 200 ps edges (10 to 90 %) from 50 ohm |
| Reference | 20 uA into iref while en is high, switched off while en is low, since iref sinks it to vss in power-down |
| Load | 50 ohm from out and from outb to vss (100 ohm across), rejecting the common mode by at least 20 dB from 3.1 to 10.6 GHz |
| Coils | two uncoupled coils of 4.9 nH with Q 10 at 6 GHz, lca and lcb to tap, outside the macro; the connection from their common node to the tap pin is in series with the shaper's loop, and every figure here assumes that it adds no resistance |

Every bench keeps the reference running through power-down from a supply of its own, so the wake rows are judged with a reference already settled at en; a reference switched on with en is not yet run, which is on the pending list. The sign-off corners are tt (tt process, 1.275 V, 27 C), slow_cold (ss, 1.2 V, 0 C, wcs resistors, capacitors and bipolars) and fast_hot (ff, 1.35 V, 70 C, bcs passives).

## Results

Every row of the specification and the macro's own rows, at the three corners, from two runs. The extracted columns come from `signoff run signoff/pomspike.toml`, where the four drawn blocks are extracted with their wiring capacitance and the interface cells and the logic are the kit's own netlists. The schematic columns come from `signoff sim signoff/pomspike.toml ... --schematic --samples 0`, so they have no mismatch rows. Both are run by `make datasheet-runs`.

<!-- generated by scripts/datasheet.py: runs -->
The tables below were written by scripts/datasheet.py from runs at commit c213edb.
<!-- end of runs -->

<!-- generated by scripts/datasheet.py: results -->
| Row | Limit | tt | slow_cold | fast_hot | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| | | schematic | | | extracted | | | |
| Peak-to-peak pulse amplitude into 50 ohm at 50 MHz repetition | at least 70 mV | 159.1 | 152.9 | 130.1 | 141.3 | 126.4 | 123.4 | met |
| 10-dB bandwidth of the pulse train | at least 2.5 GHz | 4.15 | 3.90 | 4.40 | 3.75 | 3.60 | 3.95 | met |
| Lower 10-dB edge, inside 3.1 to 10.6 GHz | at least 3.1 GHz | 4.40 | 3.95 | 4.85 | 4.15 | 3.65 | 4.55 | met |
| Upper 10-dB edge, inside 3.1 to 10.6 GHz | at most 10.6 GHz | 8.55 | 7.85 | 9.25 | 7.90 | 7.25 | 8.50 | met |
| Margin of every 50 MHz line against -41.3 dBm/MHz from 3.1 to 10.6 GHz | at least 0 dB | 6.32 | 6.20 | 8.34 | 6.64 | 7.16 | 8.29 | met |
| Margin of every 50 MHz line against -75.3 dBm/MHz from 0.96 to 1.61 GHz | at least 0 dB (stretch) | 4.60 | 1.50 | 9.47 | 3.25 | 0.332 | 8.00 | met (stretch) |
| Highest collector-emitter voltage of any npn13G2 while pulsing | at most 1.5 V | 1.20 | 1.17 | 1.25 | 1.17 | 1.16 | 1.25 | met |
| Pulses missed or added over the settled train, typical corner | at most 0 | 0 | - | - | 0 | - | - | met |
| Pulses missed or added over the settled train | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply power at 50 MHz repetition | at most 4 mW | 0.891 | - | - | 0.905 | - | - | met |
| Supply current in power-down with the trigger running | at most 2 uA | - | - | 0.489 | - | - | 0.493 | met |
| Enable to the first pulse | at most 100 ns | 72.77 | 92.82 | 72.75 | 72.99 | 93.08 | 72.96 | met |
| Largest deviation of any pulse after enable from the settled amplitude | at most 10 % | 0.194 | 0.451 | 0.146 | 0.092 | 0.148 | 0.196 | met |
| Share of 40 mismatch samples that meet the amplitude row | at least 0.975 | - | - | - | - | 1.00 | - | met |
| Pulse amplitude when triggered by a -15 dBm sine at 50 MHz | at least 70 mV (stretch) | 0.00065 | 0.00066 | 0.0006 | 0.00044 | 0.00069 | 0.00061 | missed (stretch) |
| Model amplitude against the transistors at the same corner | at most 10 % | 4.06 | 3.97 | 4.44 | 1.05 | 0.567 | 2.61 | met |
| Failed checks of the self-checking sequencer testbench | at most 0 | 0 | - | - | 0 | - | - | met |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 | - | - | 0 | - | - | met |
| Routing violations of the sequencer after the stock flow | at most 0 | 0 | - | - | 0 | - | - | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 4.94 | - | - | 4.94 | - | - | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.185 | - | - | 0.185 | - | - | met |
| Highest collector-emitter voltage of any npn13G2 through sleep and wake | at most 1.5 V | 1.28 | 1.20 | 1.35 | 1.28 | 1.20 | 1.35 | met |
| Shortest high or low of the sequencer's clock sq_cmos while en is high, through both wakes | at least 5 ns | 9.79 | 9.73 | 9.73 | 9.82 | 9.55 | 9.74 | met |
| Supply power at 50 MHz, 20 pJ a pulse | at most 1 mW | 0.891 | - | - | 0.905 | - | - | met |
| Largest deviation of the amplitude at 1.2 and 1.35 V from its value at 1.275 V, at the corner's process and temperature | at most 10 % | - | - | - | 3.79 | 7.05 | 1.84 | met |
| Highest collector-emitter voltage of any npn13G2 while pulsing | at most 1.4 V | 1.20 | 1.17 | 1.25 | 1.17 | 1.16 | 1.25 | met |
| Highest collector-emitter voltage of any npn13G2 through sleep and wake | at most 1.4 V | 1.28 | 1.20 | 1.35 | 1.28 | 1.20 | 1.35 | met |
| Supply current in power-down with the trigger running | at most 0.5 uA | - | - | 0.489 | - | - | 0.493 | met |
| Smaller peak-to-peak of out - outb over the two polarities | at least 70 mV | 166.2 | 161.4 | 135.1 | 149.1 | 135.3 | 128.7 | met |
| Difference of the two polarities' peak-to-peak at out - outb over their mean | at most 5 % | 0.412 | 0.304 | 0.141 | 0.198 | 0.112 | 0.444 | met |
| Random-data margin against -41.3 dBm/MHz from 3.1 to 10.6 GHz, common-mode lines 20 dB down, over the unmodulated train's margin at the balanced port | at least 12 dB | 15.55 | 15.57 | 15.47 | 15.31 | 15.17 | 15.31 | met |
| Pulses of the wrong polarity, and missing, runt or double pulses at out or outb, over the data pattern | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Pulses or part pulses at out or outb after en falls in a high phase, after each polarity | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply power at 50 MHz with both sides drawn, against the single-ended macro's 0.891 mW | at most 0.935 mW | 0.891 | - | - | 0.905 | - | - | met |
| Peak Q_out current of the spike, which sets the amplitude | at least 1.2 mA | 2.29 | 2.58 | 1.72 | 2.51 | 2.74 | 1.92 | met |
| Q_out current held after the spike, which rings the shaper on the falling edge | at most 0.15 mA | 0.0018 | 0.004 | 0.0014 | 0.011 | 0.016 | 0.0035 | met |
| Current into vb while trig is low | at most 0.1 uA | 2.1e-05 | 1.5e-05 | 0.00014 | 0.0029 | 0.044 | 0.0022 | met |
| 20 to 80 % rise of vb at a trigger edge | at most 30 ps | 18.75 | 22.55 | 17.39 | 24.33 | 29.39 | 22.38 | met |
| Lowest voltage across the Schmitt tail source | at least 0.2 V | 0.291 | 0.221 | 0.365 | 0.290 | 0.221 | 0.366 | met |
| Lowest VCE of a Schmitt pair device while it conducts | at least 0.4 V | 0.486 | 0.487 | 0.469 | 0.480 | 0.492 | 0.474 | met |
| Spike FWHM fitted for the model, inside the widths that keep its band in 3.1 to 10.6 GHz | 45 to 120 ps | 86.04 | 98.46 | 75.06 | 95.68 | 109.5 | 83.89 | met |
| Mean less three sigma of the amplitude over 40 mismatch samples | at least 70 mV | - | - | - | - | 109.3 | - | met |
| Mean less three sigma of the lower 10-dB edge over 40 mismatch samples | at least 3.1 GHz | - | - | - | - | 3.46 | - | met |
| Mean plus three sigma of the balance over 40 mismatch samples | at most 10 % | - | - | - | - | 17.05 | - | pending |
| Mean less three sigma of the random-data gain over 40 mismatch samples | at least 10 dB | - | - | - | - | 11.06 | - | met |
| Sequencer supply power at 50 MHz on the kit's transistor-level cells, the plan's 0.05 mA share | at most 0.064 mW | 0.013 | 0.011 | 0.015 | 0.013 | 0.011 | 0.015 | met |
<!-- end of results -->

Units are those of the limit column. The status met of the amplitude and lower 10-dB edge rows leaves out the resistance of the tap return path, which the extraction does not hold and with which both rows fail (Layout, The macro drawn whole). The power-down rows count the current from vcc alone: the sleep bench keeps the 20 uA reference running from a supply of its own, which iref sinks to vss, and does not count it, since in use the reference is switched off in power-down. Enable to the first pulse reads about 93 ns at slow_cold, where the wake bench raises en so that the wake release passes over the next trigger edge, and about 73 ns at tt and fast_hot, where the release takes that edge; the latest phase at tt gives 90.9 ns (table [Wake phases](wake_phases.md)). The plan's 90 ns for the latest first pulse at code 3 is on the pending list. A sampled row shows its judged value, the mean less (or plus) three sigma, or the yield. A row marked pending is on the project's pending list with its reason. The stretch rows gate nothing: the GPS-band margin is met, and a -15 dBm sine does not fire the trigger, because it leaves about 25 mV at the input base where the trigger needs about 70 mV.

Each drawn block also has its own row, simulated on the extracted block alone (`signoff run signoff/BLOCK.toml`):

<!-- generated by scripts/datasheet.py: blocks -->
| Block | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| schmitt | Hysteresis at the input base: the two trip currents times the base network's resistance | 30 to 80 mV | 59.04 | 71.22 | 43.06 |
| spike | Lower 10-dB edge of the spike through the ideal shaper | at least 3.1 GHz | 3.77 | 3.49 | 3.92 |
| shaper | Ring frequency of out after a spike, within 10 % of the shaper's 6.25 GHz | 5.6 to 6.9 GHz | 6.04 | 5.76 | 6.35 |
| bias | Last time after en at which a mirror output current, vref or the drive rail is outside 2 % of its final value | at most 15 ns | 12.38 | 13.50 | 11.18 |
<!-- end of blocks -->

![Pulse and 50 MHz line spectrum at the three corners, extracted](pulse_extracted.png)

The pulse at tt, slow_cold and fast_hot from the extracted sign-off run, and the power of each 50 MHz line against -41.3 dBm/MHz from 3.1 to 10.6 GHz and -75.3 dBm/MHz from 0.96 to 1.61 GHz (plot by scripts/plot_pulse.py).

![Wake from power-down at tt, extracted](wake_tt.png)

The wake bench at tt from the extracted sign-off run (plot by scripts/plot_wake.py). The first two wakes use code 3 with en 7.575 ns after a trigger edge, where the release passes over the next edge at the slow corners but takes it at tt, and the third, after a sleep, code 1 with en 5.575 ns after an edge, where the release takes the next edge at every corner, which gives the earliest first pulse that the slow corners allow. en falls in a high phase after a pulse of each polarity, 1.1 ns after the edge (the kick's window has just shut) at 163.2 and 543.2 ns and 8 ns after it at 390.1 and 590.1 ns, the last after a short fourth wake whose first pulse is side B's, and the bench counts every pulse or part pulse at out or outb that starts after a fall (row stray_pulses).

## Power

The drive draws from vcc only the charge that it moves: the kick capacitor's refill through the drive rail's three feed units and the spike's own collector current. What stands is the bias mirror's replica (0.24 mA, which settles the Schmitt trigger's bases within the bias budget after en), the Schmitt tail and comparator, the drive rail's feed and the tap's 0.1 mA bleed. The table gives each block's supply current, pulsing at tt and in power-down at fast_hot with the trigger running, from the supply-split copy of the macro's top in benches/power_items.sp (`make power-items`, configuration records/pomspike.toml, extracted core). The logic runs in d_cosim, which draws no current, so its share while pulsing is the logic bench's and its power-down current comes from its synthesised netlist on the kit's cells. The second table is the pulse bench's supply power and energy a pulse at each corner from the sign-off run.

<!-- generated by scripts/datasheet.py: power -->
| Item | Pulsing at tt (uA) | Power-down at fast_hot (uA) |
|---|---|---|
| Bias mirror, replica, drive rail and coil tap feed | 492.4 | 0.255 |
| Schmitt trigger and kick drive | 215.5 | 0.105 |
| Interface cells on en and data | 0.00044 | 0.0091 |
| Wake release cells | 1.64 | 0.02 |
| Clamp inverter | 0.00022 | 0.0036 |
| Sequencer logic on the kit's cells | 10.02 (logic bench) | 0.101 |
| Total | 719.6 | 0.494 |

| Corner | Supply power at 50 MHz (mW) | Energy a pulse (pJ) |
|---|---|---|
| tt | 0.905 | 18.09 |
| slow_cold | 0.766 | 15.32 |
| fast_hot | 1.08 | 21.66 |
<!-- end of power -->

## Amplitude against supply

The spike's charge is the kick capacitor times the drive rail less vb's level, and both follow a VBE, so the amplitude moves little with vcc. The supply bench (benches/supply.sp) steps vcc from 1.275 to 1.2 and then to 1.35 V in one train at each corner's process and temperature, on the extracted core, and reads the last whole period on each plateau. The project's row supply_pushing holds the largest deviation from the 1.275 V value to 10 %. At slow_cold the rail's feed has only about 80 mV left at 1.2 V, which is where the deviation is largest.

<!-- generated by scripts/datasheet.py: supply -->
| Corner (process and temperature) | 1.2 V (mV pp) | 1.275 V (mV pp) | 1.35 V (mV pp) | Largest deviation from 1.275 V (%) |
|---|---|---|---|---|
| tt | 135.9 | 141.2 | 143.5 | 3.79 |
| slow_cold | 126.3 | 135.9 | 139.6 | 7.05 |
| fast_hot | 120.1 | 122.3 | 123.4 | 1.84 |
<!-- end of supply -->

## Balanced port

With data held at 1 side A fires at every edge and out carries the same pulse as a single-ended macro, so every row of the specification is judged at out with outb in 50 ohm. The pulse bench then runs a data pattern 1, 1, 0, 0, 1 from its first pulse, which holds both transitions and a run of each polarity, and reads one settled pulse of each polarity at the balanced port (out - outb). The idle side's output is not quiet: it carries about 10 mV peak to peak at each pulse, which reaches it through the shared tap, and it adds to the differential pulse.

For independent, equiprobable data the spectrum follows from the two settled pulses p1 and p0: lines at each 50 MHz of the mean pulse (p1 + p0) / 2, counted whole, plus the continuous part 2 |Q(f)|^2 times the repetition rate in each 1 MHz (Q the transform of (p1 - p0) / 2). The differential is taken into 100 ohm. With uncoupled coils the common mode (out + outb) / 2 is an unmodulated train of half the pulse, so the load must reject it by at least 20 dB, and its lines (into 25 ohm, the common-mode load of 2 x 50 ohm) are added 20 dB down. With perfect balance the mean pulse's lines vanish and the margin gains 10 log10(50 MHz / 1 MHz) = 17 dB, less what the common mode's lines take back. The pulse bench's figures at each corner:

<!-- generated by scripts/datasheet.py: biphase -->
| Figure | tt | slow_cold | fast_hot | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| | schematic | | | extracted | | |
| out - outb, data 1 (mV pp) | 166.2 | 161.4 | 135.1 | 149.4 | 135.5 | 129.3 |
| out - outb, data 0 (mV pp) | 166.9 | 161.9 | 135.3 | 149.1 | 135.3 | 128.7 |
| Balance (%) | 0.412 | 0.304 | 0.141 | 0.198 | 0.112 | 0.444 |
| Common mode over differential (dB) | -6.76 | -6.95 | -6.63 | -6.98 | -7.23 | -6.80 |
| Unmodulated margin at the balanced port (dB) | 8.75 | 8.60 | 10.80 | 8.98 | 9.47 | 10.67 |
| Random-data margin (dB) | 24.30 | 24.16 | 26.28 | 24.30 | 24.64 | 25.97 |
| Random-data gain (dB) | 15.55 | 15.57 | 15.47 | 15.31 | 15.17 | 15.31 |
| Polarity errors over the pattern | 0 | 0 | 0 | 0 | 0 | 0 |
<!-- end of biphase -->

The project's rows hold the smaller differential amplitude to at least 70 mV, the balance to at most 5 %, the random-data gain to at least 12 dB and the polarity errors (wrong, missing, runt or double pulses at out or outb over the pattern) to 0 at every corner, and the wake bench's stray_pulses, pulses or part pulses at either output after en falls in a high phase after each polarity, to 0. Over the 40 mismatch samples the balance's mean plus three sigma must stay under 10 % and the gain's mean less three sigma over 10 dB (Mismatch, below).

## Mismatch

Forty fixed-seed mismatch samples of the pulse bench at slow_cold, on the extracted core, from the sign-off run above. The kit's mismatch model draws each npn13G2's area with a 10 % sigma whatever its size, so Q_out and the spike diode are four unit devices each, whose draws average (design notes).

<!-- generated by scripts/datasheet.py: mismatch -->
| Figure (slow_cold, extracted) | Limit a sample | Mean | Sigma | Worst | Mean and 3 sigma | Yield |
|---|---|---|---|---|---|---|
| Amplitude (mV pp) | at least 70 | 127.2 | 5.94 | 115.9 | 109.3 | 40 of 40 |
| Lower 10-dB edge (GHz) | at least 3.1 | 3.66 | 0.066 | 3.50 | 3.46 | 40 of 40 |
| Balance of the two polarities (%) | at most 5 | 4.41 | 4.21 | 17.25 | 17.05 | 26 of 40 |
| Random-data gain over the unmodulated train (dB) | at least 12 | 14.43 | 1.12 | 11.23 | 11.06 | 38 of 40 |
<!-- end of mismatch -->

The balance over mismatch misses its project row (17.05 % against 10 % for the mean plus three sigma, 26 of 40 samples under the 5 % that each corner meets), and it is on the pending list. The two sides' spikes differ by the draws of their spike diodes' units, which a side's four units only average down by two. The random-data gain's mean less three sigma stays over its 10 dB, although two samples fall under the 12 dB that each corner meets.

## Model

model/pomspike.va is a Verilog-A model without events, compiled by OpenVAF (`make model`). The trigger is a smooth bistable state with regeneration 2 whose input gain puts its thresholds at v_high and v_low, behind a lag line of four poles that gives the trigger's delay (t_trigger, 0.4 ns). Once the state crosses zero the steered current switches, and three equal poles with a differentiator turn that edge into a spike u^2 exp(-u) / 2 (u = t / tau), whose width at half height is tau_spike. The output device carries i_peak at the spike's top and i_hold after it, and the clamp and en take the steered current away smoothly. The shaper is the coil (l_coil with its loss r_coil) from the collector node to the tap, the node's own capacitance c_node, and c_series into the load, once for each side. The tap is fed from the supply through r_tap and decoupled by c_tap, as drawn, because its 4 pF is about 30 ohm in the GPS band, and both sides hang from it. The polarity is data registered at the trigger state's falling edge by two continuous-time latches, a master that follows data while the state is high and a slave that follows the master once the held current has died away, and it steers the spike current into side A (out) or side B (outb).

The model bench (`scripts/model_bench.py`, the sign-off bench model) fits the model at each corner from the macro's own block benches: the spike's width, peak and held current from the Schmitt-driven spike bench (Q_out's collector current), and the ring's frequency and decay from the output-stage bench. With the coil and the tap held at 4.9 nH, 3.6 kohm and 4 pF, the ring gives c_series and r_coil for any c_node, and c_node is chosen so that the model's spike through that shaper gives the spike bench's own output amplitude. The fitted c_node stands for more than the collector's capacitance: near saturation at slow_cold, Q_out's collector current reaches the load less fully than a current source would, and the fit takes that up as a larger node capacitance. It then runs the fitted model and the macro's pulse bench at the same corner, the latter stopped at 84 ns just after the unmodulated train, and compares their amplitudes, and prints both band edges and GPS-band margins beside them. The row model_agreement allows 10 %, and model_spike_width holds the fitted spike between 45 and 120 ps, the widths at which the model's spike through the drawn shaper keeps its 10-dB band inside 3.1 to 10.6 GHz. From the extracted sign-off run:

<!-- generated by scripts/datasheet.py: model -->
| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Macro amplitude, pulse bench (mV pp) | 141.3 | 126.4 | 123.4 |
| Model amplitude (mV pp) | 142.8 | 125.7 | 126.6 |
| Amplitude error, at most 10 % (%) | 1.05 | 0.567 | 2.61 |
| Spike FWHM, fitted (ps) | 95.68 | 109.5 | 83.89 |
| Spike peak current (mA) | 2.51 | 2.74 | 1.92 |
| Held current (mA) | 0.011 | 0.016 | 0.0035 |
| Ring frequency, output stage (GHz) | 6.05 | 5.77 | 6.36 |
| Ring Q, output stage | 4.29 | 4.05 | 4.56 |
| Series capacitance, fitted (fF) | 112.7 | 110.0 | 108.9 |
| Coil loss, fitted (ohm) | 13.48 | 20.45 | 8.65 |
| Collector node capacitance, fitted (fF) | 33.05 | 50.54 | 22.57 |
| Spike bench output, the node's fit target (mV pp) | 143.4 | 126.3 | 127.2 |
| Macro lower 10-dB edge (GHz) | 4.15 | 3.65 | 4.55 |
| Model lower 10-dB edge (GHz) | 4.15 | 3.80 | 4.55 |
| Macro upper 10-dB edge (GHz) | 7.90 | 7.25 | 8.50 |
| Model upper 10-dB edge (GHz) | 8.00 | 7.65 | 8.35 |
| Macro margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (dB) | 3.25 | 0.332 | 8.00 |
| Model margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (dB) | 2.97 | 0.375 | 7.17 |
<!-- end of model -->

### Long records

Records too long for the sign-off run use the model, fitted at every point from the extracted block benches at that point's supply and temperature (`make long-records`, configuration records/pomspike.toml). The on-off train is a 1023-period pseudo-random sequence (x^10 + x^7 + 1) at 50 MHz in which a trigger edge is sent only for a one, and its power is summed over every 1 MHz band of the whole record. The biphase train sends a trigger edge every period and the same sequence on data, and its differential into 100 ohm and common mode into 25 ohm, 20 dB down, are summed over every 1 MHz band in the same way. Its worst margin is compared with the pulse bench's formula applied to settled pulses of each polarity from the same model run.

<!-- generated by scripts/datasheet.py: records -->
Model records of make long-records at commit f35be5b with uncommitted changes, tabled by scripts/long_records.py.

| Point | Amplitude (mV pp) | Lower edge (GHz) | Upper edge (GHz) | GPS-band margin (dB) | Spike FWHM (ps) | Spike peak (mA) | Ring (GHz) | Ring Q |
|---|---|---|---|---|---|---|---|---|
| vdd 1.2 V | 137.4 | 4.15 | 8.00 | 3.2 | 96.3 | 2.44 | 6.04 | 4.30 |
| vdd 1.25 V | 141.5 | 4.15 | 8.00 | 3.0 | 95.9 | 2.49 | 6.04 | 4.29 |
| vdd 1.3 V | 143.8 | 4.15 | 8.00 | 2.9 | 95.5 | 2.52 | 6.05 | 4.29 |
| vdd 1.35 V | 145.3 | 4.15 | 8.00 | 2.9 | 95.2 | 2.53 | 6.05 | 4.28 |
| temp 0 C | 170.5 | 4.15 | 8.00 | 1.5 | 95.7 | 2.98 | 6.05 | 4.33 |
| temp 27 C | 142.8 | 4.15 | 8.00 | 3.0 | 95.7 | 2.51 | 6.05 | 4.29 |
| temp 50 C | 121.9 | 4.15 | 8.00 | 4.2 | 95.8 | 2.16 | 6.04 | 4.27 |
| temp 70 C | 105.6 | 4.15 | 8.00 | 5.3 | 96.0 | 1.89 | 6.04 | 4.25 |

| On-off train at tt | Value |
|---|---|
| Periods | 1023 |
| Periods whose pulse count differs from the bit | 0 |
| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | 12.2 dB |
| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz | 8.7 dB |

| Biphase train at tt | Record | Formula |
|---|---|---|
| Periods | 1023 | |
| Periods without exactly one pulse, on the side of their bit | 0 | |
| Peak-to-peak of out - outb, data 1 and data 0 | 149.5 and 149.6 mV | |
| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | 24.3 dB | 24.3 dB |
| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz | 17.4 dB | 17.4 dB |
| Record less formula, 3.1 to 10.6 GHz | 0.06 dB | |
<!-- end of records -->

![Model amplitude and 10-dB edges against supply and temperature](records_sweeps.png)

![Spectrum of the on-off train against both masks](records_train.png)

![Random-data spectrum of the biphase train: the model's long record beside the pulse bench's formula, against both masks](biphase_spectrum.png)

The plots are made by scripts/long_records.py from the runs of `make long-records` tabled above.

## Timing jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of the pulse against the trigger edge is an estimate. benches/jitter.sp holds the Schmitt pair at its balance point, takes the .noise of the collector difference, refers it to the input base and divides its rms value by the base's slew where the collectors cross on a rising edge of the pulse bench's trigger. The noise is integrated from 1 MHz, below the base network's 23 MHz corner, to the pair's -3 dB edge, because the referred density stays near 4 nV/rtHz well past that edge while the collectors no longer follow the base there. Only the Schmitt trigger's noise is counted, and the trigger source's own jitter is not. From `make jitter` (`signoff sim records/pomspike.toml jitter`) on the extracted core:

<!-- generated by scripts/datasheet.py: jitter -->
| Corner | Upper band edge (GHz) | Noise at the input base, rms (uV) | Base slew (V/ns) | Jitter estimate, rms (fs) |
|---|---|---|---|---|
| tt | 4.07 | 286.2 | 1.22 | 234.1 |
| slow_cold | 3.64 | 254.8 | 1.16 | 220.5 |
| fast_hot | 4.55 | 344.3 | 1.29 | 267.4 |
<!-- end of jitter -->

## Sequencer

| Port | Direction | Notes |
|---|---|---|
| clk | input | sq_cmos, the Schmitt trigger's CMOS output |
| en | input | asynchronous; low clears every flop at once |
| blank[1:0] | input | static while en is high |
| data_n | input | the macro's data through a kit NAND with en, so high in power-down |
| arm_a | output | high opens side A's clamp and kick window; changes on falling clk edges only |
| arm_b | output | as arm_a, for side B |

en is synchronised on a rising clk edge, a saturating counter counts the rising edges after it, and arm is registered on the falling edge, so the clamps only move while the trigger is low. The polarity pol is registered from data_n on the same falling edge, and arm_a = arm and pol, arm_b = arm and not pol. pol has no clear, because a low arm already masks it, and a clear of pol together with arm could let arm_b glitch high while the trigger is high. One pol flop feeds both gates, so a data change inside the flop's aperture still arms exactly one side. The gates can glitch for a gate delay after a falling edge, while the trigger is low, where a side's kick window also needs the trigger's state.

data must be set up before the falling trigger edge ahead of its pulse. The stock flow's timing of the routed sequencer gives the requirement at its own ports, at the worse of the slow and fast corners with a 5 % derate (figures data_setup_ns and data_hold_ns of the sequencer_flow bench). At the pins, the clock reaches the sequencer about 0.4 ns after the trigger crosses (the trigger's delay) and data_n a gate delay after data, so against the trigger pin's falling edge the setup shrinks and the hold grows by about that difference. A data pin that settles in the trigger's high phase, as the benches drive it 5 ns before the falling edge, has several nanoseconds of margin.

<!-- generated by scripts/datasheet.py: data timing -->
| Requirement at the sequencer's ports, to the falling edge of sq_cmos | ns |
|---|---|
| Setup of data_n | 0.057 |
| Hold of data_n | 0.144 |
<!-- end of data timing -->
 The sequencer has its own three rows in the results table. Its testbench (benches/sequencer/macro_tb.sv) runs the RTL in Icarus around an event model of the macro whose trigger delay and spike width are read from the Verilog-A model's parameters. It covers every blank code at twelve enable phases across the trigger period, each with the wake release at its earliest and its latest (10.4 and 13.4 ns after en), each data transition with data moving before, at and after the falling edge, en falling in the high phase after each side's pulse, sleep and re-wake during blanking and while pulsing, en released between the clock's edges (once during a spike), and the clock stopped low or high during sleep, and counts every check that fails. The reset test (benches/sequencer/reset_tb.sv) starts 2304 instances from every combination of unknown, floating, low and high inputs, clock included, takes en low and back, and counts every X or Z on arm_a and arm_b. scripts/flow_sequencer.sh runs the kit's stock OpenROAD flow at 50 MHz and times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate.

## Layout

The four leaf blocks are drawn by layout/core.py from the kit's PCells. The Schmitt pair, its loads, base and feedback resistors and base capacitors are mirrored about one axis, the bias mirror's units are interdigitated with dummies at both ends, and every mirror device is drawn in one orientation. Each block passes the kit's DRC, its KLayout LVS (`make layout-lvs`) and signoff's LVS before it is extracted.

| Block | Picture |
|---|---|
| Schmitt trigger | ![Schmitt trigger](layout_schmitt.png) |
| spike mirror | ![spike mirror](layout_spike.png) |
| output stage | ![output stage](layout_shaper.png) |
| bias mirror | ![bias mirror](layout_bias.png) |

The pictures are made by `make layout-png` (scripts/layout_png.py).

### The macro drawn whole

`make macro` assembles the top cell pomspike (layout/macro.py) from the four drawn blocks, the kit's interface cells and the sequencer's routed block from the stock flow, and writes build/layout/pomspike.gds. The Schmitt trigger sits at the bottom left with the bias mirror above it, and the interface cells sit in one row in the channel between them, beside the vcc rail and the logic nets' Metal5 tracks. The two output halves sit at the right, each spike mirror abutting its output stage with T3 beside Q_out in one orientation, and half B mirrors half A about the height of the Schmitt trigger's vba and vbb tracks, so vba and vbb are the same 74 um of the same metals. The sequencer sits above them. The blocks keep Metal1 to Metal3, and the wires between blocks run on Metal4 (vertical) and Metal5 (horizontal). vss runs on TopMetal2 round the bottom, left and top edges, vcc on a TopMetal2 rail across the channel, and each block is reached by fingers 4 to 15 um wide through stacks of 4 to 6 cuts a via level.

The macro is 270 um by 230 um (62,100 um2). `signoff run signoff/macro.toml` holds its DRC, its own LVS against the whole netlist (build/macro/pomspike.sp from scripts/macro_netlist.py, the sequencer as the flow's routed kit cells), its extraction, its LEF and a planted layout fault, and `make layout-lvs` runs the kit's KLayout LVS of the whole macro. scripts/write_lef.py writes the LEF abstract build/lef/pomspike.lef (`make macro-lef`): the size, each pin on its own metal at the edge, and obstructions over the rest on Metal1 to TopMetal2. views/pomspike.v is the black box for a chip's netlist.

| Pin | Metal | Edge, position (um) |
|---|---|---|
| vcc | TopMetal2 | right, y 115 to 121 |
| vss | TopMetal2 | right, y 0 to 6 (the rail runs round the bottom, left and top edges) |
| trig, en, data, iref | Metal5 | left, y 120.0, 120.8, 121.6, 127.2 |
| tap | Metal3 | left, y 162.5 |
| blank1, blank0 | Metal2 | top, x 216.52, 222.28 |
| out, outb | Metal4 | right, y 63.41, 56.21 |
| lca, lcb | Metal4 | right, y 72.81, 46.81 |

The tap pin sits on the left edge, on the bias mirror's own tap track, about 270 um from lca and lcb, so the coils' common return reaches the 4 pF tap capacitor over the board and that track. The track is in series with the shaper's loop, since the coils' ring current crosses it at every spike, and the extraction holds capacitance only, so no bench of the sign-off adds its resistance. In runs of the pulse bench on the extracted blocks with the drawn path's resistance, computed by hand, as a resistor between the coils' common node and the tap pin (outside the sign-off, with no deck in the project yet), the amplitude row fails at ss, 1.2 V, 70 C and the lower 10-dB edge row at slow_cold: two binding rows of the specification are not met by the macro as drawn. Both are on the pending list (tap_return_path), with the fix in view, the tap brought out on TopMetal1 from the capacitor's top plate to a pin beside lca and lcb.

The loads between blocks in circuits/pomspike.sp are written from this layout's extraction by scripts/top_loads.py (`make macro-wires`): each net's capacitance in the whole macro's extraction less what the blocks' own extractions already give its pins, with coupling counted in full as to vss. The logic nets carry more than the estimates they replace (en_i 43 fF against 14, clamp_a and clamp_b 32 and 31 fF against 5, sq_cmos 26 fF against 3, hold 27 fF against 3), mostly coupling between neighbouring tracks, and the analog nets less (tap 7 fF against 30, iref 8.5 against 27, out and outb 2.2 against 15).

In the clean-clone CI run at d79194a, with these loads, the pulse bench's amplitude at out was 139.7, 123.8 and 122.6 mV at tt, slow_cold and fast_hot (141.3, 126.4 and 123.4 mV with the estimates, run at c213edb), and on the whole extracted macro with its sequencer on the routed kit cells (signoff/macro.toml, benches/macro_pulse.sp, 3 ps to 82.5 ns, table [Time steps of the macro's pulse bench](macro_bench_steps.md)) it was 134.3, 118.4 and 118.1 mV. Every row of the specification held in that run, which left out the tap path's resistance, and the balance over mismatch stayed the one missed project row (18.0 %). The tables above are from the run at c213edb.

![The assembled macro](layout_macro.png)

## How it was verified

Every row above is judged by `signoff`, the project's sign-off tool, on the extracted core at the three corners, with a 40-sample fixed-seed mismatch run at slow_cold. The benches drive trig through 50 ohm with real edges, load out with 50 ohm, and run the sequencer's RTL in Icarus through ngspice's d_cosim with the kit's inverter on the clamp, so no ideal element sits between the blocks. The same benches were run on the schematic. Each drawn block has its own configuration and row, and the block benches and the macro's pulse bench were also run at seven crossings of the supply, temperature and process ranges (table [Benches at the crossings](crossings.md)). Single wakes at many enable phases, with the trigger running and stopped, are tabled in [Wake phases](wake_phases.md). Seven planted faults, each a patch applied to a copy of the project, must be caught: the bias mirror's power-down switches on the wrong polarity of en (row sleep_current), the drive rail's wake feed switched by enb so that it never turns off (row energy), a mirror unit strapped to the wrong net in the layout (LVS), the spike resistor drawn at a tenth of its length in the schematic and the layout alike, which shrinks the spike (row spike_peak), side B's kick switch drawn at half width in both, which the spike bench catches as the two sides' peak currents differ (row spike_balance, at most 5 %), a blank count one edge too long and the polarity registered at the rising edge (row sequencer_bench). What is still open is on the project's pending list with its reason.

`make datasheet` remakes every run, table and plot here on a fresh machine: `make datasheet-runs`, then `make layout-png` and `make datasheet-doc`. The tables between the generated markers are written by scripts/datasheet.py and should not be edited by hand.
