# Mekora datasheet

Mekora is a 1.2 V current-mode band-pass and low-pass biquad for IHP SG13G2 (`sg13_lv` devices only). You place it
as the channel filter behind a current-output passive mixer in a duty-cycled low-IF receiver: it takes the
mixer's baseband current at a virtual-ground input, gives you a band-pass and a low-pass output current, tunes its
band-pass centre over 6 to 14 MHz with a 4-bit code and one bias reference, untrimmed, on the nominal part, and is
awake within 500 ns of `en`. On mismatched parts the lowest codes may not filter at all (see "Known shortfalls"),
so a real part is not yet guaranteed to tune down to 6 MHz. In power-down it draws at most 2 uA.

This page tells you how to connect and drive it, what it does at the corners the sign-off runs, and where it
falls short. Every figure names the run that made it and says whether it comes from the model, from the
schematic or from the drawn CDTA's extraction.

## What is inside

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

Two CDTAs (current differencing transconductance amplifiers) form a two-integrator loop. Each CDTA holds its
inputs `p` and `n` at a virtual ground, passes `ip - in` out of its `z` node into a capacitor, and gives
`Gm (v(z) - zref)` at each of three `x` outputs. Gm is linear in the bias current IBB that the tuning DAC sets
from the code, so the centre frequency is linear in the code:

    s C1 v1 = -gm2 v2;   s C2 v2 = iin + gm1 v1 - gm2 v2
    bp = gm2 v2: unity gain at f0 = gm / (2 pi sqrt(C1 C2));   lp = gm1 v1: unity DC gain, inverted
    Q = sqrt(gm1 C2 / (gm2 C1)) = 2 with equal Gm and C2 = 4 C1

C1 is one 0.94 pF `cap_cmim` unit and C2 four, each unit with a 1.45 kohm `rppd` lead in series whose phase lead
takes back the CDTAs' excess phase. The blocks:

| block | what it does |
|---|---|
| `tdac` | takes your 10 uA reference and gives each CDTA IBB = 1 uA x (4 + code), 4 to 19 uA, and fixed bias lines |
| `cds` | the current-differencing stage: an NMOS-only signal path whose inputs are virtual grounds held by local feedback |
| `lgm` | the linear transconductor: two cross-coupled NMOS pairs around a squaring active resistor, Gm proportional to IBB |
| `enable` | buffers `en` to every block's gates and fires a 20 to 60 ns kick that pre-charges the slow bias nodes at wake-up |

The schematics of `cds` and `lgm` (`make schematic-png`, exported by xschem):

![cds](cds_sch.png)

![lgm](lgm_sch.png)

The drawn CDTA (`make layout-png`; both CDTAs of the filter simulate its extraction):

![CDTA layout](cdta_layout.png)

## Pins

| pin | direction | level | what you connect |
|---|---|---|---|
| `in` | current input | a virtual ground at 0.20 to 0.30 V (0.26 V at tt) | the mixer's baseband current; its common mode should follow `in` (the benches return the source to `in`'s rest) |
| `lp` | current output | works into 0.2 to 0.8 V | low-pass: unity DC gain, inverted; the benches load it with 500 ohm in parallel with 0.5 pF to 0.6 V |
| `bp` | current output | as `lp` | band-pass: unity gain at f0 |
| `iref` | current input | 10 uA pushed into the pin (about 0.39 V, an NMOS diode) | your bias reference; it is steered to `vss` in power-down |
| `en` | CMOS input | 0 or `vdd` | high: enabled and awake within 500 ns; low: power-down |
| `d3`..`d0` | CMOS inputs | 0 or `vdd`, static | the tuning code, `d3` the most significant; mid code 8 is 1000 |
| `vdd` | supply | 1.14 to 1.26 V | |
| `vss` | ground | 0 V | |

## Operating conditions

| quantity | range | note |
|---|---|---|
| supply `vdd` | 1.14 to 1.26 V | |
| temperature | -20 to 85 C | |
| reference `iref` | 10 uA | every bias line scales with it |
| input source | 2 kohm in parallel with 1 pF | the mixer's output as the benches model it |
| output loads | 500 ohm in parallel with 0.5 pF, to 0.6 V | each of `lp` and `bp` |
| code and `en` edges | 1 ns, through 1 kohm | as the benches drive them |
| signal at the input, at f0 | 1 dB compression at 6.0 to 6.7 uA peak at code 0, 18 to 29 uA at codes 8 and 15 | at code 15 the band-pass gain first rises, by 1 dB near 8 to 10 uA (see "Curves"); the z nodes swing iin Q / Gm |

