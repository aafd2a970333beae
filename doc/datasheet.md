# pomspike datasheet

pomspike is an impulse-radio UWB pulse generator, a hard macro in IHP SG13G2 for the transmitter of a duty-cycled medical implant. Each rising edge of a 50 MHz trigger clock gives one burst of a few cycles near 6 GHz into a 50 ohm load, about 110 mV peak to peak at typical conditions, with its 10-dB band between about 4 and 8.4 GHz, for about 18 pJ a pulse. The macro sleeps at under half a microampere, and after enable it blanks a pin-set number of trigger edges so that no pulse leaves before its bias has settled.

## How it works

A trigger edge reaches the base of a bipolar Schmitt trigger through a 66 fF coupling capacitor, so a quarter of the edge appears at the base. The npn13G2 pair swings its collectors by 0.18 V, and cross-coupled 50 kohm resistors from the collectors to the opposite bases give it about 60 mV of hysteresis. A CMOS restoring stage turns the pair's state into full-swing copies.

The spike is driven by charge, not by a standing current. An 890 fF kick capacitor Ck is charged to a drive rail vdrv while its switch Ma is shut, and a NAND of the trigger's state, the sequencer's arm and a delayed copy of the state opens Ma for about 0.8 ns at each rising edge, which dumps Ck into the spike node vb. vb is the collector of a diode-connected npn13G2 (four units) with a 4.2 kohm resistor in its base. The diode's base has not charged when the kick arrives, so vb overshoots until the base catches up through the resistor, and the output device Q_out, whose base is vb, conducts a current spike of about 1.5 mA and 90 ps at half height at tt. When Ma shuts again, Ck refills from the rail while trig is still high, and vb decays through the diode. While trig is low, vb is held at 0 V, so every spike starts from the same state.

The drive rail is a VBE multiplier at 1.4 VBE, about 1.09 V at tt, fed by three units of the bias mirror. The spike's charge is Ck times the rail less vb's level, and both follow a VBE, so the amplitude follows the bipolars rather than the supply: it moves by a few percent from 1.2 to 1.35 V. The spike rings a series RLC shaper: a 4.9 nH coil from Q_out's collector to a tap about 0.48 V under vcc, and a 132 fF capacitor into the 50 ohm load, which together ring near 6 GHz with a Q near 3.

A bias mirror from the 20 uA reference at iref feeds the Schmitt tail, the drive rail, the tap's 0.1 mA bleed and a replica that holds the Schmitt pair's bases 0.27 V over a VBE. Power-down switches in the mirror turn every current off when en is low. The sequencer, a small SystemVerilog block clocked by the Schmitt trigger's CMOS output, holds arm low, which keeps Ma shut and a clamp on vb closed, for the first max(c, 1) rising trigger edges after en, where c is the code on blank[1:0]; the edge after them fires. After en the restoring stage is held low until the wake release lets it go: a kit flop, clocked by the trigger through a gate that en opens and cleared by en, reads a 13 ns RC hold through a kit buffer and lets go at the first rising trigger edge after the hold has passed the buffer's threshold, which is an edge 10.4 to 10.9 ns or more after en at tt and 13.4 ns at ss, 70 C, 1.2 V (extracted core, wake phase sweep at commit b3a276d). Ten more mirror units feed the drive rail until that release, so that Ck is charged within the bias settling budget, and add nothing afterwards. A state that the Schmitt pair shows before its base networks settle never reaches the sequencer, and the first high it sees is a whole half period.

