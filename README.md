# Mekora

Mekora is a 1.2 V current-mode CDTA-C biquad for IHP SG13G2 (`sg13_lv` devices): the channel filter behind a
current-output passive mixer in a duty-cycled low-IF receiver. A 4-bit code tunes its band-pass centre over
6 to 14 MHz, untrimmed, through one bias current, and it is awake within 500 ns of `en`. Two CDTAs (current
differencing transconductance amplifiers) form the second-order current-mode loop with low-pass and band-pass
outputs. Each CDTA has an NMOS-only AC signal path (after Hu et al., "A Wideband Linear Tunable CDTA and its
Application in Field Programmable Analogue Array", section 2.1) and a transconductor whose Gm is linear in its
bias current: two NMOS pairs around a squaring active resistor that takes its value from a fixed current.

```
   d3..d0   iref                     en
     |       |                        |
  +--v-------v--+               +-----v-----+
  | tdac        |               | enable    |--- en_i, enb_i, kick ---> every block
  +--+------+---+               +-----------+
     |      |
 ibb1,ib1,ibr1  ibb2,ib2,ibr2
     |      |
  +--v---+  +--v---+
  |CDTA1 |  |CDTA2 |<----- in (virtual ground; 2 kohm || 1 pF source)
  | z1=C1|  | z2=C2|
  +------+  +------+       lp = x2 of CDTA1      bp = x1 of CDTA2
     each CDTA = cds (current differencing) + lgm (linear transconductor), joined at z
```

    s C1 v1 = -gm2 v2;   s C2 v2 = iin + gm1 v1 - gm2 v2
    bp = gm2 v2: unity peak at w0 = gm / sqrt(C1 C2);   lp = gm1 v1: unity DC gain, inverted;   Q = sqrt(gm1 C2 / (gm2 C1)) = 2

C1 is one 0.94 pF `cap_cmim` unit and C2 four of them, each unit with a 1.45 kohm lead resistor in series
(doc/design.md, "Lead compensation").

## Results

The table below is the first cut's run. The circuit has changed since (the review of the first cut, R6 to R12:
doc/design_review.rst gives the block and filter figures of the new circuit, each with its run), and a whole
`signoff run signoff/mekora.toml` on it has not finished: with cds's wake hold the filter's operating point needs a
transient start (signoff/pending, wake_hold_convergence). The drawn CDTA passes its own sign-off
(`signoff run signoff/cdta.toml`: DRC, LVS, the p-to-z gain row, the planted layout fault).

All figures below come from one run, `signoff run signoff/mekora.toml` (signoff 1.6c) on 2026-12-23, on the
**schematic**: every leaf block is simulated from its xschem netlist with the kit's junction areas and estimated
wire loads; no block is drawn or extracted yet, so the rows the specification states on extracted transistors are
met on the schematic only. No figure comes from a model (none is built). Corners: tt (1.2 V, 27 C); ss_cold (ss,
1.14 V, -20 C, R and C high); ff_hot (ff, 1.26 V, 85 C, R and C low); the tuning rows also at -20 C and 85 C at
each corner. The run ended `SIGNOFF OPEN`: what is not met or not built is in `signoff/pending`.

| row | limit | worst (where) | range over the runs | status |
|---|---|---|---|---|
| f0_code0: band-pass centre at code 0 | <= 6 MHz | 4.26 MHz (ff_hot, -20 C) | 2.32 to 4.26 MHz | met, schematic |
| f0_code15: band-pass centre at code 15 | >= 14 MHz | 15.20 MHz (ss_cold, 85 C) | 15.20 to 28.7 MHz | met, schematic |
| tune_linearity: departure from the line through codes 0 and 15 | <= 6% | 5.04% (ff_hot, -20 C) | 1.71 to 5.04% | met, schematic |
| tune_linearity_tt (stretch) | <= 3% at tt | 4.49% (tt) | | missed, stretch |
| q_mid: band-pass Q at code 8 | 1.5 to 2.5 | 1.81 (ss_cold) | 1.81 to 1.98 | met, schematic |
| q_mid_mismatch: 30 fixed-seed samples at tt | 1.5 to 2.5 | 2.47 (sample 30) | 1.74 to 2.47 | met, schematic |
| bp_gain_tt: 10 uA, 10 MHz tone, code 8, whole circuit in transient | -4 to 2 dB at tt | -1.39 dB | | met, schematic |
| bp_gain: the same at every corner | -8 to 3 dB | 0.15 dB (ff_hot) | -2.89 to 0.15 dB | met, schematic |
| wake_settle: 1 dB settling after a 1 ns enable edge | <= 500 ns | 365 ns (tt) | 199 to 365 ns | met, schematic |
| hd3_lp: 10 uA peak at 2 MHz, code 8 | <= -40 dBc | -48.0 dBc (ff_hot) | -57.5 to -48.0 dBc | met, schematic |
| power_top: code 15, enabled | <= 1.8 mW at tt | 1.39 mW | | met, schematic |
| idd_powerdown: en low | <= 2 uA at tt, 85 C, 1.26 V | 0.28 uA | | met, schematic |
| input_loop_pm: each virtual-ground loop, -30/0/+30 uA | >= 45 deg | 67.4 deg (ss_cold) | 67.4 to 68.6 deg | met, schematic |
| model_f0: model against transistors at code 8 | <= 5% | not measured | | pending: no model yet |
| noise_in (stretch): 2 MHz around f0, code 8 | <= 40 nA rms | 77.8 nA (ff_hot) | 66.7 to 77.8 nA | missed, stretch |
| lgm_linearity (project, R1): lgm Gm line error | <= 3% | 4.19% (ff_hot) | 2.04 to 4.19% | pending |
| tdac_wake_settle (project, R5): IBB within 1% after en | <= 150 ns | 101 ns (ff_hot) | 42 to 101 ns | met, schematic |
| kick_width (project): the one-shot | 20 to 60 ns | 28.2 ns (ff_hot) | 28.2 to 44.8 ns | met, schematic |

