"""Self-checking benches of the sinc3 decimator (rtl/sinc3.sv) under Icarus Verilog.

    python3 tb/decimator.py bench   the RTL against an integer reference on five streams
                                    (a -6 dBFS tone through the loop model, all ones,
                                    all zeros, alternating, seeded random);
                                    prints failures = N and samples_compared = M
    python3 tb/decimator.py reset   tb/sinc3_reset_tb.sv: any x or z on an output after
                                    reset counts; prints unknown_outputs = N and
                                    outputs_checked = M

The reference is the filter's definition, not its structure: output m is the sum over
the window of the triple convolution of the input,
    y[m] = sum_{j=0}^{3R-3} h[j] x[(m+1) R - 1 - j],   h = box(R) * box(R) * box(R),
with x = +1 for a 1, -1 for a 0 and x = 0 before reset is released, in exact integers.
The RTL's output m is expected at the clock that takes input bit (m+1) R - 1, and at
no other.

failures counts output samples that differ in value, that come at another clock, that
are missing or that carry x or z. A run that compares no sample, a tool that fails or a
line that cannot be read exits with status 1 and prints no figure.

Work files go to $SIGNOFF_DIR (under signoff) or build/tb/.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

R = 64                       # decimation ratio of rtl/sinc3.sv
N_STAGES = 3
RTL = [ROOT / "rtl" / "sinc3.sv"]
SEED = 20261223              # the seeded random stream
# The loop model's parameters for the -6 dBFS stream: the block runs at tt (file header).
PARAMS = ROOT / "tests" / "cases" / "lavrin_loop_tt.params"
SEED_MODEL = 1               # the loop model's noise seed


class BenchError(Exception):
    """A run that cannot give a trustworthy count."""


# Streams (bits 0/1, one a clock).

def modulator_stream(n, workdir=None):
    """A -6 dBFS tone through the real-number loop model (model/lavrin_loop.sv through
    lavrin.model.run), n clocks, with the fixed parameter file PARAMS (the block runs at tt,
    noise terms included, seed SEED_MODEL): a coherent tone near 5 kHz. The model is built
    with Verilator in workdir (under $SIGNOFF_DIR or build/tb/)."""
    from lavrin import model
    if workdir is None:
        workdir = work_dir("loop_model")
    try:
        r = model.run(PARAMS, n, dbfs=-6.0, seed=SEED_MODEL, workdir=workdir)
    except model.ModelError as exc:
        raise BenchError(f"loop model: {exc}") from None
    d = np.asarray(r["d"], dtype=np.int64)
    if len(d) != n or not np.all((d == 1) | (d == -1)):
        raise BenchError(f"loop model: {len(d)} decisions of +-1 expected {n}")
    return (d + 1) // 2


def streams():
    rng = np.random.default_rng(SEED)
    return [
        ("modulator_m6dbfs", modulator_stream(256 * R)),
        ("all_ones", np.ones(16 * R, dtype=np.int64)),
        ("all_zeros", np.zeros(16 * R, dtype=np.int64)),
        ("alternating", np.arange(16 * R, dtype=np.int64) % 2 ^ 1),
        ("random", rng.integers(0, 2, 256 * R, dtype=np.int64)),
    ]


# Reference.

def reference(bits):
    """{clock index: output} of a sinc3 by R from its definition, in exact integers."""
    x = 2 * np.asarray(bits, dtype=np.int64) - 1
    h = np.ones(1, dtype=np.int64)
    for _ in range(N_STAGES):
        h = np.convolve(h, np.ones(R, dtype=np.int64))
    assert len(h) == N_STAGES * (R - 1) + 1 and int(h.sum()) == R ** N_STAGES
    full = np.convolve(x, h)                  # full[n] = sum_j h[j] x[n - j], x = 0 before 0
    return {k: int(full[k]) for k in range(R - 1, len(x), R)}


# Icarus.

def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR")
    d = Path(base) / name if base else ROOT / "build" / "tb" / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "icarus.log").unlink(missing_ok=True)
    return d


def run(cmd, cwd):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    log = Path(cwd) / "icarus.log"
    with open(log, "a") as f:
        f.write("$ " + " ".join(str(c) for c in cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{cmd[0]} exited {p.returncode}: {(p.stdout + p.stderr).strip()[-600:]}")
    return p.stdout


def compile_tb(tb, wd):
    vvp = wd / (tb.stem + ".vvp")
    # the bench first, so that its `timescale also holds for the RTL
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp), str(tb), *map(str, RTL)], wd)
    return vvp


def read_outputs(path):
    """[(clock index, value or None for x/z)] from the stream bench's output file."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 2:
            raise BenchError(f"{path}:{n}: cannot read {line!r}")
        try:
            k = int(parts[0])
        except ValueError:
            raise BenchError(f"{path}:{n}: cannot read {line!r}") from None
        try:
            val = int(parts[1])
        except ValueError:
            val = None                        # x or z in the output
        out.append((k, val))
    return out


