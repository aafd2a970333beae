# pomspike

pomspike is an impulse-radio UWB pulse generator, a hard macro in IHP SG13G2 for the transmitter of a duty-cycled medical implant. Each rising edge of a 50 MHz trigger clock gives one Gaussian-enveloped burst of a few cycles near 6 GHz into a balanced port, out and outb into 50 ohm each, and the data pin sets the burst's polarity (biphase modulation): data at 1 fires side A into out, data at 0 side B into outb. Between bursts the macro sleeps, and after enable it blanks a pin-set number of trigger edges while its bias settles, so that no runt pulse leaves. Every block is on transistors, and the four analog leaf blocks (Schmitt trigger, spike mirror, output stage and bias mirror) are drawn from the kit's PCells and simulated after extraction. A Verilog-A model, fitted at each corner from the block benches, carries the records too long for the sign-off run. The [datasheet](doc/datasheet.md) has every figure, its plots and how each was made.

```
  blank[1:0] ──> sequencer (SystemVerilog) <── sq_cmos ─────────────┐
  data ──NAND en──> │ arm_a, arm_b: clamps and kick windows          │
  trig ──C──> Schmitt trigger ──> CMOS copies ──> 0.8 ns window ──> Maa ──> vba ──> Q_out A ── lca ──┬── C_s 108 fF ── out  (50 ohm)
                 ^                                          └─────> Mab ──> vbb ──> Q_out B ── lcb ──┬── C_s 108 fF ── outb (50 ohm)
                 │                              Ck 600 fF, charged to vdrv    spike diodes (R CBE)   two 4.9 nH coils to tap, outside
  iref ──> bias mirror (replica, drive rail at 1.4 VBE, tap feed 3.6 kohm, 4 pF and 0.1 mA bleed, power-down switches) <── en
```

The bipolar Schmitt trigger turns the AC-coupled trigger into a clean edge. A quarter of each trigger edge reaches the pair's input base, the pair swings its collectors by 0.18 V, and cross-coupled resistors from the collectors to the opposite bases give it about 60 mV of hysteresis. The spike is driven by charge. A kick capacitor Ck, charged to a drive rail at 1.4 VBE from the bias mirror, is dumped into the spike node vb through a switch that the trigger's CMOS copies open for about 0.8 ns at each rising edge, and only while the sequencer has armed the macro. vb is the collector of a diode-connected npn13G2 with a resistor in its base, so it overshoots until the diode's base catches up (the R times CBE time constant), and the output device Q_out, mirrored from that diode, conducts a current spike of about 96 ps at tt (extracted, spike bench of the clean-clone CI run at c213edb). The spike rings the series RLC shaper (Q about 4.3 at 6.05 GHz, output-stage bench of the same run) into the 50 ohm load. The spike's charge is Ck times the rail less vb's level, both set by a VBE, so the amplitude holds within a few percent over the supply, and the drive draws from vcc only the charge that it moves, for about 18 pJ a pulse at tt. Each coil hangs from a common tap about 0.48 V under vcc to keep the output device's VCE low. While trig is low, vb is held at 0 V, so every spike starts from the same state. After en the restoring stage is held in its low state until a kit flop clocked by the trigger lets it go at the first rising edge after a 13 ns RC hold, so the trigger's base networks settle before the sequencer sees an edge and its first clock high is a whole half period.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.2 to 1.35 V | analog core and logic |
| vss | ground | 0 V | |
| trig | input | 0 to vcc, 50 MHz | AC coupled into the Schmitt trigger through 66 fF, and the clock of the wake release's kit flop; about 50 fF at the pin |
| en | input | CMOS | low is power-down; asynchronous to trig |
| blank[1:0] | input | CMOS, static | code c: the first pulse leaves on trigger edge max(c, 1) + 1, counted from the edge where the wake release lets go |
| iref | input | 20 uA into the pin while en is high | from the system's own reference supply; switch it off while en is low, since the pin sinks it to vss in power-down |
| data | input | CMOS | polarity of the next pulse, 1 fires side A (out); registered at the falling trigger edge before the pulse; may toggle in power-down |
| out | output | AC coupled | side A, into an external 50 ohm load to vss |
| outb | output | AC coupled | side B, as out |
| lca, lcb, tap | coils | - | the two 4.9 nH coils (Q 10) from lca and lcb to the common tap, outside the macro; the connection from the coils' common node to the tap pin is in series with the shaper's loop, and every figure here assumes that it adds no resistance |

