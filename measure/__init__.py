"""Measurements on the waveforms written by the pomspike benches."""

from .biphase import (disabled_windows, edge_polarity, polarity_errors, pulse_pair,
                      random_data_bands, settled_pulse, stray_pulses)
from .pulse import (Burst, Periods, Spike, Wake, bursts, mean_current, peak_to_peak, peak_vce,
                    period_figures, rising_edges, settled_edges, spike_figures, supply_power,
                    wake_figures)
from .spectrum import (GPS_MASK, UWB_MASK, Lines, Shaper, line_spectrum, mask_margin,
                       pulse_edges, shaped_pulse, ten_db_edges)
from .waves import Waveform, WaveformError, read_wrdata, require_span, window_mean
