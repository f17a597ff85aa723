* lavrin_latch: two-stage dynamic comparator (double tail), gated SR latch, output drivers
* CLK high: evaluate, Q = 1 when v(GP) > v(GN) at the CLK rise. CLK low: OP = ON = VDD, the
* SR latch holds. The SR stage is set only by OP low with ON high (and reset only by the
* reverse): outputs that fall together, or stay balanced, leave Q and QB as they were.
.subckt lavrin_latch GP GN CLK Q QB VDD VSS
* clock buffer: CLKB for the preamplifier, CLKD one inverter later for the latch tail
xnck CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ ~10 fF switched in < 0.3 ns
xpck CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnck2 CLKD CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpck2 CLKD CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* preamplifier
xmta TA CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1    $ slow DP/DN rise: the input sets the pull-ups' release (offset)
xmigp DP GP TA VDD sg13_lv_pmos w=2u l=0.13u ng=1       $ ~3 fF on the gain stage; ~1 V/ns into DP
xmign DN GN TA VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnrdp DP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ reset only
xnrdn DN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* regenerating stage
xnt ST CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1    $ weak: slow common fall of OP/ON, little crowbar with the pull-ups
xnxp OP ON ST VSS sg13_lv_nmos w=1u l=0.4u ng=1         $ L of lowest Vt at ss_cold (7.5 uA/um vs 1.0 at 0.13u)
xnxn ON OP ST VSS sg13_lv_nmos w=1u l=0.4u ng=1
xpxp OP ON VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1        $ L of most PMOS current at ss_cold
xpxn ON OP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpup OP DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ holds OP/ON high against the tail until DP/DN rise
xpun ON DP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* isolating inverters, threshold high (~0.7 VDD): a side reads high only once it is restored
xniop OPB OP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xpiop OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnion ONB ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xpion ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* set S = NOR(OP, ONB): OP low and ON restored; reset R = NOR(ON, OPB). Both low when OP and
* ON are low together or balanced. NOR threshold (~0.35 VDD) below the inverters': S and R
* are never high together.
xns1 S OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xns2 S ONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xps1 SM ONB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xps2 S OP SM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xnr1 R ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnr2 R OPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpr1 RM OPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpr2 R ON RM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* SR latch: QBI = NOR(S, QI), QI = NOR(R, QBI)
xnq1 QI R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ small: only the drivers load it
xnq2 QI QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpq1 QM R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpq2 QI QBI QM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb1 QBI S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb2 QBI QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1 QBM S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpb2 QBI QI QBM VDD sg13_lv_pmos w=1u l=0.13u ng=1
* output drivers: ~20 fF (DAC logic and pin D) in ~0.3 ns at ss_cold
xnoq Q QBI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpoq Q QBI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnoqb QB QI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpoqb QB QI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* wire loads (until drawn)
cwire_op OP VSS 2f
cwire_on ON VSS 2f
cwire_qi QI VSS 2f
cwire_qbi QBI VSS 2f
cwire_clkb CLKB VSS 3f
cwire_clkd CLKD VSS 3f
cwire_ta TA VSS 1f
cwire_dp DP VSS 1f
cwire_dn DN VSS 1f
cwire_st ST VSS 1f
cwire_opb OPB VSS 1f
cwire_onb ONB VSS 1f
cwire_s S VSS 1f
cwire_r R VSS 1f
.ends lavrin_latch
