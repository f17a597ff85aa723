# lavrin

lavrin is a second-order continuous-time sigma-delta modulator IP on IHP SG13G2 (sg13_lv
devices, cap_cmim, rppd): 1.2 V, 12.8 MHz clock, 25 kHz band at 256 times oversampling,
1-bit output, inverter-based C-gm integrators in a CIFF loop with one feed-forward path,
a return-to-zero complementary current-steering DAC, an inverter I/V summing gain stage and a
two-stage ("double tail") StrongARM-type latch (a PMOS integrating preamplifier and a
regenerating stage with its own tail; the one-stage StrongARM could not regenerate early
at the slow corner: doc/failures.md) whose SR stage is set or reset only by one output
low with the other restored, so that Q and QB stay complementary at a balanced decision. Target: 78 dB peak SNDR within 30 uW. Full scale is +-0.4 V differential.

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

Everything the specification names is built: the modulator as transistors with int1 and
int2 drawn and extracted, the real-number loop model (`model/lavrin_loop.sv`) with its
sndr and model_match command benches, the sinc3 decimator (`rtl/sinc3.sv`) with its
self-checking bench, reset test and OpenROAD flow, and the datasheet
(`doc/datasheet.md`, with its figures and their runs). The project is not signed off:
rows not met are listed with their figures and reasons in `signoff/pending`, which CI
prints; only a last line of `SIGNOFF PASS` is a sign-off.

Not met:
- SNDR: the model gives 68.5..69.2 dB at -6 dBFS against 78, set by noise: the DAC's
  references (gain noise 490..583 ppm against 30), the DAC's main devices (70.6..79.6
  nV/rtHz against 45) and the front end (93.8..103.4 against 80). Without noise it gives
  92.3..98.9 dB.
- CI time: 548 CPU-minutes against 200 (76 minutes on 8 cores, CI 11bcb81; section CI
  time). The rows fix about 43,900 whole-modulator clocks, and a clock takes about half a
  second of CPU with the step aid that keeps every run from stopping (pending ci_time).
- Power: 29.91 uW at tt, met by 0.09 uW.

Figures below are from the clean-clone run of `.ci/run` at commit 043cfc0 (`signoff run
signoff/lavrin.toml`, folders build/signoff/lavrin/spec/BENCH/CORNER). No transient of that
run stopped: every whole-modulator run, at every corner and seed, gave its figure, with
the step aid of design review R24 at each CLK rise and fall (benches/modulator.inc;
doc/failures.md). Without the aid 16 runs stopped (CI 18b9059), with it at the rise only
one (offset seed 4, CI b020b65). Sources: int1 and int2 extracted, the other blocks
schematic; sndr and model_match use the loop model.

| Row (figure) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| offset (dc.offset_pct) | -1..+1 %FS | 0.058 | -0.105 | 0.273 | -0.020 | -0.025 |
| gain_error (dc.gain_error_pct) | reported | -0.21 | -7.80 | +6.46 | +0.49 | +0.65 |
| linearity (dc.inl_pct) | <= 0.5 %FS | 0.183 | 0.328 | 0.163 | 0.265 | 0.241 |
| offset_mismatch (30 seeds at tt) | -1..+1 %FS | -0.076..+0.774 | | | | |
| int1_gain (intgain, extracted int1) | >= 40 dB | 46.6 | 43.0 | 42.9 | 44.7 | 44.3 |
| gnet (gnet.gnet_min_ns) | > 0 nS | 67.9 | 98.5 | 94.5 | 89.7 | 94.6 |
| gnet_mismatch (30 seeds) | > 0 nS | 54.7..79.5 | 80.2..121.5 | 79.6..101.2 | 63.6..99.8 | 80.8..110.1 |
| startup (startup.startup_clocks) | <= 200 | 20 | 44 | 14 | 41 | 0 |
| startup_mismatch (30 seeds at tt) | <= 200 | 22..45 | | | | |
| sndr (model, -6 dBFS) | >= 78 dB | 68.5, not met | 68.6 | 69.2 | 68.7 | 68.5 |
| power (power.power_uw) | <= 30 uW at tt | 29.91 | | | | |
| power_stretch | <= 15 uW | 29.91, not met | | | | |
| decision (decision.decision_ns) | <= 10 ns at ss_cold | | 4.66 | | | |
| model_match (model_error_pct) | <= 1.5 %FS | 0.284 | 0.545 | 1.115 | 0.385 | 0.291 |
| decimator (failures) | 0 | 0 | | | | |

