import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import figures, readout, theory  # noqa: E402

CASE = os.path.join(HERE, "cases", "model_tt.log")
KELVIN = 300.15


def db(value):
    return 20 * math.log10(value)


def lobatto(amplitude, count=11):
    return amplitude * np.cos(np.pi * np.arange(count) / (count - 1))


def square_law_quad(vov):
    # Two square-law pairs whose tails carry the RF current: d(Iout)/d(Itail) against the
    # differential gate voltage, normalised to 1/Vov0 at small v.
    return lambda v: (v / vov) / np.sqrt(1 - v ** 2 / (4 * vov ** 2))


def fourier(function, amplitude, n):
    theta = np.linspace(0, np.pi, 200001)
    values = function(amplitude * np.cos(theta)) * np.cos(n * theta)
    integral = (np.sum(values) - (values[0] + values[-1]) / 2) * (theta[1] - theta[0])
    return 2 / np.pi * integral


def run_model(path):
    env = {**os.environ, "SIGNOFF_TEMP": "27"}
    result = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values, result.stderr


def case_lines():
    with open(CASE) as handle:
        return handle.read().splitlines()


def write_case(folder, lines):
    path = os.path.join(folder, "model.log")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# SQUARE LAW
def test_square_law_coefficients():
    vov, amplitude = 0.095, 0.05
    offsets = lobatto(amplitude)
    a = theory.taylor_coefficients(offsets, square_law_quad(vov)(offsets), amplitude)
    assert a[1].real == pytest.approx(1 / vov, rel=1e-6)
    assert a[3].real == pytest.approx(1 / (8 * vov ** 3), rel=1e-4)
    assert abs(a[2]) < 1e-9 * abs(a[1])


def test_cubic_hrr3_closed_form():
    # With a(1,1) and a(3,1) alone, eq. 10 is exactly 4 a1 / (a3 A^2) + 3.
    amplitude = 0.05
    a = np.array([0, 2.0, 0, 30.0])
    expected = 4 * 2.0 / (30.0 * amplitude ** 2) + 3
    assert theory.hrr(a, amplitude, 3) == pytest.approx(expected, rel=1e-12)
    assert theory.hrr_approx(a, amplitude, 3) == pytest.approx(expected - 3, rel=1e-12)


def test_square_law_hrr3():
    # Square law: a3 = a1 / (8 Vov0^2), so HRR3 is 32 Vov0^2 / A^2 to leading order and
    # rises 12 dB when A halves.
    vov, amplitude = 0.095, 0.05
    quad = square_law_quad(vov)
    offsets = lobatto(amplitude)
    a = theory.taylor_coefficients(offsets, quad(offsets), amplitude)
    exact = abs(fourier(quad, amplitude, 1) / fourier(quad, amplitude, 3))
    assert db(theory.hrr(a, amplitude, 3)) == pytest.approx(db(exact), abs=1e-3)
    assert db(theory.hrr(a, amplitude, 3)) == pytest.approx(db(32 * vov ** 2 / amplitude ** 2), abs=0.5)
    assert db(theory.hrr(a, amplitude / 2, 3)) - db(theory.hrr(a, amplitude, 3)) == pytest.approx(12.04, abs=0.4)
    assert theory.gain(a, amplitude) == pytest.approx(fourier(quad, amplitude, 1) / 2, rel=1e-6)


# LO PURITY
def test_lo_purity_alone():
    a = np.array([0, 3.0])
    assert db(theory.hrr(a, 0.05, 3, lo_harmonic=0.05 * 10 ** (-40 / 20))) == pytest.approx(40.0, abs=1e-9)
    assert db(theory.hrr(a, 0.05, 7, 0.05 * 10 ** (-40 / 20), response=0.5)) == pytest.approx(46.02, abs=0.01)


def test_lo_purity_adds_to_quad_term():
    amplitude = 0.05
    a = np.array([0, 2.0, 0, 30.0])
    quad = theory.hrr(a, amplitude, 3)
    lo = amplitude * 10 ** (-50 / 20)
    both = theory.hrr(a, amplitude, 3, lo)
    wanted = abs(theory.conversion(a, amplitude, 1))
    assert 1 / both == pytest.approx(1 / quad + abs(a[1]) / 2 * lo / wanted, rel=1e-12)
    assert both < min(quad, 10 ** 2.5)


