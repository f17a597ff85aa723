# Design failures: what failed, its cause, its fix

One note a failure: what failed, its cause, its fix or "open", and its run. Runs: *sim
BENCH C* is `signoff sim signoff/lavrin.toml BENCH --corner C`; *scratch* is `ngspice -b` on
a copy of a deck or block with the kit's corner sections as the sign-off tool writes them;
*CI COMMIT* is the clean-clone run of `.ci/run` at that commit. Rows proposed out of reach
keep their three recorded attempts, numbered. Design review findings (R1..R29) are in
doc/design_review.rst.

## Transconductor (lavrin_gm)

First cut, the class-AB inverter (scratch wrappers around gm_hd.sp; superseded by the
conveyor of design review R9):

- **4 uA a side does not fit the rail at G_in = 19.6 uS.** A degenerated device drops
  I/G = 0.41 V at 4 uA; the stack needs about 1.6 V, the current-fed rail leaves 0.9 V.
  Then: 2 uA a side, G_in 17.4 uS at ss_cold with 0.08 V left on the rail feed.
  Fix: the conveyor.
- **HD3 -50.1 dBc at tt (ss_cold -47.0, ff_hot -46.2) against -92.** Cause: devices in
  weak/moderate inversion, no square law to cancel, the -6 dBFS peak takes one device near
  cut-off (-52.9 dBc even on an ideal rail); the current-fed rail also moves at 2f (about
  3 dB). Fix: the conveyor.
- **Output conductance 0.46 uS a side (ff_hot 0.63) against 0.2.** Cause: single l=1u
  devices, no room for cascodes. Fix: the conveyor.

The conveyor (sim gm_hd, gm_loop unless scratch):

- **VCM replica 21..26 mV above X** (0.4..0.5 uA of common-mode current into v1). Cause:
  the replica booster's output sat 0.25 V below the side boosters'. Fix: a 1/19 replica
  conveyor driving a replica MC: VCM - X under 1 mV.
- **HD3 -88.2 dBc without a booster cascode.** Cause: booster DC gain about 65. Fix: a
  cascode on the booster NMOS: -100.8 dBc at tt, -96.1 at ff_hot.
- **I_B only 1.127 times the full-scale peak with 18 units.** Fix: 19 units (1.20).
- **Common-mode output current up to -293 nA at ss_cold.** Cause: sources on VBP, sinks on
  VBN, two references 6 % apart over corners; a PMOS diode fed by a cascoded sink unit
  still left -106 nA. Fix: the replica conveyor fed by one source unit, the side sinks
  mirroring its sink: within 8 nA at every corner.
- **Booster PMOS out of saturation at sf_cold.** Rail trim to 1.0 uA: margin -32.5 mV;
  L 4u -> 8u: -13.1 mV; then -15.5 mV at v1 = 0.45 V. Cause: its Vsd is its VSG less MC's
  VGS, whatever X is. Fix: fingers of 1.25u x 24u: +50.1 mV (doubling MC gave +5.1 mV).
- **Unit fingers move the booster loop's crossover 3.8..6.6 %** (the kit's PSP gives
  fingers less gate capacitance); one long resistor in place of 19 moves the replica ratio
  0.13..0.20 % (about 3 nA). Both accepted: phase margin moves under 1 degree.
- **Hold point X (R21): three attempts.** (1) An error amplifier on VCM driving an NMOS on
  VSB: loop gain 0.34 (sf_cold) .. 8.0 at 10 Hz, X 0.2992..0.3353 V; its output and the
  servo NMOS sat in triode. (2) The mirror on VSS and a weak-inversion servo NMOS: loop gain
  40..117, but gm_hd's operating point failed (ff_hot, ss_cold, 3 of 10 seeds at tt) and
  ngspice's transient fallback ended unsettled (X 0.43 V, i_cm down to -2.2 uA): VCM also
  sets the bench's inputs, a global loop that Newton did not solve. (3) Fix: a flipped
  voltage follower (booster NMOS fingers at 1/14 density on SVR): X 0.3032..0.3253 V,
  margins 20.3 mV or more, loop 50.3..80.4 deg, no convergence failure at five corners and
  10 seeds at tt and ff_hot (commit dbda411).
- **The window for X is 43 mV wide at ff_hot.** The sink needs 0.281 V, MC at v1 = 0.45 V
  allows 0.3244 V: margins sink 23.2, MC 20.3 mV. Open.
