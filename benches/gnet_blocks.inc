* Blocks of the open-loop node-conductance benches (benches/gnet.sp, benches/gnet_tran.sp),
* as in the modulator: bias, transconductor with its inputs at VCM, int1, int2; no gain stage
* or latch, the summing nodes sp/sn held at 0.44 V (the gain stage's input operating point
* at tt). Each deck adds its own DAC drive and forcing sources.
Vdd VDD 0 {vdd}
Ib IBIAS 0 0.5u
xbias IBIAS vbp vbn VDD 0 lavrin_bias
* Transconductor inputs at VCM through the fixture's 1 kohm per side, from VCVSs that draw
* no current from VCM (VCM is the replica's node; a load on it moves the sinks' reference).
Einp INPS 0 VCM 0 1
Rinp INPS INP 1k
Einn INNS 0 VCM 0 1
Rinn INNS INN 1k
xgm INP INN v1p v1n VCM vbp vbn VDD 0 lavrin_gm
xint1 v1p v1n v2n v2p sn sp vbp VDD 0 lavrin_int1
xint2 v2p v2n sn sp vbp VDD 0 lavrin_int2
Vsp sp 0 0.44
Vsn sn 0 0.44
