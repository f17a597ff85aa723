* lavrin_dac: RZ complementary current-steering DAC (design review R6).
* A PMOS source and an NMOS sink of I_DAC = 4.5 uA, both always on. Each is steered by a
* pair of cascode devices that double as switches: the cascode whose gate sits at its bias
* (VCP / VCN) conducts, the other has its gate at the rail and is off. Only saturated or off
* devices touch OUTP/OUTN, so no conducting path joins OUTP and OUTN in any phase.
* CLK high (RZ, 10 ns): source AND sink go to the same node A, which a negative-edge toggle
* flip-flop alternates each clock; net current into each node is zero.
* CLK low: Q = 1 puts the source on OUTP and the sink on OUTN; Q = 0 the reverse.
*   src_to_P = CLK ? A : Q      snk_to_P = CLK ? A : QB
.subckt lavrin_dac Q QB CLK OUTP OUTN VBP VBN VDD VSS
* ---- current source: 9 unit P mirrors of VBP (0.5 uA each, w=1u l=4u like the bias diode:
* same geometry so the ratio holds; gm/ID ~ 10 S/A at 0.5 uA, Vdsat ~ 0.1 V).
xmps XS VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=9
* ---- source cascode switches: w=8u l=1u, weak/moderate inversion at 4.5 uA (low VSG leaves
* the mirror its Vds); l=1u cascode gain: dac_iso gives g_pn of a few pS in every state.
xmcp OUTP GCPP XS VDD sg13_lv_pmos w=8u l=1u ng=1
xmcn OUTN GCPN XS VDD sg13_lv_pmos w=8u l=1u ng=1
* ---- current sink: 9 unit N mirrors of VBN (0.5 uA each, w=1u l=4u, weak/moderate inversion).
xmns XN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=9
* ---- sink cascode switches: w=4u l=1u (weak/moderate inversion at 4.5 uA, VGS ~ 0.3 V plus
* body effect), gm*ro ~ 50.
xmkp OUTP GKNP XN VSS sg13_lv_nmos w=4u l=1u ng=1
xmkn OUTN GKNN XN VSS sg13_lv_nmos w=4u l=1u ng=1
* ---- cascode gate biases (0.5 uA each, decoupled): VCP = VDD - VSG of a weak PMOS diode
* (w=1u l=18u), VCN = VGS of a weak NMOS diode (w=0.5u l=20u). Both are in strong inversion, so
* their drop exceeds the cascode's VGS by about the mirror's Vds target and tracks one
* threshold. l was swept in dac_iso (PMOS 12/18/24u, NMOS 20/40u and a two-diode stack) to
* balance the mirror and cascode margins between ss_cold and ff_hot.
xmbp VCP VCP VDD VDD sg13_lv_pmos w=1u l=18u ng=1
xmbps VCP VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xmbn VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1
xmbns VCN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* decoupling absorbs the cascode gate charge at each switching edge (~5 fF x 0.7 V against 0.6 pF)
xcvcp VCP VDD cap_cmim w=20u l=20u
xcvcn VCN VSS cap_cmim w=20u l=20u
* ---- switch logic (sg13_lv, static CMOS)
xiclk CLK CLKB VDD VSS lavrin_dac_inv
* negative-edge toggle flip-flop: A toggles at CLK fall, so it is stable for the whole RZ phase
xtff CLK CLKB A AB VDD VSS lavrin_dac_tffn
* muxes: SPB = not(CLK.A + CLKB.Q), SNB = not(CLK.A + CLKB.QB)
xaoip CLK A CLKB Q SPB VDD VSS lavrin_dac_aoi22
xaoin CLK A CLKB QB SNB VDD VSS lavrin_dac_aoi22
xisp SPB SP VDD VSS lavrin_dac_inv
xisn SNB SN VDD VSS lavrin_dac_inv
* gate drivers: PMOS cascode gate swings VDD (off) to VCP (on): inverter with its NMOS source at VCP
xdpp SP GCPP VDD VCP lavrin_dac_inv
xdpn SPB GCPN VDD VCP lavrin_dac_inv
* NMOS cascode gate swings VSS (off) to VCN (on): inverter with its PMOS source at VCN
xdnp SNB GKNP VCN VSS lavrin_dac_inv
xdnn SN GKNN VCN VSS lavrin_dac_inv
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
.ends lavrin_dac

* minimum logic inverter: n w=0.5u, p w=1u (p/n mobility ratio ~2), l=0.13u
.subckt lavrin_dac_inv IN OUT VH VL
xp OUT IN VH VH sg13_lv_pmos w=1u l=0.13u ng=1
xn OUT IN VL VL sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lavrin_dac_inv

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
