#!/usr/bin/env python3
"""Input P1dB and blocker desensitization from the runs that benches/compression.sp wrote."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import fft  # noqa: E402

LEVELS_DBM = (-40.0, -30.0, -26.0, -22.0, -18.0)
BLOCKER_DBM = -20.0
BLOCKED_RUN = len(LEVELS_DBM)
WINDOW = (0.1e-6, 0.2e-6)
WANTED_HZ = 205e6
BLOCKER_HZ = 610e6
SOURCE_OHMS = 50.0
# The pins sit behind 25 ohm a leg and a mostly capacitive input, so the pin voltage is
# within a fraction of a dB of the source EMF. A larger gap means the level was not set.
LEVEL_TOLERANCE_DB = 1.0


def emf_peak(dbm):
    """Differential EMF peak of a source of this available power into 50 ohm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def tones(waves, start, length):
    """Wanted and blocker tones at the pins and their IF products, V."""
    if_spectrum, resolution = fft.spectrum(waves["time"], waves["ifd"], start, length)
    rf_spectrum, _ = fft.spectrum(waves["time"], waves["rfd"], start, length)
    return {
        "wanted_rf": fft.tone(rf_spectrum, resolution, WANTED_HZ),
        "wanted_if": fft.tone(if_spectrum, resolution, fft.DESIRED_IF_HZ),
        "blocker_rf": fft.tone(rf_spectrum, resolution, BLOCKER_HZ),
        "blocker_if": fft.tone(if_spectrum, resolution, fft.HARMONIC_IF_HZ[3]),
    }


def check_level(measured, dbm, name):
    gap = fft.db(measured / emf_peak(dbm))
    if abs(gap) > LEVEL_TOLERANCE_DB:
        raise fft.BadInput(f"{name}: the pins carry {gap:+.2f} dB against a {dbm:g} dBm source")


def p1db(levels, gains, small_signal):
    """Input level where the gain has fallen 1 dB below small_signal, interpolated in dB
    between the two levels around it."""
    for index in range(1, len(levels)):
        if gains[index] <= small_signal - 1.0:
            low, high = levels[index - 1], levels[index]
            drop_low = small_signal - gains[index - 1]
            drop_high = small_signal - gains[index]
            return low + (high - low) * (1.0 - drop_low) / (drop_high - drop_low)
    raise fft.BadInput(f"the gain never falls 1 dB up to {levels[-1]:g} dBm")


def figures(runs):
    """runs holds the tones of each level in LEVELS_DBM, then the blocked run."""
    if len(runs) != len(LEVELS_DBM) + 1:
        raise fft.BadInput(f"{len(runs)} runs, not {len(LEVELS_DBM) + 1}")
    gains = []
    for dbm, run in zip(LEVELS_DBM, runs):
        check_level(run["wanted_rf"], dbm, f"{dbm:g} dBm run")
        gains.append(fft.db(run["wanted_if"] / run["wanted_rf"]))
    blocked = runs[BLOCKED_RUN]
    check_level(blocked["wanted_rf"], LEVELS_DBM[0], "blocked run")
    check_level(blocked["blocker_rf"], BLOCKER_DBM, "blocker")

    small_signal = gains[0]
    result = {"gain_small_db": small_signal}
    for dbm, gain in zip(LEVELS_DBM, gains):
        result[f"gain_m{-dbm:.0f}dbm_db"] = gain
    result["p1db_dbm"] = p1db(LEVELS_DBM, gains, small_signal)
    blocked_gain = fft.db(blocked["wanted_if"] / blocked["wanted_rf"])
    result["gain_blocked_db"] = blocked_gain
    result["desense_db"] = small_signal - blocked_gain
    # The blocker converts through the third LO harmonic, so its IF against the small tone's
    # gives HRR3 at the blocker's level.
    result["hrr3_blocker_db"] = fft.db((blocked["wanted_if"] / blocked["wanted_rf"]) /
                                       (blocked["blocker_if"] / blocked["blocker_rf"]))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = []
        for index in range(len(LEVELS_DBM) + 1):
            waves = fft.read_waveforms(os.path.join(folder, f"compression_{index}.dat"))
            runs.append(tones(waves, *WINDOW))
        results = figures(runs)
    except fft.BadInput as error:
        print(f"compression.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not np.isfinite(value):
            print(f"compression.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