The sign-off corners: `tt` (typical, 1.2 V, 27 C); `ss_cold` (slow MOS, 1.14 V, -20 C, resistors and MIM
capacitance high); `ff_hot` (fast MOS, 1.26 V, 85 C, resistors and capacitance low). The tuning rows are also run
at -20 C and 85 C at each corner.

## Results

Every figure in this table comes from one run, `signoff run signoff/mekora.toml` (signoff 1.6c), made by `.ci/run`
on a fresh clone of commit c11b034 on 2026-12-23 (the whole CI run took 21.8 minutes). "Extraction" means both
CDTAs of the filter are simulated from the drawn cell's extraction (capacitance only) with tdac and enable from
their schematics, which signoff labels "on the schematic" since those two have no layout; "schematic" means a
block bench on the block's xschem netlist; "model" is the Verilog-A model's figure against the extraction's. The
run ended `SIGNOFF OPEN`: every row it did not meet is listed in `signoff/pending` (see "Known shortfalls"). The
drawn CDTA alone, `signoff run signoff/cdta.toml`, ended `SIGNOFF PASS` in the same CI run (DRC, LVS, its p-to-z
gain row, the planted layout fault), and the planted circuit faults were both caught (check `faults`).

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
| low_code_bp_peak (project): a band-pass peak in every one of 30 mismatch samples at codes 0 and 2 | 30 of 30 at each corner | 20 of 30 without a peak (ss_cold, code 0) | tt 14 / 8, ss_cold 20 / 8, ff_hot 13 / 5 of 30 without (codes 0 / 2) | extraction | missed |
| low_code_lp_dc (project): low-pass gain at 0.5 MHz within 3 dB of unity, the same samples | -3 to 3 dB | -78.6 dB (ff_hot, code 0, sample 19) | | extraction | missed |
| tune_linearity_supply (project): the tuning line at 1.14 and 1.26 V, -20 C and 85 C, every corner | <= 6% | 6.24% (ff_hot, 85 C, 1.14 V) | 0.92 to 6.24% | extraction | missed |

The two low_code rows are not from the CI run above: they come from `signoff sim signoff/mekora.toml mid
--corner tt,ss_cold,ff_hot --samples 30 --at code=0,2` on the same circuit (2026-12-24, extraction), and the
figures at code 4 in "Known shortfalls" from the same command with `--at code=4`. Nor is tune_linearity_supply:
it comes from `signoff sim signoff/mekora.toml tune --corner tt,ss_cold,ff_hot --at vdd=1.14,1.26 --at
temp=-20,85` on the same circuit (2026-12-24, extraction).

Not in the locked table but stated here (design review R8, from `signoff sim signoff/mekora.toml mid --corner
tt,ss_cold,ff_hot --samples 0 --at code=0,4,12,15` on the same circuit): Q is 1.24 to 1.32 at code 0 and 2.33 to
3.17 at code 15.

## Curves

Each curve is drawn by `make datasheet` (meas/datasheet.py) from `signoff sim signoff/mekora.toml BENCH --corner
tt,ss_cold,ff_hot --samples 0` runs of the project's own benches on the drawn CDTA's extraction (tdac and enable
from their schematics), run on 2026-12-23 on the circuit of commit c11b034 (the filter, the CDTA's layout and
every block netlist unchanged since commit 3001d36). Runs and plots: `make datasheet`; `--plot-only` redraws.

Band-pass and low-pass response at codes 0, 8 and 15 (`mid` bench at those codes):

![response](ds_response.png)

Centre frequency and Q against the code at each corner, transistors (`tune` bench, with its runs at -20 C and
85 C; Q from the `mid` runs at codes 0, 8 and 15) and the Verilog-A model over all 16 codes (`model` bench, whose Gm
per code, input and z impedances come from block runs of the same corner). The dashed lines on the right are the
review's 1.5 to 2.5 window for Q at every code (R8), which the locked rows hold at code 8 only:

![tuning](ds_tune.png)

Wake-up: the band-pass envelope of a 10 uA, 10 MHz tone after `en` rises (1 ns edge at 200.5 ns), against its
steady amplitude, and the current in the source's 2 kohm (`wake` bench, code 8):

![wake-up](ds_wake.png)

Signal range (design review R10): the band-pass gain at f0 against the input tone's level at codes 0, 8 and 15, and
the input level for 1 dB compression with the low-pass DC input span (the DC input range over which the low-pass
DC gain stays within 1 dB) against the code (`compress` bench):

