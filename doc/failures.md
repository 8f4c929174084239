# Design failures

Each failure met while designing Mekora: what was seen, its cause, and the fix. Newest last.

## Tuning DAC and enable (first cut)

- Kick too narrow (27 ns at tt with a 70 kohm rppd): the RC was short. Fix: rppd of about 92 kohm, 35 ns at tt,
  28 to 45 ns over the corners.
- IBB settled in 130 ns at tt with a 10 uA reference: the PMOS gate line (tau about 38 ns) was not pre-charged
  accurately. Fix: the reference doubled to 20 uA.
- A 30 mV glitch on the gate line at the end of the kick (86 ns to settle): the kick sink, switched at its drain,
  pulled charge off `iref`. Fix: switch the kick sink and kick diode at their gates (45 ns).
- ibb1/ibb2 copy sigma 1.18% at code 0 with 0.6u/2.4u units: too little unit area. Fix: 0.7u/4u units, 0.885%.
- The larger units made wake-up slower (108 ns at tt): the gate line no longer reached its level within the kick.
  Fix: kick ratio 4 with quarter-area kick diodes (64 ns).
- Power-down ties (design review R11): an NMOS holding `kp`, the kick diode's source, at `pg` between kicks slowed
  IBB's settling from 42 to 61 ns at tt (`signoff sim signoff/mekora.toml tdac_wake --corner tt --samples 0`): at the
  kick's end it dumped the charge of `kp` (the source diffusion of 80 units) onto `pg`. Fix: dropped; `kp` is held by
  the kick diode's own subthreshold current. The 14 source nodes between the current sources and their switches get
  minimum PMOS pull-ups that only `en` low turns on (40 ns, and 0.31 uA in power-down at 85 C, 1.26 V).
- Bench: a .control loop of `op` runs lost its stored values (each run is a new plot). Fix: one `dc` sweep of a
  code source; and a first `op` before any `alter` that uses the supply's value.

## Current-differencing stage

- A diode-generated `vg` spread 0.19 to 0.34 V over the corners (it follows Vth). Fix: 10 uA into a 25 kohm rppd.
- One PMOS at z carrying about 90 uA gave only 100 to 200 kohm and entered triode at z = 0.94 V. Fix: the DC
  removed at node y, so z carries 30 uA (Rz 554 to 649 kohm).
- A plain cascode at y let the y node's conductance steal signal (n gain 0.88). Fix: a regulated cascode.
- The p-path copies ran at 0.5 V against the shunt's 0.25 V (p gain 0.90, 9.6 uA offset). Fix: cascoded copy and
  diode so both drains sit near vg.
- Cutting the loop compensation to 37 to 75 fF dropped the p margin at +30 uA to 36 to 48 deg. Fix: back to about
  150 fF behind a 5.2 kohm lead resistor.
- At ff_hot the gains fell to +0.87 / -0.85 with a 9.9 uA z offset: y was regulated to a VGS of 0.17 V, leaving the
  copy mirrors and cascodes without headroom. Fix: y regulated to n by a PMOS pair, and an NMOS follower that
  gives node a its headroom; gains now within 1.1% of +-1 and offsets within 0.76 uA at five corners.
- The follower peaked by 16 dB: fix, a 37 fF bypass. The new a-node loop coupled into the p loop through dg and
  dropped the margin at ss_cold to 46 deg: fix, 150 fF on dg. The 20 um follower leaked 0.43 uA at ff_hot in
  power-down: fix, a switch in its drain.

## Linear transconductor

- L = 1 um NMOS mirrors: DIBL made the PMOS balance line 19% high, so 1.3 uA of pair A's DC leaked into the
  squaring diodes and R followed IBB. Fix: a cascode copy of the input device holds the feeder at the tail's Vds.
- L = 2 um signal devices gave 12.7 deg of lag at 12 MHz. Fix: signal devices at 0.3 to 1 um and a 75 fF lead
  capacitor from z to a2 (about 2 deg left).
- Short L raises Vth in this kit: zref reached 0.87 to 0.93 V at ss_cold and the PMOS sources entered triode
  (16% line error). Fix: the input pair at L = 1 um, wider level diodes.
- Very wide level diodes fell to 0.1 V at ff_hot and put the tails in triode (12.8% line error). Fix: NMOS unit
  W/L of 4, narrower diodes.
- A kick switch to a node that floated at 0 V when off leaked 80 nA from z at ss_cold. Fix: z switched straight to
  zref.
- The kick replica, switched at its foot, pulled zref down for 250 ns after the kick. Fix: switched at its top.
- In the filter the x outputs lost 15% of their gain at a virtual ground (0.26 V): low-pass DC gain +1.37 dB and
  f0 20% below Gm / (2 pi sqrt(C1 C2)). A longer, lower-overdrive plain mirror could not fix it (DIBL: 20 to 35%
  over 0.2 to 0.8 V even at L = 2 um). Fix: a low-voltage cascode output mirror; the x-level error is now 4.5 to
  7.5% and the low-pass DC gain +0.2 dB.
- Pair B's second drain went to vdd: the 0.48 V Vds difference split its tail 7% unevenly, up to 3.6 uA at x.
  Fix: a replica load for that drain.
