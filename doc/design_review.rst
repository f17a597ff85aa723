Design review: findings, fixes and the runs that cover them
============================================================

Findings R1 to R29 of "lavrin design review of the plan" (the plan, R1 to R8; the first
cut and the revised plan, R9 to R21; the rebuilt front end and its revised plan, R22 to
R29) and the cases C1 to C4 of "Cases from a second review of the plan"; D1 concerns the
datasheet.

Severity is the effect on a binding row of the specification: **high**, a binding row
fails or has no figure; **medium**, a binding row only through a margin, a project row or
a budget; **low**, a reported figure only.

Runs named in the table:

- *CI d15badb*: the clean-clone run of ``.ci/run`` at commit d15badb (``signoff run
  signoff/lavrin.toml``, every corner and seed; figures in build/signoff/lavrin/).
- *sim BENCH C, COMMIT*: ``signoff sim signoff/lavrin.toml BENCH --corner C`` at that
  commit (``--samples N`` where named); *5 corners* is tt, ss_cold, ff_hot, sf_cold, fs_cold.
- *pending KEY*: the row's key in ``signoff/pending``, with its best figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and the result
   * - R1
     - -6 dBFS at ff_hot, every block at its allocation: 77.6 dB
     - high (sndr)
     - budget re-cut: noise 75 nV/rtHz, distortion and quantization -88 dBc; later by kind
       (R22, R25, R26)
     - bench noise, row noise_band; bench sndr. Not met: noise_band 1285 nV/rtHz at tt
       (CI d15badb); front end 93.8..103.4 nV/rtHz against 80 (sim sndr 5 corners, commit
       5f7a5e3); sndr see R22. Pending noise_band, lavrin:spec:sndr
   * - R2
     - class-AB transconductor on 1.5 uA a side clips: -50..-64 dBc against -92
     - high (sndr)
     - superseded by the conveyor (R9)
     - bench gm_hd, row gm_hd3: see R9
   * - R3
     - g0 cancellation above 100 % cold (pairs latch), 57 % at ff_hot
     - high (gnet, int1_gain)
     - cancel at most half; lower g0 itself (long L, cascoded outputs)
     - benches gnet, intgain; rows gnet, int1_gain, cancel_tt. Met: g_net 67.9 (tt) ..
       98.5 nS, cancel_frac 0.518 at tt (CI d15badb)
   * - R4
     - v1 common mode 0.2..0.4 V: DAC sinks in triode at ff_hot and ss_cold
     - high (gnet, offset)
     - v1 common mode 0.45..0.6 V from int1's replica loop on SN1; stated margins
     - rows v1_cm, dac_headroom. Met: v1 0.479..0.568 V, margins 50.7 (ff_hot) .. 80.4 mV
       with CLK stopped (CI d15badb); with CLK running see R29
   * - R5
     - C1 = 10 pF: x1 swings +-82 mV against +-30, node 1 can latch on peaks
     - medium (gnet)
     - C1 = 24 pF of MIM a side; swing +-40 mV; g_net checked over +-40 mV
     - dc prints x1 peaks, gnet sweeps +-40 mV. x1 peaks 47.8 / 47.0 mV at -0.2 / +0.2 V,
       tt (CI d15badb), over the 40 mV aimed at; g_net positive over +-40 mV at 5 corners
       (CI d15badb)
   * - R6
     - RZ joins v1p and v1n through a shared tail switch node (0.1..6 uS)
     - high (gnet)
     - complementary steered source and sink, both to one node in RZ, alternating p and n
     - bench dac_iso, rows dac_iso_rz, _d1, _d0 (<= 0.1 nS). Met: at most 0.060 nS
       (ff_hot, RZ) (CI d15badb)
   * - R7
     - a seed with g_net < 0 under a forced current settles latched and passes
     - high (gnet)
     - force voltage (floating sources), sign kept; a planted fault
     - ``[[fault]]`` tests/faults/int1_gnet_negative.patch, fails spec:gnet. Caught: the
       patched copy reads -118.5 nS at tt (sim gnet tt, working tree of commit f35d33e);
       caught at every corner, -118.5..-66.0 nS (CI 18b9059). The second circuit fault,
       tests/faults/gm_rin_short.patch (R_in a tenth of its length), fails
       spec:sndr_noiseless through the model: 8.2 dB at tt (sim sndr tt, patched copy of
       commit 74f8a47)
   * - R8
     - G_in sized to 16 uS: full scale 0.436 V, -8 % gain
     - low (gain_error, reported)
     - every number follows from I_DAC: G_in 19.6 uS at 4.5 uA
     - row gain_error_tt (+-2 %). Met: -0.13 % at tt (CI d15badb); reported -7.77 % at
       ss_cold (CI 2a2da0f)
   * - R9
     - class-AB inverter neither linear nor biased at 1.08 V: HD3 -50.1 dBc at tt
     - high (sndr)
     - rppd R_in into an inverter-regulated cascode (conveyor), class A, 4.5 uA a side
     - bench gm_hd, row gm_hd3 (<= -90 dBc). Met: -95.4 (ff_hot) .. -100.4 dBc (CI d15badb)
   * - R10
     - closed-loop gnet: node 1 reads -7577, -868, +561 nS (scatter +-2 uS)
     - high (gnet)
     - open-loop static sweeps, clock stopped, DAC held in each state
     - benches gnet, intgain; rows gnet, gnet_mismatch, int1_gain. Met: int1_gain 42.9
       (ff_hot) .. 46.6 dB extracted (CI d15badb)
   * - R11
     - CI took 67 minutes; a 600-clock transient 7 minutes at tt
     - medium (CI time)
     - reltol 1e-3 with a 1 ns step, checked against a tight run; static block benches
     - the timed CI run (README, CI time); the accuracy check. Accuracy met with the step
       aid of R24 at each CLK rise and fall: the offset deck at tt reads 0.0599 %FS (commit
       ea4df0b) against 0.0579 of a reltol 1e-5, 0.5 ns copy (2126 s of CPU); before the
       aid 0.0595 against 0.0580. CI time not met: 590 CPU-minutes with the aid and one
       ngspice thread a run (CI ea4df0b; 672 with two threads, CI b020b65; 441 before the
       aid, CI 18b9059). Pending ci_time, three attempts in doc/failures.md
   * - R12
     - x1 read with the wrong sign: the end correction doubles the error
     - high (offset, linearity)
     - x1 = v1p - v1n, D = 1 lowers x1, stated in every block
     - row polarity; pytest test_corrected_mean_polarity_both_signs. Met: -1 at every
       corner (dx1 -21.2 mV at tt, CI ea4df0b)
   * - R13
     - d = +1 for 192 clocks gives 2^18: a 19-bit register wraps +FS to -FS
     - high (decimator)
     - 20-bit signed registers and output
     - bench decimator (all ones, all zeros), ``[[fault]]`` tests/faults/sinc3_19bit.patch
       fails spec:decimator. Met: 0 failures, fault caught (CI 18b9059)
   * - R14
     - benches drive INP/INN from VCVSs and CLK from a pulse source directly
     - medium (gain_error, decision)
     - 1 kohm a side from sources referred to VCM; CLK through two kit inverters
     - benches/modulator.inc, in every whole-modulator bench. Built
   * - R15
     - no feedback loop shows its stability (TIA, booster)
     - medium (every row, through ringing)
     - rows gm_loop_pm and gain_loop_pm, >= 45 degrees at every corner
     - benches gm_loop, gain_loop, and for the two loops found later gm_vsb_loop (the VSB
       follower) and int1_cm_loop (int1's replica loop; its capacitor moved from FB1-VSS to
       FB1-SN1). Met: 70.9..79.1, 57.3..62.2, 49.8..80.4 and 53.7..66.1 degrees (CI 18b9059)
   * - R16
     - operating point with both integrators latched (x1 0.73 V); offset seeds sigma 0.5 %FS
     - high (offset, offset_mismatch, startup)
     - start from v1p = v1n, v2p = v2n, latch in D = 1; peaks in the counted window;
       overload run
     - rows offset_mismatch, startup, startup_mismatch, overload_recovery. Start-up 0..44
       clocks at every corner, 22..45 over 30 seeds; overload 30..50 clocks; offset
       -0.076..+0.774 %FS over 30 seeds (CI 043cfc0; -0.058..+0.699 in CI ea4df0b)
   * - R17
     - DAC mirrors the bias noise by 9: about 225 nV/rtHz against 37
     - high (sndr)
     - none built: a 10 Hz gate filter failed three attempts on thin-oxide gate leakage
       (doc/failures.md); the budget moved to the reference current (R25)
     - bench noise, shares by block. Pending dac_r17_filter, noise_band
   * - R18
     - forced-x1 transient: a 20 mV step moves 0.39 nA, under the +-0.4 nA scatter
     - high (gnet)
     - .dc sweeps in each DAC state, time-weighted, plus the DAC's switching charge
     - benches gnet and gnet_tran, row gnet_tran_tt. The methods differ: static 67.9,
       transient 41.4 nS at tt (CI d15badb). Pending gnet_methods
   * - R19
     - tiny A units: g_net sigma about 100 nS against a 39..91 nS window
     - high (gnet_mismatch)
     - A units PMOS 32u x 10u, NMOS 2u x 50u, in moderate inversion
     - row gnet_mismatch, 30 seeds at 5 corners. Met: least 54.7 nS (tt) (CI d15badb)
   * - R20
     - booster margin read at zero input: about 34 degrees at the -6 dBFS peak
     - medium (gm_hd3, sndr)
     - gm_loop at 0 and +-0.2 V (the row), +-0.4 V printed
     - row gm_loop_pm. Met: 70.9..79.1 degrees (CI d15badb); +-0.4 V 57.6..63.2 (sim
       gm_loop 5 corners, commit b63e727)
   * - R21
     - hold point from a bare booster NMOS: X 0.20..0.30 V, sink short of 0.25 V at ff_hot
     - medium (gm_hd3, noise)
     - booster and replica NMOS sources on a shared node held by a flipped voltage
       follower; MC W/L 90
     - gm_hd prints X and margins. X 0.303..0.325 V, least margin MC 20.3 mV at ff_hot (sim
       gm_hd 5 corners, commit b63e727)
   * - R22
     - DAC flicker counted as stationary; in the loop still about 54 uV in band, SNR 68 dB
     - high (sndr)
     - DAC noise multiplied by its state (noise split, loop model); budget by kind
     - bench sndr (sndr_db, sndr_noiseless_db) and the noise split rows noise_front,
       dac_white, dac_gain_noise. Not met: sndr_db 68.5..69.2 dB, noiseless 92.3..98.9 dB
       (CI 18b9059). Pending lavrin:spec:sndr, noise_front, dac_white, dac_gain_noise
   * - R23
     - near-balanced decision: both isolating inverters high, Q = QB; seed 5 stuck 95 clocks
     - high (startup_mismatch)
     - SR stage set only by OP low with ON restored, reset by the reverse (commit a0f0a35)
     - bench latch, row latch_valid (0, +-1 uV, +-10 uV). Met: 0 invalid clocks at every
       corner, slowest decision 1.67..4.24 ns (CI ea4df0b, with the step aid of R24). Seed 5's
       start-up (201) was the latch's input offset, beyond 100 mV there: preamplifier and
       pull-ups resized, sigma 28 to 5.8 mV (latch alone, 8 seeds); seed 5 now 45 clocks
   * - R24
     - whole-modulator runs stop ("timestep too small"): dc without figure at 4 corners
     - high (offset, linearity, polarity, overload_recovery)
     - cause: a step longer than the latch's regeneration time constant (40..80 ps) lets a
       Newton iterate diverge to NaN, and ngspice retries every shorter step from it (OSDI
       devices load at the last iterate). Fix: a step aid in the fixture, two 0.8 ns sines
       in quadrature on capacitors of their own from each CLK rise to the decision (steps
       near 30 ps, 44 % more CPU), and the same aid on each CLK fall, a Gaussian in time
       0.15 ns wide (8 % more time points; commit ea4df0b); no tolerance loosened
     - a whole CI run with no stopped transient, its CPU-minutes. Met: CI ea4df0b stopped
       no transient at any corner or seed (590 CPU-minutes, 85 minutes on 8 cores). Before
       the aid CI 18b9059 stopped 16; with the aid at the rise only (CI b020b65) one, offset
       seed 4 at the clock source's fall; a pulse window at the fall (CI b495219) stopped
       none but took 117 minutes (doc/failures.md). CPU-minutes: pending ci_time (R11)
   * - R25
     - gain noise of the 0.5 uA references about 150 ppm against 25: SNDR about 74.6 dB
     - high (sndr)
     - not repaired yet: a 30 ppm budget asks about 0.46 uW in one quiet reference stage,
       bought back from other blocks
     - dac_gain_noise_ppm at 5 corners; the model's sndr. Not met: 528..545 ppm
       (sim sndr 5 corners, commit 5f7a5e3); 490..583 ppm (CI 18b9059). Pending
       dac_gain_noise
   * - R26
     - DAC white about 59 nV/rtHz at ff_hot against 35; node 1 has no headroom for less
     - medium (sndr)
     - not repaired yet: booked at 45 nV/rtHz, front end 80
     - dac_white_nv at 5 corners; dac_iso margins. Not met: 70.6 (ff_hot) ..
       79.6 nV/rtHz (sim sndr 5 corners, commit 5f7a5e3; the same in CI 18b9059). Pending
       dac_white
   * - R27
     - larger DAC units slow the references: 90 % at 5.1..5.8 us, start-up seeds drift
     - medium (startup, startup_mismatch)
     - not repaired yet: a power-up charge path that turns itself off
     - startup, startup_mismatch; dac_iso t_start_us. Pending dac_startup, startup_mismatch
   * - R28
     - a split by frequency counts the DAC's white noise twice
     - medium (sndr)
     - split by device: main source, sink, cascodes white; every device upstream gain noise
     - benches/noise_post.py split (commit 4a352dc), each device in one group; figures
       with R25, R26
   * - R29
     - DAC headroom read with CLK stopped; running, VCP rises 32..51 mV
     - medium (gnet, sndr through the DAC current)
     - not repaired yet: margins with CLK running; a cascode off level outside the
       reference branch
     - dac_iso vcp_clocked_shift_mv, row dac_headroom. Pending dac_clocked_bias
   * - C1
     - class-AB transconductor without headroom
     - high (sndr)
     - the conveyor (R9)
     - bench gm_hd: fixed, see R9
   * - C2
     - gnet measured the closed loop
     - high (gnet)
     - open-loop static sweeps (R10, R18) and the fault (R7)
     - fixed, see R7 and R10
   * - C3
     - 19-bit decimator wraps at +FS
     - high (decimator)
     - 20-bit registers (R13)
     - see R13
   * - C4
     - sign of x1 in the corrected mean
     - high (offset, linearity)
     - x1 = v1p - v1n (R12)
     - fixed, see R12
   * - D1
     - design K omits node 1's gate capacitance; the corrected mean keeps part of x1's change
     - low (datasheet)
     - datasheet Output row: K measured from one pulse's x1 change
     - none: the specification's check and the benches use the design K
