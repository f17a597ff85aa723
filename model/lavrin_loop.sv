`timescale 1ns / 1fs
// lavrin_loop: real-number model of the lavrin loop (lavrin architecture, sections
// "Signal flow", "Timing" and "Model and logic"). Not for synthesis.
//
//   C1 dx1/dt = G_in(u) - i_dac(t) - g1 x1
//   C2 dx2/dt = G12 x1 - g2 x2
//   i_s       = G1s x1 + G2s x2
//   D_k       = 1 when i_s(kT - t_d) > 0          (decision at CLK rise k, gain stage delay t_d)
//   i_dac(t)  = Q+/((1-rz) T) when D = 1, -Q-/((1-rz) T) when D = 0, over kT + rz T .. (k+1) T
//             = 0 (return to zero) over kT .. kT + rz T              (rz = 0.128: CLK high)
//   G_in(u)   = a0 + a1 u + a2 u^2 + a3 u^3 + a4 u^4 + a5 u^5 (measured DC transfer)
// x1, x2 differential node voltages; currents differential (into the p node less into the
// n node); u the differential input.
//
// Each clock is integrated in 64 steps of h = T/64 at its CLK rise, for the clock that
// follows: the net current into node 1 is held over a step (u and the noise at the step's
// middle, the DAC current weighted by the part of the step inside the pulse), x1 moves by
// its exact ramp and x2 integrates the ramp's mean (trapezoid, exact for a held current).
//
// Noise, each term an estimate from the .noise runs of the blocks (ngspice has no periodic
// noise analysis), seeded and reproducible:
//   v_fe   front end, input referred (V/rtHz), white plus 1/f with a corner frequency,
//          added to the input;
//   i_nw   the DAC's white current noise (the main source's and sink's own), multiplied at
//          every step by the DAC's state: d in the pulse, the RZ alternation a_k = (-1)^k
//          in RZ (source and sink on one node, their own noises independent);
//   i_nr   the DAC's band-limited current noise on the pulse current (references upstream
//          of both gates: white below a pole, plus 1/f with a corner), multiplied by d in
//          the pulse and by zero in RZ (noise that source and sink share cancels on the
//          shared node; an unshared part times the alternation would land near fs/2 and
//          leave the band alike). It leaves the band except as noise on the gain, carried
//          by the low-frequency content of d.
//   (The one step that holds the pulse's start carries d and a_k weighted by their parts
//   of the step; that changes the white density by about 0.02 dB.)
// White terms are drawn at every step (one-sided density S: sigma = S sqrt(1/(2h))).
// 1/f is a sum of one-pole sections, three a decade from 1 Hz, with equal variance
// (density K / f between the end sections); the slow terms are drawn once a clock.
//
// Parameters: a text file of `name = value` lines (SI units, `#` starts a comment), given
// by +params=FILE; every name of read_params is required and no other is accepted, and a
// value must be one number. +seed=N seeds the noise. The input source is the ports u_dc, u_amp, u_freq:
// u(t) = u_dc + u_amp sin(2 pi u_freq t), t from the first CLK rise.

