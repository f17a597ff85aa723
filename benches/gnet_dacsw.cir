* Second DAC alone, for the switching charge of benches/gnet.sp: outputs at VCMS +- x/2 from
* ideal sources, its own clock (12.8 MHz, 10 ns high) and data (1010..., changing 1 ns after
* each CLK rise). x = -20 mV for clocks 0..5, +20 mV for 6..9, -20 mV for 10..13 (a-b-a:
* the post script averages clocks 4-5, 8-9 and 12-13, one data period each starting on the
* same data phase, equally spaced so that a linear drift of the DAC's filtered bias cancels;
* it skips the two clocks after each step, whose charge holds the outputs' step).
* The static sweeps of the same DAC in each state come first (the clock and data held).
Vdd VDD 0 {vdd}
Ib IBIAS 0 0.5u
* the bias source's own capacitance, as in the modulator fixture
Cib IBIAS VDD 1p
xbias IBIAS vbp vbn VDD 0 lavrin_bias
Vcms CMS 0 {vcms}
Vxs XS 0 DC 0 PWL(0 -0.02 468.75n -0.02 468.85n 0.02 781.25n 0.02 781.35n -0.02 1093.75n -0.02)
Edp OP CMS XS 0 0.5
Edn ON CMS XS 0 -0.5
Vqs QS 0 DC {vdd} PULSE({vdd} 0 1n 0.1n 0.1n 78.025n 156.25n)
Vqbs QBS 0 DC 0 PULSE(0 {vdd} 1n 0.1n 0.1n 78.025n 156.25n)
Vclks CLKS 0 DC 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 78.125n)
xdacs QS QBS CLKS OP ON vbp vbn VDD 0 lavrin_dac
Vtffs TFS 0 0
Rtffs TFS xdacs.xtff.s 10k
.option method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8 rshunt=1e11
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.end
