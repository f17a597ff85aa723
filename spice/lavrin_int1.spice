* lavrin_int1: first C-gm integrator of the CIFF loop.
* Polarity: x1 = v(V1P) - v(V1N). Current into V1P raises x1. Both outputs invert: V1P up
* pulls O2P and OSP down (the top level crosses O2P/O2N into int2, see spice/lavrin.spice).
* Nodes V1P/V1N each carry C1 to VSS. Per side: a diode-connected inverter A1 (conductance
* +G_A1, lowered by the enhancement resistors Re in its NMOS source and Rp in its PMOS
* source) and a cross-coupled
* inverter A2 fed from the other side (-G_A2), so that the net node conductance
* g_net = g0 + G_A1 - G_A2 stays small and positive, and the pairs give the nodes a low
* common-mode impedance that sets v1's common mode (lavrin architecture, section Integrators).
* The output units (G12 = 4, G1s = 2) have the A unit's W/L at a quarter of its lengths
* (PMOS 8u x 2.5u, NMOS 1u x 25u), so that their NMOS and PMOS currents balance near the
* operating point that the A units set (the difference is a common-mode error current into
* int2 and the gain stage) while their gate-drain capacitance stays small: at full size the
* G12 units coupled 1.6 pF from v1 into v2, so each DAC pulse kicked x2 by 4 mV against
* the integration and the loop oscillated (doc/failures.md); now 0.23 pF. The units share a current-fed rail
* RAIL1 and a source node SN1.
* A unit: PMOS w=32u l=10u (320 um2, weak inversion at about 45 nA at tt (scratch operating
* point): gm/ID about 27 S/A; the area keeps the threshold spread, which moves a weak-inversion
* gm by dVt/(n UT), at about 0.7% of G_A: g_net sigma about 7 nS at tt for int1 alone, scratch
* runs over 16 seeds; in the gnet bench with the DAC and transconductor on the node, 14.2 nS
* over 30 seeds at tt: pending gnet_sigma; the DAC's common-mode error current, which the A
* units' NMOS carry, no longer moves it much: see Re and Rp);
* NMOS w=2u l=50u (100 um2, R19; moderate inversion, gm/ID about 15 S/A; gm/gds about 70
* gives most of int1's own g0).
* SN1: the NMOS sources sit on a node held by a replica loop (the end of the file): a copy of
* the A unit with its gate on a reference REF1 (0.5 uA into an rppd chain) and its drain on
* the gate of the SN1 sink puts SN1 one A-unit NMOS VGS below REF1, so v1's common mode is
* REF1 within 5 mV: 0.524 V at tt, 0.481 at ff_hot, 0.566 at ss_cold, 0.521 at sf_cold,
* 0.518 at fs_cold (R4 asks 0.45..0.6; `signoff sim signoff/lavrin.toml gnet --corner C`,
* v1_cm_v), against 0.438..0.579 V with the former diode on SN1, whose VGS added to the
* units' (doc/failures.md). REF1 spreads with rppd's corners (+-9.5%), no longer with the
* NMOS threshold. The replica's PMOS sits on RAIL1, which follows v1's common mode, so the
* loop also pulls v1 back: node 1's common-mode conductance is 4.83 uS a side at tt (4.79
* ff_hot, 4.05 ss_cold, 5.06 sf_cold, 4.72 fs_cold; gnet's gcm1_us, 50 nA a side) against
* 1.02 uS with the diode (scratch operating point, the same 50 nA). Over 30 seeds at tt
* (`signoff sim signoff/lavrin.toml gnet --corner tt --samples 30`): g_net 3.3..56.5 nS,
* sigma 14.2 nS, v1's common mode 0.389..0.541 V; with the diode, 10 of the seeds read
* -15.2..81.1 nS, sigma 31.3, and 0.418..0.612 V (`--samples 10`). The low seed (3.3 nS, v1 0.389 V, 0.57 uS) looks like the
* scratch point with 90 nA drawn from each side (v1 0.396 V): the A units' NMOS, 45 nA each,
* starve and the loop lets go (pending gnet_mismatch).
* A resistor for SN1 (150 kohm) had spread less over corners than the diode but degenerated
* the common-mode conductance about 4.5 times (doc/failures.md).
* For differential signals SN1 is a virtual ground (the p and n currents cancel in it).
.subckt lavrin_int1 V1P V1N O2P O2N OSP OSN VBP VDD VSS
* Supply current 2.0 uA (2.4 uW at 1.2 V, the int1 allocation): the rail 1.5 uA and REF1 0.5 uA.
* Local rail: 3 x 0.5 uA = 1.5 uA for 16 units and the replica (A units about 45 nA each at
* tt, output units' PMOS about 110 nA: shorter L), mirror of VBP
* (unit w=1u l=4u as the bias diode). It keeps about 0.14 V at ss_cold and 1.08 V, where
* its current falls to about 1.35 uA (G12 -1% there, scratch run).
xmr RAIL1 VBP VDD VDD sg13_lv_pmos w=1u l=4u m=3
* Rail decoupling, 1.9 pF: holds the rail still across a clock.
xcr RAIL1 VSS cap_cmim w=36u l=36u
* C1: 24 pF of MIM per side (swing within +-40 mV at -6 dBFS, R5), four matched pieces of
* 80u x 50u at 1.5 fF/um2 (the kit's largest MIM is 5625 um2); the unit gates add about
* 13 pF per side.
xc1pa V1P VSS cap_cmim w=80u l=50u
xc1pb V1P VSS cap_cmim w=80u l=50u
xc1pc V1P VSS cap_cmim w=80u l=50u
xc1pd V1P VSS cap_cmim w=80u l=50u
xc1na V1N VSS cap_cmim w=80u l=50u
xc1nb V1N VSS cap_cmim w=80u l=50u
xc1nc V1N VSS cap_cmim w=80u l=50u
xc1nd V1N VSS cap_cmim w=80u l=50u
* A1, side p: diode-connected unit; Re in its NMOS source and Rp in its PMOS source lower
* G_A1 by about gm_n^2 Re + gm_p^2 Rp.
xa1pp V1P V1P eb1p RAIL1 sg13_lv_pmos w=32u l=10u
xa1pn V1P V1P ea1p VSS sg13_lv_nmos w=2u l=50u
* Re: rppd 0.5u x 31u (about 16 kohm) and Rp: rppd 0.5u x 27.5u (about 14 kohm) share the
* cancellation (0.518 of node 1's g0 at tt, g_net 67.5 nS, of which 65.0 nS is the DAC's
* switching term; `signoff sim signoff/lavrin.toml gnet --corner tt`, commit of this line;
* at 27u and 24u the DAC with kicked cascode gates left 0.455) so that g_net does not
* follow the DAC's common-mode error
* current. That current flows through the A units' NMOS (the rail fixes the PMOS currents):
* with Re alone (100u) its gm_n^2 Re term moved g_net by -0.63 nS per nA into each side at
* tt, against +0.23 from the NMOS output conductance; with Rp alone the +0.23 stayed. With
* the split, int1's static g at tt stays 12..22 nS for -90..+90 nA a side (Re 100u alone:
* +61..-38 nS, negative beyond about +40 nA), and 27..54 nS for -56..+90 nA at the other
* corners (scratch operating points, x1 held at 0); at -90 nA the A units' NMOS starve at
* ss_cold, sf_cold and fs_cold (v1 0.32..0.41 V) with either split.
xrea1p ea1p SN1 VSS rppd w=0.5u l=31u b=0
xreb1p eb1p RAIL1 VSS rppd w=0.5u l=27.5u b=0
* A2, side p: input from V1N, output on V1P: -G_A2.
xa2pp V1P V1N RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa2pn V1P V1N SN1 VSS sg13_lv_nmos w=2u l=50u
* A1, side n.
xa1np V1N V1N eb1n RAIL1 sg13_lv_pmos w=32u l=10u
xa1nn V1N V1N ea1n VSS sg13_lv_nmos w=2u l=50u
xrea1n ea1n SN1 VSS rppd w=0.5u l=31u b=0
xreb1n eb1n RAIL1 VSS rppd w=0.5u l=27.5u b=0
* A2, side n.
xa2np V1N V1P RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa2nn V1N V1P SN1 VSS sg13_lv_nmos w=2u l=50u
* G12: four output units per side, about 15 uS at tt (one side's transconductance), into int2's
* nodes (the loop's a = G12 T / C2 with C2 of int2; lavrin/loop.py).
xg12pp O2P V1P RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=4
xg12pn O2P V1P SN1 VSS sg13_lv_nmos w=1u l=25u m=4
xg12np O2N V1N RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=4
xg12nn O2N V1N SN1 VSS sg13_lv_nmos w=1u l=25u m=4
* G1s: two output units per side, about 7.5 uS, feed-forward into the gain stage's summing nodes.
xg1spp OSP V1P RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=2
xg1spn OSP V1P SN1 VSS sg13_lv_nmos w=1u l=25u m=2
xg1snp OSN V1N RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=2
xg1snn OSN V1N SN1 VSS sg13_lv_nmos w=1u l=25u m=2
* SN1 from a replica loop (a flipped voltage follower), so that v1's common mode follows
* REF1 over corners instead of two NMOS VGS (the former diode on SN1 put v1 at 0.438 V at
* ff_hot and 0.579 at ss_cold), with SN1 held at low impedance by the loop.
* REF1: 0.5 uA from a VBP mirror unit (w=1u l=4u, as the bias diode) into an rppd chain of
* about 1.06 Mohm: 0.525 V at tt; rppd's corners (-9.3% at ff_hot, +9.5% at ss_cold with
* its temperature coefficient) give 0.48 and 0.57 V, inside R4's 0.45..0.6.
xmref REF1 VBP VDD VDD sg13_lv_pmos w=1u l=4u
* R_ref: 22 pieces of rppd 0.5u x 93.4u (48 kohm each) in series, standing upright beside
* the A units in the layout.
xrref01 REF1 REF1_1 VSS rppd w=0.5u l=93.4u b=0
xrref02 REF1_2 REF1_1 VSS rppd w=0.5u l=93.4u b=0
xrref03 REF1_2 REF1_3 VSS rppd w=0.5u l=93.4u b=0
xrref04 REF1_4 REF1_3 VSS rppd w=0.5u l=93.4u b=0
xrref05 REF1_4 REF1_5 VSS rppd w=0.5u l=93.4u b=0
xrref06 REF1_6 REF1_5 VSS rppd w=0.5u l=93.4u b=0
xrref07 REF1_6 REF1_7 VSS rppd w=0.5u l=93.4u b=0
xrref08 REF1_8 REF1_7 VSS rppd w=0.5u l=93.4u b=0
xrref09 REF1_8 REF1_9 VSS rppd w=0.5u l=93.4u b=0
xrref10 REF1_10 REF1_9 VSS rppd w=0.5u l=93.4u b=0
xrref11 REF1_10 REF1_11 VSS rppd w=0.5u l=93.4u b=0
xrref12 REF1_12 REF1_11 VSS rppd w=0.5u l=93.4u b=0
xrref13 REF1_12 REF1_13 VSS rppd w=0.5u l=93.4u b=0
xrref14 REF1_14 REF1_13 VSS rppd w=0.5u l=93.4u b=0
xrref15 REF1_14 REF1_15 VSS rppd w=0.5u l=93.4u b=0
xrref16 REF1_16 REF1_15 VSS rppd w=0.5u l=93.4u b=0
xrref17 REF1_16 REF1_17 VSS rppd w=0.5u l=93.4u b=0
xrref18 REF1_18 REF1_17 VSS rppd w=0.5u l=93.4u b=0
xrref19 REF1_18 REF1_19 VSS rppd w=0.5u l=93.4u b=0
xrref20 REF1_20 REF1_19 VSS rppd w=0.5u l=93.4u b=0
xrref21 REF1_20 REF1_21 VSS rppd w=0.5u l=93.4u b=0
xrref22 VSS REF1_21 VSS rppd w=0.5u l=93.4u b=0
* REF1 decoupling, 0.6 pF: a 250 kHz pole on the chain's thermal noise (common mode).
xcref REF1 VSS cap_cmim w=20u l=20u
* Replica unit: an A unit (same sizes) with its gate on REF1, its PMOS on RAIL1 and its NMOS
* source on SN1, so it carries the A units' current density when v1 = REF1. Its drain FB1
* drives the SN1 sink: SN1 settles where the replica NMOS carries the replica PMOS's
* current, i.e. SN1 = REF1 - VGS of an A unit's NMOS, so v1's common mode = REF1 within
* a few mV at every corner. The replica PMOS sits on RAIL1: when v1 rises, RAIL1 rises,
* the replica's current rises and SN1 falls, so the loop also acts on v1's common mode
* (common-mode conductance 4.05..5.06 uS a side over the corners, gnet's gcm1_us, against
* about 1 uS with the diode).
xrpp FB1 REF1 RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xrpn FB1 REF1 SN1 VSS sg13_lv_nmos w=2u l=50u
* FB1 compensation, 0.6 pF from FB1 to SN1, across the sink xsn (FB1 on the top plate, SN1 on
* the bottom plate): the loop's dominant pole (FB1 sees about 1 Gohm), and a lead on the
* sink's path. The slow path of the loop (SN1 -> A units -> v1's common mode, C1 over the
* units' conductance, a pole near 3 kHz -> RAIL1 -> replica PMOS) still lags at the
* crossover near 55 kHz: with this capacitor to VSS the phase margin read 45.4 deg at ff_hot
* and 46.6 at tt (int1_cm_loop); a larger capacitor to VSS only moves the crossover further
* into that lag (1.2 pF: 42.6, 2.4 pF: 38.0 deg at ff_hot, scratch copies of the bench).
xcfb FB1 SN1 cap_cmim w=20u l=20u
* SN1 sink: NMOS w=1u l=16u, moderate inversion at 0.35..0.85 uA (the units' NMOS currents),
* so that its VGS puts FB1 at 0.40..0.45 V: the replica NMOS keeps 0.13..0.20 V of drain
* voltage (saturated in weak inversion) and the replica PMOS 0.25 V or more (scratch
* operating points at the five corners).
xsn SN1 FB1 VSS VSS sg13_lv_nmos w=1u l=16u
* SN1 decoupling, 0.6 pF.
xcsn SN1 VSS cap_cmim w=20u l=20u
.ends lavrin_int1
