# Design-review findings and the test or run that covers each

Findings from "lavrin design review of the plan (2026-12-22)", R1 to R8. Result now: the
state at the commit that carries this file; "not built" means the test does not exist yet
and is listed in `signoff/pending`.

| Finding | Test or run | Result now |
|---|---|---|
| R1 SNDR budget | `benches/noise.sp` + `benches/noise_post.py` (bench noise, row noise_band, max 94 nV/rtHz, every corner): .noise of bias, gm, DAC, int1 into v1, four DAC states, shares printed; the model's sndr row | bench built; needs the conveyor gm; 1375 nV/rtHz at tt with the old gm (pending: noise_band, sndr) |
| R2 input transconductor linearity | `benches/gm_hd.sp`: HD2, HD3 at -6 dBFS and G_in | first-cut bench, not yet run under signoff (pending: bench_gm_hd) |
| R3 g0 cancellation over corners | `benches/gnet.sp` (bench gnet, and bench intgain with `gnet_post.py intgain`) at all five corners; the cancelled fraction is not printed yet | bench built; node 1 below the simulator's resolution (pending: gnet, int1_gain) |
| R4 DAC sink headroom at node 1 | v1 common mode printed by `benches/gnet.sp`; four DAC margins (Vds - vdss at v1 0.43 / 0.62 V, VDD 1.08 V) from `benches/dac_iso.sp`, row dac_headroom (min 50 mV, every corner) | DAC: 51.0 mV (ff_hot) .. 83.2 mV, met at every corner (signoff sim dac_iso); with CLK running the margins shrink by 35..51 mV (pending: dac_clocked_bias); v1 common mode not rerun |
| R5 C1 size and x1 swing | C1 = 24 pF a side in `spice/lavrin_int1.spice`; x1 and x2 peaks at +-half scale printed by `benches/dc_post.py` | C1 built; the dc bench runs at tt (peaks in its log) |
| R6 DAC RZ path between v1p and v1n | `benches/dac_iso.sp` (bench dac_iso): g_pn_rz_ns, g_pn_d1_ns, g_pn_d0_ns; rows dac_iso_rz, dac_iso_d1, dac_iso_d0 (max 0.1 nS, every corner) | met at ss_cold and sf_cold; tt 0.16..0.20, fs_cold 0.08..0.13, ff_hot 3.2..3.8 nS (pending) |
| R7 gnet/intgain forcing a high-gain node | voltage forcing (floating sources on x1, x2) with the clock running in `benches/gnet.sp`, sign kept; `[[fault]]` patch G_A1 > G_A2 + g0 | bench built, fault not built (pending: gnet, fault_r7) |
| R8 G_in arithmetic | gain error at tt within +-2 % from `benches/dc.sp` | +2.16 % at tt (`signoff sim signoff/lavrin.toml dc --corner tt`): not within 2 % (pending: r8_gain_error) |
| R12 sign of x1 | `spice/lavrin_dac.spice` header: Q = 1 puts the sink on OUTP (lowers x1); dac_iso prints q_d1_fc < 0, q_d0_fc > 0 | DAC: q_d1_fc -310.0 fC, q_d0_fc +306.9 fC at tt (signoff sim dac_iso) |
| R17 DAC multiplies the bias noise | gate low-pass in `spice/lavrin_dac.spice`; `benches/noise.sp` share_bias_nv, share_dac_nv | no filter: three attempts failed on gate leakage (docs/failures.md); bias share 846 nV/rtHz at tt (pending: dac_r17_filter, noise_band) |
| R15 feedback loops' stability | `benches/gain_loop.sp` (bench gain_loop, row gain_loop_pm, min 45 degrees, every corner): Tian double injection on a cut copy of lavrin_gain checked against the cell | 58.0 (ss_cold) .. 63.4 (ff_hot) degrees, met at every corner (signoff sim gain_loop); gm_loop elsewhere |