module lavrin_loop (
    input  logic clk,      // CLK: a rise starts a clock
    input  real  u_dc,     // V, differential input: DC part
    input  real  u_amp,    // V, differential input: sine amplitude
    input  real  u_freq,   // Hz, differential input: sine frequency
    output logic d,        // D: 1 when the input is positive
    output real  x1_rise,  // V, x1 at the last CLK rise (for the corrected mean)
    output int   k         // clocks decided so far
);

  localparam int STEPS = 64;           // integration steps a clock
  localparam int NSEC = 20;            // 1/f sections at most (1 Hz .. 1e6 Hz at 3 a decade: 19)
  localparam real PI = 3.14159265358979323846;

  // Parameters (SI units), read from the file.
  real t_clk;          // s, clock period T
  real rz;             // return-to-zero part of the clock (CLK high), fraction of T
  real c1, c2;         // F per side
  real gin_a[0:5];     // A/V^n: G_in(u) coefficients
  real g1, g2;         // S: net node conductances (leak), averaged over a clock
  real g12, g1s, g2s;  // S: G12, feed-forward G1s, G2s
  real t_d;            // s: gain stage delay before the decision
  real q_pos, q_neg;   // C: DAC pulse charge (magnitude) when D = 1 and when D = 0
  real fe_white;       // V/rtHz: front end, input referred, white
  real fe_fc;          // Hz: its 1/f corner (0: no 1/f)
  real dac_white;      // A/rtHz: DAC current, white part
  real dac_ref;        // A/rtHz: DAC pulse current, band-limited part below its pole
  real dac_ref_fc;     // Hz: 1/f corner of the band-limited part (0: no 1/f)
  real dac_ref_pole;   // Hz: pole of the band-limited part

  // State.
  real x1, x2;         // V
  real is_dec;         // A: i_s at kT - t_d, for the decision at the next rise
  int  dk;             // +1 / -1: D of this clock
  int  ak;             // RZ alternation, +1 (RZ to p) / -1 (RZ to n)
  real t_rise;         // ns: time of the last CLK rise
  real h;              // s: step
  int  j_dec;          // step boundary at or before T - t_d
  real f_dec;          // fraction of the next step up to T - t_d
  real w_pulse[0:STEPS-1];   // part of each step inside the DAC pulse

  // Noise state: generators, one-pole sections (value, pole factor, drive).
  bit [63:0] rng[0:2];       // generators: 0 front end, 1 DAC white, 2 slow terms
  real spare[0:2];
  bit  has_spare[0:2];
  real sec_y[0:2*NSEC], sec_a[0:2*NSEC], sec_b[0:2*NSEC];  // sections: value, pole, drive
  int  fe_n, rf_n;           // front end: sections 0 .. fe_n-1; DAC: fe_n .. fe_n+rf_n-1
  int  sec_n;
  real sig_fe, sig_dw;       // per-step sigma of the white terms

  // Seeded generators (splitmix64), one a noise term, and Gaussian samples (Box-Muller).
  function automatic real uniform(int g);   // (0, 1]
    bit [63:0] z;
    rng[g] = rng[g] + 64'h9E3779B97F4A7C15;
    z = rng[g];
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) * (2.0 ** -53);
  endfunction

  function automatic real gauss(int g);
    real r, th;
    if (has_spare[g]) begin
      has_spare[g] = 0;
      return spare[g];
    end
    r = $sqrt(-2.0 * $ln(uniform(g)));
    th = 2.0 * PI * uniform(g);
    spare[g] = r * $sin(th);
    has_spare[g] = 1;
    return r * $cos(th);
  endfunction

  // Parameter file.
  localparam int NAMES = 24;
  string names[0:NAMES-1];
  real   vals[0:NAMES-1];
  bit    seen[0:NAMES-1];

  function automatic string trim(string s);
    int a, b;
    a = 0;
    b = s.len() - 1;
    while (a <= b && (s[a] == " " || s[a] == "\t")) a++;
    while (b >= a && (s[b] == " " || s[b] == "\t" || s[b] == "\n"
                      || s[b] == "\r")) b--;
    if (a > b) return "";
    return s.substr(a, b);
  endfunction

  task automatic read_params(string path);
    int fd, lineno, i, eq, n, idx;
    string line, name, rest;
    real v;
    names[0] = "t_clk";     names[1] = "rz";        names[2] = "c1";        names[3] = "c2";
    names[4] = "gin_a0";    names[5] = "gin_a1";    names[6] = "gin_a2";    names[7] = "gin_a3";
    names[8] = "gin_a4";    names[9] = "gin_a5";    names[10] = "g1";       names[11] = "g2";
    names[12] = "g12";      names[13] = "g1s";      names[14] = "g2s";      names[15] = "t_d";
    names[16] = "q_pos";    names[17] = "q_neg";    names[18] = "fe_white"; names[19] = "fe_fc";
    names[20] = "dac_white"; names[21] = "dac_ref"; names[22] = "dac_ref_fc";
    names[23] = "dac_ref_pole";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lavrin_loop: cannot open parameter file '%s'", path);
    for (i = 0; i < NAMES; i++) seen[i] = 0;
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      for (i = 0; i < line.len(); i++)           // drop a comment
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;
      eq = -1;
      for (i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          eq = i;
          break;
        end
      if (eq <= 0 || eq == line.len() - 1)
        $fatal(1, "lavrin_loop: %s:%0d: not a 'name = value' line", path, lineno);
      name = trim(line.substr(0, eq - 1));
      rest = trim(line.substr(eq + 1, line.len() - 1));
      n = $sscanf(rest, "%f", v);
      for (i = 0; i < rest.len(); i++)
        if (!((rest[i] >= "0" && rest[i] <= "9") || rest[i] == "." || rest[i] == "e"
              || rest[i] == "E" || rest[i] == "+" || rest[i] == "-")) n = 0;
      if (n != 1)
        $fatal(1, "lavrin_loop: %s:%0d: value of '%s' is not one number: '%s'",
               path, lineno, name, rest);
      idx = -1;
      for (i = 0; i < NAMES; i++) if (names[i] == name) idx = i;
      if (idx < 0) $fatal(1, "lavrin_loop: %s:%0d: unknown parameter '%s'", path, lineno, name);
      if (seen[idx]) $fatal(1, "lavrin_loop: %s:%0d: parameter '%s' given twice", path, lineno, name);
      seen[idx] = 1;
      vals[idx] = v;
    end
    $fclose(fd);
    for (i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "lavrin_loop: %s: missing parameter '%s'", path, names[i]);
    t_clk = vals[0];  rz = vals[1];  c1 = vals[2];  c2 = vals[3];
    for (i = 0; i < 6; i++) gin_a[i] = vals[4 + i];
    g1 = vals[10];  g2 = vals[11];  g12 = vals[12];  g1s = vals[13];  g2s = vals[14];
    t_d = vals[15];  q_pos = vals[16];  q_neg = vals[17];
    fe_white = vals[18];  fe_fc = vals[19];  dac_white = vals[20];
    dac_ref = vals[21];  dac_ref_fc = vals[22];  dac_ref_pole = vals[23];
    if (!(t_clk > 0.0)) $fatal(1, "lavrin_loop: %s: t_clk must be > 0", path);
    if (!(rz > 0.0 && rz < 1.0)) $fatal(1, "lavrin_loop: %s: rz must be in (0, 1)", path);
    if (!(c1 > 0.0 && c2 > 0.0)) $fatal(1, "lavrin_loop: %s: c1 and c2 must be > 0", path);
    if (!(t_d >= 0.0 && t_d < rz * t_clk))
      $fatal(1, "lavrin_loop: %s: t_d must be in [0, rz t_clk)", path);
    if (!(q_pos > 0.0 && q_neg > 0.0))
      $fatal(1, "lavrin_loop: %s: q_pos and q_neg must be > 0", path);
    if (fe_white < 0.0 || fe_fc < 0.0 || dac_white < 0.0 || dac_ref < 0.0 || dac_ref_fc < 0.0)
      $fatal(1, "lavrin_loop: %s: noise densities and corners must be >= 0", path);
    if (!(dac_ref_pole > 0.0 && dac_ref_pole <= 0.1 / t_clk))
      $fatal(1, "lavrin_loop: %s: dac_ref_pole must be in (0, fs/10]", path);
  endtask

  // One-pole section drawn once a clock: y <- a y + b g, a = exp(-2 pi f T), b such that
  // its one-sided density at low frequency is dens: dens = 2 var (1 + a) T / (1 - a),
  // var = b^2 / (1 - a^2). It starts in its stationary spread.
  task automatic add_section(input real f, input real dens);
    real var_s;
    sec_a[sec_n] = $exp(-2.0 * PI * f * t_clk);
    var_s = dens * (1.0 - sec_a[sec_n]) / (2.0 * (1.0 + sec_a[sec_n]) * t_clk);
    sec_b[sec_n] = $sqrt(var_s * (1.0 - sec_a[sec_n] * sec_a[sec_n]));
    sec_y[sec_n] = $sqrt(var_s) * gauss(2);
    sec_n++;
  endtask

  // 1/f of density white^2 fc / f from 1 Hz to f_hi: sections at f_i = 10^(i/3), each of
  // low-frequency density K / f_i, sum about K pi / (2 f ln r), r = 10^(1/3):
  // K = 2 white^2 fc ln(r) / pi. Returns the number of sections added.
  task automatic add_flicker(input real white, input real fc, input real f_hi, output int n);
    real kf, f;
    int i;
    kf = 2.0 * white * white * fc * $ln(10.0) / 3.0 / PI;
    n = 0;
    for (i = 0; i < NSEC; i++) begin
      f = 10.0 ** (i / 3.0);
      if (f > f_hi * 1.0001) break;
      add_section(f, kf / f);
      n++;
    end
  endtask

  function automatic real g_in(real u);
    return gin_a[0] + u * (gin_a[1] + u * (gin_a[2] + u * (gin_a[3] + u * (gin_a[4]
           + u * gin_a[5]))));
  endfunction

  // Set-up at time 0.
  initial begin
    string path;
    longint unsigned seed;
    int j;
    real t0, lo, hi;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "lavrin_loop: no parameter file (+params=FILE)");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_params(path);
    for (j = 0; j < 3; j++) rng[j] = seed * 64'd3 + 64'(j);
    for (j = 0; j < 3; j++) has_spare[j] = 0;
    h = t_clk / STEPS;
    for (j = 0; j < STEPS; j++) begin        // part of step j inside the pulse rz T .. T
      t0 = j * h;
      lo = (t0 > rz * t_clk) ? t0 : rz * t_clk;
      hi = (j + 1) * h;
      w_pulse[j] = (hi > lo) ? (hi - lo) / h : 0.0;
    end
    j_dec = int'($floor((t_clk - t_d) / h));
    f_dec = (t_clk - t_d) / h - j_dec;
    sig_fe = fe_white * $sqrt(1.0 / (2.0 * h));
    sig_dw = dac_white * $sqrt(1.0 / (2.0 * h));
    sec_n = 0;
    fe_n = 0;
    if (fe_white > 0.0 && fe_fc > 0.0) add_flicker(fe_white, fe_fc, 1.0e6, fe_n);
    rf_n = 0;
    if (dac_ref > 0.0) begin
      add_section(dac_ref_pole, dac_ref * dac_ref);
      rf_n = 0;
      if (dac_ref_fc > 0.0) add_flicker(dac_ref, dac_ref_fc, dac_ref_pole, rf_n);
      rf_n = rf_n + 1;
    end
    x1 = 0.0;
    x2 = 0.0;
    x1_rise = 0.0;
    is_dec = 0.0;
    k = 0;
    d = 0;
    ak = 1;
  end

  // A CLK rise: decide, then integrate the clock that follows.
  always @(posedge clk) begin : clock
    int j, i;
    real t, u, v_lf, v_fe, i_lf, i_in, i_dac, i_nr, i_nw, i_pulse, x1_new, is_prev, is_now;
    if (k > 0 && ($realtime - t_rise > t_clk * 1e9 * 1.000001
                  || $realtime - t_rise < t_clk * 1e9 * 0.999999))
      $fatal(1, "lavrin_loop: CLK period %g ns, parameter t_clk %g ns", $realtime - t_rise,
             t_clk * 1e9);
    t_rise = $realtime;

    // D_k = 1 when i_s(kT - t_d) > 0.
    dk = (is_dec > 0.0) ? 1 : -1;
    d <= (dk > 0);
    ak = (k % 2 == 0) ? 1 : -1;
    i_pulse = (dk > 0) ? q_pos / ((1.0 - rz) * t_clk) : -q_neg / ((1.0 - rz) * t_clk);

    x1_rise = x1;

    // Slow noise, held over the clock: the front end's 1/f, the DAC's band-limited part.
    for (i = 0; i < sec_n; i++) sec_y[i] = sec_a[i] * sec_y[i] + sec_b[i] * gauss(2);
    v_lf = 0.0;
    for (i = 0; i < fe_n; i++) v_lf += sec_y[i];
    i_lf = 0.0;
    for (i = fe_n; i < fe_n + rf_n; i++) i_lf += sec_y[i];

    is_prev = g1s * x1 + g2s * x2;
    for (j = 0; j < STEPS; j++) begin
      t = k * t_clk + (j + 0.5) * h;
      v_fe = v_lf + ((sig_fe > 0.0) ? sig_fe * gauss(0) : 0.0);          // front-end noise
      u = u_dc + u_amp * $sin(2.0 * PI * u_freq * t) + v_fe;              // input
      i_in = g_in(u);                                                      // G_in(u)
      i_dac = i_pulse * w_pulse[j];                                        // pulse, 0 in RZ
      i_nr = i_lf * dk * w_pulse[j];                                       // x d, 0 in RZ
      i_nw = (sig_dw > 0.0) ? sig_dw * gauss(1) * (dk * w_pulse[j] + ak * (1.0 - w_pulse[j]))
                            : 0.0;                                         // x d, x a_k in RZ
      // C1 dx1/dt = G_in(u) - i_dac - g1 x1;  C2 dx2/dt = G12 x1 - g2 x2
      x1_new = x1 + h / c1 * (i_in - (i_dac + i_nr + i_nw) - g1 * x1);
      x2 = x2 + h / c2 * (g12 * 0.5 * (x1 + x1_new) - g2 * x2);
      x1 = x1_new;
      // i_s = G1s x1 + G2s x2, taken at T - t_d for the next decision
      is_now = g1s * x1 + g2s * x2;
      if (j == j_dec) is_dec = is_prev + f_dec * (is_now - is_prev);
      if (j_dec == STEPS && j + 1 == STEPS) is_dec = is_now;
      is_prev = is_now;
    end
    k = k + 1;
  end

endmodule
