"""Tests of the decimator bench's reference and comparison (tb/decimator.py): the
reference from the filter's definition against cascaded integrators and combs in Python
integers, the full-scale outputs of design review R13, and the counts of samples that
are missing, misplaced or unknown."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location(
    "decimator_bench", Path(__file__).resolve().parent.parent / "tb" / "decimator.py")
dec = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dec)

R = dec.R


def cic_integers(bits):
    """Three integrators at the input rate, three combs at the output rate, Python ints."""
    i1 = i2 = i3 = 0
    d1 = d2 = d3 = 0
    out = {}
    for n, b in enumerate(bits):
        i1 += 1 if b else -1
        i2 += i1
        i3 += i2
        if n % R == R - 1:
            c1 = i3 - d1
            d1 = i3
            c2 = c1 - d2
            d2 = c1
            c3 = c2 - d3
            d3 = c2
            out[n] = c3
    return out


def test_reference_equals_integrators_and_combs():
    bits = np.random.default_rng(3).integers(0, 2, 40 * R)
    assert dec.reference(bits) == cic_integers(bits)


def test_full_scale_needs_twenty_bits():
    ones = dec.reference(np.ones(8 * R, dtype=int))
    zeros = dec.reference(np.zeros(8 * R, dtype=int))
    assert ones[8 * R - 1] == 262144 == R ** 3
    assert zeros[8 * R - 1] == -262144
    assert 262144 > 2 ** 18 - 1            # above the largest 19-bit signed number
    # the first two outputs are the filter's start from a zero state
    assert ones[R - 1] == R * (R + 1) * (R + 2) // 6     # sum of (j+1)(j+2)/2, j < R


def test_compare_counts():
    want = {R - 1: 5, 2 * R - 1: 7, 3 * R - 1: 9}
    assert dec.compare([(R - 1, 5), (2 * R - 1, 7), (3 * R - 1, 9)], want) == (0, 3)
    assert dec.compare([(R - 1, 5), (2 * R - 1, 8), (3 * R - 1, 9)], want) == (1, 3)
    assert dec.compare([(R - 1, 5), (3 * R - 1, 9)], want) == (1, 2)          # missing
    assert dec.compare([(R, 5), (2 * R - 1, 7), (3 * R - 1, 9)], want) == (2, 2)  # late
    assert dec.compare([(R - 1, None), (2 * R - 1, 7), (3 * R - 1, 9)], want) == (1, 3)
    assert dec.compare([], want) == (3, 0)


def test_unreadable_output_line(tmp_path):
    p = tmp_path / "x.out"
    p.write_text("63 12\n127\n")
    with pytest.raises(dec.BenchError):
        dec.read_outputs(p)


def test_modulator_stream_is_the_loop_model_at_half_scale(tmp_path):
    """The -6 dBFS stream of the bench comes from the loop model (tests/cases parameters):
    bits 0/1, and the decimated tone peaks near half of full scale (R^3)."""
    n = 256 * R
    bits = dec.modulator_stream(n, workdir=tmp_path)
    assert len(bits) == n and set(np.unique(bits)) <= {0, 1}
    want = dec.reference(bits)
    peak = max(abs(v) for k, v in want.items() if k >= 3 * R) / R ** 3
    assert 0.45 < peak < 0.55, peak
