#!/usr/bin/env python3
"""Figures of lopath: where each band calibrates 50 and 100 mVpp with three codes to spare."""
import os
import sys

import numpy as np

from lofilt import EDGES_MHZ

BANDS = dict(enumerate(EDGES_MHZ))
TARGETS_MVPP = (50.0, 100.0, 200.0)
MARGIN_CODES = 3
CODE_COUNTS = (128, 256)


class BadInput(Exception):
    pass


def read_columns(path):
    if not os.path.exists(path):
        raise BadInput(f"no record {os.path.basename(path)}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BadInput(f"{os.path.basename(path)} line {number}: not a number row")
    if not rows:
        raise BadInput(f"{os.path.basename(path)} is empty")
    return np.array(rows)


def usable(level, ratio, target):
    """True where the code that lands on target is at least MARGIN_CODES from either end."""
    low = level * ratio[MARGIN_CODES]
    high = level * ratio[ratio.size - 1 - MARGIN_CODES]
    return (low <= target) & (high >= target)


def landing_codes(level, ratio, target):
    return np.array([int(np.argmin(np.abs(value * ratio - target))) for value in level])


def largest_step(level, ratio, target):
    """Largest step in dB at the codes in use over the usable frequencies."""
    steps = 20 * np.log10(ratio[1:] / ratio[:-1])
    worst = 0.0
    for code in landing_codes(level, ratio, target):
        for neighbour in (code - 1, code):
            if 0 <= neighbour < ratio.size - 1:
                worst = max(worst, float(steps[neighbour]))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    codes = read_columns(os.path.join(folder, "lopath_codes.txt"))
    count = len(codes)
    if count not in CODE_COUNTS or not np.array_equal(codes[:, 0], np.arange(count)):
        raise BadInput(f"the code records do not run from 0 to 127 or 255, but hold {count} rows")
    ratio = codes[:, 1] / codes[-1, 1]
    if not np.all(np.diff(ratio) > 0):
        raise BadInput("the level is not monotonic over the codes")

    # Steps from code 17 of 128 up, the same level in either code width.
    first = 17 * count // 128
    figures = {"level_step_max_db": float(np.max(20 * np.log10(ratio[first + 1:] / ratio[first:-1])))}
    for band, (bottom, top) in BANDS.items():
        table = read_columns(os.path.join(folder, f"lopath_b{band}.txt"))
        mhz, level = table[:, 0] / 1e6, table[:, 1]
        if mhz[0] > bottom or mhz[-1] < top:
            raise BadInput(f"band {band}'s sweep does not hold {bottom:g} to {top:g} MHz")
        figures[f"code0_top_b{band}_mvpp"] = float(np.interp(top, mhz, level) * ratio[0])
        figures[f"full_top_b{band}_mvpp"] = float(np.interp(top, mhz, level))
        figures[f"full_bottom_b{band}_mvpp"] = float(np.interp(bottom, mhz, level))
        own = np.linspace(bottom, top, 201)
        own_level = np.interp(own, mhz, level)
        above = mhz >= bottom
        for target in TARGETS_MVPP:
            tag = f"b{band}_{int(target)}"
            inside = usable(own_level, ratio, target)
            figures[f"whole_{tag}"] = float(bool(np.all(inside)))

            # The highest LO that still calibrates, counted up from the band's bottom, and 0
            # where the bottom itself does not.
            run = usable(level[above], ratio, target)
            misses = np.flatnonzero(~run)
            if not inside[0]:
                high = 0.0
            elif misses.size:
                high = float(mhz[above][misses[0] - 1]) if misses[0] > 0 else bottom
            else:
                high = float(mhz[-1])
            figures[f"high_{tag}_mhz"] = high
            if target < 200 and np.all(inside):
                figures[f"step_{tag}_db"] = largest_step(own_level, ratio, target)
                figures[f"lowest_code_{tag}"] = float(np.min(landing_codes(own_level, ratio, target)))
    for target in TARGETS_MVPP[:2]:
        figures[f"covered_{int(target)}"] = float(all(figures[f"whole_b{band}_{int(target)}"] for band in BANDS))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BadInput as error:
        print(f"lopath.py: {error}", file=sys.stderr)
        sys.exit(1)
