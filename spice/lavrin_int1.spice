* lavrin_int1: first C-gm integrator of the CIFF loop.
* Polarity: x1 = v(V1P) - v(V1N). Current into V1P raises x1. Both outputs invert: V1P up
* pulls O2P and OSP down (the top level crosses O2P/O2N into int2, see spice/lavrin.spice).
* Nodes V1P/V1N each carry C1 to VSS. Per side: a diode-connected inverter A1 (conductance
* +G_A1, lowered by the enhancement resistor Re in its NMOS source) and a cross-coupled
* inverter A2 fed from the other side (-G_A2), so that the net node conductance
* g_net = g0 + G_A1 - G_A2 stays small and positive, and the pairs give the nodes a low
* common-mode impedance that sets v1's common mode (lavrin architecture, section Integrators).
* The output units (G12 = 4, G1s = 2) have the A unit's W/L at a quarter of its lengths
* (PMOS 8u x 2.5u, NMOS 1u x 25u), so that their NMOS and PMOS currents balance near the
* operating point that the A units set (the difference is a common-mode error current into
* int2 and the gain stage) while their gate-drain capacitance stays small: at full size the
* G12 units coupled 1.6 pF from v1 into v2, so each DAC pulse kicked x2 by 4 mV against
* the integration and the loop oscillated (docs/failures.md); now 0.23 pF. The units share a current-fed rail
* RAIL1 and a source node SN1.
* A unit: PMOS w=32u l=10u (320 um2, weak inversion at about 0.09 uA: gm/ID about 27 S/A; the
* area keeps the threshold spread, which moves a weak-inversion gm by dVt/(n UT), at about
* 0.7% of G_A: g_net sigma about 7 nS at tt for int1 alone, scratch runs over 16 seeds; in
* the gnet bench with the DAC and transconductor on the node, about 21 nS: pending gnet_sigma);
* NMOS w=2u l=50u (100 um2, R19; moderate inversion, gm/ID about 15 S/A; gm/gds about 70
* gives most of int1's own g0).
* SN1: the NMOS sources sit on a diode-connected NMOS (w=2u l=2u, about 0.26 V at 1.5 uA)
* that carries the whole rail current, so that v1's common mode is about 0.53 V at tt
* (0.44 at ff_hot, 0.58 at ss_cold in the gnet bench; R4 asks 0.45..0.6) while the unit NMOS
* stays at the current density of its matched size. A resistor there (150 kohm) spread less over corners (0.07 V against 0.16 V)
* but degenerated the common-mode conductance about 4.5 times (I R / (n UT) at 0.23 V): the
* transconductor's and DAC's common-mode error currents then moved v1 by 0.13 V at tt
* (docs/failures.md). The diode degenerates it about 1.5 times.
* For differential signals SN1 is a virtual ground (the p and n currents cancel in it).
.subckt lavrin_int1 V1P V1N O2P O2N OSP OSN VBP VDD VSS
* Local rail: 3 x 0.5 uA = 1.5 uA for 16 units (about 0.09 uA a unit at tt), mirror of VBP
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
* A1, side p: diode-connected unit; Re lowers G_A1 by about gm_n^2 Re.
xa1pp V1P V1P RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa1pn V1P V1P ea1p VSS sg13_lv_nmos w=2u l=50u
* Re: rppd 0.5u x 95u (about 48 kohm): cancels 52% of the node's g0 at tt with the
* transconductor's and the DAC's output conductances on the node (bench gnet prints it).
xrea1p ea1p SN1 VSS rppd w=0.5u l=95u b=0
* A2, side p: input from V1N, output on V1P: -G_A2.
xa2pp V1P V1N RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa2pn V1P V1N SN1 VSS sg13_lv_nmos w=2u l=50u
* A1, side n.
xa1np V1N V1N RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa1nn V1N V1N ea1n VSS sg13_lv_nmos w=2u l=50u
xrea1n ea1n SN1 VSS rppd w=0.5u l=95u b=0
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
* SN1: diode-connected NMOS w=2u l=2u (weak/moderate inversion at 1.5 uA, about 0.26 V at
* tt), decoupled by 0.6 pF.
xsn SN1 SN1 VSS VSS sg13_lv_nmos w=2u l=2u
xcsn SN1 VSS cap_cmim w=20u l=20u
.ends lavrin_int1
