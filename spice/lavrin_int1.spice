* lavrin_int1: first C-gm integrator of the CIFF loop, C1 with a cross-coupled inverter pair per node
* x1 = v(V1P) - v(V1N); current into V1P raises x1. Both outputs invert: V1P up pulls O2P and
* OSP down (spice/lavrin.spice crosses them). g_net = g0 + G_A1 - G_A2 must stay small and positive.
.subckt lavrin_int1 V1P V1N O2P O2N OSP OSN VBP VDD VSS
* rail
xmr RAIL1 VBP VDD VDD sg13_lv_pmos w=1u l=4u m=3        $ 3 VBP units, 1.5 uA for 16 units and the replica
xcr RAIL1 VSS cap_cmim w=36u l=36u                      $ 1.9 pF holds the rail across a clock
* C1: 24 pF a side, four pieces under the kit's largest MIM
xc1pa V1P VSS cap_cmim w=80u l=50u                      $ swing within 40 mV at -6 dBFS (R5)
xc1pb V1P VSS cap_cmim w=80u l=50u
xc1pc V1P VSS cap_cmim w=80u l=50u
xc1pd V1P VSS cap_cmim w=80u l=50u
xc1na V1N VSS cap_cmim w=80u l=50u
xc1nb V1N VSS cap_cmim w=80u l=50u
xc1nc V1N VSS cap_cmim w=80u l=50u
xc1nd V1N VSS cap_cmim w=80u l=50u
* A1, side p: diode-connected, +G_A1
xa1pp V1P V1P eb1p RAIL1 sg13_lv_pmos w=32u l=10u       $ 320 um2 keeps the weak-inversion gm spread small
xa1pn V1P V1P ea1p VSS sg13_lv_nmos w=2u l=50u          $ 100 um2 (R19); its gm/gds sets most of g0
* Re and Rp share the cancellation, so that g_net does not follow the DAC's common-mode error current
xrea1p ea1p SN1 VSS rppd w=0.5u l=31u b=0               $ Re, ~16 kohm: lowers G_A1 by gm_n^2 Re
xreb1p eb1p RAIL1 VSS rppd w=0.5u l=27.5u b=0           $ Rp, ~14 kohm: lowers G_A1 by gm_p^2 Rp
* A2, side p: input from V1N, -G_A2
xa2pp V1P V1N RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa2pn V1P V1N SN1 VSS sg13_lv_nmos w=2u l=50u
* A1, side n
xa1np V1N V1N eb1n RAIL1 sg13_lv_pmos w=32u l=10u
xa1nn V1N V1N ea1n VSS sg13_lv_nmos w=2u l=50u
xrea1n ea1n SN1 VSS rppd w=0.5u l=31u b=0
xreb1n eb1n RAIL1 VSS rppd w=0.5u l=27.5u b=0
* A2, side n
xa2np V1N V1P RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u
xa2nn V1N V1P SN1 VSS sg13_lv_nmos w=2u l=50u
* G12 into int2 (loop coefficient a, lavrin/loop.py); output units at a quarter of the A unit's
* lengths: full size coupled enough v1 into v2 to make the loop oscillate (doc/failures.md)
xg12pp O2P V1P RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=4 $ 4 units, ~15 uS a side
xg12pn O2P V1P SN1 VSS sg13_lv_nmos w=1u l=25u m=4      $ A unit's W/L: NMOS and PMOS currents balance
xg12np O2N V1N RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=4
xg12nn O2N V1N SN1 VSS sg13_lv_nmos w=1u l=25u m=4
* G1s, feed-forward into the gain stage
xg1spp OSP V1P RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=2 $ 2 units, ~7.5 uS a side
xg1spn OSP V1P SN1 VSS sg13_lv_nmos w=1u l=25u m=2
xg1snp OSN V1N RAIL1 RAIL1 sg13_lv_pmos w=8u l=2.5u m=2
xg1snn OSN V1N SN1 VSS sg13_lv_nmos w=1u l=25u m=2
* REF1: v1's common mode, from rppd, so it spreads with rppd and not with the NMOS threshold
xmref REF1 VBP VDD VDD sg13_lv_pmos w=1u l=4u           $ one VBP unit, 0.5 uA
* R_ref: 22 pieces in series, about 1.06 Mohm, upright beside the A units in the layout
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
xcref REF1 VSS cap_cmim w=20u l=20u                     $ 0.6 pF: 250 kHz pole on the chain's noise
* SN1 replica loop: an A unit on REF1 drives the SN1 sink, so SN1 sits one A-unit NMOS VGS
* below REF1 and v1's common mode lands on REF1; its PMOS on RAIL1 also pulls v1 back
xrpp FB1 REF1 RAIL1 RAIL1 sg13_lv_pmos w=32u l=10u      $ A unit
xrpn FB1 REF1 SN1 VSS sg13_lv_nmos w=2u l=50u
xcfb FB1 SN1 cap_cmim w=20u l=20u                       $ 0.6 pF across xsn: dominant pole and a lead (to VSS: less phase margin)
xsn SN1 FB1 VSS VSS sg13_lv_nmos w=1u l=16u             $ moderate inversion: FB1 near 0.4 V, the replica saturated
xcsn SN1 VSS cap_cmim w=20u l=20u                       $ 0.6 pF
.ends lavrin_int1