## Results

The figures below come from the `signoff run signoff/pomspike.toml` of a clean-clone CI run at commit c213edb, on the four drawn blocks extracted with their wiring capacitance; its configuration ended SIGNOFF OPEN, with balance_spread as the one missed row, which is on the pending list. (That CI run itself failed afterwards in the faults check on a race between two layout builds, since fixed; see the design notes.) The interface cells and the logic are the kit's own SPICE netlists, so signoff labels the macro's rows "on the schematic" although the analog blocks in them are extracted. Corners: tt (1.275 V, 27 C), slow_cold (ss, 1.2 V, 0 C, wcs passives) and fast_hot (ff, 1.35 V, 70 C, bcs passives). The specification's rows are judged at out with data at 1 and outb terminated in 50 ohm. The [datasheet](doc/datasheet.md) has every row at each corner, schematic beside extracted, the power by block, the amplitude against supply, the model's fit, the mismatch statistics, the long records and the plots.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Pulse amplitude at out, peak to peak | at least 70 mV | 141.3 | 126.4 | 123.4 |
| Lower and upper 10-dB edges | 3.1 to 10.6 GHz | 4.15, 7.90 | 3.65, 7.25 | 4.55, 8.50 |
| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | at least 0 dB | 6.6 | 7.2 | 8.3 |
| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (stretch) | at least 0 dB | 3.2 | 0.3 | 8.0 |
| Peak VCE of any npn13G2 while pulsing (project row at 1.40 V) | at most 1.5 V | 1.17 | 1.16 | 1.25 |
| Supply power at 50 MHz, both sides drawn (project rows at 1.0 and 0.935 mW) | at most 4 mW | 0.905 | - | - |
| Energy a pulse | - | 18.1 pJ | 15.3 pJ | 21.7 pJ |
| Amplitude at 1.2 and 1.35 V against 1.275 V, largest shift (project row) | within 10 % | 3.8 % | 7.0 % | 1.8 % |
| Power-down current from vcc, trigger and data toggling, not counting the reference, which is to be switched off in power-down (project row at 0.5 uA) | at most 2 uA | - | - | 0.49 |
| Enable to first pulse | at most 100 ns | 73.0 | 93.1 | 73.0 |
| Largest pulse error after enable | at most 10 % | 0.09 | 0.15 | 0.20 |
| Amplitude, mean less three sigma of 40 mismatch samples | at least 70 mV | - | 109.3 | - |
| Model amplitude against the macro's | at most 10 % | 1.0 | 0.6 | 2.6 |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | - | - |
| Sequencer flow: routing violations, setup and hold slack | 0, at least 0 ns | 0, 4.94 ns, 0.185 ns | - | - |
| Amplitude with a -15 dBm sine trigger (stretch) | at least 70 mV | under 0.001 | under 0.001 | under 0.001 |
| Balanced port: smaller peak-to-peak of out - outb over the two polarities (project row) | at least 70 mV | 149.1 | 135.3 | 128.7 |
| Balance of the two polarities (project row) | at most 5 % | 0.20 | 0.11 | 0.44 |
| Random-data spectrum's gain over the unmodulated train's margin (project row) | at least 12 dB | 15.3 | 15.2 | 15.3 |
| Polarity errors over the pattern 1 1 0 0 1; stray pulses after en falls (project rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Balance, mean plus three sigma of 40 mismatch samples (project row) | at most 10 % | - | 17.0 (missed) | - |
| Random-data gain, mean less three sigma of 40 mismatch samples (project row) | at least 10 dB | - | 11.1 | - |

Every row of the specification is met at every corner except the sine-trigger stretch row, which gates nothing. Two rows fail once the resistance of the tap return path, which the extraction leaves out, is added: the amplitude at ss, 1.2 V, 70 C and the lower 10-dB edge at slow_cold (tap_return_path on the pending list). Of the balanced port's project rows, only the balance over mismatch is missed: every npn13G2 instance draws its own area mismatch, and the spike diode's units set each side's spike, so the two sides differ by up to 17 % at three sigma although each corner's balance is under 0.5 %; the three attempts are in the design notes. The spike is driven by a kick capacitor charged to a VBE-referenced rail, so the pulse costs about 18 pJ at tt and its amplitude moves by at most 7.0 % over the supply range at any corner. Enable to the first pulse is about 93 ns at slow_cold, where the wake bench raises en so that the wake release passes over the next trigger edge, and about 73 ns at tt and fast_hot, where the release takes it; the latest first pulse misses the plan's 90 ns, which is on the pending list (table [Wake phases](doc/wake_phases.md)). Each drawn block also has its own configuration with one row on that block alone (`signoff run signoff/BLOCK.toml`), and each of the four ended SIGNOFF PASS in the same CI run. What is still open is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints. The block benches and the macro's pulse bench at the crossings of the ranges are in [doc/crossings.md](doc/crossings.md) (single-ended macro, not rerun since), the wakes at many enable phases in [doc/wake_phases.md](doc/wake_phases.md), the bench steps and lengths against 2 ps runs in [doc/bench_steps.md](doc/bench_steps.md), the design failures met on the way in [doc/design_notes.md](doc/design_notes.md), and the review findings with the runs that cover them in [doc/design_review.rst](doc/design_review.rst).

![Pulse and line spectrum at the three corners, extracted](doc/pulse_extracted.png)

## Drawn core

`make layout` draws the four leaf blocks with one KLayout script (layout/core.py) from the kit's PCells and writes build/layout/BLOCK.gds. Each block is its own cell with every port labelled on Metal3, and the wires are drawn block by block. The Schmitt pair, its loads, its base and feedback resistors and its base capacitors are mirrored about one axis, its two sides' window gates, arms and steering switches are drawn from the same devices in one orientation, the bias mirror's PMOS units (replica, drive rail and its wake feed) are placed about a middle tie with dummies at the ends of each half, the drive rail's divider is drawn in matched pieces, and every mirror device, T3 and Q_out among them, is drawn in one orientation. The spike diode and Q_out are four unit devices each, and both output halves are instances of the same two cells. The tap feed, its 4 pF and the bleed are drawn in the bias mirror. The coils stay outside the core as their lumped model. `make layout-lvs` runs the kit's KLayout LVS deck on every block and fails on any mismatch, and `signoff` adds the kit's DRC, its own LVS and the extraction that every row above simulates.

Areas are signoff's figures in the clean-clone CI run at c213edb.

| Block | Area | Picture |
|---|---|---|
| Schmitt trigger | 17171 um2 | ![Schmitt trigger](doc/layout_schmitt.png) |
| spike mirror | 285 um2 | ![spike mirror](doc/layout_spike.png) |
| output stage | 1200 um2 | ![output stage](doc/layout_shaper.png) |
| bias mirror | 16006 um2 | ![bias mirror](doc/layout_bias.png) |

The pictures are made by `make layout-png` (scripts/layout_png.py).

## The macro drawn whole

`make macro` assembles the whole macro as one placeable block (layout/macro.py, build/layout/pomspike.gds): the four drawn blocks, the kit's interface cells and the sequencer's routed block from the stock flow, wired on Metal4 and Metal5 with the supply on TopMetal2 straps and every port on the edge. Each spike mirror abuts its output stage with T3 beside Q_out in one orientation, and the two halves mirror each other about one axis. It is 270 um by 230 um (62,100 um2). `signoff run signoff/macro.toml` holds its DRC, its LVS against the macro's whole netlist (scripts/macro_netlist.py, the sequencer as the flow's routed kit cells), its LEF abstract (scripts/write_lef.py, build/lef/pomspike.lef) and one row, the pulse bench's amplitude at out on the whole extracted macro with its sequencer on transistors (benches/macro_pulse.sp), and `make layout-lvs` runs the kit's KLayout LVS of the whole macro as well. views/pomspike.v is its black box for a chip's netlist. The pins are listed in the datasheet (Layout, The macro drawn whole).