The project's own rows (every corner unless said):

| Row (figure) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| latch_valid (latch.invalid_clocks) | 0 | 0 | 0 | 0 | 0 | 0 |
| gm_hd3 (gm_hd.hd3_dbc) | <= -90 dBc | -99.2 | -100.4 | -95.4 | -99.3 | -99.4 |
| gm_loop_pm, gm_vsb_loop_pm, int1_cm_loop_pm, gain_loop_pm | >= 45 deg | least 70.9, 49.8, 53.7, 57.3 over the corners | | | | |
| dac_iso_rz/d1/d0 | <= 0.1 nS | at most 0.060 (ff_hot) | | | | |
| dac_headroom | >= 50 mV | least 50.7 (ff_hot) | | | | |
| v1_cm | 0.45..0.6 V | 0.479..0.568 | | | | |
| overload_recovery | <= 200 clocks | 43 | 49 | 30 | 44 | 50 |
| sndr_noiseless (model) | >= 85 dB | 98.9 | 92.3 | 96.3 | 96.6 | 98.9 |
| noise_front / dac_white (nV/rtHz) | <= 80 / <= 45 | 99.5 / 74.8 | 98.0 / 79.6 | 103.4 / 70.6 | 94.4 / 73.3 | 93.8 / 73.4 |
| dac_gain_noise (ppm) | <= 30 | 541 | 583 | 490 | 528 | 539 |
| noise_band | <= 94 nV/rtHz | 1285 | 1383 | 1167 | 1254 | 1280 |
| cancel_tt, gnet_tran_tt, gain_error_tt, offset_tt, linearity_tt | as set, at tt | 0.518, 42.3 nS, -0.21 %, 0.058 %FS, 0.183 %FS | | | | |
| polarity (dc.dx1_sign_d1) | -1 | -1 | -1 | -1 | -1 | -1 |
| decimator_reset, flow (setup, hold, violations) | 0; >= 0 ns; 0 | 0; 60.75 ns, 0.111 ns, 0 | | | | |

The drawn integrators alone (`signoff run signoff/lavrin_int1.toml` and `lavrin_int2.toml`,
the same CI run): both SIGNOFF PASS. Faults of `signoff/lavrin.toml`, all three caught:
int1_gnet_negative by gnet (-118.5..-66.0 nS), sinc3_19bit by decimator (14 failed samples),
gm_rin_short by sndr_noiseless (8.2 dB at every corner).
Crossings of the ranges: doc/crossings.md (dac_headroom missed at three crossings).

## CI time

The clean-clone run of `.ci/run` at commit ea4df0b on 8 cores (empty HOME, CI=true,
`/usr/bin/time -v`): 84 minutes 34 s of wall clock, 35,227 s user and 184 s system, 590
CPU-minutes; no transient stopped; 71 pytest cases passed, SIGNOFF PASS for lavrin_int1
and lavrin_int2, faults 3 of 3 caught. Its verdict for lavrin was SIGNOFF FAIL, for one
item only: the pending row offset_mismatch, under which nothing failed any more (seed 4
read 0.018 %FS), so the row was taken out. The clean-clone run at commit 11bcb81 (the same
benches, with that row out) gave the same figure in every row, stopped no transient and
ended in SIGNOFF OPEN for lavrin (faults 3 of 3 caught), SIGNOFF PASS for lavrin_int1 and
lavrin_int2, exit 0, in 75 minutes 54 s and 548 CPU-minutes (32,745 s user, 161 s
system; the ea4df0b run shared the machine with one other simulation). That is within
CI's 120 minutes on 8 cores and over the 30 minutes and 200 CPU-minutes aimed at; a
2-core machine would need about 4.6 hours (pending ci_time). Earlier runs: 93 minutes and 672 CPU-minutes with the step aid
at the rise only and two ngspice threads a run (CI b020b65, one stop); 117 minutes and
828 CPU-minutes with a pulse window at the fall and two threads (CI b495219, no stop);
60..66 minutes and 441..465 CPU-minutes before the aid, with 16 transients stopped (CI
18b9059, 8c0cf6f).

