* lavrin_bias: IBIAS diode and the VBP/VBN references of every block.
* The bench sinks 0.5 uA from IBIAS. Every block mirrors VBP (PMOS unit w=1u l=4u gives
* 0.5 uA) or VBN (NMOS unit w=1u l=4u gives 0.5 uA sink).
.subckt lavrin_bias IBIAS VBP VBN VDD VSS
* PMOS reference diode: the unit P device; l=4u for a low gds (gm/gds > 100 at L=4u in the
* tables) so that mirrors track over Vds; gm/ID ~ 10 S/A at 0.5 uA (moderate inversion).
xmp0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* Unit mirror that feeds the NMOS diode: 0.5 uA.
xmp1 VBN IBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* NMOS reference diode: the unit N device, same reasoning.
xmn0 VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* VBP is the diode node itself; decoupled against VDD so switching blocks do not kick it.
* IBIAS and VBP are one node through a short rppd (two ports of one net need an element).
xrbp IBIAS VBP VSS rppd w=0.5u l=0.5u b=0
xcbp VBP VDD cap_cmim w=10u l=10u
xcbn VBN VSS cap_cmim w=10u l=10u
.ends lavrin_bias
