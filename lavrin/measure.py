"""Bitstream measurements of the lavrin modulator.

- read_wave: an ngspice `wrdata` file (`set wr_singlescale`, `set wr_vecnames`).
- sample_stream: decisions d_k and first-integrator states x1_k from a waveform.
- write_stream / read_stream: the project's bitstream file, format v1:
      # lavrin bitstream v1 clocks=N
      k d x1            (N lines; k = 0..N-1, d = +1 or -1, x1 in volts)
- corrected_mean: m = sum(d)/n + K (x1(end) - x1(start))/n.
- sndr_db, sndr_analysis: Hann-windowed FFT SNDR in a band (a tone off a bin centre
  widens the signal lobe, or is refused where its leakage would hide the noise).
- dc_figures: offset, gain error and INL of the dc bench from three corrected means.
- worst_case: worst corner of a set of results, independent of their order.

Every malformed, missing or short input raises MeasureError naming the file; no
error is ever turned into a number.

CLI (exit status 1 and a message naming the file on any error):
  python3 -m lavrin.measure corrected WAVE --period P --first-rise T0 --vdd V
          [--discard 64] [--n 512] [--K k]               -> prints `m = <value>`
  python3 -m lavrin.measure stream WAVE --period P --first-rise T0 --vdd V
          [--clocks 577] --out FILE                       -> writes the bitstream file
  python3 -m lavrin.measure sndr STREAMFILE [--fs 12.8e6] [--band 25e3]
          [--fsig F]                                      -> prints `sndr_db = <value>`
"""

import argparse
import math
import sys

import numpy as np

# Design values (lavrin architecture, sections Signal flow and Benches and figures).
C1 = 24e-12          # F per side
I_DAC = 4.5e-6       # A per side
T_CLK = 78.125e-9    # s, fs = 12.8 MHz
PULSE = 0.872        # DAC pulse length in clock periods (RZ)

STREAM_HEADER = "# lavrin bitstream v1 clocks="


class MeasureError(Exception):
    """Any measurement input that cannot give a trustworthy number."""


def k_design():
    """K = C1 / (2 I_DAC 0.872 T) from the design values, C1 being the MIM alone (1/V)."""
    return C1 / (2.0 * I_DAC * PULSE * T_CLK)


# Waves.

class Wave:
    """Columns of an ngspice wrdata file. `names` lists the columns as written;
    w[name] gives a column by name, also as `d` for a column written `v(d)`."""

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = list(names)
        self._cols = {nm.lower(): data[:, j] for j, nm in enumerate(self.names)}

    def _key(self, name):
        name = name.lower()
        for key in (name, f"v({name})"):
            if key in self._cols:
                return key
        return None

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise MeasureError(f"{self.path}: no vector '{name}' (columns: {', '.join(self.names)})")
        return self._cols[key]


def _vector(wave, name):
    """Column `name` (or `v(name)`) of a Wave; MeasureError naming the file if absent.
    Kept for the bench post scripts (benches/*_post.py)."""
    return wave[name]


