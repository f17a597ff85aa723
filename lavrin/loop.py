"""Ideal continuous-time loop of the lavrin modulator (numpy), and its coefficients.

Equations (x1, x2 differential node voltages, currents differential):
    C1 dx1/dt = G_in u - i_dac - g1 x1
    C2 dx2/dt = G12 x1 - g2 x2
    i_s       = G1s x1 + G2s x2
    D_k       = sign(i_s(kT - t_d))          (+1 when i_s >= 0: negative feedback)
    i_dac     = 2 I_DAC D_k   for kT + 0.128 T <= t < (k+1) T   (RZ pulse)
              = 0             for kT <= t < kT + 0.128 T        (CLK high)
t_d is the decision delay of the gain stage: the latch at CLK rise sees i_s as it was
t_d earlier. The DAC pulse starts at CLK fall (0.128 T) whatever t_d is (t_d < 0.128 T).

Integration is exact: the input u is held constant over each segment (its value at the
segment's middle) and each segment is propagated with the matrix exponential of the
linear system (segments: [kT-t_d, kT], [kT, kT+0.128T], [kT+0.128T, (k+1)T-t_d]).
Peaks of x1 and x2 are evaluated at 16 points inside every segment.

Coefficients. With x1, x2 in volts and a = G12 T / C2 (x2 change per clock per volt of
x1), a DAC pulse in clock 0 gives at the samples n >= 2 (t = nT - t_d):
    x1 = -q,   x2 = -q a (n - 1 + 0.872/2 - t_d/T)
so the loop filter seen by the comparator is, in units of q and up to the comparator
gain, L(z) = c1 z^-1/(1-z^-1) + c2 z^-2/(1-z^-1)^2 (n = 1 differs slightly by t_d),
with c2 = G2s a and c1 = G1s + G2s a (0.872/2 - t_d/T). The target NTF (1-z^-1)^2 needs
L = (2 z^-1 - z^-2)/(1-z^-1)^2: c1 = 2 c2, so
    G1s / G2s = a (2 - 0.872/2 + t_d/T) = a (1.564 + t_d/T).
Only this ratio matters to the 1-bit comparator.

`python3 -m lavrin.loop` prints the figures (`name = value`); `design()` returns the
coefficients as a dict.
"""

import math
import re
import sys

import numpy as np

from lavrin.measure import corrected_mean, k_design, sndr_db

# Fixed design numbers (lavrin architecture, sections Signal flow and Timing).
T = 78.125e-9          # clock period, s (fs = 12.8 MHz)
FS = 1.0 / T
RZ = 0.128             # CLK high (return to zero) as a fraction of T
PULSE = 1.0 - RZ       # DAC pulse length, 0.872 T
C1 = 24e-12            # F per side
C2 = 5e-12             # F per side
I_DAC = 4.5e-6         # A per side; differential DAC current 2 I_DAC
G_IN = 19.6e-6         # S per side; differential current G_in * u (u differential)
U_FS = 0.4             # V differential full scale
BAND = 25e3            # Hz
Q = 2 * I_DAC * PULSE * T / C1   # x1 step of one DAC pulse, 25.5 mV

# First integrator of the first cut: G12 = 13 uS, G1s = 6.5 uS per side (the default of design()).
G12_BUILT = 13e-6
G1S_BUILT = 6.5e-6
TD_DESIGN = 3e-9       # gain-stage delay budget (architecture.md, decision budget)
LEAK = 0.005           # g1 = g2 = 0.5 % of G12 for the "leaky" ideal run


# Chosen G2s: 13 uS per side, 1.54x below the exact (1-z^-1)^2 value (19.97 uS for
# G12 = 13, G1s = 6.5 uS, td = 3 ns). Swept in this model (-6 dBFS, 2^15 clocks, td = 3 ns,
# leak 0.5 %): G2s = 19.97 -> x1 peak 48 mV, SQNR 100 dB; 13.3 -> 39 mV, 98 dB;
# 10 -> 37 mV, 96 dB. The extra first-integrator weight keeps both NTF zeros at DC
# (second-order shaping) and lowers x1's swing below the 40 mV of R5.
G2S_CHOSEN = 13e-6


