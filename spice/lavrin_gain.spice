* lavrin_gain: inverter I/V summing gain stage (transimpedance), low input impedance at SP/SN.
* Each side is one self-biased inverter with an rppd feedback resistor (a TIA whose input
* sits at its trip point): SP/SN are virtual grounds, Zin = Rf/(1 + A) ~ 10 kOhm, so the
* feed-forward currents (G1s, G2s) sum there and the integrator outputs see a fixed voltage.
* Polarity: the TIA inverts (current into SP pulls its output down); the output of the SP-side
* TIA is GN and that of the SN-side TIA is GP, so v(GP) - v(GN) > 0 when the net current into
* SP exceeds that into SN (the single inversion is undone by the crossed output pins).
* Transimpedance ~ Rf = 150 kOhm per side: +-22.5 nA per side (1% of I_DAC) gives ~ +-3 mV
* per side, 5.4 to 6.2 mV differential (tt / ss_cold, benches/decision.sp), enough for the
* StrongARM latch. A second gain stage was not used: the rppd's own capacitance sets the TIA
* delay (0.69 Rf C), and a second inverter stage on a share of 1.5 uA has an output time
* constant of tens of ns (doc/failures.md, section Gain stage).
* Supply: a current-fed local rail RAIL: three unit P mirrors of VBP (3 x 0.5 uA = 1.5 uA),
* decoupled by cap_cmim; the two inverters share it, so their current follows IBIAS, not VDD.
* Rail sits at ~0.79 V (tt) and ~0.96 V (ss_cold), SP/SN at ~0.44 V / 0.51 V,
* GP/GN (output common mode) the same: low, which suits the latch's PMOS input pair.
.subckt lavrin_gain SP SN GP GN VBP VDD VSS
* Rail source: 3 x unit P (w=1u l=4u) = 1.5 uA, the block budget (1.8 uW at 1.2 V).
xmr RAIL VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=3
* Rail decoupling: 1.35 pF holds the rail through the TIA output steps.
xcr RAIL VSS cap_cmim w=30u l=30u
* SP side, output GN. L = 0.13u: minimum gate capacitance for the gm (weak/moderate
* inversion at ~0.75 uA). NMOS w=0.6u: its VGS sets SP/SN (the trip point) at 0.44 V at tt,
* 0.35 V at ff_hot, 0.51 V at ss_cold, about 0.16..0.22 V above the integrators' NMOS
* source node SN1, so that the G1s and G2s output NMOS stay saturated (with w=2u SP sat at
* 0.37 V, and G1s's NMOS at Vds 0.1 V lost most of its gm: doc/failures.md).
xnp GN SP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpp GN SP RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1
* Rf = 150 kOhm (rppd ~255 Ohm/sq, 600 sq): delay ~0.69 Rf C ~ 2.3 ns with its own ~12 fF
* of body capacitance; longer (390u, 200 kOhm) gave 3.2 ns at ss_cold.
xrfp SP GN VSS rppd w=0.5u l=300u b=0
* SN side, output GP (same sizes, same reasons).
xnn GP SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpn GP SN RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1
xrfn SN GP VSS rppd w=0.5u l=300u b=0
* Wire-load capacitors on the critical nodes (removed once the block is drawn).
cwire_sp SP VSS 5f
cwire_sn SN VSS 5f
cwire_gp GP VSS 5f
cwire_gn GN VSS 5f
.ends lavrin_gain
