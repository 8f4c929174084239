# Mekora

Mekora is a 1.2 V current-mode CDTA-C biquad for IHP SG13G2 (`sg13_lv` devices): the channel filter behind a
current-output passive mixer in a duty-cycled low-IF receiver. A 4-bit code tunes its band-pass centre over
6 to 14 MHz, untrimmed, through one bias current, and it is awake within 500 ns of `en`. That range holds on the
nominal part; on mismatched parts the low codes may not filter at all (see "Results": up to 20 of 30 mismatch
samples at code 0), so a real part is not yet guaranteed to reach 6 MHz. Two CDTAs (current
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

The full table of results, each figure with its limit, corner, source (model, schematic or extraction) and run,
is in the datasheet, doc/datasheet.md ("Results"), and below. It comes from one run, `signoff run signoff/mekora.toml`
(signoff 1.6c), made by `.ci/run` on a fresh clone of commit c11b034 on 2026-12-23 (21.8 minutes for the whole CI
run). In short:

- `signoff run signoff/cdta.toml` (the drawn CDTA: DRC, LVS, its p-to-z gain row, the planted layout fault):
  `SIGNOFF PASS`.
- `signoff run signoff/mekora.toml`: `SIGNOFF OPEN`. Every locked row of the specification is met at the three
  corners (tuning span, tuning line, Q at mid code and over the 30 mismatch samples, the main function, wake-up,
  HD3, power, power-down, the input loops, and the model's agreement, 1.08 to 1.32%); the stretch row on noise is
  missed (79.1 nA against 40). Of the project's own rows, q_mid_sigma (0.210 against 0.10), wake_iret_peak
  (59.5 uA at ss_cold against 20) and blocker_gain_shift (1.16 dB at ss_cold against 1) are missed, and listed
  with their attempts in `signoff/pending`; the leapfrog's four rows are met. Both planted circuit faults are caught.
- Mismatched parts at the low codes (the project's rows low_code_bp_peak and low_code_lp_dc, from `signoff sim
  signoff/mekora.toml mid --corner tt,ss_cold,ff_hot --samples 30 --at code=0,2` and `--at code=4`, 2026-12-24,
  extraction, not the CI run above): of 30 samples, 14 / 20 / 13 at code 0 and 8 / 8 / 5 at code 2 (tt / ss_cold /
  ff_hot) have no band-pass peak; at code 4 every sample filters at tt and ff_hot, 2 of 30 do not at ss_cold. Missed, listed with three recorded attempts in
  `signoff/pending`.
- The tuning line at both supply ends (the project's row tune_linearity_supply, from `signoff sim
  signoff/mekora.toml tune --corner tt,ss_cold,ff_hot --at vdd=1.14,1.26 --at temp=-20,85`, 2026-12-24,
  extraction, not the CI run above): missed at ff, 85 C, 1.14 V, 6.24% against 6% (5.74% at 1.26 V, 3.51% or
  less elsewhere). Listed with three recorded attempts in `signoff/pending`.
- Not in any row: Q over the codes (design review R8) is 1.24 to 1.32 at code 0 and up to 3.17 at code 15,
  listed in `signoff/pending`.

The table, from that run (c11b034; "extraction": both CDTAs from the drawn cell's extraction, tdac and enable
from their schematics; "schematic": a block bench on the block's netlist; "model": the Verilog-A model's figure
against the extraction's):

| row | limit | worst (corner) | range over the runs | from | status |
|---|---|---|---|---|---|
| f0_code0: band-pass centre at code 0 | <= 6 MHz | 4.83 MHz (ff_hot, -20 C) | 2.79 to 4.83 MHz | extraction | met |
| f0_code15: band-pass centre at code 15 | >= 14 MHz | 15.77 MHz (ss_cold, 85 C) | 15.77 to 28.60 MHz | extraction | met |
| tune_linearity: departure from the line through codes 0 and 15 | <= 6% | 5.74% (ff_hot, 85 C) | 0.92 to 5.74% | extraction | met |
| tune_linearity_tt (stretch) | <= 3% at tt | 1.10% | | extraction | met |
| q_mid: band-pass Q at code 8 | 1.5 to 2.5 | 1.68 (ss_cold) | 1.68 to 2.03 | extraction | met |
| q_mid_mismatch: 30 fixed-seed samples at tt | 1.5 to 2.5 | 2.40 (sample 10) | 1.63 to 2.40 | extraction | met |
| bp_gain_tt: 10 uA, 10 MHz tone, code 8, transient | -4 to 2 dB at tt | -3.06 dB | | extraction | met |
| bp_gain: the same at every corner | -8 to 3 dB | -1.09 dB (ff_hot) | -3.30 to -1.09 dB | extraction | met |
| wake_settle: 1 dB settling after a 1 ns `en` edge, code 8 | <= 500 ns | 252 ns (ff_hot) | 211 to 252 ns | extraction | met |
| hd3_lp: 10 uA peak at 2 MHz, code 8 | <= -40 dBc | -56.5 dBc (ff_hot) | -63.6 to -56.5 dBc | extraction | met |
| power_top: code 15, enabled | <= 1.8 mW at tt | 1.775 mW | | extraction | met |
| idd_powerdown: `en` low | <= 2 uA at tt, 85 C, 1.26 V | 1.31 uA | | extraction | met |
| input_loop_pm: each virtual-ground loop, -30/0/+30 uA | >= 45 deg | 69.3 deg (ss_cold) | 69.3 to 75.4 deg | extraction | met |
| model_f0: model against transistors at code 8 | <= 5% | 1.32% (ff_hot) | 1.08 to 1.32% | model | met |
| noise_in (stretch): 2 MHz around f0, code 8 | <= 40 nA rms | 79.1 nA (ff_hot) | 66.7 to 79.1 nA | extraction | missed (stretch) |
| lgm_linearity (project, R1): Gm against the line through codes 0 and 15 | <= 3% | 1.75% (ff_hot) | 0.48 to 1.75% | schematic | met |
| tdac_wake_settle (project, R5): IBB within 1% after `en` | <= 150 ns | 99.9 ns (ff_hot) | 40.1 to 99.9 ns | schematic | met |
| kick_width (project): the wake-up one-shot | 20 to 60 ns | 28.2 ns (ff_hot) | 28.2 to 44.8 ns | schematic | met |
| blocker_gain_shift (project, R12): 30 uA at 2 f0 or 4 f0 | <= 1 dB | 1.16 dB (ss_cold) | 0.42 to 1.16 dB | extraction | missed |
| cds_local_loops_pm (project): y and a-node loops | >= 45 deg | 52.4 deg (ff_hot) | 52.4 to 56.9 deg | schematic | met |
| q_mid_sigma (project, R7): sigma of Q over the 30 samples | <= 0.10 | 0.210 (tt) | | extraction | missed |
| lgm_local_loops_pm (project) | >= 45 deg | 82.6 deg (tt) | 82.6 to 84.9 deg | schematic | met |
| wake_iret_peak (project, R9): peak in the source's 2 kohm after `en` | <= 20 uA | 59.5 uA (ss_cold) | 13.2 to 59.5 uA | extraction | missed |
| glitch_settle (project, R9): after a 30 ns low pulse on `en` | <= 500 ns | 288 ns (ff_hot) | 238 to 288 ns | extraction | met |
| leapfrog_f3db_code0 (project) | <= 2.1 MHz | 1.47 MHz (tt) | 1.36 to 1.47 MHz | extraction | met |
| leapfrog_f3db_code15 (project) | >= 4.9 MHz | 8.34 MHz (ff_hot) | 8.34 to 8.96 MHz | extraction | met |
| leapfrog_ripple (project) | <= 1 dB | 0.91 dB (ff_hot) | 0.03 to 0.91 dB | extraction | met |
| leapfrog_att2 (project): attenuation at twice the cut-off | >= 30.1 dB | 34.7 dB (ss_cold) | 34.7 to 35.4 dB | extraction | met |
| low_code_bp_peak (project): a band-pass peak in each of 30 samples at codes 0 and 2 (run of 2026-12-24, not CI) | 30 of 30 | 20 of 30 without (ss_cold, code 0) | 5 to 20 of 30 without | extraction | missed |
| low_code_lp_dc (project): low-pass gain at 0.5 MHz within 3 dB, the same samples (run of 2026-12-24, not CI) | -3 to 3 dB | -78.6 dB (ff_hot, code 0) | | extraction | missed |
| tune_linearity_supply (project): the tuning line at 1.14 and 1.26 V, -20 C and 85 C, every corner (run of 2026-12-24, not CI) | <= 6% | 6.24% (ff_hot, 85 C, 1.14 V) | 0.92 to 6.24% | extraction | missed |

![Band-pass and low-pass response at codes 0, 8 and 15](doc/ds_response.png)

The plot is the datasheet's (doc/datasheet.md, "Curves"): `make datasheet` from the `mid` bench at codes 0, 8 and
15 at the three corners (solid tt, dashed ss_cold, dotted ff_hot), on the drawn CDTA's extraction.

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

    make sim     # the filter at typical, mid code: AC of lp and bp, plot in build/sim/mekora_mid_tt.png;
                 # the leapfrog at codes 0, 8, 15: build/sim/leapfrog_tt.png and doc/leapfrog_tt.png
    make test    # the README's test command: measurement tests, `make widespace`, then `signoff run` on each
                 # configuration

Further targets, outside CI: `make model` (the Verilog-A model, which every simulating target builds first),
`make datasheet` (the datasheet's curves, doc/ds_*.png, from signoff sim runs at the three corners, about 25
minutes), `make model-vs-tune` (the model against the transistors at all 16 codes), `make schematic-png` (cds and lgm
as PNGs; needs xvfb-run), `make layout-png`, `make crossings`.

`make widespace` (in `make test`) is the project's own check of the drawn CDTA's wide-metal space (the kit's rules
M1.e, M1.f, Mn.e and Mn.f), which stands in where signoff's drc can't see a pair of wide lines (the `tool:` row
drc_wide_space in `signoff/pending`); it then draws a copy with a planted fault (tests/faults/cdta_cap_space.patch,
the bottom plates of the vss caps not joined, 0.5 um apart), which it must fail.

One bench at one corner, while designing (its figures and the rows they meet, not a sign-off):

    make netlist && signoff sim signoff/mekora.toml mid --corner tt --samples 0

The corners are `tt`, `ss_cold` and `ff_hot` (signoff/mekora.limits.toml); `--at temp=-20` moves the temperature;
`--samples 30` runs the fixed-seed mismatch samples. The crossings of the specification's ranges are further
corners in benches/crossings.toml (`signoff sim benches/crossings.toml tune --corner ff_wcs --samples 0`).

`.ci/run` installs what the project imports (pip: numpy, scipy, pytest, matplotlib; apt: make and patch if missing)
and runs `make test`.

Tools the project needs, on the machine: ngspice 45, xschem, OpenVAF (the model), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which simulates the benches at each corner and holds every figure to
the specification's locked limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every check that failed is listed in `signoff/pending`, the one list of what is not met or
not built yet, which CI prints.

## Layout of the project

| path | what |
|---|---|
| `xschem/` | leaf blocks `tdac`, `cds`, `lgm`, `enable` and the parent `cdta`, xschem schematics with the reason for each size beside the device |
| `spice/mekora.spice` | the hand-written filter top |
| `spice/leapfrog.spice` | the sixth-order leapfrog low-pass from the same cell (doc/design.md, "Leapfrog low-pass") |
| `benches/` | ngspice decks: the filter's benches (`tune`, `mid`, `wake`, `hd3`, `power`, `pd`, `noise`, `loop`), the leapfrog's (`leapfrog`) and `blocks/` (each block's own) |
| `model/` | `mekora.va`, the biquad's Verilog-A model (small signal; `make model` compiles it), whose parameters the `model` bench measures at each corner (doc/benches.md) |
| `meas/` | measurement scripts (Python, numpy and scipy) that the benches' `post` runs; `tests/` their tests |
| `signoff/` | `mekora.limits.toml` (the locked limits, a copy), `mekora.toml` (cells, benches), `pending` |
| `doc/` | the datasheet, design notes, the design review table, design failures, plots |

## Documents

- doc/datasheet.md: the user guide: pins, operating conditions, results with their runs, curves, the model, the
  leapfrog, what changed in the move to 1.2 V, and what is not met.
- doc/design.md: ports, currents, levels, signs and budgets the blocks are built to.
- doc/design_review.rst: each finding of the design reviews, the test or run that covers it and its result.
- doc/failures.md: each design failure met, its cause and fix.
