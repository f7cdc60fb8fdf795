import numpy as np
import pytest

from model import ladder


def test_single_pole_known_answer():
    # One section and a gate branch that only loads it lightly: a first-order RC pole.
    r, c = 1e3, 10e-12
    f = 1 / (2 * np.pi * r * c)
    h = ladder.gate_transfer(f, 0.0, [(r, c)], cc=1e-15, cg=1e-9, rb=1e12)
    divider = 1e-15 / (1e-15 + 1e-9)
    assert abs(h) / divider == pytest.approx(1 / np.sqrt(2), rel=1e-3)
    assert np.angle(h, deg=True) == pytest.approx(-45, abs=0.1)


def test_source_divides_with_ladder_input():
    # At low frequency the capacitors are open, so the gate sees Cc against Cg alone.
    h = ladder.gate_transfer(1.0, 980.0, [(500.0, 1e-12)], cc=3e-12, cg=1e-12, rb=1e15)
    assert abs(h) == pytest.approx(0.75, rel=1e-3)


def test_slow_corner_loses_level_and_fast_corner_loses_filtering():
    sections = [(0.0, 1.43e-12), (1000.0, 0.044e-12)]
    slow = ladder.at_corner(500e6, ladder.INTERP_R, sections, ladder.GATE_TODAY, ladder.SLOW)
    fast = ladder.at_corner(500e6, ladder.INTERP_R, sections, ladder.GATE_TODAY, ladder.FAST)
    assert slow < fast
    level, hd7 = ladder.budget(ladder.INTERP_R, sections, ladder.GATE_TODAY, 323e6, 500e6)
    assert 50 < level < 80
    assert -50 < hd7 < -44


def test_search_is_repeatable():
    first = ladder.best_ladder(2, ladder.GATE_TODAY, 323e6, 500e6, tries=300, steps=300, seed=3)
    second = ladder.best_ladder(2, ladder.GATE_TODAY, 323e6, 500e6, tries=300, steps=300, seed=3)
    assert first[0] == second[0]


def test_fit_finds_known_poles():
    f = np.geomspace(1e6, 3e9, 200)
    magnitude = 0.4 * ladder.two_pole_magnitude(f, 6e6, 45e6, 200e6)
    result = ladder.fit_poles(f, magnitude)
    assert result['highpass_hz'] == pytest.approx(6e6, rel=0.06)
    assert result['pole_low_hz'] == pytest.approx(45e6, rel=0.05)
    assert result['pole_high_hz'] == pytest.approx(200e6, rel=0.05)
    assert result['fit_rms_db'] < 0.1


def test_fit_keeps_low_and_high_pole_apart():
    # The lower pole is reported first whichever order the record was made with.
    f = np.geomspace(1e6, 3e9, 200)
    one = ladder.fit_poles(f, ladder.two_pole_magnitude(f, 6e6, 300e6, 60e6))
    two = ladder.fit_poles(f, ladder.two_pole_magnitude(f, 6e6, 60e6, 300e6))
    assert one['pole_low_hz'] == pytest.approx(two['pole_low_hz'], rel=1e-6)
    assert one['pole_low_hz'] < one['pole_high_hz']


@pytest.mark.parametrize('magnitude', [np.zeros(50), np.full(50, np.nan), np.ones(10)])
def test_fit_refuses_a_bad_record(magnitude):
    f = np.geomspace(1e6, 1e9, len(magnitude))
    with pytest.raises(ValueError):
        ladder.fit_poles(f, magnitude)


def test_fit_refuses_a_missing_column(tmp_path):
    path = tmp_path / 'record.txt'
    path.write_text('1e6\n2e6\n')
    with pytest.raises(ValueError):
        ladder.read_record(path)
