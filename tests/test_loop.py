import numpy as np
import pytest

from model import loop


@pytest.mark.parametrize("vin", [-0.3, -0.2, -0.05, 0.0, 0.13, 0.2, 0.3])
def test_dc_mean_follows_the_input(vin):
    assert loop.dc(vin, 32, 256)["mean"] == pytest.approx(vin / loop.FULL_SCALE, abs=0.01)


def test_zero_input_limit_cycle_by_hand():
    # v = +1 on a zero sum; then y1 = k1 (0 - 0.4) = -0.2 and y2 = k2 y1 = -0.05, the sum is
    # 2 (-0.2) + 8 (-0.05) = -0.8, and so on, a cycle of four
    bits, y1, y2 = loop.run(np.zeros(8))
    assert list(bits) == [1, -1, -1, 1, 1, -1, -1, 1]
    assert y1[:4] == pytest.approx([-0.2, 0.0, 0.2, 0.0])
    assert y2[:4] == pytest.approx([-0.05, -0.05, 0.0, 0.0])


def test_half_scale_tone_stays_inside_the_planned_swings():
    u = 0.2 * np.sin(2 * np.pi * 370 / 256e3 * np.arange(2 ** 15))
    _, y1, y2 = loop.run(u)
    assert 0.30 < np.max(np.abs(y1)) < 0.37
    assert 0.13 < np.max(np.abs(y2)) < 0.17


def test_clipping_holds_each_integrator():
    _, y1, y2 = loop.run(np.full(64, 0.39), swing=0.1)
    assert np.max(np.abs(y1)) == pytest.approx(0.1) and np.max(np.abs(y2)) == pytest.approx(0.1)
