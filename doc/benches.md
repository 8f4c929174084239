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

Reads mid.dat (frequency, |bp/iin|, |lp/iin|) from the run folder; prints lp_dc_db (the low-pass gain at the
sweep's first point, 0.5 MHz) and bp_peak_found: 1 when |bp/iin| has a peak with both -3 dB points inside the
sweep, then f0_mhz, q and bp_peak_db; 0 when it has none (a part that does not filter at that code), and then no
f0, Q or peak, so the rows on them find no value there. A missing or garbled file fails.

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

### meas/leapfrog.py: `leapfrog` bench: -3 dB frequency, peaking and attenuation at 2 fc of the sixth-order low-pass.

Reads leapfrog_cN.dat (N = 0, 8, 15; frequency, |lp / iin|). The bench's grid is coarse (20 points a decade), so
|H| in dB is interpolated by a cubic spline in log f and read on a fine grid (2,000 points a decade). The reference
is the sweep's first sample, which must lie a decade or more below the cut-off. Prints, for each code:
dc_cN_db (the reference), f3db_cN_mhz (the first crossing 3.01 dB below it), ripple_cN_db (the largest rise of |H|
above the reference up to f3db: the prototype is a monotonic Butterworth, so its passband peak-to-valley is this
peaking, 0 dB ideal), droop_cN_db (the fall below the reference at f3db / 2: the integrators' losses, 0.001 dB
ideal) and att2_cN_db (the reference over |H| at 2 f3db, 36.1 dB ideal); then ripple_max_db, droop_max_db,
att2_min_db and f3db_span (f3db at code 15 over code 0). A sweep that does not fall 3 dB, starts less than a
decade below the cut-off or ends below 2 f3db is refused, and so is a run whose run.log shows an operating point
that fell back to a transient, or an ngspice error.

### meas/showcase.py: `make sim`: the filter at typical, mid code; a plot of its lp and bp responses; the leapfrog.

Runs the `mid` bench through `signoff sim` (typical corner, the CDTA's extraction), then plots |bp / iin| and |lp / iin|
from the run's mid.dat into OUT/mekora_mid_tt.png and prints the bench's figures. Then runs the `leapfrog` bench
(`signoff sim signoff/mekora.toml leapfrog --corner tt --samples 0 -j 1`, on the CDTA's extraction, as signed
off: `make sim` builds the layout first) and plots |lp / iin| at codes 0, 8 and 15 into OUT/leapfrog_tt.png and,
smaller, doc/leapfrog_tt.png for the datasheet; each title names the run.

## Benches

### benches/leapfrog.sp: the sixth-order leapfrog low-pass, AC at codes 0, 8 and 15.

The biquad's fixture for the leapfrog's pins: the input current source in parallel with 2 kohm and 1 pF
returned to vret; lp into 500 ohm || 0.5 pF to 0.6 V; three 10 uA reference sources (each with 10 Mohm across it)
into the shared `iref` (one for each tdac); enable and code bits through 1 kohm. One enabled operating point at
code 15 sets vret to the rest of `in` (alterparam vret_v, which holds over the resets; vg does not move with the
code) and prints vret_v and power_c15_mw; then for each code (alterparam, reset) AC from 0.1 to 60 MHz at 20
points a decade, |lp / iin| to leapfrog_cN.dat; `post` is meas.leapfrog. Four operating points in all, with the
default solver (KLU halved the op at tt but failed the AC's operating point at ss_cold, code 0, and fell back to a
transient op). Wall time per corner with -j 1 on the shared machine (`signoff sim signoff/mekora.toml leapfrog
--corner C --samples 0 -j 1`): see the design notes, "Leapfrog low-pass".

### meas/model.py: `model` bench: the biquad's Verilog-A model against the transistors, at one corner.

A command bench (`command = "python3 -m meas.model"`, cells cdta, tdac, enable), run once a corner. It builds its
decks from `$SIGNOFF_HEADER` (the corner's model libraries, options, `.temp` and `vdd`) and `$SIGNOFF_NETLIST`
(the CDTA's extraction, tdac and enable from their schematics), works in `$SIGNOFF_DIR`, and loads the model
through the `.spiceinit` that signoff writes (`[spice] osdi`). Its steps, and what each leaves:

1. `cdta/`: benches/model_cdta.sp, both CDTAs of the filter open loop with the real tdac and enable, each
   loaded as in the filter (z on its capacitor units and leads, lp's and bp's loads, the input source's
   2 kohm || 1 pF at CDTA2's p, the top's wire estimates), z's DC held by a 1 kohm / 100 nF servo from one x
   into n. AC at 8 frequencies, 1 to 32 MHz: at each code 1 uA into z1 and z2 (every x's Gm; z's admittance);
   at mid code also 1 uA into n1 and p2, then into n2 (the transfers of the inputs to z and the inputs'
   impedances), with 1 mV on the x outputs' load sources in the second (their admittance). In parallel on a
   second core, `mid/`: benches/mid.sp, the transistor filter at code 8 (op, vret set, op, AC).
2. The parameters (`extract`): per frequency, z's load current `i(vz) = Hp ip - Hn in - Yz v(z) + Iinj` is
   solved over the runs (so the servo's small share is taken out); then least-squares fits of the model's
   shapes, each refused if it misses the bench by more than 3% rms over the band: each input's impedance
   (r0 + s l0 + r1 || s l1) || 1/(s cin), each transfer a (1 + s tz) / (1 + s tp), z's admittance
   1/rz + s cz + two series R-C branches, each x's Gm shape (1 + s tz) / ((1 + s tpa) (1 + s tpb)) at mid code.
   C1 and C2 with their leads are read from z's load at the centre frequency. Each code's centre is estimated
   from the loop's magnitudes (Gm of CDTA1's x1 and CDTA2's x3, the input source's share, the transfers, the
   capacitance at z), and each Gm table entry is the bench's |Gm / shape| at that code's own centre; each cz
   table entry makes z's capacitance at that centre the bench's (it follows lgm's bias). The rest levels (vg,
   zref, the x levels) are the operating point at mid code. They go to `mekora_model.inc`.
3. `model/`: the model in benches/fixture.inc over the 16 codes (alterparam, reset, op, vret set, AC 0.2 to
   80 MHz, 400 points a decade); meas/response.py's band-pass figures of each.

Prints f0_cN_mhz and q_cN (the model at code N, N = 0..15), f0_tr_mhz and q_tr (the transistors at code 8),
f0_err_pct = 100 |f0_c8 - f0_tr| / f0_tr (the locked row model_f0, at most 5%), q_err_pct, a few of the
parameters (gm11_c8_us, gm23_c8_us, cz1_ff, cz2_ff, rz1_kohm, r0_p2_ohm, f0_est_c8_mhz: the centre estimate)
and its wall time (transistor_runs_s, wall_s). It exits non-zero when ngspice exits non-zero, when a log holds an
error, a 'Transient op' or a failed analysis, when a deck did not reach its last line, when a data file is
missing, short, garbled or has other columns, or when a fit does not close.

### meas/model_vs_tune.py: `make model-vs-tune` (outside CI): the model against the transistors at every code.

At each locked corner it runs the transistor `tune` bench and the `model` bench through `signoff sim`
(`--samples 0 -j 1`, into build/model-vs-tune), reads the f0_cN_mhz lines of tune's post.log and of the model's
command.log, and prints each code's 100 |f0_model - f0_tune| / f0_tune and the worst (f0_worst_err_CORNER_pct,
f0_worst_err_pct; no bar, the aim is 2%). `--model-runs 'build/sim-model-{corner}'` reads model runs already made.
tune takes about 8 minutes a corner on the extraction.

## The biquad's model: model/mekora.va

A Verilog-A module `mekora` with the IP's pins in the IP's order (`in lp bp iref en d0 d1 d2 d3 vdd vss`), so
that it drops into benches/fixture.inc in place of the subcircuit (`N1 ... mekora_bq` with
`.model mekora_bq mekora ...`, inside a `.subckt mekora` wrapper). `make model` compiles it
(`openvaf model/mekora.va -o build/model/mekora.osdi`); every target that simulates depends on it, since
signoff/mekora.toml loads it into every simulation. Its equations are the biquad's state equations (doc/design.md,
"Signs"): iz = Hp ip - Hn in into z; z with C1 (C2) and its lead, rz, cz(code) and two R-C branches;
ix = Gm(code) x shape x (v(z) - zref) out of each x, with gx and cx. The code is read from d3..d0 (above vdd / 2 is 1). The
header lists what it leaves out: power-down and wake-up, supply and bias currents (iref is a 39 kohm resistor),
noise, large signal, offsets and mismatch, the levels' move with the code, and any corner but the one whose
parameters the bench wrote. CDTA1's p and its spare x3 carry no signal and are not in the model.

Runs of this model (`signoff sim signoff/mekora.toml model --corner C --samples 0 -j 1 --out build/sim-model-C`,
both CDTAs from the extraction), model against transistors at code 8:

| corner | f0 model / transistors | f0_err_pct | Q model / transistors | model f0 at codes 0 and 15 | wall time |
|---|---|---|---|---|---|
| tt | 13.70 / 13.55 MHz | 1.13 | 1.92 / 1.84 | 3.78, 22.34 MHz | 1 min 47 s |
| ss_cold | 13.51 / 13.36 MHz | 1.08 | 1.73 / 1.68 | 3.63, 22.23 MHz | 2 min 15 s |
| ff_hot | 12.76 / 12.59 MHz | 1.32 | 2.14 / 2.03 | 3.67, 19.67 MHz | 1 min 19 s |

The wall time is signoff's, with the CDTA deck and the transistor filter on two cores (the CDTA deck is most of
it: transistor_runs_s); it moved between 1.5 and 2.7 minutes a corner with the machine's load. Against the
transistor `tune` bench over the 16 codes (`python3 -m meas.model_vs_tune --corners tt,ss_cold,ff_hot --out
build/model-vs-tune --model-runs 'build/sim-model-{corner}'`, after `signoff sim signoff/mekora.toml tune --corner
C --samples 0 -j 1 --out build/model-vs-tune/tune-C`, the same as `make model-vs-tune`): worst 1.94% at tt (code
15), 2.43% at ss_cold (code 0), 2.08% at ff_hot (code 15); every code lies 0.7 to 2.4% above the transistors. A
composition in Python of the bench's measured blocks, without the fitted shapes, lands 0.6 to 2.4% above the
transistors too (1.8% at code 8, tt): the open-loop runs, not only the fits, hold the offset (not traced further).
