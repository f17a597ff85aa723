"""Post script of the noise bench: reads the four ascii noise files that benches/noise.sp
writes in $SIGNOFF_DIR, prints input-referred figures (nV/rtHz) as 'name = value'.

Per state: input-referred density of each device = its output density / |H|, with
|H| = onoise_spectrum / inoise_spectrum. Device totals are the vectors that are not a
sub-source of another (ngspice lists each noise source of a device under the device's name
plus a suffix). Blocks by instance path: xgm, xdac, xint1, xbias; the rest (1 kohm drivers).
States weighted in power: D = 1 0.436, D = 0 0.436, RZ to p 0.064, RZ to n 0.064.
Band: trapezoid in frequency over 100 Hz .. 25 kHz, divided by the bandwidth.
A missing or truncated file raises (non-zero exit): no figure from a missing number.

Split by device (design review R22, R28), each device in one group:
  front  lavrin_gm and lavrin_int1 (stationary), time-weighted over the four states;
  main   the DAC's main sink (xmns, xmns2), source (xmps) and their cascodes (xmkp, xmkn,
         xmcp, xmcn), time-weighted over the four states (the DAC's state multiplies their
         noise by +-1 at every instant, so their white density stands);
  up     every other device of lavrin_dac and lavrin_bias (upstream of the main devices'
         gates: gain noise), in the pulse states D = 1 and D = 0 only (in RZ the source and
         the sink share one node and the noise common to both cancels).
Figures: noise_front_nv, the front end's rms density over 100 Hz .. 25 kHz; dac_white_nv,
the main devices' white floor (fit A + B/f over 10 Hz .. 25 kHz: sqrt(A)); and
dac_gain_noise_ppm, the up group rms over 10 Hz .. 25 kHz as a current (times G_in) relative
to 2 I_DAC (design values 19.6 uS and 9 uA here; benches/sndr.py uses the measured ones).
The drivers' 1 kohm ("rest") belong to the source and are in no group.
"""
import math
import os
import re
import sys

STATES = [("d1", 0.436), ("d0", 0.436), ("rzp", 0.064), ("rzn", 0.064)]
BLOCKS = {"gm": ".xgm.", "dac": ".xdac.", "int1": ".xint1.", "bias": ".xbias."}
F_LO, F_HI = 100.0, 25e3


