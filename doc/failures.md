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
- f0 at code 15 was 12.8 MHz at ff, 85 C, res and cap wcs (design review of the first cut, R6): vg, 10 uA in an
  rppd, rose to 0.30 V with res wcs while the shunts' VGS fell, so MCGP/MCGN sat 71 mV inside triode (145 mV at
  -30 uA) and p's loop lost its gain. Fix: vg from a replica of the shunt (MRS) through a divider.
- The first replica, at MSP's density with 50 mV of offset from the level diode's current in the divider, moved
  vg 14 mV between res bcs and wcs (the divider's current changed the replica's by 13%) and left MCGP 14 mV in
  triode at ff_wcs. A wider replica and a 5 uA level diode held MCGP at +14 to +31 mV, but vg came down to
  0.21 V at ff, 85 C, and code 0 there fell from 2.64 to 2.46 MHz: the tuning line at ff_hot, 85 C reached 7.3%
  (locked row 6%), since lgm's x outputs sit at vg and its zref is already low at code 0 (R11). Both ends cannot
  be met by moving vg alone: MCGP wants vg low at ff, lgm wants it at 0.24 V or more.
- A narrower shunt (MSP 3.5 um, L = 0.5 um) raised VGS(MSP) but put the shunt and its copies 44 mV into triode at
  ff: p gain 0.967, f0 at code 15 0.15 MHz lower. Fix instead: the shunt family (MSP, MSN, MZN, MCP1) and the
  replica at L = 0.3 um, whose higher threshold in this kit lifts VGS by 35 mV at the same density; vg = 0.47 of
  the replica's VGS, with the level diode's current taken back out of vg by MVS so the resistor corner moves it
  by 8 mV only: vg 0.24 V at ff, 85 C to 0.30 V at ss, -20 C, MCGP 39 mV or more above VDSsat at every corner and
  crossing, the shunts saturated too, tuning line 5.5% at ff_hot.
- An out-of-band tone moved the in-band gain by 3.2 dB at tt (R12): the z source's 31 uA was below the largest
  ip - in (43 uA with 30 uA at 2 f0), MK cut off and y swung rail to rail. A 65 uA source fixed that (0.58 dB) but
  Rz fell to 260 to 330 kohm and Cz rose to 84 fF: Q at ff_wcs 1.52 and f0 at code 15 13.85 MHz at 1.14 V. A
  longer MPZ (L 6 to 10 um) gained little (430 kohm at 10 um: the long PMOS's conductance stops falling), added
  Cz and up to 9.7 uA of offset. Fix: 50 uA (MK keeps 7 uA at the peak; 0.2 to 0.6 dB), MPY 47 uA, the p and n
  copies trimmed to unity gain (MCP1 +4%, MZN +0.8%), which gave back 0.9% of f0. Q at tt is 1.84 (1.96 before):
  the top level's lead resistor now over-compensates (1.0 kohm gives 1.95).
- The y regulation loop, never probed in the first cut, had 30 to 34 deg of margin; with the rg amplifier's tail
  doubled for R12 it fell to 13 deg, and the a-node loop to 27 deg with MKA2 at 32 um. Fix: 70 fF (CY) on the
  amplifier's output, its mirror at L = 3 um (L = 6 um put a pole near 50 MHz), CSA 96 fF, CDG 216 fF. A capacitor
  on node a gave 58 deg but added 1.4 deg of p-path lag: not used. A Miller capacitor from fby to y instead of CY
  gave 22 deg: not used.
- In power-down p, n, z, y, ad, tl, rd, fd, kq and kr were held only by leakage (with 1 nA pushed in at ff_hot,
  tl moved 0.19 V, rd 15 mV, kq 4 mV, kr went above vdd): the simulator's rshunt kept the operating point. Fix: a
  switch to a rail on each (MSW12 to MSW20 in cds; p of CDTA1 by a switch on the top level, since p of CDTA2 is the pin in and a tie there would draw 125 uA from the mixer in power-down); each node now moves less than 0.1 mV.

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
