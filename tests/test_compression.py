import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import compression  # noqa: E402
from records import garble_line, run_script  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "compression.py")
SMALL_SIGNAL_DB = 6.0
GAINS_DB = (6.0, 5.95, 5.8, 5.28, 4.48)


def write_run(path, wanted_dbm, gain_db, blocker_dbm=None, blocker_gain_db=None, stop=0.31e-6, step=5e-12):
    time = np.arange(0.0, stop, step)
    wanted = compression.emf_peak(wanted_dbm)
    rfd = wanted * np.cos(2 * math.pi * 205e6 * time + 0.2)
    ifd = wanted * 10 ** (gain_db / 20) * np.cos(2 * math.pi * 5e6 * time + 0.7)
    if blocker_dbm is not None:
        blocker = compression.emf_peak(blocker_dbm)
        rfd += blocker * np.cos(2 * math.pi * 610e6 * time)
        ifd += blocker * 10 ** (blocker_gain_db / 20) * np.cos(2 * math.pi * 10e6 * time + 1.1)
    lod = 0.05 * np.cos(2 * math.pi * 200e6 * time)
    with open(path, "w") as handle:
        handle.write(" time ifd lod rfd xd\n")
        np.savetxt(handle, np.column_stack([time, ifd, lod, rfd, rfd]), fmt="%.12e")


def write_case(folder, gains=GAINS_DB, blocked_gain=5.0, blocker_gain=-34.0, levels=compression.LEVELS_DBM):
    for index, (dbm, gain) in enumerate(zip(levels, gains)):
        write_run(os.path.join(folder, f"compression_{index}.dat"), dbm, gain)
    write_run(os.path.join(folder, f"compression_{len(gains)}.dat"), levels[0], blocked_gain,
              compression.BLOCKER_DBM, blocker_gain)


def run(folder):
    return run_script(SCRIPT, [], folder)


def test_emf_of_minus_20_dbm():
    # -20 dBm available from 50 ohm is 63.2 mV of differential EMF peak, 31.6 mV a leg.
    assert compression.emf_peak(-20.0) == pytest.approx(0.06325, rel=1e-3)


def test_known_answer(tmp_path):
    write_case(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["gain_small_db"] == pytest.approx(SMALL_SIGNAL_DB, abs=0.01)
    assert figures["gain_m22dbm_db"] == pytest.approx(5.28, abs=0.01)
    # The gain falls 0.72 dB at -22 dBm and 1.52 dB at -18 dBm: -22 + 4 x 0.28 / 0.80.
    assert figures["p1db_dbm"] == pytest.approx(-20.6, abs=0.01)
    assert figures["gain_blocked_db"] == pytest.approx(5.0, abs=0.01)
    assert figures["desense_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["hrr3_blocker_db"] == pytest.approx(39.0, abs=0.01)


def test_gain_rise_under_the_blocker_is_negative_desense(tmp_path):
    write_case(tmp_path, blocked_gain=6.5)
    _, figures, _ = run(tmp_path)
    assert figures["desense_db"] == pytest.approx(-0.5, abs=0.01)


def test_p1db_interpolation():
    levels = (-40.0, -30.0, -20.0)
    assert compression.p1db(levels, (10.0, 9.5, 8.5), 10.0) == pytest.approx(-25.0)
    assert compression.p1db(levels, (10.0, 9.0, 7.0), 10.0) == pytest.approx(-30.0)


def test_no_compression_fails(tmp_path):
    write_case(tmp_path, gains=(6.0, 6.0, 5.9, 5.8, 5.6))
    code, figures, stderr = run(tmp_path)
    assert code != 0
    assert "p1db_dbm" not in figures
    assert stderr.startswith("compression.py:")


def test_level_not_set_fails(tmp_path):
    write_case(tmp_path)
    write_run(os.path.join(tmp_path, "compression_3.dat"), -25.0, 5.28)
    code, figures, stderr = run(tmp_path)
    assert code != 0
    assert "-22 dBm run" in stderr


def test_missing_blocker_fails(tmp_path):
    write_case(tmp_path)
    write_run(os.path.join(tmp_path, f"compression_{len(GAINS_DB)}.dat"), -40.0, 5.0)
    code, _, stderr = run(tmp_path)
    assert code != 0
    assert "blocker" in stderr


def test_missing_run_fails(tmp_path):
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "compression_5.dat"))
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_run_fails(tmp_path):
    write_case(tmp_path)
    garble_line(os.path.join(tmp_path, "compression_2.dat"), 40)
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert not figures
