import numpy as np
import pytest

from nansteer.spectrum import sfdr_dbc

N = 128
n = np.arange(N)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def test_known_spur_gives_known_sfdr():
    record = 0.3 + tone(7, 0.4) + tone(21, 0.4e-3, 0.7)
    assert sfdr_dbc(record, 7) == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_largest_spur_is_taken(first, second):
    record = tone(7, 1.0) + tone(3, first) + tone(40, second)
    assert sfdr_dbc(record, 7) == pytest.approx(40.0, abs=1e-9)


def test_dc_is_not_a_spur():
    assert sfdr_dbc(100.0 + tone(7, 1.0) + tone(9, 1e-2), 7) == pytest.approx(40.0, abs=1e-9)


def test_spur_above_the_tone_gives_negative_sfdr():
    assert sfdr_dbc(tone(7, 0.5) + tone(64, 1.0, np.pi / 2), 7) < 0


def test_ideal_eight_bit_record():
    codes = np.clip(np.rint(127.5 + 127.5 * np.sin(2 * np.pi * 7 * n / N)), 0, 255)
    assert 50 < sfdr_dbc(codes, 7) < 80


@pytest.mark.parametrize("record, bin_", [
    (tone(7, 1.0)[:3], 1),
    (np.where(n == 5, np.nan, tone(7, 1.0)), 7),
    (tone(7, 1.0), 65),
    (tone(7, 1.0), 0),
    (tone(7, 1.0) * 0, 7),
])
def test_bad_record_fails(record, bin_):
    with pytest.raises(ValueError):
        sfdr_dbc(record, bin_)
