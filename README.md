# lavrin

lavrin is a second-order continuous-time sigma-delta modulator IP on IHP SG13G2 (sg13_lv
devices, cap_cmim, rppd): 1.2 V, 12.8 MHz clock, 25 kHz band at 256 times oversampling,
1-bit output, inverter-based C-gm integrators in a CIFF loop with one feed-forward path,
a return-to-zero complementary current-steering DAC, an inverter I/V summing gain stage and a
two-stage ("double tail") StrongARM-type latch (a PMOS integrating preamplifier and a
regenerating stage with its own tail; the one-stage StrongARM could not regenerate early
at the slow corner: doc/failures.md). Target: 78 dB peak SNDR within 30 uW. Full scale is +-0.4 V differential.

```
         VCM (out)                      CLK (in, 10 ns high = RZ + decision)
          |                                  |
INP ->[gm: Rin -> X, conveyor]-i->(v1)[int1: C1, A1/A2+Re]-G12->(v2)[int2: C2, A1/A2+Re]
INN ->[                       ]    ^        |                            |
                                   |        +--G1s (feed-forward)--------+--G2s-->(s)[gain]-(g)->[latch]-> D
                                   +--------------[dac: RZ, sources always on]<-------------------Q/QB
IBIAS (in) ->[bias]-> VBP/VBN to every block
```

Polarity: x1 = v1p - v1n; the transconductor is non-inverting; D = 1 lowers x1 (the DAC
sinks I_DAC from v1p and sources it into v1n); D = 1 when the input is positive.

Pins: VDD, VSS (1.2 V, 1.08..1.32 V); INP, INN (differential input, common mode = VCM,
through the input resistors only); VCM (output: the transconductor's hold point, 0.303..0.325 V over
corners (gm_hd); it must not be loaded: drive the inputs from buffers referred to it); CLK
(12.8 MHz, 10 ns high); IBIAS (sinks 0.5 uA: the benches use an ideal source); D
(bitstream). The latch has no reset: it powers up in either state (the benches take their
operating point with D = 1).

## Status and results

The modulator converts at every corner with the rebuilt front end (the conveyor
transconductor with its VSB follower, the integrators with large matched A units, int1's
replica loop on SN1, the DAC with kicked-off cascode gates) and the drawn, extracted
integrators. Rows not met and parts not built are listed with their reasons in
`signoff/pending`, which CI prints; only a last line of `SIGNOFF PASS` is a sign-off, and
this project is not signed off. The whole `signoff run` gives every row at every corner and
seed in build/signoff/lavrin/report.json.

Not yet robust: whole-modulator transients still stop now and then with ngspice's
"timestep too small" (ngspice names node ibias, which is only the first free node of its
list); a stopped run gives its rows no value, and those rows stand in `signoff/pending`. The
two-stage latch decides quickly and took most of the stops and about half of CI's time away,
but a decision of a very small input can still drive both sides of its SR latch, and at one
start-up seed the latch did not decide for about 95 clocks (doc/failures.md; pending
bias_convergence, startup_mismatch).

Figures below are from the clean-clone run of `.ci/run` at commit d15badb (`signoff run
signoff/lavrin.toml`, folders build/signoff/lavrin/spec/BENCH/CORNER); "stopped" marks a run
that ended with "timestep too small" and gave no value.

| Row (figure) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| offset (dc.offset_pct) | -1..+1 %FS | 0.062 | stopped | stopped | stopped | stopped |
| gain_error (dc.gain_error_pct) | reported | -0.13 | stopped | stopped | stopped | stopped |
| linearity (dc.inl_pct) | <= 0.5 %FS | 0.134 | stopped | stopped | stopped | stopped |
| offset_mismatch (30 seeds at tt) | -1..+1 %FS | -0.111..+0.750 (sigma 0.21) | | | | |
| int1_gain (intgain.int1_gain_db, extracted int1) | >= 40 dB | 46.6 | 43.0 | 42.9 | 44.7 | 44.3 |
| gnet (gnet.gnet_min_ns) | > 0 nS | 67.9 | 98.5 | 94.6 | 89.7 | 94.6 |
| gnet_mismatch (30 seeds) | > 0 nS | 54.7..79.5 | 80.2..121.5 | 79.6..101.2 | 63.6..99.8 | 80.7..110.1 |
| startup (startup.startup_clocks) | <= 200 | 0 | 44 | 0 | 41 | 0 |
| startup_mismatch (30 seeds at tt) | <= 200 | 21..71 and seed 5: 201, not met | | | | |
| power (power.power_uw) | <= 30 uW at tt | 29.65 | | | | |
| power_stretch | <= 15 uW | 29.65, not met | | | | |
| decision (decision.decision_ns) | <= 10 ns at ss_cold | | 3.21 | | | |
| sndr, sndr_stretch, model_match, decimator | | not built (pending) | | | | |

The project's own rows (every corner unless said):

