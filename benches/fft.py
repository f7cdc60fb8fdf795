#!/usr/bin/env python3
"""Spectral figures of the chain benches from the waveforms that the deck wrote."""
import math
import os
import sys

import numpy as np

STEP_S = 10e-12
LO_HZ = 200e6

# Windows (start, length) in seconds; each holds a whole number of periods of
# every tone, so a rectangular window leaks nothing.
WINDOWS = {
    "chain": {"uncal": (0.1e-6, 0.2e-6), "cal": (2.55e-6, 0.4e-6)},
    "hrr50": {"cal": (0.1e-6, 0.4e-6)},
    "iip3": {"cal": (0.1e-6, 0.5e-6)},
    "hrrheld": {"cal": (0.2e-6, 0.4e-6)},
    "uhf": {"cal": (0.3e-6, 0.2e-6)},
}
HARMONIC_IF_HZ = {3: 10e6, 5: 15e6, 7: 20e6}
DESIRED_IF_HZ = 5e6
FLOOR_LIMIT_HZ = 25e6
FLOOR_WIDE_LIMIT_HZ = 50e6
BOUND_MARGIN_DB = 6.0
RF_HZ = {1: 205e6, 3: 610e6, 5: 1015e6, 7: 1420e6}
# LO and RF tones of the benches that do not run at 200 MHz; the IF tones stay the same.
TONE_PLANS = {
    "uhf": {"lo_hz": 450e6, "rf_hz": {1: 455e6, 3: 1360e6, 5: 2265e6, 7: 3170e6}},
}
COLUMNS = ("time", "ifd", "lod", "rfd", "xd")


