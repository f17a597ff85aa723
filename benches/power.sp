* power: modulator power at zero input, decimator excluded: average VDD current times VDD
* over 128 clocks after 64 discarded (5.078 us to 15.078 us; first CLK rise at 78.125 ns).
* The 0.5 uA that the bench sinks from IBIAS flows from VDD through the bias diode, so it is
* inside the VDD current.
.include $ROOT/benches/modulator.inc
.save i(Vdd)
.tran 1n 15.1u
.meas tran idd_avg avg i(Vdd) from=5.078125u to=15.078125u
.meas tran power_uw param='-1e6*idd_avg*vdd'
.end
