# Mekora design notes

How the blocks meet: ports, currents, levels and the wake-up order. The plan (the architecture's
"Blocks", "Levels" and "Wake-up sequence" sections) fixes the structure; this page fixes the numbers the
blocks are built to. Sizes inside a block, and the reason for each, sit beside the devices in its schematic.

## Ports

| block | file | ports, in order |
|---|---|---|
| tuning DAC | `xschem/tdac.sch` | `iref d0 d1 d2 d3 ibb1 ibb2 ib1 ib2 ibr1 ibr2 en enb kick vdd vss` |
| current-differencing stage | `xschem/cds.sch` | `p n z ib en enb kick vdd vss fbp_d fbp_g fbn_d fbn_g fby_d fby_g fba_d fba_g` |
| linear transconductor | `xschem/lgm.sch` | `z x1 x2 x3 ibb ibr en enb kick vdd vss fbo_d fbo_g fbv_d fbv_g` |
| enable | `xschem/enable.sch` | `en en_i enb_i kick vdd vss` |
| CDTA | `xschem/cdta.sch` | `p n z x1 x2 x3 ib ibb ibr en enb kick vdd vss` |
| biquad | `spice/mekora.spice` | `in lp bp iref en d0 d1 d2 d3 vdd vss` |

`fbp_d`/`fbp_g` and `fbn_d`/`fbn_g` are the two ends of a break in each virtual-ground loop of `cds` (the node
that drives the shunt, and the shunt's gate); `cdta.sch` joins each pair, and the `loop` bench puts its probe
between them (the architecture's "pins joined in the parent"). `fby_d`/`fby_g` break the loop that holds y (the
y amplifier's output, and MK's gate) and `fba_d`/`fba_g` the a-node follower loop (the follower's output, and
the MA/MZA gates); `cdta.sch` joins them as `fby` and `fba`, and the `cds_loops` bench probes them.
`lgm` has two such pairs: `fbo_d`/`fbo_g` in its
output mirror (the drain of the input cascode MOK against the gates of the mirror) and `fbv_d`/`fbv_g` in the
cascode bias (vc against the gate of the self-cascode foot MVB); `cdta.sch` joins them as `fbo` and `fbv`, and the
`lgm_loops` block bench probes them.

`ibr` (with `ibr1`, `ibr2` on the DAC) is the other change to the plan's port lists: the squaring active
resistor needs a current that does not move with the code. Biased from `ibb`, Gm would follow the square root
of IBB and the span at code 0 to 15 would be sqrt(19/4) = 2.18, short of the 2.33 that 6 to 14 MHz needs
before any spread (second plan review, case 2).

## Bias currents

Every bias line is a PMOS source in `tdac` that pushes current into the receiving block's pin; each
receiving block ends the line in a diode-connected NMOS to `vss` (pin at about 0.3 to 0.5 V), so the DAC's
PMOS keep at least 0.2 V across them at 1.14 V.

| line | current | follows the code | receiver |
|---|---|---|---|
| `iref` | 10 uA from the bench, into `tdac` | no | `tdac` NMOS diode |
| `ibb1`, `ibb2` | Iu x (a + code), Iu = 1 uA, a = 4: 4 to 19 uA, 12 uA at mid code | yes | `lgm` of CDTA1, CDTA2 |
| `ib1`, `ib2` | 10 uA | no | `cds` of CDTA1, CDTA2 |
| `ibr1`, `ibr2` | 7 uA | no | `lgm` of CDTA1, CDTA2 (squaring resistor) |

## Levels (closed at ss, -20 C, 1.14 V, code 15, with signal)

- `p`, `n`: held at `vg`, 0.20 to 0.30 V, by local feedback in `cds`; they take DC currents of -30 to +30 uA
  and signal currents of about 30 uA peak (50 uA with a 30 uA tone at 2 f0). `vg` follows the shunts' VGS (0.47 of a
  replica's, through a divider): 0.24 V at ff, 85 C to 0.30 V at ss, -20 C, within 8 mV over the resistor
  corners, so the common gates keep VDS above VDSsat at ff and hot (design review of the first cut, R6); the x
  outputs of `lgm` sit at this level too, and want it at 0.24 V or more at ff, 85 C.
- `z` of `cds`: a 50 uA class-A source; the largest `ip - in` at `z` is 43 uA with a 30 uA tone at 2 f0 (R12).
- `z`: rest at the transconductor's reference `zref`, 0.55 to 0.79 V, swinging +-150 mV. `zref` is a fixed current
  from the `ibr` line (7.5 uA) into an rppd (87 kohm): 0.63 to 0.67 V at tt, ss_cold and ff_hot, the same at every
  code (a diode stack fed from IBB followed Vth and the code, down to 0.34 V at ff_hot, code 0). It follows the rppd
  corner: 0.76 V at ff_wcs, about 0.55 V at ss_bcs. It must also stay below a1/a2 plus pair A's Vth (pair A's
  drains): that bound sets the common-mode diode MC.
