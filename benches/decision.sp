* decision: lavrin_gain + lavrin_latch decision time (specification item 7, row "decision").
* The gain stage input steps by +-1% of I_DAC (+-22.5 nA per side, +-45 nA differential) at each
* CLK fall (when the DAC pulse starts), alternating in sign; the latch decides at the next
* CLK rise. Figures:
*   gain_delay_ns = worst time from the current step (50%) to the last zero crossing of
*                   v(gp)-v(gn) before the next CLK rise, i.e. 50% of its swing between the two
*                   settled states (the last crossing, so that the latch's reset kickback at
*                   the same CLK fall is not taken for the signal), over four steps of both signs;
*   clk_to_q_ns   = worst CLK rise (50%) to Q (50%) over four alternating decisions;
*   decision_ns   = gain_delay_ns + clk_to_q_ns.
* Also: q_hi_v / q_lo_v (Q after a decision that must give 1 / 0: polarity check),
* i_gain_ua, i_latch_ua (average supply currents over two clocks), vgcm_v (output common mode).
* No .lib/.temp lines: the sign-off tool supplies models, temperature, {vdd} and the cells.
Vdd VDD 0 {vdd}
* Separate zero-volt senses for the two blocks' supply currents.
Vsg VDDG VDD 0
Vsl VDDL VDD 0
* VBP as lavrin_bias gives it: the unit PMOS diode (w=1u l=4u) to VDD fed 0.5 uA.
xdbp VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
Ibias VBP 0 0.5u
xgain SP SN GP GN VBP VDDG 0 lavrin_gain
xlatch GP GN CLK Q QB VDDL 0 lavrin_latch
* Loads: DAC switch logic and pin D.
cq Q 0 20f
cqb QB 0 20f
* CLK 12.8 MHz, 10 ns high (50% to 50%), rail to rail.
Vclk CLK 0 PULSE(0 {vdd} 20n 0.1n 0.1n 9.9n 78.125n)
* +-1% I_DAC per side, sign alternating at each CLK fall (current INTO SP / SN).
* Leaves SP/SN driven by the currents alone: the TIA sets their voltage.
* Differential and common-mode gain stage output, for the measures.
Bvd VD 0 V=v(gp)-v(gn)
Bcm VCMG 0 V=(v(gp)+v(gn))/2
Isp 0 SP PWL(0 22.5n 30.000n 22.5n 30.100n -22.5n 108.125n -22.5n 108.225n 22.5n 186.250n 22.5n 186.350n -22.5n 264.375n -22.5n 264.475n 22.5n 342.500n 22.5n 342.600n -22.5n 420.625n -22.5n 420.725n 22.5n 498.750n 22.5n 498.850n -22.5n)
Isn 0 SN PWL(0 -22.5n 30.000n -22.5n 30.100n 22.5n 108.125n 22.5n 108.225n -22.5n 186.250n -22.5n 186.350n 22.5n 264.375n 22.5n 264.475n -22.5n 342.500n -22.5n 342.600n 22.5n 420.625n 22.5n 420.725n -22.5n 498.750n -22.5n 498.850n 22.5n)
.option method=gear reltol=1e-4
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.save v(vd) v(vcmg) v(gp) v(gn) v(clk) v(q) v(qb) i(vsg) i(vsl)
.tran 0.05n 503.750n
.meas tran tz2 WHEN v(vd)=0 CROSS=LAST FROM=186.300n TO=254.375n
.meas tran gd2 param='tz2-186.300n'
.meas tran tz3 WHEN v(vd)=0 CROSS=LAST FROM=264.425n TO=332.500n
.meas tran gd3 param='tz3-264.425n'
.meas tran tz4 WHEN v(vd)=0 CROSS=LAST FROM=342.550n TO=410.625n
.meas tran gd4 param='tz4-342.550n'
.meas tran tz5 WHEN v(vd)=0 CROSS=LAST FROM=420.675n TO=488.750n
.meas tran gd5 param='tz5-420.675n'
.meas tran cq3 TRIG v(clk) VAL={vdd/2} TD=253.375n RISE=1 TARG v(q) VAL={vdd/2} TD=254.375n CROSS=1
.meas tran cq4 TRIG v(clk) VAL={vdd/2} TD=331.500n RISE=1 TARG v(q) VAL={vdd/2} TD=332.500n CROSS=1
.meas tran cq5 TRIG v(clk) VAL={vdd/2} TD=409.625n RISE=1 TARG v(q) VAL={vdd/2} TD=410.625n CROSS=1
.meas tran cq6 TRIG v(clk) VAL={vdd/2} TD=487.750n RISE=1 TARG v(q) VAL={vdd/2} TD=488.750n CROSS=1
.meas tran q_hi_v FIND v(q) AT=341.500n
.meas tran q_lo_v FIND v(q) AT=419.625n
.meas tran vgcm_v FIND v(vcmg) AT=253.375n
.meas tran ig AVG i(vsg) FROM=254.375n TO=410.625n
.meas tran il AVG i(vsl) FROM=254.375n TO=410.625n
.meas tran i_gain_ua param='-ig*1e6'
.meas tran i_latch_ua param='-il*1e6'
.meas tran gain_delay_ns param='max(max(gd2,gd3),max(gd4,gd5))*1e9'
.meas tran clk_to_q_ns param='max(max(cq3,cq4),max(cq5,cq6))*1e9'
.meas tran decision_ns param='gain_delay_ns+clk_to_q_ns'
.end