Printed with no bar: the peak current in the source's 2 kohm after the enable edge (`wake.iret_peak_ua`,
design review R4) is 71.6 uA at tt, 52.2 uA at ss_cold and 85.3 uA at ff_hot.

![Low-pass and band-pass response at tt, code 8](doc/mekora_mid_tt.png)

The plot is written by `make sim` (meas/showcase.py, from the `mid` bench at tt, schematic) and copied into doc/.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| `in` | current input | a virtual ground at `vg`, 0.20 to 0.30 V (0.26 V at tt) | signal current from the mixer, whose source is 2 kohm in parallel with 1 pF; its common mode follows `in` |
| `lp` | current output | works into 0.2 to 0.8 V; each output drives 500 ohm in parallel with 0.5 pF to 0.6 V | low-pass: unity DC gain, inverted; Q times the input at f0 |
| `bp` | current output | as `lp` | band-pass: unity gain at the centre f0 |
| `iref` | current input | 10 uA pushed into the pin, which sits at about 0.39 V (a diode-connected NMOS) | the bias reference; steered to `vss` in power-down |
| `en` | CMOS input | 0 or `vdd` | high: enabled, awake within 500 ns; low: power-down, at most 2 uA from `vdd` |
| `d3` .. `d0` | CMOS inputs | 0 or `vdd` | the 4-bit tuning code (`d3` the most significant); f0 follows the code in a straight line, mid code 8 is 1000 |
| `vdd` | supply | 1.14 to 1.26 V | |
| `vss` | ground | 0 V | |

## Getting started

Two commands do all the set-up and the work on a fresh machine with the tools below:

    make sim     # the filter at typical, mid code: AC of lp and bp, plot in build/sim/mekora_mid_tt.png
    make test    # the README's test command: measurement tests, then `signoff run` on each configuration

One bench at one corner, while designing (its figures and the rows they meet, not a sign-off):

    make netlist && signoff sim signoff/mekora.toml mid --corner tt --samples 0

The corners are `tt`, `ss_cold` and `ff_hot` (signoff/mekora.limits.toml); `--at temp=-20` moves the temperature;
`--samples 30` runs the fixed-seed mismatch samples. The crossings of the specification's ranges are further
corners in benches/crossings.toml (`signoff sim benches/crossings.toml tune --corner ff_wcs --samples 0`).

`.ci/run` installs what the project imports (pip: numpy, scipy, pytest, matplotlib; apt: make if it is missing)
and runs `make test`.

Tools the project needs, on the machine: ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which simulates the benches at each corner and holds every figure to
the specification's locked limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every check that failed is listed in `signoff/pending`, the one list of what is not met or
not built yet, which CI prints.

## Layout of the project

| path | what |
|---|---|
| `xschem/` | leaf blocks `tdac`, `cds`, `lgm`, `enable` and the parent `cdta`, xschem schematics with the reason for each size beside the device |
| `spice/mekora.spice` | the hand-written filter top |
| `benches/` | ngspice decks: the filter's benches (`tune`, `mid`, `wake`, `hd3`, `power`, `pd`, `noise`, `loop`) and `blocks/` (each block's own) |
| `meas/` | measurement scripts (Python, numpy and scipy) that the benches' `post` runs; `tests/` their tests |
| `signoff/` | `mekora.limits.toml` (the locked limits, a copy), `mekora.toml` (cells, benches), `pending` |
| `doc/` | design notes, the design review table, design failures, plots |

## Documents

- doc/design.md: ports, currents, levels, signs and budgets the blocks are built to.
- doc/design_review.rst: each finding of the design reviews, the test or run that covers it and its result.
- doc/failures.md: each design failure met, its cause and fix.
