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
| `pulse` | `out.txt` (v(out)), `trig.txt` (v(trig)), `supply.txt` (v(vcc), i(vcc source)), `vce.txt` (one VCE per npn13G2) | `--settled 4`, `--amp-min-mv 70` | `amp_pp_mv`, `amp_ok`, `bw10_ghz`, `f10_low_ghz`, `f10_high_ghz`, `mask_margin_db`, `gps_margin_db`, `vce_peak_v`, `count_error`, `power_mw` |
| `wake` | `wake.txt` (v(out), v(en), v(trig)), `vce.txt`, `sq.txt` (v(sq_cmos)) | `--split NS` (required) | `wake_ns`, `pulse_error_pct`, `wake_c3_ns`, `wake_c1_ns`, `pulse_error_c3_pct`, `pulse_error_c1_pct`, `vce_peak_v`, `clock_min_ns` |
| `wake-phase` | `wake.txt` as for `wake`, `sq.txt` (v(sq_cmos)) | | `wake_ns`, `pulse_error_pct`, `first_edge`, `first_clock_edge`, `clock_min_ns` |
| `sleep` | `sleep.txt` (i(macro vcc source), i(logic supply source)) | `--window 40` (ns) | `idd_ua`, `logic_leak_ua`, `macro_idd_ua` |
| `sine` | `out.txt`, `trig.txt` as for `pulse` | `--settled 4` | `amp_pp_mv`, `count_error` |
| `spike` | `spike.txt` (i(collector of the output device), v(drive)) | `--window-ns 3`, `--inductance`, `--capacitance`, `--r-load`, `--r-out` | `spike_fwhm_ps`, `spike_peak_ma`, `spike_hold_ma`, `f10_low_ghz`, `f10_high_ghz` |

## How the figures are taken

Trigger edges are the interpolated rising crossings through the middle of the trigger's swing (the `sine` bench uses the sine's mean over the settled periods instead). An edge only counts after the trigger has dropped 5 % of its swing below the level, so ringing smaller than that at the pin gives one edge. The settled train is the last `--settled` whole periods between edges.

A burst is a run of samples whose distance from the rest level exceeds 25 % of the settled peak, where samples less than 1 ns apart belong to the same burst. The rest level is the median of the window, and the settled peak is half the largest peak-to-peak of the settled periods. The amplitude is the smallest peak-to-peak over the settled periods, and `count_error` counts the settled periods without exactly one burst. A burst belongs to the period it starts in.

The spectrum is taken over the last settled period. It is resampled on at least 2^14 uniform points and each line k/T gets the power 2|c_k|^2/50 ohm in dBm. A line is narrower than 1 MHz, so its dBm is compared directly with the dBm/MHz masks below. The 10-dB edges are the lowest and highest lines within 10 dB of the strongest.

| Figure | Limit | Band |
|---|---|---|
| `mask_margin_db` | -41.3 dBm | 3.1 to 10.6 GHz |
| `gps_margin_db` | -75.3 dBm | 0.96 to 1.61 GHz |

Power is the mean of -v(vcc) i(source) over the settled periods. For `wake`, the run holds two cases, code 3 before the split time and code 1 after it. Each case takes the last rising edge of en, the peak-to-peak of the last whole trigger period as the settled amplitude, and every burst after the edge. A burst that runs into the end of the file is left out because it is cut short. The bench reports the worse case of c3 and c1 as `wake_ns` and `pulse_error_pct`. `clock_min_ns` is the shortest high or low of sq_cmos between two crossings of its mid-swing that both lie within one stretch of en high (from a rising to the next falling crossing of en's mid-swing, or to the end of the file), so a clock pulse that the sequencer could count but that is far shorter than a period shows there.

`wake-phase` takes its one wake in the same way. `first_edge` and `first_clock_edge` count the rising edges of trig and of sq_cmos after the en edge, up to the one nearest the start of the first burst, and the run fails when that edge lies more than 2 ns from it. `clock_min_ns` is taken as for `wake`, from the en edge to the end of the file.

The `spike` window starts 0.2 ns before the drive's first rise through its midpoint. The baseline is the current at the window start, the width is measured at half the height above it, and the hold is the current at the window end. The 10-dB edges of this bench come from the single pulse that the current makes through the shaper

    v_out/i = R_o (s^2 L C + s R_L C) / (s^2 L C + s (R_o + R_L) C + 1)

with L = 4.9 nH, C = 132 fF, R_L = 18.5 ohm and R_o = 50 ohm by default, from a zero-padded FFT with 10 MHz resolution or finer.

## The model's figures

The model bench (scripts/model_bench.py) is a command bench, not a post script, but it uses this package. `benches.model_pulse_bench` takes the pulse bench's train figures from the model's run, which has no supply or VCE files. `model_fit.ring_figures` reads the output stage's free ring after the spike: its frequency from the zero crossings over three whole cycles, its decay from a straight line through the log of each half cycle's extremum. `model_fit.fit_shaper` then finds the series capacitance and coil loss whose ring pole matches, with the coil, the node's capacitance and the tap's feed held. `spectrum.density_dbm_per_mhz` sums the power of a long record in each whole 1 MHz band for the on-off train, and `spectrum.density_margin` compares it with a mask.

## Trying it

`measure.synthetic` builds Gaussian bursts, square triggers and current spikes with known figures and writes them in the `wrdata` format. The tests in `tests/test_measure_*.py` use it, and it is handy for checking a bench's post script before the circuit runs.
