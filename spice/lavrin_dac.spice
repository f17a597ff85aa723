* lavrin_dac: RZ complementary current-steering DAC, the cascodes as switches (R6)
* CLK low: Q = 1 puts the sink on OUTP and the source on OUTN (lowers x1), Q = 0 the reverse.
* CLK high (RZ): source and sink on one node, OUTP and OUTN in turn (toggle flip-flop): no net current.
* An off NMOS cascode gate floats, kicked below its source: at VGS 0 it leaks (R6, doc/failures.md).
.subckt lavrin_dac Q QB CLK OUTP OUTN VBP VBN VDD VSS
* sink reference, from one VBP unit (VBN unused); no gate low-pass: the gates leak (R17)
xmru XN1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1        $ one VBP unit, 0.5 uA
xrtn XN1 YN VSS rppd w=0.5u l=979u b=0                 $ R_tn ~495 kohm: mirror Vds without a threshold, margin at ff_hot
xmcbn YN XN1 ZN VSS sg13_lv_nmos w=0.9u l=1u ng=2      $ cascode replica: 2 of the sink cascodes' 18 fingers
xmnr ZN YN ZNM VSS sg13_lv_nmos w=5u l=10u ng=2        $ unit: two in series, 100 um2 for matching
xmnr2 ZNM YN VSS VSS sg13_lv_nmos w=5u l=10u ng=2
* source reference: an NMOS copy of the sink's feeds the PMOS diode, so the source follows the sink
xmnc CNC YN CNM VSS sg13_lv_nmos w=5u l=10u ng=2       $ its area sets the source/sink spread
xmnc2 CNM YN VSS VSS sg13_lv_nmos w=5u l=10u ng=2
xmncc XP1 XN1 CNC VSS sg13_lv_nmos w=0.9u l=1u ng=2    $ cascode holds the copy at the reference's Vds
xrtp YP XP1 VSS rppd w=0.5u l=1101u b=0                $ R_tp ~560 kohm: margins at ff_hot and ss_cold
xmcbp YP XP1 ZP VDD sg13_lv_pmos w=0.45u l=0.5u ng=1
xmpr ZP YP VDD VDD sg13_lv_pmos w=3u l=4u ng=1         $ unit of the main source, gm/ID ~14
* cascode bias decoupling: absorbs the gate charge at each edge
xcvcn XN1 VSS cap_cmim w=20u l=20u
xcvcp XP1 VDD cap_cmim w=20u l=20u
* main sink and source
xmns XN YN XNM VSS sg13_lv_nmos w=45u l=10u ng=18      $ 9 mirror units, 900 um2
xmns2 XNM YN VSS VSS sg13_lv_nmos w=45u l=10u ng=18
xmps XS YP VDD VDD sg13_lv_pmos w=27u l=4u ng=9        $ 9 reference units, 4.5 uA
* cascode switches
xmkp OUTP GKNP XN VSS sg13_lv_nmos w=8.1u l=1u ng=18   $ wide: low VGS and vdss leave the mirror its Vds
xmkn OUTN GKNN XN VSS sg13_lv_nmos w=8.1u l=1u ng=18
xmcp OUTP GCPP XS VDD sg13_lv_pmos w=4.05u l=0.5u ng=9 $ short gate: less charge through VCP at each turn-on
xmcn OUTN GCPN XS VDD sg13_lv_pmos w=4.05u l=0.5u ng=9
* switch logic
xiclk CLK CLKB VDD VSS lavrin_dac_inv
xtff CLK CLKB A AB VDD VSS lavrin_dac_tffn
* muxes: SPB = not(CLK.A + CLKB.QB) (source to OUTP), SNB = not(CLK.A + CLKB.Q) (sink to OUTP)
xaoip CLK A CLKB QB SPB VDD VSS lavrin_dac_aoi22
xaoin CLK A CLKB Q SNB VDD VSS lavrin_dac_aoi22
xisp SPB SP VDD VSS lavrin_dac_inv
xisn SNB SN VDD VSS lavrin_dac_inv
* PMOS cascode gate drivers: ZP (off) to VCP (on), charge kept inside the reference branch
xdpp SP GCPP ZP XP1 VSS lavrin_dac_drv
xdpn SPB GCPN ZP XP1 VSS lavrin_dac_drv
* NMOS cascode gate drivers: switch to VCN and kick; KP, KN come three inverters late,
* so that a gate floats before its kick falls
xdnp SNB GKNP XN1 KP VSS lavrin_dac_drvk
xdnn SN GKNN XN1 KN VSS lavrin_dac_drvk
xkd1 SN KPB VDD VSS lavrin_dac_inv
xkd2 KPB KP VDD VSS lavrin_dac_inv
xkd3 KP KN VDD VSS lavrin_dac_inv
* wire loads (until drawn)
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