- **Output conductance over 30 nS at the cold corners (pending gm_gout): three attempts.**
  (1) Sources 95u x 16u: 17.0..27.9 nS, but the operating point at v1 = 0.6 V failed at
  ff_hot (3 of 10 seeds without VBPL's decoupling): 15 pF of source gates on VBPL, fed
  through the 1 Mohm degenerated reference, settle in about 15 us, longer than ngspice's
  transient operating point. (2) 47.5u x 16u: 33.8..34.8 nS; 71.25u x 12u: 31.5..33.4 nS.
  (3) 71.25u x 18u: 17.6..29.7 nS, margins positive, but 5 of 10 seeds at ff_hot fell back
  to the transient operating point (I_B and i_cm wrong, up to -2.1 uA). Open; the sources
  stay 47.5u x 8u.
- **Sinks and resistors at four times the area for matching (pending gm_mismatch).** Sinks
  114u x 8u and every degeneration rppd at w = 2u: VCM 4 mV off X at ff_hot (i_cm -89 nA),
  HD3 -84.9 dBc, booster DC gain 43, ss_cold on the transient fallback. Cause not found.
  Open (about 0.14 % of I_B expected).

## Integrators (lavrin_int1, lavrin_int2) and the gnet benches

- **g_net sigma about 80 nS from mismatch (R19).** The first cut's tiny units gave g_net
  -162..+99 nS over 8 seeds at tt (scratch, int1 alone). Cause: weak inversion, so a
  threshold spread moves gm by dVt / (n UT). Fix: A units PMOS 32u x 10u, NMOS 2u x 50u:
  sigma 7..8 nS over 16 seeds.
- **v1's common mode under the R4 window.** (1) NMOS sources at VSS: v1 0.31 V at tt;
  a 150 kohm source resistor cut the common-mode conductance 4.5 times (68 nA moved v1
  0.13 V). (2) A diode on SN1: 0.438 V at ff_hot (CI ccc998d), two NMOS thresholds stacked.
  (3) A replica fed from its own VBP mirror missed v1 by 48 mV (the A units carry 45 nA,
  not an even share of the rail). Fix: SN1 from a replica loop whose PMOS is an A unit's
  on RAIL1 with its gate on REF1: v1 0.481..0.566 V, common-mode conductance 4.05..5.06 uS
  a side against 1.02 (sim gnet, five corners).
- **Loop oscillated: G12's gate-drain capacitance kicked x2.** At zero input the stream ran
  in groups of 8..12 bits, x1 +-95 mV (sim, 100 clocks, tt). Cause: full-size output units
  coupled 1.6 pF from v1 into v2. Fix: output units at a quarter of the A unit's lengths
  (0.23 pF); G2s from four units to three.
- **Cancellation (row cancel_tt) fell under one half, four times.** (1) Inputs from VCVSs:
  0.40 with Re 70u; fix Re 95u: 0.52, g_net 53 nS. (2) The replica loop took A1's NMOS
  current down 3 %: 0.502; fix Re 100u: 0.528. (3) The DAC's cascode gates kicked off:
  0.455, its switching term 23.1 -> 65.0 nS (commit b7fc695); fix Re 31u, Rp 27.5u: 0.518,
  g_net 67.5 nS at tt, 54.5..79.3 over 30 seeds (commit 4f9880e). g_net now rests on the
  DAC's switching term, on which the static and transient methods disagree (pending
  gnet_methods).
- **g_net followed the DAC's common-mode error current.** With Re alone, 10 seeds at tt read
  17.1..78.3 nS, sigma 19.2: each nA into a side moved g_net -0.63 nS through A1's NMOS
  current (scratch). Tried: Re in A1's PMOS source (33u): +0.48 nS/nA at ss_cold. Fix: the
  cancellation split between Re (NMOS source) and Rp (PMOS source), slopes cancelling
  (commit f3af372); then 3.3..56.5 nS over 30 seeds at tt, the low seeds starved at 90 nA
  drawn a side (superseded by the figures above).
