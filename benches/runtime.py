#!/usr/bin/env python3
"""Transient run times of the level ladder against today's interpolator, for benches/level.sp and level8.sp."""
import os
import re
import sys

PHASES = " ".join(f"ph{p}" for p in range(8))
BLOCKS = ("ladder", "ladder7", "today")


def ladder(bits):
    name = "chm_level" if bits == 7 else f"chm_level{bits}"
    return f"spice/{name}.spice", f"xlevel {PHASES} {' '.join(['vdd'] * bits)} lip lin lqp lqn vdd 0 {name}"


def blocks(bits):
    """The ladder and today's interpolator, and the 7-bit ladder beside a wider one."""
    chosen = {"ladder": ladder(bits), "today": ("spice/chm_interp.spice", f"xtoday {PHASES} lip lin lqp lqn 0 chm_interp")}
    if bits != 7:
        chosen["ladder7"] = ladder(7)
    return chosen
TIME = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)")
MARK = re.compile(r"^runtime (\w+) (start|end)$")


def write_decks(root, bits):
    """Each block alone behind the run's own models, top code, 2 kohm differential loads."""
    with open("run.sp") as handle:
        header = []
        for line in handle:
            header.append(line)
            if line.startswith(".include cells.spice"):
                break
    with open(os.path.join(root, "benches/include/phases.inc")) as handle:
        phases = handle.read()
    for block, (netlist, instance) in blocks(bits).items():
        with open(os.path.join(root, netlist)) as handle:
            subcircuit = handle.read()
        body = [instance, "vsup vdd 0 {vdd}", "rloadi lip lin 2k", "rloadq lqp lqn 2k", ".save v(lip) v(lin)", ".end"]
        with open(f"runtime_{block}.sp", "w") as handle:
            handle.write("".join(header) + subcircuit + phases + "\n".join(body) + "\n")


def read_times(path):
    """Seconds of each marked transient, from ngspice's running total before and after it."""
    runs = {block: [] for block in BLOCKS}
    mark = None
    start = None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            found = MARK.match(line)
            if found:
                mark = found.groups()
                continue
            found = TIME.match(line)
            if found and mark:
                block, edge = mark
                if edge == "start":
                    start = float(found.group(1))
                elif start is not None:
                    runs[block].append(float(found.group(1)) - start)
                    start = None
                mark = None
    return runs


def main():
    if len(sys.argv) in (3, 4) and sys.argv[1] == "decks":
        write_decks(sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 7)
        return 0
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = read_times(os.path.join(folder, "run.log"))
    missing = [block for block in ("ladder", "today") if not runs[block]]
    if missing:
        print(f"runtime.py: no timed transient for {missing}", file=sys.stderr)
        return 1

    # The shortest of the repeats, since the machine is shared.
    shortest = min(runs["ladder"])
    today = min(runs["today"])
    print(f"runtime_ladder_s = {shortest:.3f}")
    print(f"runtime_today_s = {today:.3f}")
    print(f"runtime_ratio = {shortest / today:.3f}")
    if runs["ladder7"]:
        seven = min(runs["ladder7"])
        print(f"runtime_ladder7_s = {seven:.3f}")
        print(f"runtime_against_7bit = {shortest / seven:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