* lavrin_dac_inv: minimum logic inverter
.subckt lavrin_dac_inv IN OUT VH VL
xp OUT IN VH VH sg13_lv_pmos w=1u l=0.13u ng=1         $ twice the NMOS for the mobility ratio
xn OUT IN VL VL sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lavrin_dac_inv

* lavrin_dac_drvk: NMOS cascode gate driver, on VON (VCN) while INB = 0, else floating, kicked by K
.subckt lavrin_dac_drvk INB OUT VON K VSS
xp OUT INB VON VON sg13_lv_pmos w=1u l=0.13u ng=1      $ minimum switch, own n-well at VON
xck OUT K cap_cmim w=3.8u l=3.8u                       $ 22 fF: kick of ~0.5 VDD lands the off gate near 0 V
xkp OUT VSS VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1     $ always-off keeper sets the DC level; l 10u held it too weakly
.ends lavrin_dac_drvk

* lavrin_dac_drv: cascode gate driver, an inverter between the bias nodes VH and VL (bulk on VSS)
.subckt lavrin_dac_drv IN OUT VH VL VSS
xp OUT IN VH VH sg13_lv_pmos w=1u l=0.13u ng=1         $ minimum logic sizes
xn OUT IN VL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lavrin_dac_drv

* lavrin_dac_aoi22: Y = not(A1.A2 + B1.B2)
.subckt lavrin_dac_aoi22 A1 A2 B1 B2 Y VDD VSS
xna Y A1 na VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ series pairs at twice the width
xnb na A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnc Y B1 nb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnd nb B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpa pm A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpb pm A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpc Y B1 pm VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpd Y B2 pm VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends lavrin_dac_aoi22

* lavrin_dac_tg: transmission gate, on when EN = 1
.subckt lavrin_dac_tg X Y EN ENB VDD VSS
xn X EN Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp X ENB Y VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lavrin_dac_tg

* lavrin_dac_tffn: negative-edge toggle flip-flop, static master-slave; A toggles at each CLK fall
* Any power-up state is valid (either phase of the RZ alternation).
.subckt lavrin_dac_tffn CLK CLKB A AB VDD VSS
* master, transparent while CLK = 1
xtm AB M CLK CLKB VDD VSS lavrin_dac_tg
xim1 M MB VDD VSS lavrin_dac_inv
xim2 MB MF VDD VSS lavrin_dac_inv
xtmf MF M CLKB CLK VDD VSS lavrin_dac_tg
* slave, transparent while CLK = 0
xts MB S CLKB CLK VDD VSS lavrin_dac_tg
xis1 S SB VDD VSS lavrin_dac_inv
xis2 SB SF VDD VSS lavrin_dac_inv
xtsf SF S CLK CLKB VDD VSS lavrin_dac_tg
* outputs: A = not S, AB = S, which feeds D
xia S A VDD VSS lavrin_dac_inv
xib A AB VDD VSS lavrin_dac_inv
cwm M VSS 1f
cws S VSS 1f
.ends lavrin_dac_tffn