- **Redrawn int1: the replica PMOS's gate open in LVS, a Metal2 area error.** Cause: trunks
  stopped 3 um above the highest terminal, under REF1's track. Fix: trunks reach 0.15 um
  past the highest track (int2's 0.25 um longer).
- **gnet in the running loop could not resolve node 1 (superseded, R10).** (1) D toggled
  inside a pair near x1 = 0: x2 held at +20 mV. (2) Common-mode drift read as -4.8 uS: a-b-a
  groups, 4 us of settling. (3) Node 1 read -7577, -868, +561 nS against +76 nS for int1
  alone: the forcing source carries the DAC's 3.7 uA, and reltol 1e-6 still scattered
  +-2 uS in 4.5 minutes a run. Fix: the static open-loop bench (benches/gnet.sp).
- **Static gnet: spurious common-mode solutions** (single points at -236 and +295 nS with
  abstol 1e-15). Fix: abstol 1e-13, reltol 1e-6.
- **Static gnet: the second DAC's charge drifted 3 % over 12 clocks** (opposite data phases
  read -2318 nS). Fix: a-b-a windows, one data period each, on the same data phase.
- **Static gnet: the input resistors loaded VCM** (+-1.1 uA, v1 0.31..0.87 V over 30 seeds
  at tt). Fix: inputs from VCVSs on VCM, also in the noise bench: v1 0.41..0.58 V.
- **g_net "jumps" at cold seeds were ngspice's transient operating point.** gnet_mismatch
  read -27 and -42 uS at ss_cold and sf_cold seeds, 16 of 150 runs gave no value, and four
  .dc sweeps stopped (CI 5a42748). Cause: the DAC's off NMOS cascode gates held by fA at the
  cold corners; Newton failed, and ngspice took a 10 us transient from zero as the point.
  Raising itl2 alone was no cure. Fix: rshunt 1e11 and `optran 1 1 1 0 10u 0` (commit
  3c1e84e): no fallback; over 30 seeds ss_cold 80.2..121.5, sf_cold 63.6..99.8, ff_hot
  79.6..101.2, fs_cold 80.7..110.1 nS; the R7 fault still reads -118.5 nS at tt.

## DAC (lavrin_dac)

- **Switches in series with cascodes left no sink headroom** (design step). Fix: the
  cascodes are the switches, driven between the bias and a rail.
- **Stacked-diode NMOS cascode bias spread too far** (cascode margin -35 mV at ss_cold).
  Cause: two thresholds against one. Fix: one long diode: 53/121 mV at ss_cold; the sink
  still lost 5 % there (superseded by the rebuilt DAC).
- **A 10 Hz gate low-pass (R17) does not survive thin-oxide gate leakage (pending
  dac_r17_filter): three attempts.** (1) A pseudo-resistor into 10 pF on the main gates:
  sink 2.4 uA, source 0 at tt: a 45u x 8u NMOS leaks 150 pA from its gate at tt (1 nA at
  ff_hot), and the pseudo-resistor drops hundreds of mV carrying it. (2) Reference, copy
  and main gates through matched units of a linear-region MOS: ratio exact, but the corner
  was 20 kHz at tt. (3) Diode-connected 1u x 2u units: corners 7 Hz (ss_cold) .. 5.6 kHz
  (ff_hot), and the DAC's noise share rose to 2382 nV/rtHz at tt (1066 without a filter):
  the reference gate's leakage shot noise through the unit moves the reference node.
  Any element carrying I_leak with a drop dV puts the corner at I_leak / (2 pi C dV) or
  above (64 Hz for 1 nA, 10 pF, 0.25 V). Fix: none in sg13_lv; open (thick-oxide mirrors, a
  much larger C, or more reference current: R25).
- **Narrow-width effect broke the mirror ratio** (8.0 uA from 0.5 uA, w 18u against 2u).
  Fix: main devices as 9 fingers of the reference width: 4.51 uA at tt.
- **The kit's vdss leaves no room for degeneration** (sink margin -30 mV at tt, -55 at
  ff_hot with 0.12 V of rppd). Fix: no degeneration.
- **The NMOS copy gave the source 6.6 % more current** (copy at Vds 0.47 V against 0.20).
  Fix: a cascode on the copy: within 0.2 % at every corner.
- **Cascode gate charge disturbs the references (pending dac_clocked_bias).** (1) Drivers
  to the rails took 0.07 (sink) and 0.21 uA (source) of the 0.5 uA references: charge
  -264 / +175 fC against -306. Drivers between two nodes of the same branch restored it
  (-304.5 / +313.2 fC) but VCN fell 40 mV and VCP rose 78 mV with CLK running (tt).
  (2) Source cascodes l = 0.5u: VCP +45 mV. (3) The NMOS off level at VSS again: isolation
  met, but the sink's charge fell to -243 fC and VCN by 70 mV. Fix for the NMOS side: the
  off gate floats and a kick capacitor pulls it to about 0 V: VCN -0.2..+6.3 mV, -305.8 fC.
  A 4.2u kick landed the gate at -0.14 V at ff_hot (keeper conducting): 3.8u. A keeper of
  l = 10u held the floating gate too weakly for DC (1.28 nS at sf_cold): l = 5u. Open: VCP
  still rises 32..51 mV (sim dac_iso, five corners).
