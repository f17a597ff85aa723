# Design-review findings and the test or run that covers each

Findings from "lavrin design review of the plan (2026-12-22)", R1 to R8. Result now: the
state at the commit that carries this file; "not built" means the test does not exist yet
and is listed in `signoff/pending`.

| Finding | Test or run | Result now |
|---|---|---|
| R1 SNDR budget | `benches/noise.sp` (.noise of gm and DAC into int1) and the model's sndr row at every corner | not built (pending: bench_noise, sndr) |
| R2 input transconductor linearity | `benches/gm_hd.sp`: HD2, HD3 at -6 dBFS and G_in | first-cut bench, not yet run under signoff (pending: bench_gm_hd) |
| R3 g0 cancellation over corners | `benches/gnet.sp` and `benches/intgain.sp` at all five corners, cancelled fraction printed | not built (pending: gnet, int1_gain) |
| R4 DAC sink headroom at node 1 | v1 common mode and sink Vds margin printed by `benches/gnet.sp` | not built (pending: gnet) |
| R5 C1 size and x1 swing | C1 = 24 pF a side in `spice/lavrin_int1.spice`; x1 peaks printed by `benches/dc.sp` | C1 built; dc bench written, modulator not yet converting (pending: offset) |
| R6 DAC RZ path between v1p and v1n | `benches/dac_iso.sp`: conductance between v1p and v1n in RZ and both states | first-cut bench, not yet run under signoff (pending: bench_dac_iso) |
| R7 gnet/intgain forcing a high-gain node | voltage forcing with the clock running in `benches/gnet.sp`; `[[fault]]` patch G_A1 > G_A2 + g0 | not built (pending: gnet, fault_r7) |
| R8 G_in arithmetic | gain error at tt within +-2 % from `benches/dc.sp` | dc bench written, no figure yet (pending: gain_error) |
