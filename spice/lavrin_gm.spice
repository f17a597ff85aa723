* lavrin_gm: input transconductor, rppd R_in into an inverter-regulated conveyor per side, class A
* Non-inverting: i(OUTP) - i(OUTN) = +G_in (v(INP) - v(INN)). VCM is the replica's copy of X.
* n parallel units are one device of w = n x unit w with ng = n, as the layout draws them.
.subckt lavrin_gm INP INN OUTP OUTN VCM VBP VBN VDD VSS
* side P
xrip INP XP VSS rppd w=1u l=194u b=0                   $ 50 kohm R_in sets G_in; 194 um2 matches the sides
vbkp GPB GP DC 0 AC 0                                  $ 0 V loop break for benches/gm_loop.sp
xmcp OUTP GP XP VSS sg13_lv_nmos w=90u l=1u ng=36      $ MC, weak inversion: lowest VGS leaves the booster PMOS its margin (R21)
xmsp XP VBNL SSP VSS sg13_lv_nmos w=57u l=4u ng=19     $ sink, 228 um2 for offset
xrsp SSP VSS VSS rppd w=1u l=127u b=0                  $ 33 kohm degeneration for noise, 1/19 of the replica's
xmop OUTP VBPL SOP VDD sg13_lv_pmos w=47.5u l=8u ng=19 $ source, L 8u for gm/gds, 380 um2 for offset
xrop VDD SOP VSS rppd w=1u l=200u b=0                  $ 52 kohm degeneration lowers gout and noise
* booster
xbnp CBP XP VSB VSS sg13_lv_nmos w=8u l=5u ng=4        $ weak inversion; L 5u for gm/gds
xbcp GPB GR CBP VSS sg13_lv_nmos w=10u l=1u ng=4       $ cascode on GR: 4 replica MC units, so its VGS tracks GR
xbpp GPB XP RAILB RAILB sg13_lv_pmos w=5u l=24u ng=4   $ W/L 0.05 puts VSG above MC's VGS (margin at sf_cold)
xcgp GP VSS cap_cmim w=18u l=18u                       $ booster loop's dominant pole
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
* replica conveyor, 1/19 of a side: one source unit sets the sinks' gate VBNL by KCL,
* so the side sinks match the side sources whatever VBPL is
xmra VBNL VBPL SRA VDD sg13_lv_pmos w=2.5u l=8u ng=1    $ one unit of the side sources
xrra VDD SRA VSS rppd w=1u l=3800u b=0                 $ 19 x the side source's resistor in one piece
xmcr VBNL GR VCM VSS sg13_lv_nmos w=10u l=1u ng=4      $ 4 MC units at 1/19 current: VGS near MC's, VBNL just above VCM
xmsr VCM VBNL SSR VSS sg13_lv_nmos w=3u l=4u ng=1      $ one unit of the side sinks, gate on its cascoded drain
xrsr SSR VSS VSS rppd w=1u l=2413u b=0                 $ 19 x the side sink's resistor in one piece
* replica booster: drives the replica MC, since a booster tied to its own output sits off X
xbnr CBR VCM VSB VSS sg13_lv_nmos w=2u l=5u ng=1       $ one unit of the side boosters (1/4)
xbcr GR GR CBR VSS sg13_lv_nmos w=2.5u l=1u ng=1
xbpr GR VCM RAILB RAILB sg13_lv_pmos w=1.25u l=24u ng=1
xcgr GR VSS cap_cmim w=9u l=9u
* decoupling (VBNL noise is common to both sinks)
xcvcm VCM VSS cap_cmim w=20u l=20u                     $ ~0.6 pF
xcbn VBNL VSS cap_cmim w=10u l=10u
* source reference: sets I_B only; the source/sink balance comes from the replica
xmnc1 VBPL VBN NC1 VSS sg13_lv_nmos w=1u l=4u ng=1     $ two stacked VBN units: ~0.25 uA
xmnc2 NC1 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xmpr VBPL VBPL SPR VDD sg13_lv_pmos w=2.5u l=8u ng=1    $ one unit of the side sources
xrpr VDD SPR VSS rppd w=0.5u l=1890u b=0               $ 19 x 52 kohm
xcbp VBPL VDD cap_cmim w=10u l=10u
* booster rail
xmf RAILB VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=2       $ 2 VBP units, 1.0 uA for the three boosters (4:4:1): the power trim
* VSB: flipped voltage follower, so that X = SVR + n UT ln 14 (threshold cancels)
vbks SVE SVG DC 0 AC 0                                 $ 0 V loop break for benches/gm_loop.sp
xf1 SVE SVR VSB VSS sg13_lv_nmos w=32u l=5u ng=16      $ 16 booster NMOS units at 1/14 of their density; thin drain margin at ff_hot
xf2 VSB SVG VSS VSS sg13_lv_nmos w=1u l=2u ng=1        $ W/L 0.5 lifts SVE above VSB; triode at ss_cold only lowers the loop gain
xfi0 SVE VBP FI1 VDD sg13_lv_pmos w=1u l=4u ng=1        $ four stacked VBP units: ~0.125 uA
xfi1 FI1 VBP FI2 VDD sg13_lv_pmos w=1u l=4u ng=1
xfi2 FI2 VBP FI3 VDD sg13_lv_pmos w=1u l=4u ng=1
xfi3 FI3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xcsv SVE VSS cap_cmim w=30u l=30u                      $ 1.35 pF: the VSB loop's dominant pole
* SVR: ~0.125 uA into rppd, so X follows the sheet corner
xsr0 SVR VBP SR1 VDD sg13_lv_pmos w=1u l=4u ng=1        $ four stacked VBP units
xsr1 SR1 VBP SR2 VDD sg13_lv_pmos w=1u l=4u ng=1
xsr2 SR2 VBP SR3 VDD sg13_lv_pmos w=1u l=4u ng=1
xsr3 SR3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xrsv SVR VSS VSS rppd w=0.5u l=3463u b=0               $ 1.76 Mohm
xcsr SVR VSS cap_cmim w=10u l=10u
* booster rail decoupling
xcrb RAILB VSS cap_cmim w=20u l=20u
.ends lavrin_gm