- **Start-up timer inverted, then too fast.** Fix: removed with the gate filter; the DAC
  reaches 90 % in 3.15 us at tt without it.
- **dac_iso's RZ operating point did not converge** (575667 nS at tt). Cause: the toggle
  flip-flop is bistable with CLK high. Fix: RZ first, CLK at VDD, 1 kohm to VDD during the
  DC analyses.
- **Two-point isolation slopes scattered +-0.2 nS** (2 pA of 4.5 uA). Fix: dc sweeps at
  reltol 1e-6.
- **Isolation rows missed at tt, ff_hot, fs_cold** (0.198, 3.76, 0.111 nS, sim dac_iso).
  Cause: the off cascode at VGS about 0 leaks a current that follows the shared source
  node; a denser sink replica gave 0.9 nS at ff_hot but no RZ point at tt. Fix: the kicked
  off gate above: at most 0.060 nS (CI d15badb).
- **Sink output conductance 56 nS against 10 (pending dac_gout).** Cause: l=1u cascodes
  (gm ro about 35) on a mirror with 0.2 V. The stacked mirror took it to 31.0..32.6 nS
  (sim dac_iso, five corners). Open: longer cascodes add gate charge.
- **Source/sink spread 1.6 % sigma against 0.5 (pending dac_mismatch): three attempts.**
  Shares (scratch, 10 seeds at tt): NMOS copy 0.91, PMOS reference 0.63, main sink 0.40 %.
  (1) NMOS units of two 2.5u x 10u devices in series: sigma 0.92 %, -1.66..+1.26 % (commit
  59106d6), kept. (2) Deeper stacks (four l=8u NMOS, three l=4u PMOS: 0.54 %) left the top
  devices 8 and 16 mV above vdss at ff_hot; three l=10u with wider cascodes left 30 mV.
  (3) A 7.5u x 10u PMOS reference (0.63 %) slowed the start-up: 250 of 306 fC at 7 us.
  Open; the start-up to 90 % is 5.1..5.8 us (pending dac_startup).

## Gain stage and latch (lavrin_gain, lavrin_latch)

- **TIA with Rf = 200 kohm too slow** (3.2 ns at ss_cold). Cause: the rppd's own body
  capacitance, so the delay grows as Rf squared. Fix: l=300u (about 150 kohm): 2.21 ns.
- **Second inverter gain stage dropped.** Its output time constant is tens of ns. Fix: one
  TIA a side, outputs crossed; the latch resolves the 5..6 mV left in 2.1 ns at ss_cold.
- **Kickback read as the gain-stage delay** (0.10 ns at tt). Fix: the last zero crossing
  before the next CLK rise.
- **Decision bench stopped at ss_cold with `.tran 0.01n`.** Fix: `.tran 0.05n`.
- **Rail headroom at ss_cold.** The l=4u rail mirror gives 1.43 of 1.5 uA; 1.28 uA with the
  narrower NMOS (sim decision ss_cold). Open.
- **Gain stage input too low for int1's output units** (SP/SN 0.37 V at tt). Fix: NMOS
  w=0.6u: 0.44 V at tt; decision 5.62 ns at ss_cold.
