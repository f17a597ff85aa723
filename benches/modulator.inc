* Shared fixture of the whole-modulator benches (dc, offset, power, overload, startup; design review
* R14, R16): supply from {vdd}, 0.5 uA sunk from IBIAS, the input from ideal sources
* referred to the modulator's own VCM (the VCVSs draw no current from VCM) through 1 kohm
* per side (a constant {vin}, or a waveform set by alter on the pwl of Vinp and Vinn), and CLK from a pulse source through two of the kit's inverters (sg13g2_inv_1),
* 12.8 MHz, 10 ns high, first rise at 78.125 ns. CLK is high from t = 0, so the operating
* point is taken with the DAC in return-to-zero. Two switches hold v1p = v1n and v2p = v2n
* (1 ohm) during the operating point and open at 0.5..1 ns (1e15 ohm, 1e-6 nS): the loop
* starts from zero integrator states and free common modes, not from latched integrators.
.include $ROOT/spice/lavrin.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vin=0 ramp=0
* Supply: {vdd}, or a ramp from 0 over 1 us when ramp = 1 (benches/startup.sp).
Vdd VDD 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
Ib IBIAS 0 0.5u
* The clock driver has a supply of its own, so that the power bench counts the modulator only.
Vddc VDDC 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
Vclk CLKS 0 pulse({vdd} 0 9.9n 0.2n 0.2n 67.925n 78.125n)
xclk1 CLKB CLKS VDDC 0 sg13g2_inv_1
xclk2 CLK CLKB VDDC 0 sg13g2_inv_1
Einp INPS 0 VCM 0 1
Vinp INPV INPS dc {vin/2} pwl(0 {vin/2} 1 {vin/2})
Rinp INPV INP 1k
Einn INNS 0 VCM 0 1
Vinn INNS INNV dc {vin/2} pwl(0 {vin/2} 1 {vin/2})
Rinn INNV INN 1k
xdut VDD 0 INP INN VCM CLK IBIAS D lavrin
Vstart STRT 0 pwl(0 1 0.5n 1 1n 0)
* The latch powers up in one of its two states, as a chip does: its operating point is taken
* with D = 1 (StrongARM outputs OP low, ON high; SR latch QI high, QBI low) and released at
* t = 0. Left free, the operating point found both latches balanced at mid-rail, and their
* late regeneration stopped transients with "timestep too small" (doc/failures.md). With
* ramp = 1 the values are 0, as the rails (startup bench, uic).
.ic v(xdut.xlatch.op)=0 v(xdut.xlatch.on)={vdd*(1-ramp)} v(xdut.xlatch.qbi)=0 v(xdut.xlatch.qi)={vdd*(1-ramp)}
Sx1 xdut.v1p xdut.v1n STRT 0 swstart
Sx2 xdut.v2p xdut.v2n STRT 0 swstart
.model swstart sw vt=0.5 vh=0.1 ron=1 roff=1e15
* Step aid at the latch's decision (design review R24): a step longer than the latch's
* regeneration time constant (40..80 ps) lets Newton's iteration diverge, and ngspice retries
* from the diverged values until "timestep too small". Two 0.8 ns sines in quadrature, each on
* a 1 pF capacitor of its own, with an amplitude of 1 V only while CLK is high and neither
* OP nor ON has fallen (from the CLK rise to the decision), hold the steps near 30 ps there;
* they load no node of the circuit. The second term, a Gaussian in time 0.15 ns wide on each
* fall of CLKS and CLK (10.05 ns into the clock source's period), does the same at the CLK
* fall, where a 71 ps step diverged alike (doc/failures.md, R24).
Bws STEPWS 0 V = '(1/(1+exp((0.55-v(CLK))/0.05)) / (1+exp((0.3-min(v(xdut.xlatch.op),v(xdut.xlatch.on)))/0.02)) + exp(-((time-78.125e-9*floor(time/78.125e-9)-10.05e-9)/0.15e-9)^2)) * sin(6.28318531*time/0.8e-9)'
Bwc STEPWC 0 V = '(1/(1+exp((0.55-v(CLK))/0.05)) / (1+exp((0.3-min(v(xdut.xlatch.op),v(xdut.xlatch.on)))/0.02)) + exp(-((time-78.125e-9*floor(time/78.125e-9)-10.05e-9)/0.15e-9)^2)) * cos(6.28318531*time/0.8e-9)'
Rws STEPWS STEPS 1
Rwc STEPWC STEPC 1
Cws STEPS 0 1p
Cwc STEPC 0 1p
* Transient tolerance of the whole-modulator benches (design review R11): reltol 1e-3 with
* the benches' 1 ns step (also the maximum step), against the configuration's 1e-4; the
* accuracy check of this setting against a reltol 1e-5, 0.5 ns run is recorded in
* doc/design_review.rst (row R11). A 2 ns maximum step saved about 15 % of the CPU but
* stopped more runs (doc/failures.md). rshunt 1e11: 10 pS
* from every node to ground (0.015 % of node 1's 67 nS, 5 pA at 0.5 V), so that no node is
* left without a DC path while Newton iterates: without it, runs stopped at the latch's
* regeneration with "timestep too small" at points from which no step converged, with
* trtol 7 and with trtol 1 (doc/failures.md).
.option method=gear reltol=1e-3 rshunt=1e11
* One thread a run: ngspice's default of two OpenMP threads costs about a quarter more CPU
* for the same points (doc/failures.md, CI time).
.option num_threads=1