def g2s_exact(G12=G12_BUILT, G1s=G1S_BUILT, td=TD_DESIGN):
    """G2s that makes the NTF exactly (1-z^-1)^2 (unit comparator gain) for this pulse."""
    a = G12 * T / C2
    return G1s / (a * (2.0 - PULSE / 2.0 + td / T))


def design(G12=G12_BUILT, G1s=G1S_BUILT, G2s=G2S_CHOSEN, td=TD_DESIGN, leak=LEAK):
    """Loop coefficients (S per side, F per side, s) for this RZ pulse and delay td.
    G2s=None gives the exact (1-z^-1)^2 value g2s_exact()."""
    a = G12 * T / C2
    if G2s is None:
        G2s = g2s_exact(G12, G1s, td)
    return {
        "C1": C1, "C2": C2, "I_DAC": I_DAC, "G_in": G_IN,
        "G12": G12, "G1s": G1s, "G2s": G2s,
        "g1": leak * G12, "g2": leak * G12, "td": td,
        "a": a, "ratio_G1s_G2s": G1s / G2s,
        "G2s_exact_ntf": g2s_exact(G12, G1s, td),
    }


# Exact steps.

def _expm(m):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices)."""
    norm = np.abs(m).sum(axis=1).max()
    s = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    a = m / (2 ** s)
    e = np.eye(len(m))
    term = np.eye(len(m))
    for k in range(1, 20):
        term = term @ a / k
        e = e + term
    for _ in range(s):
        e = e @ e
    return e


def _step(c, h):
    """(Phi, Gam) with x(t+h) = Phi x(t) + Gam w, w = net current into node 1 held over h."""
    A = np.array([[-c["g1"] / C1, 0.0], [c["G12"] / C2, -c["g2"] / C2]])
    B = np.array([1.0 / C1, 0.0])
    m = np.zeros((3, 3))
    m[:2, :2] = A * h
    m[:2, 2] = B * h
    e = _expm(m)
    return e[:2, :2], e[:2, 2]


def simulate(c, u, x0=(0.0, 0.0), n_fine=16):
    """Run the loop for len(u) clocks; u[k] (V differential) is a function of time
    u(t) given as a callable, or an array of per-clock values.

    Returns dict: d (int +-1, len n), x1r, x2r (states at each CLK rise), is_dec (i_s at
    each decision, A), x1pk, x2pk (largest |x1|, |x2| over the run, V).
    """
    td = c["td"]
    if not 0.0 <= td < RZ * T:
        raise ValueError("td must be in [0, 0.128 T)")
    segs = [td, RZ * T, PULSE * T - td]           # lengths; start offsets below
    offs = [-td, 0.0, RZ * T]
    steps = [_step(c, h) for h in segs]
    fine = [[_step(c, h * j / n_fine) for j in range(1, n_fine)] for h in segs]
    if callable(u):
        n = None
        ufun = u
    else:
        u = np.asarray(u, dtype=float)
        n = len(u)
        ufun = None
    if n is None:
        raise ValueError("give u as an array of per-clock values or use simulate_fn")
    return _run(c, n, lambda k, seg: u[k], steps, fine, segs, offs, x0)


def simulate_fn(c, ufun, n, x0=(0.0, 0.0), n_fine=16):
    """As simulate, with u(t) a callable of time (s); held at each segment's middle."""
    td = c["td"]
    if not 0.0 <= td < RZ * T:
        raise ValueError("td must be in [0, 0.128 T)")
    segs = [td, RZ * T, PULSE * T - td]
    offs = [-td, 0.0, RZ * T]
    steps = [_step(c, h) for h in segs]
    fine = [[_step(c, h * j / n_fine) for j in range(1, n_fine)] for h in segs]
    mids = [o + h / 2.0 for o, h in zip(offs, segs)]
    return _run(c, n, lambda k, seg: ufun(k * T + mids[seg]), steps, fine, segs, offs, x0)