The specification's rows in signoff/pomspike.toml are judged on the four extracted blocks with the loads between blocks written into circuits/pomspike.sp from the assembled macro's extraction by scripts/top_loads.py (`make macro-wires`), not with the sequencer on transistors, whose benches would not fit CI's time.

With the loads between blocks from the assembled macro's extraction, the clean-clone CI run at d79194a gave, beside the estimated loads of the run at c213edb above. In every row the four analog blocks are extracted (devices and wiring capacitance); the kit's interface cells run from their SPICE netlists and the sequencer in d_cosim, which is why signoff labels these rows 'on the schematic', except in the second row, where the whole macro is extracted and the sequencer runs as its routed kit cells:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Pulse amplitude at out (extracted top wiring) | at least 70 mV | 139.7 | 123.8 | 122.6 |
| Pulse amplitude at out, whole extracted macro with its sequencer on transistors (signoff/macro.toml) | at least 70 mV | 134.3 | 118.4 | 118.1 |
| Lower and upper 10-dB edges | 3.1 to 10.6 GHz | 4.15, 8.00 | 3.65, 7.35 | 4.55, 8.70 |
| Margin to -41.3 dBm/MHz; to -75.3 dBm/MHz (stretch) | at least 0 dB | 7.0; 3.4 | 7.6; 0.5 | 8.6; 8.2 |
| Peak VCE while pulsing; through sleep and wake | at most 1.5 V | 1.16; 1.28 | 1.16; 1.20 | 1.24; 1.35 |
| Supply power at 50 MHz; power-down current from vcc, reference not counted | at most 4 mW; 2 uA | 0.909 mW | - | 0.49 uA |
| Enable to first pulse; largest pulse error after enable | at most 100 ns; 10 % | 73.0; 0.17 | 93.1; 0.11 | 73.0; 0.12 |
| Amplitude, mean less three sigma of 40 mismatch samples | at least 70 mV | - | 106.2 | - |
| Model amplitude against the macro's | at most 10 % | 0.6 | 0.9 | 2.3 |
| Balanced port: smaller amplitude; balance; random-data gain (project rows) | 70 mV; 5 %; 12 dB | 147.4; 0.24; 15.3 | 132.6; 0.08; 15.2 | 128.0; 0.32; 15.3 |
| Balance, mean plus three sigma; gain, mean less three sigma (project rows) | 10 %; 10 dB | - | 18.0 (missed); 11.0 | - |

