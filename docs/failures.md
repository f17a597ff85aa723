# Design failures: what failed, its cause, its fix

1. **dc bench voided at every corner (first joined run).** What failed: `signoff run
   signoff/lavrin.toml`, bench dc, tt: ngspice "Undefined parameter [rl]". Cause: a block
   passes a size through a subcircuit parameter that the netlist given to the run does not
   define. Fix: open; sizes go in as numbers in the block files (pending: offset).

## Transconductor and DAC (block benches, scratch wrappers)

All figures from `ngspice -b` on scratch wrappers (tt = mos_tt, 1.2 V, 27 C; ss_cold = mos_ss,
1.08 V, 0 C, res/cap wcs; ff_hot = mos_ff, 1.32 V, 70 C, res/cap bcs) around
`benches/gm_hd.sp` and `benches/dac_iso.sp`. The `signoff` tool itself was not run.

### lavrin_gm: 4 uA per side does not fit the 1.08..1.2 V rail at G_in = 19.6 uS
- Failed: the planned class-AB inverter at about 4 uA per side with 19.6 uS per side.
- Cause: per device G = 9.8 uS; a degenerated device drops I/G = 0.41 V on its resistor at
  4 uA (0.82 V of overdrive if undegenerated square law). With VGSn ~ 0.3 V and VSGp ~ 0.45 V
  the rail would need about 1.6 V. The current feed from VDD leaves about 0.9 V.
- Fix in the first cut: 2 uA per side (rail feed m=9, 4.4 uA block at tt), rppd of 69 kohm
  per device. The rail sits at 0.97 V at tt. The rail feed then has only 0.08 V at ss_cold,
  where the current falls to 3.1 uA and gin to 17.4 uS. Still open: 4 uA needs a lower
  per-device G, e.g. output current steered in a fixed ratio to OUTP/OUTN by saturated
  cascodes, or a different topology. This is a decision for the lead.

### lavrin_gm: HD3 is -50 dBc, not -92 dBc
- Failed: gm_hd at tt gives hd3_dbc = -50.1 (ss_cold -47.0, ff_hot -46.2). G per side falls
  3.5% at +-0.1 V (gin_m0p1_us / gin_p0p1_us against gin_us).
- Cause 1 (most of it): the devices work in weak/moderate inversion (gm/ID ~ 20) with
  degeneration. There is no square law to cancel, and at 2 uA the -6 dBFS peak (+-1.9 uA)
  takes one device of each inverter near cut-off. With the rail held by an ideal source
  (scratch copy) HD3 is still -52.9 dBc.
- Cause 2: a current-fed rail cannot be held at signal frequencies. The class-AB pair draws
  supply current that grows as v^2. With the rail fixed in current, the rail voltage moves
  at 2f and the differential gain moves with it, which gives HD3. Estimate for square-law devices:
  HD3 ~ G A^2 / (4 g_rail Vsum^2), so -92 dBc needs g_rail of about 12 mS; with degeneration
  about 0.7 mS (rail impedance about 1.4 kohm up to 3f). A 2 pF cap gives nothing at 10 kHz.
  The ideal-rail run measured this term as about 3 dB at this level. It comes to dominate once
  cause 1 is fixed.
- Fix: not done. Candidates: a flipped-voltage-follower rail (0.5 uA bias, loop gain ~100,
  rail impedance ~ 0.3 kohm at 10 kHz) whose reference is set by the current-fed replica,
  so that the current still follows IBIAS; devices in strong inversion with beta_n = beta_p
  once headroom allows it (see the entry above).

### lavrin_gm: output conductance 0.46 uS per side, target < 0.2 uS
- Failed: gout_us = 0.46 at tt (ff_hot 0.63). Single l=1u devices, degenerated, no cascodes.
- Fix: not done. Cascodes would take headroom the rail does not have (entry 1). Longer L
  (2..4u) at the same W/L is the cheap step left.

### lavrin_dac: switches in series with cascodes left no sink headroom
- Failed (design step, not run as a cell): separate switches after the cascodes need
  mirror + cascode + switch Vds below 0.43 V.
- Fix: the cascode devices are the switches. Their gates are driven between the bias
  (VCP/VCN, decoupled) and the rail by inverters whose low (high) supply is the bias node.

### lavrin_dac: stacked-diode NMOS cascode bias spread too far over corners
- Failed: VCN from two stacked unit diodes: the sink cascode margin at 0.43 V was -35 mV at
  ss_cold, while the mirror margin was 205 mV (dac_iso, ss_cold).
- Cause: the two diodes track two threshold voltages, against one in the cascode.
- Fix: one weak long diode (w=0.5u l=20u, strong inversion). Margins are now 53/121 mV at ss_cold
  and 72/42 mV at ff_hot (mirror/cascode). The ff_hot cascode margin is still 8 mV short of 50.
  The sink loses 5% of its current at ss_cold (4.18 against 4.42 uA from the source): this is
  a common-mode error current into v1 of 0.24 uA. Open.