- **The StrongARM could not regenerate early at ss_cold: three attempts.** Its outputs rose
  together near mid-rail for up to 9.7 ns. Cause: at L = 0.13u, Vtn + |Vtp| is about VDD
  at ss_cold (small DC runs of the kit's devices); larger sizes gave clk_to_q 2.93..3.28
  against 3.33 ns. (1) A preamplifier and an NMOS-input StrongARM: 1.47..1.56 ns in the
  decision bench, but in the modulator outputs at mid-rail up to 9.7 ns and one wrong
  decision. (2) An NMOS-input StrongARM on GP/GN: 2.49 ns, the gain stage slowed to 2.51
  ns. (3) The PMOS-input StrongARM at low-threshold lengths: 3.36 ns. Fix: the two-stage
  ("double tail") latch (commit 754469c): decision 3.21 ns at ss_cold, outputs separate
  0.62 / 1.20 ns (median / max) after a CLK rise.
- **The latch can leave Q = QB (R23).** Start-up seed 5 at tt read 201 clocks: D stayed 1
  for about 95 clocks (CI d15badb). Cause: both outputs fall, both isolating inverters rise
  and the NOR latch goes to QI = QBI = 0. Fix: the SR stage is set only by OP low with ON
  restored, reset by the reverse (commit a0f0a35; bench latch, row latch_valid); open until
  a CI run (pending startup_mismatch).

## Whole modulator: fixture, convergence, run time

- **dc bench voided by "Undefined parameter [rl]".** Cause: a size passed as a subcircuit
  parameter that the run's netlist does not define. Fix: sizes as numbers in the blocks.
- **dc bench voided: `$vv.txt` read as a variable.** Fix: each run writes its own file.
- **Whole-modulator transient cost** 0.83 s of CPU a clock at reltol 1e-4, 0.44 at 1e-3;
  a 4 ns step left D half-way at a decision. Kept: 1 ns, reltol 1e-3 (R11).
- **Runs stop with "timestep too small" (pending bias_convergence).** The node named
  (ibias, clkb) is only the first free node of ngspice's list; every stop falls at a latch
  decision. In order:
  1. IBIAS given 1 pF, then 10 pF (commit aec2dbc), the bias rppd replaced by 1 ohm (commit
     91e39f1): the stops moved (CI ccc998d: sf_cold, fs_cold, 8 of 30 offset seeds).
  2. The operating point had both latch loops balanced at mid-rail (43 uA extra), their
     regeneration timed by numerical noise. Fix: the latch's operating point taken in the
     D = 1 state (commit a6c3938).
  3. Stops in the running loop as the StrongARM's outputs rose together: trtol 1 ran the
     cases but stopped twice in CI 4bdfad3 with 64 % more CPU. Fix: rshunt 1e11 with trtol 7
     (commit 5a42748).
  4. CI 5a42748 still stopped (dc at three corners, 7 of 30 offset seeds). Tried: itl4 100,
     newtrunc (same stops); chgtol 1e-15 (1 of 4), 1e-16 (none, 2.2 times the CPU); reltol
     1e-4 (none, 1.8 times); decision-window breakpoints (24 % more points, sf_cold still
     stopped). None adopted for CPU.
  5. The two-stage latch (commit 754469c) ran the dc deck's stopping cases through.
  6. A 2 ns maximum step stopped seven runs (CI 2a2da0f) at slow decisions of about 1 mV,
     both isolating inverters partly high; back to 1 ns (commit d15badb).
  7. CI d15badb: dc at ss_cold, ff_hot, sf_cold, fs_cold and overload at tt stopped. Cause
     as read: the SR stage partly driven from both sides (R23, above). Open until a CI run
     with the latch of commit a0f0a35 (pending bias_convergence, offset, linearity).
- **The stops first put on the bias diode** (its kit rppd beyond vmax, cold corners): a
  wrong reading, corrected by item 2 and 4 above.

## Overload

- **Recovery not seen within the 64 clocks watched at ss_cold and fs_cold** (201; CI
  5a42748). Cause: both integrators wind up over 200 clocks at +0.48 V (x1 to 0.44 V, int2
  clipped) and unwind in 49..51 clocks; the bench could count only to 48. Tried: G2s from
  three units to two: 46 clocks at ss_cold, but 2 clocks of margin and -2.1 dB of ideal
  SQNR; not adopted. Fix: 216 clocks watched after each step: 51 (ss_cold), 50 (fs_cold)
  (commit 3c1e84e). A clamp on x2 is the design answer; not built.

## Measurement software, tables and the ideal loop

- **Truncated waveform read as a wrong number.** Cause: the field count was checked, not
  the file's end. Fix: read_wave and read_stream raise unless the file ends in a newline.
- **read_wave raised TypeError on every file.** Cause: concurrent edits left a trailing
  `Wave = dict`. Fix: one Wave class, one dc_figures (33 tests passed).
- **Two test mistakes hidden as xfail.** Cause: arithmetic in the tests, listed as known
  misses. Fix: the values corrected; the xfail list and its conftest removed.
- **Bitstream round trip not exact** (x1 written with 10 digits). Fix: rtol 1e-9.
- **Bench post scripts lost `_vector`.** Cause: renamed without a search of its callers.
  Fix: `_vector` restored, covered by test_real_ngspice_header_layout.
- **ngspice parameter named `ln`** taken as the log function. Fix: renamed.
- **.meas results not readable as variables.** Fix: lavrin/tables.py parses the printed
  lines and raises on a missing or failed one.
- **The exact (1-z^-1)^2 loop swings x1 to 48.5 mV at -6 dBFS.** Cause: the comparator's
  effective gain near 0.6. Fix: G2s = 13 uS: 38.8 mV, SQNR 99.0 dB (`python3 -m
  lavrin.loop`); 40.4 mV at -0.2 V DC, open.

## Latest

### Latch: Q = QB and start-up seed 5 (R23)
- Failed: at near-balanced decisions both regenerating outputs fell, both isolating inverters
  rose and the NOR SR latch saw set and reset together. Fix: set = NOR(OP, ONB), reset =
  NOR(ON, OPB) behind high-threshold inverters: outputs that fall together leave Q, QB as they
  were. Bench `latch` (0, +-1 uV, +-10 uV, 64 clocks each), row latch_valid.
- Start-up seed 5 (tt) read 201 with the gated SR stage too. Cause read from a rerun with the
  latch's nodes saved (`signoff sim signoff/lavrin.toml startup --corner tt --samples 5`, seed
  5): D stayed 1 while v(GP) - v(GN) fell to -120 mV; the latch's input offset at that seed
  was beyond 100 mV. Latch alone, 8 seeds at tt, v(GP), v(GN) at 0.44 V: offset sigma 28 mV.
  The preamplifier's tail (2u/0.13u) charged DP/DN in about 0.15 ns, so both pull-ups let go
  together and the regenerating stage's own mismatch decided. Fix: preamplifier tail
  0.5u/0.5u, pull-ups 1u/0.13u, latch tail 0.15u/0.3u: offset sigma 5.8 mV (8 seeds),
  seeds 1..5 start in 24..45 clocks. Tried: stronger regenerating devices (broke the
  decision), pull-ups 1.5u with a 0.3u tail (sigma 5.5 mV but 30.6 uW at tt).