- `x1..x3`: work from 0.2 V (a virtual ground) to 0.8 V (a 0.6 V load plus swing).
- `en`, `d0..d3`: CMOS levels, 0 or `vdd`. `en_i` is high and `enb_i` low when enabled. `kick` is a high pulse
  of 20 to 60 ns from the rising edge of `en`.

## Signs

Each CDTA obeys `v(p) = v(n) = vg`, `iz = ip - in`, `ix = Gm (vz - zref)`, where `ip`, `in` flow into the
input pins, `iz` flows out of `z` into its capacitor, and `ix` flows out of each `x` pin. With these, the top
level's state equations are the plan's: `s C1 v1 = -gm2 v2`, `s C2 v2 = iin + gm1 v1 - gm2 v2`.

## Budgets a block is built to (typical unless said)

| block | figure | target |
|---|---|---|
| `lgm` | Gm at ibb = 12 uA | 150 uS (w0 = Gm / 2 pF gives 12 MHz), plus what z-node parasitics need |
| `lgm` | Gm against IBB over 4 to 19 uA | within 3% of the line through the ends, every corner; Vth-free |
| `lgm` | Gm/IBB spread | within +-15% over process, -20 to 85 C and supply |
| `lgm` | HD3 of ix for 67 mV peak at z, 2 MHz | <= -46 dBc |
| `lgm` | excess phase z to x at 12 MHz | <= 1 deg |
| `lgm` | supply current at code 15 | <= 0.3 mA |
| `cds` | `vg` | 0.20 to 0.30 V, tracking the shunts' VGS |
| `cds` | excess phase p/n to z at 12 MHz | <= 1 deg |
| `cds` + `lgm` | z node | Rz >= 400 kohm, Cz <= 100 fF |
| `cds` | loop phase margin, `p` loaded by 2 kohm and 1.1 pF, DC -30/0/+30 uA | >= 60 deg (locked 45) |
| `cds` | phase margin of the y and a-node loops (`cds_loops`) | >= 45 deg (project row) |
| filter | a 30 uA tone at 2 f0 or 4 f0: gain change of a 5 uA tone at f0 | <= 1 dB (project row, R12) |
| `cds` | supply current | <= 0.3 mA |
| `tdac` | ibb1/ibb2 copy match | sigma <= 1% |
| `tdac` | IBB within 1% after the `en` edge | <= 150 ns |
| all | power-down supply current, 85 C, 1.26 V | <= 1 uA in all (locked 2 uA) |

## Wake-up order

Power-down cuts every branch and drives every gate to its off rail; `iref` is steered to `vss`. At `en`'s edge
`kick` pre-charges what is slow: the DAC's PMOS gate line and the bias lines (`tdac`), `vg` and the diode gate
(`cds`), and the transconductor's reference with `z` held at it (`lgm`). The shunts that hold `p` and `n` act
only once `vg` is up, so `in` never pulls a large current through the source's 2 kohm.

