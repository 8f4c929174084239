# Review table

Each finding of the two plan reviews ("Mekora design review of the plan", R1 to R5, and the second review's
cases 1 and 2), the test or run in this project that covers it, and its result. Results name the run that made
them; "schematic" means the leaf blocks simulated from their xschem netlists (no layout exists yet).

| finding | test or run that covers it | result |
|---|---|---|
| R1: the transconductor's DC stack does not fit at 1.2 V; Gm must follow IBB at ss, -20 C, 1.14 V with z swinging +-150 mV | `lgm_gm` block bench (`signoff sim signoff/mekora.toml lgm_gm --corner ss_cold`): Gm at all 16 codes, large-signal Gm over +-150 mV at codes 8 and 15, every device's region at code 15 in the log; `tune` at every corner and both temperature ends | see "Results" below |
| R2: the tuning span had no Gm spread budget; the true ends are slow-hot-high-C and fast-cold-low-C | `tune` at tt, ss_cold and ff_hot, each at -20 C and 85 C (locked rows `f0_code0`, `f0_code15`, `tune_linearity`) | see "Results" below |
| R3: the input loop could not be probed on the whole filter and missed 45 deg at the loaded input | `loop`: one CDTA's `cds` with each virtual-ground loop broken at a pin pair that `cdta.sch` joins (`fbp_d`/`fbp_g`, `fbn_d`/`fbn_g`), Middlebrook's double injection, p loaded by 2 kohm, 1 pF, a real `lgm` x output and wire; DC of -30, 0 and +30 uA into p and n (locked row `input_loop_pm`) | see "Results" below |
| R4: wake-up pulled `in` off its rest and the 2 kohm turned it into a large current | `wake` prints `iret_peak_ua`, the peak current in the source's 2 kohm after the enable edge, at every corner; `cds` pre-charges `vg` and the diode gate during `kick` | printed, no bar in the specification; see "Results" |
| R5: the kick could not reach what it must pre-charge | `tdac`, `cds` and `lgm` all take `kick`; `tdac_wake` block bench prints `ibb_settle_ns` (IBB within 1% of its enabled operating point after the edge, real `enable` cell) | see "Results" below |
| Second review, case 1: the wake bench could take a still-drifting amplitude as final | `wake` takes the final amplitude from a second transient of the same deck that starts from an enabled operating point (`steady.dat`), never from the end of the wake-up run; test `test_wake_final_from_steady_run_not_end_of_record` (tests/test_meas.py) plants the case's 1.7 us drift and requires the long settling to show | test passes: the planted case reports the record's end as a lower bound (> 900 ns), not 330 ns |
| Second review, case 2: the transconductor had no port for the fixed current that makes Gm linear | `ibr` port on `lgm` and `cdta`, `ibr1`/`ibr2` outputs on `tdac` (fixed, gated and kicked like `ib1`/`ib2`); `lgm_gm` prints `gm_lin_err_pct`; `tune` prints `lin_err_pct` | see "Results" below |

## Results

Filled from the run named in each line.
Run: `signoff run signoff/mekora.toml` on 2026-12-23 (schematic, three corners, tuning rows at -20 C and 85 C),
and `signoff sim signoff/mekora.toml BENCH --corner C --samples 0` for the block benches that no locked row uses
(lgm_ac, lgm_hd3) and for `lgm_gm` at ss_cold with its large-signal figures, on the same sources.

- R1: `lgm_gm` at ss_cold: small-signal Gm 56.2 / 209.6 / 336.5 uS at codes 0 / 8 / 15, line error 2.04% (row
  `lgm_linearity`, 3%); with z swinging +-150 mV the large-signal Gm is 35.7 / 168.5 / 258.9 uS and its line
  error 12.1% (`gm_ls_lin_err_pct`): the pairs compress at the top codes, the case the review feared (it
  estimated 16%). No locked row is missed by it (the tune rows are small-signal, `hd3_lp` is met at -57.5 dBc
  there); it stays listed (signoff/pending, budget_lgm_large_signal). At code 15 every signal device is
  saturated by the bench's rule (vds > vdsat); the one device in triode is MVB, the lower device of the
  self-cascode that biases the output cascodes, which works there by design. zref 0.768 V at code 8. At
  ff_hot the small-signal line error is 4.19%: the row is open (signoff/pending). `tune` at every corner and
  both temperature ends: line error 1.71 to 5.04% against 6% (met).
- R2: `tune`, 6 runs: f0 at code 0 at most 4.26 MHz (ff_hot, -20 C; limit 6), f0 at code 15 at least 15.20 MHz
  (ss_cold, 85 C; limit 14): met, with DAC offset a = 4. The lgm's Gm/IBB spread is -21% / +20% about tt,
  wider than the plan's +-15% budget (listed); the span's margin absorbs it.
- R3: `loop`, worst 67.4 deg (ss_cold), 67.4 to 68.6 deg over the corners against 45 (locked) and 60 (plan):
  met; both loops and all three DC currents measured at each corner, no case without a unity crossing.
- R4: `wake` `iret_peak_ua` 71.6 (tt), 52.2 (ss_cold), 85.3 (ff_hot) uA: printed, no bar. The review's failing
  case was 150 uA with recovery near 500 ns; here the 1 dB settling is 199 to 365 ns.
- R5: `tdac_wake` `ibb_settle_ns` 41.7 (tt), 82.2 (ss_cold), 100.9 (ff_hot) ns against 150 ns (row
  `tdac_wake_settle`): met.
- Second review, case 1: covered by the `wake` deck's steady run and its unit test (passes).
- Second review, case 2: `ibr` is in place; the lgm line error above and the filter's `tune_linearity` show Gm
  following IBB (a square-root law would give about 7% on the tune line, a test in tests/test_meas.py checks that
  figure).