Wall-clock minutes by bench in that run (from each run folder's first and last file times;
each ngspice run has one thread, so these are about its CPU-minutes): offset 223.9 (30 seeds
of 577 clocks); dc 113.4 (three transients of 577 clocks a corner); model_match 99.8 (three
of 577 a corner and its block runs); gnet 55.1 (155 runs: 5 corners and 30 seeds at each);
overload 42.5 (833 clocks a corner); startup 39.2 (35 runs of 100 clocks); latch 17.5;
sndr 5.2; int1_cm_loop 3.5; gnet_tran 3.5; dac_iso 2.0; power 1.8; flow 1.8; intgain 1.8;
noise 0.6; gm_hd 0.4; decimator, gm_loop, gm_vsb_loop, decision, gain_loop,
decimator_reset 0.1 or less. An offset seed of 577 clocks takes about 7.5 minutes with
eight runs side by side.

The clean-clone run of `.ci/run` at commit 5a9f556 (the same benches; bash `time`, empty
HOME, CI=true, 8 cores) exited 0 with SIGNOFF OPEN for lavrin (faults 3 of 3 caught) and
SIGNOFF PASS for lavrin_int1 and lavrin_int2; 71 pytest cases passed and no transient
stopped. The worst, least and greatest value of every row that the datasheet lists
(build/signoff/lavrin/spec/table.md) read as its CI ea4df0b figures. It took 151 minutes 35 s and 1,118
CPU-minutes (66,746 s user, 312 s system). Run-folder minutes by bench, as above: offset
378.5; model_match 210.3; dc 187.6; overload 88.6; gnet 83.6; startup 82.9; latch 31.9;
sndr 8.3; gnet_tran 7.2; int1_cm_loop 6.2; power 4.9; dac_iso 3.9; flow 3.2; intgain 2.8;
noise 1.4; gm_hd 0.6; decimator 0.3; gm_loop, gm_vsb_loop, decision, gain_loop,
decimator_reset 0.2 or less. Each bench of more than a minute took 1.5 to 2.7 times its
minutes above with the same benches and figures, so that machine was slower per core; on it CI's 120 minutes
would stop the run (pending ci_time).

The clean-clone run of `.ci/run` at commit 043cfc0 (the integrators drawn with ptap columns
between their NMOS units; `/usr/bin/time -v`, empty HOME, CI=true, 8 cores) exited 0 with
SIGNOFF OPEN for lavrin (35 of 40 rows; the five that fail are pending; faults 3 of 3
caught) and SIGNOFF PASS for lavrin_int1 and lavrin_int2; 71 pytest cases passed and no
transient stopped. Its figures are in the tables above: the rows read from the dc
transients moved with the new layout (offset, offset_mismatch, gain_error, linearity,
model_match, offset_tt, linearity_tt) and gnet_tran_tt read 42.3 nS against 42.2; every
other row that the datasheet lists read as in CI ea4df0b at the datasheet's precision. It
took 120 minutes 25 s and 878 CPU-minutes (52,426 s user, 256 s system): over CI's 120
minutes on that machine (pending ci_time). Run-folder minutes by bench, as above: offset
296.0; dc 163.0; model_match 144.7; gnet 74.1; overload 66.8; startup 66.1; latch 23.1;
sndr 6.5; gnet_tran 5.6; int1_cm_loop 4.6; flow 2.9; dac_iso 2.8; power 2.8; intgain 2.3;
noise 1.0; gm_hd 0.4; decimator 0.2; gm_loop, gm_vsb_loop, decision, gain_loop,
decimator_reset 0.1 or less.

