* lavrin: second-order CIFF continuous-time sigma-delta modulator, top level of the leaf cells
* x1 = v1p - v1n, x2 = v2p - v2n; INP up raises x1, D = 1 lowers it. The integrators' outputs
* invert and are crossed (O2P -> v2n, OSP -> sn): x1 > 0 or x2 > 0 gives gp > gn and D = 1.
.subckt lavrin VDD VSS INP INN VCM CLK IBIAS D
xbias IBIAS vbp vbn VDD VSS lavrin_bias
xgm INP INN v1p v1n VCM vbp vbn VDD VSS lavrin_gm
xint1 v1p v1n v2n v2p sn sp vbp VDD VSS lavrin_int1
xint2 v2p v2n sn sp vbp VDD VSS lavrin_int2
xgain sp sn gp gn vbp VDD VSS lavrin_gain
* D is the latch's buffered Q, qb its complement
xlatch gp gn CLK D qb VDD VSS lavrin_latch
xdac D qb CLK v1p v1n vbp vbn VDD VSS lavrin_dac
.ends lavrin