Each cds also makes a wake `hold` (= `en` and not ready): a wake timer, MPW (a third of pg's diode, about 3 uA
once pg carries its current) charging CW (0.34 pF), reset by `kick` and in power-down, ends it through a NOR
about 50 ns after the kick at tt, later when the bias is late; two inverters give `holdb` and a sharp `hold`. While `hold` is high, pg and pz (the z source's
gate line) are boosted 5x by switched copies of their own diodes and sinks at the same density, and lgm's kick
pin (zref pre-charge, z held at zref) stays on, so z is released with cds's bias up. The dg follower (MSK3) stays
on the kick alone. Figures and what is still open: doc/failures.md, "Wake-up".

## Top level

`spice/mekora.spice` joins two CDTAs into the plan's loop ("Signal flow" of the architecture):

    s C1 v1 = -gm2 v2                 CDTA1: n1 <- CDTA2 x3, a lossless integrator
    s C2 v2 = iin + gm1 v1 - gm2 v2   CDTA2: p <- in and CDTA1 x1, n2 <- its own x2, a lossy integrator
    bp = gm2 v2 (CDTA2 x1): unity peak gain at w0 = gm / sqrt(C1 C2) = gm / 2 pF
    lp = gm1 v1 (CDTA1 x2): unity DC gain, inverted;   Q = sqrt(gm1 C2 / (gm2 C1)) = 2 with equal Gm, C2 = 4 C1

At DC, CDTA1's x1 returns the input current into `in`, so no virtual ground carries a DC signal current. CDTA1's
p sits alone at its virtual ground and its x3 is parked on vdd as a spare copy, so that both instances are one
cell. The benches `.include` build/xschem/cdta.spice (the CDTA, which holds cds and lgm) and this file; tdac and
enable come from their own netlists.

A capacitor unit is a `cap_cmim` of 25 um x 25 um (1.5 fF/um2 plus 4 x 25 um x 0.04 fF/um of fringe, 0.94 pF)
in series with an `rppd` lead resistor of about 1.45 kohm (w = 1 um, l = 5.4 um: 257 ohm/sq plus its contacts).
C1 is one unit and C2 four, drawn as separate instances (not `m`) so that the 1:4 ratio is a unit ratio and every
unit has the same R C. The unit was 25.8 um (1.00 pF) until the two ends of the tuning span were balanced: on the
extraction f0 at code 15 kept 7% over its 14 MHz at ss, 85 C, and code 0 kept 22% under its 6 MHz at ff, -20 C;
at 25 um they keep 13% and 19% (`signoff sim signoff/mekora.toml tune --corner ss_cold --at temp=85` and
`tune mid --corner ff_hot --at temp=-20`, extraction of the first drawn cell).

## Lead compensation

The z node of each integrator sees R + 1/(sC) through the lead resistor: a phase lead of w R C, which cancels
the lag of the CDTA's p/n -> z and z -> x paths. Both grow in proportion to frequency, so the correction holds
over the tuning range; the lag left over moves with the corner (more at ff_hot), and the lead follows the rppd
and MIM corners rather than the transistors (design review of the first cut, R8). Its length is set on the
filter as simulated, the CDTA's extraction, to keep Q at code 8 inside 1.5 to 2.5 at the three corners and over
the 30 mismatch samples at tt (`signoff sim signoff/mekora.toml mid --corner tt,ss_cold,ff_hot --samples 0`, and
`--corner tt --samples 30`):

