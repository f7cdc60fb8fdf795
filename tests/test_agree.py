import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import agree  # noqa: E402


def chain(hrr3=25.0, floor=-55.0, bound=0.0):
    return {"hrr3_db": hrr3, "floor_db": floor, "hrr3_bound": bound, "lo_amp_mvpp": 480.0, "gain_db": 18.6}


def model_run(vector, worst=None, shift=0.0):
    return {"hrr3_vector_db": vector, "hrr3_db": worst if worst is not None else vector - 1.5,
            "quad_hrr3_db": vector - 1.0, "lo_amp_mvpp": 476.0, "gain_db": 19.0, "vgs_shift_mv": shift}


def test_known_answer():
    results = agree.compare(chain(), model_run(23.5), model_run(26.0, shift=10.0), model_run(22.0, shift=-10.0))
    assert results["hrr3_error_db"] == pytest.approx(1.5)
    assert results["model_hrr3_worst_phase_db"] == pytest.approx(22.0)
    assert results["floor_margin_db"] == pytest.approx(30.0)
    assert results["gain_error_db"] == pytest.approx(0.4)
    assert results["hrr3_vov_move_db"] == pytest.approx(2.5)


def test_model_above_the_chain_counts_the_same():
    results = agree.compare(chain(), model_run(26.5), model_run(27.0), model_run(26.0))
    assert results["hrr3_error_db"] == pytest.approx(1.5)


@pytest.mark.parametrize("up, down, move", [(28.0, 22.0, 4.5), (22.0, 28.0, 4.5), (23.0, 24.5, 1.0), (24.5, 23.0, 1.0)])
def test_largest_vov0_move_in_both_orders(up, down, move):
    results = agree.compare(chain(), model_run(23.5), model_run(up), model_run(down))
    assert results["hrr3_vov_move_db"] == pytest.approx(move)


def test_floor_bound_fails():
    with pytest.raises(ValueError):
        agree.compare(chain(bound=1.0), model_run(23.5), model_run(24.0), model_run(23.0))


def test_missing_figure_fails():
    broken = model_run(23.5)
    del broken["hrr3_vector_db"]
    with pytest.raises(KeyError):
        agree.compare(chain(), broken, model_run(24.0), model_run(23.0))


def test_not_finite_fails():
    with pytest.raises(ValueError):
        agree.compare(chain(hrr3=float("nan")), model_run(23.5), model_run(24.0), model_run(23.0))


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agree.main() == 1
    assert capsys.readouterr().err.startswith("agree:")
