* scratch: x1 held at 0, x2 from +30 mV, clock running
.include $ROOT/benches/modulator.inc
*Vfx1 xdut.v1p xdut.v1n 0.02
*.ic
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(CLK) v(xdut.sp) v(xdut.sn) v(xdut.gp) v(xdut.gn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 7.8u
let d = v(D)
let x1 = v(xdut.v1p) - v(xdut.v1n)
let x2 = v(xdut.v2p) - v(xdut.v2n)
let s = v(xdut.sp) - v(xdut.sn)
let g = v(xdut.gp) - v(xdut.gn)
let scm = v(xdut.sp)
let gcm = v(xdut.gp)
wrdata dc_wave_0.txt d x1 x2 s g scm gcm
.endc
.end
