import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
HARMONICS = (3, 5, 7)
PHASE_POINTS = 4096


# COEFFICIENTS
def taylor_coefficients(offsets, transfers, amplitude, degree=9):
    """a(n,1) for n = 0..degree from the RF-to-IF transfer at DC gate offsets (eq. 7, 8)."""
    offsets = np.asarray(offsets, dtype=float)
    transfers = np.asarray(transfers, dtype=complex)
    if len(offsets) <= degree:
        raise ValueError(f"{len(offsets)} offsets cannot give {degree + 1} coefficients")
    scaled = np.polynomial.polynomial.polyfit(offsets / amplitude, transfers, degree)
    return scaled / amplitude ** np.arange(degree + 1)


def weight(n, j):
    """d(n,j) of eq. 11."""
    return math.factorial(j) / (2 ** (j - 1) * math.factorial((j + n) // 2) * math.factorial((j - n) // 2))


def h_term(a, amplitude, n, rf_amplitude=1.0):
    """H(n) of eq. 12."""
    return a[n] / 2 ** n * amplitude ** n * rf_amplitude


def conversion(a, amplitude, n):
    """IF amplitude from a unit RF tone at the nth LO harmonic, both sums of eq. 10."""
    return sum(2 ** (j - 1) * weight(n, j) * h_term(a, amplitude, j) for j in range(n, len(a), 2))


def hrr_approx(a, amplitude, n):
    """Eq. 13, the leading term alone."""
    return 2 ** (n - 1) * abs(a[1] / a[n]) / amplitude ** (n - 1)


# LO PURITY
def lo_term(a, lo_harmonic):
    """H(LO,n) of eq. 15 for a unit RF tone."""
    return a[1] / 2 * lo_harmonic


def hrr(a, amplitude, n, lo_harmonic=0.0, response=1.0, tone=None):
    """Eq. 14 with the RF path's response at the nth harmonic relative to the fundamental.

    a holds a(n,1) of the transfer at the wanted tone and tone those at the nth harmonic's
    tone, which are a scaled by response unless given. The quad's own term and the LO term
    are added in magnitude, which is their worst phase.
    """
    if tone is None:
        tone = np.asarray(a) * response
    wanted = abs(conversion(a, amplitude, 1))
    unwanted = abs(conversion(tone, amplitude, n)) + abs(lo_term(tone, lo_harmonic))
    return wanted / unwanted


def waveform_conversion(a, harmonics, n):
    """Complex IF amplitude from a unit RF tone at the nth LO harmonic, with the gates driven
    by the LO waveform sum of Re(h_k e^(j k theta)) instead of a pure cosine. For a pure
    cosine of amplitude A it equals the eq. 10 sum."""
    theta = 2 * math.pi * np.arange(PHASE_POINTS) / PHASE_POINTS
    gate = sum((value * np.exp(1j * k * theta)).real for k, value in harmonics.items())
    transfer = np.polynomial.polynomial.polyval(gate, a)
    return np.mean(transfer * np.exp(-1j * n * theta))


# GAIN
def gain(a, amplitude, response=1.0):
    """Eq. 4 in terms of the fit: a(1,1) A/2 and its higher odd terms, times the RF path's gain."""
    return abs(conversion(a, amplitude, 1) * response)


# NOISE
def aliasing_factor(hrr_values):
    """n_a of eq. 6 from linear HRR values."""
    return 2 * (1 + sum(1 / value ** 2 for value in hrr_values))


def source_density(pins, kelvin=T0_KELVIN, ohms=50.0):
    """Noise of the 50 ohm source at the RF pins, V^2/Hz."""
    return 4 * BOLTZMANN * kelvin * ohms * abs(pins) ** 2


def noise_factor_dsb(if_density, input_density, source, gain_value, aliasing):
    """DSB noise factor in the form of eq. 5.

    if_density is the output noise that is not translated from the RF side (quad, loads, LO
    path), input_density the RF side's own noise referred to the pins, and source the source's
    noise at the pins at 290 K. Only the source's noise in the two sidebands of the fundamental
    is signal-side noise.
    """
    added = if_density + aliasing * gain_value ** 2 * (input_density + source)
    return added / (2 * gain_value ** 2 * source)


def db20(value):
    return 20 * math.log10(value)


def db10(value):
    return 10 * math.log10(value)
