* lavrin_latch: StrongARM-class dynamic comparator in two stages (a PMOS integrating
* preamplifier and a regenerative latch with its own tail, "double tail"), a NOR SR latch
* behind two isolating inverters, clock buffer and output drivers. sg13_lv devices only.
* CLK high: evaluate. Q = 1 when v(GP) > v(GN) at the CLK rise; Q/QB held by the SR latch
* through the reset phase (CLK low: OP = ON = VDD, OPB = ONB = 0 = SR hold).
* Why two stages: at ss_cold (1.08 V, 0 C) the kit's L = 0.13u devices have thresholds of
* about 0.50 V (N) and 0.50..0.52 V (P), so a cross-coupled inverter pair of them has almost
* no gain near mid-rail (Vtn + |Vtp| ~ VDD) and a StrongARM whose outputs pass through
* mid-rail lingers there for ns. Here the regenerating NMOS pair has its sources on a tail of
* its own and gates near VDD when it starts, and the input pair needs no overdrive of its
* own: it only sets which of two small nodes (DP, DN) rises first.
* Reverse short-channel effect of the kit (ss_cold, |Vgs| = 0.5 V, |Vds| = 0.5 V, W = 1u):
* NMOS 1.0 uA at L = 0.13u, 6.6 at 0.3u, 7.5 at 0.4u; PMOS 0.70 at 0.13u, 1.06 at 0.2u.
* Polarity: GP higher -> MIGP conducts less -> DN rises first -> OP's pull-up turns off
* first -> OP falls -> OPB rises -> QBI = 0, Q = 1. At CLK high with D = 1: OP low, ON high,
* QI high, QBI low (the state that benches/modulator.inc sets with .ic).
.subckt lavrin_latch GP GN CLK Q QB VDD VSS
* Clock buffer: CLKB = not CLK (preamplifier tail and resets), CLKD = not CLKB (latch tail,
* one inverter later, when DP/DN have started). 1u/2u at L min: ~10 fF switched in < 0.3 ns.
xnck CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpck CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnck2 CLKD CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpck2 CLKD CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Preamplifier tail: on while CLK is high; 2u/0.13u at Vsg = VDD drops little, so that the
* input pair keeps all of its 0.52 V source-gate voltage at ss_cold.
xmta TA CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Input pair: 2u/0.13u, ~3 fF of gate load on the gain stage (budgeted in its delay). It
* charges DP/DN (~4 fF each) from 0 at about 1 V/ns at ss_cold (~2.4 uA each).
xmigp DP GP TA VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmign DN GN TA VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Preamplifier reset (CLK low): DP/DN to VSS, which turns the latch's pull-ups on.
xnrdp DP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnrdn DN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Latch tail: on while CLK is high. 0.5u/0.13u: limits the common fall of OP/ON, so that
* the cross-coupled pair regenerates while its gates are still high (1u: 0.07 ns faster
* CLK-to-Q at ss_cold, 0.03 uA more supply current at tt).
xnt ST CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Cross-coupled NMOS: 1u/0.4u, the kit's NMOS length of lowest threshold at ss_cold
* (7.5 against 1.0 uA/um at L = 0.13u, above): gain near mid-rail at every corner.
xnxp OP ON ST VSS sg13_lv_nmos w=1u l=0.4u ng=1
xnxn ON OP ST VSS sg13_lv_nmos w=1u l=0.4u ng=1
* Cross-coupled PMOS: 1u/0.2u, the kit's PMOS length of most current at ss_cold (1.06
* against 0.70 uA/um at 0.13u); restores the high output to VDD.
xpxp OP ON VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpxn ON OP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
* Pull-ups driven by the preamplifier: hold OP/ON at VDD while DP/DN are low (the reset),
* release the side whose preamplifier node rises first. 0.5u/0.13u: at Vsg = VDD they hold
* OP/ON against the 0.5u tail until DP/DN rise.
xpup OP DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpun ON DP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* Isolating inverters: OP and ON see equal loads whatever state the SR latch holds (a NAND
* SR latch on OP/ON directly loaded them unequally and gave an offset of ~0.5 mV that
* followed the last decision). 0.5u/1u: ~1.5 fF on OP/ON.
xniop OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpiop OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnion ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpion ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* NOR SR latch: QI = NOR(ONB, QBI), QBI = NOR(OPB, QI). Holds while OPB = ONB = 0.
* Small gates (0.5u N, 1u P series pair): only the output inverters load them.
xnq1 QI ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnq2 QI QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpq1 QM ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpq2 QI QBI QM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb1 QBI OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb2 QBI QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1 QBM OPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpb2 QBI QI QBM VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Output drivers: Q = not QBI, QB = not QI; 1u/2u drive ~20 fF (DAC switch logic and pin D)
* in ~0.3 ns at ss_cold.
xnoq Q QBI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpoq Q QBI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnoqb QB QI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpoqb QB QI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Wire-load capacitors on the critical nodes (removed once the block is drawn).
cwire_op OP VSS 2f
cwire_on ON VSS 2f
cwire_qi QI VSS 2f
cwire_qbi QBI VSS 2f
cwire_clkb CLKB VSS 3f
cwire_clkd CLKD VSS 3f
.ends lavrin_latch
