* lavrin: second-order CIFF continuous-time sigma-delta modulator, top level (not a leaf).
* Benches .include this file; the leaf cells come from spice/lavrin_*.spice.
* Polarity (lavrin architecture, section Signal flow): x1 = v1p - v1n, x2 = v2p - v2n.
* The transconductor is non-inverting (INP up pushes current into v1p). D = 1 lowers x1:
* the DAC sinks I_DAC from v1p and sources it into v1n. int1's G12 inverts, so its outputs
* are crossed into int2 (O2P -> v2n): x2 integrates +x1. G1s and G2s invert too, so both
* are crossed into the gain stage (OSP -> sn): x1 > 0 or x2 > 0 puts more current into sp,
* the gain stage then gives gp > gn and the latch D = 1, which lowers x1.
.subckt lavrin VDD VSS INP INN VCM CLK IBIAS D
xbias IBIAS vbp vbn VDD VSS lavrin_bias
xgm INP INN v1p v1n VCM vbp vbn VDD VSS lavrin_gm
xint1 v1p v1n v2n v2p sn sp vbp VDD VSS lavrin_int1
xint2 v2p v2n sn sp vbp VDD VSS lavrin_int2
xgain sp sn gp gn vbp VDD VSS lavrin_gain
xlatch gp gn CLK D qb VDD VSS lavrin_latch
xdac D qb CLK v1p v1n vbp vbn VDD VSS lavrin_dac
* D is the latch's buffered Q; qb is its complement.
.ends lavrin
