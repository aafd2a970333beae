# pomspike

pomspike is an impulse-radio UWB pulse generator, a hard macro in IHP SG13G2 for the transmitter of a duty-cycled medical implant. Each rising edge of a 50 MHz trigger clock gives one Gaussian-enveloped burst of a few cycles near 6 GHz into a 50 ohm port. Between bursts the macro sleeps, and after enable it blanks a pin-set number of trigger edges while its bias settles, so that no runt pulse leaves. This is the first cut: every block is on transistors and judged from its schematic. Nothing is drawn yet.

```
  blank[1:0] ──> sequencer (SystemVerilog) <── sq_cmos ──┐
                    │ arm ─> clamp                        │
  trig ──C──> Schmitt trigger ──> CMOS copies ──> steered 0.5 mA ──> vb ──> Q_out ── lc ──┬── C_s ── out (50 ohm)
                 ^                                         ^         spike diode (R CBE)  L 3.8 nH to tap
  iref ──> bias mirror (replica, pmos and nmos lines, power-down switches) <── en        tap: 750 ohm, 4 pF, 0.27 mA bleed
```

The bipolar Schmitt trigger turns the AC-coupled trigger into a clean edge. Its CMOS restoring stage steers a bias-defined current into the spike node vb, where a diode-connected npn13G2 with a resistor in its base (the R times CBE time constant) lets vb overshoot for about 70 ps. The output device Q_out, mirrored from that diode, conducts a current spike that rings the series RLC shaper into the 50 ohm load. The coil hangs from a tap about 0.2 V under vcc to keep the output device's VCE low. While trig is low, vb is held at 0 V, so every spike starts from the same state.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.2 to 1.35 V | analog core and logic |
| vss | ground | 0 V | |
| trig | input | 0 to vcc, 50 MHz | AC coupled inside, 40 fF |
| en | input | CMOS | low is power-down; asynchronous to trig |
| blank[1:0] | input | CMOS, static | code c: the first pulse leaves on trigger edge max(c, 1) + 1 after en |
| iref | input | 20 uA into the pin | from the system's own reference supply |
| out | output | AC coupled | into an external 50 ohm load |

## Results

Every figure below is from the schematic with estimated wire loads, from one run of `signoff run signoff/pomspike.toml` in a clean clone of commit 0868f7e, whose circuits and benches this tree keeps unchanged (the run leaves its table in build/signoff/pomspike/spec/table.md). Corners: tt (1.275 V, 27 C), slow_cold (ss, 1.2 V, 0 C) and fast_hot (ff, 1.35 V, 70 C).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Pulse amplitude, peak to peak | at least 70 mV | 124.5 | 86.8 | 150.6 | met |
| 10-dB bandwidth | at least 2.5 GHz | 5.20 | 4.75 | 6.00 | met |
| Lower 10-dB edge | at least 3.1 GHz | 3.80 | 3.20 | 4.20 | met |
| Upper 10-dB edge | at most 10.6 GHz | 9.00 | 7.95 | 10.20 | met |
| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | at least 0 dB | 9.5 | 12.0 | 8.9 | met |
| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz (stretch) | at least 0 dB | 5.3 | 3.5 | 8.3 | met |
| Peak VCE of any npn13G2 while pulsing | at most 1.5 V | 1.16 | 1.11 | 1.31 | met |
| Missed or extra pulses over the settled train | 0 | 0 | 0 | 0 | met |
| Supply power at 50 MHz, macro (the logic's own row below adds 0.009 mW) | at most 4 mW (tt) | 1.69 | - | - | met |
| Power-down current, trigger running | at most 2 uA (fast_hot) | - | - | 0.64 | met |
| Enable to first pulse | at most 100 ns | 74.3 | 74.3 | 74.2 | met |
| Largest pulse error after enable | at most 10 % | 0.16 | 0.29 | 0.14 | met |
| Share of 40 mismatch samples over 70 mV | at least 39 of 40 (slow_cold) | - | 40 of 40 | - | met |
| Amplitude with a -15 dBm sine trigger (stretch) | at least 70 mV | 0.001 | 0.002 | 0.001 | missed (stretch, listed) |
| Peak VCE through sleep and wake (own row) | at most 1.5 V | 1.28 | 1.20 | 1.35 | met |

Units are those of the limit column. The model row, the sequencer's bench and flow rows are not built yet.

Block budgets of the plan, from the same run:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Held Q_out current | at most 0.15 mA | 0.107 | 0.095 | 0.118 | met |
| Current into vb while trig is low | at most 0.1 uA | 0.00006 | 0.00005 | 0.00012 | met |
| 20 to 80 % rise of vb | at most 30 ps | 19.5 | 26.5 | 15.5 | met |
| Lowest Schmitt tail voltage | at least 0.2 V | 0.183 | 0.111 | 0.267 | missed (listed) |
| Logic supply power at 50 MHz, kit transistor-level cells (own row) | at most 0.064 mW | 0.0086 | 0.0075 | 0.0102 | met |
| Spike FWHM (spike bench, no row) | 60 to 80 ps in the plan | 84 | 110 | 63 | missed at tt and slow_cold (listed) |
| 10-dB edges of the spike through the ideal shaper (spike bench, no row) | inside 3.1 to 10.6 GHz | 3.49 to 9.18 | 2.98 to 8.27 | 3.78 to 10.24 | low edge under 3.1 GHz at slow_cold (listed) |

What is not met or not built yet is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints. The design failures met on the way are in [doc/design_notes.md](doc/design_notes.md), and the review findings with the runs that cover them in [doc/design_review.rst](doc/design_review.rst).

![Pulse and line spectrum at tt](doc/pulse_tt.png)

## Set-up

The project needs the machine's ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. Until then it ends SIGNOFF OPEN, with every open item on the pending list.

Simulate the macro at tt (pulse, wake and sine benches) and its power-down at fast_hot, and print their figures:

    make sim

Run the tests (the measurement package, the sequencer in Icarus and through d_cosim, and the logic's transistor-level netlist):

    make test

`make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: schmitt, spike, shaper, bias, inductor, the sequencer wrapper and the top `pomspike` |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks: pulse, wake, sleep, sine, the block benches spike and schmitt, and logic (the sequencer's power on kit cells) |
| measure/ | the Python measurements that the benches call as post scripts |
| scripts/ | synthesis of the sequencer to kit cells, its SPICE netlist generator, and the plot script |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | design notes, the review table and plots |
