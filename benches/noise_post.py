"""Post script of the noise bench: reads the four ascii noise files that benches/noise.sp
writes in $SIGNOFF_DIR, prints input-referred figures (nV/rtHz) as 'name = value'.

Per state: input-referred density of each device = its output density / |H|, with
|H| = onoise_spectrum / inoise_spectrum. Device totals are the vectors that are not a
sub-source of another (ngspice lists each noise source of a device under the device's name
plus a suffix). Blocks by instance path: xgm, xdac, xint1, xbias; the rest (1 kohm drivers).
States weighted in power: D = 1 0.436, D = 0 0.436, RZ to p 0.064, RZ to n 0.064.
Band: trapezoid in frequency over 100 Hz .. 25 kHz, divided by the bandwidth.
A missing or truncated file raises (non-zero exit): no figure from a missing number.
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
