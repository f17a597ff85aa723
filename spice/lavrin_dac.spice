* lavrin_dac: RZ complementary current-steering DAC (lavrin architecture, section DAC (R6)).
* A PMOS source and an NMOS sink of I_DAC = 4.5 uA, both always on, each steered by a pair of
* cascode devices that double as switches: the cascode whose gate sits at its bias (VCP / VCN)
* conducts, the other is off: the PMOS at VSG ~ 0 (its reference's drain level), the NMOS with
* its gate pushed about 0.2 V below its source (see "NMOS off level" below). Only saturated or
* off devices touch OUTP/OUTN, so no conducting path joins OUTP and OUTN in any phase.
* Polarity (design review R12): x1 = v(OUTP) - v(OUTN).
*   CLK low, Q = 1: SINK on OUTP, SOURCE on OUTN (lowers x1); Q = 0: source on OUTP, sink on OUTN.
*   CLK high (RZ, 10 ns): source AND sink on the same node A, which a negative-edge toggle
*   flip-flop alternates between OUTP and OUTN each clock; net current into each node is zero.
*   src_to_P = CLK ? A : QB      snk_to_P = CLK ? A : Q
* Figures (`signoff sim signoff/lavrin.toml dac_iso --corner C`, C = tt ss_cold ff_hot sf_cold
* fs_cold; the range is over the five corners unless a corner is named):
*   isolation g_pn_rz / d1 / d0: at most 0.060 nS (ff_hot, RZ), 0.026 nS (fs_cold, D = 1),
*     under 0.014 nS at tt, ss_cold, sf_cold (row limit 0.1 nS)
*   I_DAC: sink 4.523 uA, source 4.523 uA at tt; source - sink -0.34 % (ss_cold) .. +0.17 %
*     (ff_hot); charge per clock -305.8 / +306.1 fC at tt (D = 1, CLK running)
*   headroom margin_min_mv: 50.7 (ff_hot, sink mirror's top device) .. 80.4 (fs_cold); 62.2 at tt
*   output conductance: sink 31.0 .. 32.6 nS, source 3.7 .. 6.0 nS (static, D = 1)
*   with CLK running: VCN -0.2 .. +6.3 mV (ff_hot), VCP +32 .. +51 mV (ss_cold)
*   start-up to 90 % of the current: 5.1 .. 5.8 us (ss_cold) after the supply ramp starts
*   source/sink difference under mismatch (`... dac_iso --corner tt --samples 10`, seeds 1..10):
*     sigma 0.92 % (41 nA), -1.66 .. +1.26 %; by seed -0.88 -0.65 +1.26 -0.38 +0.93 -0.96
*     -1.66 -0.26 -0.88 +0.44 %. Shares (scratch runs of the same seeds at tt with the
*     mismatch of all other devices off): PMOS reference xmpr 0.63 %, NMOS copy xmnc 0.58 %,
*     main source 0.24 %, main sink 0.19 % (doc/failures.md, section DAC isolation).
* Bias: the DAC makes its own references from one unit of VBP (VBN is not used; the port stays
* for the top level): a PMOS unit feeds an NMOS reference diode (sink side), and an NMOS copy
* of that reference feeds a PMOS reference diode (source side), so the source follows the
* sink's reference current (equal within 0.4 % at every corner in dac_iso).
* Cascode bias (design review R4): in each reference branch a resistor R_t sits between the
* cascode bias VCN (VCP) and the reference diode, so that the mirror's Vds = I_ref R_t plus the
* difference of two NMOS (PMOS) gate voltages at one current density: no threshold in it.
* No gate low-pass (design review R17 asks for one at 10 Hz): the kit's thin-oxide gates leak
* (0.4 pA/um2 at VGS 0.35 V, 27 C; 1 nA for 360 um2 at ff_hot), so a filter resistor of
* gigaohms either shifts the mirror ratio by its leakage drop, or, matched on the reference
* side, brings the drop's shot noise n U_T sqrt(2 q / I_leak) (microvolts) onto the gates.
* Three filters were tried and all made the noise bench worse (doc/failures.md).
* NMOS off level (design review R6): an sg13_lv NMOS cascode at VGS = 0 leaks 0.16 nA at tt and
* 3.4 nA at ff_hot, and the isolation rows read up to 3.8 nS. Each NMOS cascode gate is therefore
* either joined to VCN through a PMOS switch (on) or left floating (off): when the switch opens,
* a kick capacitor C_k, driven from the logic rail by a delayed copy of the on command, pulls the
* floating gate down by VDD C_k / (C_k + C_gate), from VCN to about 0 V (-0.09 V at ff_hot,
* +0.06 V at ss_cold), and lifts it back before or as the switch closes again. The gate thus
* only ever trades charge with VCN, and all of it returns: the reference branch keeps its
* current and VCN does not move with CLK running (rail off levels took 20 % of the sink's
* reference, doc/failures.md). An always-off long NMOS holds a floating gate at VSS for DC
* (time constant of microseconds, against a refresh at least every two clocks).
.subckt lavrin_dac Q QB CLK OUTP OUTN VBP VBN VDD VSS
* Sink reference branch (0.5 uA, exact unit of the bias diode VBP: w=1u l=4u as lavrin_bias).
xmru XN1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* VCN = XN1 = YN + I_ref R_tn (R_tn ~ 495 kohm): the sink mirror Vds = I_ref R_tn + VGS(mirror)
* - VGS(cascode), two NMOS gate voltages (threshold cancels). R_tn tuned in dac_iso so that the
* stacked mirror's top device and the cascode share the margin at ff_hot (about 51 mV each).
xrtn XN1 YN VSS rppd w=0.5u l=979u b=0
* Cascode replica: same current density as the sink cascodes (0.5 uA in two of their 18 fingers).
xmcbn YN XN1 ZN VSS sg13_lv_nmos w=0.9u l=1u ng=2
* NMOS mirror unit (sink reference, copy, main sink): two devices in series, each two fingers of
* w=2.5u l=10u (the kit's longest), one unit per 0.5 uA: 100 um2 a unit against 16 before. The
* copy xmnc set the source/sink spread (0.91 % of 1.6 % sigma at tt; scratch seeds with the
* other devices' mismatch off); the unit's area halves it. The sink reference's own mismatch
* cancels in the source/sink difference (the copy and the main sink both follow it).
* Gate YN: the reference is a diode through its cascode.
xmnr ZN YN ZNM VSS sg13_lv_nmos w=5u l=10u ng=2
xmnr2 ZNM YN VSS VSS sg13_lv_nmos w=5u l=10u ng=2
* Source reference branch: an NMOS copy of the sink reference pulls 0.5 uA from the PMOS chain.
* Its cascode (gate VCN, replica density) holds its drain at the reference's Vds: without it
* the copy sat at 0.47 V against 0.20 V and gave 6.6 % more current (gm/gds ~ 65 at l=8u).
xmnc CNC YN CNM VSS sg13_lv_nmos w=5u l=10u ng=2
xmnc2 CNM YN VSS VSS sg13_lv_nmos w=5u l=10u ng=2
xmncc XP1 XN1 CNC VSS sg13_lv_nmos w=0.9u l=1u ng=2
* VCP = XP1 = YP - I_ref R_tp (R_tp ~ 560 kohm; as the sink side): tuned so that the source
* mirror keeps 50 mV at ff_hot and its cascode 50 mV at ss_cold.
xrtp YP XP1 VSS rppd w=0.5u l=1101u b=0
xmcbp YP XP1 ZP VDD sg13_lv_pmos w=0.45u l=0.5u ng=1
* Source reference: unit of the main source, w=3u l=4u (0.17 uA/um, gm/ID ~ 14); gate YP.
xmpr ZP YP VDD VDD sg13_lv_pmos w=3u l=4u ng=1
* Cascode bias decoupling: absorbs the cascode gate charge at each switching edge.
xcvcn XN1 VSS cap_cmim w=20u l=20u
xcvcp XP1 VDD cap_cmim w=20u l=20u
* Main sink: 9 mirror units (two devices in series, each w=45u l=10u ng=18: 900 um2); gate YN.
* Its stack node XNM sits about 0.06 V up; dac_iso reads the top device's own Vds - vdss.
xmns XN YN XNM VSS sg13_lv_nmos w=45u l=10u ng=18
xmns2 XNM YN VSS VSS sg13_lv_nmos w=45u l=10u ng=18
* Main source: 9 fingers of the reference unit (w=27u l=4u ng=9, 108 um2); gate YP.
xmps XS YP VDD VDD sg13_lv_pmos w=27u l=4u ng=9
* Cascode switches. Sink: 18 fingers of the replica, w=8.1u l=1u (0.56 uA/um): twice the first
* width for a lower VGS and vdss, which gives the stacked mirror its Vds at 0.43 V (ff_hot);
* their gate charge only moves the kick's division (C_k sized for it). Source: 9 fingers,
* w=4.05u l=0.5u: a short gate keeps the charge moved through VCP at every turn-on small
* (source l=1u: VCP +78 mV with CLK running at tt; l=0.5u: +44 mV).
xmkp OUTP GKNP XN VSS sg13_lv_nmos w=8.1u l=1u ng=18
xmkn OUTN GKNN XN VSS sg13_lv_nmos w=8.1u l=1u ng=18
xmcp OUTP GCPP XS VDD sg13_lv_pmos w=4.05u l=0.5u ng=9
xmcn OUTN GCPN XS VDD sg13_lv_pmos w=4.05u l=0.5u ng=9
* Switch logic (sg13_lv, static CMOS)
xiclk CLK CLKB VDD VSS lavrin_dac_inv
* negative-edge toggle flip-flop: A toggles at CLK fall, so it is stable for the whole RZ phase
xtff CLK CLKB A AB VDD VSS lavrin_dac_tffn
* muxes: SPB = not(CLK.A + CLKB.QB) (source to OUTP), SNB = not(CLK.A + CLKB.Q) (sink to OUTP)
xaoip CLK A CLKB QB SPB VDD VSS lavrin_dac_aoi22
xaoin CLK A CLKB Q SNB VDD VSS lavrin_dac_aoi22
xisp SPB SP VDD VSS lavrin_dac_inv
xisn SNB SN VDD VSS lavrin_dac_inv
* gate drivers. PMOS cascode gate swings ZP (off: the source reference's drain, VSG ~ 0) to
* VCP = XP1 (on): its charge moves between two nodes of the same reference branch, so the
* reference current is untouched; only R_tp's drop changes (VCP +33..+48 mV with CLK running,
* dac_iso vcp_clocked_shift_mv). With rail off levels the charge left the branch: -14 % sink,
* -43 % source charge per clock (doc/failures.md).
xdpp SP GCPP ZP XP1 VSS lavrin_dac_drv
xdpn SPB GCPN ZP XP1 VSS lavrin_dac_drv
* NMOS cascode gates: switch to VCN and kick capacitor (lavrin_dac_drvk). KP / KN are the on
* commands of GKNP (SN) / GKNN (SNB) delayed by three inverters after the switch's own gate
* signal, so that each gate is already floating when its kick falls.
xdnp SNB GKNP XN1 KP VSS lavrin_dac_drvk
xdnn SN GKNN XN1 KN VSS lavrin_dac_drvk
xkd1 SN KPB VDD VSS lavrin_dac_inv
xkd2 KPB KP VDD VSS lavrin_dac_inv
xkd3 KP KN VDD VSS lavrin_dac_inv
* wire-load capacitors (schematic only; removed once drawn)
cw1 SP VSS 2f
cw2 SPB VSS 2f
cw3 SN VSS 2f
cw4 SNB VSS 2f
cw5 GCPP VSS 3f
cw6 GCPN VSS 3f
cw7 GKNP VSS 3f
cw8 GKNN VSS 3f
cw9 A VSS 2f
cw10 CLKB VSS 2f
cw11 XS VSS 5f
cw12 XN VSS 5f
cw13 KP VSS 2f
cw14 KN VSS 2f
.ends lavrin_dac

* minimum logic inverter: n w=0.5u, p w=1u (p/n mobility ratio ~2), l=0.13u
.subckt lavrin_dac_inv IN OUT VH VL
xp OUT IN VH VH sg13_lv_pmos w=1u l=0.13u ng=1
xn OUT IN VL VL sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lavrin_dac_inv

* NMOS cascode gate driver with a floating, kicked off level. A PMOS switch (minimum logic size,
* own n-well at VON) joins OUT to VON = VCN while INB = 0. C_k = cap_cmim 3.8u x 3.8u (22 fF):
* with the w=8.1u cascode gate, wire and junction on OUT it gives a kick of about 0.5 VDD, which
* lands the off gate at -0.09 V (ff_hot) .. +0.06 V (ss_cold) from VCN 0.50 .. 0.64 V (dac_iso's
* clocked window, scratch runs of the deck with the gate saved; 4.2u x 4.2u put it at -0.14 V at
* ff_hot, where the keeper then conducts and VCN moved +10 mV). The keeper is an always-off NMOS w=0.15u l=5u: it
* defines the floating gate at VSS for DC (a leak of pA at tt, nA at ff_hot), small against the
* gate charge per clock; at l=10u the gate's DC level was so weakly held that the first point of
* the isolation sweep at sf_cold did not settle (1.28 nS from one point, flat after it).
.subckt lavrin_dac_drvk INB OUT VON K VSS
xp OUT INB VON VON sg13_lv_pmos w=1u l=0.13u ng=1
xck OUT K cap_cmim w=3.8u l=3.8u
xkp OUT VSS VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1
.ends lavrin_dac_drvk

* cascode gate driver: inverter between two bias nodes VH (PMOS source, own n-well) and VL
* (NMOS source, bulk on VSS: no isolated p-well); minimum logic sizes
.subckt lavrin_dac_drv IN OUT VH VL VSS
xp OUT IN VH VH sg13_lv_pmos w=1u l=0.13u ng=1
xn OUT IN VL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lavrin_dac_drv

* AOI22: Y = not(A1.A2 + B1.B2); series devices doubled in width
.subckt lavrin_dac_aoi22 A1 A2 B1 B2 Y VDD VSS
xna Y A1 na VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnb na A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnc Y B1 nb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnd nb B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpa pm A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpb pm A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpc Y B1 pm VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpd Y B2 pm VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends lavrin_dac_aoi22

* transmission gate: conducts when EN = 1 (ENB = 0)
.subckt lavrin_dac_tg X Y EN ENB VDD VSS
xn X EN Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp X ENB Y VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lavrin_dac_tg

* negative-edge toggle flip-flop, static master-slave of transmission-gate latches.
* Master transparent while CLK = 1, slave while CLK = 0; D = AB, so A toggles at each CLK fall.
* Any power-up state is valid (either phase of the RZ alternation is allowed).
.subckt lavrin_dac_tffn CLK CLKB A AB VDD VSS
xtm AB M CLK CLKB VDD VSS lavrin_dac_tg
xim1 M MB VDD VSS lavrin_dac_inv
xim2 MB MF VDD VSS lavrin_dac_inv
xtmf MF M CLKB CLK VDD VSS lavrin_dac_tg
xts MB S CLKB CLK VDD VSS lavrin_dac_tg
xis1 S SB VDD VSS lavrin_dac_inv
xis2 SB SF VDD VSS lavrin_dac_inv
xtsf SF S CLK CLKB VDD VSS lavrin_dac_tg
* after a fall S = old A; A = not S (buffered), AB = S (buffered) feeds D
xia S A VDD VSS lavrin_dac_inv
xib A AB VDD VSS lavrin_dac_inv
cwm M VSS 1f
cws S VSS 1f
.ends lavrin_dac_tffn
