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


def ratios(vin, **wrong):
    nominal, faulty = loop.dc(vin, 32, 256), loop.dc(vin, 32, 256, **wrong)
    return faulty["y1_rms"] / nominal["y1_rms"], faulty["y2_rms"] / nominal["y2_rms"]


@pytest.mark.parametrize("vin", [-0.2, 0.0, 0.2, -0.3, 0.3])
def test_rms_ratios_see_a_dead_second_integrator(vin):
    assert ratios(vin, k2=0.0)[1] == 0.0


@pytest.mark.parametrize("vin", [-0.2, 0.2])
def test_rms_ratios_see_a_missing_first_adder_weight(vin):
    assert ratios(vin, a1=0.0)[0] > 1.4


@pytest.mark.parametrize("vin", [-0.3, 0.3])
@pytest.mark.parametrize("a2, low, high", [(4.0, 0.6, 0.7), (16.0, 1.8, 1.9)])
def test_rms_ratios_see_a_second_adder_weight_off_by_two_at_overload(vin, a2, low, high):
    assert low < ratios(vin, a2=a2)[1] < high


@pytest.mark.parametrize("vin", [-0.2, 0.0, 0.2])
def test_rms_ratios_miss_an_adder_weight_off_by_two_at_the_locked_inputs(vin):
    # listed as a blind spot in the design review: the limit cycles at these inputs do not move
    assert ratios(vin, a2=16.0) == pytest.approx((1.0, 1.0))
    assert ratios(vin, a1=4.0) == pytest.approx((1.0, 1.0))