def read_wave(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    First line: column names (first is time); then rows of floats, one per line, each
    line ended by a newline (a last line without one is a truncated write).
    Returns a Wave.
    """
    try:
        with open(path, "r") as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc.strerror}") from None
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}:1: empty file, no column names")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}:{len(lines)}: truncated last line (no newline)")
    names = lines[0].split()
    try:
        float(names[0])
        raise MeasureError(f"{path}:1: no column names (written without wr_vecnames?)")
    except ValueError:
        pass
    if len(set(n.lower() for n in names)) != len(names):
        raise MeasureError(f"{path}:1: repeated column name")
    ncol = len(names)
    rows = []
    for i, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncol:
            raise MeasureError(f"{path}:{i}: {len(fields)} fields, expected {ncol}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasureError(f"{path}:{i}: non-numeric field") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value in data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time column is not increasing")
    return Wave(path, names, data)


def sample_stream(wave, period, first_rise, vdd, n_clocks, d_name="d", x1_name="x1"):
    """Sample clock k (rise at first_rise + k period) from a waveform.

    d_k  = +1/-1 from vector d at rise + period/2, threshold vdd/2; a value within
           0.1 vdd of the threshold is metastable and raises MeasureError.
    x1_k = vector x1 at rise + 1 ns (linear interpolation).
    Returns (d int array, x1 float array).
    """
    path = wave.path
    t = wave[wave.names[0]]
    dv = wave[d_name]
    x1v = wave[x1_name]
    if n_clocks < 1:
        raise MeasureError(f"{path}: n_clocks must be at least 1")
    k = np.arange(n_clocks)
    rise = first_rise + k * period
    t_d = rise + period / 2.0
    t_x = rise + 1e-9
    last = max(t_d[-1], t_x[-1])
    if last > t[-1] or min(t_d[0], t_x[0]) < t[0]:
        raise MeasureError(
            f"{path}: waveform covers {t[0]:.4g}..{t[-1]:.4g} s, needs up to {last:.4g} s "
            f"({n_clocks} clocks)")
    dval = np.interp(t_d, t, dv)
    thr = vdd / 2.0
    bad = np.nonzero(np.abs(dval - thr) < 0.1 * vdd)[0]
    if bad.size:
        i = bad[0]
        raise MeasureError(
            f"{path}: clock {i}: d = {dval[i]:.4g} V at t = {t_d[i]:.6g} s is within 10% of "
            f"vdd of the threshold (metastable or not settled)")
    d = np.where(dval > thr, 1, -1).astype(int)
    x1 = np.interp(t_x, t, x1v)
    return d, x1


# Stream file.

def write_stream(path, d, x1):
    """Write a bitstream file, format v1."""
    d = np.asarray(d)
    x1 = np.asarray(x1, dtype=float)
    if d.shape != x1.shape or d.ndim != 1:
        raise MeasureError(f"{path}: d and x1 must be 1-D arrays of equal length")
    if not np.all((d == 1) | (d == -1)):
        raise MeasureError(f"{path}: d must be +1 or -1")
    with open(path, "w") as fh:
        fh.write(f"{STREAM_HEADER}{len(d)}\n")
        for k in range(len(d)):
            fh.write(f"{k} {int(d[k]):+d} {x1[k]:.9e}\n")


def read_stream(path):
    """Read a bitstream file, format v1. Returns (d int array, x1 float array)."""
    try:
        with open(path, "r") as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc.strerror}") from None
    if text and not text.endswith("\n"):
        # A last line without its newline is a truncated write.
        nlines = text.count("\n") + 1
        raise MeasureError(f"{path}:{nlines}: truncated last line (no newline)")
    lines = text.splitlines()
    if not lines or not lines[0].startswith(STREAM_HEADER):
        raise MeasureError(f"{path}:1: header is not '{STREAM_HEADER}N'")
    try:
        n = int(lines[0][len(STREAM_HEADER):].strip())
    except ValueError:
        raise MeasureError(f"{path}:1: clock count is not an integer") from None
    if n < 1:
        raise MeasureError(f"{path}:1: clocks={n} is less than 1")
    body = lines[1:]
    if len(body) != n:
        raise MeasureError(f"{path}:{len(lines)}: {len(body)} data lines, header says clocks={n}")
    d = np.empty(n, dtype=int)
    x1 = np.empty(n, dtype=float)
    for i, line in enumerate(body):
        lineno = i + 2
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, expected 3 (k d x1)")
        try:
            k = int(fields[0])
            dk = int(fields[1])
            xk = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: non-numeric field") from None
        if k != i:
            raise MeasureError(f"{path}:{lineno}: clock index {k}, expected {i}")
        if dk not in (1, -1):
            raise MeasureError(f"{path}:{lineno}: d = {dk}, must be +1 or -1")
        if not math.isfinite(xk):
            raise MeasureError(f"{path}:{lineno}: x1 is not finite")
        d[i] = dk
        x1[i] = xk
    return d, x1


# Figures.

def corrected_mean(d, x1, K, discard=64, n=512):
    """m = sum(d[discard:discard+n])/n + K (x1[discard+n] - x1[discard])/n.

    The second term adds back the charge left on C1 (in DAC pulses) over the window.
    Needs len(d), len(x1) >= discard + n + 1.
    """
    d = np.asarray(d, dtype=float)
    x1 = np.asarray(x1, dtype=float)
    need = discard + n + 1
    if n < 1 or discard < 0:
        raise MeasureError(f"corrected_mean: bad window discard={discard} n={n}")
    if len(d) < need or len(x1) < need:
        raise MeasureError(
            f"corrected_mean: {min(len(d), len(x1))} clocks, needs {need} (discard {discard} + n {n} + 1)")
    if not np.all((d == 1) | (d == -1)):
        raise MeasureError("corrected_mean: d must be +1 or -1")
    return float(d[discard:discard + n].sum() / n + K * (x1[discard + n] - x1[discard]) / n)

def toggling_from(bits, window=16):
    """First clock k from which every `window`-clock stretch of `bits` (booleans, one per
    clock) holds both values; len(bits) when the last stretch does not (startup and
    overload benches: the stream toggles normally from clock k on)."""
    bits = np.asarray(bits, dtype=bool)
    if len(bits) < window:
        raise MeasureError(f"toggling_from: {len(bits)} clocks, fewer than the window {window}")
    start = len(bits)
    for k in range(len(bits) - window, -1, -1):
        w = bits[k:k + window]
        if w.all() or not w.any():
            break
        start = k
    return start


LOBE = 3      # Hann main lobe half-width counted as signal, bins (coherent tone)
LOBE_MAX = 16  # widest signal lobe for a tone off a bin centre, bins
DC_BINS = 3   # bins 0..2 hold DC and its window leakage, excluded
LEAK_SHARE = 0.05  # largest share of the counted noise that the tone's leakage may be


def _hann(n):
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(n) / n)


def sndr_analysis(d, fs, f_band, f_sig=None):
    """SNDR of a stream in the band (0, f_band], with how it was read.

    Definition: X = FFT(w * (d - mean(d))), w a periodic Hann window of the stream
    length N; bin power P_k = |X_k|^2, bin width fs/N. Bins 0..2 (DC and its Hann
    leakage) are excluded. The signal bin s is the largest bin in 3..kb
    (kb = floor(f_band N / fs)), or round(f_sig N / fs) when f_sig is given; signal
    power = sum of P over s-L..s+L (the Hann main lobe, L = 3). Noise + distortion = sum
    of P over all other bins 3..kb (harmonics in band count as distortion).
    SNDR = 10 log10(signal / (noise + distortion)).

    A tone off a bin centre leaks past the main lobe (Hann sidelobes fall only as the
    third power of the distance: 0.37 bin off, -43 dBc lies beyond +-3 bins, -77 dBc beyond
    +-16). The offset is read from the peak bin's larger neighbour (Hann: ratio
    r = (1 + delta) / (2 - delta), delta = (2 r - 1) / (1 + r)); the leakage of a pure tone
    at that offset beyond +-L bins is computed, and L is widened from 3 up to 16 until
    that leakage is at most 5 % of the counted noise (the SNDR then reads at most 0.22 dB
    low). Where no such L exists the stream is refused (MeasureError): the tone must sit
    on a bin (coherent) for that SNDR to be read with a Hann window.

    Returns a dict: sndr_db, bin, offset_bins (estimated, signed), lobe (L), leak_share
    (the tone's leakage over the counted noise), noise_bins.
    """
    x = np.asarray(d, dtype=float)
    n = len(x)
    if n < 64:
        raise MeasureError(f"sndr_db: stream of {n} samples is too short")
    kb = int(math.floor(f_band * n / fs))
    if kb > n // 2:
        raise MeasureError("sndr_db: band above fs/2")
    if kb < DC_BINS + 2 * LOBE + 1:
        raise MeasureError(f"sndr_db: band holds only {kb} bins")
    w = _hann(n)
    p = np.abs(np.fft.rfft(w * (x - x.mean()))) ** 2
    band = np.arange(DC_BINS, kb + 1)
    if f_sig is None:
        s = int(band[np.argmax(p[band])])
    else:
        s = int(round(f_sig * n / fs))
        if not DC_BINS <= s <= kb:
            raise MeasureError(f"sndr_db: f_sig = {f_sig} Hz is not in the band")
    if p[s] <= 0:
        raise MeasureError("sndr_db: no signal power")
    # Offset of the tone from bin s, from its larger neighbour.
    up = math.sqrt(p[s + 1]) if s + 1 < len(p) else 0.0
    dn = math.sqrt(p[s - 1])
    r = max(up, dn) / math.sqrt(p[s])
    delta = min(max((2.0 * r - 1.0) / (1.0 + r), 0.0), 0.5)
    delta = delta if up >= dn else -delta
    # A pure tone at that offset, windowed alike: its power per bin, relative.
    tone = np.abs(np.fft.rfft(w * np.cos(2.0 * np.pi * (s + delta) * np.arange(n) / n))) ** 2
    for lobe_half in range(LOBE, LOBE_MAX + 1):
        lobe = (band >= s - lobe_half) & (band <= s + lobe_half)
        sig = p[band[lobe]].sum()
        noise = p[band[~lobe]].sum()
        if sig <= 0:
            raise MeasureError("sndr_db: no signal power")
        if noise <= 0:
            raise MeasureError("sndr_db: zero noise power (not a modulator stream?)")
        if (~lobe).sum() < 16:
            break
        leak = sig * tone[band[~lobe]].sum() / tone[band[lobe]].sum()
        if leak <= LEAK_SHARE * noise:
            return {"sndr_db": float(10.0 * np.log10(sig / noise)), "bin": s,
                    "offset_bins": float(delta), "lobe": lobe_half,
                    "leak_share": float(leak / noise), "noise_bins": int((~lobe).sum())}
    raise MeasureError(
        f"sndr_db: the tone at bin {s} lies {delta:+.2f} bin off a bin centre; its Hann "
        f"leakage beyond +-{LOBE_MAX} bins is {10 * math.log10(leak / noise):+.1f} dB of the "
        f"counted noise, so the SNDR cannot be read: use a coherent tone (a whole number of "
        f"periods in the stream)")


def sndr_db(d, fs, f_band, f_sig=None):
    """SNDR in dB of a stream in the band (0, f_band]: sndr_analysis()["sndr_db"]
    (Hann FFT; a tone off a bin centre widens the signal lobe or is refused)."""
    return sndr_analysis(d, fs, f_band, f_sig)["sndr_db"]


def dc_figures(m_neg, m_zero, m_pos):
    """Figures of the dc bench from corrected means at -0.2, 0, +0.2 V differential:
    offset_pct = 100 m(0); gain_error_pct = 100 ((m(+) - m(-)) - 1);
    inl_pct = 100 |m(0) - (m(+) + m(-))/2|."""
    vals = [float(v) for v in (m_neg, m_zero, m_pos)]
    if not all(math.isfinite(v) for v in vals):
        raise MeasureError("dc_figures: a corrected mean is not finite")
    mn, m0, mp = vals
    return {"offset_pct": 100.0 * m0,
            "gain_error_pct": 100.0 * ((mp - mn) - 1.0),
            "inl_pct": 100.0 * abs(m0 - (mp + mn) / 2.0)}


def worst_case(results, key="value", lower_is_worse=True):
    """Worst (corner, value) of the results of one figure over corners.

    results: a dict corner -> value, or a list of (corner, value); a value is a number
    or a dict of figures from which results[corner][key] is taken. key names the figure
    (used for nested values and in messages). Ties go to the smallest corner name, so the
    answer never depends on the order. A repeated corner, a missing figure, or a value
    that is not a finite number (None, text, NaN) raises MeasureError: a failed corner is
    never a number.
    """
    items = list(results.items()) if isinstance(results, dict) else list(results)
    if not items:
        raise MeasureError(f"worst_case: no results for {key}")
    seen = set()
    scored = []
    for corner, value in items:
        if corner in seen:
            raise MeasureError(f"worst_case: corner {corner} given twice for {key}")
        seen.add(corner)
        if isinstance(value, dict):
            if key not in value:
                raise MeasureError(f"worst_case: corner {corner}: no figure {key}")
            value = value[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"worst_case: corner {corner}: {key} = {value!r} is not a number")
        num = float(value)
        if not math.isfinite(num):
            raise MeasureError(f"worst_case: corner {corner}: {key} = {num} is not finite")
        scored.append((num if lower_is_worse else -num, str(corner), corner, num))
    scored.sort(key=lambda r: (r[0], r[1]))
    return scored[0][2], scored[0][3]


# CLI.

def _main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m lavrin.measure", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)

    def wave_args(p):
        p.add_argument("wave")
        p.add_argument("--period", type=float, required=True)
        p.add_argument("--first-rise", type=float, required=True)
        p.add_argument("--vdd", type=float, required=True)

    pc = sub.add_parser("corrected", help="corrected mean of a waveform file")
    wave_args(pc)
    pc.add_argument("--discard", type=int, default=64)
    pc.add_argument("--n", type=int, default=512)
    pc.add_argument("--K", type=float, default=None, help="default: k_design()")
    ps = sub.add_parser("stream", help="write the bitstream file of a waveform file")
    wave_args(ps)
    ps.add_argument("--clocks", type=int, default=64 + 512 + 1,
                    help="clocks to sample (default 577: 64 discarded + 512 + 1)")
    ps.add_argument("--out", required=True)
    pf = sub.add_parser("sndr", help="SNDR of a bitstream file")
    pf.add_argument("stream")
    pf.add_argument("--fs", type=float, default=1.0 / T_CLK)
    pf.add_argument("--band", type=float, default=25e3)
    pf.add_argument("--fsig", type=float, default=None)
    args = ap.parse_args(argv)

    try:
        if args.cmd in ("corrected", "stream"):
            wave = read_wave(args.wave)
            if args.cmd == "corrected":
                nclk = args.discard + args.n + 1
            else:
                nclk = args.clocks
            d, x1 = sample_stream(wave, args.period, args.first_rise, args.vdd, nclk)
            if args.cmd == "corrected":
                K = args.K if args.K is not None else k_design()
                try:
                    m = corrected_mean(d, x1, K, args.discard, args.n)
                except MeasureError as exc:
                    raise MeasureError(f"{args.wave}: {exc}") from None
                print(f"m = {m:.9g}")
            else:
                write_stream(args.out, d, x1)
                print(f"clocks = {nclk}")
        else:
            d, _ = read_stream(args.stream)
            try:
                s = sndr_db(d, args.fs, args.band, args.fsig)
            except MeasureError as exc:
                raise MeasureError(f"{args.stream}: {exc}") from None
            print(f"sndr_db = {s:.4f}")
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(_main())

