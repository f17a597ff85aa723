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

First cut (issue 2): the whole modulator exists as transistors and converts at tt. Figures
below are from `signoff sim signoff/lavrin.toml BENCH --corner tt` on the schematic (no
layout yet) at commit af77384 unless the row says otherwise; rows not yet met, and parts
not built, are listed with their reasons in `signoff/pending`, which CI prints. The whole
`signoff run` of CI gives every corner; its report is in build/signoff/lavrin/report.json.

| Row | Figure | Limit | tt | Run |
|---|---|---|---|---|
| offset, offset_tt | dc.offset_pct | -1..+1 %FS | 0.061 %FS, met | `signoff sim signoff/lavrin.toml dc --corner tt` |
| gain_error | dc.gain_error_pct | reported | +2.16 % | same run |
| linearity, linearity_tt | dc.inl_pct | <= 0.5 %FS | 0.137 %FS, met | same run |
| offset_mismatch | offset.offset_pct | -1..+1 %FS, 30 seeds | see CI report | `signoff run` |
| int1_gain | intgain.int1_gain_db | >= 40 dB | not met: node 1 reads negative in the loop (gnet) | `signoff sim ... gnet --corner tt` |
| gnet | gnet.gnet_min_ns | > 0 nS | not met: node 1 -7577 nS at -39 mV, -868 at 0, +561 at +39 mV; node 2 +118 nS | `signoff sim signoff/lavrin.toml gnet --corner tt --samples 0` |
| startup | startup.startup_clocks | <= 200 | 0 clocks (toggles from the first clock) | `signoff sim signoff/lavrin.toml startup --corner tt` (post rerun on its waveform) |
| power | power.power_uw | <= 30 uW | 21.5 uW, met | `signoff sim signoff/lavrin.toml power --corner tt` |
| power_stretch | power.power_uw | <= 15 uW | 21.5 uW, not met | same run |
| decision | decision.decision_ns | <= 10 ns at ss_cold | 4.31 ns at ss_cold, met | `signoff sim signoff/lavrin.toml decision --corner ss_cold` |
| sndr, sndr_stretch | sndr.sndr_db | >= 78 (85) dB | model not built | - |
| model_match | model_match.model_error_pct | <= 1.5 %FS | model not built | - |
| decimator | decimator.failures | 0 | not built | - |

The gnet figure of node 1 is not trusted yet: the forcing source carries the DAC's 3.7 uA
average, the node's own term is about 1 nA, and the scatter of the simulation at reltol
1e-4 is of that order (docs/failures.md). The same node measured with the latch replaced by
a held D gave +656 nS, and int1 alone +76 nS (scratch runs, tt).

Block figures from scratch wrappers around the block benches (tt; not yet rows of the
sign-off): lavrin_gm G_in 19.3 uS a side, HD3 -50.1 dBc at -6 dBFS (target -92, R2 not
met); lavrin_dac 4.45 uA, conductance between v1p and v1n 0.0005 nS in RZ (R6); the ideal
loop (`python3 -m lavrin.loop`): SQNR 99.0 dB at -6 dBFS with G12 13, G1s 6.5, G2s 13 uS.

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