- A narrower input pair for more range at code 0 put pair A's tail in triode at ff_hot (code-0 Gm 17 uS).
  Reverted: the code-0 input range is still short of its target.

## Whole filter

- Q 2.55 and a band-pass peak of +2.9 dB at mid code, tt; the 10 MHz tone's gain 2.37 dB over the 2 dB bar of
  `bp_gain_tt`: the first-cut blocks lag by about 5 deg an integrator at 12 MHz (cds p path 4 deg, lgm 2 deg),
  where the budget was 1 deg a path. Fix: a 1.2 kohm rppd lead resistor in series with each 1 pF capacitor unit
  (w R C = 5.4 deg at 12.6 MHz, growing with frequency as the lags do): Q 1.95, peak +0.6 dB at tt. The blocks'
  own lag stays listed against its budget in doc/design.md.
- f0 at code 15 was 12.95 MHz at ss, 85 C, high C (row f0_code15 needs 14): the z nodes carry about 140 fF of
  block and wire capacitance on top of C1, and Gm/IBB falls 17% hot. Fix: the squaring resistor's current
  `ibr` from 10 to 7 uA, which raises Gm by sqrt(10/7) = 1.19 at every code (f0 at code 8, tt: 10.7 -> 12.6 MHz).
- The tune bench's post failed at tt, 85 C: the centre at code 0 lay below the 1 MHz start of the sweep, because
  x-output offsets had pushed z off the pair's linear range at the lowest Gm. Fix: the lgm offsets (above), and the
  sweep starts at 0.2 MHz.
- At ff, -20 C the filter's operating point failed at several codes (gmin and source stepping, then the transient
  op) although a power-up transient settles cleanly: nodes held only by switched-off devices leave the Jacobian
  near singular. Fix: `rshunt=1e10` in the configuration's options (1e11 still failed 5 of 16 codes).

## Layout

- LVS: 85 NMOS in the layout against 70, and 75 nets against 55: the kit's MOS generator labels only some source
  and drain stripes of a multi-finger device, and only the labelled ones were wired. Fix: the stripes are read from
  the contact rectangles of the generated cell, drain and source alternating from the left.
- DRC, least metal area (M2.d, M3.d, M4.d, 0.144 um2): 0.3 um square pads on lone vias and one-via tracks. Fix:
  stack pads 0.3 x 0.5 um, tracks at least 0.7 um long.
- DRC, via endcaps (V2.c1, M3.c1, V3.c1, M4.c1, about 1,400 places) once the wires went to 0.22 um: each wire ended
  0.11 um past its last via's centre, 0.015 um past the cut. Fix: every wire runs on 0.15 um past its end vias.
- DRC, EXTB.b (EXTBlock space 0.31 um): two rppd segments end to end 0.5 um apart, each marker grown 0.18 um. Fix:
  1 um between a resistor and its neighbours.
- DRC, M4.b: a Metal4 spine 0.18 um from a cap's via-stack pad. Fix: spines keep 0.48 um from stack pads.
- Extraction ran for more than 10 minutes and found 37 nets of about 140: the drops that go down from a row were
  sent to the lower half of the channel below, with the drops that come up from the row under it, and shorted
  them. Fix: the upper half's index.
- LVS passed, but the extracted CDTA rested z 50 mV low (0.573 against 0.623 V) with Gm 162 against 177 uS at tt
  (cdta_ac): devices had been split into fingers narrower than the schematic's (MA1 2 um into two of 1 um, MR1,
  MB1, MOC, MO, MPZ and others), which LVS adds up but the models treat as other devices (narrow-width effects).
  Fix: a drawn finger is always the schematic's w / ng; a pair is split for common centroid only along its
  fingers and copies.
- The first floorplan's wiring raised the filter's mid Q at tt from 1.96 (schematic) to 3.33, the band-pass peak
  to +5.2 dB: 25 to 45 fF on lgm's a1, a2, db1, db2 and dm and on cds's a, ag, y, rg, fbp and fbn added lag at 12 MHz
  (p to z 5.0 against 2.7 deg, z to x 7.9 against 2.7, from cdta_ac with the wiring capacitance struck out one net
  at a time). Causes: long shared tracks and spines, a1 beside a2, lgm's core NMOS and PMOS far apart in x, z's
  drops crossing whole channels. Fix: z's terminals all drop into one channel; the sensitive nets take the track
  lines next to their rows with half a pitch more space and their spines two pitches from others; lgm's core NMOS
  and PMOS in one column; segments that do not overlap share a line. Mid Q at tt is 2.36 (ss_cold 2.19, ff_hot
  2.34); the lag left over stands in the pending list.
- The cdta_ac bench: with nothing to hold z's DC level, z ran to 0.19 V and Gm read 27 uS. Fix: x3 returns into n
  through a 16 kHz low-pass, as the filter's loop holds z. At ss_cold its second operating point (after vret was
  set to p's rest) needed ngspice's transient fallback. Fix: the source returns to p's rest through a 1 nF DC block,
  so one operating point serves. Later, with the final wiring, that one operating point fell back too (gmin and
  source stepping failed; the transient result left z 9 mV off): a nodeset near the rest levels and rshunt 1e9 in
  the CDTA's own configuration (1e10 in the project's) converge directly at every corner.
