# lavrin: second-order continuous-time sigma-delta modulator, IHP SG13G2

lavrin converts a differential voltage in a 25 kHz band into a 1-bit stream at 12.8 MHz
(256 times oversampling), for a battery-powered audio-band sensor chip. It is a
second-order CIFF loop of two inverter-based C-gm integrators with one feed-forward path,
a conveyor input transconductor (rppd input resistors), a return-to-zero complementary
current-steering DAC whose sources never switch off, an inverter I/V summing gain stage
and a two-stage ("double tail") StrongARM-type latch. Devices: sg13_lv MOS, cap_cmim,
rppd; one 1.2 V supply. Targets of the specification: 78 dB peak SNDR in 25 kHz within
30 uW. A sinc3 decimator by 64 (rtl/sinc3.sv, 20-bit signed output) is delivered beside
the modulator and is not counted in its power.

**Status: not signed off.** Rows not met and parts not built are listed with their reasons
in `signoff/pending`; where a figure below is not in hand, the table says "see
signoff/pending".

## Sources of the figures

Every figure names its source and its run:

- *model*: the real-number loop model (model/lavrin_loop.sv) with the parameters that the
  sndr command bench (benches/sndr.py) takes from block runs at the same corner: G_in's DC
  transfer (gm_hd), g1, g2, G12, G1s, G2s (the static gnet sweeps), the DAC's charges
  (dac_iso) and the noise split (noise). Its noise terms are estimates from .noise (ngspice
  has no periodic noise analysis); the gain stage's delay is the 3 ns design budget.
- *schematic*: transistor-level blocks from spice/, with junction areas and wire loads.
- *extracted*: int1 and int2 drawn (layout/integrators.py) and extracted (capacitance);
  every whole-modulator bench and the gnet benches simulate them extracted, the other
  blocks as schematics.

Runs: *CI 043cfc0* is the clean-clone run of `.ci/run` at commit 043cfc0 (`signoff run
signoff/lavrin.toml`; the integrators drawn with ptap columns between their NMOS units);
*CI ea4df0b* the same at commit ea4df0b, before those columns; *CI b020b65* the same at
commit b020b65, with the step aid at the CLK rise only; *CI 18b9059* the same at commit
18b9059, before the step aid; *sndr eae10c8* is `signoff sim signoff/lavrin.toml sndr
--corner tt,ss_cold,ff_hot,sf_cold,fs_cold` at commit eae10c8 (`make datasheet-sndr`);
*dc5* is `make datasheet-dc` at commit eae10c8 (doc/datasheet.py: `signoff sim
signoff/lavrin.toml offset --corner C --samples 0 --at vin=-0.2,-0.1,0,0.1,0.2 -j 2`, one
corner a process, the five corners side by side; the step aid of R24 at each CLK rise and,
as a 0.5 ns pulse window, at each fall, where the benches of commit ea4df0b use a Gaussian
0.15 ns wide at the fall: doc/failures.md, R24). Corners: tt (1.2 V, 27 C); ss_cold (ss,
1.08 V, 0 C, passives wcs); ff_hot (ff, 1.32 V, 70 C, passives bcs); sf_cold and fs_cold
(1.08 V, 0 C).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08..1.32 V) |
| INP, INN | in | differential input, full scale +-0.4 V, common mode = VCM, through the input resistors only (no gate) |
| VCM | out | the transconductor's hold point, 0.303..0.325 V over corners (gm_hd): must not be loaded; drive INP/INN from buffers referred to it |
| CLK | in | 12.8 MHz, rail to rail, 10 ns high (return to zero and decision) |
| IBIAS | in | sinks 0.5 uA from a PMOS diode to VDD inside |
| D | out | bitstream: 1 when the input is positive; no reset (powers up in either state) |

Polarity: x1 = v1p - v1n; the transconductor is non-inverting; D = 1 lowers x1.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.2 V typical, 1.08..1.32 V |
| Temperature | 0..70 C |
| Clock | 12.8 MHz (T = 78.125 ns), 10 ns high |
| Bias | 0.5 uA into IBIAS (the benches use an ideal source) |
| Input | +-0.4 V differential full scale (FS), set at typical; driven through 1 kohm a side from sources referred to VCM in every bench |
| Band, oversampling | 25 kHz, 256 |
| Output | 1-bit stream; corrected mean over 512 clocks after 64 discarded. K is the inverse of the x1 change of one DAC pulse, as measured. C1 / (2 I_DAC 0.872 T) with C1 = 24 pF (39.1 /V), which this datasheet's figures use, gives a lower K, because the pairs' and output devices' gates add to node 1. |

## Binding rows of the specification

