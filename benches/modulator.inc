* Shared test fixture of the modulator benches (included by dc, offset, startup, power):
* supply from {vdd}, 0.5 uA sunk from IBIAS, 12.8 MHz clock (10 ns high, first rise at
* 78.125 ns), differential input {vin} around the modulator's own VCM (the VCVS draws no
* current from VCM).
.include $ROOT/spice/lavrin.spice
.param vin=0
Vdd VDD 0 {vdd}
Ib IBIAS 0 0.5u
Vclk CLK 0 pulse(0 {vdd} 78.125n 0.2n 0.2n 9.8n 78.125n)
Einp INP 0 VCM 0 1
Vinp INP2 INP dc {vin/2}
Einn INN 0 VCM 0 1
Vinn INN INN2 dc {vin/2}
xdut VDD 0 INP2 INN2 VCM CLK IBIAS D lavrin
