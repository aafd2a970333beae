# measure

The benches write their waveforms with ngspice `wrdata` and hand them to this package, which prints the figures that signoff judges. A bench names it as its post script:

```
post = "python3 -m measure pulse --settled 4"
```

The script reads the files from `$SIGNOFF_DIR` (or `--dir`), prints only `name = number` lines on stdout and exits non-zero with a message on stderr when anything is wrong. Every figure is computed before the first is printed, so a failed run never leaves half a set in the log.

## Writing the files

Set both options before the first `wrdata` in the deck's control block:

```
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
wrdata supply.txt v(vcc) i(vvcc)
```

Columns are read by position after the time column, and the header is only checked for being text. Note that ngspice folds a vector starting with a minus sign into the one before it (`wrdata f v(a) -i(v1)` writes one column, `v(a)-i(v1)`), so we write the raw current and let the script flip the sign.

The reader rejects a missing or empty file, a header without rows, a row of the wrong width, a last line without its newline, a non-numeric token, NaN or inf, time running backwards, a repeated time column (no `wr_singlescale`) and a file with fewer columns than the bench needs. Repeated time points are dropped, keeping the first.

## Benches

| Bench | Files (columns after time) | Options | Figures |
|---|---|---|---|
| `pulse` | `out.txt` (v(out)), `outb.txt` (v(outb)), `trig.txt` (v(trig)), `data.txt` (v(data)), `supply.txt` (v(vcc), i(vcc source)), `vce.txt` (one VCE per npn13G2) | `--settled 4`, `--amp-min-mv 70` | `amp_pp_mv`, `amp_ok`, `bw10_ghz`, `f10_low_ghz`, `f10_high_ghz`, `mask_margin_db`, `gps_margin_db`, `vce_peak_v`, `count_error`, `power_mw`, `energy_pj`, then the balanced port's figures below |
| `train` | `out.txt`, `trig.txt`, `data.txt` as for `pulse`, up to just past the first edge expecting polarity 0 | `--settled 4` | `amp_pp_mv`, `bw10_ghz`, `f10_low_ghz`, `f10_high_ghz`, `mask_margin_db`, `gps_margin_db`, `count_error`, over the same train as `pulse` |
| `wake` | `wake.txt` (v(out), v(en), v(trig)), `outb.txt` (v(outb)), `vce.txt`, `sq.txt` (v(sq_cmos)) | `--split NS` (required), `--tail NS` | `wake_ns`, `pulse_error_pct`, `wake_c3_ns`, `wake_c1_ns`, `pulse_error_c3_pct`, `pulse_error_c1_pct`, `vce_peak_v`, `clock_min_ns`, `stray_pulses` |
| `wake-phase` | `wake.txt` as for `wake`, `sq.txt` (v(sq_cmos)) | | `wake_ns`, `pulse_error_pct`, `first_edge`, `first_clock_edge`, `clock_min_ns` |
| `sleep` | `sleep.txt` (i(macro vcc source), i(logic supply source)) | `--window 40` (ns) | `idd_ua`, `logic_leak_ua`, `macro_idd_ua` |
| `sine` | `out.txt`, `trig.txt` as for `pulse` | `--settled 4` | `amp_pp_mv`, `count_error` |
| `spike` | `spike.txt` (i(collector of the output device), v(drive)) | `--window-ns 3`, `--inductance`, `--capacitance`, `--r-load`, `--r-out` | `spike_fwhm_ps`, `spike_peak_ma`, `spike_hold_ma`, `f10_low_ghz`, `f10_high_ghz` |

## How the figures are taken

Trigger edges are the interpolated rising crossings through the middle of the trigger's swing (the `sine` bench uses the sine's mean over the settled periods instead). An edge only counts after the trigger has dropped 5 % of its swing below the level, so ringing smaller than that at the pin gives one edge. The settled train is the last `--settled` whole periods between edges. On the `pulse` bench it is instead the `--settled` whole periods that end at the first edge expecting polarity 0 (see below), so every period in it fired side A.

A burst is a run of samples whose distance from the rest level exceeds 25 % of the settled peak, where samples less than 1 ns apart belong to the same burst. The rest level is the median of the window, and the settled peak is half the largest peak-to-peak of the settled periods. The amplitude is the smallest peak-to-peak over the settled periods, and `count_error` counts the settled periods without exactly one burst. A burst belongs to the period it starts in.

The spectrum is taken over the last settled period. It is resampled on at least 2^14 uniform points and each line k/T gets the power 2|c_k|^2/50 ohm in dBm. A line is narrower than 1 MHz, so its dBm is compared directly with the dBm/MHz masks below. The 10-dB edges are the lowest and highest lines within 10 dB of the strongest.

| Figure | Limit | Band |
|---|---|---|
| `mask_margin_db` | -41.3 dBm | 3.1 to 10.6 GHz |
| `gps_margin_db` | -75.3 dBm | 0.96 to 1.61 GHz |

