Design review table
===================

Each finding of the design reviews ("Mekora design review of the plan", R1 to R5; the second review of the
plan, cases 1 and 2; the review of the first cut, R6 to R13), the test or run in this project that covers it,
and its result. Results name the run that made them; "schematic" means the leaf blocks simulated from their
xschem netlists.

R1
--

Finding: the transconductor's DC stack does not fit at 1.2 V; Gm must follow IBB at ss, -20 C, 1.14 V with z swinging +-150 mV

Covered by: ``lgm_gm`` block bench (``signoff sim signoff/mekora.toml lgm_gm --corner ss_cold``): Gm at all 16 codes, large-signal Gm over +-150 mV at codes 8 and 15, every device's region at code 15 in the log; ``tune`` at every corner and both temperature ends

Result: see "Results" below

R2
--

Finding: the tuning span had no Gm spread budget; the true ends are slow-hot-high-C and fast-cold-low-C

Covered by: ``tune`` at tt, ss_cold and ff_hot, each at -20 C and 85 C (locked rows ``f0_code0``, ``f0_code15``, ``tune_linearity``)

Result: see "Results" below

R3
--

Finding: the input loop could not be probed on the whole filter and missed 45 deg at the loaded input

Covered by: ``loop``: one CDTA's ``cds`` with each virtual-ground loop broken at a pin pair that ``cdta.sch`` joins (``fbp_d``/``fbp_g``, ``fbn_d``/``fbn_g``), Middlebrook's double injection, p loaded by 2 kohm, 1 pF, a real ``lgm`` x output and wire; DC of -30, 0 and +30 uA into p and n (locked row ``input_loop_pm``)

Result: see "Results" below

R4
--

Finding: wake-up pulled ``in`` off its rest and the 2 kohm turned it into a large current

Covered by: ``wake`` prints ``iret_peak_ua``, the peak current in the source's 2 kohm after the enable edge, at every corner; ``cds`` pre-charges ``vg`` and the diode gate during ``kick``

Result: printed, no bar in the specification; see "Results"

R5
--

Finding: the kick could not reach what it must pre-charge

Covered by: ``tdac``, ``cds`` and ``lgm`` all take ``kick``; ``tdac_wake`` block bench prints ``ibb_settle_ns`` (IBB within 1% of its enabled operating point after the edge, real ``enable`` cell)

Result: see "Results" below

Second review, case 1
---------------------

Finding: the wake bench could take a still-drifting amplitude as final

Covered by: ``wake`` takes the final amplitude from a second transient of the same deck that starts from an enabled operating point (``steady.dat``), never from the end of the wake-up run; test ``test_wake_final_from_steady_run_not_end_of_record`` (tests/test_meas.py) plants the case's 1.7 us drift and requires the long settling to show

Result: test passes: the planted case reports the record's end as a lower bound (> 900 ns), not 330 ns

Second review, case 2
---------------------

Finding: the transconductor had no port for the fixed current that makes Gm linear

Covered by: ``ibr`` port on ``lgm`` and ``cdta``, ``ibr1``/``ibr2`` outputs on ``tdac`` (fixed, gated and kicked like ``ib1``/``ib2``); ``lgm_gm`` prints ``gm_lin_err_pct``; ``tune`` prints ``lin_err_pct``

Result: see "Results" below

Results of the first cut
------------------------
Filled from the run named in each line.
Run: ``signoff run signoff/mekora.toml`` on 2026-12-23 (schematic, three corners, tuning rows at -20 C and 85 C),
and ``signoff sim signoff/mekora.toml BENCH --corner C --samples 0`` for the block benches that no locked row uses
(lgm_ac, lgm_hd3) and for ``lgm_gm`` at ss_cold with its large-signal figures, on the same sources.

