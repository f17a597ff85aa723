* startup: VDD and CLK ramp from 0 in 1 us, zero input, 300 clocks. startup_clocks is the
* first clock after which every 16-clock window holds both values (300 when it never
* toggles), from benches/startup_post.py; the same script prints the time of the first
* toggle in ns and x1 then, an analog quantity beside the count.
.include $ROOT/spice/lavrin.spice
.param vin=0
Vdd VDD 0 pwl(0 0 1u {vdd})
Ib IBIAS 0 0.5u
* The clock follows the supply: a rail-to-rail pulse scaled by the ramping VDD.
Vclk0 CLK0 0 pulse(0 1 78.125n 0.2n 0.2n 9.8n 78.125n)
Bclk CLK 0 V = v(CLK0) * v(VDD)
Einp INP 0 VCM 0 1
Einn INN 0 VCM 0 1
xdut VDD 0 INP INN VCM CLK IBIAS D lavrin
.save v(D) v(VDD) v(xdut.v1p) v(xdut.v1n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 23.56u uic
let d = v(D)
let x1 = v(xdut.v1n) - v(xdut.v1p)
let vddv = v(VDD)
wrdata startup_wave.txt d x1 vddv
.endc
.end