### Whole-modulator stops with the gated latch (R24)
- Failed: with the gated SR stage (and the lower-offset latch) the dc bench still stopped with
  "timestep too small" at ff_hot (vin 0, 27.27 us), sf_cold (-0.2 V, 28.67 us), fs_cold
  (-0.2 V, 24.14 us; 0 V, 23.05 us), and the latch bench at ss_cold (12.66 us); each
  0.3..2.8 ns after a CLK rise (`signoff sim signoff/lavrin.toml dc --corner
  ff_hot,sf_cold,fs_cold`, working tree of commit 7b08b5d).
- Read at the latch bench's stop (every node saved): v(GP) = v(GN) to 0.1 mV, OP and ON both
  at 0.50..0.53 V and starting to part, the isolating inverters and the set/reset NORs in
  their linear region, set and reset at 0.10..0.12 V (never both asserted); the steps had
  grown to 0.3 ns, then none converged down to 1e-21 s. The SR stage was not the cause.
- Tried on the five stops (each rerun alone up to its stop time): trapezoidal integration
  and a 0.5 ns maximum step each ran through all five; on the whole dc deck at ff_hot,
  sf_cold and fs_cold each stopped elsewhere (trap at 18.75 us, 0.5 ns at 21.88 us). Neither
  is adopted. The latch bench itself stopped at ff_hot and sf_cold with a 0.5 ns step and at
  tt, ff_hot and fs_cold with trapezoidal integration, in its exactly balanced clocks
  (`signoff sim signoff/lavrin.toml latch --corner ...`, scratch edits of the bench).
- Read at the latch bench's stop at ff_hot (4.454 us): a restart with `uic` from the node
  voltages of the last accepted point (or of three points before it) runs through and the
  latch decides; ngspice's own run cut the step from 77 ps to 1e-21 s without converging. The
  stop follows the integration history, not the circuit's state; one reading is that a
  device's stored charge does not match its node voltages, so that smaller steps make the
  companion current larger. Not proven; open (pending bias_convergence).
- The whole modulator at five DC inputs and five corners (offset deck, `--at vin=...`, latch
  of commit a0f0a35) stopped in 8 of 25 runs (doc/datasheet.md, section Transfer).