Every other row held as well, and the configurations ended as before: pomspike SIGNOFF OPEN with balance_spread as its one missed row, each block and the macro's own configuration SIGNOFF PASS. That CI run took 1432 s, and the one at b3b4b72, with the other configurations below pomspike's priority, 1335 s, both over the 20 minutes that CI must stay under. The clean-clone CI run at 07e2b13 gave the same figures for the rows of this table, but for the model's agreement, 0.58, 0.88 and 2.12 % at tt, slow_cold and fast_hot, since the spike bench that the model is fitted from now takes its spike at the first rising edge of a trigger that starts high; its configurations ended the same way, with side B's planted fault now caught by the spike bench's spike_balance row (0.17, 0.15 and 0.12 % at tt, slow_cold and fast_hot; 18.7 to 21.3 % with the fault), and took 2930 s on a machine that runs a pulse bench more than twice as slowly; CI's time is on the pending list.

![The assembled macro](doc/layout_macro.png)

## Set-up

The project needs the machine's ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, Yosys, OpenVAF, OpenROAD with the stock flow under `$FLOW_HOME`, KLayout with its Python module in `$PYTHON_EXE`, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or later, and `signoff`, the project's sign-off tool. The Python packages that the measurements, scripts and tests import (numpy, scipy, matplotlib, pytest and pytest-xdist, which runs the test files side by side) are declared in requirements.txt, and `make sim`, `make test` and CI install them from it. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. Until then it ends SIGNOFF OPEN, with every open item on the pending list.

