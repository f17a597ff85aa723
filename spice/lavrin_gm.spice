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
* The sources' gate VBPL comes from a degenerated PMOS unit fed by stacked NMOS units of VBN.
* Supply: 11.45 uA at tt (signoff sim signoff/lavrin.toml gm_hd --corner tt, i_gm_ua):
* sides 2 x 4.72, booster rail 1.5, references 0.5.
* Sizes from tables/gmid_nmos.csv and gmid_pmos.csv (tt, 27 C); operating points from gm_hd.
* VBP, VBN: lavrin_bias unit diodes (PMOS w=1u l=4u to VDD, NMOS w=1u l=4u), 0.5 uA each.
.subckt lavrin_gm INP INN OUTP OUTN VCM VBP VBN VDD VSS
* side P
* R_in: 50 kohm (rsh 260 ohm/sq, 194 squares); with the 1 kohm driver G_in = 19.6 uS at tt.
* w=1u: body capacitance about 30 fF at X, 194 um2 for matching between sides.
xrip INP XP VSS rppd w=1u l=194u b=0
* MC: W/L = 90 (36 units of the replica MC), weak inversion at 4.5 uA (gm/ID ~ 28): lowest
* VGS (0.18 V at tt) leaves the booster PMOS its margin (R21); gm 120 uS sets the X pole.
* vbkp: 0 V loop-break point between booster output and MC gate for benches/gm_loop.sp.
vbkp GPB GP DC 0 AC 0
xmcp OUTP GP XP VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=36
* sink: 19 units of the replica sink, 228 um2 (offset), gm/ID ~ 20 so vdsat ~ 0.11 V;
* degeneration 33 kohm (127 squares, 1/19 of the replica's): 0.155 V, noise ~ 28 nV/rtHz input-referred.
xmsp XP VBNL SSP VSS sg13_lv_nmos w=3u l=4u ng=1 m=19
xrsp SSP VSS VSS rppd w=1u l=127u b=0
* source: 19 units of the PMOS reference, 380 um2, gm/ID ~ 10, gm/gds ~ 450 at L = 8u;
* degeneration 52 kohm (200 squares, 1/19 of the reference's): 0.25 V, noise ~ 24 nV/rtHz; gout = gds/(1 + gm R).
xmop OUTP VBPL SOP VDD sg13_lv_pmos w=2.5u l=8u ng=1 m=19
xrop VDD SOP VSS rppd w=1u l=200u b=0
* booster: 4 units each of the replica's, 40 um2 per device (offset), 0.67 uA, weak inversion
* (gm/ID ~ 25 N, ~ 22 P); NMOS L = 5u for gm/gds, PMOS L = 4u for VSG above MC's VGS.
xbnp CBP XP VSB VSS sg13_lv_nmos w=2u l=5u ng=1 m=4
* booster cascode: gate on GR (the replica's MC gate), so its source sits near X and the
* booster NMOS keeps X - VSB ~ 0.2 V; raises the booster gain from ~65 to the PMOS's gds limit.
xbcp GPB GR CBP VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=4
xbpp GPB XP RAILB RAILB sg13_lv_pmos w=2.5u l=4u ng=1 m=4
* compensation: MC gate to VSS, dominant pole of the booster loop (gm_loop).
xcgp GP VSS cap_cmim w=18u l=18u
* side N (same sizes)
xrin INN XN VSS rppd w=1u l=194u b=0
vbkn GNB GN DC 0 AC 0
xmcn OUTN GN XN VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=36
xmsn XN VBNL SSN VSS sg13_lv_nmos w=3u l=4u ng=1 m=19
xrsn SSN VSS VSS rppd w=1u l=127u b=0
xmon OUTN VBPL SON VDD sg13_lv_pmos w=2.5u l=8u ng=1 m=19
xron VDD SON VSS rppd w=1u l=200u b=0
xbnn CBN XN VSB VSS sg13_lv_nmos w=2u l=5u ng=1 m=4
xbcn GNB GR CBN VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=4
xbpn GNB XN RAILB RAILB sg13_lv_pmos w=2.5u l=4u ng=1 m=4
xcgn GN VSS cap_cmim w=18u l=18u
* replica conveyor, 1/19 of a side in current: two stacked PMOS units of VBP give ~0.25 uA;
* the sink unit's gate is its cascoded drain (VBNL), and the replica booster holds its drain
* node (VCM) as the side boosters hold X. MC replica: 4 units at 1/19 of the current, so its
* VGS stays near MC's while its drain (VBNL) is only ~0.05 V above VCM.
xmra1 RA1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xmra2 VBNL VBP RA1 VDD sg13_lv_pmos w=1u l=4u ng=1
xmcr VBNL GR VCM VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=4
xmsr VCM VBNL SSR VSS sg13_lv_nmos w=3u l=4u ng=1
* 19 x 33 kohm: 1205 squares of w = 0.5u
xrsr SSR VSS VSS rppd w=0.5u l=1205u b=0
* replica booster: one unit of the side boosters (1/4), same current density
xbnr CBR VCM VSB VSS sg13_lv_nmos w=2u l=5u ng=1
xbcr GR GR CBR VSS sg13_lv_nmos w=2.5u l=1u ng=1
xbpr GR VCM RAILB RAILB sg13_lv_pmos w=2.5u l=4u ng=1
xcgr GR VSS cap_cmim w=9u l=9u
* VCM decoupling (~0.6 pF) and VBNL decoupling (its noise is common to both sinks)
xcvcm VCM VSS cap_cmim w=20u l=20u
xcbn VBNL VSS cap_cmim w=10u l=10u
* source reference: two stacked NMOS units of VBN (~0.25 uA) into one PMOS unit of the
* sources, degenerated by 19 x 52 kohm (1890 squares of w = 0.5u)
xmnc1 VBPL VBN NC1 VSS sg13_lv_nmos w=1u l=4u ng=1
xmnc2 NC1 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xmpr VBPL VBPL SPR VDD sg13_lv_pmos w=2.5u l=8u ng=1
xrpr VDD SPR VSS rppd w=0.5u l=1890u b=0
xcbp VBPL VDD cap_cmim w=10u l=10u
* booster rail: 3 PMOS units of VBP (1.5 uA) shared by the three boosters (4:4:1)
xmf RAILB VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=3
* shared booster source node VSB: 1.5 uA into 63 kohm (122 squares of w = 0.5u) = 0.11 V,
* which puts X at 0.32 V at tt; decoupled, as is the rail.
xrsb VSB VSS VSS rppd w=0.5u l=122u b=0
xcsb VSB VSS cap_cmim w=20u l=20u
xcrb RAILB VSS cap_cmim w=20u l=20u
.ends lavrin_gm