- R1: ``lgm_gm`` at ss_cold: small-signal Gm 56.2 / 209.6 / 336.5 uS at codes 0 / 8 / 15, line error 2.04% (row
  ``lgm_linearity``, 3%); with z swinging +-150 mV the large-signal Gm is 35.7 / 168.5 / 258.9 uS and its line
  error 12.1% (``gm_ls_lin_err_pct``): the pairs compress at the top codes, the case the review feared (it
  estimated 16%). No locked row is missed by it (the tune rows are small-signal, ``hd3_lp`` is met at -57.5 dBc
  there); it stays listed (signoff/pending, budget_lgm_large_signal). At code 15 every signal device is
  saturated by the bench's rule (vds > vdsat); the one device in triode is MVB, the lower device of the
  self-cascode that biases the output cascodes, which works there by design. zref 0.768 V at code 8. At
  ff_hot the small-signal line error is 4.19%: the row is open (signoff/pending). ``tune`` at every corner and
  both temperature ends: line error 1.71 to 5.04% against 6% (met).
- R2: ``tune``, 6 runs: f0 at code 0 at most 4.26 MHz (ff_hot, -20 C; limit 6), f0 at code 15 at least 15.20 MHz
  (ss_cold, 85 C; limit 14): met, with DAC offset a = 4. The lgm's Gm/IBB spread is -21% / +20% about tt,
  wider than the plan's +-15% budget (listed); the span's margin absorbs it.
- R3: ``loop``, worst 67.4 deg (ss_cold), 67.4 to 68.6 deg over the corners against 45 (locked) and 60 (plan):
  met; both loops and all three DC currents measured at each corner, no case without a unity crossing.
- R4: ``wake`` ``iret_peak_ua`` 71.6 (tt), 52.2 (ss_cold), 85.3 (ff_hot) uA: printed, no bar. The review's failing
  case was 150 uA with recovery near 500 ns; here the 1 dB settling is 199 to 365 ns.
- R5: ``tdac_wake`` ``ibb_settle_ns`` 41.7 (tt), 82.2 (ss_cold), 100.9 (ff_hot) ns against 150 ns (row
  ``tdac_wake_settle``): met.
- Second review, case 1: covered by the ``wake`` deck's steady run and its unit test (passes).
- Second review, case 2: ``ibr`` is in place; the lgm line error above and the filter's ``tune_linearity`` show Gm
  following IBB (a square-root law would give about 7% on the tune line, a test in tests/test_meas.py checks that
  figure).

Review of the first cut: R6 to R13
----------------------------------

Each entry names the test or run that covers the finding and its result, on the schematic unless it says
otherwise; the filter's rows are judged with both CDTAs simulated from the drawn cell's extraction. "Block runs"
are ``signoff sim signoff/mekora.toml BENCH --corner C --samples 0 --schematic``; the crossings are the same on
``benches/crossings.toml`` (doc/crossings.md).

R6, fast transistors against high R and C
  Covered by: ``vg`` from a replica of the shunt (MRS) through a divider in ``cds``; ``tune`` and ``cds_op`` at the
  crossings ff_wcs and ff_wcs_low. Result (``make crossings``, 2026-12-23, extraction, doc/crossings.md; f0 at code
  15 from the run folders' ``tune`` figures): f0 at code 15 16.45 MHz at ff_wcs and 16.14 MHz at ff_wcs_low (85 C,
  1.26 and 1.14 V; limit 14), tuning line 4.4% and 4.9%; MCGP and MCGN 40 to 45 mV above VDSsat at those crossings
  without signal (``cds_op`` ``sat0_mcgp_mv``, schematic, before the 25 um capacitor units); with a -30 uA DC
  input they sit 54 mV inside triode, and the ``loop`` margin there holds (81.6 and 82.0 deg on the extraction).