def test_waveform_conversion_of_a_pure_cosine():
    # For a pure cosine the conversion through the gate waveform is the eq. 10 sum.
    a = np.array([0, 2.0, 0, 30.0, 0, -400.0])
    amplitude = 0.05
    for n in (1, 3, 5):
        through_waveform = theory.waveform_conversion(a, {1: amplitude}, n)
        assert through_waveform.real == pytest.approx(theory.conversion(a, amplitude, n), rel=1e-9)


def test_waveform_lo_harmonic_at_its_phase():
    # A linear quad converts the tone at 3 fLO only through the LO's own third harmonic, by
    # a1 h3 / 2 at the phase of h3, and leaves the fundamental at a1 A / 2.
    a = np.array([0, 4.0])
    harmonics = {1: 0.05, 3: 0.001j}
    assert theory.waveform_conversion(a, harmonics, 1) == pytest.approx(0.1, rel=1e-9)
    assert theory.waveform_conversion(a, harmonics, 3) == pytest.approx(0.002j, rel=1e-9)


def test_cubic_quad_with_lo_third_harmonic():
    # T = a1 v + a3 v^3 with the gates at A cos(theta) + e cos(3 theta + phi). To first order
    # in e the third harmonic's conversion is the quad's own term plus (a1 + 1.5 a3 A^2) e / 2
    # at the phase phi: the LO term sees the slope averaged over the cycle, which is a1 only
    # at small A, as eq. 15 takes it.
    amplitude = 0.05
    a = np.array([0, 2.0, 0, 30.0])
    third = amplitude * 10 ** (-35 / 20)
    quad = theory.conversion(a, amplitude, 3)
    slope = a[1] + 1.5 * a[3] * amplitude ** 2
    for phase in (0.0, np.pi / 2, np.pi):
        vector = theory.waveform_conversion(a, {1: amplitude, 3: third * np.exp(1j * phase)}, 3)
        expected = quad + slope * third * np.exp(1j * phase) / 2
        assert abs(vector - expected) < 1e-3 * abs(expected)


# SOURCE DRIVE ALONG THE CYCLE
def drive_case(transfer, drive, amplitude=0.05):
    # Inputs with the quad's IF transfer and its source drive at each tone given as functions
    # of the gate offset. The drive at the IF is 1 at every offset.
    inputs = readout.Inputs(sweep=amplitude)
    for k, offset in enumerate(lobatto(amplitude)):
        inputs.offsets[(k, readout.IF_HZ)] = offset
        inputs.transfers[(k, readout.IF_HZ)] = transfer(offset)
        inputs.drives[(k, 0)] = 1.0
        for n in readout.HARMONIC_ORDERS:
            inputs.drives[(k, n)] = drive(n, offset)
    return inputs


def test_drive_move_gives_a_third_harmonic():
    # A linear quad, T = g v, whose drive at 3 fLO + fIF is r (1 + m v^2 / A^2): the tone's
    # transfer is g r (v + m v^3 / A^2), so HRR3 = (g A / 2) / (g r m A / 8) = 4 / (r m).
    amplitude, gain, ratio, move = 0.05, 3.0, 0.5, 0.04
    inputs = drive_case(lambda v: gain * v,
                        lambda n, v: ratio * (1 + move * v ** 2 / amplitude ** 2) if n == 3 else 1.0)
    a = figures.coefficients(inputs)
    tones = figures.tone_coefficients(inputs)
    assert tones[3][1].real == pytest.approx(gain * ratio, rel=1e-6)
    assert tones[3][3].real == pytest.approx(gain * ratio * move / amplitude ** 2, rel=1e-6)
    assert figures.rejection(inputs_with_clean_lo(inputs), tones, amplitude)[3] == pytest.approx(4 / (ratio * move), rel=1e-6)
    assert figures.path_term(inputs, a, tones, amplitude, 3) == pytest.approx(4 / (ratio * move), rel=1e-6)
    assert db(figures.vector_rejection(inputs_with_clean_lo(inputs), tones, amplitude)[3]) == pytest.approx(46.02, abs=0.01)


def inputs_with_clean_lo(inputs):
    inputs.lo = {1: inputs.sweep, 3: 0.0, 5: 0.0, 7: 0.0}
    return inputs