The clean-clone run at commit 65689d3 (the same drawn geometry as 043cfc0; same method)
exited 0 with the same verdicts, faults, pytest count and every row's figure equal to CI
043cfc0 (build/signoff/lavrin/spec/values.csv identical), no transient stopped, in 106
minutes 52 s and 772 CPU-minutes (46,100 s user, 231 s system). Run-folder minutes: offset
249.6; model_match 140.1; dc 122.6; gnet 70.6; overload 59.7; startup 59.2; latch 24.4;
sndr 7.0; gnet_tran 5.5; int1_cm_loop 4.6; power 3.4; dac_iso 3.1; flow 3.0; intgain 2.3;
noise 1.0; gm_hd 0.5; decimator 0.3; gm_loop 0.2; decision, gm_vsb_loop, gain_loop,
decimator_reset 0.1 or less.

Accuracy of the transient setting (design review R11), the offset deck at tt, zero input,
with the step aid of R24: the corrected mean reads 0.0599 %FS with the benches' setting
(gear, reltol 1e-3, 1 ns step, the aid at each CLK rise and fall: `signoff sim
signoff/lavrin.toml offset --corner tt --samples 0`, commit ea4df0b) against 0.0579 in a
copy at reltol 1e-5 and a 0.5 ns step with the aid at the rise (commit b020b65's benches,
2126 s of CPU): 0.0020 %FS off, within the 0.05 aimed at. With the aid at the rise only
0.0592 (commit b020b65); before the aid 0.0595 against 0.0580. Trapezoidal integration read 0.1234 (before the aid), 0.065 off; it
is not used.

## Commands

- `make sim`: the main job: the modulator at tt through the dc bench, then the loop model at
  -6 dBFS with the block parameters of tt (bench sndr, which prints sndr_db), each through
  `signoff sim`.
- `make layout`: draws the two integrators (`layout/integrators.py`, the kit's PCells through
  the klayout module of `$PYTHON_EXE`, gdstk) into build/layout/ (never committed);
  `make pngs` redraws doc/layout_int1.png and doc/layout_int2.png.
- `make decimator`: the sinc3 decimator's self-checking bench and its reset test (Icarus).
- `make flow`: the decimator through the kit's stock OpenROAD flow (flow/run.sh, build/flow/).
- `make crossings`: each block's shortest bench at the crossings of the ranges, outside CI
  (crossings/lavrin_crossings.toml; results in doc/crossings.md).
- `make datasheet-runs` (outside CI, about two CPU-hours) and `make datasheet`: the
  datasheet's runs and its PNGs (doc/datasheet.py).
- `make test`: what CI runs (`.ci/run` installs the Python packages and calls it): pytest of
  the measurement software, the model and the decimator's reference, the layout, then
  `signoff run` of `signoff/lavrin.toml`, `signoff/lavrin_int1.toml` and
  `signoff/lavrin_int2.toml`.

The project needs the `signoff` command (the project's sign-off tool, on the machine's
PATH) with ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts
(`$FLOW_HOME`) and the IHP SG13G2 kit under `$PDK_ROOT`, and klayout in `$PYTHON_EXE`.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list, which is not a sign-off.

## Layout of the repository

`spice/` blocks and the top level `lavrin.spice`; `benches/` plain ngspice decks, their post
scripts and the command benches of the model (`sndr.py`, `model_match.py`, with
`loop_params.py`; `modulator.inc` is the whole-modulator fixture); `model/` the
real-number loop model; `rtl/` the sinc3 decimator, `tb/` its benches, `flow/` its
OpenROAD flow; `layout/` the integrators' layout script and its PNG renderer; `signoff/`
configurations, the locked limits copies and `pending`; `crossings/` the crossings
configuration (outside CI); `lavrin/` Python (measurement, ideal loop, model driver,
tables); `tests/` pytest, its own input files (`tests/cases/`) and the planted faults
(`tests/faults/`); `doc/` the datasheet and its generator, the review table
(`design_review.rst`), the failure notes, the crossings and the PNGs.
