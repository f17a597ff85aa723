* lavrin_gain: inverter I/V summing gain stage, one rppd-feedback TIA per side
* SP/SN are virtual grounds where G1s and G2s sum. Each TIA inverts and its output is
* crossed (SP side drives GN), so v(GP) > v(GN) when more current enters SP.
.subckt lavrin_gain SP SN GP GN VBP VDD VSS
* current-fed rail shared by both inverters: current follows IBIAS, not VDD
xmr RAIL VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=3   $ 3 x 0.5 uA unit mirror: 1.8 uW budget
xcr RAIL VSS cap_cmim w=30u l=30u                      $ 1.35 pF holds the rail through output steps
* SP side, output GN
xnp GN SP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1     $ VGS sets SP at 0.44 V (tt): G1s/G2s NMOS stay saturated
xpp GN SP RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1     $ L min: least gate load for the gm at 0.75 uA
xrfp SP GN VSS rppd w=0.5u l=300u b=0                  $ 150 kOhm: ~3 mV a side for 1 % of I_DAC, ~2.3 ns delay
* SN side, output GP (same sizes)
xnn GP SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpn GP SN RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1
xrfn SN GP VSS rppd w=0.5u l=300u b=0
* wire loads (until drawn)
cwire_sp SP VSS 5f
cwire_sn SN VSS 5f
cwire_gp GP VSS 5f
cwire_gn GN VSS 5f
.ends lavrin_gain