class BadInput(Exception):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BadInput(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise BadInput(f"{path}: header {header} is not {list(COLUMNS)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(COLUMNS):
                raise BadInput(f"{path}:{number}: {len(fields)} fields")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise BadInput(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.diff(data[:, 0]) >= 0) or not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: time goes backwards or values are not finite")
    # wrdata prints time to ten digits, so two time points closer than that share a stamp.
    # The later of the two is kept.
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    if len(data) < 2:
        raise BadInput(f"{path}: fewer than two distinct time points")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def spectrum(time, values, start, length):
    """One-sided amplitude spectrum of a window resampled on a uniform grid."""
    if start < time[0] or start + length > time[-1] + STEP_S / 2:
        raise BadInput(f"window {start:g}..{start + length:g} s lies outside the run")
    count = int(round(length / STEP_S))
    grid = start + STEP_S * np.arange(count)
    samples = np.interp(grid, time, values)
    amplitudes = np.abs(np.fft.rfft(samples)) * 2.0 / count
    amplitudes[0] /= 2.0
    return amplitudes, 1.0 / length


def tone(amplitudes, resolution, frequency):
    index = int(round(frequency / resolution))
    if abs(index * resolution - frequency) > 1e-3 * resolution:
        raise BadInput(f"{frequency:g} Hz is not on the {resolution:g} Hz grid")
    return amplitudes[index]


def db(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise BadInput(f"cannot take dB of {ratio}")
    return 20.0 * math.log10(ratio)


def window_figures(waves, start, length, lo_hz=LO_HZ, rf_hz=RF_HZ):
    time = waves["time"]
    if_spectrum, resolution = spectrum(time, waves["ifd"], start, length)
    lo_spectrum, _ = spectrum(time, waves["lod"], start, length)
    rf_spectrum, _ = spectrum(time, waves["rfd"], start, length)
    source_spectrum, _ = spectrum(time, waves["xd"], start, length)

    desired = tone(if_spectrum, resolution, DESIRED_IF_HZ)
    figures = {}
    for order, frequency in HARMONIC_IF_HZ.items():
        figures[f"hrr{order}_db"] = db(desired / tone(if_spectrum, resolution, frequency))
    figures["hrr_min_db"] = min(figures[f"hrr{order}_db"] for order in HARMONIC_IF_HZ)
    figures["gain_db"] = db(desired / tone(rf_spectrum, resolution, rf_hz[1]))
    figures["lo_amp_mvpp"] = 2e3 * tone(lo_spectrum, resolution, lo_hz)
    # The quad's source nodes carry the pair's current into 1/gm of the quad, so
    # their response against the RF input is the roll-off that the HRR7 tone sees.
    rf_ratio = tone(rf_spectrum, resolution, rf_hz[7]) / tone(rf_spectrum, resolution, rf_hz[1])
    source_ratio = tone(source_spectrum, resolution, rf_hz[7]) / tone(source_spectrum, resolution, rf_hz[1])
    figures["rf_rolloff_db"] = db(source_ratio / rf_ratio)

    tone_bins = {int(round(f / resolution)) for f in [DESIRED_IF_HZ, *HARMONIC_IF_HZ.values()]}
    floor_bins = [i for i in range(1, int(round(FLOOR_WIDE_LIMIT_HZ / resolution)) + 1) if i not in tone_bins]
    figures["noise_floor_db"] = db(float(np.median(if_spectrum[floor_bins])) / desired)
    figures.update(floor_figures(if_spectrum, resolution, desired, tone_bins, figures))
    return figures


def floor_figures(if_spectrum, resolution, desired, tone_bins, figures):
    """Highest non-tone IF bin against the desired tone, and which HRR figures sit within
    BOUND_MARGIN_DB of it, so that they are bounds rather than measurements."""
    # A short window has only tone bins below 25 MHz; its floor is then read up to 50 MHz.
    limit = FLOOR_LIMIT_HZ
    bins = [i for i in range(1, int(math.ceil(limit / resolution))) if i not in tone_bins]
    if not bins:
        limit = FLOOR_WIDE_LIMIT_HZ
        bins = [i for i in range(1, int(math.ceil(limit / resolution))) if i not in tone_bins]
    floor_db = db(float(np.max(if_spectrum[bins])) / desired)
    result = {"floor_db": floor_db, "floor_limit_mhz": limit / 1e6}
    for order in HARMONIC_IF_HZ:
        result[f"hrr{order}_bound"] = float(figures[f"hrr{order}_db"] > -floor_db - BOUND_MARGIN_DB)
    result["hrr_min_bound"] = float(figures["hrr_min_db"] > -floor_db - BOUND_MARGIN_DB)
    return result


def agree_figures(waves, start, length, lo_hz):
    """HRR3 of the two-tone agreement run at fLO + 5 and 3 fLO + 10 MHz, with its floor."""
    time = waves["time"]
    if_spectrum, resolution = spectrum(time, waves["ifd"], start, length)
    lo_spectrum, _ = spectrum(time, waves["lod"], start, length)
    rf_spectrum, _ = spectrum(time, waves["rfd"], start, length)
    desired = tone(if_spectrum, resolution, DESIRED_IF_HZ)
    third = tone(if_spectrum, resolution, HARMONIC_IF_HZ[3])
    tone_bins = {int(round(f / resolution)) for f in (DESIRED_IF_HZ, HARMONIC_IF_HZ[3])}
    bins = [i for i in range(1, int(math.ceil(FLOOR_LIMIT_HZ / resolution))) if i not in tone_bins]
    figures = {
        "hrr3_db": db(desired / third),
        "gain_db": db(desired / tone(rf_spectrum, resolution, lo_hz + DESIRED_IF_HZ)),
        "lo_amp_mvpp": 2e3 * tone(lo_spectrum, resolution, lo_hz),
        "floor_db": db(float(np.max(if_spectrum[bins])) / desired),
    }
    figures["hrr3_bound"] = float(figures["hrr3_db"] > -figures["floor_db"] - BOUND_MARGIN_DB)
    return figures


def iip3_figures(waves, start, length, tone_dbm):
    """IIP3 from two tones at fLO + 6 and + 10 MHz and their products at 2 and 14 MHz."""
    if_spectrum, resolution = spectrum(waves["time"], waves["ifd"], start, length)
    fundamental = min(tone(if_spectrum, resolution, f) for f in (6e6, 10e6))
    product = max(tone(if_spectrum, resolution, f) for f in (2e6, 14e6))
    return {"iip3_dbm": tone_dbm + db(fundamental / product) / 2.0}


def main(argv):
    if len(argv) != 2 or argv[1] not in WINDOWS:
        print(f"usage: fft.py {{{','.join(WINDOWS)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waveforms(os.path.join(folder, f"{bench}.dat"))
        if bench == "iip3":
            figures = iip3_figures(waves, *WINDOWS[bench]["cal"], tone_dbm=-20.0)
        else:
            figures = {}
            plan = TONE_PLANS.get(bench, {})
            for label, (start, length) in WINDOWS[bench].items():
                suffix = "" if label == "cal" else "_uncal"
                for name, value in window_figures(waves, start, length, **plan).items():
                    stem, unit = name.rsplit("_", 1)
                    figures[f"{stem}{suffix}_{unit}"] = value
            for name in [name for name in figures if name.endswith("_bound") and figures[name]]:
                print(f"fft.py: {name[:-6]} lies within {BOUND_MARGIN_DB:g} dB of the floor and is a bound",
                      file=sys.stderr)
    except BadInput as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
