* lavrin: second-order CIFF continuous-time sigma-delta modulator, top level (not a leaf).
* Benches .include this file; the leaf cells come from spice/lavrin_*.spice.
* Wiring of the loop signs: the input gm is inverting (INP up pulls v1p down); the DAC with
* D = 1 pushes v1p up (negative feedback). G12 is crossed into int2 (O2P -> v2n) so that x2
* integrates +x1 and both feed-forward paths reach the summing nodes with the same sign.
.subckt lavrin VDD VSS INP INN VCM CLK IBIAS D
xbias IBIAS vbp vbn VDD VSS lavrin_bias
xgm INP INN v1p v1n VCM vbp VDD VSS lavrin_gm
xint1 v1p v1n v2n v2p sp sn vbp VDD VSS lavrin_int1
xint2 v2p v2n sp sn vbp VDD VSS lavrin_int2
xgain sp sn gp gn vbp VDD VSS lavrin_gain
xlatch gp gn CLK D qb VDD VSS lavrin_latch
xdac D qb CLK v1p v1n vbp vbn VDD VSS lavrin_dac
* D is the latch's buffered Q; qb is its complement.
.ends lavrin
