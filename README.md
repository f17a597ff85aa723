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
through the input resistors only); VCM (output: the transconductor's hold point, about
0.23..0.37 V over corners; it must not be loaded: drive the inputs from buffers referred to
it); CLK (12.8 MHz, 10 ns high); IBIAS (the bench sinks 0.5 uA); D (bitstream).

## Status and results

The modulator converts at every corner with the rebuilt front end (the conveyor
transconductor, the integrators with large matched A units) and the drawn, extracted
integrators. Rows not met and parts not built are listed with their reasons in
`signoff/pending`, which CI prints; only a last line of `SIGNOFF PASS` is a sign-off, and
this project is not signed off (SIGNOFF OPEN at best). The whole `signoff run` of CI gives
every row at every corner and seed in build/signoff/lavrin/report.json.

RESULTS_TABLE

## CI time

CI_TIME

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
