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
    first = ladder.best_ladder(2, ladder.GATE_TODAY, 323e6, 500e6, tries=500, seed=3)
    second = ladder.best_ladder(2, ladder.GATE_TODAY, 323e6, 500e6, tries=500, seed=3)
    assert first[0] == second[0]