- Cause, read with `set ngdebug` at the latch bench's stop (ff_hot, 10.08 us): the Newton
  iteration of the failing step diverged and left every node NaN ("node ibias is nan": ibias
  is only the first node of the list). ngspice evaluates OSDI devices at the last iterate
  (src/osdi/osdiload.c of ngspice's source), so each shorter retry started from NaN and none
  converged; a restart from the last accepted point starts from finite values and runs
  through. PSP 103.6 has no $limit to bound a Newton step. The divergence follows a step
  longer than the latch's regeneration time constant (40..80 ps, median 71 ps, latch bench
  at ff_hot): the steps before the stops were 117..172 ps, and 151 ps at an offset seed's
  stop 0.6 ns after a CLK rise, with OP and ON still at 1.1 V and DP, DN rising.
- Tried: KLU as the solver (latch bench through at five corners; offset seeds 2, 5, 7 and
  the dc deck at ss_cold, sf_cold and fs_cold still stopped); itl4 3, 5 and 7 (same stop); a
  0.8 ns sine on a capacitor of its own while OP or ON was between 0.15 V and VDD - 0.2 V
  (offset seeds 6 and 8 of 10 stopped: the sine's error estimate let steps of 60..80 ps
  through at some phases, and nothing held them before OP and ON left the rail).
- Fix: two 0.8 ns sines in quadrature, each on a 1 pF capacitor of its own, with an
  amplitude only from the CLK rise until OP or ON falls below 0.3 V (benches/modulator.inc,
  benches/latch.sp): steps near 30 ps through each decision, nothing loaded in the circuit.
  With the window's cut-off at 0.3 V over 0.05 V, offset seeds 6 and 8 ran through (0.416
  and 0.059 %FS) and the latch bench decided every clock at ff_hot, sf_cold and fs_cold
  (`signoff sim signoff/lavrin.toml latch --corner ff_hot,sf_cold,fs_cold`); that window
  left 2.5 mV of sine after the decision and cost 73 % more CPU (4 us at tt, offset deck,
  seed 8). Over 0.02 V: 7992 timepoints against 6375 without the aid, 44 % more CPU.
- Result (`signoff run signoff/lavrin.toml` with this aid, and the same in CI b020b65): one transient of
  the whole run stopped, offset seed 4 at 41.65 us, at a CLK fall (read in the next
  note). The dc deck,
  model_match, overload, start-up and the latch bench ran through at every corner and seed.
- The stop at the CLK fall, rerun alone (the offset deck of seed 4 at tt, every node saved
  from 41.60 us, one thread): it stops at the same point, 41.6506 us. The clock source's fall
  (CLKS, a breakpoint at 41.6505 us) was taken with a 71 ps step where other clocks take
  20 ps, and the next step (54 ps, CLKS at 0.77 V and falling, the fixture's first inverter
  starting to switch) diverged as at the decision; the latch had decided 8 ns before and no
  node of the modulator moved fast. The same aid, windowed by a pulse on each CLK fall (9.9
  to 10.2 ns into the period, 0.1 ns edges), ran through to 41.70 us; a window with 10 ps
  edges ran through too but took 25 % more time points (the amplitude's step on the 1 pF
  capacitor), the 0.1 ns edges 17 % more points at about the same CPU (0..8 us at tt, one
  thread, runs side by side: 129 s against 133 s without the fall window). Tried in
  benches/modulator.inc and benches/latch.sp (commit eae10c8).
- Failed: CI time with the fall window. The clean-clone run of `.ci/run` at commit b495219
  (fall window in) stopped no transient at all (offset at tt -0.057..+0.779 %FS over 30
  seeds, every row with its figure at every corner and seed; exit 0), but took 116 minutes
  50 s and 828 CPU-minutes against 93 minutes and 672 for the rise window alone (CI
  b020b65): offset 285 against 219, model_match 148 against 119, dc 147 against 109,
  overload 65 against 50 CPU-minutes. Cause: the 0..8 us comparison above read CPU from runs
  sharing the machine unevenly; its 17 % more time points were the better guide, and the
  whole run's CPU-minutes grew by 23 %. CI's
  landing runs have taken about 10 % longer than a clean clone here (6178 s against 5597 s
  for commit b020b65's set), which would pass CI's 120 minutes. Fix: none kept; the benches
  are back to the rise window alone (as at commit b020b65), and seed 4's stop stays pending
  (offset_mismatch, bias_convergence).
- Fall windows with smooth edges, tried on seed 4's deck at tt (one thread a run, every node
  saved from 41.60 us; time points counted over 0..8 us without interpolation, against 15,936
  with the rise window alone): a window timed by the clock chain itself (CLKS below 1.15 V
  while CLK is above 0.1 V, 10 mV logistic edges) ran through to 41.70 us but took 29,232
  points (+83 %: it opened at the CLKS rise too); a Gaussian in time on each CLKS fall (10.0
  ns into the period, 0.25 ns wide) ran through with 17,684 (+11 %); the same at 10.05 ns,
  0.15 ns wide, ran through with 17,177 (+7.8 %). Fix: the last, in benches/modulator.inc
  (commit ea4df0b); the latch bench keeps the rise window (it has stopped at no fall).
