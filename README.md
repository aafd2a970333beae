# pomspike

pomspike is an impulse-radio UWB pulse generator, a hard macro in IHP SG13G2 for the transmitter of a duty-cycled medical implant. Each rising edge of a 50 MHz trigger clock gives one Gaussian-enveloped burst of a few cycles near 6 GHz into a 50 ohm port. Between bursts the macro sleeps, and after enable it blanks a pin-set number of trigger edges while its bias settles, so that no runt pulse leaves. Every block is on transistors, and the four analog leaf blocks (Schmitt trigger, spike mirror, output stage and bias mirror) are drawn from the kit's PCells and simulated after extraction. The Verilog-A model, the sequencer's own verification and flow, and the datasheet are not built yet.

```
  blank[1:0] ──> sequencer (SystemVerilog) <── sq_cmos ──┐
                    │ arm ─> clamp                        │
  trig ──C──> Schmitt trigger ──> CMOS copies ──> steered 0.5 mA ──> vb ──> Q_out ── lc ──┬── C_s 132 fF ── out (50 ohm)
                 ^                                         ^         spike diode (R CBE)  L 4.9 nH to tap
  iref ──> bias mirror (replica, pmos and nmos lines, power-down switches) <── en        tap: 820 ohm, 4 pF, 0.27 mA bleed
```

The bipolar Schmitt trigger turns the AC-coupled trigger into a clean edge. A quarter of each trigger edge reaches the pair's input base, the pair swings its collectors by 0.18 V, and cross-coupled resistors from the collectors to the opposite bases give it about 60 mV of hysteresis. Its CMOS restoring stage steers a bias-defined current into the spike node vb, where a diode-connected npn13G2 with a resistor in its base (the R times CBE time constant) lets vb overshoot for about 75 ps at tt. The output device Q_out, mirrored from that diode, conducts a current spike that rings the series RLC shaper (Q about 2.8 at 6.25 GHz) into the 50 ohm load. The coil hangs from a tap about 0.22 V under vcc to keep the output device's VCE low. While trig is low, vb is held at 0 V, so every spike starts from the same state. For about 5 ns after en the restoring stage is held in its low state, so the trigger's base networks settle before the sequencer sees an edge.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.2 to 1.35 V | analog core and logic |
| vss | ground | 0 V | |
| trig | input | 0 to vcc, 50 MHz | AC coupled inside through 66 fF, about 50 fF at the pin |
| en | input | CMOS | low is power-down; asynchronous to trig |
| blank[1:0] | input | CMOS, static | code c: the first pulse leaves on trigger edge max(c, 1) + 1 after en |
| iref | input | 20 uA into the pin | from the system's own reference supply |
| out | output | AC coupled | into an external 50 ohm load |

## Results

The extracted figures come from one run of `signoff run signoff/pomspike.toml -j 5` at commit 912f6bf, on the four drawn blocks extracted with their wiring capacitance (the run leaves its table in build/signoff/pomspike/spec/table.md). The interface cells and the logic are the kit's standard cells, simulated from the kit's SPICE netlists, so signoff labels the macro's rows "on the schematic" although the analog blocks in them are extracted. The schematic figures come from `signoff sim signoff/pomspike.toml pulse wake sleep sine schmitt spike logic --schematic --samples 40` on the same circuits, read from each run's log after the run was stopped in its tt samples of the sleep bench, where every figure below had been written. Corners: tt (1.275 V, 27 C), slow_cold (ss, 1.2 V, 0 C, wcs passives) and fast_hot (ff, 1.35 V, 70 C, bcs passives). The estimated wire loads between the blocks are in the top subcircuit, taken from the drawn pins' positions.