Simulate the macro at tt on the extracted blocks (pulse, wake and sine benches) and its power-down at fast_hot, and print their figures:

    make sim

Run the tests (the measurement package, the model and its fit, the sequencer's testbenches in Icarus and through d_cosim, the logic's transistor-level netlist, the CDL writer and the table scripts):

    make test

`make all` builds the sequencer for d_cosim, its netlist on the kit's cells and the model (`make model`, build/model/pomspike.osdi). `make signoff` draws the blocks, routes the sequencer through the flow, writes the whole netlist and then runs every configuration in signoff/ side by side (scripts/signoff_all.sh): pomspike's at once, the macro's as soon as the kit's KLayout LVS of the blocks and of the whole macro and the macro's LEF are built beside it, and the blocks' at a lower priority. CI (`.ci/run`) runs it beside `make test`. `make sequencer-flow` runs the sequencer through the stock OpenROAD flow alone.

Outside CI, `make crossings` runs the block benches and the macro's pulse bench at the crossings of the supply, temperature and process ranges and writes [doc/crossings.md](doc/crossings.md), `make wake-phases` runs single wakes at many enable phases and writes [doc/wake_phases.md](doc/wake_phases.md), `make long-records` runs the model's on-off train and its supply and temperature sweeps, `make power-items` the supply current by block, `make step-check` the comparison of the wake and sine benches' steps and lengths with 2 ps runs ([doc/bench_steps.md](doc/bench_steps.md), whose pulse section is the earlier one on the schematics), `make pulse-step-check` the same for the pulse bench on the extracted blocks ([doc/pulse_bench_steps.md](doc/pulse_bench_steps.md)), `make macro-step-check` for the whole macro's pulse bench ([doc/macro_bench_steps.md](doc/macro_bench_steps.md)), and `make datasheet` remakes every run, table and plot of the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: schmitt, spike, shaper, bias, inductor, the sequencer wrapper and the top `pomspike` |
| layout/ | the KLayout script that draws the four leaf blocks |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the Verilog-A model of the macro, and the event model around the sequencer for its testbench |
| benches/ | ngspice decks: pulse, supply (vcc stepped in one train), wake, wake_phase, sleep, sine, power_items (supply current by block), the macro's block benches spike and schmitt, logic (the sequencer's power on kit cells), jitter, the model's pulse and train decks, and the drawn blocks' own benches (schmitt_hysteresis, spike_mirror, output_stage, bias); benches/sequencer/ holds the sequencer's testbench and reset test |
| measure/ | the Python measurements that the benches call as post scripts, and the model's fit |
| scripts/ | the model bench, the sequencer's bench and flow scripts, synthesis of the sequencer to kit cells and its SPICE netlist generator, the CDL writer and KLayout LVS wrapper, the plot scripts, the bench step comparison, and the datasheet's, crossings' and wake phases' table scripts |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| signoff/ | the locked limits, the macro's and each drawn block's configuration, and the pending list |
| crossings/, records/ | the configurations of the crossings, wake-phase, long-record and jitter runs, outside CI |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design notes, the review table, the crossings and wake-phase tables and plots |
