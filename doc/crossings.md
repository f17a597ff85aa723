# Crossings of the ranges

The specification ("Requirements on the design and its verification") asks each block's
shortest bench to run once, outside CI, at the crossings that the ranges allow. Run:
`signoff run -j 1 crossings/lavrin_crossings.toml` (what `make crossings` runs, there on two
cores), commit 5542d4c; int1 and int2 extracted, the other blocks schematic. Corners:
x_ss_cold (ss, 1.08 V, 0 C, typical passives); x_ff_hot_lv (ff, 1.08 V, 70 C, bcs passives);
x_ss_bcs (ss, 1.08 V, 0 C, bcs passives); x_ff_wcs (ff, 1.32 V, 70 C, wcs passives).
The run ended SIGNOFF FAIL on dac_headroom alone (9 min 14 s, 542 s of CPU).

| Row | Unit | x_ss_cold | x_ff_hot_lv | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| gm_hd3 | dBc | -98.57 | -91.52 | -96.42 | -98.73 |
| gm_loop_pm | deg | 69.52 | 79.62 | 67.24 | 81.75 |
| gm_vsb_loop_pm | deg | 87.73 | 54.47 | 95.77 | 54.27 |
| gnet | nS | 104.5 | 108.5 | 132.0 | 46.31 |
| v1_cm | V | 0.5191 | 0.4746 | 0.4692 | 0.5773 |
| int1_gain | dB | 43.06 | 41.58 | 41.18 | 49.07 |
| int1_cm_loop_pm | deg | 60.16 | 56.75 | 55.76 | 100.8 |
| gnet2 | nS | 141.2 | 171.5 | 141.8 | 171.0 |
| gain_loop_pm | deg | 58.15 | 62.22 | 59.24 | 60.20 |
| decision | ns | 3.133 | 3.004 | 3.049 | 2.921 |
| dac_iso_rz / d1 / d0 | nS | 6.5e-5 / 0.0039 / 0.0019 | 0.0946 / 0.0281 / 0.0909 | 9.4e-5 / 0.0040 / 8.7e-5 | 0.0358 / -0.0059 / 0.0348 |
| dac_headroom | mV | **46.5** (missed) | 50.7 | **25.7** (missed) | **9.6** (missed) |

Missed: dac_headroom at x_ss_cold, x_ss_bcs and x_ff_wcs (pending `crossings_dac_headroom`).
The sink mirror's drain voltage is the reference current times rppd R_tn plus a gate-source
voltage: low-resistance passives with slow transistors take margin from the mirror,
high-resistance passives with fast transistors take it from the cascode. Not mended yet.
The decision row was read with the latch of that commit; the latch changed after it
(doc/failures.md, section Latest).
dac_iso at x_ss_cold took its operating point by ngspice's transient fallback (pending
dac_iso_op).
