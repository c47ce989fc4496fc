import numpy as np
import pytest

from nansteer import powerdown as pdm

FALL, RISE, STOP = 100e-9, 1.9e-6, 3.25e-6
TAU = 100e-9


def record(step=1e-9, rise=RISE, final=0.4, overshoot=-1.0, tau=TAU):
    """pd high to FALL and from rise to STOP; the output zero in power-down and after FALL an
    exponential approach to final from final * (1 + overshoot) with time constant tau."""
    time = np.arange(0, STOP, step)
    pd = np.where((time < FALL) | (time >= rise), 1.8, 0.0)
    vdiff = np.zeros_like(time)
    awake = (time >= FALL) & (time < rise)
    vdiff[awake] = final * (1 + overshoot * np.exp(-(time[awake] - FALL) / tau))
    return time, pd, vdiff


def test_pd_edges_found_in_order():
    time, pd, _ = record()
    fall, rise = pdm.pd_edges(time, pd)
    assert fall == pytest.approx(FALL, abs=1e-9)
    assert rise == pytest.approx(RISE, abs=1e-9)


def test_pd_edges_inverted_fail():
    time, pd, _ = record()
    with pytest.raises(ValueError):
        pdm.pd_edges(time, 1.8 - pd)


def test_pd_edges_missing_rise_fails():
    time, pd, _ = record()
    pd[time >= FALL] = 0.0
    with pytest.raises(ValueError):
        pdm.pd_edges(time, pd)


def test_wake_time_of_an_exponential():
    # from -1 full scale of error to 1/255 of full scale: tau ln 255
    time, _, vdiff = record()
    final = pdm.full_scale(time, vdiff, RISE)
    assert pdm.wake_time(time, vdiff, final, FALL, RISE) == pytest.approx(TAU * np.log(255), rel=2e-3)


def test_wake_time_of_an_overshoot_from_above():
    time, _, vdiff = record(overshoot=0.5)
    assert pdm.wake_time(time, vdiff, 0.4, FALL, RISE) == pytest.approx(TAU * np.log(0.5 * 255), rel=2e-3)


def test_wake_still_moving_before_the_rise_fails():
    # tau 300 ns settles 1.66 us after the fall, at 1.76 us, inside the 300 ns before the final
    # window opens at 1.885 us
    time, _, vdiff = record(tau=300e-9)
    with pytest.raises(ValueError):
        pdm.wake_time(time, vdiff, 0.4, FALL, RISE)


def test_output_already_settled_at_the_fall_fails():
    time, _, vdiff = record()
    vdiff[:] = 0.4
    with pytest.raises(ValueError):
        pdm.wake_time(time, vdiff, 0.4, FALL, RISE)


def test_wake_needs_a_positive_full_scale():
    time, _, vdiff = record()
    with pytest.raises(ValueError):
        pdm.wake_time(time, -vdiff, -0.4, FALL, RISE)


def test_full_scale_is_the_level_before_the_rise():
    time, _, vdiff = record(final=0.3)
    assert pdm.full_scale(time, vdiff, RISE) == pytest.approx(0.3, rel=1e-6)


def test_standby_takes_the_mean_of_the_last_microsecond():
    time = np.arange(0, STOP, 1e-9)
    # 100 uA until 2.245 us, 2 uA after: only the last microsecond counts
    supply = np.where(time < STOP - 1e-6 - 5e-9, 100e-6, 2e-6)
    assert pdm.standby_current(time, supply, supply * 0.5, RISE) == pytest.approx(2e-6, rel=1e-2)


@pytest.mark.parametrize("order", [0, 1])
def test_standby_takes_the_larger_of_supply_and_ground(order):
    time = np.arange(0, STOP, 1e-9)
    small, large = np.full_like(time, 1e-6), np.full_like(time, 3e-6)
    supply, ground = (small, large) if order else (large, small)
    assert pdm.standby_current(time, supply, ground, RISE) == pytest.approx(3e-6)


def test_standby_window_before_the_rise_fails():
    time = np.arange(0, STOP, 1e-9)
    with pytest.raises(ValueError):
        pdm.standby_current(time, np.ones_like(time), np.ones_like(time), 2.5e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_output_of_either_side(order):
    a, b = np.array([0.0, -0.02, 0.1]), np.array([0.0, -0.05, 0.2])
    outp, outn = (a, b) if order else (b, a)
    assert pdm.lowest_output(outp, outn) == pytest.approx(-0.05)
