# Design failures: what failed, its cause, its fix

1. **dc bench voided at every corner (first joined run).** What failed: `signoff run
   signoff/lavrin.toml`, bench dc, tt: ngspice "Undefined parameter [rl]". Cause: a block
   passes a size through a subcircuit parameter that the netlist given to the run does not
   define. Fix: open; sizes go in as numbers in the block files (pending: offset).

## Transconductor and DAC, first cut (block benches, scratch wrappers)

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
  cascodes, or a different topology. Superseded: the conveyor of the rebuild (R9, below).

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
- Fix in the rebuild: the conveyor (R9, below) replaced the class-AB inverter. Candidates first
  considered: a flipped-voltage-follower rail (0.5 uA bias, loop gain ~100,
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

## Gain stage, latch, decision bench, tables

- **TIA with Rf = 200 kOhm too slow.** rppd w=0.5u l=390u in each side's self-biased
  inverter gave a gain-stage delay of 3.2 ns at ss_cold (limit 3 ns; scratch TIA bench,
  +-22.5 nA per side step). Cause: the delay is ~0.69 Rf C and the rppd's own body
  capacitance (~195 um2 of poly) dominates C, so it grows as Rf squared. Fix: l=300u
  (~150 kOhm), 2u/4u inverters at L=0.13u: 2.21 ns at ss_cold, 2.23 ns at tt
  (benches/decision.sp).
- **Second inverter gain stage dropped.** A plain inverter after the TIA on a share of the
  1.5 uA rail has an output time constant A C / gm of tens of ns (A ~ 30, ~10 fF, ~9 uS),
  so it cannot reach 50% of its step within 3 ns. Fix: one TIA stage per side, output
  pins crossed (SP-side TIA drives GN) to keep the convention v(GP)-v(GN) > 0 for more
  current into SP; the latch resolves the resulting ~5-6 mV differential in 2.1 ns at
  ss_cold. Not run: a faster second stage (for example a diode-loaded inverter).
- **Kickback read as the gain-stage delay.** The first decision bench took the first zero
  crossing of v(gp)-v(gn) after the current step and read 0.10 ns at tt: the latch's reset
  at the same CLK fall kicks the outputs across zero. Fix: the last zero crossing before
  the next CLK rise (`WHEN ... CROSS=LAST FROM= TO=`).
- **"Timestep too small" at ss_cold.** `.tran 0.01n` stopped at the second CLK rise
  (98.125 ns, "trouble with node vsl#branch") with gear or trap and with reltol 1e-3.
  Fix: `.tran 0.05n` (also works: a 0.05 ns maximum step).
- **ngspice parameter named `ln`.** A subcircuit parameter `ln` is taken as the log
  function ("Expression err: ln"): scratch parameters renamed.
- **Measures unavailable as variables.** `echo $&tf` after `run` in a .control block did
  not find .meas results; lavrin/tables.py parses the `name = value` lines and raises when
  one is missing or failed.
- **Rail headroom at ss_cold (open).** The gain stage's local rail sits at 0.90 V with
  VDD = 1.08 V, so the l=4u rail mirror has ~0.18 V and gives 1.43 uA instead of 1.5 uA
  (benches/decision.sp, ss_cold). With the rebuild's narrower NMOS (trip point 0.44 V at tt)
  the rail is at 0.96 V at ss_cold and the stage draws 1.28 uA there (decision bench).

## Measurement software

- **Truncated waveform read as a wrong number.** What failed: a wrdata file cut inside
  its last number (`1.00000000e-03` cut to `1.00000000`) still parsed, so the last
  sample came back 1000 times too large instead of raising an error. Cause: the parser
  checked the field count but not the end of the file. Fix: `read_wave` and `read_stream`
  raise MeasureError when the file does not end in a newline (`test_wave_errors`,
  `test_truncated_stream_file`).
- **`read_wave` raised TypeError on every file.** What failed: two concurrent edits of
  `lavrin/measure.py` left a trailing `Wave = dict` that replaced the `Wave`
  class, so `Wave(path, names, data)` failed. Cause: concurrent edits of one file. Fix: the trailing override and the duplicate `dc_figures` were removed; one
  `Wave` class and one `dc_figures` are left (`pytest --noconftest tests`: 33 passed).
- **Two test mistakes were hidden as xfail.** What failed: `test_dc_figures` expected
  inl 0.4 % where the formula gives 0.6 % (|0.004 - (0.51 - 0.49)/2|), and
  `test_corrected_mean_known_states[-0.5]` also required the raw bit mean to differ from
  the true mean, which at -0.5 it does not. Cause: arithmetic in the tests; they were
  listed in `tests/known_misses.txt`, which `tests/conftest.py` turns into non-strict
  xfail, so the run did not show them as failures. Fix: the expected value was corrected
  and the extra check was removed. Both tests now pass without the conftest; the xfail list
  and its conftest were removed.
- **Bitstream round trip was not exact.** What failed: `write_stream` writes x1 as
  `%.9e` (10 significant digits), so the re-read x1 differs by up to 5e-10 relative.
  Effect on the corrected mean: under 1e-9 (K = 39.1 /V, n = 512). Fix: the round-trip
  test compares with rtol 1e-9 instead of exact equality.
- **Bench post scripts lost `_vector`.** What failed: `benches/dc_post.py`,
  `startup_post.py` and `gnet_post.py` import `lavrin.measure._vector`, which the rewrite
  of `read_wave` (a `Wave` class) had dropped, so each would stop at import. Cause: the
  function was renamed without a search of its callers. Fix: `_vector(wave, name)` is back
  (returns `wave[name]`, MeasureError naming the file when the column is absent), covered
  by `test_real_ngspice_header_layout`.
- **Exact (1-z^-1)^2 loop swings x1 past 40 mV.** What failed: with G2s = 19.97 uS per side
  (the value that makes the NTF exactly (1-z^-1)^2 for the RZ pulse, G12 = 13 uS,
  G1s = 6.5 uS, td = 3 ns) the ideal loop's x1 peaks at 48.5 mV at -6 dBFS
  (`python3 -m lavrin.loop`, ideal model, leak 0.5 %). Cause: the 1-bit comparator's gain
  settles near 0.6, so the effective NTF is more aggressive than the linear design.
  Fix: G2s = 13 uS (G1s/G2s = 0.5): x1 peak 38.8 mV, SQNR 99.0 dB at -6 dBFS; x1 peak at
  -0.2 V DC is 40.4 mV, still 0.4 mV over the R5 target (left open).

## Whole modulator, first cut (gnet in the running loop; superseded by the static bench)

- **dc bench voided: `$vv.txt` read as a variable.** What failed: `signoff sim ... dc`:
  "Error: vv.txt: no such variable". Cause: in ngspice's control language `wrdata
  dc_wave_$vv.txt` takes `vv.txt` as the variable's name. Fix: the three runs are written
  out, each with its own file name.
- **gnet bench: D changed inside a pair near x1 = 0.** What failed: gnet_post stopped with
  "D differs between segments 2 and 3" (x1 = +1 and +3 mV, x2 held at 0). Cause: near zero
  the comparator's input is the gain stage's offset, so D toggled. Fix: x2 is held at
  +20 mV while x1 crosses zero (and x1 at +20 mV while x2 does), so G2s x2 sets D.
- **gnet bench: common-mode drift read as conductance.** What failed: node 1 read -4.8 uS at
  -39 mV with pairs of points. Cause: v1's common mode still drifted 1 mV a segment after
  2 us (the operating point is taken with CLK low), and the DAC's source and sink outputs
  differ in conductance, so a common-mode drift becomes a differential current. Fix: a-b-a
  groups (the a's averaged) and 4 us of settling.
- **gnet bench: node 1 below the simulator's resolution (open).** What failed: node 1 reads
  -7577, -868, +561 nS at -39, 0, +39 mV (signoff sim gnet --corner tt), while int1 alone
  gives +76 nS (dc sweep) and node 1 with the latch replaced by a held D gives +656 nS
  (scratch, reltol 1e-6, 20 mV steps). Cause: the forcing source carries the DAC's 3.7 uA
  average; a node term of 1 nA is 3e-4 of it, near the scatter of a run at reltol 1e-4. A
  run at reltol 1e-6 with 20 mV steps and the latch running still scattered by +-2 uS and
  took 4.5 minutes (too long for 150 mismatch runs). Fix: the static open-loop bench of
  design review R10 and R18 (benches/gnet.sp, below).

## DAC rebuild (R12 polarity, R17 bias low-pass, R4 headroom)

Figures from scratch `ngspice -b` runs of `benches/dac_iso.sp`, `benches/noise.sp` and
one-point operating-point decks with the kit's corner libraries (corners as in
`signoff/lavrin.limits.toml`), and from `signoff sim signoff/lavrin.toml dac_iso --corner C`.

- **A 10 Hz gate low-pass (R17) does not survive thin-oxide gate leakage.** Three attempts.
  (1) Pseudo-resistor (two diode-connected w=0.15u l=10u back to back) into 10 pF on the main
  gates: sink 2.4 uA and source 0 uA at tt (op). Cause: an sg13_lv NMOS of 45u x 8u leaks
  150 pA from its gate at VGS 0.35 V at tt (1 nA at ff_hot, 29 pA at ss_cold; op of one
  device); the pseudo-resistor drops hundreds of mV carrying it. (2) Reference and copy gates
  through one filter unit, main gates through nine (equal drops, exact ratio), with a
  linear-region MOS (w=0.15u l=20u, gate at VCN/VCP): ratio exact, but the sink corner was
  20 kHz at tt. (3) The same with diode-connected w=1u l=2u units: corners 7 Hz (ss_cold) to
  5.6 kHz (ff_hot), and the noise bench gave a DAC share of 2382 nV/rtHz at tt (3 um2
  scratch gm): the reference gate's unit carries only the reference's leakage, so its shot
  noise times its resistance, n U_T sqrt(2 q / I_leak) (about 8 uV/rtHz at 7 pA), moves the
  reference node; a cap on the reference gate made it 2987. Without a filter: DAC share
  1066, bias 840 nV/rtHz (tt, same bench). Any element carrying I_leak with a drop dV has
  R <= dV / I_leak, so the corner is at least I_leak / (2 pi C dV) (64 Hz for 1 nA, 10 pF,
  0.25 V). Fix: none in sg13_lv; the block has no gate filter. Open: a leakage-free gate
  (thick-oxide mirror devices), a much larger C, or a reference with more current.
- **Narrow-width effect broke the mirror ratio.** What failed: sink 8.0 uA from a 0.5 uA
  reference with main w=18u against reference w=2u (both l=8u, one finger), tt. Cause:
  threshold shift of the narrow device. Fix: main devices as ng=9 fingers of the reference
  width (4.51 uA at tt).
- **Model vdss leaves no room for degeneration.** What failed: rppd degeneration of 0.12 V in
  sink and source (to divide the mirrors' noise): sink mirror margin -30 mV at tt, -55 mV at
  ff_hot. Cause: the kit's vdss is 0.12..0.15 V even in weak inversion, so mirror and cascode
  with 50 mV each take 0.36..0.40 V of the 0.43 V. Fix: no degeneration.
- **NMOS copy gave the source 6.6 % more current.** What failed: source 4.95 uA against sink
  4.53 uA at tt. Cause: the copy of the sink reference that feeds the PMOS chain sat at
  Vds 0.47 V against the reference's 0.20 V (gm/gds ~ 65 at l=8u). Fix: a cascode on the copy
  (gate VCN): source and sink within 0.03 % at tt, 0.2 % at every corner (op).
- **Cascode gate charge stole the reference current.** What failed: with CLK running, the
  D = 1 charge per clock was -264 fC on the sink and +175 fC on the source (about -306 fC
  expected) at tt. Cause: each cascode turn-on takes C_gate (V_on - V_off) from VCN/VCP,
  which are nodes of the reference branches, and the turn-off returned it to a rail: about
  0.07 uA (sink) and 0.21 uA (source) of the 0.5 uA references, on average. Fix: the drivers
  swing between two nodes of the same branch (off level = the reference's drain, VGS ~ 0), so
  the charge stays in the branch: -304.5 / +313.2 fC (D = 1), +303.1 / -307.2 fC (D = 0).
  Left open: the charge now bypasses R_t, so VCN falls 40 mV and VCP rose 78 mV with CLK
  running (tt), and the mirror margins shrink by as much. Partial fix: source cascodes
  l=0.5u (from l=1u): VCP +45 mV at tt. Fix needed: a stiff on-level (a follower on VCN,
  which needs 0.9 V at ss_cold; VCP has no room for one below it) or less gate charge.
- **Start-up timer inverted, then too fast.** What failed: block current 13.9 uA (the boost
  on in the operating point), then no boost at all in the VDD ramp. Cause: the first timer
  inverters' outputs were named as their complements; the timer PMOS took its current while
  VBP followed the ramp. Fix: the start-up circuit went with the filter; without it the DAC
  reaches 90 % of its current 3.15 us after the ramp starts (dac_iso, tt).
- **dac_iso RZ operating point did not converge.** What failed: g_pn_rz_ns = 575667 at tt,
  "gmin stepping failed"; later 362419 at tt after a 2 mV change of R_tp (dc sweep). Cause:
  the toggle flip-flop is bistable with CLK held high, and the sweep restarted in the other
  RZ state (4.5 uA moved to the other node within the sweep). Fix: RZ first, CLK at VDD, and
  1 kohm from A to VDD during the DC analyses (lifted to 1e15 ohm before the transient).
  Tighter tolerances (1e-7, 1e-8, 1e-9) fail to converge; two separate operating points per
  slope scatter by +-0.2 nS, so the slopes stay dc sweeps at reltol 1e-6.
- **Two-point isolation slopes scatter.** What failed: at tt two separate operating points
  gave g_pn_d1 -0.021 / d0 -0.071 nS, at ss_cold +0.225 / -0.109, where the dc sweeps give
  0.194 / 0.160 and 0.007 / 0.005 nS. Cause: 0.1 nS over 20 mV is 2 pA of 4.5 uA (4e-7),
  at the tolerance of independent solutions; a sweep continues from its previous point. Fix:
  dc sweeps (see the entry above).
- **Isolation rows miss at tt, ff_hot, fs_cold (open).** What failed: g_pn_rz / d1 / d0 =
  0.198 / 0.194 / 0.160 nS at tt, 3.76 / 3.65 / 3.20 at ff_hot, 0.111 / 0.128 / 0.082 at
  fs_cold (limit 0.1; signoff sim dac_iso); met at ss_cold and sf_cold. Cause: the off cascode now sits at VGS ~ 0, so its
  subthreshold current (nA, more when hot) depends on the shared source node, which follows
  the other output through the on cascode. A denser sink cascode replica (ZN 50 mV below XN)
  gave 0.9 nS at ff_hot, but an unconverged RZ point at tt; on the source side it moved the
  source current by 32 %. Fix: open (an off level below the shared source node that keeps the
  charge in the branch, or a stiff on-level buffer so that rail off levels can return).
- **Sink output conductance 56 nS (open).** What failed: gout_p_ns 55.8 at tt (target under
  10 nS averaged over a clock; the source side gives 2.9). Cause: l=1u NMOS cascodes (gm ro
  ~ 35) on a mirror with 0.2 V of Vds. Fix: open (longer cascodes add gate charge, see the
  entry above).

## Rebuild of the front end: conveyor, integrators, loop, benches

Figures from `signoff sim signoff/lavrin.toml BENCH --corner C` unless a scratch run is
named (scratch: `ngspice -b` on the blocks with the kit's corner sections, as the sign-off
tool's header gives them).

- **Conveyor: VCM replica 21..26 mV above X.** What failed: a booster with input tied to
  output put VCM 26 mV above X at tt, so 0.4..0.5 uA of common-mode current went into v1.
  Cause: its output sat about 0.25 V below the side boosters' outputs, its PMOS at another
  Vsd. Fix: a 1/19 replica conveyor whose booster drives a replica MC: VCM - X under 1 mV.
- **Conveyor: HD3 -88.2 dBc without a booster cascode.** Cause: booster DC gain about 65
  (NMOS gm/gds about 50). Fix: a cascode on the booster NMOS: -100.8 dBc at tt, -96.1 at ff_hot.
- **Conveyor: I_B below 1.15 x the full-scale peak.** 18 units gave 1.127. Fix: 19 units (1.20).
- **Conveyor: common-mode output current up to -293 nA (ss_cold).** Cause: sources on VBP and
  sinks on VBN, two references 6% apart over corners. A first fix (a PMOS diode fed by a
  cascoded sink unit) left -106 nA at ss_cold: the diode's drain sat below the sinks' drain
  and the slave cascode left saturation. Fix: the replica conveyor is fed by one source
  unit, so its sink unit carries the source unit's current by KCL, and the side sinks mirror
  it: within 8 nA at every corner and at v1 = 0.45, 0.5, 0.6 V.
- **Conveyor: booster rail trim cost booster PMOS margin.** With the rail at 1.0 uA the margin
  at sf_cold fell to -32.5 mV. Fix: booster PMOS L 4u -> 8u: -13.1 mV, still open with the
  spread of the hold point X (0.234 V at ff_hot to 0.373 V at ss_cold).
- **Conveyor: unit fingers move the booster loop's crossover.** Writing the m-unit groups as
  one device of ng fingers raised the booster loop's unity-gain frequency 3.8..6.6% (the
  kit's PSP gives fingers less gate capacitance than separate units: MC 197 against 232 fF);
  phase margin moved under 1 degree. Accepted. One resistor of 19 times the length in place
  of 19 pieces moves the replica ratio by 0.13..0.20 % (end resistance), about 3 nA of
  common-mode current. Accepted.
- **Integrators: 80 nS of g_net sigma from mismatch (R19).** What failed: the first cut's
  units (NMOS 0.15u x 8u, PMOS 2u x 2u) gave g_net from -162 to +99 nS over 8 seeds at tt
  (scratch, int1 alone). Cause: tiny devices in weak inversion: a threshold spread moves gm by
  dVt / (n UT). Fix: A units of PMOS 32u x 10u and NMOS 2u x 50u: sigma 7..8 nS over 16 seeds
  (scratch, int1 alone); the output units stay small (below).
- **Integrators: common mode below the R4 window with NMOS sources at VSS.** The large unit
  NMOS sat at 0.31 V at its current (v1 0.31 V at tt). Fix: all NMOS sources on a shared
  node SN held by a diode (0.25 V), not by a resistor: a 150 kohm resistor spread less over
  corners (0.07 against 0.16 V) but degenerated the common-mode conductance about 4.5 times,
  and the transconductor's and the DAC's common-mode error currents (68 nA at tt) then moved
  v1 by 0.13 V (scratch operating points with series probes).
- **Loop oscillated: G12's gate-drain capacitance kicked x2 against the integration.** What
  failed: at zero input the stream ran in groups of 8..12 equal bits and x1 swung +-95 mV
  (signoff sim, 100 clocks at tt). Cause: with full-size output units (32u x 10u PMOS, 2u x 50u
  NMOS) 1.6 pF coupled v1 into v2 (ac of int1 alone); each DAC pulse moved x1 by 17 mV and
  x2 by 4 mV the other way, which a fit of x2's steps against x1 and D showed. Fix: output
  units at a quarter of the A unit's lengths (PMOS 8u x 2.5u, NMOS 1u x 25u): 0.23 pF, and the
  stream toggles (0011 at zero input). While this was searched, G2s went from four units to
  three (the comparator's input measured 0.26 x1 + 0.6 x2, a ratio near the exact one); three
  are kept.
- **Gain stage input too low for the output units.** SP/SN at 0.37 V at tt left the G1s NMOS
  0.1 V of drain voltage above SN1, and the feed-forward gm fell. Fix: gain stage NMOS
  w=0.6u: SP/SN at 0.44 V (tt), 0.35 (ff_hot), 0.51 (ss_cold); decision 5.62 ns at ss_cold.
- **Static gnet bench: spurious common-mode solutions.** abstol 1e-15 A gave single sweep
  points at -236 and +295 nS with the common mode jumping 0.1 V (int1 alone, scratch). Fix:
  abstol 1e-13, reltol 1e-6.
- **Static gnet bench: the DAC's switching charge drifted.** The per-clock charge of the
  second DAC fell 3% over 12 clocks (its bias settling), and windows on opposite data phases
  read -2318 nS. Fix: a-b-a windows of one data period each, all on the same data phase,
  equally spaced, so that a linear drift cancels (gsw 22 nS at tt).
- **Static gnet bench: the input resistors loaded VCM.** Under mismatch the transconductor
  gave +-1.1 uA of common-mode current and v1 ran to 0.31..0.87 V (30 seeds at tt). Cause:
  the bench tied INP/INN to VCM through 1 kohm; VCM is the replica's node and a load on it
  moves the sinks' reference. Fix: VCVSs from VCM (as in the modulator fixture); also in the
  noise bench. Then v1 0.41..0.58 V over 31 runs at tt.
- **Whole-modulator transient cost.** 0.83 s of CPU a clock at reltol 1e-4 and a 1 ns step
  (100 clocks, tt), 0.44 s at reltol 1e-3; a 4 ns maximum step left D half-way at a decision
  (the latch's regeneration unresolved). Kept: 1 ns, reltol 1e-3, checked against a reltol
  1e-4 run (doc/design_review.rst, R11).
- **Whole-modulator runs stopped with "timestep too small" at node ibias.** What failed: the
  dc bench at ss_cold, ff_hot and fs_cold (reltol 1e-3) and a reltol 1e-4 run at tt stopped
  at 21..35 us ("trouble with node ibias"; first whole `signoff run`, commit 208b8ef). Cause:
  the bias pin had only the diode's gate and a small rppd on it, fed by the ideal 0.5 uA
  source. Fix: the fixture gives the bias source 1 pF to VDD (its own capacitance); the
  ss_cold case that stopped at 21.34 us then runs through (scratch rerun of its deck to 22 us).
- **Cancellation fell below half once the gnet inputs stopped loading VCM.** With the inputs
  from VCVSs, node 1 at tt read g0 112 nS, g_net 67 nS, cancel_frac 0.40 (Re 70u). Fix: Re
  95u: 0.52 at tt, g_net 53 nS; SN1's diode 3u -> 2u to raise v1's common mode (0.41 ->
  0.44 V at ff_hot, still under 0.45: pending v1_cm).
- **The bias capacitance was not enough at sf_cold and fs_cold.** What failed: with the
  fixture's 1 pF on IBIAS, the dc bench still stopped at 6.49 us (sf_cold, -0.2 V) and at
  0.86 us (fs_cold) with "timestep too small" at node ibias, and 8 of the 30 offset seeds
  and 1 of the 31 start-up runs at tt stopped likewise (the clean-clone CI run of commit
  ccc998d). Tried: the rppd that joins lavrin_bias's IBIAS and VBP ports (0.5u x 0.5u, the
  kit's three-terminal model, which warns of terminal voltages beyond its vmax) replaced by
  a 1 ohm resistor: sf_cold then ran through 8 us, but fs_cold still stopped at 8.6 and
  10.9 us (commit 91e39f1). Fix: 10 pF on IBIAS in the fixture (the rppd kept, so that the
  mismatch draws stay those of the CI run): the sf_cold case runs through 8 us and fs_cold
  through 14 us at all three inputs (scratch reruns of the CI's decks); the runs that had
  stopped are rerun in the run named in the README. Still open: with 10 pF the dc bench stops
  at 37 us (sf_cold) and 34 us (fs_cold), and offset seeds 1 and 16 at tt at 14.1 and 23.5 us,
  at node ibias; cause not found (pending offset, linearity, polarity, offset_mismatch).

## DAC isolation, source/sink matching, output conductance (dac_iso)

Figures from `signoff sim signoff/lavrin.toml dac_iso --corner C` unless a scratch run is
named (scratch: `ngspice -b` on the bench deck or its DC part with the kit's corner sections
as the sign-off tool's header gives them; mismatch scratch runs use the same header and seeds).

- **Rail off level for the NMOS cascodes, tried again.** What failed: with the NMOS cascode
  gates switched between VCN and VSS, isolation was met (g_pn 0.06 nS at ff_hot, under
  0.012 nS elsewhere), but the sink's charge per clock fell from -306 to -243 fC and VCN by
  70 mV with CLK running, and the source's (it copies the sink reference) to +263 fC (scratch,
  tt). Cause: each turn-on takes the gate charge from VCN, a node of the sink reference
  branch, and each turn-off gives it to VSS, outside the branch (about 0.1 uA of the 0.5 uA
  reference at tt). Fix: the off gate floats and a kick capacitor, driven from the logic rail
  by a delayed copy of the on command, pulls it from VCN to about 0 V; it only ever trades
  charge with VCN, all of which returns. Isolation 0.06 nS at ff_hot, under 0.03 nS elsewhere;
  VCN moves -0.2..+6.3 mV with CLK running (was -40 mV); charge per clock -305.8 fC at tt.
- **Kick too large at ff_hot.** What failed: C_k 4.2u x 4.2u landed the off gate at -0.14 V
  at ff_hot and VCN rose 10.5 mV with CLK running. Cause: below VSS the always-off keeper
  conducts and brings charge from VSS. Fix: C_k 3.8u x 3.8u (-0.09 V at ff_hot, +0.06 V at
  ss_cold, VCN +4.3 mV).
- **Floating gate too weakly held for DC.** What failed: g_pn_d0_ns 1.28 nS at sf_cold with a
  keeper of w=0.15u l=10u; the sweep's current was flat from its third point on, and the first
  two points differed by 25 pA. Cause: the off gate's DC level rested on pA leakages, and the
  first sweep points did not settle. Fix: keeper l=5u (0.002 nS at sf_cold).
- **Source/sink spread 1.6 % sigma (improved, open).** What failed: i_mismatch_pct -2.4..+2.6 %
  over 10 seeds at tt, sigma 1.6 % (`dac_iso --corner tt --samples 10`). Cause, from scratch
  runs of the same seeds with the mismatch of all but one group switched off (mm_ok=0): the
  NMOS copy xmnc (16 um2) 0.91 %, the PMOS reference xmpr (12 um2) 0.63 %, the main sink 0.40 %,
  the main source 0.24 %, the cascodes 0.18 %; the sink reference cancels (0.01 %). The devices
  that carry the 0.5 uA references are 1/9 of the mains, so they dominate. Fix: the NMOS unit
  is two devices in series of 2 x 2.5u x 10u (100 um2 per 0.5 uA): see the figure in the
  header: sigma 0.92 % (41 nA), -1.66..+1.26 % over 10 seeds at tt; shares now (same scratch
  method): xmpr 0.63 %, xmnc 0.58 %, xmps 0.24 %, main sink 0.19 %. Pending dac_mismatch.
- **Deeper stacks lost the headroom.** What failed: NMOS units of four l=8u devices and PMOS of
  three l=4u (sigma 0.54 %, scratch, 10 seeds) left the top device of the sink stack 8 mV and
  of the source stack 16 mV above vdss at ff_hot; three NMOS l=10u devices with cascodes four
  times wider still left the cascode 30 mV. Cause: the stack's lower devices take 0.06..0.07 V
  of the mirror's Vds, and the cascode's vdss stays about 0.15 V at any width. Fix: two
  devices in series and cascodes twice wider (margins 50.7 mV at ff_hot, least).
- **Large PMOS reference slowed the start-up.** What failed: a PMOS unit of w=7.5u l=10u
  (sigma 0.63 % with the NMOS stack, scratch) left the source at 250 of 306 fC per clock at
  7 us and under 0.1 uA at 3 us (tt). Cause: 750 um2 of PMOS gate on YP, charged by the 0.5 uA
  copy through R_tp. Fix: PMOS kept at w=3u l=4u; start-up to 90 % now 5.1..5.7 us against
  2.4..3.6 us before (the NMOS gates on YN are 6 times larger): open, the whole-modulator
  startup bench is to be rerun (pending dac_startup).
- **The stops at node ibias were the latch's balanced operating point.** What failed: with
  10 pF on IBIAS the whole `signoff run` of commit aec2dbc still stopped with "timestep too
  small" at node ibias (overload at tt at 6.4 ns, dc at ss_cold at 0.39 us, 10 of 30 offset
  seeds), and start-up grew to 201 clocks at four corners and 28 of 30 seeds. Cause: the
  operating point found both of lavrin_latch's loops (the StrongARM's OP/ON at 0.60 V and
  the NOR SR latch's QI/QBI at 0.46 V) balanced at mid-rail, drawing 43 uA more than the
  running modulator (64 against 21 uA); their regeneration then came at a time set by
  numerical noise, and at the benches' 1 ns step its edge failed to converge; ngspice named
  ibias, the first node of its list that failed the convergence test, while a dump of every
  node between the operating point and 3.5 ns (overload deck at tt) showed the latch nodes
  moving and ibias still to 1 uV. The
  capacitance on IBIAS only moved the stop. Fix: the fixture takes the operating point with
  the latch in the D = 1 state (.ic on OP, ON, QI, QBI, released at t = 0), as a chip powers
  up in one of its states; the 10 pF is removed. Then overload at tt runs through (17 clocks),
  offset seeds 1 and 2 at tt read 0.506 and 0.128 %FS, and start-up at tt reads 0 clocks
  (signoff sim signoff/lavrin.toml overload|offset --samples 2|startup --corner tt, commit
  a6c3938).
- **Stops inside a running transient at the latch's regeneration.** What failed: with the
  latch's start fixed, the dc bench at sf_cold (zero input) still stopped at 8.5 us and one
  start-up seed of 30 at tt (seed 21) at 4.8 us, again "at node ibias" (signoff sim
  signoff/lavrin.toml dc --corner sf_cold; startup --corner tt, commit a6c3938). A dump of
  the last points (sf_cold) shows CLK just risen and the StrongARM's OP and ON rising
  together (0.47 and 0.57 V), crossed in steps of 0.2 ns; from the last accepted point no
  step converged, even with itl4 = 100 (the stop came at the same time to the picosecond),
  while stopping at 8.514 us and resuming with the same options ran through. Tried: trtol 1
  (against ngspice's 7): both cases then ran through, but the clean-clone CI run of commit
  4bdfad3 stopped twice in its dc bench (ss_cold at -0.2 V at 0.394 us, tt at +0.2 V at
  10.7 us; OP and ON again both at 0.25..0.49 V) and took 64 % more CPU a clock (1.1 s
  against 0.68 s at tt), so that the whole run would not have ended within CI's 120
  minutes; the run was stopped after 50 minutes. The ss_cold case stops after 5 clocks, in 20
  s, at the same time with method = trap or reltol 1e-4 on the fixture's option line, and
  runs through with any of gmin 1e-10, rshunt 1e9, vntol 1e-5, a 100 Mohm across the bias
  source, or trtol 7 (scratch reruns of that deck). Fix: rshunt 1e11 (10 pS from every node
  to ground) with trtol 7; the ss_cold and tt cases then run through (0.8 and 11 us). This is
  not shown to cure every stop (the cases are knife-edges: any change of the step sequence
  moves them); the CI run named in the README tells. The common rise of OP and ON towards
  the NOR latch's threshold is also a design question for lavrin_latch (both set and reset
  partly asserted): pending bias_convergence.
- **Cancellation under half at tt once the DAC's cascode gates were kicked off.** What failed:
  with the merged DAC (floating, kicked NMOS cascode gates) and int1's replica loop, node 1 at
  tt read cancel_frac 0.455 (row cancel_tt, at least 0.5): the DAC's static output
  conductance fell from 29.4 to 18.0 nS, but its switching term in the gnet bench rose from
  23.1 to 65.0 nS, so g0 grew to 140 nS (signoff sim signoff/lavrin.toml gnet --corner tt,
  commit b7fc695). Fix: Re 27u -> 31u and Rp 24u -> 27.5u (the same ratio): cancel_frac 0.518,
  g_net 67.5 nS at tt; over 30 seeds at tt g_net 54.5..79.3 nS (sigma 6.2), v1's common mode
  0.488..0.543 V; int1_gain 42.9 (ff_hot) .. 44.7 dB (sf_cold) at the other corners (gnet
  --samples 30; intgain --corner C, commit 4f9880e). Of the 67.5 nS only 2.7 nS is left in
  the held DAC states: g_net now rests on the DAC's switching term, which the static and the
  transient methods do not agree on (doc/design_review.rst, R18; pending gnet_methods).
- **The stops are not only the latch's: the gnet bench's DC sweeps stop too.** What failed: in
  the clean-clone CI run of commit 5a42748, with rshunt 1e11 in the fixture, the
  whole-modulator transients still stopped (dc at tt, ss_cold and sf_cold; 7 of the 30
  offset seeds), and four gnet runs at cold corners (sf_cold seeds 1 and 7, ss_cold seeds
  18 and 28), which have no latch and no fixture, stopped in their .dc sweeps ("Transient op
  failed", "trouble with node ibias", once "vbp") or at the second DAC's first timepoint.
  Cause, as then read, and wrong (the next two notes correct it: the named node is only the
  first free node of the matrix, the transient stops come at latch decisions and the gnet
  stops were the transient-op fallback): the node that ngspice names is the bias diode's, an
  ideal 0.5 uA source into a diode-connected PMOS (w=1u l=4u) joined to VBP through a short rppd whose
  kit model warns that its internal node voltage exceeds vmax; in DC no capacitance holds
  it, and the cold corners put the diode deepest in moderate inversion. Not fixed yet:
  pending bias_convergence; next tries are a bias diode the
  benches can solve (a wider diode at lower current density, or the source fed through the
  kit's MOS rather than an ideal source), and the IBIAS-VBP element.
- **The node ngspice names is not the cause: the stops come in the latch's decision.** What
  failed: the note above put the stops on the bias diode. A rerun of an ss_cold deck that
  stops at 5.16 us (vin -0.3 V) with the bias source's line moved below the modulator's
  stopped at the same time "with node clkb": ngspice names the first node of its matrix that
  fails the convergence test, and a Newton step that moves every node fails first at the
  first free node, ibias or clkb, whatever the cause. The bias is not shown to take part.
  As read from the last accepted points of two stopping runs (ss_cold, -0.3 V at 5.16 us and
  -0.2 V at 0.394 us, scratch copies of the dc deck of commit 5a42748): 3.4 ns after a CLK
  rise the StrongARM's OP and ON rise together at about 0.2 V/ns (its PMOS input pair at a
  source-gate voltage of 0.52 V at ss_cold, near threshold), the steps had grown to the 1 ns
  maximum (168, 337, 627, 1000 ps) while they regenerated, and from there no step converged.
  Tried (the ss_cold deck at four inputs, 25 us each, unless named): itl4 100 (the same stop
  to the picosecond); newtrunc (the same stop); chgtol 1e-15 (one stop of four, 70 % more
  CPU); chgtol 1e-16 (no stop, 2.2 times the CPU); reltol 1e-4 (no stop, 1.8 times the CPU);
  breakpoints 0..7 ns after each CLK rise from two pulse sources, which restart the step at
  0.1 ns inside the decision (no stop in the four runs, among them the two cases that stopped
  before, but 24 % more time points; then the dc deck ran through at tt and ss_cold and
  stopped at sf_cold at 5.08 us of +0.2 V); the same breakpoints with a 2 ns maximum step
  elsewhere (3 % fewer points than now; the dc deck at tt stopped at 31.6 us). None is
  adopted: those that did not stop cost 1.24..2.2 times the CPU of a whole run that is
  already close to CI's 120 minutes, and the others still stopped. A faster latch was tried
  in the decision bench at ss_cold: input pair and tail 2u -> 4u or 6u, cross-coupled pairs
  doubled: clk_to_q 2.93..3.28 ns against 3.33 (signoff sim signoff/lavrin.toml decision
  --corner ss_cold, scratch copies of lavrin_latch): the outputs' common rise is set by the
  input pair's threshold at the gain stage's 0.51..0.56 V output common mode, not by its
  sizes. Open (pending bias_convergence): a latch whose input pair has overdrive at ss_cold.
- **A latch whose decisions ngspice can follow: the two-stage latch.** What failed: the
  StrongARM's common rise near mid-rail at ss_cold (notes above). Cause, from small DC runs
  of the kit's devices at ss_cold (|Vgs| = |Vds| = 0.5 V, W = 1u): at L = 0.13u the
  thresholds are about 0.50 V (N) and 0.50..0.52 V (P), so Vtn + |Vtp| is about VDD and a
  cross-coupled pair of them has almost no gain at mid-rail; longer devices have lower
  thresholds in this kit (NMOS 1.0, 3.9, 7.5 uA/um at L = 0.13u, 0.2u, 0.4u; PMOS 0.70,
  1.06, 0.99). The gm/ID tables are at tt only and did not show it. Tried, each in the
  decision bench and scratch copies of the dc deck (commit f35d33e's circuit):
  (1) a preamplifier and an NMOS-input StrongARM, all at L = 0.13u: clk_to_q 1.47..1.56 ns
  at ss_cold in the decision bench, but in the modulator at ss_cold the outputs sat at
  mid-rail for up to 9.7 ns after a CLK rise (4 of 37 clocks beyond 2 ns) and once decided
  against a -1.6 mV input; a NAND SR latch wired to OP/ON loaded them unequally (0.1..0.5 mV
  offset that followed the last decision);
  (2) an NMOS-input StrongARM with a 1u/0.4u input pair on GP/GN: clk_to_q 2.49 ns at
  ss_cold, a 0.1 mV input resolved in 2.2 ns, the gain stage's delay 2.19 -> 2.51 ns: the
  cross-coupled NMOS sources sit on the input pair's drains, which act as current sources;
  (3) the PMOS-input StrongARM with the low-threshold lengths (input pair 2u/0.2u,
  cross-coupled PMOS 1u/0.2u, NMOS 1u/0.4u): clk_to_q 3.36 ns at ss_cold, 1.04 at tt, no
  better than before (decision bench, scratch copy).
  Fix: lavrin_latch is now a two-stage ("double tail") latch, the StrongARM's two-stage
  form: a PMOS integrating preamplifier (the same 2u/0.13u input pair on GP/GN) whose
  nodes DP/DN release the pull-ups of a regenerating stage with its own NMOS tail, NMOS
  1u/0.4u and PMOS 1u/0.2u cross-coupled; two isolating inverters feed the NOR SR latch.
  The specification lists "a StrongARM latch"; this is its two-stage variant, chosen because
  the one-stage form could not regenerate early at ss_cold. decision_ns 3.21 at ss_cold
  (clk_to_q 1.02, against 3.33) and 2.79 at tt; power 29.65 uW at tt (limit 30; +0.61 uW)
  (signoff sim signoff/lavrin.toml decision|power --corner C, commit 754469c). The outputs
  separate 0.48 ns (median) / 1.00 ns (max) after a CLK rise at sf_cold and 0.62 / 1.20 ns
  at ss_cold, while ngspice's step is 71..195 ps, against 0.87 / 1.60 ns with 185..300 ps
  steps and 2 of 75 clocks not separated within 10 ns with the old latch. The dc deck's
  -0.2 V transient ran through 45.2 us at tt, ss_cold (old latch: stopped at 26.02 us) and
  sf_cold, and offset seed 5 at tt ran through (old latch: stopped at 28.83 us), at +1.6 %
  CPU a clock (sf_cold, same machine load) (scratch copies of the dc and offset decks of
  commit f35d33e with the cell swapped). The old latch's stops at tt and sf_cold of the CI
  run did not reproduce on this machine: the stops depend on the exact step sequence, so a
  latch is judged by how soon its outputs separate after the CLK rise while the steps are
  still small, not only by whether one run stops.
- **A 2 ns maximum step for CI time stopped more runs.** What failed: with the two-stage
  latch and the whole-modulator benches at `tran 1n T 0 2n`, the clean-clone CI run of
  commit 2a2da0f stopped with "timestep too small" in seven runs: dc at tt (+0.2 V at
  9.06 us), ff_hot (-0.2 V at 29.8 us) and sf_cold (0 V at 34.0 us), offset seed 10 (3.45
  us), overload at sf_cold (39.3 us), start-up seeds 1 (0.48 us, in the supply ramp) and 17
  (3.13 us). In the tt case (rerun of its deck, all three transients, stop at the same
  time to the picosecond) the input was about 1 mV: OP and ON fell together to about 0.56
  V, both isolating inverters rose part way (OPB 0.59 V, ONB 1.14 V) and the NOR latch had
  begun to switch (QBI 1.12 V) when no step converged, with steps of 30..80 ps, not at a
  grown maximum step. The same deck with a 1 ns maximum step ran through all three
  transients. That run took 43 minutes of wall clock and 312 CPU-minutes in all (against
  92 minutes and 637 before the two-stage latch, most of it the faster decisions). Fix:
  back to a 1 ns maximum step. Open (pending bias_convergence): the stops at a slow
  decision of a small input, where both sides of the SR latch are partly driven.
- **The two-stage latch still stops, and sticks at one start-up seed.** What failed: the
  clean-clone CI run of commit d15badb (two-stage latch, 1 ns maximum step) stopped with
  "timestep too small" in the dc bench at ss_cold (3.91 us), ff_hot (0.94 us), sf_cold
  (1.33 us) and fs_cold (20.0 us), each in its 0 V transient and at ss_cold and ff_hot also
  in the +0.2 V one, and in the overload bench at tt (54.4 us); the dc bench at tt and all
  30 offset seeds ran through (offset_tt 0.062 %FS, linearity_tt 0.134 %FS, gain error
  -0.13 %, offset over 30 seeds -0.111..+0.750 %FS). The latch's decisions are quick at
  nominal inputs, but a decision of a very small input still passes through a state where
  both isolating inverters are partly high. Start-up seed 5 at tt read 201 (in both CI runs,
  2 ns and 1 ns steps): D stayed 1 from the supply ramp for about 95 clocks while x1 fell to
  -0.32 V, then toggled (the other seeds 21..71 clocks; before the latch change 21..43).
  Cause, as read from the waveform only (D and x1; the latch's nodes were not saved): D = 1
  held against a large negative x1 means the latch did not decide; with both OP and ON
  falling, both isolating inverters go high and the NOR latch is driven to QI = QBI = 0,
  which gives Q = 1 whatever the input. Not fixed: the next step is a rerun of seed 5 with
  the latch's nodes saved, and an SR stage that holds its state unless exactly one side
  has fallen (pending startup_mismatch, bias_convergence).
- **g_net "jumps" at cold seeds were ngspice's transient operating point, not the circuit.**
  What failed: gnet_mismatch at ss_cold and sf_cold read -27 and -42 uS at some seeds, and 16
  of 150 runs gave no value (clean-clone CI run of commit 5a42748); the same at ss_cold over
  31 runs of commit ca22890 (signoff sim signoff/lavrin.toml gnet --corner ss_cold --samples
  30): 11 runs took ngspice's transient-op fallback, seeds 6 and 15 read -27,456 and -17,669
  nS, four came back with forced x not stepping by 10 mV, two stopped. Cause: some .dc points
  did not converge. In the held DAC states the DAC's off NMOS cascode gates (lavrin_dac_drvk)
  are held only by fA of leakage at the cold corners, which left Newton thousands of
  iterations a point (3,997 in seed 15's D = 0 sweep, failing after four points); when gmin
  and source stepping also failed, ngspice took a 10 us transient from zero as the point,
  with node 1 (37 pF a side) still charging at about 0.35 V. At that state the A units carry
  1.8 nA and the replica PMOS 11 pA, and a transient from it climbs at once to 0.5685 V: it is
  not a DC solution; every ss_cold seed reads v1 at 0.509..0.589 V at x1 = 0 in D = 1. Fix,
  tried in copies of the bench and not yet in benches/gnet.sp: rshunt 1e11 in gnet.sp and
  gnet_dacsw.cir (as in the modulator fixture; g moves 0.2 of 25.1 nS in that sweep) and
  `optran 1 1 1 0 10u 0`, so that a point that cannot be solved gives no value rather than a
  transient's state. Then 0 fallbacks over 30 seeds each: ss_cold 80.2..121.5 nS (sigma 10.0),
  sf_cold 63.6..99.8 (sigma 8.9), tt 54.7..79.5; nominal ss_cold 98.53, sf_cold 89.67, tt
  67.87, ff_hot 94.56, fs_cold 94.58 nS, within 0.3 nS of the CI values; int1_gain 42.94..46.58
  dB; cancel_frac 0.5178 at tt (signoff sim signoff/lavrin.toml gnet --corner C, --samples 30
  at ss_cold, sf_cold and tt, on that copy of commit ca22890). Raising itl2 alone was no cure
  (300 and 1000 solved seed 15's sweep, 500 did not; 1000 took 26,839 iterations). The change
  is now in benches/gnet.sp and gnet_dacsw.cir: ff_hot 79.6..101.2 nS (sigma 5.4) and fs_cold
  80.7..110.1 nS (sigma 6.9) over 30 seeds, nominal 94.56 and 94.58, no fallback in any run
  log; 67.87 nS at tt nominal; a gnet run takes 22 s at tt (signoff sim signoff/lavrin.toml
  gnet --corner C --samples 30, working tree of commit f35d33e with the change). The R7
  fault (tests/faults/int1_gnet_negative.patch on a copy) still reads -118.5 nS at tt.

## Overload

- **Overload recovery not seen within the 64 clocks watched at ss_cold and fs_cold.** What
  failed: overload_recovery read 201 at ss_cold and fs_cold (clean-clone CI run of commit
  5a42748; reproduced in copies of the signoff deck of commit ca22890 with internal nodes
  saved). Cause: no block leaves its working region; both integrators wind up. Over the 200
  clocks at +0.48 V, x1 climbs about 2 mV a clock to 0.38 V (ss_cold) and 0.44 V (fs_cold),
  and int2 clips from about clock 60 (v2p at RAIL2, 0.79 V at ss_cold; x2 0.41 V), while the
  transconductor (X 0.325 V), the DAC's bias nodes and FB1 hold. After the return D holds
  one value for 39..41 clocks while x1 and then the clipped x2 unwind, then the other for
  20..24: with 216 zero clocks after each step instead of 64 (copies of the deck, design
  unchanged) the stream toggles normally from clock 51 and 49 at ss_cold and 49 and 50 at
  fs_cold, within the row's 200, but benches/overload_post.py needs a 16-clock window inside
  the 64 clocks watched, so it cannot count past 48 and reports 201. tt (45), ff_hot (32) and
  sf_cold (44) recover the same way just under 48. Tried: G2s from three units to two a side
  (lavrin_int2): 46 at ss_cold and fs_cold, 39 tt, 12 ff_hot, 18 sf_cold (signoff sim
  signoff/lavrin.toml overload --corner C; ss_cold from a copy with the steps 3 ns later,
  the signoff run having stopped at a latch decision), lavrin_int2 SIGNOFF PASS; not adopted:
  it leaves 2 clocks of margin against what the bench counts and costs 2.1 dB of ideal SQNR
  at -6 dBFS (lavrin/loop.py, 97.3 -> 95.2 dB). Fix: benches/overload.sp holds zero for 216
  clocks after each step and overload_post.py watches them (833 clocks a run, against 528),
  so it counts up to the row's 200: 51 at ss_cold and 50 at fs_cold (6.1 and 5.9 minutes of
  CPU; signoff sim signoff/lavrin.toml overload --corner C, working tree of commit f35d33e
  with the change). A clamp on x2 remains the design answer to the windup; not built.