@pytest.mark.parametrize("move, expected", [(+1.0, 2.0), (-1.0, 0.0)])
def test_drive_move_adds_to_the_quad_term_with_its_sign(move, expected):
    # A cubic quad a1 v + a3 v^3 with a drive at 3 fLO + fIF of 1 + c v^2, c = move a3 / a1: the
    # tone's cubic term doubles for a drive that rises with the offset and vanishes for one
    # that falls, so the third harmonic's conversion is twice or none of the quad's own.
    amplitude, a1, a3 = 0.05, 2.0, 30.0
    inputs = inputs_with_clean_lo(drive_case(lambda v: a1 * v + a3 * v ** 3,
                                             lambda n, v: 1 + move * a3 / a1 * v ** 2 if n == 3 else 1.0))
    tones = figures.tone_coefficients(inputs)
    own = theory.conversion(figures.coefficients(inputs), amplitude, 3)
    # The drive's v^2 term times a3 v^3 also gives a fifth-order term, which adds to the third
    # harmonic by d(3,5) (10/16) of its H(5).
    fifth = 2 ** 4 * theory.weight(3, 5) * (move * a3 ** 2 / a1) * amplitude ** 5 / 2 ** 5
    assert theory.conversion(tones[3], amplitude, 3) == pytest.approx(expected * own + fifth, rel=1e-6)


def test_flat_drive_leaves_eq_14_as_it_was():
    # A drive that does not move with the offset scales the nth tone's coefficients, so eq. 14
    # with the tone's coefficients equals eq. 14 with the response at rest.
    amplitude = 0.05
    inputs = inputs_with_clean_lo(drive_case(lambda v: 2.0 * v + 30.0 * v ** 3 - 4e3 * v ** 5 + 2e5 * v ** 7,
                                             lambda n, v: {1: 0.9, 3: 0.6, 5: 0.4, 7: 0.3}[n]))
    tones = figures.tone_coefficients(inputs)
    a = figures.coefficients(inputs)
    for n in theory.HARMONICS:
        expected = theory.hrr(a, amplitude, n, response=inputs.drives[(0, n)] / 0.9)
        assert figures.rejection(inputs, tones, amplitude)[n] == pytest.approx(expected, rel=1e-6)


# NOISE
def test_noiseless_mixer_is_0_db():
    source = theory.source_density(1.0)
    factor = theory.noise_factor_dsb(0.0, 0.0, source, 1.16, theory.aliasing_factor([1e9] * 3))
    assert theory.db10(factor) == pytest.approx(0.0, abs=1e-6)


def test_noise_factor_known_case():
    # 34.9 nV/sqrt(Hz) at the IF, gain 1.16, 0.80e-18 V^2/Hz of source: F = 1 + 1218 / (2 x 0.80 x 1.3456).
    factor = theory.noise_factor_dsb((34.9e-9) ** 2, 0.0, 0.80e-18, 1.16, 2.0)
    assert factor == pytest.approx(1 + 1218.01 / (2 * 0.80 * 1.3456), rel=1e-4)
    assert theory.db10(factor) == pytest.approx(27.53, abs=0.01)
    assert theory.source_density(1.0) == pytest.approx(4 * 1.380649e-23 * 290 * 50)


def test_aliasing_factor():
    assert theory.aliasing_factor([10.0, 1e6, 1e6]) == pytest.approx(2.02, rel=1e-9)
    source = theory.source_density(1.0)
    own = source
    factor = theory.noise_factor_dsb(0.0, own, source, 2.0, theory.aliasing_factor([10.0, 1e6, 1e6]))
    assert factor == pytest.approx(2.02, rel=1e-9)


# RECORDED RUN
def test_recorded_run():
    inputs = readout.parse(open(CASE).read())
    results = figures.evaluate(inputs, KELVIN)
    assert inputs.code == 13
    assert inputs.lo_hz == 200e6
    assert results["lo_amp_mvpp"] == pytest.approx(100.24, abs=0.01)
    assert results["sweep_mvpp"] == pytest.approx(results["lo_amp_mvpp"], rel=1e-5)
    assert results["hrr3_db"] == pytest.approx(51.75, abs=0.01)
    assert results["hrr5_db"] == pytest.approx(72.07, abs=0.01)
    assert results["hrr7_db"] == pytest.approx(59.53, abs=0.01)
    assert results["hrr3_vector_db"] == pytest.approx(61.07, abs=0.01)
    assert results["path_hrr3_db"] == pytest.approx(51.56, abs=0.01)
    assert results["hrr_min_db"] == min(results["hrr3_db"], results["hrr5_db"], results["hrr7_db"])
    assert results["gain_db"] == pytest.approx(5.80, abs=0.01)
    assert results["if_drop_mv"] == pytest.approx(340.0, abs=0.1)
    assert results["nf_dsb_db"] == pytest.approx(23.63, abs=0.01)


