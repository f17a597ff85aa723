# Design-review findings and the test or run that covers each

Findings from "lavrin design review of the plan (2026-12-22)", R1 to R8. Result now: the
state at the commit that carries this file; "not built" means the test does not exist yet
and is listed in `signoff/pending`.

| Finding | Test or run | Result now |
|---|---|---|
| R1 SNDR budget | `benches/noise.sp` (.noise of gm and DAC into int1) and the model's sndr row at every corner | not built (pending: bench_noise, sndr) |
| R2 input transconductor linearity | `benches/gm_hd.sp`: HD2, HD3 at -6 dBFS and G_in | first-cut bench, not yet run under signoff (pending: bench_gm_hd) |
| R3 g0 cancellation over corners | `benches/gnet.sp` (bench gnet, and bench intgain with `gnet_post.py intgain`) at all five corners; the cancelled fraction is not printed yet | bench built; node 1 below the simulator's resolution (pending: gnet, int1_gain) |
| R4 DAC sink headroom at node 1 | v1 common mode printed by `benches/gnet.sp` (0.417 V at tt: below the 0.45..0.6 V window); sink margin from `benches/dac_iso.sp` scratch runs (42 mV at ff_hot) | not met (pending: dac_headroom) |
| R5 C1 size and x1 swing | C1 = 24 pF a side in `spice/lavrin_int1.spice`; x1 and x2 peaks at +-half scale printed by `benches/dc_post.py` | C1 built; the dc bench runs at tt (peaks in its log) |
| R6 DAC RZ path between v1p and v1n | `benches/dac_iso.sp`: conductance between v1p and v1n in RZ and both states | first-cut bench, not yet run under signoff (pending: bench_dac_iso) |
| R7 gnet/intgain forcing a high-gain node | voltage forcing (floating sources on x1, x2) with the clock running in `benches/gnet.sp`, sign kept; `[[fault]]` patch G_A1 > G_A2 + g0 | bench built, fault not built (pending: gnet, fault_r7) |
| R8 G_in arithmetic | gain error at tt within +-2 % from `benches/dc.sp` | +2.16 % at tt (`signoff sim signoff/lavrin.toml dc --corner tt`): not within 2 % (pending: r8_gain_error) |