| Row | Limit | tt | slow_cold | fast_hot | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| | | schematic | | | extracted | | | |
| Pulse amplitude, peak to peak | at least 70 mV | 130.8 | 102.0 | 142.3 | 138.8 | 99.8 | 157.9 | met |
| 10-dB bandwidth | at least 2.5 GHz | 4.85 | 4.35 | 5.45 | 4.55 | 4.10 | 5.00 | met |
| Lower 10-dB edge | at least 3.1 GHz | 4.15 | 3.75 | 4.60 | 4.05 | 3.60 | 4.50 | met |
| Upper 10-dB edge | at most 10.6 GHz | 9.00 | 8.10 | 10.05 | 8.60 | 7.70 | 9.50 | met |
| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | at least 0 dB | 8.7 | 10.4 | 8.5 | 7.9 | 10.2 | 7.2 | met |
| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (stretch) | at least 0 dB | 6.7 | 4.6 | 9.4 | 5.2 | 3.3 | 7.7 | met |
| Peak VCE of any npn13G2 while pulsing | at most 1.5 V | 1.232 | 1.080 | 1.364 | 1.250 | 1.089 | 1.407 | met |
| Missed or extra pulses over the settled train | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply power at 50 MHz, macro (the logic adds 0.009 mW, own row) | at most 4 mW (tt) | 1.65 | - | - | 1.65 | - | - | met |
| Power-down current, trigger running | at most 2 uA (fast_hot) | - | - | 0.67 | - | - | 0.67 | met |
| Enable to first pulse | at most 100 ns | 72.2 | 72.2 | 72.2 | 72.3 | 72.4 | 72.3 | met |
| Largest pulse error after enable | at most 10 % | 0.15 | 0.14 | 0.13 | 0.15 | 0.21 | 0.11 | met |
| Amplitude with a -15 dBm sine trigger (stretch) | at least 70 mV | 0.0011 | 0.0013 | no value | 0.0012 | 0.0013 | 0.0011 | missed (stretch, listed) |
| Peak VCE through sleep and wake (own row) | at most 1.5 V | 1.275 | 1.200 | 1.366 | 1.275 | 1.200 | 1.409 | met |
| Share of 40 mismatch samples over 70 mV | at least 39 of 40 (slow_cold) | - | 40 of 40 | - | - | 40 of 40 | - | met |
| Amplitude, mean less three sigma of the 40 samples (own row) | at least 70 mV (slow_cold) | - | 87.0 | - | - | 77.1 | - | met |
| Lower 10-dB edge, mean less three sigma of the 40 samples (own row) | at least 3.1 GHz (slow_cold) | - | 3.51 | - | - | 3.27 | - | met |

Units are those of the limit column. On the schematic at fast_hot the sine bench's output was flat, and its measurement refused it (no pulse to count), so that cell has no value. The amplitude's mismatch samples at slow_cold read 84.3 to 112.0 mV with a sigma of 7.2 mV on the extracted core (4.9 mV on the schematic), and the lower 10-dB edge 3.35 to 3.80 GHz with a sigma of 0.10 GHz. Every band edge lies at least 0.3 GHz inside 3.1 to 10.6 GHz at every corner on the schematic and extracted alike. The model row and the sequencer's bench and flow rows are not built yet.

