"""Tests of lavrin.loop: coefficient formula, the exact integrator step, and the loop's DC
transfer (corrected mean) and stability over short runs."""

import math

import numpy as np
import pytest

from lavrin import loop
from lavrin.measure import corrected_mean, k_design


def test_design_coefficients():
    c = loop.design()
    assert c["G12"] == 13e-6 and c["G1s"] == 6.5e-6 and c["G2s"] == 13e-6
    assert c["a"] == pytest.approx(13e-6 * 78.125e-9 / 5e-12)
    # exact (1-z^-1)^2 value: G1s/G2s = a (2 - 0.872/2 + td/T)
    want = 6.5e-6 / (c["a"] * (2 - 0.436 + 3e-9 / 78.125e-9))
    assert c["G2s_exact_ntf"] == pytest.approx(want, rel=1e-12)
    assert loop.design(G2s=None)["G2s"] == pytest.approx(want, rel=1e-12)
    assert loop.Q == pytest.approx(1 / k_design(), rel=1e-12)


def test_exact_step_matches_hand_integration():
    c = loop.design(leak=0.0)
    h = loop.T
    phi, gam = loop._step(c, h)
    w = 1e-6
    # x1 ramps by w h / C1; x2 integrates it: a x1 h-area
    x1 = w * h / loop.C1
    x2 = c["G12"] / loop.C2 * w * h * h / (2 * loop.C1)
    assert gam[0] == pytest.approx(x1 / w, rel=1e-12)
    assert gam[1] == pytest.approx(x2 / w, rel=1e-12)
    assert np.allclose(phi, [[1, 0], [c["G12"] * h / loop.C2, 1]], rtol=1e-12)


@pytest.mark.parametrize("u", [-0.2, 0.0, 0.13, 0.2])
def test_dc_transfer_and_bounded_states(u):
    c = loop.design()
    r = loop.simulate(c, np.full(700, u))
    m = corrected_mean(r["d"], r["x1r"], k_design())
    # full scale 0.4 V; G_in rounding (19.6 uS against 0.872 I_DAC / 0.2 V) is -0.1 %
    assert m == pytest.approx(u / 0.4 * (19.6e-6 * 0.2 / (0.872 * 4.5e-6)), abs=2e-3)
    assert r["x1pk"] < 0.05 and r["x2pk"] < 0.1


def test_inverted_input_inverts_stream():
    c = loop.design(leak=0.0, td=0.0)
    a = loop.simulate(c, np.full(300, 0.1), x0=(1e-4, 0.0))
    b = loop.simulate(c, np.full(300, -0.1), x0=(-1e-4, 0.0))
    assert np.array_equal(a["d"], -b["d"])