def compare(got, want):
    """(failures, compared): samples differing, at another clock, missing, or unknown."""
    failures = 0
    compared = 0
    seen = set()
    for k, val in got:
        if k in seen:
            failures += 1                     # a second output at one clock
            continue
        seen.add(k)
        if k not in want:
            failures += 1                     # an output at a clock that has none
            continue
        compared += 1
        if val is None or val != want[k]:
            failures += 1
    failures += sum(1 for k in want if k not in seen)   # missing outputs
    return failures, compared


def bench():
    wd = work_dir("decimator")
    vvp = compile_tb(ROOT / "tb" / "sinc3_tb.sv", wd)
    total_fail = 0
    total_cmp = 0
    lines = []
    for name, bits in streams():
        stim = wd / f"{name}.stim"
        out = wd / f"{name}.out"
        stim.write_text("".join(f"{int(b)}\n" for b in bits))
        if out.exists():
            out.unlink()
        log = run(["vvp", "-n", str(vvp), f"+stim={stim}", f"+out={out}"], wd)
        if f"bits_driven = {len(bits)}" not in log:
            raise BenchError(f"{name}: the bench did not drive all {len(bits)} bits")
        want = reference(bits)
        got = read_outputs(out)
        fail, cmp_ = compare(got, want)
        last = got[-1][1] if got else None
        lines.append(f"failures_{name} = {fail}")
        lines.append(f"compared_{name} = {cmp_}")
        if last is not None:
            lines.append(f"last_output_{name} = {last}")
        if name == "modulator_m6dbfs":
            # the tone's level as the decimator sees it: peak output over R^3 (full scale)
            peak = max(abs(v) for v in want.values())
            lines.append(f"modulator_peak_dbfs = {20 * math.log10(peak / R ** N_STAGES):.3f}")
        lines.append(f"# {name}: {len(bits)} bits, {len(want)} expected outputs, "
                     f"reference last {want[max(want)]}, "
                     f"peak |y| {max(abs(v) for v in want.values())}")
        total_fail += fail
        total_cmp += cmp_
    if total_cmp == 0:
        raise BenchError("no output sample was compared")
    print("\n".join(lines))
    print(f"samples_compared = {total_cmp}")
    print(f"failures = {total_fail}")


def reset():
    wd = work_dir("decimator_reset")
    vvp = compile_tb(ROOT / "tb" / "sinc3_reset_tb.sv", wd)
    log = run(["vvp", "-n", str(vvp)], wd)
    figs = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("unknown_outputs", "outputs_checked",
                                                          "valid_strobes"):
            figs[parts[0].strip()] = int(parts[1])
    if set(figs) != {"unknown_outputs", "outputs_checked", "valid_strobes"}:
        raise BenchError("the reset bench printed no counts")
    if figs["outputs_checked"] == 0:
        raise BenchError("the reset bench checked no output")
    print(f"valid_strobes = {figs['valid_strobes']}")
    print(f"outputs_checked = {figs['outputs_checked']}")
    print(f"unknown_outputs = {figs['unknown_outputs']}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bench", "reset"):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: python3 tb/decimator.py bench|reset", file=sys.stderr)
        return 2
    try:
        bench() if argv[1] == "bench" else reset()
    except (BenchError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
