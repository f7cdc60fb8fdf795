#!/usr/bin/env python3
"""Predict the level ladder's worst HD3 at three corners for other droop trims, from one make level."""
import math
import os
import sys

import level

ROOT = level.ROOT
SQRT2 = 2 ** 0.5
CORNERS = ("tt", "ss_cold", "ff_hot")
TRANSIENT_CODES = level.transient_codes()
USED_CODES = range(17, 128)

# HD3 of a 5:7:5 sum of square phases is (ratio - sqrt2) / (ratio + sqrt2) / 3
HD3_SCALE = 3 * 2 * SQRT2

# res_high_po body sheet, head factor and width bias at each corner, as the kit's corner files set them
CORNER_RESISTOR = {
    "tt": (325.0, 1.0, -0.001, 27),
    "ss_cold": (370.0, 1.125, 0.010, -40),
    "ff_hot": (277.0, 0.875, -0.012, 85),
}


def resistance(width, length, corner):
    sheet, head, bias, temp = CORNER_RESISTOR[corner]
    weff = width + bias - 0.0672 * max(0.69 - width, 0)
    body = sheet * (1 + 0.514e-3 * (temp - 30) + 0.122e-5 * (temp - 30) ** 2) * (length + 0.247) / weff
    return body + level.HEAD_OHMS_UM * head / (weff + 0.1558)


def ratio_shifts():
    """How far each bit's side to centre ratio moves from tt at each corner."""
    shifts = {}
    for bit in range(7):
        geometry = level.trio(bit, {"side": 0, "centre": 0})
        (side_width, length, _), (centre_width, _, _) = geometry["side"], geometry["centre"]
        at = {corner: resistance(side_width, length, corner) / resistance(centre_width, length, corner)
              for corner in CORNERS}
        for corner in CORNERS:
            shifts[corner, bit] = at[corner] - at["tt"]
    return shifts


def ratios(droop, halving_bits):
    return {bit: SQRT2 / (1 + droop * 2.0 ** ((bit - 6) / halving_bits)) for bit in range(7)}


def real_error(code, ratio, shifts, corner, rout):
    """Weighted ratio of the bits that are on, against sqrt2 less the droop at that code."""
    droop = 0.01 * rout["tt"] / rout[corner] * (code + 1) / 128
    bits = [bit for bit in range(7) if code >> bit & 1] + [0]    # the termination goes with bit 0
    weights = [2 ** bit for bit in bits[:-1]] + [1]
    mean = sum(w * (ratio[bit] + shifts[corner, bit]) for w, bit in zip(weights, bits)) / sum(weights)
    return mean - SQRT2 / (1 + droop)


def read_run(corner):
    path = os.path.join(ROOT, "build", "sim", f"level_{corner}", "spec", "level", corner, "run.log")
    sweep, transient, rout = {}, {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "code_row":
                sweep[int(words[1])] = float(words[7]) / float(words[6]) * HD3_SCALE
            elif words[0] == "rout_low_ohm":
                rout = float(words[-1])
            elif words[0].startswith("tran_hd3_") and words[0].split("_")[2].isdigit():
                transient[int(words[0].split("_")[2])] = 10 ** (float(words[-1]) / 20) * HD3_SCALE
    return sweep, transient, rout


def decibels(error):
    return 20 * math.log10(error / HD3_SCALE)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: level_trim.py DROOP HALVING_BITS (the trim that the runs in build/sim were made with)")
    made_with = ratios(float(sys.argv[1]), float(sys.argv[2]))
    shifts = ratio_shifts()
    runs = {corner: read_run(corner) for corner in CORNERS}
    rout = {corner: runs[corner][2] for corner in CORNERS}

    # RESIDUES
    # What the ratios do not reach: the sweep's HD3 less the real part, and what the
    # transient adds to the sweep at its own codes.
    residue, transient_extra = {}, {}
    for corner, (sweep, transient, _) in runs.items():
        for code in USED_CODES:
            real = real_error(code, made_with, shifts, corner, rout)
            residue[corner, code] = max(sweep[code] ** 2 - real ** 2, 0)
        for code, error in transient.items():
            transient_extra[corner, code] = error ** 2 - sweep[code] ** 2

    # GRID
    print("droop halving_bits worst_ac_dbc where worst_tran_dbc where")
    for droop in [0.009 + 0.00025 * step for step in range(25)]:
        for halving_bits in (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0):
            ratio = ratios(droop, halving_bits)
            worst_ac, worst_tran = (0, None), (0, None)
            for corner in CORNERS:
                for code in USED_CODES:
                    square = real_error(code, ratio, shifts, corner, rout) ** 2 + residue[corner, code]
                    worst_ac = max(worst_ac, (square, (corner, code)))
                    if code in TRANSIENT_CODES:
                        worst_tran = max(worst_tran, (square + transient_extra[corner, code], (corner, code)))
            print(f"{droop:.5f} {halving_bits:.2f} {decibels(math.sqrt(worst_ac[0])):.2f} {worst_ac[1][0]}:{worst_ac[1][1]}"
                  f" {decibels(math.sqrt(worst_tran[0])):.2f} {worst_tran[1][0]}:{worst_tran[1][1]}")


if __name__ == "__main__":
    main()
