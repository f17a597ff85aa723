# lavrin

lavrin is a second-order continuous-time sigma-delta modulator IP on IHP SG13G2 (sg13_lv
devices, cap_cmim, rppd): 1.2 V, 12.8 MHz clock, 25 kHz band at 256 times oversampling,
1-bit output, inverter-based C-gm integrators in a CIFF loop with one feed-forward path,
a return-to-zero complementary current-steering DAC, an inverter I/V summing gain stage and a
StrongARM latch. Target: 78 dB peak SNDR within 30 uW. Full scale is +-0.4 V differential.

```
         VCM (out)                      CLK (in, 10 ns high = RZ + decision)
          |                                  |
INP ->[gm]-i->(v1)[int1: C1, A1/A2+Re]-G12->(v2)[int2: C2, A1/A2+Re]       |
INN ->[  ]     ^        |                            |                      v
               |        +-------G1s (feed-forward)---+--G2s-->(s)[gain]-(g)->[latch]-> D
               +--------------------[dac: RZ, sources always on]<------------Q/QB
IBIAS (in) ->[bias]-> VBP/VBN to every block
```

## Status and results

First cut in progress (issue 2). The blocks exist as hand-written SPICE in `spice/`, one
subcircuit a file; they are not yet joined in a converting modulator run, so no row of the
specification has a figure yet. Every row is listed with its reason in `signoff/pending`,
which CI prints.

| Row | Figure | Limit | tt | Other corners | Run |
|---|---|---|---|---|---|
| offset | dc.offset_pct | -1..+1 %FS | no value yet | no value yet | `signoff run signoff/lavrin.toml` |
| offset_mismatch | offset.offset_pct | -1..+1 %FS | bench not written | - | - |
| gain_error | dc.gain_error_pct | reported | no value yet | no value yet | - |
| linearity | dc.inl_pct | <= 0.5 %FS | no value yet | no value yet | - |
| int1_gain | intgain.int1_gain_db | >= 40 dB | bench not written | - | - |
| gnet, gnet_mismatch | gnet.gnet_min_ns | > 0 nS | bench not written | - | - |
| startup, startup_mismatch | startup.startup_clocks | <= 200 | bench not written | - | - |
| power | power.power_uw | <= 30 uW | bench not written | - | - |
| decision | decision.decision_ns | <= 10 ns (ss_cold) | first-cut bench | - | - |
| sndr | sndr.sndr_db | >= 78 dB (model) | model not built | - | - |
| model_match | model_match.model_error_pct | <= 1.5 %FS | model not built | - | - |
| decimator | decimator.failures | 0 | not built | - | - |

One scratch figure, not yet from a bench: `lavrin_int1` alone, nodes forced 20 mV apart
at 0.5 V, tt, 27 C, 1.2 V (ngspice operating points): net node conductance about +82 nS a
node against G12 = 13 uS a side, so a DC gain near 44 dB. It is not a signed-off figure.

## Commands

- `make sim`: the main job, the dc bench of the modulator at tt through `signoff sim`.
- `make test`: what CI runs (`.ci/run` installs the Python packages and calls it): pytest of
  the measurement software, then `signoff run signoff/lavrin.toml`.

The project needs the `signoff` command (the project's sign-off tool, on the machine's
PATH) with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list, which is not a sign-off.

## Layout of the repository

`spice/` blocks and the top level `lavrin.spice`; `benches/` plain ngspice decks;
`signoff/` configuration, the locked limits copy and `pending`; `lavrin/` Python
(measurement, loop, tables); `tests/` pytest; `docs/` failures and the review table.
