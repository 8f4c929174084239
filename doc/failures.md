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

- Q spread with mismatch (design review of the first cut, R7), cds's share: over 30 fixed seeds at tt the
  `cds_dc` bench gives a z offset current of sigma 4.6 uA and p-to-z and n-to-z gains of sigma 5.3% and 3.2%.
  Runs with mismatch in one group of cds devices at a time (12 seeds, scratch decks): MSP/MCP1 2.9 uA and 3.8%
  of p gain, MA/MZA 1.6 uA, MSN/MZN 1.6 uA and 2.1% of n gain, MPZ/MPZR/MB2 1.2 uA, MPY/MPR/MB1 1.1 uA; the rest
  below 0.3 uA. Attempt 1: MSP, MCP1, MSN, MZN, MRS, MA, MZA and MB0-2 at twice W and twice L (four times the
  area, same density): z offset sigma 1.5 uA, p gain 1.8%, n gain 0.9%, vg unchanged; but the a-node loop fell
  to 38 deg (MA/MZA gates on the follower) and the out-of-band tone's shift rose to 1.17 dB at tt. Attempt 2:
  MA/MZA as before: loops 55 deg, shift 0.95 dB at tt, 1.02 dB at ss_cold (MSP at L = 0.6 um on the blocker's
  path), and MCGP 28 mV inside triode at ff, 85 C, wcs, 1.14 V (the L = 0.6 um shunts lose the short-channel Vth
  rise that gives MCGP its room, R6). Attempt 3: the shunt family and the replica at twice W, L = 0.3 um: shift
  0.94 dB at ss_cold, but the lower density drops VGS and MCGP is 19 mV in triode at the same crossing (6 mV above
  with MB0-2 as before, vg 0.21 V). Not used: the shunts' density and L are set by R6; a smaller offset at z needs
  another way (a z source whose standing current follows the sinks it balances, or offset-free copies).
- Not kept (the four entries below, branches wip-cds and wip-cds3): the y amplifier with headroom, the level
  shift and the 8u/1.2u shunt family cut the z offset 3.4 times, but on the whole filter, simulated from the
  extraction, they lifted power at code 15 to 1.82 mW (row 1.8 at tt), the tuning line to 6.04% at ff, 85 C
  (row 6%), Q at code 15 to 6.1 at ff_hot (7.2 um lead) and the out-of-band shift to 1.57 dB at ss_cold (`signoff run
  signoff/mekora.toml`, 2026-12-23, lead 7 um). The landed cds is the one before them; their figures stand as
  the record of what was tried.
- The y amplifier had no headroom at ss_cold (operating point, ss, -20 C, 1.14 V, z at 0.7 V): MPRY's VDS 0.180 V
  against VDSsat 0.183 V and the tail MPT's 0.209 against 0.222 V, since rg = y + VGS(MK) (0.75 V) and
  tl = y + VSG(MPRY) (0.93 V) leave vdd - y - VGS(MK) = 0.388 V for two VDSsat of 0.405 V. The y loop's gain was
  17.1 dB at rest and 8.6 dB with MK at 110 uA (`cds_loops`, ss_cold), and y sat 7.9 mV under n. Tried: the pair at
  16u/1u alone lowered VSG more than VDSsat and put MPRY 22 to 37 mV into triode at tt, ss_cold, ff_hot and
  ff_wcs_low: not used. MK at 30u gained 6 mV over 24u: not used. Fix: MK 24u/0.5u (VGS 38 to 52 mV lower) and the
  pair at 8u/1u: MPRY 19 to 46 mV and MPT 34 to 222 mV above VDSsat at those four corners; loop gain 22.5 dB at
  ss_cold (15.9 dB with MK at 110 uA), crossing 85 MHz; y within 4.5 mV of n; MCP1 and MZN trimmed back (1.56u to
  1.542u, 3.024u to 3.008u) since y no longer sits under n. Cost: Cz of cds 67 to 78-80 fF (88 fF at ff and
  1.14 V), f0 at code 8, tt 12.825 to 12.687 MHz, Q 1.753 to 1.743 (`mid`); gained: Rz 496 / 417 / 562 to
  525 / 441 / 601 kohm at tt / ss_cold / ff_hot, the y margin 62.5 to 64.5 down to 55.5 to 57.7 deg (row 45),
  and the out-of-band tone's gain shift 0.80 / 0.98 / 0.40 to 0.69 / 0.86 / 0.31 dB (`blocker`, tt / ss_cold /
  ff_hot).
- The out-of-band row misses at two crossings (`signoff sim benches/crossings.toml blocker --corner C --samples 0
  --schematic`): 1.74 dB at ss_bcs (1.94 before the y change) and 1.25 dB at ss_cold_low (1.40); row 1 dB. With
  the level shift below (Q up by about 1%) 1.84 and 1.32 dB. Scratch
  decks of the same run on the cds before the y change, with 0 V ammeters in cds and at every x pin (ss_bcs, mid code, 5 uA at f0 = 15.2 MHz,
  30 uA at 2 f0): with the tone at 2 f0 every current of the loop rises by about 2 dB at f0, a Q change. cds's own
  transfer at f0, iz / (ip - in) of CDTA2, goes from 0.999 at -2.73 deg to 0.946 at -3.47 deg: a lag of 0.74 deg
  (MA cut off, MK down to 2 uA, y swinging 0.23 to 0.32 V at the peaks). CDTA1's lgm lags far more: its x1 (into
  in) from +175.2 to +170.5 deg against z1, its x2 (lp) from +175.8 to +173.3 deg; CDTA2's x outputs move 0.5 to
  0.9 deg. Tried in cds at ss_cold or ss_bcs (shift with the tone at 2 f0): p range widened (I0 of the p side
  55 uA, IA 60 uA), 0.98 to 0.90 dB at ss_cold; MPZ at 60 uA, 0.85 dB (and less Rz); the y amplifier at twice its
  current, 0.93 dB; p side at I0 = IA = 70 uA, ss_bcs 1.94 to 2.05 dB although cds's own transfer held 0.978 at
  +0.34 deg; vg 27 mV higher (x1 of CDTA1 at 0.32 V), 2.03 dB. None used: what is left is in lgm's x outputs, not
  in cds (not rerun on the merged circuit).
- At ff, -30 uA DC into p and n, MCGP and MCGN were still in triode (`signoff sim benches/crossings.toml cds_op
  --corner C --samples 0 --schematic`, VDS - VDSsat): -46 mV at ff_hot, -50 to -55 mV at ff_hot_low, ff_wcs and
  ff_wcs_low (+40 to +50 mV at 0 uA). MSP at 15 uA has a VGS about 95 mV under its value at 45 uA, and MCGP's
  drain sat on it. Fix: a level shift between MCGP's drain and the shunt gates, RLP/RLN (12.6 kohm rppd) with a
  5 uA sink each (MLP/MLN), bypassed by about 100 fF (CLP/CLN) so that it adds no pole to the loops, and MPCP/MPCN
  at 50 uA so the common gates keep 45 uA: MCGP +10 to +12 mV at -30 uA and +108 to +115 mV at 0 uA at the four
  fast corners. At 10 kohm it was -5 mV at ff_hot. The common gates' larger VDS lowered their VGS by DIBL and lifted
  p 2.5 to 9 mV above vg: MD went from 4u to 4.25u (4.5u put p 3.8 mV under vg at ss_cold). The sinks' output
  conductance took 0.5% off both gains: MCP1 1.55u, MZN 3.023u. Cost: 9.4 uA a cds (power at code 15, tt, 1.653 to
  1.677 mW), p lag +0.1 deg (4.46 deg at tt); Q at code 8 rose 1.743 / 1.548 / 2.022 to 1.772 / 1.569 / 2.063 (tt /
  ss_cold / ff_hot), the out-of-band shift at ss_cold 0.86 to 0.91 dB. MSP itself is 5 to 15 mV inside triode at
  +30 uA at ff (its drain is p, at vg), as before: its copies see the same VDS, so the gains hold.