| CDTA | lead l | Q ss_cold / tt / ff_hot |
|---|---|---|
| first cut, schematic | 4.4 um (1.2 kohm) | 1.81 to 1.98 over the three (tt 1.96) |
| second cut, schematic | 2.8 um | 1.68 / 1.78 / 1.87 |
| second cut, first drawn cell, extraction | 6 um | 1.76 / 1.97 / 2.20 |
| second cut, redrawn (lgm's core gathered), extraction | 4.1 um | 1.85 / 2.01 / 2.17 (25 um units) |
| the same, extraction, tdac's ib lines trimmed | 5.4 um | 1.68 / 1.84 / 2.03 |

At 4.1 um the 30 samples at tt spread Q 1.77 to 2.68 (three over 2.5); at 5.4 um 1.62 to 2.35 (before the ib
trim). The extracted wiring of lgm's high-impedance nets (a1, a2, db1, db3, fbo, zref, the tails) and of cds's
loop nets (fbp, fbn, fby) carries most of the lag that the lead takes back (doc/failures.md, Layout).

## Netlist checks

- Junction areas: the kit's `sg13_lv_*` subcircuits compute as, ad, ps, pd when the schematic leaves them 0. In
  the filter's `mid` deck at tt, `show` on `xa1.xd.xmsp` (5 um / 0.5 um, ng = 2) gave as = 1.7 pm2, ad = 0.95 pm2,
  ps = 11.4 um, pd = 5.8 um: the simulated netlist carries them.
- Estimated wire loads: `cap_cpara` on the top level's long nets (z1, z2, n1, n2, in, lp, bp; spice/mekora.spice).
  z inside `cdta.sch` carried 3 fF until the CDTA was drawn; the filter now simulates the CDTA's extraction, which
  carries its real wiring (see "Layout").
- Poly resistor noise: an `rppd` of 1.2 kohm gives 4.46 nV/sqrt(Hz) in `.noise`, as a 1.2 kohm resistor does
  (4.46 nV/sqrt(Hz)): the lead resistors and the `vg` divider are counted in the noise figure.
- Local loops of `lgm`: the output mirror's MO-MOK loop and the vc self-cascode, each probed at its pin pair by
  double injection in `lgm_loops` (row `lgm_local_loops_pm`, 45 deg); every other node of `lgm` is a diode, a
  resistor or a forward stage (the bench says which).
- Power-down ties in `lgm`: besides the clamped bias lines, MDT1 to MDT12 tie z, tb, np, sr, so, db1, db2, dm2, vm
  and s1 to s3 to vss (at ss, -20 C their impedance to a rail was 0.3 to 230 Gohm, set by leakage alone).
- Start-up: no block is self-biased. Every bias comes from `iref` through `tdac`, and `en` gates it, so there is
  no start-up circuit to show. `cds` sets levels of its own from that bias (vg through the shunt replica, and
  the loops that hold p, n, y and a); the `cds_start` bench ramps the supply over 20 us from all nodes at 0 V and
  finds each of them within 1 uV of its operating point at every corner. One cross-check was run: at ff, -20 C, code 3 (before the lead resistors and the
  ibr change), a 3 us transient from all nodes at 0 V settled to z1 = 0.5894 V, z2 = 0.5325 V, the values of the
  operating point found with rshunt; the `wake` runs from power-down end within 1 dB of the steady runs.

## Layout

The CDTA (cds and lgm joined at z) is drawn as one cell by a Magic Tcl script with the kit's device generators
(`make layout`), signed off on its own (DRC, LVS and its p-to-z current gain on the extraction), and simulated from
its extraction in both of the filter's instances.

- Scheme: devices in rows (NMOS below, PMOS above in one n-well with its n-tap ring, a p-tap ring round the cell and
  a tap bar across each channel, for the 20 um latch-up distance). Each source or drain drops in Metal2 to a Metal3
  track segment in the channel above its row, each gate to the channel below (a flipped unit the other way round);
  a net in more than one channel half is joined by one Metal4 spine. Segments that do not overlap share a track
  line. Caps (MIM, Metal5 and TopMetal1) and rppd resistors are units of their rows; two caps side by side on one
  bottom-plate net have their Metal5 plates (over 10 um wide) joined across the gap, which Mn.f would want 0.6 um.
- The device table holds one line a device, as in the schematic: finger width (the schematic's w / ng), l,
  fingers per unit, units, nets (lgm's matched instances A, B, ... are one line with their units). A drawn finger
  narrower than the schematic's is another device (narrow-width effects) although LVS, which adds widths, passes
  it: MA1 split into two 1 um fingers moved z's rest by 50 mV and Gm by 9%. So a group is common-centroid only
  along the fingers or copies that the schematic gives it: ABBA for MSP/MCP1/MSP, MSN/MZN, MZA/MA/MZA, MA1/MA2,
  MR1/MR2 (with the replica MRR at the ends), MB1/MB2 (MB3 at the ends), MOC/MOCR (MOC3 at the ends); mirror
  symmetric for MPZ/MPZR, the cascodes MKA2/MCGP/MCGN about MD, the ib mirror (MB0, MB1, MB2, MB1K, MB2K), the ibb
  mirror (MNBB, MTA, MTB, MT3, MNP), the vbp mirror (MPB1..3, MPBP, MPVC) and the x-copy mirror (MO, MX1..3, with
  MOR, MO3, MXD at the ends); the least centroid error a row allows for the odd counts (MPCP/MPCN, MXK1..3/MOK,
  MPX1..3). Single-finger pairs (MPRY/MPRV, MNRD/MNRO) sit side by side between dummies.
- Wiring that the filter feels: lgm's a1, a2, db1, fbo (most), db3, and cds's fbp, fby, fbn add lag to the
  integrators; z's own capacitance takes current from the integrating unit, while the wiring of z, f3, dm2, pz and dg
  lowers Q. Floorplan: lgm's core on the left, cds's input loops to its right, z's devices between. The core row
  holds only short units (pairs A and B, the squaring diodes, the quiet power-down ties, z's switches, MSP/MSN and
  RCP/RCN), so that its drops and the spines that cross it are short; the row below holds the tall ones (the output
  diodes MOC/MOCR/MOC3, the x-copy cascodes, CFF with MCZ and RZK under it, MZD/MNPC, cds's cascodes MKA2/MCGP/MCGN,
  MK, CY and MNRO), the row above lgm's loads (MPA1/MPA2 about MPBR between MPR1 and MPR2) and cds's MPZ mirror, and
  the next the vbp mirror in four-finger units beside MPCP/MPCN. In pair B, the output diodes and the vbp mirror
  db1's units (and so a2's gates) take the middle of their groups. lgm's squaring and output
  diodes strap drain to gate in Metal1 and drop only their gate. Antiphase pairs (a1/a2, db1/db2) and fbp/fbn never
  take neighbouring lines; a1, a2, db1 and fbo keep a whole pitch from their neighbours, other quiet nets half a pitch,
  quiet spines four pitches. The power-down ties and the wake hold's logic are rows away from the core, each tie under
  its net's spine.

- Results (`signoff run -j 2 signoff/cdta.toml`; `signoff sim signoff/mekora.toml mid --corner tt,ss_cold,ff_hot
  --samples 0 -j 2` on the extraction): cell 135.4 x 203.3 um (27,647 um2 with its ring), DRC clean, LVS match, the
  planted MZN fault caught; cdta_pz_gain -1.43 / -1.45 / -1.62 dB at tt / ss_cold / ff_hot. Wiring capacitance (the
  sum of each net's coupling elements in the extraction, fF; the first floorplan of the merged circuit in brackets):
  a2 25.2 (41.6), a1 11.3 (26.2), db1 16.4 (30.3), fbo 18.6 (33.9), fbp 22.4 (44.2), fby 12.4 (40.2), db3 24.5 (55.6),
  fbn 28.1 (42.2), zref 37.4 (88.3); z 31.7 (36.6), f3 61.3 (77.9), dm2 54.7 (66.5), pz 125.7 (128.1), dg 62.4 (81.0).
  The filter's mid Q with the 2.8 um lead: 2.02 / 2.17 / 2.29 at ss_cold / tt / ff_hot (2.65 at tt before; schematic
  1.68 / 1.78 / 1.87); all extracted wiring struck out, 1.71 at tt. A 4.1 um lead centres it (scratch copies of the
  run folders' run.sp with the lead edited): 1.79 / 1.95 / 2.10, where the first floorplan needed 6 um for
  1.76 / 1.97 / 2.20. Struck out one at a time (tt, 2.8 um lead), a2's wiring still moves Q by 0.17, db1's by 0.12,
  a1's by 0.10, fbo's by 0.08, pair B's and A's tails tb and ta by 0.05 and 0.04.

## Leapfrog low-pass

`spice/leapfrog.spice` (pins `in lp iref en d0 d1 d2 d3 vdd vss`) is the specification's sixth-order leapfrog
low-pass: a current-mode simulation of a doubly terminated LC ladder, built from six instances of the biquad's
`cdta` cell, its capacitor unit, three `tdac` cells on the same code and one `enable`.

- Prototype: Butterworth, equal terminations (Rs = RL = 1), shunt C first; g_k = 2 sin((2k - 1) pi / 12) = 0.5176,
  1.4142, 1.9319, 1.9319, 1.4142, 0.5176. In the ladder's equations (a lag phi at fc in every integrator, ideal
  otherwise) 1 deg peaks the Butterworth by 0.33 dB and a 0.1 dB Chebyshev by 1.2 dB (2 deg: 0.84 against 3.2 dB);
  1 dB of peaking needs 2.3 deg. The CDTA's lag is taken back by the lead resistor only on average over the
  corners, so the flattest prototype with the lowest pole Q (1.93, against 4.6 for the 0.1 dB Chebyshev) was
  chosen. Its equal terminations make both dampings a CDTA's own x output at the common Gm, and its symmetry
  leaves three unit counts to round, not six.
- Element values as unit counts: with every Gm equal, C_k = g_k Gm / wc = N_k Cu, N_k = S g_k. N = 3, 8, 11, 11,
  8, 3 (44 units, 41 pF) at S = 5.715 rounds within +1.4% (C1, C6), -1.0% (C2, C5), -0.4% (C3, C4); in the ladder's
  equations this moves fc by +0.9%, |H| in the passband by under 0.01 dB, and leaves 35.9 dB at 2 fc (ideal 36.1).
  16 units (1, 3, 4) round within 5.3% and 28 (2, 5, 7) within 5.2%; 60 (4, 11, 15) within 0.4% for 36% more area.
  Every unit keeps its own rppd lead, so the lead's w R C, and with it the lag compensation, is the biquad's at any
  count.
- Cut-off: fc = Gm / (2 pi S Cu) = (2 / S) f0 = 0.35 f0 of the biquad at the same code, in ideal integrators.
- Signal flow graph (v_k = vz_k - zref on C_k, each x output gm v_k, iin into `in`):

      s C1 v1 = iin - gm v1 - gm v2     CDTA1: p = in; n1 <- its own x2 (Rs), CDTA2 x2
      s C2 v2 = gm v1 - gm v3           CDTA2: p2 <- CDTA1 x1; n2 <- CDTA3 x2
      s C3 v3 = gm v2 - gm v4           CDTA3: p3 <- CDTA2 x1; n3 <- CDTA4 x2
      s C4 v4 = gm v3 - gm v5           CDTA4: p4 <- CDTA3 x1; n4 <- CDTA5 x2
      s C5 v5 = gm v4 - gm v6           CDTA5: p5 <- CDTA4 x1; n5 <- CDTA6 x2
      s C6 v6 = gm v5 - gm v6           CDTA6: p6 <- CDTA5 x1; n6 <- its own x3 (RL)
      lp = gm v6 (CDTA6 x1): DC gain 1/2 (-6.02 dB), the ladder's, not inverted

  The odd states are the ladder's node voltages, the even its inductor currents; every sign comes from the
  p/n input that a state enters. CDTA1 to CDTA5 park their x3 on vdd (spare copies, as the biquad's CDTA1).
  Every p and n is fed by an x output, so no virtual ground is alone and none needs the biquad's p1 power-down tie.
- Bias: each tdac serves two CDTAs (ibb, ib, ibr), all three on d0..d3. The three share one `iref` node, into
  which 3 x 10 uA are pushed: their input diodes in parallel set one gate voltage for the three DACs' mirrors, so
  the six Gm at a code differ only by the mirrors' matching (three separate references would add three sources'
  mismatch to the Gm ratios that set the ladder's shape). The pin sits where the biquad's does (10 uA a diode).
- Wire loads: cparasitic on z (6 fF plus 3 fF a unit along the array's strap), on each p and n between neighbours
  (15 fF, about 150 um of Metal2 in a row of six CDTAs; n1 20 fF, n6 5 fF) and on `in` and `lp` (15 fF).
- Power (enabled op): 3.55 / 2.95 / 4.14 mW at code 0 and 5.36 / 4.38 / 6.38 mW at code 15 at tt / ss_cold /
  ff_hot, six CDTAs and three tdacs (the biquad: 1.775 mW at code 15, tt). The code-15 figures come from the
  bench's earlier form, whose op for vret was at code 15 (doc/failures.md, "Leapfrog low-pass"); the bench now
  prints power_c0_mw. Not drawn: the leapfrog has no layout; its CDTAs simulate the drawn cell's extraction, the
  tdacs and enable their schematics, with the estimated wire loads above.
- Wake-up, checked once at tt outside CI (a scratch copy of the leapfrog's CI run deck, ngspice by hand,
  2026-12-23: code 8, a 10 uA tone at 2.5 MHz, `en` rising at 200 ns from power-down): |lp| stays within 1 dB of
  its final 4.85 uA from 482 ns after the edge (a one-period lock-in, 400 ns windows, so the figure is coarse), and
  the source's 2 kohm carries at most 8.8 uA; one enable cell drives three tdacs and six CDTAs.
- Not checked yet: wake-up at the other corners, large signal, noise, mismatch samples, the temperature ends
  inside each corner.

Results (`signoff sim signoff/mekora.toml leapfrog --corner C --samples 0 -j 1 --out build/sim-lf-C`, C = tt,
ss_cold, ff_hot; the CDTAs' extraction; 2026-12-23):

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| f3db at code 0 / 8 / 15 (MHz) | 1.474 / 5.349 / 8.956 | 1.361 / 5.127 / 8.567 | 1.470 / 5.186 / 8.338 | code 0 <= 2.1, code 15 >= 4.9 |
| f3db span, code 15 / code 0 | 6.08 | 6.30 | 5.67 | |
| ripple (peaking above DC), code 0 / 8 / 15 (dB) | 0 / 0 / 0.299 | 0 / 0 / 0.026 | 0 / 0.152 / 0.912 | <= 1.0 |
| droop at fc / 2, code 0 / 8 / 15 (dB) | 0.194 / 0.035 / -0.134 | 0.251 / 0.111 / -0.009 | 0.151 / -0.076 / -0.358 | |
| attenuation at 2 fc, code 0 / 8 / 15 (dB) | 34.9 / 36.3 / 37.6 | 34.7 / 35.5 / 36.6 | 35.4 / 37.3 / 38.8 | >= 30.1 |
| DC gain, code 0 / 8 / 15 (dB) | -6.84 / -6.24 / -6.10 | -7.41 / -6.40 / -6.28 | -7.14 / -6.45 / -6.08 | |
| bench wall time (s) | 172 | 284 | 118 | |

The ladder's shape holds at the three corners; what moves is its ends. At code 0 (ibb 4 uA) the integrators'
losses (Gm times the z node's resistance is smallest) droop the passband by up to 0.25 dB at fc / 2 and take
0.8 to 1.4 dB off the ladder's -6.02 dB DC gain. At code 15 the lag left over after the lead grows (the biquad's
Q at code 15, review R8): 0.91 dB of peaking at ff_hot, 0.09 dB inside the 1 dB row. fc sits at 0.39 times the
biquad's f0 at code 8, tt (5.35 against 13.55 MHz: `signoff sim signoff/mekora.toml mid --corner tt --samples 0
-j 1`, the extraction), against 2 / S = 0.35 in ideal
integrators. The wall times were taken on the shared machine with two of these runs at once; the op at ss_cold
code 15 needs source stepping.

![Leapfrog |lp| at codes 0, 8 and 15, tt](leapfrog_tt.png)

The plot is written by `make sim` (meas/showcase.py, from `signoff sim signoff/mekora.toml leapfrog --corner tt
--samples 0 -j 1`, the CDTAs' extraction).