Power is the mean of -v(vcc) i(source) over the settled periods. For `wake`, the run holds two cases, code 3 before the split time and code 1 from it to the tail time (or to the end of the file without `--tail`). Each case takes the last rising edge of en, the peak-to-peak of the last whole trigger period as the settled amplitude, and every burst after the edge. A burst that runs into the end of the file is left out because it is cut short. The bench reports the worse case of c3 and c1 as `wake_ns` and `pulse_error_pct`. `clock_min_ns` is the shortest high or low of sq_cmos between two crossings of its mid-swing that both lie within one stretch of en high (from a rising to the next falling crossing of en's mid-swing, or to the end of the file), so a clock pulse that the sequencer could count but that is far shorter than a period shows there.

`stray_pulses` counts the bursts at out and at outb that start after a falling crossing of en's mid-swing and before its next rising crossing (or the end of the file). The threshold is 5 % of the larger settled peak-to-peak of the two cases, and the rest level is the median over the low stretch. The search starts 10 ns before the fall, so the ring of a pulse that left before en fell is seen as one burst starting before the fall and is not counted.

`wake-phase` takes its one wake in the same way. `first_edge` and `first_clock_edge` count the rising edges of trig and of sq_cmos after the en edge, up to the one nearest the start of the first burst, and the run fails when that edge lies more than 2 ns from it. `clock_min_ns` is taken as for `wake`, from the en edge to the end of the file.

The `spike` window starts 0.2 ns before the drive's first rise through its midpoint. The baseline is the current at the window start, the width is measured at half the height above it, and the hold is the current at the window end. The 10-dB edges of this bench come from the single pulse that the current makes through the shaper

    v_out/i = R_o (s^2 L C + s R_L C) / (s^2 L C + s (R_o + R_L) C + 1)

with L = 4.9 nH, C = 132 fF, R_L = 18.5 ohm and R_o = 50 ohm by default, from a zero-padded FFT with 10 MHz resolution or finer.

## The balanced port

The `pulse` bench reads the polarity pattern from data.txt. The polarity expected at a rising trigger edge is data at the last falling trigger edge before it, both read at the middle of their swings, and an edge with no falling edge before it expects nothing. The pattern runs from the first edge of the specification's train to the end of the file. The run fails when no edge expects 0, when fewer than `--settled` + 1 edges expect 1 ahead of the first 0, or when no edge expecting 0 follows another expecting 0.

With d = out - outb and c = (out + outb) / 2, two settled pulses are taken over one period T, the mean edge spacing of the train. p1 is d over the train's last period, and p0 is d over the first period expecting 0 whose previous period also expected 0. The run fails when either is flat.

| Figure | Definition |
|---|---|
| `diff_amp_1_mv`, `diff_amp_0_mv` | peak-to-peak of p1 and of p0 (A1, A0) |
| `diff_amp_min_mv` | the smaller of A1 and A0 |
| `balance_pct` | abs(A1 - A0) / ((A1 + A0) / 2) x 100 |
| `cm_ratio_db` | 20 log10 of pp(c) / pp(d), the larger over the two periods |
| `unmod_diff_margin_db` | -41.3 dBm less the strongest line of p1 repeated every T into 100 ohm, 3.1 to 10.6 GHz |
| `bpsk_margin_db` | -41.3 dBm less the strongest 1 MHz band of the random-data spectrum, bands centred from 3.1 to 10.6 GHz |
| `bpsk_gain_db` | `bpsk_margin_db` - `unmod_diff_margin_db` |
| `polarity_errors` | missing, double, runt and wrong-side bursts over the pattern |
| `pattern_periods` | periods judged for `polarity_errors` |

The random-data spectrum is that of independent, equiprobable polarities. Each band [n, n + 1) MHz holds the lines of the mean pulse m = (p1 + p0) / 2 at multiples of 1/T into 100 ohm, each counted whole, and the continuous part of q = (p1 - p0) / 2,

    P_q = 2 |Q(f)|^2 / T x 1 MHz / 100 ohm

with Q the Fourier transform of q (in V s) at the band centre. The balanced load is taken to reject the common mode by 20 dB, so the lines of the mean common mode (c1 + c0) / 2 into 25 ohm (2 x 50 ohm to ground in parallel) are added at 1 % of their power. With perfect balance the lines vanish and the gain is 10 log10(1 / (T x 1 MHz)), 17 dB at 50 MHz. `biphase.random_data_bands(p1, p0, period, step, c1, c0)` computes the bands from pulses sampled every `step` from the trigger edge (`biphase.settled_pulse` takes one period off a waveform), on the same bands as `spectrum.density_dbm_per_mhz`, so a long record of a pseudo-random train can be checked against it.

For `polarity_errors`, each period runs from its edge to the next. The last may be cut short by the end of the file and is judged if it is at least 12 ns long. Bursts are found on each output as for `count_error`, with 25 % of half that output's settled peak-to-peak as the threshold (out's from the train, outb's over the p0 period), and a burst belongs to the period it starts in. On the side that should fire, a period with no burst counts 1, one with n > 1 bursts counts n - 1, and every burst under half the settled peak-to-peak counts 1 as a runt. Every burst on the other side counts 1.

## The model's figures

The model bench (scripts/model_bench.py) is a command bench, not a post script, but it uses this package. `benches.model_pulse_bench` takes the pulse bench's train figures from the model's run. That run is single-ended with data at 1 and writes no supply, VCE, outb or data file, so its train is simply the last settled periods of out.txt. `model_fit.ring_figures` reads the output stage's free ring after the spike: its frequency from the zero crossings over three whole cycles, its decay from a straight line through the log of each half cycle's extremum. `model_fit.fit_shaper` then finds the series capacitance and coil loss whose ring pole matches, with the coil, the node's capacitance and the tap's feed held. `spectrum.density_dbm_per_mhz` sums the power of a long record in each whole 1 MHz band for the on-off train, and `spectrum.density_margin` compares it with a mask.

## Trying it

`measure.synthetic` builds Gaussian bursts, square triggers, data patterns and current spikes with known figures and writes them in the `wrdata` format. The tests in `tests/test_measure_*.py` use it, and it is handy for checking a bench's post script before the circuit runs.
