# Mekora datasheet

Mekora is a 1.2 V current-mode band-pass and low-pass biquad for IHP SG13G2 (`sg13_lv` devices only). You place it
as the channel filter behind a current-output passive mixer in a duty-cycled low-IF receiver: it takes the
mixer's baseband current at a virtual-ground input, gives you a band-pass and a low-pass output current, tunes its
band-pass centre over 6 to 14 MHz with a 4-bit code and one bias reference, untrimmed, and is awake within 500 ns
of `en`. In power-down it draws at most 2 uA.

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
| signal at the input | see "Signal range": about 4 uA at f0 at code 0, 15 to 20 uA at codes 8 and 15 | the z nodes swing iin Q / Gm |

The sign-off corners: `tt` (typical, 1.2 V, 27 C); `ss_cold` (slow MOS, 1.14 V, -20 C, resistors and MIM
capacitance high); `ff_hot` (fast MOS, 1.26 V, 85 C, resistors and capacitance low). The tuning rows are also run
at -20 C and 85 C at each corner.

## Results

RESULTS_TABLE

## Curves

Each curve is drawn by `make datasheet` (meas/datasheet.py) from `signoff sim signoff/mekora.toml BENCH --corner
tt,ss_cold,ff_hot --samples 0` runs of the project's own benches on the drawn CDTA's extraction (tdac and enable
from their schematics), CURVES_RUN.

Band-pass and low-pass response at codes 0, 8 and 15 (`mid` bench at those codes):

![response](ds_response.png)

Centre frequency against the code at each corner, transistors (`tune` bench) and the Verilog-A model (`model`
bench, whose Gm per code, input and z impedances come from block runs of the same corner):

![tuning](ds_tune.png)

Wake-up: the band-pass envelope of a 10 uA, 10 MHz tone after `en` rises (1 ns edge at 200.5 ns), against its
steady amplitude, and the current in the source's 2 kohm (`wake` bench, code 8):

![wake-up](ds_wake.png)

Signal range (design review R10): the band-pass gain at f0 against the input tone's level at codes 0, 8 and 15, and
the input level for 1 dB compression with the low-pass DC input span (the DC input range over which the low-pass
DC gain stays within 1 dB) against the code (`compress` bench):

![signal range](ds_compress.png)

In-band gain change under an out-of-band tone (design review R12): a 5 uA tone at f0 with a 30 uA tone at 2 f0 or
4 f0, code 8 (`blocker` bench; the project's bar is 1 dB):

![blocker](ds_blocker.png)

Input-referred noise density at code 8 (`noise` bench, `.noise` with the input source as reference):

![noise](ds_noise.png)

## Using the model

LEAPFROG_AND_MODEL

## What changed in the move from the +-1.1 V original to 1.2 V

MOVE_SECTION

## Known shortfalls

SHORTFALLS
