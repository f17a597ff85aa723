* lavrin_int2: second C-gm integrator of the CIFF loop, as int1 with a diode on SN2
* x2 = v(V2P) - v(V2N), fed by int1's G12. G2s inverts: V2P up pulls OSP down.
* g_net2 is left positive on purpose: a small leak on node 2 costs little (lavrin/loop.py).
.subckt lavrin_int2 V2P V2N OSP OSN VBP VDD VSS
* rail
xmr RAIL2 VBP VDD VDD sg13_lv_pmos w=1u l=4u m=2        $ 2 VBP units, 1 uA for 10 units
xcr RAIL2 VSS cap_cmim w=36u l=36u                      $ 1.9 pF
* C2: 5 pF a side
xc2p V2P VSS cap_cmim w=50u l=67u
xc2n V2N VSS cap_cmim w=50u l=67u
* A1, side p: diode-connected, +G_A1
xa1pp V2P V2P RAIL2 RAIL2 sg13_lv_pmos w=8.5u l=2.5u    $ 6 % over A2's: G_A1 above G_A2, g_net2 positive with margin
xa1pn V2P V2P ea1p VSS sg13_lv_nmos w=1u l=25u          $ int1's unit W/L: the common mode lands alike
xrea1p ea1p SN2 VSS rppd w=0.5u l=5u b=0                $ Re, ~2.5 kohm: a small trim of G_A1
* A2, side p: input from V2N, -G_A2
xa2pp V2P V2N RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u      $ small unit: its gate adds to C2
xa2pn V2P V2N SN2 VSS sg13_lv_nmos w=1u l=25u
* A1, side n
xa1np V2N V2N RAIL2 RAIL2 sg13_lv_pmos w=8.5u l=2.5u
xa1nn V2N V2N ea1n VSS sg13_lv_nmos w=1u l=25u
xrea1n ea1n SN2 VSS rppd w=0.5u l=5u b=0
* A2, side n
xa2np V2N V2P RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u
xa2nn V2N V2P SN2 VSS sg13_lv_nmos w=1u l=25u
* G2s, into the gain stage: G1s/G2s about 0.7, twice the exact NTF's, keeps the loop stable
xg2spp OSP V2P RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u m=3 $ 3 units, ~11 uS a side; 4 units oscillated
xg2spn OSP V2P SN2 VSS sg13_lv_nmos w=1u l=25u m=3
xg2snp OSN V2N RAIL2 RAIL2 sg13_lv_pmos w=8u l=2.5u m=3
xg2snn OSN V2N SN2 VSS sg13_lv_nmos w=1u l=25u m=3
* SN2
xsn SN2 SN2 VSS VSS sg13_lv_nmos w=5u l=2u              $ diode, ~0.2 V at 1 uA
xcsn SN2 VSS cap_cmim w=20u l=20u
.ends lavrin_int2
