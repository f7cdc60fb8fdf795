import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import fft  # noqa: E402
from records import garble_line, run_script  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "fft.py")


def write_waves(path, ifd, lod, rfd, xd=None, stop=3.0e-6, step=5e-12):
    time = np.arange(0.0, stop, step)
    xd = xd or rfd
    columns = [time, ifd(time), lod(time), rfd(time), xd(time)]
    with open(path, "w") as handle:
        handle.write(" time ifd lod rfd xd\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def tones(pairs):
    return lambda t: sum(a * np.cos(2 * math.pi * f * t + 0.3) for f, a in pairs)


def run(folder, bench="chain"):
    return run_script(SCRIPT, [bench], folder)


def chain_case(folder, hrr, lo_peak=0.05, desired=0.01, rf=0.02, rolloff=0.5):
    # The source reaches the pins 10 % down at 1420 MHz; the quad sources fall by rolloff more.
    ifd = tones([(5e6, desired)] + [(fft.HARMONIC_IF_HZ[n], desired * 10 ** (-hrr[n] / 20)) for n in (3, 5, 7)])
    write_waves(os.path.join(folder, "chain.dat"), ifd, tones([(200e6, lo_peak)]),
                tones([(205e6, rf), (1420e6, rf * 0.9)]),
                tones([(205e6, 0.3 * rf), (1420e6, 0.3 * rf * 0.9 * rolloff)]))


def test_known_answer(tmp_path):
    chain_case(tmp_path, {3: 41.0, 5: 35.0, 7: 38.0})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["hrr3_db"] == pytest.approx(41.0, abs=0.05)
    assert figures["hrr5_db"] == pytest.approx(35.0, abs=0.05)
    assert figures["hrr7_db"] == pytest.approx(38.0, abs=0.05)
    assert figures["lo_amp_mvpp"] == pytest.approx(100.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert figures["rf_rolloff_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert figures["lo_amp_uncal_mvpp"] == pytest.approx(100.0, rel=1e-3)
    assert figures["noise_floor_db"] < -100


def test_uhf_known_answer(tmp_path):
    # The top band's bench reads the LO at 450 MHz and the roll-off at 3170 MHz.
    desired, rf = 0.01, 0.02
    ifd = tones([(5e6, desired)] + [(fft.HARMONIC_IF_HZ[n], desired * 10 ** (-hrr / 20))
                                    for n, hrr in ((3, 33.0), (5, 44.0), (7, 36.0))])
    write_waves(os.path.join(tmp_path, "uhf.dat"), ifd, tones([(450e6, 0.05), (200e6, 0.02)]),
                tones([(455e6, rf), (3170e6, rf * 0.9)]),
                tones([(455e6, 0.3 * rf), (3170e6, 0.3 * rf * 0.9 * 0.25)]), stop=0.6e-6, step=4e-12)
    code, figures, _ = run(tmp_path, "uhf")
    assert code == 0
    assert figures["hrr3_db"] == pytest.approx(33.0, abs=0.05)
    assert figures["hrr5_db"] == pytest.approx(44.0, abs=0.05)
    assert figures["hrr7_db"] == pytest.approx(36.0, abs=0.05)
    assert figures["lo_amp_mvpp"] == pytest.approx(100.0, rel=1e-3)
    assert figures["rf_rolloff_db"] == pytest.approx(20 * math.log10(0.25), abs=0.05)


def test_weaker_harmonic_gives_positive_rejection(tmp_path):
    chain_case(tmp_path, {3: -6.0, 5: 30.0, 7: 30.0})
    _, figures, _ = run(tmp_path)
    assert figures["hrr3_db"] == pytest.approx(-6.0, abs=0.05)
    assert figures["hrr_min_db"] == pytest.approx(-6.0, abs=0.05)


@pytest.mark.parametrize("hrr, worst", [
    ({3: 31.0, 5: 36.0, 7: 44.0}, 31.0),
    ({3: 44.0, 5: 36.0, 7: 31.0}, 31.0),
    ({3: 40.0, 5: 29.5, 7: 40.5}, 29.5),
])
def test_worst_of_unequal_values(tmp_path, hrr, worst):
    chain_case(tmp_path, hrr)
    _, figures, _ = run(tmp_path)
    assert figures["hrr_min_db"] == pytest.approx(worst, abs=0.05)
    assert figures["hrr_min_uncal_db"] == pytest.approx(worst, abs=0.05)


def test_iip3_known_answer(tmp_path):
    # Fundamentals 10 mV, third-order products 0.1 mV: 40 dB apart, so IIP3 is Pin + 20 dB.
    ifd = tones([(6e6, 0.01), (10e6, 0.011), (2e6, 0.0001), (14e6, 0.00009)])
    write_waves(os.path.join(tmp_path, "iip3.dat"), ifd, tones([(200e6, 0.05)]), tones([(206e6, 0.01)]))
    code, figures, _ = run(tmp_path, "iip3")
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(-20.0 + 20.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures and "no waveform file" in message


def test_garbled_line_fails(tmp_path):
    chain_case(tmp_path, {3: 40.0, 5: 40.0, 7: 40.0})
    garble_line(os.path.join(tmp_path, "chain.dat"), 1000)
    code, figures, _ = run(tmp_path)
    assert code != 0 and not figures


def test_wrong_header_fails(tmp_path):
    chain_case(tmp_path, {3: 40.0, 5: 40.0, 7: 40.0})
    path = os.path.join(tmp_path, "chain.dat")
    with open(path) as handle:
        text = handle.read().replace("lod", "vgs", 1)
    with open(path, "w") as handle:
        handle.write(text)
    code, _, message = run(tmp_path)
    assert code != 0 and "header" in message


def test_short_run_fails(tmp_path):
    write_waves(os.path.join(tmp_path, "chain.dat"), tones([(5e6, 0.01)]), tones([(200e6, 0.05)]),
                tones([(205e6, 0.01)]), stop=1.0e-6)
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures and "outside the run" in message


def test_unknown_bench_fails(tmp_path):
    code, _, _ = run(tmp_path, "nothing")
    assert code == 2


def drift_case(folder, hrr, drift):
    # The desired tone's amplitude drifts by drift (a fraction) across window B, as a gain
    # that is still settling does; that spreads it into the bins beside it.
    start, length = fft.WINDOWS["chain"]["cal"]
    ramp = lambda t: 1.0 + drift * np.clip((t - start) / length, 0.0, 1.0)
    plain = tones([(fft.HARMONIC_IF_HZ[n], 0.01 * 10 ** (-hrr[n] / 20)) for n in (3, 5, 7)])
    ifd = lambda t: tones([(5e6, 0.01)])(t) * ramp(t) + plain(t)
    write_waves(os.path.join(folder, "chain.dat"), ifd, tones([(200e6, 0.05)]),
                tones([(205e6, 0.02), (1420e6, 0.018)]))


def test_floor_of_a_drift(tmp_path):
    # A 3 % linear amplitude ramp over the window puts its nearest sidebands near -45 dBc.
    drift_case(tmp_path, {3: 60.0, 5: 42.0, 7: 35.0}, 0.03)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert -47.0 < figures["floor_db"] < -43.0
    assert figures["floor_limit_mhz"] == 25.0
    assert figures["hrr3_bound"] == 1.0 and figures["hrr5_bound"] == 1.0
    assert figures["hrr7_bound"] == 0.0 and figures["hrr_min_bound"] == 0.0


def test_clean_record_has_a_low_floor(tmp_path):
    drift_case(tmp_path, {3: 60.0, 5: 42.0, 7: 35.0}, 0.0)
    _, figures, _ = run(tmp_path)
    assert figures["floor_db"] < -100
    assert figures["hrr3_bound"] == 0.0 and figures["hrr_min_bound"] == 0.0
    # Window A's 5 MHz bins below 25 MHz are all tones, so its floor is read to 50 MHz.
    assert figures["floor_limit_uncal_mhz"] == 50.0


@pytest.mark.parametrize("first, second", [(3e-5, 1e-6), (1e-6, 3e-5)])
def test_floor_is_the_highest_bin(tmp_path, first, second):
    ifd = tones([(5e6, 0.01), (2.5e6, first), (17.5e6, second)])
    write_waves(os.path.join(tmp_path, "chain.dat"), ifd, tones([(200e6, 0.05)]),
                tones([(205e6, 0.02), (1420e6, 0.018)]))
    _, figures, _ = run(tmp_path)
    assert figures["floor_db"] == pytest.approx(20 * math.log10(3e-5 / 0.01), abs=0.05)


def rewrite_rows(path, change):
    with open(path) as handle:
        lines = handle.readlines()
    change(lines)
    with open(path, "w") as handle:
        handle.writelines(lines)


def test_repeated_time_stamp_is_read(tmp_path):
    # Two time points closer than wrdata's ten digits print the same stamp.
    chain_case(tmp_path, {3: 41.0, 5: 35.0, 7: 38.0})
    path = os.path.join(tmp_path, "chain.dat")

    def repeat(lines):
        stamp = lines[5000].split()[0]
        fields = lines[5001].split()
        lines[5001] = " ".join([stamp] + fields[1:]) + "\n"

    rewrite_rows(path, repeat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["hrr3_db"] == pytest.approx(41.0, abs=0.05)


def test_time_going_backwards_fails(tmp_path):
    chain_case(tmp_path, {3: 41.0, 5: 35.0, 7: 38.0})
    path = os.path.join(tmp_path, "chain.dat")

    def swap(lines):
        lines[5000], lines[5001] = lines[5001], lines[5000]

    rewrite_rows(path, swap)
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures and "backwards" in message


# AGREEMENT RUN
def agree_waves(folder, hrr3, spur=None, lo_hz=70e6, desired=0.01, rf=0.02):
    pairs = [(5e6, desired), (10e6, desired * 10 ** (-hrr3 / 20))]
    if spur:
        pairs.append(spur)
    path = os.path.join(folder, "agree.dat")
    write_waves(path, tones(pairs), tones([(lo_hz, 0.24)]), tones([(lo_hz + 5e6, rf), (3 * lo_hz + 10e6, rf)]),
                stop=0.61e-6)
    return fft.read_waveforms(path)


def test_agree_known_answer(tmp_path):
    waves = agree_waves(tmp_path, 22.0, spur=(17.5e6, 0.01 * 10 ** (-60 / 20)))
    figures = fft.agree_figures(waves, 0.2e-6, 0.4e-6, lo_hz=70e6)
    assert figures["hrr3_db"] == pytest.approx(22.0, abs=0.05)
    assert figures["lo_amp_mvpp"] == pytest.approx(480.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert figures["floor_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hrr3_bound"] == 0.0


def test_agree_floor_bound(tmp_path):
    waves = agree_waves(tmp_path, 22.0, spur=(12.5e6, 0.01 * 10 ** (-25 / 20)))
    figures = fft.agree_figures(waves, 0.2e-6, 0.4e-6, lo_hz=70e6)
    assert figures["floor_db"] == pytest.approx(-25.0, abs=0.1)
    assert figures["hrr3_bound"] == 1.0


def test_agree_frequency_off_grid(tmp_path):
    waves = agree_waves(tmp_path, 22.0)
    with pytest.raises(fft.BadInput):
        fft.agree_figures(waves, 0.2e-6, 0.4e-6, lo_hz=71e6)
