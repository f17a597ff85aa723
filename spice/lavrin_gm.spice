* lavrin_gm: input transconductor (design review R2), first cut.
* Pseudo-differential: one degenerated class-AB inverter per side, INP -> OUTP inverting.
* Each inverter: rppd in the NMOS source and in the PMOS source. The devices run in weak /
* moderate inversion (gm/ID ~ 20 S/A), so 1/gm (~18 kohm at 2 uA) is small against the
* degeneration: G per device ~ 1/(R + 1/gm), G per side = G_n + G_p = 19.6 uS.
* Headroom sets the current: a side needs VGSn + VSGp + I*(Rn+Rp) below the local rail
* (0.97 V at tt in gm_hd), and I*R = I/G_device, so at 19.6 uS per side the class-AB inverter fits
* only ~2 uA per side. The rail feed is therefore m=9 (4.5 uA: 2 x 2 uA + replica 0.5 uA),
* not the planned m=17 (8.5 uA) -- see docs/failures-gmhelp.md.
* VCM: replica inverter at 1/4 of a side (w/4, 4R), input tied to output, on the same rail.
.subckt lavrin_gm INP INN OUTP OUTN VCM VBP VDD VSS
* current-fed local rail: PMOS unit mirrors of VBP (0.5 uA each), so the current follows IBIAS
xmfeed RAIL VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=9
* rail decoupling ~1.9 pF: holds the rail against switching edges only; at the signal's 2f
* the rail is current-fed and moves (see docs/failures-gmhelp.md)
xcrail RAIL VSS cap_cmim w=36u l=36u
* rppd w=0.5u l=135u: 69 kohm (509 ohm/um at res_typ, op run), trimmed in gm_hd to gin 19.3 uS at tt.
* --- side P: NMOS w=4u l=1u (gm/ID ~ 22 at 2 uA, gds ~ 0.1 uS, divided by 1+gm*R ~ 5 by
* the degeneration); PMOS w=12u l=1u (3x W for the hole mobility, same gm/ID).
xnp OUTP INP SNP VSS sg13_lv_nmos w=4u l=1u ng=1
xrnp SNP VSS VSS rppd w=0.5u l=135u b=0
xpp OUTP INP SPP RAIL sg13_lv_pmos w=12u l=1u ng=1
xrpp RAIL SPP VSS rppd w=0.5u l=135u b=0
* --- side N
xnn OUTN INN SNN VSS sg13_lv_nmos w=4u l=1u ng=1
xrnn SNN VSS VSS rppd w=0.5u l=135u b=0
xpn OUTN INN SPN RAIL sg13_lv_pmos w=12u l=1u ng=1
xrpn RAIL SPN VSS rppd w=0.5u l=135u b=0
* --- VCM replica: one quarter of a side (w/4 devices, 4 resistors in series), input = output
xnr VCM VCM SNR VSS sg13_lv_nmos w=1u l=1u ng=1
xrnr SNR VSS VSS rppd w=0.5u l=540u b=0
xpr VCM VCM SPR RAIL sg13_lv_pmos w=3u l=1u ng=1
xrpr RAIL SPR VSS rppd w=0.5u l=540u b=0
xcvcm VCM VSS cap_cmim w=20u l=20u
.ends lavrin_gm
