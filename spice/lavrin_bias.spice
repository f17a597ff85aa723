* lavrin_bias: IBIAS diode and the VBP/VBN references of every block
* The bench sinks 0.5 uA from IBIAS; blocks mirror VBP (PMOS unit 1u/4u) or VBN (NMOS unit 1u/4u).
.subckt lavrin_bias IBIAS VBP VBN VDD VSS
* references
xmp0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1   $ L 4u: gm/gds > 100, mirrors track over Vds
xmp1 VBN IBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1     $ unit copy, 0.5 uA into the NMOS diode
xmn0 VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1       $ NMOS unit diode
* IBIAS and VBP are one net: a short rppd joins the two ports
xrbp IBIAS VBP VSS rppd w=0.5u l=0.5u b=0
* decoupling against the rails the gates are referred to
xcbp VBP VDD cap_cmim w=10u l=10u
xcbn VBN VSS cap_cmim w=10u l=10u
.ends lavrin_bias
