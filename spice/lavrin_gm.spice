* lavrin_gm: input transconductor, an rppd R_in into an inverter-regulated conveyor, class A
* (lavrin architecture, section Blocks, paragraph "Input transconductor (R9 ...)").
* Polarity: NON-inverting. INP up pushes current into OUTP (v1p):
*   i(OUTP) - i(OUTN) = +G_in (v(INP) - v(INN)), G_in = 19.6 uS at tt with the bench's 1 kohm driver.
* Per side: R_in from INP to X; NMOS MC (drain OUTP, source X) whose gate GP is driven by a
* booster inverter with input X; a degenerated NMOS sink draws I_B from X; a degenerated PMOS
* source feeds I_B into OUTP. MC carries I_B - i_in, so OUTP receives +i_in; R_in carries signal
* current only. The three boosters (both sides and the replica) share one current-fed rail
* RAILB and one source node VSB (R21): differential signals leave both nodes still, so both
* devices of each booster give gm; their noise and drift there are common mode.
* VCM is the hold point of a 1/19 replica conveyor (replica booster, MC unit, sink unit, no
* R_in): VCM equals X to about 1 mV, and the replica also sets the sinks' gate VBNL at the
* sinks' own drain voltage. The replica booster drives a replica MC, not its own input: a
* booster with input tied to output sits 15 to 25 mV away from X (its output is 0.25 V lower).
* The sources' gate VBPL comes from a degenerated PMOS unit fed by stacked NMOS units of VBN;
* the replica conveyor is fed by one source unit of VBPL, so the sinks are slaved to the
* sources: i_cm (mean of the two outputs' currents at zero input) within 8 nA at every
* corner and v1 = 0.45..0.6 V (signoff sim signoff/lavrin.toml gm_hd --corner C, i_cm_*_na).
* Hold point: X = VSB + VGS of the booster NMOS. VSB is held by a flipped voltage follower whose
* follower NMOS (the booster NMOS's finger, 16 fingers at 1/14 of its current density) has its
* gate on SVR = 0.125 uA x rppd, so X = SVR + n UT ln 14: the threshold cancels, the rppd term
* follows the sheet corner and the ln term is PTAT, and together they keep X in the middle of
* the window that the sink (I_B R_s + vdss) and MC at v1 = 0.45 V (0.45 - vdss) leave.
* X = 0.3138 (tt), 0.3253 (ss_cold), 0.3040 (ff_hot), 0.3057 (sf_cold), 0.3032 V (fs_cold),
* against 0.234..0.373 V with VSB from a resistor; least margins over v1 = 0.45, 0.5, 0.6 V and
* both -6 dBFS peaks: sink 23.2 mV (ff_hot), MC 20.3 mV (ff_hot), booster PMOS 50.1 mV (sf_cold),
* source 83.9 mV (ss_cold); x_room_045 4.7 mV at ss_cold (signoff sim signoff/lavrin.toml gm_hd,
* five corners). The 30 mV aim for sink and MC cannot both hold at ff_hot: the window there is
* 0.2808..0.3244 V (43 mV).
* VSB loop: gain 43 (sf_cold) .. 278 (ff_hot) at 10 Hz, phase margin 50.3 (ff_hot) .. 80.4 deg
* (ss_cold), unity gain at 283..550 kHz (signoff sim signoff/lavrin.toml gm_loop, vsb_*, five
* corners). Its noise moves VSB, common to both sides and the replica, so X and VCM move together.
* Booster loop phase margin 70.9 (sf_cold) .. 79.1 deg (ff_hot); HD3 -95.4 (ff_hot) .. -100.4 dBc
* (ss_cold); G_in 19.637 uS at tt (gm_hd, gm_loop, five corners).
* Noise: the transconductor's share 98.1 nV/rtHz at tt against 96 before the follower and the
* booster PMOS change (signoff sim signoff/lavrin.toml noise --schematic --corner tt, share_gm_nv).
* Supply: 11.19 uA (13.4 uW) at tt (signoff sim signoff/lavrin.toml gm_hd --corner tt, i_gm_ua):
* sides 2 x 4.72, booster rail 1.0, references 0.5, VSB follower and SVR 0.25.
* Open: output conductance 24.5 (ff_hot) .. 41.7 nS (sf_cold) per side against 30 nS, mostly the
* sources' (gm_hd gout_p_ns); source/sink error sigma 0.293 % of I_B at tt against 0.1 %, and X
* sigma 3.0 mV (signoff sim signoff/lavrin.toml gm_hd --corner tt --samples 10).
* Sizes from tables/gmid_nmos.csv and gmid_pmos.csv (tt, 27 C); operating points from gm_hd.
* Parallel units are written as one device of w = n x unit w with ng = n (each finger the unit's
* width, as the matched layout draws them), series unit resistors as one rppd of the summed
* length at the same width: 51 instances and the 3 loop-break sources (87 and 3 with the replica
* resistors as 19 series pieces each). The kit's mismatch model scales the sigma of delvto and
* factuo by 1/sqrt(m w l), the same for n units or n fingers. The fingered devices carry less
* extrinsic gate capacitance in the kit's PSP than n separate units (MC most), so the booster
* loop's unity-gain frequency is 3.8 to 6.6% higher than with separate units and its phase
* margin 0.1 to 0.8 degree lower (signoff sim signoff/lavrin.toml gm_loop, five corners). The
* replica resistors' two heads (35 ohm each, not scaled by 19) leave i_cm 2.7 to 3.4 nA higher
* than with 19 series copies (signoff sim signoff/lavrin.toml gm_hd, five corners).
* VBP, VBN: lavrin_bias unit diodes (PMOS w=1u l=4u to VDD, NMOS w=1u l=4u), 0.5 uA each.
.subckt lavrin_gm INP INN OUTP OUTN VCM VBP VBN VDD VSS
* side P
* R_in: 50 kohm (rsh 260 ohm/sq, 194 squares); with the 1 kohm driver G_in = 19.6 uS at tt.
* w=1u: body capacitance about 30 fF at X, 194 um2 for matching between sides.
xrip INP XP VSS rppd w=1u l=194u b=0
* MC: W/L = 90 as one device of 36 fingers of the replica MC's 2.5u (w = 36 x 2.5u), weak
* inversion at 4.5 uA (gm/ID ~ 28): lowest VGS (0.18 V at tt) leaves the booster PMOS its
* margin (R21); gm 120 uS sets the X pole.
* vbkp: 0 V loop-break point between booster output and MC gate for benches/gm_loop.sp.
vbkp GPB GP DC 0 AC 0
xmcp OUTP GP XP VSS sg13_lv_nmos w=90u l=1u ng=36
* sink: 19 fingers of the replica sink's 3u (w = 19 x 3u), 228 um2 (offset), gm/ID ~ 20
* so vdsat ~ 0.11 V;
* degeneration 33 kohm (127 squares, 1/19 of the replica's): 0.155 V, noise ~ 28 nV/rtHz input-referred.
xmsp XP VBNL SSP VSS sg13_lv_nmos w=57u l=4u ng=19
xrsp SSP VSS VSS rppd w=1u l=127u b=0
* source: 19 fingers of the replica source's 2.5u (w = 19 x 2.5u), 380 um2, gm/ID ~ 10,
* gm/gds ~ 450 at L = 8u;
* degeneration 52 kohm (200 squares, 1/19 of the reference's): 0.25 V, noise ~ 24 nV/rtHz; gout = gds/(1 + gm R).
xmop OUTP VBPL SOP VDD sg13_lv_pmos w=47.5u l=8u ng=19
xrop VDD SOP VSS rppd w=1u l=200u b=0
* booster: 4 fingers each of the replica's unit width (w = 4 x 2u N, 4 x 1.25u P), 40 um2 (N)
* and 120 um2 (P) per device (offset),
* 0.44 uA, weak inversion N (gm/ID ~ 25); NMOS L = 5u for gm/gds; PMOS fingers 1.25u x 24u
* (W/L 0.05) for VSG above MC's VGS: booster PMOS margin at sf_cold -15.5 mV with 2.5u x 8u
* fingers, +50.1 mV with 1.25u x 24u (gm_hd at sf_cold), and a higher booster gain there.
xbnp CBP XP VSB VSS sg13_lv_nmos w=8u l=5u ng=4
* booster cascode: gate on GR (the replica's MC gate), so its source sits near X and the
* booster NMOS keeps X - VSB ~ 0.2 V; raises the booster gain from ~65 to the PMOS's gds limit;
* 4 fingers of the replica MC's 2.5u (w = 4 x 2.5u), so its VGS tracks GR's.
xbcp GPB GR CBP VSS sg13_lv_nmos w=10u l=1u ng=4
xbpp GPB XP RAILB RAILB sg13_lv_pmos w=5u l=24u ng=4
* compensation: MC gate to VSS, dominant pole of the booster loop (gm_loop).
xcgp GP VSS cap_cmim w=18u l=18u
* side N (same sizes)
xrin INN XN VSS rppd w=1u l=194u b=0
vbkn GNB GN DC 0 AC 0
xmcn OUTN GN XN VSS sg13_lv_nmos w=90u l=1u ng=36
xmsn XN VBNL SSN VSS sg13_lv_nmos w=57u l=4u ng=19
xrsn SSN VSS VSS rppd w=1u l=127u b=0
xmon OUTN VBPL SON VDD sg13_lv_pmos w=47.5u l=8u ng=19
xron VDD SON VSS rppd w=1u l=200u b=0
xbnn CBN XN VSB VSS sg13_lv_nmos w=8u l=5u ng=4
xbcn GNB GR CBN VSS sg13_lv_nmos w=10u l=1u ng=4
xbpn GNB XN RAILB RAILB sg13_lv_pmos w=5u l=24u ng=4
xcgn GN VSS cap_cmim w=18u l=18u
* replica conveyor, 1/19 of a side in current, fed by one unit of the side sources (gate
* VBPL, degenerated by 19 x the side source's resistor): its sink unit then
* carries the source unit's current by KCL, and every side sink (19 fingers on VBNL) matches its
* side source (19 fingers on VBPL) by construction, up to mismatch and Vds, whatever VBPL is.
* The sink unit's gate is its cascoded drain (VBNL), and the replica booster holds its drain
* node (VCM) as the side boosters hold X. MC replica: 4 units at 1/19 of the current, so its
* VGS stays near MC's while its drain (VBNL) is only ~0.05 V above VCM (4 fingers of 2.5u).
xmra VBNL VBPL SRA VDD sg13_lv_pmos w=2.5u l=8u ng=1
* degeneration: one resistor of 19 x 200u = 3800u at the side's width w = 1u, so its body
* is 19 x the side source's exactly; only its two heads (2 x 35 ohm) are not scaled by 19.
xrra VDD SRA VSS rppd w=1u l=3800u b=0
xmcr VBNL GR VCM VSS sg13_lv_nmos w=10u l=1u ng=4
xmsr VCM VBNL SSR VSS sg13_lv_nmos w=3u l=4u ng=1
* degeneration: one resistor of 19 x 127u = 2413u at the side's width w = 1u, so its body is
* 19 x the side sink's exactly; only its two heads (2 x 35 ohm) are not scaled by 19.
xrsr SSR VSS VSS rppd w=1u l=2413u b=0
* replica booster: one unit of the side boosters (1/4), same current density (PMOS 1.25u x 24u)
xbnr CBR VCM VSB VSS sg13_lv_nmos w=2u l=5u ng=1
xbcr GR GR CBR VSS sg13_lv_nmos w=2.5u l=1u ng=1
xbpr GR VCM RAILB RAILB sg13_lv_pmos w=1.25u l=24u ng=1
xcgr GR VSS cap_cmim w=9u l=9u
* VCM decoupling (~0.6 pF) and VBNL decoupling (its noise is common to both sinks)
xcvcm VCM VSS cap_cmim w=20u l=20u
xcbn VBNL VSS cap_cmim w=10u l=10u
* source reference: two stacked NMOS units of VBN (~0.25 uA) into one PMOS unit of the
* sources, degenerated by 19 x 52 kohm (1890 squares of w = 0.5u); it sets I_B only, the
* source/sink balance comes from the replica above
xmnc1 VBPL VBN NC1 VSS sg13_lv_nmos w=1u l=4u ng=1
xmnc2 NC1 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xmpr VBPL VBPL SPR VDD sg13_lv_pmos w=2.5u l=8u ng=1
xrpr VDD SPR VSS rppd w=0.5u l=1890u b=0
xcbp VBPL VDD cap_cmim w=10u l=10u
* booster rail: 2 PMOS units of VBP as one device of 2 fingers of 1u (1.0 uA, the power trim)
* shared by the three boosters (4:4:1)
xmf RAILB VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=2
* shared booster source node VSB, held by a flipped voltage follower: xf1 (gate SVR, source VSB)
* carries the fixed 0.125 uA of xfi, and xf2 sinks the booster rail's 1.0 uA plus that, its gate
* driven by xf1's drain SVE. VSB = SVR - VGS(xf1): 0.059 (ss_cold) .. 0.148 V (ff_hot) (gm_hd op).
* vbks: 0 V loop-break point (SVE -> SVG) for benches/gm_loop.sp (vsb_t_dc, vsb_pm_deg).
vbks SVE SVG DC 0 AC 0
* follower: 16 fingers of the booster NMOS's 2u x 5u at 0.125 uA, 1/14 of the boosters' current
* density (0.11 uA a finger): X - SVR = n UT ln 14 = 0.092 V at tt (PTAT), weak inversion, its
* threshold and body effect (source on VSB, as the boosters') cancel those of the boosters.
* Drain margin 9 mV at ff_hot (vds 0.132 V, vdss 0.122 V, gm_hd op), 0.15..0.27 V elsewhere.
xf1 SVE SVR VSB VSS sg13_lv_nmos w=32u l=5u ng=16
* sink of VSB: W/L 0.5 so that its gate SVE sits 0.28..0.43 V, above xf1's source; in triode
* at VSB = 0.06 V (ss_cold), which only lowers the loop's gain.
xf2 VSB SVG VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* xf1's current: four stacked VBP units (1u x 4u each, as a 1u x 16u), about 0.125 uA.
xfi0 SVE VBP FI1 VDD sg13_lv_pmos w=1u l=4u ng=1
xfi1 FI1 VBP FI2 VDD sg13_lv_pmos w=1u l=4u ng=1
xfi2 FI2 VBP FI3 VDD sg13_lv_pmos w=1u l=4u ng=1
xfi3 FI3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* SVE to VSS (1.35 pF): the loop's dominant pole (phase margin 50 deg at ff_hot, gm_loop).
xcsv SVE VSS cap_cmim w=30u l=30u
* SVR: four stacked VBP units (0.125 uA) into 1.76 Mohm (6926 squares of w = 0.5u): 0.221 V at
* tt, 0.242 (ss_cold, rppd +10 %), 0.202 V (ff_hot, rppd -10 %) (gm_hd op); decoupled.
xsr0 SVR VBP SR1 VDD sg13_lv_pmos w=1u l=4u ng=1
xsr1 SR1 VBP SR2 VDD sg13_lv_pmos w=1u l=4u ng=1
xsr2 SR2 VBP SR3 VDD sg13_lv_pmos w=1u l=4u ng=1
xsr3 SR3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xrsv SVR VSS VSS rppd w=0.5u l=3463u b=0
xcsr SVR VSS cap_cmim w=10u l=10u
* booster rail decoupling
xcrb RAILB VSS cap_cmim w=20u l=20u
.ends lavrin_gm