Figures of *CI 043cfc0*, the clean-clone run of `.ci/run` at commit 043cfc0 (`signoff run
signoff/lavrin.toml`, every corner and seed; int1 and int2 extracted, the other blocks
schematic; the whole-modulator benches with the step aid of design review R24). No
transient of that run stopped.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | Seeds | Source |
|---|---|---|---|---|---|---|---|---|
| offset (%FS) | -1..+1 | 0.058 | -0.105 | 0.273 | -0.020 | -0.025 | nominal | extracted |
| offset_mismatch (%FS) | -1..+1 | -0.076..+0.774 | | | | | 30 at tt | extracted |
| gain_error (%, reported) | | -0.21 | -7.80 | +6.46 | +0.49 | +0.65 | nominal | extracted |
| linearity (%FS) | <= 0.5 | 0.183 | 0.328 | 0.163 | 0.265 | 0.241 | nominal | extracted |
| int1_gain (dB) | >= 40 | 46.6 | 43.0 | 42.9 | 44.7 | 44.3 | nominal | extracted |
| gnet (nS, least over +-40 mV) | > 0 | 67.9 | 98.5 | 94.5 | 89.7 | 94.6 | nominal | extracted |
| gnet_mismatch (nS) | > 0 | 54.7..79.5 | 80.2..121.5 | 79.6..101.2 | 63.6..99.8 | 80.8..110.1 | 30 a corner | extracted |
| startup (clocks) | <= 200 | 20 | 44 | 14 | 41 | 0 | nominal | extracted |
| startup_mismatch (clocks) | <= 200 | 22..45 | | | | | 30 at tt | extracted |
| sndr (dB, -6 dBFS) | >= 78 | 68.5 | 68.6 | 69.2 | 68.7 | 68.5 | nominal | model (not met) |
| power (uW) | <= 30 at tt | 29.91 | | | | | nominal | extracted |
| decision (ns) | <= 10 at ss_cold | | 4.66 | | | | nominal | schematic |
| model_match (%FS) | <= 1.5 | 0.284 | 0.545 | 1.115 | 0.385 | 0.291 | nominal | model and extracted |
| decimator (failures) | 0 | 0 | | | | | | logic (Icarus) |

Stretch rows (printed, gating nothing): sndr_stretch (>= 85 dB, model) 68.5 dB at the worst
corner; power_stretch (<= 15 uW) 29.91 uW.

The project's own rows of CI 043cfc0, every corner unless said: gm_hd3 -100.4..-95.4 dBc;
gm_loop_pm 70.9..79.1 deg; gm_vsb_loop_pm 49.8..80.4 deg; int1_cm_loop_pm 53.7..66.1 deg;
gain_loop_pm 57.3..62.2 deg; dac_iso_rz/d1/d0 at most 0.060 nS; dac_headroom 50.7..80.4 mV;
v1_cm 0.479..0.568 V; latch_valid 0 invalid clocks at every corner (slowest decision
1.67..4.24 ns); overload_recovery 43 (tt), 49 (ss_cold), 30 (ff_hot), 44 (sf_cold), 50
(fs_cold) clocks; sndr_noiseless 92.3..98.9 dB (model); noise_front 93.8..103.4,
dac_white 70.6..79.6 nV/rtHz, dac_gain_noise 490..583 ppm (not met); cancel_tt 0.518;
gnet_tran_tt 42.3 nS; gain_error_tt -0.21 %; offset_tt 0.058 %FS; linearity_tt 0.183 %FS;
decimator_reset 0 unknown outputs; flow: setup slack 60.75 ns, hold slack 0.111 ns, 0
violations.

Corrected mean at each DC input (transistors, int1 and int2 extracted as drawn before the
ptap columns of commit 043cfc0; dc5, commit eae10c8; every one of the 25 transients ran
through), with offset, gain error and
linearity read from -0.2, 0 and +0.2 V as the dc bench reads them (`python3
doc/datasheet.py figures`, lavrin.measure.dc_figures). These are other transients than the
dc bench's, so the figures differ from its rows by the run-to-run spread of a 512-clock
mean (0.183 in CI 043cfc0 and 0.103 in CI ea4df0b against 0.191 here, linearity at tt):

| Corner | -0.2 V | -0.1 V | 0 V | +0.1 V | +0.2 V | offset (%FS) | gain error (%) | linearity (%FS) |
|---|---|---|---|---|---|---|---|---|
| tt | -0.49647 | -0.24645 | +0.00058 | +0.25162 | +0.50145 | 0.058 | -0.21 | 0.191 |
| ss_cold | -0.45862 | -0.22854 | -0.00017 | +0.23368 | +0.46330 | -0.017 | -7.81 | 0.251 |
| ff_hot | -0.52766 | -0.26162 | +0.00227 | +0.27016 | +0.53669 | 0.227 | +6.44 | 0.224 |
| sf_cold | -0.50007 | -0.24937 | +0.00049 | +0.25189 | +0.50494 | 0.049 | +0.50 | 0.195 |
| fs_cold | -0.50106 | -0.24932 | +0.00040 | +0.25479 | +0.50539 | 0.040 | +0.65 | 0.176 |

## Figures

**Spectrum, -6 dBFS, tt (model).** `doc/spectrum_tt.png`: the model's stream over 2^16
clocks, Hann window, with the tt parameters of sndr eae10c8.

![Model spectrum at -6 dBFS, tt](spectrum_tt.png)

**SNDR against input level (model).** `doc/sndr_level.png`: -80..0 dBFS in 5 dB steps, at
tt and at the corner with the lowest sndr_db (tt itself in sndr eae10c8, so one curve).
Peak 68.8 dB at -5 dBFS: noise-limited (see the noise budget); the SNDR falls at 0 dBFS,
where the loop overloads.