- z offset of cds (R7), after the level shift joined the wake hold: `signoff sim signoff/mekora.toml cds_dc --corner
  tt --samples 30 --schematic` gave sigma 4.65 uA (-7.0 to +11.3). One device at a time with mismatch (scratch decks,
  `mm_ok=0` on the rest, 30 seeds): MCP1 2.86, MSP 1.87, MZN 1.82, MA 1.80, MSN 1.76, MB2 1.22, MB1 1.18, MZA 1.15,
  MPR 0.39 uA, the rest 0.23 or less (MB0 0.02: MB1's and MB2's paths cancel it). The shunts' and MA's error is
  gm/I x 3.9 mV/sqrt(WL) on 45 and 55 uA. Tried: (a) the shunt family at 2W, 2L (6u/0.6u), same density: 2.67 uA,
  MCGP 52 mV in triode at ff_wcs with -30 uA (VGS 64 mV lower without the short-channel Vth rise); (b) 3u/0.9u-like
  high-density shunts (4u/1.2u, gm/I 6.3): 1.93 uA over 100 seeds, but vg rose 30 to 45 mV, MSP 65 to 80 mV in
  triode at +30 uA and ff, p gain 0.972 at ff_hot, MCGP 34 mV in triode: not used; (c) 6u/1.2u: p gain 0.980 to
  0.989 at ff_hot (MSP's triode: ad holds while p moves 10 mV with ip). Used: 8u/1.2u (gm/I 8.9 at tt, 3.5 times less
  error per device than 3u/0.3u, VDSsat at 75 uA and ff 0.287 V), replica 1.6u/1.2u, vg divider 0.47 to 0.457 (vg
  had risen 7 to 10 mV, MKA2 6 mV in triode at ff_wcs), level shift 12.6 to 31 kohm (MCGP -10 to +15..+20 mV at
  -30 uA at ff_wcs, ff_wcs_low, ff_hot_low), CLP/CLN 100 to 216 fF; MA/MZA at L = 1 um (L = 0.75: 1.96 uA over 100
  seeds), MB0-2 at L = 2 um. Result: sigma 1.37 uA (-2.4 to +3.4) on the bench's 30 seeds, 1.76 uA over 100 scratch
  seeds; p gain 0.989 / 1.001 / 0.993 and n gain -1.003 / -1.000 / -0.999 (ff_hot / tt / ss_cold); supply 287 / 302
  / 315 uA (no added current). Costs met on the way: p lag at 12 MHz 4.46 to 6.26 deg (tt; gm/I of the shunt lower,
  its gate capacitance ten times larger): CCP/CCN 150 to 55 fF gave 5.26 deg (input loop 66 deg at tt); that and
  MA/MZA at L = 1 um dropped the a-node loop to 44 deg (tt): CSA 96 to 180 fF gives 54.5 deg (a follower at 10 uA,
  MSS 2u, gave 42.5 deg: not used). Q at code 8 rose 0.2 (1.80 / 1.99 / 2.21 at ss_cold / tt / ff_hot), centred in
  the 1.5 to 2.5 window, so the 0.76 kohm leads stay (3.4 um leads gave 1.89 at tt). With 30 samples at tt
  (`mid`): Q 1.75 to 2.29, q_mid_mismatch met; q_mid_sigma 0.149, still over 0.10 (z1 rests 0.59 to 0.74 V: lgm's
  share remains); `tune` (tt / ss_cold / ff_hot): f0 at code 0 at most 4.00 / 3.43 / 4.62 MHz, at
  code 15 at least 17.53 / 15.51 / 19.11 MHz, line error 2.93 / 2.77 / 5.65%; at ff_wcs_low, 85 C, code 15
  16.09 MHz; `blocker` 0.44 / 0.84 / 0.38 dB (0.71 / 0.91 / 0.24 before).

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
- Mismatch (review of the first cut, R7): Q at code 8 spread 1.74 to 2.47 over 30 samples (sigma 0.19). With
  mismatch in one group of devices at a time, the output mirror MO/MX gave sigma 0.124, the pair tails and their
  copies 0.046, the PMOS and ibr mirrors 0.053, pairs A and B, the squaring diodes and MC together 0.009 (their
  offsets move z by 10 to 13 mV but hardly Q), the other blocks 0.062. Cause: current mirrors in moderate
  inversion (gm/Id near 20/V) on small areas, MO/MX at L = 0.2u (the short-L Vth roll-up and a 2 nm dL spread), and
  copies drawn with `m`, which share one draw of dW and dL. Fix, first part: every matched unit its own instance.
- The output mirror at four times the area (units 4u/0.4u or 4u/0.5u) raised the z-to-x lag at 12 MHz from 2.5 to
  6.3 to 7.7 deg and Q at code 8 to 2.8 to 3.3: the pole of the mirror's gate line (gm of MO over the gates of MO
  and the nine MX units) falls with area at a fixed current. Fix: units of 1.5u/0.4u (MO 2, each x copy 6) and CFF
  from 8.5u to 10u square: lag 2.8 deg at tt; the mirror's share of the Q spread 0.124 to 0.068.
- Pair tails at L = 2u (and 1.5u) for match: the lag rose to 3.8 to 4.4 deg and the Gm line error at ff_hot to 5.3%
  (4.5%); the tails' vdsat grew against a fixed zref. Reverted to L = 1u units.
- MPBP and MPA at 2u/1u against MPB1 and MPX at L = 0.5u: the vbp mirror ratio moved and the x offset at ss_cold
  rose to +8.4 uA. Reverted to 1u/0.5u units; the I_R chain (MNBR, MNR, MPBR, MPR1/2) went to L = 2u instead.
- Attempt record for R7 (row `q_mid_sigma`, 0.10): (1) split units and the 1.5u/0.4u mirror: 0.118 (scratch copy);
  (2) plus tails, PMOS and I_R mirrors as separate or larger units: 0.118 (scratch copy); (3) the mirror at 3 and 9
  units with CFF 12u: the mirror's share 0.043, but Q at tt fell to 1.73 and at ss_cold to 1.61 (the larger CFF
  loads z). The landed cut gives 0.165 (1.75 to 2.31) in the signoff run. What is left: z rests off zref by the x offsets
  (systematic +25 mV at tt, +83 mV at ff_hot in the filter; sigma 42 mV with cds), and pair A's Gm falls off its
  peak there; the other blocks' share is 0.062.
- zref: a diode stack (MZR on MTR) fed IBB/4 followed Vth and the code: 0.34 V at ff_hot, code 0 against the window
  0.55 to 0.79 V (review R11), with MTA in triode. Fix: a fixed current (2 units on the ibr line, 7.5 uA) into an
  rppd, RZ: 0.63 to 0.67 V at the locked corners, at every code. First at 0.77 V: pair A's drains (a1, a2 = sr + Vgs(MR),
  0.53 V at ff_hot) fell below zref - Vth and pair A went into triode (Gm at code 8, ff_hot: 97 uS). Fix: zref
  0.65 V at tt and MC from 20u to 5u (a1, a2 up by about 60 mV). At 0.65 V the crossing ff_wcs (rppd high) put zref
  at 0.76 V and the filter's z1 at 0.93 V (Q 0.83): the x offsets grow with zref (MNP's Vds follows pair A's tail,
  so the vbp line rises with zref while pair B's current does not; -5.6 uA at code 8). Tried zref at 0.61 V (RZ
  150u): ff_wcs Q 1.29, ss_bcs Q 1.46, and at ss_cold the tune line error rose to 5.37% (6%) with f0 at code 15 at
  14.89 MHz; kept 0.65 V. Open: the x offset's dependence on zref (the crossing ff_wcs, Q 0.83; 1.60 before).