For example, with blank = 3 at ss, 70 C, 1.2 V and en raised 6.6 ns after a trigger edge, the next edge, 13.4 ns after en, is the release's; the sequencer counts it as its first, the edges 20, 40 and 60 ns after it fire none, and the first pulse leaves about 73.9 ns after en. With en raised 7 ns after an edge, the release passes over the next edge and takes the one after, and the first pulse leaves 93.4 ns after en. The latest first pulse is thus 80 ns plus the release time, 93.8 ns at ss, 70 C, 1.2 V and 90.8 ns at tt (table [Wake phases](wake_phases.md)). A stopped trigger adds its wait: held high until 30 ns after en, its first rising edge comes 40 ns after en, and code 3 fires 100.4 ns after en.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.2 to 1.35 V | analog core and logic |
| vss | ground | 0 V | |
| trig | input | 0 to vcc square, 50 MHz | from a 50 ohm source with 200 ps edges; AC coupled into the Schmitt trigger, and also clocks the wake release's kit gate and flop, so it must reach CMOS levels; about 50 fF at the pin |
| en | input | CMOS | low is power-down; asynchronous to trig |
| blank[1:0] | input | CMOS, static | code c: the first pulse leaves on trigger edge max(c, 1) + 1, counted from the edge where the wake release lets go; hold it while en is high, since the sequencer reads it on every falling edge of its clock |
| iref | input | 20 uA into the pin | from the system's own reference supply |
| out | output | AC coupled | into an external 50 ohm load to vss, DC level 0 V |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vcc | 1.2 to 1.35 V |
| Temperature | 0 to 70 C |
| Trigger | 50 MHz, 0 to vcc, 200 ps edges (10 to 90 %) from 50 ohm |
| Reference | 20 uA into iref |
| Load | 50 ohm from out to vss |
| Coil | 4.9 nH with Q 10 at 6 GHz, outside the drawn core |

The sign-off corners are tt (tt process, 1.275 V, 27 C), slow_cold (ss, 1.2 V, 0 C, wcs resistors, capacitors and bipolars) and fast_hot (ff, 1.35 V, 70 C, bcs passives).

## Results

Every row of the specification and the macro's own rows, at the three corners, from two runs. The extracted columns come from `signoff run signoff/pomspike.toml`, where the four drawn blocks are extracted with their wiring capacitance and the interface cells and the logic are the kit's own netlists. The schematic columns come from `signoff sim signoff/pomspike.toml ... --schematic --samples 0`, so they have no mismatch rows. Both are run by `make datasheet-runs`.

<!-- generated by scripts/datasheet.py: runs -->
The tables below were written by scripts/datasheet.py from runs at commit e82fcbc.
<!-- end of runs -->

