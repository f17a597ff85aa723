* Loads and holds of benches/int1_cm_loop.sp beside the blocks of benches/gnet_blocks.inc:
* the DAC held by its own logic in one of its four states (as in benches/gnet.sp), x1 and x2
* held at their DC values only, and the probe's current source into int1's FB1.
Vq Q 0 {vdd}
Vqb QB 0 0
Vclk CLK 0 0
xdac Q QB CLK v1p v1n vbp vbn VDD 0 lavrin_dac
* Toggle flip-flop state for the RZ states (slave node low or high).
Vtff TF 0 0
Rtff TF xdac.xtff.s 10k
* x1 = v(v1p) - v(v1n) and x2 = v(v2p) - v(v2n) held by floating sources, as in benches/gnet.sp
* and as the modulator's loop holds them in band; the common modes are left to the circuit.
Vx1 v1p v1n dc 0
Vx2 v2p v2n dc 0
* Probe current into FB1, the driving side of the break (the replica unit's drain).
Ifb 0 xint1.fb1 dc 0 ac 0