- The rppd reference without a bypass added 1.7 deg of z-to-x lag: pair A's tail couples z into zref's 87 kohm.
  Fix: MCZ, 1 pF of gate, on zref.
- Kick source as a 94:1 copy of the zref source: one finger of 94u gave 8.6 uA (W past the model's range); with ten
  fingers its gate (0.45 pF) could not come down from vdd within the kick on 4 uA. Fix: MPK stays a switch into a
  2.4 kohm rppd (RZK, switched by MSK): zref during the kick within 50 mV of its level at tt, ss_cold and ff_hot.
- `lgm_linearity` at ff_hot (4.19%, row 3%): the Gm(IBB) curve is concave there; pair B moves from weak to moderate
  inversion over the codes and MTB nears triode at code 15 (tb 0.10 V). Attempts: (1) MC 20u to 5u (tb up):
  3.43%; (2) MC 10u: 3.89%; (3) MC 3u: 8.6% (MB1 near triode at code 0, db1 too low). Left at MC 5u, 3.43%; tt
  0.77%, ss_cold 1.16%. Next: a higher db1 (a narrower MOC) with MC 3u, or pair B at a lower overdrive.
  Met by the second cut (zref from Vgs(MZD) plus a fixed drop, the fold replica): 0.36% tt, 1.71% ss_cold,
  1.78% ff_hot, 1.07 to 2.27% at the crossings ff_wcs, ss_bcs, ss_cold_low, ff_hot_low, ff_wcs_low.
- Merged with the second cds (R7 run on the whole filter): `signoff sim signoff/mekora.toml mid --corner tt
  --samples 30 --schematic` gives Q 1.45 to 2.50 at code 8, sigma 0.231 (row `q_mid_sigma` 0.10; the locked
  `q_mid_mismatch` misses at sample 18, 1.452), mean 1.82, z1 sigma 44 mV, z2 41 mV. Group runs of the same 30
  seeds with mismatch on in one group only (the kit's `mm_ok=0` elsewhere, scratch decks): lgm alone 0.096,
  cds alone 0.100, tdac, enable and the top-level passives 0.009, lgm and cds together 0.195. Inside lgm
  (15 seeds each): MO1-2, MOC and MO3 0.040, the tails MNBB/MTA/MTB 0.040, the PMOS lines 0.034, the I_R
  mirror MNBR/MNR 0.022, MNP/MNPC 0.017, the vbx replica 0.015, the x copies MX 0.015, pairs and squaring
  diodes 0.012, MVC/MVB 0.013, MOK/MXK 0.010. The z rest spread comes mostly from cds (z1 38 mV, z2 27 mV
  with cds alone; 18 mV with lgm alone). Cause of the excess over the sum of the parts: the filter's Q is convex
  in the z rest. A DC current forced into z2 or z1 at tt (nominal) shows it: z2 46 mV low raises Q from 1.76
  to about 1.90, 44 mV high lowers it to 1.72; both z 46 mV low give 1.95. In lgm alone (code 8, tt) Gm peaks
  at zref + 30 mV (186 uS), and falls to 172 uS at zref - 60 mV while the z-to-x lag at 12 MHz rises from
  2.24 to 3.12 deg: the core's balance point is not its flattest point, so offsets from both blocks add in z
  and the low side raises Q. Not fixed: the fix needs the cds z offset (cds's share) and a Gm and lag flat over
  +-50 mV about the z rest (pair A's range at code 8); centring Q with the lead resistors cannot bring a
  1.05-wide spread into the 1.5 to 2.5 window.
- Fix, first part (R7): the Gm and lag curvature about zref. The z-to-x lag rose at both ends of z (MO's current
  falls at high z, so the fbo pole slows; at low z MO's larger current pushes it into triode under the vc
  cascode). Output mirror standing current I_O from 0.75 IBB to IBB (MPB1/2/3 at 8 units), vc bias IBB/2 (MPVC2,
  MVC 5u, MVB 0.8u, MO's Vds up), MOC units 10u (2 x 5u gave 2.95% line error at ss_cold, 2 x 7u 2.8% with the
  new I_O): lag at 12 MHz 1.45 deg at tt (2.2 before), 1.4 to 1.8 deg over zref +-40 mV, every block row met at the
  locked corners and five crossings. Q sigma at tt fell from 0.231 to 0.124 with the 1.2 kohm lead (Q 1.42 to
  2.06), the lead cut to l = 2.8 um (about 0.76 kohm) centres it: Q 1.58 to 2.40 over the 30 samples, sigma 0.161,
  nominal 1.78 (`signoff sim signoff/mekora.toml mid --corner tt --samples 30 --schematic`). A 2.4 um lead gave
  1.62 to 2.50, sigma 0.173 (sample 5 over 2.5). Costs: Rx at x = 0.25 V 40 to 196 kohm (85 to 352 before), about
  +58 uA a transconductor at code 15, tt. Still open: `q_mid_sigma` (0.161 against 0.10): the rest is cds's z
  offset (z1 sigma 53 mV) on the Gm slope of pair A (164 to 186 uS over zref -80 to +80 mV) and the mismatch
  shares above; sigma of Q grows as Q squared, so a centred Q of 2 needs sigma(1/Q) near 0.025.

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

- Dropping `rshunt` (design review of the first cut, R11), three attempts: (1) shunts on the kick nodes only: the
  operating point at ff, -20 C still failed at codes 3 and 5 after the input's rest was set; (2) a nodeset of
  0.6 V on z1 and z2: the same; (3) every node that floats in power-down tied to a rail (cds, lgm, tdac, CDTA1's
  p): the three locked corners passed on the first joined circuit, but on the final one the enabled operating
  point fails at ss_cold (mid, wake, hd3, power, noise, blocker, glitch: gmin and source stepping fail, then
  'timestep too small'), and with 10 Gohm tune at tt, -20 C falls back to a transient start at code 4 that ran
  for more than 10 minutes. Kept at 1 Gohm, as the CDTA's configuration (its effect on the figures against no
  rshunt was not measured on the final circuit).

- Q 4.65 at sample 5 of the 30 mismatch samples (tt, schematic, after the wake hold joined): its operating point
  showed CDTA1's cds with about +16 uA of z offset (3.5 sigma of 4.6 uA) and CDTA2's about -10 uA, so lgm's x
  outputs carried 16 to 29 uA of DC and z1, z2 rested 107 to 133 mV above zref (pair A 80% steered). The same DC
  currents forced into n1 and n2 of the nominal circuit gave Q 2.83 (8 uA: 1.77 to 1.85). Not the wake hold. Fix:
  none in cds kept (the 8u/1.2u shunts, below and in the cds section); on the landed circuit the samples
  give 1.63 to 2.40.
- Q at code 8 on the extraction (the filter simulates the drawn CDTA since this cut). With the first drawn cell and
  the 2.8 um lead Q was 2.42 / 2.65 / 2.79 (ss_cold / tt / ff_hot): the wiring of lgm's a1, a2, db1, fbo and of
  cds's fbp, fby adds lag (a run striking each net's extracted capacitors in turn, tt). A 6 um lead gave 1.76 /
  1.97 / 2.20 and, over the 30 samples at tt, Q 1.67 to 2.45 (sigma 0.18). After lgm's core was gathered
  (Layout) a 4.1 um lead gave 1.85 / 2.01 / 2.17 but the samples spread 1.77 to 2.68 (three over 2.5, sigma
  0.25), and 1.66 to 2.44 with a 5 um lead (sigma 0.22; ss_cold's samples 1.49 to 2.62): the cds z offset
  (4.6 uA sigma) on lgm's Gm slope, as in R7. With cds's shunts at 8u/1.2u (z offset sigma 1.37 uA) and the
  redrawn cell, a 6.4 um lead gave 1.69 / 2.00 / 2.45 and the samples at tt 1.75 to 2.34 (sigma 0.143), but the
  new cds lags more and its lag moves more with the corner (ff_hot 2.97 with the 4.1 um lead); 7.2 um gave
  1.57 / 1.87 / 2.31, and the whole run with 7 um (`signoff run signoff/mekora.toml`, 2026-12-23) missed
  power_top (1.82 mW) and tune_linearity (6.04% at ff, 85 C), with Q at code 15 6.1 at ff_hot: not kept. Kept:
  the cds before it with a 5.4 um lead (samples at tt 1.62 to 2.35, sigma 0.20; 1.68 / 1.84 / 2.03 at the
  corners after tdac's ib trim). Power at code 15 was then 1.8006 mW at tt on the extraction (1.7994 on the
  schematic): tdac's ib lines ran 4.3% high at tt, and cds scales its whole bias from ib; the ib units at 0.67 um
  (from 0.7) give 10.04 uA and 1.775 mW. What is left is the lead's corner (R8): it follows the rppd,
  while the lag it cancels follows the transistors.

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
- DRC, M5.f (0.6 um beside a line wider than 10 um over a run of more than 10 um), which signoff's drc does not
  report: two caps side by side in a row (xd.CCP, xd.CCN, xd.CDG) kept the 0.5 um gap of other units, and their
  Metal5 bottom plates, 11.2 um and more wide, faced over 11.2 um. Fix: the plates of two neighbouring caps on one
  net (these three are on vss) are joined across the gap in Metal5, which moves no device, so the extraction
  keeps its device order and the mismatch samples their draw (moving two caps 0.1 um reordered it, see
  q_mid_sigma in `signoff/pending`); `make widespace` checks the rule.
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
- Redraw for the merged cds and lgm, first pass (the old rows with every new device added): SIGNOFF PASS, but
  cdta_pz_gain -1.98 dB at ff_hot against the -2.0 limit (schematic -1.39), -1.77 at tt (-1.23) and at ss_cold
  (-1.27). z carried 63.6 fF of wiring: its terminals were in six rows (CFF in the cap row, z's power-down ties and
  MSN1 in the tie row, MSP1 in the top PMOS row) on one Metal4 spine through nine channels. Fix: z's devices in one
  column under the MPZ mirror: 39 fF, -1.53 / -1.54 / -1.73 dB.
- The power-down tie row's channel held 26 track lines (11 um): each tie's segment ran from the tie to its net's
  spine, often across the cell. Fix: each tie placed under its net's spine: 5 lines, the cell 213 to 202 um tall.
- The filter's mid bench on that extraction (tt): Q 3.28 (schematic 1.78; row 1.5 to 2.5), f0 12.74 MHz (13.30).
  cdta_ac's z-to-x lag at 12 MHz was 8.2 deg, 2.0 with all wiring capacitance struck out; striking one net's at a
  time (a scratch copy of cdta_ac on the extraction, tt): db1 2.4 deg, a2 2.1, a1 1.9, db2 1.6, fbo 0.6. Causes:
  db1 and db2, in antiphase, on neighbouring lines along the 70 um vbp mirror (17 fF between them); lgm's quiet
  power-down ties in the tie row, three rows below its core; the vbp mirror's drains two channels above. Fix: the
  output diodes (MOC, MOCR, MOC3) and the quiet ties in lgm's core row, the vbp mirror and the x-copy rows flipped
  toward the core, the quiet lines in the order a1, db1, db3, db2, a2 (neighbours in phase or still): z-to-x lag
  6.3 deg, mid Q 2.66 at tt. Still above 2.5: open.
- Tried: a track line of its own for every quiet net (no sharing): the cell 11 um taller, mid Q 2.69 at tt and
  cdta_pz_gain -1.50 dB (no better). Not used.
- Tried: lgm's cascodes and x-copy mirror moved to the left ends of their rows, under its output diodes, and cds's
  core to the right: z-to-x lag 6.23 deg (6.32), but p-to-z lag 3.22 deg (2.54) and cdta_pz_gain -1.47 dB (-1.45)
  at tt, as cds's core moved away from its PMOS. Not used.
- The filter's mid bench on the final extraction at ss_cold (`signoff sim signoff/mekora.toml mid --corner ss_cold
  --samples 0`, rshunt 1e10): gmin and source stepping failed and ngspice fell to its transient operating point,
  unfinished after 9 minutes of CPU (tt ran in 68 s); the run was stopped. Open: the filter's configuration may need
  the CDTA configuration's nodeset and rshunt 1e9 for the extracted CDTA.
- The wiring lag on the extraction (`signoff sim signoff/mekora.toml mid --samples 0` on the drawn CDTA, 2.8 um
  lead): mid Q at tt 2.65 against 1.78 on the schematic; a 6 um lead brought it to 1.97, but the lead follows the
  rppd corner, so Q spread 1.76 / 1.97 / 2.20 over ss_cold / tt / ff_hot (schematic 1.68 / 1.78 / 1.87). Striking
  out one net's extracted wiring at a time (tt, 6 um lead) named the nets: lgm's a2, a1, db1, fbo, db3, zref and cds's
  fbp, fby, fbn. Causes: lgm's core row also held the 10.9 um output diodes, the 13.6 um lead capacitor CFF and MK,
  so the short pairs and diodes dropped 5 to 7 um to the channel above and every spine crossed that height; the
  output diodes' drains and gates took both channels; the vbp mirror sat two rows up, 60 um wide; cds's fbp/fbn ran
  from RCP/RCN in the cap row to MPCP/MPCN four rows up; MCZ, RZK, MPK and MNPC put zref on a 181 um spine; CY and
  MNRO left fby on a spine from the cap row; a1 took the line next to a2 wherever no other quiet net filled the gap.
  Fix (layout/cdta.tcl): the core row holds only short units (pairs, squaring diodes, ties, z's switches, MSP/MSN,
  RCP/RCN) and the output diodes, CFF, MK, CY, MZD/MNPC and cds's cascodes sit in the row below; lgm's squaring and
  output diodes strap drain to gate in Metal1 and drop their gate only; the vbp mirror in four-finger units (db1's
  in the middle, as in pair B and the output diodes) in the row above the loads, whose order puts MPA1/MPA2 about
  MPBR between MPR1 and MPR2; MCZ and RZK
  under CFF; antiphase pairs (a1/a2, db1/db2) and fbp/fbn never on neighbouring lines; a1, a2, db1 and fbo a whole
  pitch from their neighbours, other quiet spines four pitches; power-down ties under the new spines. Wiring
  capacitance (fF, before / after): a2 41.6 / 25.2, a1 26.2 / 11.3, db1 30.3 / 16.4, fbo 33.9 / 18.6, fbp 44.2 / 22.4,
  fby 40.2 / 12.4, db3 55.6 / 24.5, fbn 42.2 / 28.1, zref 88.3 / 37.4. Mid Q with the 2.8 um lead 2.02 / 2.17 / 2.29
  (ss_cold / tt / ff_hot); a 4.1 um lead centres it: 1.79 / 1.95 / 2.10. Still short of halving: a2 (it carries CFF's
  bottom plate: a2 to vss 8.2 fF against a1's 3.5), db1, fbo, fbn; a2, db1, a1 and fbo still move
  Q at tt by 0.17, 0.12, 0.10 and 0.08 when struck out, and pair B's and A's tails tb and ta by 0.05 and 0.04.
- Tried (the three notes below ran on the layout before the pair B and output-diode reorder, mid Q 2.21 at tt):
  every diode strapped (the replicas MO3/MOR, MPZR, MD too): f3 and dm2 fell from 61 / 54 to 39 / 34 fF and
  mid Q at tt rose from 2.21 to 2.29, as their wiring lowers Q. Kept to lgm's squaring and output diodes.
- Tried: Metal4 kept out from under CFF's whole bottom plate (the spines of ta, tb, fbv, zref and the hold lines had
  crossed it): a2 25.6 to 21.1 fF, but mid Q at tt rose from 2.21 to 2.26 (a2's coupling to the tails had been
  lowering it). Not used.
- Tried: the x-copy row with its bottoms level instead of its tops: fbo 19.1 to 26.6 fF, Q 2.24. Pair A unflipped
  (all of a1's and a2's drops into one channel): a2 24.9 to 26.2 fF. The bias diodes (vbp, vbpr) strapped too: Q
  2.211 against 2.208. Not used.
- The mid run at ss_cold on the extraction now converges directly with the project's rshunt 1e9 (about 30 s for the
  three corners with `-j 2`), which closes the open point above.
- Not kept with the cds it drew (branch wip-layout4), the three entries below:
- Level shift and shunt family at 8u/1.2u drawn, first floorplan (the upright RLP/RLN block with CLP/CLN and RCP/RCN
  in the x-copy row right of MFA, x 85 to 160 um, under nothing of cds's; cds's cascodes, shunts and MPCP/MPCN where
  they were, x 50 to 103 um): SIGNOFF PASS, cdta_pz_gain -1.42 / -1.45 / -1.62 dB (tt / ss_cold / ff_hot), but mid Q
  2.62 / 2.21 / 3.15 (tt / ss_cold / ff_hot; 4.1 um lead) against 1.84 / 1.64 / 2.10 on the schematic. Wiring (fF):
  fbp 30.1, fbn 42.4, sp 22.3, sn 19.5 (fbp 22.4 and fbn 28.1 before, the shunt gates included): fbn ran 86 um along
  the channel above the block to reach RCN and CLN, sn 52 um in the core row's channel, sp coupled 5 fF to fbn where
  its track crossed RLN's. Striking sp, sn, fbp and fbn together (tt) gave 2.30. Fixes: each resistor's chain folded
  back (segment order given in the rows), so both its ends sit together, RLP's at the block's left under the p
  side, RLN's at its right; then cds's loop column (cascodes, shunts with MLP/MLN, MPCP/MPCN) moved over the block
  (x 97 to 138 um) with MK, CY, MNRO/MNRD and MZA/MA/MZA to the cascodes' left and MPY, MPRY/MPRV and MPA to
  MPCP's left: fbp 26.8, fbn 35.1, sp 15.9, sn 15.9 fF, z 33.8 to 27.8; mid Q 2.49 at tt. Flipping the shunts (gates
  into the channel below, toward the level shift) moved Q by 0.005: kept. The power-down ties of a, rd, ad and n
  then moved under their new spines (rd 27.8 to 19.8 fF, n 40.2 to 38.0): 2.485.
- Tried from that floorplan: MPCP/MPCN left of MPY and MPRY/MPRV, MZA/MA/MZA right of the cascodes (y 39.5 to 37.8,
  n 40.2 to 32.2 fF, but fbp 32.1, fbn 42.2): mid Q 2.58 at tt; MPCP/MPCN back over the column with MPY and
  MPRY/MPRV to their right (fby 15.3 to 20.4 fF): 2.53. Not used.
- Tried: MPRY/MPRV left of MPY (y 39.4 to 38.7 fF, fby 15.3 to 15.7): 2.4855 against 2.485. Not used.
- Open: mid Q on the extraction 2.12 / 2.48 / 2.97 at ss_cold / tt / ff_hot with main's 4.1 um lead (row 1.5 to 2.5,
  missed at ff_hot; f0 13.73 / 13.89 / 12.91 MHz). Cause, from striking extracted wiring in scratch copies of the tt
  run before the ties moved (Q 2.49) (`signoff sim signoff/mekora.toml mid --corner tt --samples 0`): all wiring out 1.77 (0.72 below, where the
  previous circuit's wiring moved Q by 0.46 at tt with the 2.8 um lead); lgm's quiet nets a2, a1, db1, db3, fbo,
  zref, ta, tb out 1.94 (their wiring is as before, 11 to 38 fF a net); cds's fbp, fbn, sp, sn out 2.28; y, n, p,
  ad, a, fba, fby, z out 2.43. So the same lgm wiring now raises Q more with the new cds; what in cds makes it so is
  not isolated. The lead (spice/, outside this block) or cds's loop has to take it back.

## Wake-up (design review of the first cut, R9)

Figures from scratch decks equal to `benches/wake.sp`'s wake run (en rises at 200 ns, mid code, 10 MHz 10 uA
tone); the first one matched `signoff sim signoff/mekora.toml wake --corner tt --samples 0 --schematic` (48.5 uA,
320.75 ns). iret includes the tone, which flows in the 2 kohm until the p loop takes it.

- Start (tt): 48.5 uA at 62 ns, settling 320.75 ns. cds's pg came up about 150 ns after the edge: `ib` arrives
  from the DAC only near the kick's end, and the kick diode MPRK was switched in by an NMOS pass (MSK2) whose
  source sits at pg (0.57 V): it dropped 0.48 V and left MPRK in triode. vg and dg sagged with the partial bias
  (vg 0.17 V against 0.27 V) and the p loop pulled `in` down. Fix: MSK2 a PMOS, MB1K four exact copies of MB1.
- pg boost on an ideal 100 ns hold, with the NMOS pass: iret 22.9 uA, settling 409 ns (pg 26 mV low while
  boosted, vg 0.30 V, `in` pushed up). With the PMOS pass: 20.2 uA, 370 ns; z1 still fell to 0.05 V at 60 to
  80 ns: the z source's gate line pz (MPZ 60u/4.5u, about 2.4 pF on 9.5 uA) had no kick and came up last.
  Fix: the same boost on pz (MB2K, MPZRK, MSK4, MSK5): 18.1 uA, 396 ns.
- Holding z at zref (lgm's kick pin) as long as the boost: 18.2 uA, 261 ns; the whole lgm kick on the hold:
  18.1 uA, 243 ns (tt). Kept: lgm's kick pin is driven by cds's `hold`.
- dg follower (MSK3) removed: 110 uA (fbp rises before dg, MSP pulls `in` down). Follower kept on the hold
  (0.5u/1u): 37 uA at tt, 47 uA at ff_hot: its current runs through MD into vg and lifts vg and dg by 60 to 90 mV
  (`in` pushed up). Kept on the kick alone.
- dg cluster boosted with the hold (4x copies of MPD, MD and MVS, switched): 72.5 uA at tt, 30.5 uA at ff_hot:
  dg fell to 0.45 V when the follower let go (the 4x diode drains dg before pg is up). Not used.
- The pz kick diode with its gate on pz (as MPRK is on pg) moved mid at tt: Q 1.7527 to 1.8429, f0 12.825 to
  12.811 MHz (`signoff sim signoff/mekora.toml mid --corner tt --samples 0 --schematic`): 1.7 pF of triode gate
  on the z source's gate line. Fix: MPZRK is a diode on its own node kzr, joined to pz by MSK5 while hold is high
  and held off at vdd by MSW22 otherwise: Q 1.7528, f0 12.8251 MHz.
- p loop frozen while hold is high (MPCP's source switched off, fbp shorted to p), ss_cold: 41.6 uA at the
  release (135 ns) and `in` drifting to 0.37 V during the hold: without its loop `in` takes CDTA1's x1 current
  and the tone in the 2 kohm. Not used.
- Self-timed hold (MPW, CW, MNW1/2, NOR, this cut): tt 17.1 uA, settling 373 ns; ff_hot 38.9 uA at 50 ns,
  371 ns; ss_cold 62.9 uA at 50 ns, 469 ns. The follower (MSK3) sets dg to vdd less an NMOS VGS, which moves
  against dg's own level over the corners: 0.70 against 0.51 V at ff_hot (`in` pushed up while the late `ib`
  is still low: the DAC's pg is 48 mV above its level at the kick's end), 0.53 against 0.71 V at ss_cold (`in`
  pulled down until MPD's 5 uA recharges CDG). The hold's release also bumps pg by about 12 mV (the switches'
  and the kick diodes' channel charge) while z is released at the same moment, so settling is longer than with
  an ideal 100 ns hold (243 ns). Open: a dg pre-charge that follows the corner, a DAC kick at its level at
  ff_hot (MPK at L = 2 um against MPR's 4 um), and z released some 20 ns after the boost.
- pz during the hold fell to 0.47 V at tt and 0.25 V at ss_cold (level 0.55 and 0.46 V): with MPZRK as a
  diode on kzr, MSK5's drop put MPZRK's gate above pz, and the 4x sink pulled pz down until MPZR and MPZ carried
  the difference; z1 and z2 were driven to 0.8 to 1.06 V through lgm's z switch. A PMOS gate-sense switch stalled
  near |VTP| above pz. Fix: MPZRK's gate joined to pz by an NMOS (MSK10), its drain by MSK5; pz within 5 mV of its
  level by the end of the hold at tt. Settling at tt 373 to 355 ns.
- The hold fell over about 15 ns (the NOR, 0.5u NMOS, driving lgm's 20u kick sink): lgm's zref kick source
  (MPK) turned off at mid-swing while its sink (MSK into RZK) was still on, and zref fell 0.2 V (tt; 0.15 V at
  ff_hot), then recovered with MCZ times RZ (about 90 ns). Fix: the NOR buffered twice (holdb, hold 4u/2u):
  settling 355 to 164 ns at tt, 366 to 236 ns at ff_hot (scratch decks).
- With the hold driver at 4u/2u the enabled operating point of `wake` and `glitch` failed at ss_cold and ss_bcs
  (gmin and source stepping, then "Transient op failed"); a NOR at 8u/2u driving hold itself failed too. At 1u/0.5u
  it converges: `signoff sim signoff/mekora.toml wake --corner tt --samples 0 --schematic`: settling 172.75 ns,
  17.07 uA; at ss_cold 229.25 ns, 62.94 uA (the dg pre-charge, above).
- p loop frozen during the hold again, now with pz right (MPCP's source switched off, fbp shorted to p): ss_cold
  27.1 uA (62.9), ff_hot 25.3 uA (39.0), but tt 30.6 uA (17.1) and settling 332 ns at tt: while frozen, `in`
  carries the tone and CDTA1's x1 in the 2 kohm, and the loop's engagement at the release pushes `in` up.
  Not used. Open for R9: a dg pre-charge within about 20 mV at every corner (the follower is 0.19 V off at
  ff_hot and ss_cold), or a frozen p loop with x1 held off as well.
- With the hold in both cds, Newton no longer finds the filter's enabled operating point: gmin and source
  stepping fail and ngspice starts from a transient at tt too (tune at tt, -20 C and 27 C; mid at ss_cold;
  `signoff run signoff/mekora.toml` did not finish in 20 minutes). The same filter with cds before the hold
  (tune at tt, three temperatures) converges directly. A nodeset of the timer wt at vdd and hn, holdb, hold at
  their enabled levels in the filter fixture did not help: not kept. Cut-and-try on the mid bench's operating
  point at tt (scratch copies of its netlist): with MPW's gate on vss instead of pg (the timer pulled up hard,
  hold held low) dynamic gmin stepping completes; with a weak always-on pull-up beside MPW (0.15u/10u) it still
  fails; with lgm's kick pin back on kick it still fails. So the loop through the timer (pg sets MPW, wt sets
  hold, hold boosts pg) is what Newton cannot settle. Fix: MPW's gate on enb, L = 2 um (about 4 uA from the
  enable alone, hold ends about 45 ns after the kick at tt): the timer no longer waits for the bias, but every
  tune run at the three corners and both temperature ends solves its operating point directly.

## Q over the codes (design review of the first cut, R8)

Q at codes 0, 4, 12 and 15 on the CDTA's extraction (`signoff sim signoff/mekora.toml mid --corner
tt,ss_cold,ff_hot --samples 0 --at code=0,4,12,15`, lead 5.4 um): 1.24 to 1.32 at code 0, 2.33 to 3.17 at code 15
(2.67 tt). The window is 1.5 to 2.5 at every code: the code-0 end is missed as well as the top. Three cut-and-try
runs on scratch copies of those netlists (the capacitor section of the top level edited, AC as `mid`; codes 0, 4,
8, 12, 15 at the three corners):

- Diagnosis at tt (AC probes in series with each x output and capacitor branch, at f0): at code 0 the z1 node
  carries 3.2 uS of real admittance besides its capacitor (about 310 kohm, against cds's 554 to 649 kohm alone)
  and about 0.3 pF of effective extra capacitance; z1's loss counts as 2 G1 / gm in 1/Q (0.12 at code 0, 0.02 at
  code 15). At code 15 (21.9 MHz) each lgm's z -> x lags 7 deg, cds p -> z on CDTA2 about 11 deg and n -> z on
  CDTA1 about 5 deg; the leads give 0.19 rad each.
- Attempt 1, no lead (rppd 0.5 um long, 10 um wide): Q 1.33 to 1.39 at code 0 and 12 to 29 at code 15. The loop's
  lag is about 0.04 rad a MHz, the lead takes back 0.0155 a MHz; even with no lead code 0 stays under 1.5, so the
  low end is set by z1's loss, not by the lead.
- Attempt 2, lead 2.2 times as long (11.9 um, about 3.2 kohm), units unchanged: Q flat at tt (1.12 to 1.25) but
  low everywhere, 0.83 to 1.59 over the three corners: the lead follows the rppd and MIM corners, the lag the
  transistors, and the two part by +-22% between ss_cold and ff_hot (the lead that flattens Q is 2.1 times the
  present one at ss_cold, 3.3 times at ff_hot).
- Attempt 3, the lead 2.7 times longer (14.5 um) and C2 six units of 20.4 um (Q from the capacitor ratio raised
  by sqrt(6/4)): Q 1.21 to 2.69; code 0 unchanged (1.21 to 1.33), since a larger C2/C1 weighs z1's loss by
  sqrt(C2/C1) as well, and f0 moved up 20%.

Out of reach with the cell as drawn: Q at code 0 needs z1's loss cut from 3.2 uS to about 0.4 uS, and z's
conductance is cds's z source (MPZ, 50 uA so that MK never cuts off under the 2 f0 tone, R12); a cascoded z source
does not fit in 1.14 V with z at 0.55 to 0.79 V and its +-150 mV swing. The lead stays at 5.4 um; R8 stays listed
with its best figures, Q 1.24 to 3.17 over the codes and corners.

## Low codes under mismatch (rows low_code_bp_peak, low_code_lp_dc)

- About half of the mismatch samples do not filter at code 0: samples with no band-pass peak (and the low-pass
  gain far from unity), of 30 at codes 0 / 2, tt 14 / 8, ss_cold 20 / 8, ff_hot 13 / 5 (`signoff sim
  signoff/mekora.toml mid --corner tt,ss_cold,ff_hot --samples 30 --at code=0,2`, extraction, 2026-12-24); at
  code 4, 0 / 2 / 0 (the same with `--at code=4`). In tt
  sample 3 at code 0, z1 rests at 0.25 V, 0.41 V under zref. Cause: at DC each integrator's z is balanced by the
  other CDTA's x outputs (CDTA1's carry Ioff1 - Ioff2, CDTA2's carry Ioff1), and at IBB = 4 uA they reach only
  about +7.5 / -5.6 uA (lgm alone, tt, x at 0.26 V, z swept): pair A switches fully within about 100 mV, so
  a1 - a2 reaches +70 / -95 mV and pair B steers about 2.2 uA of its 4. cds's z offset is 4.65 uA sigma. Below pair
  B's ceiling (3 IBB = 12 uA at code 0) the range is Gm times about 0.12 V; pair A cannot take a wider range at
  code 0 without its tail going into triode at code 15. None of the three attempts below is landed; each ran on
  the schematic (`--schematic`: both CDTAs from cds and lgm's netlists), in work trees of the project.
- Attempt 1 (lgm, Gm per IBB through the squaring resistor): MR1, MR2, MRR units 0.3u/0.75u (W/L 0.4 against 0.76),
  MC 9u, MCR 4.5u, CFF 14.5u, the fold's cascodes and level shifts (MOC, MOCR, MOC3, MOK, MXK1-3, MXDK, MVC, MVB) at
  L = 0.5u, capacitor units 29.3 um square (1.37 times the area) with 1.41u / 5u leads. Gm 1.31 times, range at
  code 0 +9.3 / -7.0 uA (tt); lag at 12 MHz, code 8, 0.87 to 1.36 deg (1.43 to 1.91 before); lgm_linearity 0.53 to
  2.53%; supply at code 15 unchanged. Code 0, tt, 30 samples: 14 fail (16 on the schematic before). Costs: Q at code
  0 fell to 1.07 to 1.13 and rose to 2.12 to 2.76 at code 15 (R8 worse). A longer MR (0.38u/2u) gave Gm 1.3 to 1.8
  times but 5.5 to 7.2 deg of lag: a1 has no lead and its pole is C(a1) / gm_R. Even a fully steered pair B gives
  +-12 uA at code 0, under the worst samples' need.
- Attempt 2 (cds, the z offset): the shunt family MSP, MSN (4u/0.8u, ng 2), MCP1 2.08u/0.8u, MZN 4.04u/0.8u and the
  replica MRS 0.8u/0.8u; a 60 mV level shift between each common gate's drain and its shunts' gates (rppd 1u/120u,
  31 kohm, a 2 uA sink MLP/MLN 1u/2.5u and 100 fF bypass CLP/CLN), its current taken out of MPCP/MPCN's 45 uA so no
  supply is added; CCP 40 fF, CCN 75 fF; MA/MZA at L = 1 um with CSA 180 fF; MB0-2 at four times the area
  (L = 2 um), MVS and MSS 2u/2u. A wider shunt at L = 0.3 um gained little (3.96 against 4.55 uA over 100 scratch
  seeds): in moderate inversion the error goes as 1/L here. Result (schematic): z offset sigma 4.36 to 1.98 uA
  (cds_dc, 30 samples, tt); code 0, 30 samples: 2 fail at tt, 3 at ss_cold, 1 at ff_hot (code 2 not run); p lag
  at 12 MHz 4.39 / 4.10 / 5.26 deg (tt / ss_cold / ff_hot; 4.43 / 4.24 / 5.03 before), n lag 1.21 / 1.26 / 1.56
  (1.67 / 1.69 / 1.91); input loop 65 deg or more, y and a-node loops 51 deg or more; supply and power at code 15
  unchanged (1.771 mW at tt). Costs: MSP in triode at ff_hot at 0 and +30 uA (its copies see the same VDS, gains
  within 1%); Q at code 8 on the schematic 1.54 / 1.39 / 1.74, a wider corner spread (1/Q 0.144 against 0.109).
  Not landed: the level shift is not drawn, so the drawn CDTA would no longer match its schematic, and the filter
  was not rerun on an extraction (tuning line, Q at codes 8 and 15, blocker, wake-up).
- Attempt 3 (both together): code 0, 30 samples: 1 fails at tt (sample 2), 2 at ss_cold (2, 21). What is left is
  lgm's x offset at a virtual ground: with both z held at their zref in tt sample 2, CDTA2's x3 delivers 3.5 uA into
  n1 (5.0 uA in sample 21). lgm alone at code 0, x at 0.26 V, z at zref, 30 scratch seeds: sigma 1.72 uA, of which
  the output mirror MO 1.09, the vbx replica MXD/MXDK/MPXD 1.12 and MO3/MOC3 0.97, the copies MX 0.65, pair B 0.54
  uA. The replica carries no signal: MO3 and MXD at 3u/0.8u (four times the area) gave 1.46 uA.
- Next: attempt 2's cds drawn (the level shift's layout as in the 8u/1.2u cut, history at fc6b89e) with the
  replica at four times the area, then the rows on the extraction at every corner; the x mirror's MO share costs
  lag. Until then the rows stay in signoff/pending, and the datasheet narrows the untrimmed tuning range.

## Tuning line at the low supply (row tune_linearity_supply)

- At ff, 85 C, 1.14 V, bcs passives the band-pass centre left the line through codes 0 and 15 by 6.24% (code 6
  above the line; 5.74% at 1.26 V; every other case of the row 3.51% or less) on the CDTA's extraction (`signoff
  sim signoff/mekora.toml tune --corner tt,ss_cold,ff_hot --at vdd=1.14,1.26 --at temp=-20,85`, 2026-12-24).
  Cause: the outputs that set f0, CDTA1's x1 and CDTA2's x3, sit at the virtual grounds, 0.24 V there (0.25 V
  at 1.26 V: the pg mirror's currents follow the supply). lgm alone at that corner (a scratch copy of `lgm_gm`
  with the x pins held at a chosen level, schematic): Gm departs 3.93% from its line with x at 0.24 V against
  1.94% at 0.5 V; at code 15 the x cascode MXK has 65 mV of VDS against a VDSsat of 200 mV and leaves MX at
  0.175 V against MO's 0.211 V, so the copy falls short as the current grows.
- Tried in lgm (scratch, schematic): the x cascodes shorted gave 3.76%, and MX, at 16% more current than MO at code
  0 (DIBL at L = 0.4 um), moved the x offset by 3.5 uA: not a fix. A lower cascode gate (MVB 1.6 / 2.4 / 3.2 um
  against 0.8) gave 3.48 / 2.97 / 2.92% at 0.24 V but 2.24 / 2.68 / 3.09% at 0.5 V (lgm_linearity's bar is
  3%), and in the filter (schematic, codes 0, 5, 6, 7 and 15) 4.86% against 4.72% for MVB 1.6 um: left out.
- vg is the lever (filter, schematic, the same five codes, ff, 85 C, 1.14 V): 12 mV higher (RV1 185 um) 4.32%,
  24 mV higher (RV1 168 um) 3.98%, against 4.72%. It costs the common gates MCGP/MCGN, the tightest devices
  there: 54 mV above VDSsat at 0 uA and 45 mV in triode at +-30 uA of DC before (`cds_op`, scratch copy at the
  corner and supply).
- Attempt 1: vg at 0.52 of the replica's VGS (RV1 168 um) with a level shift that gave MCGP its room back (each
  shunt family's gates 62 mV under its common gate's drain: rppd 1 um x 120 um, 31 kohm, 2 uA sinks, 100 fF
  across; drawn, DRC and LVS clean). Tuning line on the extraction 5.79% at ff, 85 C, 1.14 V (met; `tune`
  alone with RV1 155 um: 5.61%). Not kept: the level shift's R-C at the shunt gates added lag in both input loops (p 0.14 to
  0.32 deg, n 0.07 to 0.2 deg at 12 MHz, `cds_ac`), and on the extraction (`signoff run signoff/mekora.toml`,
  2026-12-24) Q at code 8 rose about 12% (2.07 at tt), q_mid_mismatch's sample 2 reached 2.509 (bar 2.5),
  leapfrog_ripple 1.50 dB at ff_hot (bar 1 dB) and blocker_gain_shift 1.05 / 1.76 / 0.36 dB (listed miss, 0.73
  / 1.16 / 0.42 before). On the schematic at the same corners the level shift alone raised Q at code 8 3.7%
  (1.577 against 1.520 at tt) and the blocker shift at ss_cold from 0.46 to 0.59 dB; vg alone moved neither
  (1.523; 0.44 dB).
- Attempt 2: vg alone at 0.52 of the replica's VGS (RV1 168 um; MCGP 38 mV above VDSsat at 0 uA and 60 mV in
  triode at +-30 uA at ff, 85 C, 1.14 V, `cds_op` on the schematic). On the extraction (`signoff run
  signoff/mekora.toml`, 2026-12-24) the row was met, 5.44% at ff, 85 C, 1.14 V (RV1 155 / 145 um, `tune` alone:
  5.21 / 5.03%), and every locked row held (Q at code 8 1.65 to 2.00, the 30 samples 1.54 to 2.33), but
  wake_iret_peak, a listed miss, rose from 59.5 to 72.0 uA at ss_cold (14.8 against 13.2 uA at tt; 18.1 against
  20.5 uA at ff_hot), more than a tenth; why it follows vg was not analysed. Not kept.
- Attempt 3: half the raise, vg at 0.494 of the replica's VGS (RV1 185 um). On the extraction (`signoff run
  signoff/mekora.toml`, 2026-12-24, stopped once these were read): 5.77% at ff, 85 C, 1.14 V; wake_iret_peak
  68.3 uA at ss_cold (13.0 at tt, 19.2 at ff_hot), still over a tenth above 59.5. Not kept.
- Left as it was: the row stays listed at 6.24%. Each attempt traded it against another row: attempt 1 through the
  level shift's lag, attempts 2 and 3 through the wake-up current at ss_cold, which rose with vg there. The tuning
  line wants vg higher at ff and hot only; a vg that rises with temperature, or an x output stage that works below
  0.24 V, was not tried.

## Leapfrog low-pass

- Bench: the first cut of `benches/leapfrog.sp` took two operating points a code before each AC (op, alter vret,
  op), nine in all: 4.9 minutes at tt. With KLU (`.option klu`) the op at tt took 14 s against 28 s, but at
  ss_cold the AC's operating point at code 0 failed dynamic and true gmin and source stepping ("singular matrix:
  check node xdut.p6") and went on as a transient op, silently (the op just before, at vret 0.25 V, had
  converged). The default solver converges at ss_cold (gmin stepping; at code 15 source stepping). Fix: the default
  solver, one op at code 0 for vret (vg does not move with the code: the same to 10 uV at codes 0, 8 and 15 at the
  three corners) held by alterparam over the resets, so four operating points in all; meas.leapfrog refuses a run
  whose log shows a transient op. With that op at code 15, ss_cold took 8.3 minutes (source stepping twice).

## Model (model/mekora.va and the `model` bench)

- The first bench ran an operating point before each of four AC runs a code and a DC sweep of the code: 6 min 40 s
  at tt, then 3 min with the sweep alone. Cause: each operating point of the two extracted CDTAs with tdac and
  enable takes 5 to 6 s of gmin stepping, even from the previous point of a DC sweep (direct Newton fails;
  `itl1=1000` made it 20 s). Fix: one AC run a code (current into both z nodes: every Gm), the input runs at mid
  code only, one operating point for the levels, and the transistor filter's `mid` deck on a second core:
  1 min 19 s to 2 min 45 s a corner.
- An input taken as Rin || Cin missed the bench by 6% rms over 1 to 32 MHz, and z as rz || cz by 4%: the inputs are
  inductive (about 1.7 uH at 1 MHz, their resistance rising from 120 to 240 ohm with frequency) and z's
  capacitance falls from 320 fF at 1 MHz to 170 fF at 32 MHz. Fix: (r0 + s l0 + r1 || s l1) || cin for each input
  and two series R-C branches beside rz || cz at z (0.2 to 1.2% rms, 0.06% rms).
- With one pole of excess phase per x path (set at code 8's centre) f0 at code 8 met the row (0.74 / 0.69 / 1.63%
  at tt / ss_cold / ff_hot, `signoff sim signoff/mekora.toml model --corner C --samples 0 -j 1`) but the model's Q
  was 2.06 against the transistors' 1.84 at tt (11.6% high). Cause: |Gm| rises 2% from 5 to 20 MHz at mid code and
  its lag grows faster than one pole's; a Python composition of the measured blocks gave Q 1.92. Fix: each x path
  as (1 + s tz) / ((1 + s tpa) (1 + s tpb)), fitted over the band (0.2% rms): Q 1.94 at tt, f0 error 1.25%
  (Q 1.92 / 1.73 / 2.14 against 1.84 / 1.68 / 2.03 at tt / ss_cold / ff_hot with the later fixes).
- The servos held z1 3 mV above its rest in the filter (0.6852 against 0.6821 V at tt): a servo holds z where its
  own x carries its own CDTA's z offset, while in the filter CDTA1's x1 carries the difference of the two offsets.
  Fix: a bench current ioff1 into n1, set from the first operating point to CDTA2's servo current: z1 0.6820 V,
  f0 error 1.15% at tt.
- Against the transistor `tune` bench at tt the model's f0 erred 3.6% at code 0, falling to 0.8 to 1.2% at codes 8
  to 15 (`python3 -m meas.model_vs_tune --corners tt --model-runs 'build/sim-model-{corner}'`). Cause: z's
  capacitance follows lgm's bias (at 4 MHz about 285 fF at code 0 against 250 fF at code 8) while the model took
  mid code's for every code. Fix: cz as a table of 16 per z, set at each code's centre: worst code 1.94 / 2.43 /
  2.08% at tt / ss_cold / ff_hot (was 3.64 / 4.58 / 3.17%, `python3 -m meas.model_vs_tune --corners
  tt,ss_cold,ff_hot --model-runs 'build/sim-model-{corner}'`). Left: every code 0.7 to 2.4% high; matching each
  code's Gm phase at its centre as well (a time scale per code on the Gm shape, tried in Python on the ss_cold
  bench data) left code 0 as it was and raised code 15, so it was not kept.