- Result: the clean-clone run of `.ci/run` at commit ea4df0b stopped no transient at any
  corner or seed (offset at tt -0.058..+0.699 %FS over 30 seeds, seed 4 0.018; dc,
  model_match, overload, start-up and latch at every corner and seed), in 85 minutes and
  590 CPU-minutes with one ngspice thread a run (next note). Pending bias_convergence and
  offset_mismatch closed.

### CI time (ci_time)
- Failed: the whole `.ci/run` within 200 CPU-minutes. CI ea4df0b took 590 (85 minutes on 8
  cores), CI b020b65 672.
- Cause: the rows fix the clocks (the specification's counts: 577-clock transients, 30
  seeds), about 43,900 whole-modulator clocks in all, and a clock costs about 0.5 s of CPU
  with the steps of 30 ps through each decision and CLK fall that keep runs from stopping
  (R24). 200 CPU-minutes would need about 0.2 s a clock with nothing else run.
- Attempt 1: tolerances. reltol 1e-3 with a 1 ns step (0.44 s a clock before the aid, 0.83
  at 1e-4) kept, checked against a tight run (R11); a 4 ns step left D half-way at a
  decision.
- Attempt 2: a 2 ns maximum step saved about 15 % of the CPU but stopped seven runs (CI
  2a2da0f); back to 1 ns. Trapezoidal integration read the offset 0.065 %FS off the tight
  run (against 0.05); not used.
- Attempt 3: ngspice ran each deck with its default of two OpenMP threads. One thread a
  run (`.option num_threads=1` in every deck) gave the same waveform to the last digit with
  24 % less CPU (offset deck at tt, 0..4 us: 25.7 s against 33.9 s); kept (commit
  ea4df0b). The whole run went from 672 to 590 CPU-minutes with the fall window's 8 % more
  time points in it.
- Stays pending (ci_time) with 548 CPU-minutes (CI 11bcb81, 76 minutes on 8 cores): out of
  reach with this fixture and simulator unless the rows' clock counts change.

### int1's replica loop margin
- Failed: with its 0.6 pF capacitor from FB1 to VSS the loop read 45.4 deg at ff_hot (46.6 at
  tt); a larger capacitor to VSS lowered it (1.2 pF 42.6, 2.4 pF 38.0 deg at ff_hot). Cause: a
  slow path through v1's common mode (C1 against the A units, a pole near 3 kHz) lags at the
  crossover. Fix: the same capacitor from FB1 to SN1: 53.7..66.1 deg over the corners
  (int1_cm_loop, commit 5542d4c).

### Integrator layout: substrate ties (LU.b)
- Failed: the kit's rule LU.b as written (each part of N+Activ in PWell within 20 um of a
  substrate tie) at 21 NMOS units of lavrin_int1 and 14 of lavrin_int2, every unit and dummy
  of 25 and 50 um length, in a check of commit 240c833. The kit's deck that `signoff` runs
  flags only N+Activ that no tie reaches at all, and passed. Cause: the one ptap strip of
  each NMOS row ran below it, and the turned units' Activ (25.7 and 50.7 um long) ends 26.8
  and 51.8 um above it. Fix: a ptap column (Activ 0.3 um, a contact row, VSS on the drain
  channel) in the gap right of each unit of a row whose units reach beyond 20 um from the
  strip (commit 043cfc0).

### Decimator benches and flow
- The reset bench first read 454 unknown outputs: the bench left d unknown at the first edge
  after reset. Fix: the bench drives d at release.
- The flow's first run showed one GDS DRC item, GFil.g (global GatPoly density): a chip-level
  density rule judged on the block alone. It is now counted with the deck's other chip-level
  density rules (gds_density_items), apart from violations.

### Measurement software
- A tone 0.37 bin off a bin centre with a true SNR of 80 dB read about 43 dB without a word:
  the Hann window's sidelobes fall off slowly. Fix: sndr_db widens the signal lobe up to
  +-16 bins while the tone's leakage stays under 5 % of the counted noise, and refuses the
  stream beyond that (tests/test_measure.py).