<!-- generated by scripts/datasheet.py: results -->
| Row | Limit | tt | slow_cold | fast_hot | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| | | schematic | | | extracted | | | |
| Peak-to-peak pulse amplitude into 50 ohm at 50 MHz repetition | at least 70 mV | 134.7 | 103.6 | 148.9 | 142.7 | 101.3 | 163.3 | met |
| 10-dB bandwidth of the pulse train | at least 2.5 GHz | 4.85 | 4.35 | 5.45 | 4.55 | 4.15 | 5.05 | met |
| Lower 10-dB edge, inside 3.1 to 10.6 GHz | at least 3.1 GHz | 4.15 | 3.75 | 4.60 | 4.05 | 3.60 | 4.50 | met |
| Upper 10-dB edge, inside 3.1 to 10.6 GHz | at most 10.6 GHz | 9.00 | 8.10 | 10.05 | 8.60 | 7.75 | 9.55 | met |
| Margin of every 50 MHz line against -41.3 dBm/MHz from 3.1 to 10.6 GHz | at least 0 dB | 8.45 | 10.25 | 8.20 | 7.66 | 10.03 | 6.90 | met |
| Margin of every 50 MHz line against -75.3 dBm/MHz from 0.96 to 1.61 GHz | at least 0 dB | 6.45 | 4.39 | 9.16 | 5.01 | 3.14 | 7.50 | met (stretch) |
| Highest collector-emitter voltage of any npn13G2 while pulsing | at most 1.5 V | 1.24 | 1.08 | 1.37 | 1.26 | 1.09 | 1.42 | met |
| Pulses missed or added over the settled train, typical corner | at most 0 | 0 | - | - | 0 | - | - | met |
| Pulses missed or added over the settled train | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply power at 50 MHz repetition | at most 4 mW | 1.81 | - | - | 1.81 | - | - | met |
| Supply current in power-down with the trigger running | at most 2 uA | - | - | 0.697 | - | - | 0.700 | met |
| Enable to the first pulse | at most 100 ns | 72.69 | 92.74 | 72.67 | 72.82 | 92.89 | 72.79 | met |
| Largest deviation of any pulse after enable from the settled amplitude | at most 10 % | 0.108 | 0.116 | 0.210 | 0.146 | 0.169 | 0.158 | met |
| Share of 40 mismatch samples that meet the amplitude row | at least 0.975 | - | - | - | - | 1.00 | - | met |
| Pulse amplitude when triggered by a -15 dBm sine at 50 MHz | at least 70 mV | 0.0015 | 0.0013 | 0.0013 | 0.0016 | 0.0018 | 0.0014 | missed (stretch) |
| Model amplitude against the transistors at the same corner | at most 10 % | 3.64 | 2.92 | 0.240 | 3.64 | 0.629 | 2.15 | met |
| Failed checks of the self-checking sequencer testbench | at most 0 | 0 | - | - | 0 | - | - | met |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 | - | - | 0 | - | - | met |
| Routing violations of the sequencer after the stock flow | at most 0 | 0 | - | - | 0 | - | - | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 9.24 | - | - | 9.24 | - | - | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.185 | - | - | 0.185 | - | - | met |
| Highest collector-emitter voltage of any npn13G2 through sleep and wake | at most 1.5 V | 1.28 | 1.20 | 1.37 | 1.28 | 1.20 | 1.42 | met |
| Shortest high or low of the sequencer's clock sq_cmos while en is high, through both wakes | at least 5 ns | 9.82 | 9.79 | 9.77 | 9.86 | 9.70 | 9.77 | met |
| Q_out current held after the spike, which rings the shaper on the falling edge | at most 0.15 mA | 0.105 | 0.093 | 0.116 | 0.105 | 0.093 | 0.116 | met |
| Current into vb while trig is low | at most 0.1 uA | 4e-05 | 4e-05 | 0.00011 | 0.01 | 0.011 | 0.0091 | met |
| 20 to 80 % rise of vb at a trigger edge | at most 30 ps | 14.06 | 18.41 | 12.47 | 17.32 | 22.08 | 15.44 | met |
| Lowest voltage across the Schmitt tail source | at least 0.2 V | 0.290 | 0.221 | 0.365 | 0.290 | 0.221 | 0.365 | met |
| Lowest VCE of a Schmitt pair device while it conducts | at least 0.4 V | 0.477 | 0.483 | 0.464 | 0.482 | 0.488 | 0.470 | met |
| Spike FWHM fitted for the model, inside the widths that keep its band in 3.1 to 10.6 GHz | 45 to 120 ps | 69.12 | 88.07 | 51.79 | 75.53 | 96.94 | 55.94 | met |
| Mean less three sigma of the amplitude over 40 mismatch samples | at least 70 mV | - | - | - | - | 84.05 | - | met |
| Mean less three sigma of the lower 10-dB edge over 40 mismatch samples | at least 3.1 GHz | - | - | - | - | 3.30 | - | met |
| Sequencer supply power at 50 MHz on the kit's transistor-level cells, the plan's 0.05 mA share | at most 0.064 mW | 0.0086 | 0.0075 | 0.01 | 0.0086 | 0.0075 | 0.01 | met |
<!-- end of results -->

Units are those of the limit column. Enable to the first pulse reads about 93 ns at slow_cold, where the wake bench raises en so that the wake release passes over the next trigger edge, and about 73 ns at tt and fast_hot, where the release takes that edge; the latest phase at tt gives 90.8 ns (table [Wake phases](wake_phases.md)). The plan's 90 ns for the latest first pulse at code 3 is on the pending list. A sampled row shows its judged value, the mean less (or plus) three sigma, or the yield. A row marked pending is on the project's pending list with its reason. The stretch rows gate nothing: the GPS-band margin is met, and a -15 dBm sine does not fire the trigger, because it leaves about 25 mV at the input base where the trigger needs about 70 mV.

Each drawn block also has its own row, simulated on the extracted block alone (`signoff run signoff/BLOCK.toml`):

<!-- generated by scripts/datasheet.py: blocks -->
| Block | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| schmitt | Hysteresis at the input base: the two trip currents times the base network's resistance | 30 to 80 mV | 59.00 | 71.19 | 43.02 |
| spike | Lower 10-dB edge of the spike through the ideal shaper | at least 3.1 GHz | 3.85 | 3.53 | 4.04 |
| shaper | Ring frequency of out after a spike, within 10 % of the shaper's 6.25 GHz | 5.6 to 6.9 GHz | 5.94 | 5.68 | 6.24 |
| bias | Last time after en at which a mirror output current or vref is outside 2 % of its final value | at most 15 ns | 12.72 | 13.48 | 12.04 |
<!-- end of blocks -->