| Row (figure) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| gm_hd3 (gm_hd.hd3_dbc) | <= -90 dBc | -99.2 | -100.4 | -95.4 | -99.3 | -99.4 |
| gm_loop_pm (gm_loop.phase_margin_deg) | >= 45 deg | 76.1 | 72.6 | 79.1 | 70.9 | 74.9 |
| gain_loop_pm (gain_loop.phase_margin_deg) | >= 45 deg | 59.0 | 57.2 | 62.2 | 58.1 | 58.2 |
| dac_iso_rz (dac_iso.g_pn_rz_ns; d1, d0 alike) | <= 0.1 nS | 0.0015 | 0.00005 | 0.060 | 0.0009 | 0.0002 |
| dac_headroom (dac_iso.margin_min_mv) | >= 50 mV | 62.2 | 67.4 | 50.7 | 58.4 | 80.4 |
| noise_band (noise.noise_band_nv) | <= 94 nV/rtHz | 1285, not met | 1383 | 1167 | 1254 | 1280 |
| overload_recovery (overload.overload_clocks) | <= 200 | stopped | 49 | 30 | 44 | 50 |
| v1_cm (gnet.v1_cm_v) | 0.45..0.6 V | 0.524 | 0.568 | 0.479 | 0.521 | 0.519 |
| cancel_tt (gnet.cancel_frac) | >= 0.5 at tt | 0.518 | | | | |
| gnet_tran_tt (gnet_tran.gnet1_tran_ns) | > 0 at tt | 41.4 (static at x1 = 0: 67.9) | | | | |
| gain_error_tt, offset_tt, linearity_tt | as the dc rows, at tt | -0.13 %, 0.062 %FS, 0.134 %FS | | | | |
| polarity (dc.dx1_sign_d1) | -1 | -1 | stopped | stopped | stopped | stopped |

The drawn integrators alone (`signoff run signoff/lavrin_int1.toml` and `lavrin_int2.toml`,
clean-clone CI run of commit d15badb, both SIGNOFF PASS: drc, lvs, pex, the row at every corner, and for int1 the
Re-open layout fault caught). Layouts: doc/layout_int1.png, doc/layout_int2.png (`make pngs`).

## CI time

The clean-clone run of `.ci/run` at commit d15badb on 8 cores (empty HOME, CI=true): the
spec check of `signoff run signoff/lavrin.toml` 2722 s, then its faults check (28 s); the
two integrator configurations take seconds. The whole `.ci/run` took 46 minutes of wall
clock and 343 CPU-minutes (20,509 s user, 101 s system, `/usr/bin/time -v` around
`.ci/run`), with five whole-modulator runs stopped early. That is within CI's 120 minutes
and over the 30 minutes and 240 CPU-minutes aimed at (design review R11); on a 2-core
machine it would take about three hours (pending ci_time). Before the two-stage latch the
same run took 92..94 minutes and 637..722 CPU-minutes (commits 4415c03, 5a42748): the old
latch's slow decisions cost most of it. The run of commit 2a2da0f, the same with a 2 ns
maximum step, took 43 minutes and 312 CPU-minutes but stopped seven runs (doc/failures.md).
The clean-clone run of commit 3e944a2 (the same benches and blocks, pending and docs updated) ended SIGNOFF OPEN, exit 0, in 46 min 42 s and 350 CPU-minutes, with the same stopped runs.
Run lengths: dc 3 x 577 clocks a corner; offset 577 clocks a seed, 30 seeds; startup 100
clocks, 35 runs; overload 833 clocks, 5 runs (about 6 minutes of CPU each at a corner alone);
gnet about 22 s a run alone (165 runs with its mismatch row, intgain and the fault).

Accuracy of the transient setting (R11), the offset deck at tt, zero input (scratch copies
of the deck, working tree of commit f35d33e with the gnet and overload changes, the
one-stage latch): the corrected mean reads 0.0579 %FS at reltol 1e-5 (0.5 ns step), 0.1262 at
reltol 1e-3 with the benches' 1 ns step and 0.1333 with a 2 ns maximum step: the setting is
0.068 %FS off, against the 0.05 aimed at (pending r11_accuracy). reltol 1e-3 is kept for CI
time.

## Commands

- `make sim`: the main job, the dc bench of the modulator at tt through `signoff sim`.
- `make layout`: draws the two integrators (`layout/integrators.py`, the kit's PCells through
  the klayout module of `$PYTHON_EXE`, gdstk) into build/layout/ (never committed);
  `make pngs` redraws doc/layout_int1.png and doc/layout_int2.png.
- `make test`: what CI runs (`.ci/run` installs the Python packages and calls it): pytest of
  the measurement software, the layout, then `signoff run` of `signoff/lavrin.toml`,
  `signoff/lavrin_int1.toml` and `signoff/lavrin_int2.toml`.

The project needs the `signoff` command (the project's sign-off tool, on the machine's
PATH) with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, and klayout in `$PYTHON_EXE`.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list, which is not a sign-off.

## Layout of the repository

`spice/` blocks and the top level `lavrin.spice`; `benches/` plain ngspice decks and their
post scripts (`modulator.inc` is the whole-modulator fixture); `layout/` the integrators'
layout script and its PNG renderer; `signoff/` configurations, the locked limits copies and
`pending`; `lavrin/` Python (measurement, ideal loop, tables); `tests/` pytest and the
planted faults (`tests/faults/`); `doc/` failures, the review table and the layout PNGs.
