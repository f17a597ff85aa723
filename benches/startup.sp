* startup: VDD ramps from 0 over 1 us (the fixture's ramp), the clock follows it through the
* kit inverters, zero input, 100 clocks from zero rails (no operating point: uic).
* benches/startup_post.py prints startup_clocks, the first clock from which every 16-clock
* window holds both values of D (row startup: at most 200; 201 when not seen by clock 84 of
* the 100 simulated), and beside it the time of the
* first toggle and x1 = v1p - v1n then, analog quantities that mismatch moves.
.include $ROOT/benches/modulator.inc
.save v(D) v(VDD) v(xdut.v1p) v(xdut.v1n)
.control
set wr_singlescale
set wr_vecnames
alterparam ramp = 1
reset
tran 1n 7.95u uic
let d = v(D)
let x1 = v(xdut.v1p) - v(xdut.v1n)
let vddv = v(VDD)
wrdata startup_wave.txt d x1 vddv
.endc
.end
