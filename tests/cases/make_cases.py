"""Generates the measurement tests' own input files in tests/cases/ (generated files:
`python3 tests/cases/make_cases.py` writes them; test_measure.py checks that the committed
copies equal what this script makes). A good stream and a good waveform from a first-order
loop with known states, and from them each bad file by the one edit named beside it."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from lavrin.measure import k_design, write_stream  # noqa: E402

CLOCKS = 120


def first_order_stream(u, q, x0=0.0):
    """A first-order loop with known states: x1[k+1] = x1[k] + q (u[k] - d[k]),
    d[k] = sign(x1[k]); u in full-scale units. Returns d (len n), x1 (len n+1)."""
    x1 = np.empty(len(u) + 1)
    d = np.empty(len(u), dtype=int)
    x1[0] = x0
    for k in range(len(u)):
        d[k] = 1 if x1[k] >= 0 else -1
        x1[k + 1] = x1[k] + q * (u[k] - d[k])
    return d, x1


def ngspice_text(t, cols):
    """Text in the layout ngspice wrdata writes with wr_singlescale and wr_vecnames
    (checked against ngspice -b output: leading space, 16-wide columns)."""
    names = ["time"] + list(cols)
    lines = [" " + "".join("%-16s" % nm for nm in names)]
    arr = [t] + [cols[nm] for nm in cols]
    for i in range(len(t)):
        lines.append(" " + "".join("%.8e  " % a[i] for a in arr))
    return "\n".join(lines) + "\n"


def synthetic_wave(d, x1, period=78.125e-9, first_rise=78.125e-9, vdd=1.2,
                   d_name="d", x1_name="x1"):
    """Waveform whose d column holds d_k (rail to rail) through clock k and whose x1
    column equals x1[k] through clock k: sampling recovers d and x1 exactly."""
    n = len(d)
    t = [0.0]
    dv = [0.0]
    xv = [x1[0]]
    for k in range(n):
        r = first_rise + k * period
        for tt in (r + 0.2e-9, r + period - 0.2e-9):
            t.append(tt)
            dv.append(vdd if d[k] > 0 else 0.0)
            xv.append(x1[k])
    t.append(first_rise + n * period + 2e-9)
    dv.append(dv[-1])
    xv.append(x1[-1])
    return ngspice_text(np.array(t), {d_name: np.array(dv), x1_name: np.array(xv)})


def good_stream():
    q = 1 / k_design()
    d, x1 = first_order_stream(np.full(CLOCKS, 0.25), q)
    return d, x1[:CLOCKS]


def good_wave():
    d, x1 = first_order_stream(np.full(130, 0.1), 1 / k_design())
    return synthetic_wave(d, x1)


def _edit(text, index, line):
    lines = text.splitlines(True)
    if index == len(lines):
        lines.append(line)
    else:
        lines[index] = line
    return "".join(lines)


def cases():
    """name -> file text."""
    out = {}
    path = HERE / "stream_good.txt"
    write_stream(path, *good_stream())
    s = path.read_text()
    out["stream_good.txt"] = s
    out["stream_cut.txt"] = s[:-5]                                   # cut inside the last number
    out["stream_lines_missing.txt"] = "".join(s.splitlines(True)[:-10])  # ten whole lines missing
    out["stream_version.txt"] = _edit(s, 0, "# lavrin bitstream v2 clocks=120\n")   # :1:
    out["stream_count.txt"] = _edit(s, 0, "# lavrin bitstream v1 clocks=121\n")     # clocks=121
    out["stream_garbled.txt"] = _edit(s, 100, "99 1 abc\n")                        # :101:
    out["stream_bit.txt"] = _edit(s, 100, "99 0 0.0\n")                            # :101:
    out["stream_fields.txt"] = _edit(s, 100, "99 1\n")                             # :101:
    out["stream_index.txt"] = _edit(s, 100, "7 1 0.0\n")                           # :101:
    out["stream_extra.txt"] = _edit(s, CLOCKS + 1, "120 1 0.0\n")                 # clocks=120
    w = good_wave()
    out["wave_good.txt"] = w
    out["wave_cut.txt"] = w[:-7]                                     # no newline at the end
    lines = w.splitlines(True)
    lines[10] = lines[10].replace("e", "x", 1)                       # :11: unparsable
    out["wave_garbled.txt"] = "".join(lines)
    return out


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