def read_raw(path):
    with open(path) as f:
        text = f.read()
    if "Values:\n" not in text:
        raise SystemExit(f"noise_post: {path} has no values")
    hdr, data = text.split("Values:\n", 1)
    nv = int(re.search(r"No\. Variables:\s*(\d+)", hdr).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", hdr).group(1))
    names = [ln.split("\t")[2] for ln in hdr.split("Variables:\n", 1)[1].splitlines() if ln.strip()]
    if len(names) != nv:
        raise SystemExit(f"noise_post: {path}: {len(names)} names for {nv} variables")
    vals = data.split()
    if len(vals) != npts * (nv + 1):
        raise SystemExit(f"noise_post: {path}: truncated ({len(vals)} numbers, {npts * (nv + 1)} expected)")
    cols = {n: [] for n in names}
    order = names
    for p in range(npts):
        row = vals[p * (nv + 1) + 1:(p + 1) * (nv + 1)]
        for n, v in zip(order, row):
            cols[n].append(float(v))
    return names, cols


def band_power(freq, dens2):
    acc = 0.0
    for i in range(len(freq) - 1):
        f0, f1 = freq[i], freq[i + 1]
        if f1 <= F_LO or f0 >= F_HI:
            continue
        acc += 0.5 * (dens2[i] + dens2[i + 1]) * (f1 - f0)
    return acc / (F_HI - F_LO)


MAIN_DEVICES = (".xdac.xmns.", ".xdac.xmns2.", ".xdac.xmps.", ".xdac.xmkp.", ".xdac.xmkn.",
                ".xdac.xmcp.", ".xdac.xmcn.")
G_IN_DESIGN = 19.6e-6      # S, differential current per differential volt
I_DAC2_DESIGN = 9.0e-6     # A, 2 I_DAC, the pulse current


def group_of(name):
    if ".xgm." in name or ".xint1." in name:
        return "front"
    if any(dev in name for dev in MAIN_DEVICES):
        return "main"
    if ".xdac." in name or ".xbias." in name:
        return "up"
    return "rest"


def split_spectra(run):
    """Input-referred density squared (V^2/Hz) of each group against frequency, weighted over
    the states as in the module text. Returns (freq, {group: list})."""
    acc = {}
    wsum = {"front": 0.0, "main": 0.0, "up": 0.0, "rest": 0.0}
    freq0 = None
    for state, w in STATES:
        names, cols = read_raw(os.path.join(run, f"noise_{state}.raw"))
        freq = cols["frequency"]
        if freq0 is None:
            freq0 = freq
        elif len(freq) != len(freq0) or any(abs(a - b) > 1e-6 * b for a, b in zip(freq, freq0)):
            raise SystemExit(f"noise_post: {state}: frequencies differ between the states")
        on, inn = cols["onoise_spectrum"], cols["inoise_spectrum"]
        h2 = [(o / i) ** 2 for o, i in zip(on, inn)]
        devs = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
        nameset = set(devs)
        totals = [n for n in devs if not any(n != m and n.startswith(m + "_") for m in nameset if len(m) < len(n))]
        for grp in wsum:
            if grp == "up" and state not in ("d1", "d0"):
                continue
            sel = [n for n in totals if group_of(n) == grp]
            if not sel and grp != "rest":
                raise SystemExit(f"noise_post: {state}: no device of group {grp}")
            d2 = [sum(cols[n][i] ** 2 for n in sel) / h2[i] for i in range(len(freq))]
            acc.setdefault(grp, [0.0] * len(freq))
            acc[grp] = [a + w * b for a, b in zip(acc[grp], d2)]
            wsum[grp] += w
    return freq0, {g: [v / wsum[g] for v in acc[g]] for g in acc}


def integral(freq, dens2, f_lo, f_hi):
    """Trapezoid of dens2 over f_lo .. f_hi (the sweep must cover it)."""
    if freq[0] > f_lo * 1.001 or freq[-1] < f_hi * 0.999:
        raise SystemExit(f"noise_post: sweep {freq[0]:.4g}..{freq[-1]:.4g} Hz does not cover {f_lo:.4g}..{f_hi:.4g} Hz")
    acc = 0.0
    for i in range(len(freq) - 1):
        f0, f1 = max(freq[i], f_lo), min(freq[i + 1], f_hi)
        if f1 <= f0:
            continue
        t0 = (f0 - freq[i]) / (freq[i + 1] - freq[i])
        t1 = (f1 - freq[i]) / (freq[i + 1] - freq[i])
        y0 = dens2[i] + t0 * (dens2[i + 1] - dens2[i])
        y1 = dens2[i] + t1 * (dens2[i + 1] - dens2[i])
        acc += 0.5 * (y0 + y1) * (f1 - f0)
    return acc


def fit_white_flicker(freq, dens2, f_lo=10.0, f_hi=25e3):
    """Least squares of dens2 = A + B / f over f_lo .. f_hi, each point weighted by 1/dens2
    (relative error). Returns (A, B); A <= 0 raises (no white floor to read)."""
    pts = [(f, y) for f, y in zip(freq, dens2) if f_lo * 0.999 <= f <= f_hi * 1.001]
    if len(pts) < 4:
        raise SystemExit("noise_post: too few points for the white + 1/f fit")
    s11 = s12 = s22 = r1 = r2 = 0.0
    for f, y in pts:
        w = 1.0 / (y * y)
        s11 += w
        s12 += w / f
        s22 += w / (f * f)
        r1 += w * y
        r2 += w * y / f
    det = s11 * s22 - s12 * s12
    a = (r1 * s22 - r2 * s12) / det
    b = (s11 * r2 - s12 * r1) / det
    if a <= 0:
        raise SystemExit("noise_post: the white + 1/f fit has no positive white floor")
    return a, max(b, 0.0)


def split_figures(run, g_in=G_IN_DESIGN, i_dac2=I_DAC2_DESIGN):
    freq, grp = split_spectra(run)
    front = integral(freq, grp["front"], F_LO, F_HI) / (F_HI - F_LO)
    a_main, _ = fit_white_flicker(freq, grp["main"])
    up = integral(freq, grp["up"], 10.0, F_HI)
    return {"noise_front_nv": math.sqrt(front) * 1e9,
            "dac_white_nv": math.sqrt(a_main) * 1e9,
            "dac_gain_noise_ppm": math.sqrt(up) * g_in / i_dac2 * 1e6}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    tot_band = 0.0
    tot_1k = 0.0
    shares = {b: 0.0 for b in BLOCKS}
    shares["rest"] = 0.0
    for state, w in STATES:
        names, cols = read_raw(os.path.join(run, f"noise_{state}.raw"))
        freq = cols["frequency"]
        if freq[0] > F_LO * 1.001 or freq[-1] < F_HI * 0.999:
            raise SystemExit(f"noise_post: {state}: sweep does not cover 100 Hz..25 kHz")
        on, inn = cols["onoise_spectrum"], cols["inoise_spectrum"]
        h2 = [(o / i) ** 2 for o, i in zip(on, inn)]
        devs = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
        nameset = set(devs)
        totals = [n for n in devs if not any(n != m and n.startswith(m + "_") for m in nameset if len(m) < len(n))]
        # check: device totals add up to the total
        k = len(freq) // 2
        s = sum(cols[n][k] ** 2 for n in totals)
        if abs(s - on[k] ** 2) > 1e-3 * on[k] ** 2:
            raise SystemExit(f"noise_post: {state}: device totals {s:.4g} differ from the total {on[k]**2:.4g}")
        inn2 = [x * x for x in inn]
        b = band_power(freq, inn2)
        tot_band += w * b
        # 1 kHz: interpolate in log frequency
        j = max(i for i in range(len(freq)) if freq[i] <= 1000.0)
        if freq[j] == 1000.0 or j == len(freq) - 1:
            d1k = inn2[j]
        else:
            t = (math.log(1000.0) - math.log(freq[j])) / (math.log(freq[j + 1]) - math.log(freq[j]))
            d1k = inn2[j] * (inn2[j + 1] / inn2[j]) ** t
        tot_1k += w * d1k
        print(f"noise_band_{state}_nv = {math.sqrt(b) * 1e9:.4g}")
        for blk in list(BLOCKS) + ["rest"]:
            if blk == "rest":
                sel = [n for n in totals if not any(p in n for p in BLOCKS.values())]
            else:
                sel = [n for n in totals if BLOCKS[blk] in n]
            d2 = [sum(cols[n][i] ** 2 for n in sel) / h2[i] for i in range(len(freq))]
            shares[blk] += w * band_power(freq, d2)
    print(f"noise_1k_nv = {math.sqrt(tot_1k) * 1e9:.4g}")
    print(f"noise_band_nv = {math.sqrt(tot_band) * 1e9:.4g}")
    for blk, v in shares.items():
        print(f"share_{blk}_nv = {math.sqrt(v) * 1e9:.4g}")
    for key, val in split_figures(run).items():
        print(f"{key} = {val:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