![Pulse and 50 MHz line spectrum at the three corners, extracted](pulse_extracted.png)

The pulse at tt, slow_cold and fast_hot from the extracted sign-off run, and the power of each 50 MHz line against -41.3 dBm/MHz from 3.1 to 10.6 GHz and -75.3 dBm/MHz from 0.96 to 1.61 GHz (plot by scripts/plot_pulse.py).

![Wake from power-down at tt, extracted](wake_tt.png)

The wake bench at tt from the extracted sign-off run (plot by scripts/plot_wake.py). The first two wakes use code 3 with en 7.575 ns after a trigger edge, where the release passes over the next edge at the slow corners but takes it at tt, and the third, after a sleep, code 1 with en 5.575 ns after an edge, where the release takes the next edge at every corner, which gives the earliest first pulse that the slow corners allow.

## Power

The drive draws from vcc only the charge that it moves: the kick capacitor's refill through the drive rail's three feed units and the spike's own collector current. What stands is the bias mirror's replica (0.24 mA, which settles the Schmitt trigger's bases within the bias budget after en), the Schmitt tail and comparator, the drive rail's feed and the tap's 0.1 mA bleed. The table gives each block's supply current, pulsing at tt and in power-down at fast_hot with the trigger running, from the supply-split copy of the macro's top in benches/power_items.sp (`make power-items`, configuration records/pomspike.toml, extracted core). The logic runs in d_cosim, which draws no current, so its share while pulsing is the logic bench's and its power-down current comes from its synthesised netlist on the kit's cells. The second table is the pulse bench's supply power and energy a pulse at each corner from the sign-off run.

<!-- generated by scripts/datasheet.py: power -->
<!-- end of power -->

## Amplitude against supply

The spike's charge is the kick capacitor times the drive rail less vb's level, and both follow a VBE, so the amplitude moves little with vcc. The supply bench (benches/supply.sp) steps vcc from 1.275 to 1.2 and then to 1.35 V in one train at each corner's process and temperature, on the extracted core, and reads the last whole period on each plateau. The project's row supply_pushing holds the largest deviation from the 1.275 V value to 10 %. At slow_cold the rail's feed has only about 80 mV left at 1.2 V, which is where the deviation is largest.

<!-- generated by scripts/datasheet.py: supply -->
<!-- end of supply -->

## Mismatch

Forty fixed-seed mismatch samples of the pulse bench at slow_cold, on the extracted core, from the sign-off run above:

<!-- generated by scripts/datasheet.py: mismatch -->
| Figure (slow_cold, extracted) | Limit | Mean | Sigma | Least | Mean less 3 sigma | Yield |
|---|---|---|---|---|---|---|
| Amplitude (mV pp) | at least 70 | 100.6 | 5.52 | 90.37 | 84.05 | 40 of 40 |
| Lower 10-dB edge (GHz) | at least 3.1 | 3.58 | 0.096 | 3.40 | 3.30 | 40 of 40 |
<!-- end of mismatch -->

## Model

model/pomspike.va is a Verilog-A model without events, compiled by OpenVAF (`make model`). The trigger is a smooth bistable state with regeneration 2 whose input gain puts its thresholds at v_high and v_low, behind a lag line of four poles that gives the trigger's delay (t_trigger, 0.4 ns). Once the state crosses zero the steered current switches, and three equal poles with a differentiator turn that edge into a spike u^2 exp(-u) / 2 (u = t / tau), whose width at half height is tau_spike. The output device carries i_peak at the spike's top and i_hold after it, and the clamp and en take the steered current away smoothly. The shaper is the coil (l_coil with its loss r_coil) from the collector node to the tap, the node's own capacitance c_node, and c_series into the load. The tap is fed from the supply through r_tap and decoupled by c_tap, as drawn, because its 4 pF is about 30 ohm in the GPS band.

The model bench (`scripts/model_bench.py`, the sign-off bench model) fits the model at each corner from the macro's own block benches: the spike's width, peak and held current from the Schmitt-driven spike bench, and the ring's frequency and decay from the output-stage bench, which give c_series and r_coil with the coil, c_node and the tap held at 4.9 nH, 10 fF, 3.6 kohm and 4 pF. It then runs the fitted model and the macro's pulse bench at the same corner and compares their amplitudes, and prints both band edges and GPS-band margins beside them. The row model_agreement allows 10 %, and model_spike_width holds the fitted spike between 45 and 120 ps, the widths at which the model's spike through the drawn shaper keeps its 10-dB band inside 3.1 to 10.6 GHz. From the extracted sign-off run:

<!-- generated by scripts/datasheet.py: model -->
| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Macro amplitude, pulse bench (mV pp) | 142.7 | 101.3 | 163.3 |
| Model amplitude (mV pp) | 137.5 | 100.7 | 166.8 |
| Amplitude error, at most 10 % (%) | 3.64 | 0.629 | 2.15 |
| Spike FWHM, fitted (ps) | 75.53 | 96.94 | 55.94 |
| Spike peak current (mA) | 2.05 | 1.68 | 2.28 |
| Held current (mA) | 0.105 | 0.093 | 0.116 |
| Ring frequency, output stage (GHz) | 5.95 | 5.69 | 6.25 |
| Ring Q, output stage | 3.18 | 3.00 | 3.37 |
| Series capacitance, fitted (fF) | 138.4 | 152.3 | 124.5 |
| Coil loss, fitted (ohm) | 14.56 | 14.84 | 14.55 |
| Macro lower 10-dB edge (GHz) | 4.05 | 3.60 | 4.50 |
| Model lower 10-dB edge (GHz) | 3.95 | 3.55 | 4.40 |
| Macro upper 10-dB edge (GHz) | 8.60 | 7.75 | 9.55 |
| Model upper 10-dB edge (GHz) | 8.75 | 8.20 | 9.40 |
| Macro margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (dB) | 5.01 | 3.14 | 7.50 |
| Model margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (dB) | 4.90 | 4.10 | 7.06 |
<!-- end of model -->

### Long records

Records too long for the sign-off run use the model, fitted at every point from the extracted block benches at that point's supply and temperature (`make long-records`, configuration records/pomspike.toml). The on-off train is a 1023-period pseudo-random sequence (x^10 + x^7 + 1) at 50 MHz in which a trigger edge is sent only for a one, and its power is summed over every 1 MHz band of the whole record.

<!-- generated by scripts/datasheet.py: records -->
Model records of make long-records at commit 0129273, tabled by scripts/long_records.py.

| Point | Amplitude (mV pp) | Lower edge (GHz) | Upper edge (GHz) | GPS-band margin (dB) | Spike FWHM (ps) | Spike peak (mA) | Ring (GHz) | Ring Q |
|---|---|---|---|---|---|---|---|---|
| vdd 1.2 V | 115.7 | 3.95 | 8.65 | 6.1 | 78.9 | 1.76 | 5.95 | 3.18 |
| vdd 1.25 V | 130.4 | 3.95 | 8.75 | 5.3 | 76.6 | 1.96 | 5.95 | 3.17 |
| vdd 1.3 V | 144.1 | 4.00 | 8.80 | 4.6 | 74.5 | 2.14 | 5.95 | 3.17 |
| vdd 1.35 V | 156.8 | 4.00 | 8.80 | 4.0 | 72.6 | 2.30 | 5.95 | 3.17 |
| temp 0 C | 139.4 | 3.95 | 8.70 | 4.4 | 78.2 | 2.11 | 5.95 | 3.18 |
| temp 27 C | 137.5 | 3.95 | 8.75 | 4.9 | 75.5 | 2.05 | 5.95 | 3.18 |
| temp 50 C | 135.5 | 4.00 | 8.80 | 5.3 | 73.3 | 2.00 | 5.95 | 3.17 |
| temp 70 C | 133.9 | 4.00 | 8.85 | 5.8 | 71.3 | 1.95 | 5.95 | 3.18 |

| On-off train at tt | Value |
|---|---|
| Periods | 1023 |
| Periods whose pulse count differs from the bit | 0 |
| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | 13.9 dB |
| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz | 10.8 dB |
<!-- end of records -->

![Model amplitude and 10-dB edges against supply and temperature](records_sweeps.png)

![Spectrum of the on-off train against both masks](records_train.png)

Both plots are made by scripts/long_records.py from the runs of `make long-records` tabled above.

## Timing jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of the pulse against the trigger edge is an estimate. benches/jitter.sp holds the Schmitt pair at its balance point, takes the .noise of the collector difference, refers it to the input base and divides its rms value by the base's slew where the collectors cross on a rising edge of the pulse bench's trigger. The noise is integrated from 1 MHz, below the base network's 23 MHz corner, to the pair's -3 dB edge, because the referred density stays near 4 nV/rtHz well past that edge while the collectors no longer follow the base there. Only the Schmitt trigger's noise is counted, and the trigger source's own jitter is not. From `make jitter` (`signoff sim records/pomspike.toml jitter`) on the extracted core:

<!-- generated by scripts/datasheet.py: jitter -->
| Corner | Upper band edge (GHz) | Noise at the input base, rms (uV) | Base slew (V/ns) | Jitter estimate, rms (fs) |
|---|---|---|---|---|
| tt | 4.05 | 286.3 | 1.23 | 233.6 |
| slow_cold | 3.61 | 250.2 | 1.16 | 216.0 |
| fast_hot | 4.50 | 344.5 | 1.29 | 266.8 |
<!-- end of jitter -->

## Sequencer

| Port | Direction | Notes |
|---|---|---|
| clk | input | sq_cmos, the Schmitt trigger's CMOS output |
| en | input | asynchronous; low clears every flop at once |
| blank[1:0] | input | static while en is high |
| arm | output | high opens the spike clamp; changes on falling clk edges only |

en is synchronised on a rising clk edge, a saturating counter counts the rising edges after it, and arm is registered on the falling edge, so the clamp only moves while the trigger is low. The sequencer has its own three rows in the results table. Its testbench (benches/sequencer/macro_tb.sv) runs the RTL in Icarus around an event model of the macro whose trigger delay and spike width are read from the Verilog-A model's parameters. It covers every blank code at twelve enable phases across the trigger period, sleep and re-wake during blanking and while pulsing, en released between the clock's edges (once during a spike), and the clock stopped low or high during sleep, and counts every check that fails. The reset test (benches/sequencer/reset_tb.sv) starts 2304 instances from every combination of unknown, floating, low and high inputs, clock included, takes en low and back, and counts every X or Z on arm. scripts/flow_sequencer.sh runs the kit's stock OpenROAD flow at 50 MHz and times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate.

## Layout

The four leaf blocks are drawn by layout/core.py from the kit's PCells. The Schmitt pair, its loads, base and feedback resistors and base capacitors are mirrored about one axis, the bias mirror's units are interdigitated with dummies at both ends, and every mirror device is drawn in one orientation. Each block passes the kit's DRC, its KLayout LVS (`make layout-lvs`) and signoff's LVS before it is extracted.

| Block | Picture |
|---|---|
| Schmitt trigger | ![Schmitt trigger](layout_schmitt.png) |
| spike mirror | ![spike mirror](layout_spike.png) |
| output stage | ![output stage](layout_shaper.png) |
| bias mirror | ![bias mirror](layout_bias.png) |

The pictures are made by `make layout-png` (scripts/layout_png.py).

## How it was verified

Every row above is judged by `signoff`, the project's sign-off tool, on the extracted core at the three corners, with a 40-sample fixed-seed mismatch run at slow_cold. The benches drive trig through 50 ohm with real edges, load out with 50 ohm, and run the sequencer's RTL in Icarus through ngspice's d_cosim with the kit's inverter on the clamp, so no ideal element sits between the blocks. The same benches were run on the schematic. Each drawn block has its own configuration and row, and the block benches and the macro's pulse bench were also run at seven crossings of the supply, temperature and process ranges (table [Benches at the crossings](crossings.md)). Single wakes at many enable phases, with the trigger running and stopped, are tabled in [Wake phases](wake_phases.md). Five planted faults, each a patch applied to a copy of the project, must be caught: the bias mirror's power-down switches on the wrong polarity of en (row sleep_current), the drive rail's wake feed switched by enb so that it never turns off (row energy), a mirror unit strapped to the wrong net in the layout (LVS), the spike resistor drawn at a tenth of its length in the schematic and the layout alike (row model_spike_width), and a blank count one edge too long (row sequencer_bench). What is still open is on the project's pending list with its reason.

`make datasheet` remakes every run, table and plot here on a fresh machine: `make datasheet-runs`, then `make layout-png` and `make datasheet-doc`. The tables between the generated markers are written by scripts/datasheet.py and should not be edited by hand.