def _run(c, n, uat, steps, fine, segs, offs, x0):
    G1s, G2s, G_in = c["G1s"], c["G2s"], c["G_in"]
    idac = 2.0 * I_DAC
    x = np.array(x0, dtype=float)               # state at the sample instant kT - td
    d = np.empty(n, dtype=int)
    x1r = np.empty(n + 1)
    x2r = np.empty(n + 1)
    isd = np.empty(n)
    # Per segment start states and currents, for the in-segment peak search.
    xs = np.empty((n, 3, 2))
    ws = np.empty((n, 3))
    d_prev = 0                                    # no pulse before clock 0
    for k in range(n):
        i_s = G1s * x[0] + G2s * x[1]
        isd[k] = i_s
        dk = 1 if i_s >= 0.0 else -1
        d[k] = dk
        wdac = (d_prev * idac, 0.0, dk * idac)
        for s in range(3):
            w = G_in * uat(k, s) - wdac[s]
            xs[k, s] = x
            ws[k, s] = w
            phi, gam = steps[s]
            x = phi @ x + gam * w
            if s == 0:
                x1r[k], x2r[k] = x
        d_prev = dk
    x1r[n], x2r[n] = x                            # approx.: state at the last sample
    # Peaks: segment ends and n_fine-1 interior points of each segment.
    pk1 = max(np.abs(xs[:, :, 0]).max(), abs(x[0]))
    pk2 = max(np.abs(xs[:, :, 1]).max(), abs(x[1]))
    for s in range(3):
        for phi, gam in fine[s]:
            y = xs[:, s, :] @ phi.T + np.outer(ws[:, s], gam)
            pk1 = max(pk1, np.abs(y[:, 0]).max())
            pk2 = max(pk2, np.abs(y[:, 1]).max())
    return {"d": d, "x1r": x1r, "x2r": x2r, "is_dec": isd, "x1pk": pk1, "x2pk": pk2}


# Linearised NTF.

def ntf_linear(c, f, kq=1.0):
    """Linearised NTF at frequencies f (Hz) for the ideal loop (g1 = g2 = 0). The
    comparator input is normalised as y = i_s / (G2s a q) (c2 = 1) and the comparator is
    a gain kq (D = kq y + e). Uses the DAC-pulse response at the samples: n = 1 exact
    for the delay td, n >= 2 as in the module text."""
    a = c["G12"] * T / C2
    k2 = 1.0 / a                                  # normalises c2 = G2s a = 1
    k1 = k2 * c["G1s"] / c["G2s"]
    dlt = c["td"] / T
    # n = 1: sample at T - td, pulse ran from 0.128 T for (1 - dlt - RZ) T.
    f1 = (1.0 - dlt - RZ) / PULSE                 # fraction of q delivered
    x1_1 = f1
    x2_1 = a * PULSE * f1 * f1 / 2.0              # a int_0^{tau} (t/PULSE) dt, tau = f1 PULSE
    l1 = k1 * x1_1 + k2 * x2_1
    A = k1 + k2 * a * (PULSE / 2.0 - 1.0 - dlt)   # l[n] = A + B n, n >= 2
    B = k2 * a
    z1 = np.exp(-2j * np.pi * np.asarray(f) / FS)  # z^-1
    s0 = z1 ** 2 / (1 - z1)                        # sum_{n>=2} z^-n
    s1 = z1 / (1 - z1) ** 2 - z1                   # sum_{n>=2} n z^-n
    L = kq * (l1 * z1 + A * s0 + B * s1)
    return 1.0 / (1.0 + L)


# Figures.

