#!/usr/bin/env python3
"""Summary of bandcorners: the codes in use and the worst LO harmonics in each mode."""
import os
import sys

MODES = (50, 100, 200)
FIELDS = ("band", "lo_hz", "target", "code", "usable", "mvpp", "hd3", "hd5", "hd7")


def read(path):
    if not os.path.exists(path):
        raise SystemExit(f"bandcorners.py: no record {os.path.basename(path)}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != len(FIELDS):
                raise SystemExit(f"bandcorners.py: line {number} has {len(fields)} fields")
            try:
                rows.append(dict(zip(FIELDS, map(float, fields))))
            except ValueError:
                raise SystemExit(f"bandcorners.py: line {number} is not a number row")
    if len(rows) != 4 * 2 * len(MODES):
        raise SystemExit(f"bandcorners.py: {len(rows)} cases, not {4 * 2 * len(MODES)}")
    return rows


def main():
    rows = read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bandcorners.txt"))
    for mode in MODES:
        cases = [row for row in rows if row["target"] == mode]
        usable = [row for row in cases if row["usable"]]
        print(f"usable_{mode} = {len(usable)}")
        if usable:
            print(f"code_min_{mode} = {min(row['code'] for row in usable):g}")
            print(f"code_max_{mode} = {max(row['code'] for row in usable):g}")
            print(f"level_error_max_{mode}_pct = {max(abs(row['mvpp'] / mode - 1) for row in usable) * 100:.2f}")
            print(f"hd_worst_{mode}_dbc = {max(max(row['hd3'], row['hd5'], row['hd7']) for row in usable):.2f}")


if __name__ == "__main__":
    main()