R7, Gm and Q spread with mismatch
  Covered by: project row ``q_mid_sigma`` (``mid.q``, 30 samples, sigma, at most 0.10) and the locked
  ``q_mid_mismatch``; group mismatch runs (doc/failures.md, cds and lgm sections). Result (``signoff run
  signoff/mekora.toml`` by .ci/run, 2026-12-23, both CDTAs from the drawn cell's extraction): Q 1.63 to 2.40 over
  the 30 samples at tt, ``q_mid_mismatch`` met; sigma 0.210, ``q_mid_sigma`` missed (signoff/pending). A cds with
  its shunts at 8u/1.2u cut the z offset from 4.6 to 1.37 uA sigma and the Q sigma to 0.127 on the extraction, but
  missed power and the tuning line on the whole filter: recorded in doc/failures.md, not kept.

R8, Q over the codes against the passive corner
  Covered by: ``mid`` at codes 0, 4, 12 and 15 at the three corners (``signoff sim signoff/mekora.toml mid --corner
  tt,ss_cold,ff_hot --samples 0 --at code=0,4,12,15``, extraction, lead 5.4 um). Result: Q 1.24 to 1.32 at code 0,
  1.44 to 1.64 at code 4, 2.01 to 2.58 at code 12, 2.33 / 2.67 / 3.17 at code 15 (ss_cold / tt / ff_hot): missed
  at both ends (signoff/pending). Three attempts on scratch copies of those netlists (no lead; a lead 2.2 times as
  long; a 2.7 times longer lead with C2 of six units) are recorded in doc/failures.md ("Q over the codes"): code 0
  is held under 1.5 by z1's loss, the conductance of cds's 50 uA z source (R12), with or without a lead. The
  passive crossings are not run at codes other than 8.

R9, the kick's release
  Covered by: project rows ``wake_iret_peak`` (at most 20 uA) and ``glitch_settle`` (at most 500 ns); ``cds``'s
  self-timed hold. Result (``signoff run signoff/mekora.toml`` by .ci/run, 2026-12-23, extraction):
  ``wake_iret_peak`` 13.2 uA at tt, 20.5 uA at ff_hot, 59.5 uA at ss_cold: missed (signoff/pending);
  ``wake_settle`` 211 to 252 ns and ``glitch_settle`` 238 to 288 ns, met.

R10, the signal range against the code
  Covered by: ``compress`` bench (printed, no bar; ``signoff run`` skips it, as no row uses it): input at f0 for 1 dB compression of the
  band-pass and the DC input range at codes 0, 8 and 15; the datasheet states both with their curve (doc/datasheet.md,
  "Signal range"). Result (``signoff sim signoff/mekora.toml compress --corner tt,ss_cold,ff_hot --samples 0``,
  extraction, build/datasheet): 1 dB point 5.95 to 6.68 uA at code 0, 18.3 to 28.8 uA at code 8, 18.0 to 26.9 uA at
  code 15; DC range +-4.5 to 6 uA at code 0, +-29.5 to 33 uA at code 8, at least +-40 uA at code 15. The code-0
  range is not widened (the review's fix of a fixed overdrive or degeneration was not attempted); at code 15 the
  gain expands by up to 3.4 dB at 16 uA before it compresses.

R11, smaller points
  Covered by: power-down ties on every floating node (cds MSW12 to MSW23, lgm MDT1 to MDT18, tdac MPU, CDTA1's p
  on the top level); ``lgm_gm`` prints zref at codes 0, 1, 8 and 15. Result: zref 0.59 to 0.73 V at every
  corner, crossing and code (window 0.55 to 0.79 V); ``lgm_linearity`` met (1.78% worst, ff_hot). ``rshunt``
  could not be dropped: without it the enabled operating point fails at ss_cold (signoff/pending).

R12, an out-of-band tone
  Covered by: ``blocker`` bench and project row ``blocker_gain_shift`` (at most 1 dB). Result: met at the three
  corners on the schematic (0.51 dB worst, ss_cold); on the extraction (``signoff run signoff/mekora.toml`` by
  .ci/run, 2026-12-23) 0.42 to 1.16 dB, missed at ss_cold (signoff/pending).

R13, what sets the input noise (stretch row)
  Covered by: ``noise`` (row ``noise_in``, stretch). Result: missed, listed (signoff/pending); not worked on.

Low codes under mismatch (no review finding; rows ``low_code_bp_peak``, ``low_code_lp_dc``)
  Of 30 samples at codes 0 / 2, 14 / 8 (tt), 20 / 8 (ss_cold), 13 / 5 (ff_hot) do not filter (extraction,
  2026-12-24): z offsets exceed the x outputs' code-0 range. Three attempts, none landed (doc/failures.md); listed.

Tuning line at the low supply (no review finding; row ``tune_linearity_supply``)
  6.24% at ff, 85 C, 1.14 V (extraction, 2026-12-24) against 6%: the f0-setting x outputs sit at 0.24 V virtual
  grounds. Three attempts met it but broke other rows (doc/failures.md); listed.

Duty-cycled enable and code steps (checks outside CI, no row)
  Run: scratch copies of the ``wake`` deck at tt (extraction, 10 uA, 10 MHz tone at ``in``), ngspice by hand,
  2026-12-23. (1) ``en`` high at 200 ns, low at 1.2 us, high again at 1.7 us: the second wake-up follows the first
  (band-pass amplitude 10.48 against 10.41 uA 100 ns after the edge, the same 6.84 uA from 400 ns on); the deck's
  vret came from a power-down operating point, so about 10 uA of DC sat in the 2 kohm while enabled (a scratch-deck
  artefact; the ``wake`` bench sets vret from the enabled point). (2) Code 8 -> 15 at 1 us and 15 -> 0 at 2 us, 1 ns
  edges, enabled throughout: the 10 MHz band-pass amplitude moves 7.03 -> 3.09 uA within 200 ns and to 2.36 uA
  within about 400 ns, the source's 2 kohm carrying at most 2.5 uA; nothing latches. Not run: other corners, the
  leapfrog.

Local loops (the review's note)
  Covered by: ``cds_loops`` (y regulation and a-node follower loops, row ``cds_local_loops_pm``) and
  ``lgm_loops`` (output mirror and vc loops, row ``lgm_local_loops_pm``), each a probe at a loop break at every
  corner; ``cds_start`` ramps the supply over 20 us. Result: cds 52 to 56 deg, lgm 82.6 to 84.9 deg (45 deg
  rows), start-up within 1 uV of the operating point at the three corners.

Schematic drawings (cds and lgm redrawn with wires)
  Covered by: the netlists written before the redraw (``make netlist``, kept aside as ``OLD/``) against those
  after it, device lines sorted: ``diff <(grep -v '^\*' OLD/cds.spice | sort) <(grep -v '^\*'
  build/xschem/cds.spice | sort)``, the same for ``lgm.spice`` and ``cdta.spice``; then ``make netlist layout``
  and ``signoff run signoff/cdta.toml``. Result (2026-12-23, after each of the two redraws): no line differs for
  cds (85 devices), lgm (203) or cdta (same device names, models, sizes and nets on each terminal); ``SIGNOFF
  PASS cdta: 6 passed``. Pictures: ``make schematic-png`` (doc/cds_sch.png, doc/lgm_sch.png; needs xvfb-run).

Second review of the plan: the two cases
----------------------------------------

The second review read the plan and the specification without simulating. Of its two cases, both held for the
plan as written; each is now covered in the project (the table above names the tests).

1. Wake-up's final amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan fixed neither the record length of the ``wake`` bench nor where its "final" amplitude comes from. A
bias node that recovers slowly after the kick (a 1.7 us time constant, say) would leave the band-pass output
still rising at the end of a 1 us record; taking that value as final makes a filter that is 2.5 dB low at
500 ns look settled in 330 ns.

Covered: the ``wake`` deck runs a second transient from an enabled operating point, with the same tone and code,
and the final amplitude is the mean over its last whole periods. ``meas.wake`` measures ``settle_ns`` against
that value and, where the wake-up record never enters the 1 dB band, prints the record's end and says it is a
lower bound. A unit test plants the case's drift.

2. A fixed current for the squaring resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gm follows IBB only while the squaring active resistor's current stays fixed as the code changes. The plan's
port lists gave the transconductor only ``ibb``, which scales with the code; biased from it, Gm goes as the
square root of IBB and the span from code 0 to code 15 shrinks to sqrt(19/4) = 2.18, short of the 2.33 that
6 to 14 MHz needs before any corner spread.

Covered: ``lgm`` and ``cdta`` have an ``ibr`` port, and ``tdac`` two fixed outputs ``ibr1``, ``ibr2``, gated
and kicked like ``ib1`` and ``ib2``; their current is counted in the power row.
