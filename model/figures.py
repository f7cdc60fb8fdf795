import numpy as np

from . import theory
from .readout import EDGE_POINTS, HARMONIC_ORDERS, IF_HZ, POINTS


def rf_response(inputs, n):
    """Quad source drive at the nth harmonic's tone relative to the fundamental's."""
    return inputs.sources[inputs.tone_hz(n)] / inputs.sources[inputs.tone_hz(1)]


def coefficients(inputs, n=None):
    """a(n,1) of the quad's IF transfer, from the sweep that spans the sweep amplitude.

    With a harmonic n the transfer is taken for a tone at n fLO + fIF: at each gate offset it
    is scaled by the quad's source drive at that tone against the drive at the IF.
    """
    offsets = [inputs.offsets[(k, IF_HZ)] for k in range(POINTS)]
    transfers = np.array([inputs.transfers[(k, IF_HZ)] for k in range(POINTS)])
    if n is not None:
        transfers = transfers * np.array([inputs.drives[(k, n)] / inputs.drives[(k, 0)] for k in range(POINTS)])
    return theory.taylor_coefficients(offsets, transfers, inputs.sweep)


def tone_coefficients(inputs):
    return {n: coefficients(inputs, n) for n in HARMONIC_ORDERS}


def rejection(inputs, tones, amplitude):
    """Linear HRRn of eq. 14 at an LO amplitude within the sweep, the quad's and the LO's
    terms at their worst phase. The LO's own harmonics are scaled with its fundamental, as
    the attenuator scales them."""
    scale = amplitude / inputs.amplitude
    return {n: theory.hrr(tones[1], amplitude, n, abs(inputs.lo[n]) * scale, tone=tones[n])
            for n in theory.HARMONICS}


def vector_rejection(inputs, tones, amplitude):
    """Linear HRRn with the LO's harmonics at their own phases, for comparison with a
    transient. The transfer is taken through the whole gate waveform, so the LO terms see the
    quad's slope along the cycle rather than at rest."""
    scale = amplitude / inputs.amplitude
    harmonics = {n: inputs.lo[n] * scale for n in HARMONIC_ORDERS}
    wanted = theory.waveform_conversion(tones[1], harmonics, 1)
    return {n: abs(wanted / theory.waveform_conversion(tones[n], harmonics, n)) for n in theory.HARMONICS}


def path_term(inputs, a, tones, amplitude, n):
    """HRRn that the quad's source drive alone would give through its move with the gate
    offset, i.e. the part of the nth tone's transfer beyond a scaled by the drive at rest."""
    rest = POINTS // 2
    moved = tones[n] - a * inputs.drives[(rest, n)] / inputs.drives[(rest, 0)]
    return abs(theory.conversion(tones[1], amplitude, 1) / theory.conversion(moved, amplitude, n))


def lo_average(values):
    # Trapezoid over equal steps of LO phase from 0 to pi, i.e. the average over one LO period.
    weights = np.ones(len(values))
    weights[[0, -1]] = 0.5
    return np.sum(weights * np.asarray(values)) / np.sum(weights)


def evaluate(inputs, kelvin):
    amplitude = inputs.sweep
    sweep = [(k, IF_HZ) for k in range(POINTS)]
    transfers = np.array([inputs.transfers[key] for key in sweep])

    # HRR
    # The transfer is taken at the IF with the quad static, so the RF path's gain at the tone
    # is applied relative to its gain at the IF.
    a = coefficients(inputs)
    tones = tone_coefficients(inputs)
    hrr = rejection(inputs, tones, amplitude)
    vector = vector_rejection(inputs, tones, amplitude)
    quad_hrr3 = theory.hrr(a, amplitude, 3)

    # GAIN
    fundamental = inputs.sources[inputs.tone_hz(1)] / inputs.sources[IF_HZ]
    gain = theory.gain(a, amplitude, fundamental)

    # NOISE
    # The RF side's noise reaches the IF through the quad's transfer, so its density at
    # each frequency is the slope of output noise against the transfer squared. Near the
    # IF it leaks through the quad's offset term alone; near the LO and its odd harmonics it
    # is translated like the signal. What is left at the IF is the quad's, loads' and LO
    # path's own noise, averaged over one LO period.
    powers = np.array([inputs.densities[key] ** 2 for key in sweep])
    swings = np.abs(transfers) ** 2
    slope, _ = np.polyfit(swings, powers, 1)
    input_if = max(slope, 0.0)
    if_density = max(lo_average(powers) - lo_average(swings) * input_if, 0.0)
    offset_leak = abs(lo_average(transfers)) ** 2 * input_if

    upper = inputs.upper_hz
    top, rest, bottom = EDGE_POINTS
    edge_powers = [inputs.densities[(k, upper)] ** 2 for k in (top, rest, bottom)]
    edge_swings = [abs(inputs.transfers[(k, upper)]) ** 2 for k in (top, rest, bottom)]
    translated = (edge_powers[0] + edge_powers[2]) / 2 - edge_powers[1]
    conversion = (edge_swings[0] + edge_swings[2]) / 2 - edge_swings[1]
    input_density = translated / conversion if conversion > 0 else 0.0
    pins = inputs.pins[upper]
    own_density = max(input_density - theory.source_density(pins, kelvin), 0.0)
    source = theory.source_density(pins)
    aliasing = theory.aliasing_factor(hrr.values())
    factor = theory.noise_factor_dsb(if_density + offset_leak, own_density, source, gain, aliasing)

    hrr_db = {n: theory.db20(value) for n, value in hrr.items()}
    return {
        "hrr3_db": hrr_db[3],
        "hrr5_db": hrr_db[5],
        "hrr7_db": hrr_db[7],
        "hrr_min_db": min(hrr_db.values()),
        "gain_db": theory.db20(gain),
        "nf_dsb_db": theory.db10(factor),
        "code": inputs.code,
        "lo_amp_mvpp": 2e3 * inputs.amplitude,
        "sweep_mvpp": 2e3 * amplitude,
        "lo_mhz": inputs.lo_hz / 1e6,
        "vgs_rest_mv": 1e3 * inputs.vgs[1],
        "vgs_shift_mv": 1e3 * (inputs.vgs[1] - inputs.vgs[0]),
        "lo_hd3_dbc": theory.db20(abs(inputs.lo[3]) / inputs.amplitude),
        "lo_hd5_dbc": theory.db20(abs(inputs.lo[5]) / inputs.amplitude),
        "lo_hd7_dbc": theory.db20(abs(inputs.lo[7]) / inputs.amplitude),
        "quad_hrr3_db": theory.db20(quad_hrr3),
        "path_hrr3_db": theory.db20(path_term(inputs, a, tones, amplitude, 3)),
        "hrr3_vector_db": theory.db20(vector[3]),
        "hrr5_vector_db": theory.db20(vector[5]),
        "hrr7_vector_db": theory.db20(vector[7]),
        "if_drop_mv": 1e3 * inputs.if_drop,
        "rf_rolloff_db": theory.db20(abs(rf_response(inputs, 7))),
        "noise_aliasing": aliasing,
        "if_noise_nv": 1e9 * if_density ** 0.5,
        "rf_noise_nv": 1e9 * own_density ** 0.5,
    }
