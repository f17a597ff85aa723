* lavrin_latch: StrongARM latch (PMOS input, "flipped": outputs reset low), NOR SR latch,
* clock buffer and output drivers. sg13_lv devices only.
* CLK high: evaluate. Q = 1 when v(GP) > v(GN) at the CLK rise; Q/QB held by the SR latch
* through the reset phase (CLK low: both StrongARM outputs low = SR hold).
* PMOS input pair: the gain stage output common mode is low (0.37 V tt, 0.45 V ss_cold).
* Polarity: GP higher -> MIGP conducts less -> DN charges first -> ON rises first; ON sets Q.
.subckt lavrin_latch GP GN CLK Q QB VDD VSS
* Clock buffer: CLKB = not CLK drives the tail and the reset switches (one edge, no skew
* between them). 1u/2u at L min: ~10 fF load switched in < 0.3 ns at ss_cold.
xnck CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpck CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Tail: on while CLK is high. 2u/0.13u: strong inversion at Vsg = VDD, sets the
* integration current; wide enough that the input pair, not the tail, limits speed at ss_cold.
xmtail T CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Input pair: 2u/0.13u, ~3 fF of gate load on the gain stage (budgeted in its delay);
* L min for the highest gm per Cgg.
xmigp DP GP T VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmign DN GN T VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Cross-coupled PMOS (from the pair's drains) and NMOS (to VSS): regeneration.
xmxp OP ON DP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmxn ON OP DN VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnxp OP ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnxn ON OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Reset switches (CLK low): all internal nodes to VSS, so no memory of the last decision.
xnrdp DP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnrdn DN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnrop OP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnron ON CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* NOR SR latch: S = ON, R = OP. QI = NOR(OP, QBI), QBI = NOR(ON, QI). Holds while OP = ON = 0.
* Small gates (0.5u N, 1u P series pair): only the output inverters load them.
xnq1 QI OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnq2 QI QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpq1 QM OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpq2 QI QBI QM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb1 QBI ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb2 QBI QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1 QBM ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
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
.ends lavrin_latch
