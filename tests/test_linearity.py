import numpy as np
import pytest

from nansteer.linearity import code_error_lsb, endpoint_linearity, full_scale_ma, levels_by_code

CODES = np.arange(256)


# INL AND DNL

@pytest.mark.parametrize("offset, gain", [(-0.4, 0.8 / 255), (0.4, -0.8 / 255)])
def test_one_code_moved_by_a_known_fraction(offset, gain):
    levels = offset + gain * CODES
    levels[100] += 0.3 * gain
    result = endpoint_linearity(levels)
    assert result.inl[100] == pytest.approx(0.3)
    assert result.dnl[99] == pytest.approx(0.3)      # step from 99 to 100
    assert result.dnl[100] == pytest.approx(-0.3)
    assert result.inl_lsb == pytest.approx(0.3)
    assert result.dnl_lsb == pytest.approx(0.3)
    assert np.delete(result.inl, 100) == pytest.approx(0, abs=1e-9)


def test_bow_gives_known_inl():
    bow = 0.02 * np.sin(np.pi * CODES / 255)
    levels = CODES * 0.01 + bow
    result = endpoint_linearity(levels)
    assert result.inl_lsb == pytest.approx(2.0, rel=1e-4)     # 0.02 V at midscale over 0.01 V
    assert result.inl[0] == pytest.approx(0) and result.inl[255] == pytest.approx(0)


def test_one_lsb_gap_at_midscale():
    levels = np.where(CODES < 128, CODES, CODES + 1.0)
    result = endpoint_linearity(levels)
    assert result.dnl[127] == pytest.approx(2 * 255 / 256 - 1)
    assert result.dnl_lsb == pytest.approx(2 * 255 / 256 - 1)
    assert result.inl[127] == pytest.approx(-127 / 256)
    assert result.inl_lsb == pytest.approx(127 / 256)


@pytest.mark.parametrize("levels", [np.arange(255.0), np.zeros(256), np.where(CODES == 3, np.nan, CODES * 1.0)])
def test_bad_levels_fail(levels):
    with pytest.raises(ValueError):
        endpoint_linearity(levels)


def test_levels_by_code_in_any_order():
    order = np.random.default_rng(3).permutation(256)
    assert levels_by_code(order, order * 2.0) == pytest.approx(CODES * 2.0)


@pytest.mark.parametrize("codes", [np.arange(255), np.append(np.arange(255), 7), np.arange(256) + 0.5])
def test_levels_by_code_needs_each_code_once(codes):
    with pytest.raises(ValueError):
        levels_by_code(codes, np.zeros(len(codes)))


# CODE ERROR

@pytest.mark.parametrize("gain", [1e-3, -1e-3])
def test_code_error_is_worst_distance_from_endpoint_line(gain):
    codes = [0, 255, 40, 128, 200, 0]
    levels = [0.1 + gain * code for code in codes]
    levels[2] += 0.4 * gain
    levels[4] -= 0.7 * gain
    assert code_error_lsb(codes, levels) == pytest.approx(0.7)
    levels[2] += 0.6 * gain
    assert code_error_lsb(codes, levels) == pytest.approx(1.0)


def test_code_error_endpoint_is_mean_of_repeats():
    codes = [0, 255, 0, 128]
    levels = [-0.5, 255.0, 0.5, 128.25]
    assert code_error_lsb(codes, levels) == pytest.approx(0.5)


@pytest.mark.parametrize("codes", [[1, 255, 3], [0, 254, 3], [0, 255, 256]])
def test_code_error_needs_both_endpoints(codes):
    with pytest.raises(ValueError):
        code_error_lsb(codes, [0.0, 1.0, 2.0])


# FULL SCALE

def test_full_scale_from_branch_currents():
    assert full_scale_ma(0.0, 2e-3, 2e-3, 0.0) == pytest.approx(2.0)
    assert full_scale_ma(0.1e-3, 2.0e-3, 2.0e-3, 0.1e-3) == pytest.approx(1.9)
    assert full_scale_ma(2e-3, 0.0, 0.0, 2e-3) == pytest.approx(-2.0)
