# lavrin

lavrin is a second-order continuous-time sigma-delta modulator IP on IHP SG13G2 (sg13_lv
devices, cap_cmim, rppd): 1.2 V, 12.8 MHz clock, 25 kHz band at 256 times oversampling,
1-bit output, inverter-based C-gm integrators in a CIFF loop with one feed-forward path,
a return-to-zero complementary current-steering DAC, an inverter I/V summing gain stage and a
StrongARM latch. Target: 78 dB peak SNDR within 30 uW. Full scale is +-0.4 V differential.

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
transconductor, the integrators with large matched A units) and the drawn, extracted
integrators. Rows not met and parts not built are listed with their reasons in
`signoff/pending`, which CI prints; only a last line of `SIGNOFF PASS` is a sign-off, and
this project is not signed off (SIGNOFF OPEN at best). The whole `signoff run` of CI gives
every row at every corner and seed in build/signoff/lavrin/report.json.

Figures below are from the clean-clone run of `.ci/run` at commit ccc998d (`signoff run
signoff/lavrin.toml`, folders build/signoff/lavrin/spec/BENCH/CORNER), except where a row
names another run. That run was stopped after its benches, for the bias fix of the next
commit (docs/failures.md); the dc bench at sf_cold and fs_cold and 8 of the 30 offset seeds
had stopped on that fault there; with 10 pF on IBIAS (commit of this README) the dc bench
still stops at sf_cold and fs_cold, and offset seeds 1 and 16 still stop (pending).

| Row (figure) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| offset (dc.offset_pct) | -1..+1 %FS | 0.293 | 0.369 | 0.708 | no value | no value |
| gain_error (dc.gain_error_pct) | reported | +0.66 | -6.80 | +8.83 | no value | no value |
| linearity (dc.inl_pct) | <= 0.5 %FS | 0.129 | 0.047 | 0.027 | no value | no value |
| offset_mismatch (offset.offset_pct, 30 seeds) | -1..+1 %FS | 28 seeds -0.39..+0.96; seeds 1 and 16 no value | | | | |
| int1_gain (intgain.int1_gain_db, extracted int1) | >= 40 dB | 48.9 | 47.2 | 43.6 | 47.5 | 45.8 |
| gnet (gnet.gnet_min_ns) | > 0 nS | 53.1 | 59.9 | 91.7 | 65.0 | 81.5 |
| gnet_mismatch (least of 30 seeds) | > 0 nS | -15.2, not met | 45.1 | 15.2 | 48.9 | 16.2 |
| startup (startup.startup_clocks) | <= 200 | 9 | 48 | 0 | 50 | 25 |
| startup_mismatch (30 seeds at tt) | <= 200 | 9..82 clocks over 31 runs | | | | |
| power (power.power_uw) | <= 30 uW at tt | 27.7 | | | | |
| power_stretch | <= 15 uW | 27.7, not met | | | | |
| decision (decision.decision_ns) | <= 10 ns at ss_cold | | 5.62 (`signoff sim ... decision --corner ss_cold`, commit 0e56486) | | | |
| sndr, sndr_stretch, model_match, decimator | | not built (pending) | | | | |

The project's own rows (every corner unless said):

| Row (figure) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| gm_hd3 (gm_hd.hd3_dbc) | <= -90 dBc | -100.2 | -101.6 | -96.0 | -101.5 | -100.7 |
| gm_loop_pm (gm_loop.phase_margin_deg) | >= 45 deg | 88.5 | 89.4 | 89.0 | 88.7 | 88.2 |
| gain_loop_pm (gain_loop.phase_margin_deg) | >= 45 deg | 58.9 | 57.2 | 62.1 | 58.1 | 58.2 |
| dac_iso_rz / d1 / d0 (dac_iso.g_pn_*_ns) | <= 0.1 nS | 0.20 / 0.19 / 0.16, not met | 0.006 / 0.007 / 0.005 | 3.8 / 3.7 / 3.2, not met | 0.019 / 0.006 / 0.014 | 0.11 / 0.13 / 0.08, not met |
| dac_headroom (dac_iso.margin_min_mv) | >= 50 mV | 66.3 | 74.5 | 51.0 | 63.7 | 83.2 |
| noise_band (noise.noise_band_nv) | <= 94 nV/rtHz | 1345, not met | 1441 | 1226 | 1316 | 1340 |
| overload_recovery (overload.overload_clocks) | <= 200 | 17 | 45 | 11 | 16 | 19 |
| v1_cm (gnet.v1_cm_v) | 0.45..0.6 V | 0.526 | 0.579 | 0.438, not met | 0.575 | 0.508 |
| cancel_tt (gnet.cancel_frac) | >= 0.5 at tt | 0.523 | | | | |
| gain_error_tt (dc.gain_error_pct) | -2..+2 % at tt | +0.66 | | | | |
| polarity (dc.dx1_sign_d1) | -1 | -1 | -1 | -1 | no value | no value |

The drawn integrators alone (`signoff run signoff/lavrin_int1.toml` and `lavrin_int2.toml`,
commit 91e39f1, both SIGNOFF PASS: drc, lvs, pex, the row at every corner, and for int1 the
Re-open layout fault caught): int1_gain (int1 with the transconductor and the DAC on its
node) 53.9 / 45.7 / 50.8 / 47.2 / 51.7 dB and gnet2 170.5 / 140.5 / 172.4 / 169.9 / 173.5 nS
at tt / ss_cold / ff_hot / sf_cold / fs_cold; areas 115,349 and 34,177 um2.
Layouts: docs/layout_int1.png, docs/layout_int2.png (`make pngs`).

## CI time

The clean-clone run of `.ci/run` at commit ccc998d on 8 cores: pytest (41 tests) and the
layout in under a minute; `signoff run signoff/lavrin.toml` had run 63 minutes, all benches
done and the faults check under way, when it was stopped for the bias fix (so it was not
timed to its end: about 450..500 CPU-minutes); the two integrator configurations take
about 15 and 10 s. That is over the 30 minutes and 240 CPU-minutes aimed at (design review
R11), and it would not fit CI's 120 minutes on a 2-core machine: pending ci_time. The
whole-modulator benches take 0.5 to 0.9 s of CPU a clock at reltol 1e-3 with the 1 ns step
(dc: 3 x 577 clocks, 16 to 25 minutes a corner; offset: 577 clocks, 5 to 8 minutes a seed;
startup: 100 clocks; overload: 528 clocks, about 6 minutes); gnet about 40 s a run (155
runs with its mismatch row), gm_hd 6 s, dac_iso 35..54 s, noise 4..7 s.

Accuracy of the transient setting (R11), the dc deck at tt, zero input (scratch runs of
the dc deck, commit 7c748f4): the corrected mean reads 0.449 %FS at reltol 1e-5 (0.5 ns
step; 2.7 s of CPU a clock), 0.429 at 1e-4 and 0.301 at 1e-3: reltol 1e-3 is 0.15 %FS off,
against the 0.05 aimed at (pending r11_accuracy); at -0.2 V, 1e-3 and 1e-4 differ by 0.05
%FS. reltol 1e-3 is kept for CI time; 1e-4 would double it.

## Commands

- `make sim`: the main job, the dc bench of the modulator at tt through `signoff sim`.
- `make layout`: draws the two integrators (`layout/integrators.py`, the kit's PCells through
  the klayout module of `$PYTHON_EXE`, gdstk) into build/layout/ (never committed);
  `make pngs` redraws docs/layout_int1.png and docs/layout_int2.png.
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
planted faults (`tests/faults/`); `docs/` failures, the review table and the layout PNGs.