def replace_lo(lines, n, factor):
    out = []
    for line in lines:
        words = line.split()
        if words[:2] == ["lo", str(n)]:
            line = f"lo {n} {float(words[2]) * factor} {float(words[3]) * factor}"
        out.append(line)
    return out


@pytest.mark.parametrize("worst, other", [(3, 7), (7, 3)])
def test_worst_harmonic(tmp_path, worst, other):
    lines = replace_lo(replace_lo(case_lines(), worst, 30.0), other, 10.0)
    code, values, _ = run_model(write_case(tmp_path, lines))
    assert code == 0
    assert values["hrr_min_db"] == values[f"hrr{worst}_db"]
    assert values[f"hrr{worst}_db"] < values[f"hrr{other}_db"]


# BAD INPUTS
def test_command_prints_figures():
    code, values, _ = run_model(CASE)
    assert code == 0
    assert set(values) >= {"hrr3_db", "hrr5_db", "hrr7_db", "hrr_min_db", "gain_db", "nf_dsb_db"}


@pytest.mark.parametrize("damage", ["garbled", "nan", "missing_point", "no_bias", "unfinished", "error", "wrong_code",
                                    "short_vov0_move", "missing_drive", "garbled_drive"])
def test_bad_input_fails(tmp_path, damage):
    lines = case_lines()
    if damage == "garbled":
        lines = [line.replace("path 6.05E+08 ", "path 6.05E+08 0.98x ") for line in lines]
    elif damage == "nan":
        lines = [line.replace("point 3 5e6 ", "point 3 5e6 nan ") if line.startswith("point 3 5e6") else line
                 for line in lines]
        lines = [" ".join(line.split()[:7]) for line in lines]
    elif damage == "missing_point":
        lines = [line for line in lines if not line.startswith("point 10 2.05E+08")]
    elif damage == "no_bias":
        lines = [line for line in lines if not line.startswith("ifdrop")]
    elif damage == "unfinished":
        lines = lines[:-1]
    elif damage == "error":
        lines.insert(12, "Error: no such vector v(xdut.gp)")
    elif damage == "wrong_code":
        lines = [("code 24" if line.startswith("code ") else line) for line in lines]
    elif damage == "missing_drive":
        lines = [line for line in lines if not line.startswith("drive 7 6.05E+08")]
    elif damage == "garbled_drive":
        lines = [line.replace("drive 2 1.005E+09 ", "drive 2 1.005E+09 -0.2.1 ") if line.startswith("drive 2 1.005E+09")
                 else line for line in lines]
    elif damage == "short_vov0_move":
        # A 10 mV setting that the secant steps reached only by 2 mV.
        lines = [("shift 10" if line.startswith("shift ") else line) for line in lines]
        lines = [("vgs 0.779865 0.781865 -2e-06" if line.startswith("vgs ") else line) for line in lines]
    code, values, stderr = run_model(write_case(tmp_path, lines))
    assert code != 0
    assert "nf_dsb_db" not in values
    assert stderr.startswith("model:")


def test_missing_file_fails(tmp_path):
    code, values, _ = run_model(tmp_path / "absent.log")
    assert code != 0
    assert not values


def test_ngspice_notes_follow_the_records(tmp_path):
    # A deck whose operating point prints notes on stderr between two records: both records
    # must come back whole, and the notes after them.
    from model import bench
    template = tmp_path / "deck.sp"
    template.write_text("notes\nv1 a 0 1\nr1 a 0 1\n.control\necho \"ifdrop 0.34\"\nop\n"
                        "echo \"done\"\n.endc\n.end\n")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    text = bench.simulate(str(tmp_path), str(empty), str(empty), name="notes", template=str(template))
    lines = text.splitlines()
    assert "ifdrop 0.34" in lines
    assert lines.index("ifdrop 0.34") < lines.index("done")
    assert not (tmp_path / "notes.log.err").exists()
