import numpy as np

from . import theory
from .readout import EDGE_POINTS, IF_HZ, LO_HZ, POINTS


def rf_response(inputs, n):
    """Quad source drive at the nth harmonic's tone relative to the fundamental's."""
    return inputs.sources[n * LO_HZ + IF_HZ] / inputs.sources[LO_HZ + IF_HZ]


def lo_average(values):
    # Trapezoid over equal steps of LO phase from 0 to pi, i.e. the average over one LO period.
    weights = np.ones(len(values))
    weights[[0, -1]] = 0.5
    return np.sum(weights * np.asarray(values)) / np.sum(weights)


def evaluate(inputs, kelvin):
    amplitude = inputs.amplitude
    sweep = [(k, IF_HZ) for k in range(POINTS)]
    offsets = [inputs.offsets[key] for key in sweep]
    transfers = np.array([inputs.transfers[key] for key in sweep])

    # HRR
    # The transfer is taken at the IF with the quad static, so the RF path's gain at the tone
    # is applied relative to its gain at the IF.
    a = theory.taylor_coefficients(offsets, transfers, amplitude)
    hrr = {}
    for n in theory.HARMONICS:
        hrr[n] = theory.hrr(a, amplitude, n, abs(inputs.lo[n]), rf_response(inputs, n))
    quad_hrr3 = theory.hrr(a, amplitude, 3)

    # GAIN
    fundamental = inputs.sources[LO_HZ + IF_HZ] / inputs.sources[IF_HZ]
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

    upper = LO_HZ + IF_HZ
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
        "lo_amp_mvpp": 2e3 * amplitude,
        "lo_hd3_dbc": theory.db20(abs(inputs.lo[3]) / amplitude),
        "lo_hd5_dbc": theory.db20(abs(inputs.lo[5]) / amplitude),
        "lo_hd7_dbc": theory.db20(abs(inputs.lo[7]) / amplitude),
        "quad_hrr3_db": theory.db20(quad_hrr3),
        "if_drop_mv": 1e3 * inputs.if_drop,
        "rf_rolloff_db": theory.db20(abs(rf_response(inputs, 7))),
        "noise_aliasing": aliasing,
        "if_noise_nv": 1e9 * if_density ** 0.5,
        "rf_noise_nv": 1e9 * own_density ** 0.5,
    }