![signal range](ds_compress.png)

From these runs: the 1 dB compression point at f0 is 6.55 / 5.95 / 6.68 uA at code 0, 25.4 / 28.8 / 18.3 uA at
code 8 and 25.3 / 26.9 / 18.0 uA at code 15 (tt / ss_cold / ff_hot); the DC input range is +-6 / 4.5 / 6 uA at
code 0, +-33 / 29.5 / 30 uA at code 8, and at least +-40 uA at code 15 (the sweep's end). The range shrinks at
the low codes because the z swing, iin Q / Gm, grows as 1/IBB while the transconductor's input range does not.
At codes 8 and 15 the gain expands before it compresses (at code 15 by 2.7 dB at 16 uA at tt and 3.4 dB at
ss_cold): keep the wanted tone near or under 8 uA at f0 if you need its gain within 1 dB at every code.

In-band gain change under an out-of-band tone (design review R12): a 5 uA tone at f0 with a 30 uA tone at 2 f0 or
4 f0, code 8 (`blocker` bench; the project's bar is 1 dB):

![blocker](ds_blocker.png)

Input-referred noise density at code 8 (`noise` bench, `.noise` with the input source as reference):

![noise](ds_noise.png)

## The model and the leapfrog

### The Verilog-A model

`model/mekora.va` is a small-signal behavioural view of the biquad with the IP's own pins in the IP's order, so it
drops into your testbench where the subcircuit goes. `make model` compiles it with OpenVAF to
`build/model/mekora.osdi`; load that file in ngspice (`osdi build/model/mekora.osdi` in `.spiceinit`, or the
configuration's `[spice] osdi`) and instantiate it as `N1 in lp bp iref en d0 d1 d2 d3 vdd vss mekora_bq` with
`.model mekora_bq mekora` and the parameters of one corner. Its equations are the biquad's state equations above:
each CDTA's inputs are virtual grounds with their measured impedance, `z` carries its capacitor unit(s) with the
lead, its resistance and capacitance, and each `x` output gives `Gm(code)` times `v(z) - zref` through a measured
excess-phase shape. The `model` bench writes a parameter set for each corner (`mekora_model.inc` in its run folder)
from block runs of the drawn CDTA's extraction with the real tdac and enable at that corner.

Use it for what the transistors are too slow for: the full 16-code sweep at every corner, system simulations of the
receiver's channel. It does not model power-down or wake-up, supply current, noise, large signal (compression,
HD3, the z swing limits), offsets and mismatch, or any corner but the one whose parameters it was given.

The model against the transistors (`signoff sim signoff/mekora.toml model --corner tt,ss_cold,ff_hot --samples 0
-j 3`, into build/datasheet, the runs the curves are drawn from; transistors: both CDTAs from the drawn cell's
extraction). The last column compares the model's 16 codes with the transistor `tune` bench at the same corner
(`python3 -m meas.model_vs_tune`, the comparison `make model-vs-tune` makes, on runs of the same circuit; no bar,
the aim is 2%):

| corner | f0 at code 8, model / transistors | f0_err_pct (row model_f0, 5%) | Q at code 8, model / transistors | model at code 0 / 15: f0, Q | worst f0 error over the 16 codes |
|---|---|---|---|---|---|
| tt | 13.70 / 13.55 MHz | 1.13 | 1.92 / 1.84 | 3.78 MHz, 1.42 / 22.34 MHz, 2.56 | 1.94% (code 15) |
| ss_cold | 13.51 / 13.37 MHz | 1.08 | 1.73 / 1.68 | 3.63 MHz, 1.39 / 22.23 MHz, 2.08 | 2.43% (code 0) |
| ff_hot | 12.76 / 12.59 MHz | 1.32 | 2.14 / 2.03 | 3.67 MHz, 1.43 / 19.67 MHz, 3.04 | 2.08% (code 15) |

The model's centre runs 0.7 to 2.4% high at every code (the open-loop block runs carry most of it; not traced
further), and its Q is 3 to 6% high at code 8 and about 10% high at code 0 (transistors 1.24 to 1.32 there).

### The sixth-order leapfrog low-pass

`spice/leapfrog.spice` (subcircuit `leapfrog`, pins `in lp iref en d0 d1 d2 d3 vdd vss`) is a sixth-order
current-mode leapfrog low-pass built from the same CDTA cell (six instances), the same capacitor unit with its lead
(3, 8, 11, 11, 8 and 3 units: a Butterworth ladder with equal terminations, scaled by 5.715 units per normalised
farad), three tdacs on the same code and one enable. Butterworth because the CDTA's leftover excess phase peaks a
ladder's band edge, and a maximally flat prototype with pole Q at most 1.93 peaks least (1 deg of lag an
integrator at the cut-off peaks it by 0.33 dB, a 0.1 dB Chebyshev by 1.2 dB). The three tdacs share your `iref`
node, into which you push 3 x 10 uA. Its -3 dB frequency is about 0.39 times the biquad's centre at the same
code; its DC gain is -6 dB (the doubly terminated ladder's 1/2). The project sets its rows from the prototype
(the specification gives the leapfrog no limits yet):

| row | limit | why | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| leapfrog_f3db_code0 | <= 2.1 MHz | the biquad's 6 MHz bound at code 0 times 0.35 | 1.47 | 1.36 | 1.47 |
| leapfrog_f3db_code15 | >= 4.9 MHz | the biquad's 14 MHz bound at code 15 times 0.35 | 8.96 | 8.57 | 8.34 |
| leapfrog_ripple (dB, peaking above DC, worst code) | <= 1 dB | 2.3 deg of leftover lag an integrator at fc | 0.30 | 0.03 | 0.91 |
| leapfrog_att2 (dB at twice fc, worst code) | >= 30.1 dB | more than any fifth-order Butterworth (36.1 dB ideal) | 34.9 | 34.7 | 35.4 |

(the CI run named under "Results"; in the same runs the -3 dB frequency at code 8 is 5.35 / 5.13 / 5.19 MHz)

Its power is about three times the biquad's: 3.55 / 2.95 / 4.14 mW at code 0 (tt / ss_cold / ff_hot, the
bench's enabled operating point in the same CI run). At tt it wakes with |lp| within 1 dB of its final amplitude about 480 ns after `en`
rises (one run outside CI, doc/design.md, "Leapfrog low-pass"); not yet checked on the leapfrog: wake-up at the
other corners, large signal, noise, mismatch and the temperature ends within a corner; it has no layout of its own (its CDTAs simulate the drawn cell's extraction).

![leapfrog](leapfrog_tt.png)

## What changed in the move from the +-1.1 V original to 1.2 V

The CDTA follows the NMOS-only CDTA of Hu et al., "A Wideband Linear Tunable CDTA and its Application in Field
Programmable Analogue Array" (section 2.1; its Table II gives the measured figures at +-1.1 V: 23.5 ohm at p and
n, 175 kohm at z, 216 kohm at x, Gm 69.6 uS to 1.525 mS for IBB of 20 to 200 uA, 2.38 mW). Mekora runs the same
signal path from a single 1.14 to 1.26 V supply, about half the original's 2.2 V. Four things changed, and why:

**Cascoded mirrors lost to headroom.** With `p` and `n` held at 0.20 to 0.30 V and `z` resting at 0.55 to 0.79 V
with +-150 mV of swing under 1.14 V, neither the input copy mirrors nor the z source nor the x-output mirrors have
room for a cascode. Mekora holds the copies' drains at the virtual-ground level instead (a level-shifted copy
and diode), regulates only the one node where the gain is made (the y node's cascode MK, by a loop), and makes
the z source long (4.5 um) and quiet. What it costs, each shown by a figure: z's resistance in the filter is about
310 kohm at code 0 (the diagnosis of design review R8, doc/failures.md), so Q at code 0 is 1.24 to 1.32 against its
1.5 floor (R8); the x outputs' resistance is 40 to 196 kohm at 0.25 V and their Gm moves 2 to 11% between 0.2
and 0.8 V (block runs `lgm_gm`, `lgm_ac`); and the unregulated mirrors' offsets spread Q at mid code with sigma
0.210 over 30 mismatch samples (row q_mid_sigma, 0.10 wanted; R7).

**A square law weakened by short channels.** The original's Gm is linear in IBB because its squaring active
resistor follows the square law with a drive of VDD - Vth. At 1.2 V that drive is about 0 V and moves 2.4 times
over the corners, so Mekora's squaring resistor takes its value from a fixed current (`ibr`, 7 uA) at its own
common mode: Vth cancels and Gm/IBB follows device ratios and the square root of mobility. The square law itself
holds only with longer channels (0.5 um pairs): Gm stays within 0.48 to 1.75% of the line through codes 0 and 15 in
small signal (row lgm_linearity, 3%) and the band-pass centre within 0.92 to 5.74% of the line through the end codes
(row tune_linearity, 6%), but with z swinging +-150 mV the pairs compress: the large-signal Gm is 12.3 to 15.1%
off the line (block run `lgm_gm`), and the input level for 1 dB compression at f0 falls to about 4 to 7 uA at
code 0 ("Signal range" above; R10).

**Capacitors brought on chip.** C1 and C2 are `cap_cmim` units on the die (five 25 um squares, 0.94 pF each, about
3100 um2), so their +-10% corner moves f0 by -+5% untrimmed, and the code's span has to cover it: IBB = 1 uA x
(4 + code) places f0 at code 0 at 4.83 MHz or below and at code 15 at 15.77 MHz or above over the corners and
both temperature ends (rows f0_code0, f0_code15). Each unit's 1.45 kohm rppd lead takes back the CDTAs' excess
phase at the capacitor itself; the lead follows the resistor and MIM corners while the lag follows the
transistors, and the two part with the code: Q at code 15 is 2.33 to 3.17 (R8).

**Power-down added.** The `enable` block gates every branch and drives every gate to its off rail: at most
1.31 uA from `vdd` at 85 C, 1.26 V (row idd_powerdown, 2 uA). At the rising edge of `en` its 20 to 60 ns kick
pre-charges the slow bias nodes and z, so the band-pass output is within 1 dB of its final amplitude 211 to 252 ns after
the edge (row wake_settle, 500 ns), though the input's 2 kohm source still carries up to 59.5 uA at ss_cold while the
virtual grounds engage (row wake_iret_peak, 20 uA; R9).

## Known shortfalls

What Mekora does not yet meet, as `signoff/pending` lists it (each with its recorded attempts in
doc/failures.md):

- **The low codes on a real part.** On mismatched parts the filter stops filtering at the low codes: with the
  kit's mismatch models, of 30 fixed-seed samples, 14 (tt), 20 (ss_cold) and 13 (ff_hot) have no band-pass peak at
  code 0, and 8, 8 and 5 at code 2; their low-pass gain falls far from unity (down to -78.6 dB). The CDTAs' z
  offset currents push an integrator to a rail, since the x outputs' DC range shrinks with IBB (about +7.5 / -5.6 uA
  at code 0, tt). At code 4 (f0 about 5.5 MHz at tt) every sample filters at tt and ff_hot, and 2 of 30 do not
  at ss_cold. Until the rows `low_code_bp_peak` and `low_code_lp_dc` are met, count on the untrimmed 6 to 14 MHz
  range only on the nominal part.