Block budgets of the plan, from the same runs (rows of the macro's configuration):

| Row | Limit | tt | slow_cold | fast_hot | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| | | schematic | | | extracted | | | |
| Held Q_out current | at most 0.15 mA | 0.105 | 0.093 | 0.116 | 0.105 | 0.093 | 0.116 | met |
| Current into vb while trig is low | at most 0.1 uA | 0.0001 | 0.0001 | 0.0001 | 0.0124 | 0.0141 | 0.0107 | met |
| 20 to 80 % rise of vb | at most 30 ps | 14.4 | 18.9 | 12.7 | 17.6 | 22.4 | 15.6 | met |
| Lowest Schmitt tail voltage | at least 0.2 V | 0.291 | 0.221 | 0.368 | 0.292 | 0.221 | 0.367 | met |
| Lowest VCE of a conducting Schmitt pair device | at least 0.4 V | 0.476 | 0.483 | 0.463 | 0.481 | 0.488 | 0.466 | met |
| Logic supply power at 50 MHz, kit transistor-level cells | at most 0.064 mW | 0.0086 | 0.0075 | 0.0102 | 0.0086 | 0.0075 | 0.0102 | met |


Each drawn block also has a configuration of its own with one row on that block alone, simulated on its extracted layout with the top's wire loads on its outputs (`signoff run signoff/BLOCK.toml -j 3`, every one ending SIGNOFF PASS on the tree of the last commit). The bias mirror meets its row at slow_cold by 0.02 ns only.

| Block | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Schmitt trigger | Hysteresis at the input base (trip currents times the base network's resistance) | 30 to 80 mV | 59.6 | 71.8 | 43.5 |
| spike mirror | Lower 10-dB edge of the spike through the ideal shaper | at least 3.1 GHz | 3.85 | 3.53 | 4.04 |
| output stage | Ring frequency of out after a spike | 5.6 to 6.9 GHz | 5.94 | 5.68 | 6.24 |
| bias mirror | Last time after en at which an output is outside 2 % of its final value | at most 15 ns | 14.08 | 14.98 | 12.72 |

What is not met or not built yet is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints. The block benches at the crossings of the ranges are in [doc/crossings.md](doc/crossings.md), the design failures met on the way in [doc/design_notes.md](doc/design_notes.md), and the review findings with the runs that cover them in [doc/design_review.rst](doc/design_review.rst).

![Pulse and line spectrum at tt, extracted](doc/pulse_tt.png)

The pulse plots are made by `python3 scripts/plot_pulse.py build/signoff/pomspike/spec/pulse/tt doc/pulse_tt.png extracted` (and likewise for slow_cold) from the sign-off run above.

## Drawn core

`make layout` draws the four leaf blocks with one KLayout script (layout/core.py) from the kit's PCells and writes build/layout/BLOCK.gds. Each block is its own cell with every port labelled on Metal3, and the wires are drawn block by block. The Schmitt pair, its loads, its base and feedback resistors and its base capacitors are mirrored about one axis, the bias mirror's PMOS and NMOS units are interdigitated with dummies at both ends, and every mirror device, T3 and Q_out among them, is drawn in one orientation. The coil stays outside the core as its lumped model. `make layout-lvs` runs the kit's KLayout LVS deck on every block and fails on any mismatch, and `signoff` adds the kit's DRC, its own LVS and the extraction that every row above simulates.

| Block | Area | Picture |
|---|---|---|
| Schmitt trigger | 9788 um2 | ![Schmitt trigger](doc/layout_schmitt.png) |
| spike mirror | 217 um2 | ![spike mirror](doc/layout_spike.png) |
| output stage | 7132 um2 | ![output stage](doc/layout_shaper.png) |
| bias mirror | 3203 um2 | ![bias mirror](doc/layout_bias.png) |

The pictures are made by `make layout-png` (scripts/layout_png.py).

## Set-up

The project needs the machine's ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, Yosys, KLayout with its Python module in `$PYTHON_EXE`, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. Until then it ends SIGNOFF OPEN, with every open item on the pending list.

Simulate the macro at tt on the extracted blocks (pulse, wake and sine benches) and its power-down at fast_hot, and print their figures:

    make sim

Run the tests (the measurement package, the sequencer in Icarus and through d_cosim, the logic's transistor-level netlist, the CDL writer and the crossings table):

    make test

`make signoff` draws the blocks, runs the kit's KLayout LVS and then every configuration in signoff/, as CI does in `.ci/run`. `make crossings` runs the block benches at the crossings of the supply, temperature and process ranges, outside CI, and writes [doc/crossings.md](doc/crossings.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: schmitt, spike, shaper, bias, inductor, the sequencer wrapper and the top `pomspike` |
| layout/ | the KLayout script that draws the four leaf blocks |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks: pulse, wake, sleep, sine, the macro's block benches spike and schmitt, logic (the sequencer's power on kit cells), and the drawn blocks' own benches (schmitt_hysteresis, spike_mirror, output_stage, bias) |
| measure/ | the Python measurements that the benches call as post scripts |
| scripts/ | synthesis of the sequencer to kit cells, its SPICE netlist generator, the CDL writer and KLayout LVS wrapper, the layout and pulse plot scripts, and the crossings table |
| signoff/ | the locked limits, the macro's and each drawn block's configuration, and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design notes, the review table, the crossings table and plots |