def figures(c, n_sine=2 ** 16, n_dc=4096, bin_sig=23):
    out = {}
    # -6 dBFS tone at a coherent bin near 5 kHz.
    f_sig = bin_sig * FS / n_sine
    amp = U_FS / 2.0
    r = simulate_fn(c, lambda t: amp * math.sin(2 * math.pi * f_sig * t), n_sine)
    # Comparator gain of the run: least-squares fit D = kq y, y = i_s / (G2s a q).
    y = r["is_dec"][64:] / (c["G2s"] * c["a"] * Q)
    kq = float(np.sum(np.abs(y)) / np.sum(y * y))
    out["comparator_gain_kq"] = kq
    # Linearised NTF with that gain: band edge, rms over the band, against (1 - z^-1)^2.
    fb = np.linspace(BAND / 512, BAND, 512)
    ntf = np.abs(ntf_linear(c, fb, kq))
    ideal = np.abs(1 - np.exp(-2j * np.pi * fb / FS)) ** 2
    out["ntf_band_edge_db"] = 20 * math.log10(ntf[-1])
    out["ntf_ideal_band_edge_db"] = 20 * math.log10(ideal[-1])
    out["ntf_inband_rms_db"] = 10 * math.log10(np.mean(ntf ** 2))
    out["ntf_ideal_inband_rms_db"] = 10 * math.log10(np.mean(ideal ** 2))
    fo = np.linspace(FS / 1024, FS / 2, 1024)
    out["ntf_max_gain_db"] = 20 * math.log10(np.abs(ntf_linear(c, fo, kq)).max())
    out["f_sig_hz"] = f_sig
    out["sqnr_m6dbfs_db"] = sndr_db(r["d"], FS, BAND, f_sig)
    out["x1_peak_m6dbfs_mv"] = 1e3 * r["x1pk"]
    out["x2_peak_m6dbfs_mv"] = 1e3 * r["x2pk"]
    isd = np.abs(r["is_dec"][64:])
    out["is_median_na"] = 1e9 * float(np.median(isd))
    out["is_p10_na"] = 1e9 * float(np.percentile(isd, 10))
    out["is_below_1pct_idac_frac"] = float(np.mean(isd < 0.01 * I_DAC))
    # +- half scale DC: 0.1 V per side, +-0.2 V differential.
    for name, u in (("hs_pos", +U_FS / 2.0), ("hs_neg", -U_FS / 2.0)):
        r = simulate(c, np.full(n_dc, u))
        out[f"x1_peak_{name}_mv"] = 1e3 * r["x1pk"]
        out[f"x2_peak_{name}_mv"] = 1e3 * r["x2pk"]
        out[f"mean_d_{name}"] = float(r["d"][64:].mean())
        out[f"corrected_mean_{name}"] = corrected_mean(r["d"], r["x1r"], k_design(), 64, 512)
    return out


def main():
    runs = [("exact (1-z^-1)^2 G2s, leak 0.5%, td=3ns", design(G2s=None)),
            ("ideal g=0, td=3ns", design(leak=0.0)),
            ("leak 0.5%, td=3ns", design()),
            ("leak 0.5%, td=0", dict(design(), td=0.0)),
            ("leak 0.5%, td=6ns", dict(design(), td=6e-9))]
    c = design()
    print("# lavrin.loop: ideal CT loop, exact per-segment integration, RZ pulse 0.128T..T")
    for key in ("G12", "G1s", "G2s", "g1", "g2", "G2s_exact_ntf"):
        print(f"{key}_us = {1e6 * c[key]:.4g}")
    print(f"td_ns = {1e9 * c['td']:.4g}")
    print(f"C1_pf = {1e12 * C1:.4g}")
    print(f"C2_pf = {1e12 * C2:.4g}")
    print(f"ratio_G1s_G2s = {c['ratio_G1s_G2s']:.5g}")
    print(f"a_x2_per_x1_per_clock = {c['a']:.5g}")
    print(f"q_mv = {1e3 * Q:.4g}")
    for label, cc in runs:
        tag = re.sub(r"[^A-Za-z0-9.]+", "_", label).strip("_")
        print(f"# run: {label} (G2s = {1e6 * cc['G2s']:.4g} uS)")
        for key, val in figures(cc).items():
            print(f"{key}[{tag}] = {val:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