- **The tuning line at ff, 85 C, 1.14 V.** The tuning line is missed there: the band-pass centre departs 6.24%
  from the straight line through codes 0 and 15 (code 6 above the line), against 6% (row
  `tune_linearity_supply`). At 1.26 V the same corner gives 5.74%, and every other corner, supply end and
  temperature end 3.51% or less. The outputs that set f0 sit at the virtual grounds, about 0.24 V there, where
  their cascodes run in triode and the Gm falls short at the top codes. Expect up to 6.2% between the code and a
  straight-line f0 at fast, hot and low supply.
- **Q over the codes (design review R8).** The specification holds Q to 1.5 to 2.5 at mid code only, and that is
  met; across the codes Q runs from 1.24 to 1.32 at code 0 to 2.33 to 3.17 at code 15. Expect a wider band at
  the low codes and some peaking (up to 5 dB on the band-pass at ff_hot) at the top codes.
- **Q spread with mismatch (R7).** Sigma 0.210 at mid code over 30 samples against the project's 0.10; every
  sample stays inside 1.5 to 2.5 (row q_mid_mismatch).
- **The input's current at wake-up (R9).** Up to 59.5 uA flows in your source's 2 kohm at ss_cold for a few tens of
  ns after `en` rises (20 uA wanted); at tt it is about 13.2 uA.
- **An out-of-band tone (R12).** A 30 uA tone at 2 f0 or 4 f0 moves the band-pass gain of a 5 uA tone at f0 by
  up to 1.16 dB at ss_cold (1 dB wanted).
- **Noise (stretch).** 66.7 to 79.1 nA rms over 2 MHz around f0 against the stretch goal of 40 nA.
- **The simulator's rshunt.** Every node has 1 Gohm to ground in the sign-off's simulations (R11): without it the
  enabled operating point is not found at ss_cold.
