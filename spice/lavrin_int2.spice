* lavrin_int2: second C-gm integrator of the CIFF loop.
* Polarity: x2 = v(V2P) - v(V2N). The output G2s inverts: V2P up pulls OSP down.
* Nodes V2P/V2N each carry C2 to VSS and are fed by int1's G12. Per side: a diode-connected
* inverter A1 (+G_A1, with the enhancement resistor Re in its NMOS source) and a
* cross-coupled A2 (-G_A2), as in int1 (spice/lavrin_int1.spice), on a current-fed rail RAIL2
* and a source node SN2 (a diode, as in int1). Here A1's PMOS is 6% wider than A2's, so
* that G_A1 exceeds G_A2 and g_net2 sits at about 180 nS alone at tt (1.2% of G12): node 2's units are small (their gate
* capacitance adds to C2), so their mismatch spread is larger (sigma about 32 nS in scratch
* runs over 16 seeds), and a leak of node 2 costs little: x2 swings a few mV and its pole
* (about 4 kHz) leaves second-order shaping above it (lavrin/loop.py with these leaks).
* Unit: PMOS w=8u l=2.5u (weak inversion, gm/ID about 27 S/A at about 0.09 uA), NMOS w=1u
* l=25u; the same W/L as int1's unit, so the common mode lands in the same place.
.subckt lavrin_int2 V2P V2N OSP OSN VBP VDD VSS
* Local rail: 2 x 0.5 uA = 1 uA for 10 units (about 0.1 uA a unit), mirror of VBP (unit
* w=1u l=4u).
xmr RAIL2 VBP VDD VDD sg13_lv_pmos w=1u l=4u m=2
* Rail decoupling, 1.9 pF.
xcr RAIL2 VSS cap_cmim w=36u l=36u
* C2: 5 pF of MIM per side, 50u x 67u at 1.5 fF/um2; the unit gates add about 2 pF.
xc2p V2P VSS cap_cmim w=50u l=67u
xc2n V2N VSS cap_cmim w=50u l=67u
* A1, side p: PMOS 8.5u (6% over the unit) sets G_A1 above G_A2 (g_net2 positive with margin).
xa1pp V2P V2P RAIL2 RAIL2 sg13_lv_pmos w=8.5u l=2.5u
xa1pn V2P V2P ea1p VSS sg13_lv_nmos w=1u l=25u
* Re: rppd 0.5u x 5u (about 2.5 kohm): the enhancement resistor, a small trim of G_A1 here.
xrea1p ea1p SN2 VSS rppd w=0.5u l=5u b=0
* A2, side p.
xa2pp V2P V2N RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u
xa2pn V2P V2N SN2 VSS sg13_lv_nmos w=1u l=25u
* A1, side n.
xa1np V2N V2N RAIL2 RAIL2 sg13_lv_pmos w=8.5u l=2.5u
xa1nn V2N V2N ea1n VSS sg13_lv_nmos w=1u l=25u
xrea1n ea1n SN2 VSS rppd w=0.5u l=5u b=0
* A2, side n.
xa2np V2N V2P RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u
xa2nn V2N V2P SN2 VSS sg13_lv_nmos w=1u l=25u
* G2s: three units per side, about 11 uS at tt (one side's transconductance): G1s / G2s
* about 0.7, twice the value that makes the NTF exactly (1 - z^-1)^2 for G12 15 uS and C2
* about 6 pF with the gates (lavrin/loop.py design()). With four units the modulator's
* comparator input measured 0.26 x1 + 0.6 x2 (a ratio of 0.43 against 0.35 exact) and the
* transistor loop oscillated; the extra weight on x1 keeps the loop stable.
xg2spp OSP V2P RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u m=3
xg2spn OSP V2P SN2 VSS sg13_lv_nmos w=1u l=25u m=3
xg2snp OSN V2N RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u m=3
xg2snn OSN V2N SN2 VSS sg13_lv_nmos w=1u l=25u m=3
* SN2: diode-connected NMOS w=5u l=2u (about 0.2 V at 1 uA), as SN1 in int1; v2's common
* mode 0.42..0.62 V over corners (int2 alone, scratch corner runs).
xsn SN2 SN2 VSS VSS sg13_lv_nmos w=5u l=2u
xcsn SN2 VSS cap_cmim w=20u l=20u
.ends lavrin_int2