![SNDR against input level](sndr_level.png)

**Corrected mean against DC input (transistors).** `doc/dc_transfer.png`: the whole
modulator at -0.2, -0.1, 0, +0.1, +0.2 V at every corner (dc5), 577 clocks an input, each
a transient of the offset bench (the dc deck at one input); a run that stopped has no
figure and is marked.

![Corrected mean against DC input](dc_transfer.png)

**Node 1's net conductance against x1 (extracted int1 and int2).** `doc/gnet.png`: the
static gnet sweeps of sndr eae10c8, time-weighted over the DAC's states, with the DAC's
switching term (benches/gnet_post.py).

![g_net against x1](gnet.png)

**Layout.** The drawn integrators (`make pngs`): `doc/layout_int1.png` (403.5 x 359.1 um)
and `doc/layout_int2.png` (165.4 x 206.6 um).

![int1 layout](layout_int1.png) ![int2 layout](layout_int2.png)

## Noise budget by kind

In-band rms over 25 kHz with a -6 dBFS tone, input-referred; estimates from .noise
(lavrin architecture, section Budgets, for the allocation; sndr eae10c8 for the figures).

| Kind | Blocks | Allocation | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| Front end (noise_front_nv, nV/rtHz) | lavrin_gm, lavrin_int1, the bias into gm | 80 | 99.5 | 98.0 | 103.4 | 94.4 | 93.8 |
| DAC white (dac_white_nv, nV/rtHz) | lavrin_dac main source, sink, cascodes | 45 | 74.8 | 79.6 | 70.6 | 73.3 | 73.4 |
| DAC gain noise (dac_gain_noise_ppm, of 2 I_DAC, 10 Hz..25 kHz) | lavrin_dac references, lavrin_bias | 30 | 541 | 540 | 528 | 532 | 545 |
| SNDR with noise (model, dB) | | 78.7 at 27 C, 78.1 at 70 C | 68.5 | 68.6 | 69.2 | 68.7 | 68.5 |
| SNDR without noise (model, dB) | quantization, leak, G_in's transfer | -86.2 dBc of distortion and quantization | 98.9 | 92.3 | 96.3 | 96.6 | 98.9 |

The noise split above is the sndr bench's, referred with the G_in and DAC pulse current
measured at the corner; the noise bench (the rows noise_front, dac_white, dac_gain_noise)
refers it with their design values: dac_gain_noise 541 (tt), 583 (ss_cold), 490 (ff_hot),
528 (sf_cold), 539 ppm (fs_cold) in CI ea4df0b.

Each block's share of the stationary noise density of node 1 (benches/noise_post.py,
share_BLOCK_nv, the four DAC states weighted as they stand: an upper bound that counts the
DAC's flicker as if it stayed in band), from the noise spectra of sndr eae10c8 (`python3
doc/datasheet.py figures`):

| Share (nV/rtHz) | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| lavrin_gm | 97.8 | 96.3 | 101.9 | 92.7 | 92.2 |
| lavrin_int1 | 19.3 | 19.0 | 18.8 | 18.6 | 18.2 |
| lavrin_bias | 828 | 888 | 754 | 805 | 824 |
| lavrin_dac | 978 | 1057 | 886 | 957 | 975 |
| total (noise_band_nv; row noise_band, at most 94) | 1285 | 1383 | 1167 | 1254 | 1280 |

## Power by block

tt, 1.2 V, 27 C; total from the power bench (VDD current over 128 clocks after 64, zero
input; extracted int1 and int2, CI ea4df0b); the split by block as measured in "lavrin
architecture", section Budgets (Power).

| Block | Power (uW) |
|---|---|
| lavrin_bias | 1.2 |
| lavrin_gm | 13.4 |
| lavrin_int1 | 2.4 |
| lavrin_int2 | 1.8 |
| lavrin_gain | 1.8 |
| lavrin_latch and logic | about 2.4 |
| lavrin_dac | 6.6 |
| Total (power bench) | 29.91 (limit 30; stretch 15: see signoff/pending) |

The split is that of the architecture, measured with the latch before commit a0f0a35 (total
29.65 uW then); the latch of commit 18b9059 with its offset cut and wire loads added
brought the total to 29.9991 uW (about 0.35 uW more in the latch and its logic; CI
18b9059). With the step aid of R24 the same circuit reads 29.90 uW (CI b020b65, the aid at
the rise) and 29.91 uW (CI ea4df0b, at the rise and fall): the aid draws nothing from VDD;
the 0.1 uW came with its shorter steps at each decision and was not separated further.

The clock driver (two kit inverters on a supply of their own) and the decimator are not
counted.

## Regenerating this datasheet's figures

`make datasheet-runs` (outside CI, at most 2 cores, about two CPU-hours) makes the runs in
build/datasheet/; `make datasheet` draws the PNGs from them and stops with a message when a
run, corner or figure is missing. `python3 doc/datasheet.py figures` prints the model's and
the noise split's figures at each corner.
