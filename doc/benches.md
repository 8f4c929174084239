# Benches and measurements

What each bench and measurement script of the project does, and how its figures are made. The benches are plain
ngspice decks in `benches/` (the filter's) and `benches/blocks/` (each block's own); `signoff` runs them at each
corner and sample and judges the figures they print as `name = number`. The measurement scripts in `meas/` are
the benches' `post` steps: they read the files a deck wrote with `wrdata` and print more figures.

## Measurement scripts

### meas/data.py: reading ngspice `wrdata` files.

`wrdata FILE a b c` writes one row per point: for each vector, the scale and then the value, so a row holds
2 x (number of vectors) numbers. Anything else (a missing file, an empty file, a short row, text) is an error:
a figure is never made from a file that was not read in full.

### meas/envelope.py: amplitude of a tone against time, by a one-period lock-in.

The record is resampled on a uniform grid of `per_period` points a period; over each window of one whole
period the tone's in-phase and quadrature parts are averaged (a constant or a slow drift averages out over the
whole period), and the amplitude sqrt(I^2 + Q^2) is given at the window's centre time.

### meas/harmonics.py: harmonic distortion of a tone over whole periods of a record.

The last `periods` whole periods are resampled uniformly (256 points a period) and transformed; with a whole
number of periods the fundamental and its harmonics fall exactly on bins, so no window is needed.

### meas/response.py: band-pass response figures: centre frequency, peak and -3 dB bandwidth from sampled |H(f)|.

The centre is the peak of |H|: a parabola through the three highest samples in (log f, dB) places it between
samples. The -3 dB edges are found by linear interpolation of dB against log f on each side of the peak.

### meas/hd3.py: `hd3` bench: third harmonic of the low-pass output for a 2 MHz tone at mid code.

Reads hd3.dat (time, lp load current) and prints hd3_dbc and hd2_dbc over the last whole periods.

### meas/mid.py: `mid` bench: band-pass Q at mid code, Q = f0 / (-3 dB bandwidth of bp).

Reads mid.dat (frequency, |bp/iin|, |lp/iin|) from the run folder; prints f0_mhz, q, bp_peak_db and lp_dc_db.

### meas/noise.py: `noise` bench: input-referred current noise integrated over the band-pass centre +- 1 MHz.

Reads noise.dat (frequency, |bp / iin|, input-referred noise density in A/sqrt(Hz)) and prints f0_mhz and
in_rms_na = sqrt(integral of inoise^2 over f0 - 1 MHz .. f0 + 1 MHz), by the trapezoid rule on the bench's grid
with the band's ends interpolated.

### meas/tune.py: `tune` bench: band-pass centre at each of the 16 codes, and its departure from the line through the ends.

Reads tune_cN.dat (N = 0..15; frequency, |bp/iin|) from the run folder, prints f0_cN_mhz, f0_lo_mhz (code 0),
f0_hi_mhz (code 15) and lin_err_pct: the largest |f0(N) - line(N)| / line(N) over the codes, where the line runs
through the centres at codes 0 and 15.

### meas/wake.py: `wake` bench: band-pass amplitude of a running tone after the enable edge.

Reads wake.dat (time, bp load current, current in the source's 2 kohm) from the transient that starts in
power-down, and steady.dat (time, bp load current) from a second transient of the same deck that starts from an
enabled operating point with the same tone and code. The final amplitude is the steady run's, over its last whole
periods, so a slow drift in the wake-up run is never taken as final.

Prints settle_ns (from the middle of the enable edge until the amplitude stays within 1 dB of final),
bp_gain_db (final amplitude over the input amplitude), final_ua and iret_peak_ua (largest |current| in the 2 kohm
after the edge).

### meas/showcase.py: `make sim`: the filter at typical, mid code; a plot of its lp and bp responses.

Runs the `mid` bench through `signoff sim` (typical corner, schematic), then plots |bp / iin| and |lp / iin|
from the run's mid.dat into OUT/mekora_mid_tt.png and prints the bench's figures.
