#!/usr/bin/env python3
"""Run times of the detrefm transients: the deck's own runs and each path alone."""
import os
import re
import subprocess
import sys

TAG = re.compile(r"^timing (\w+)$")
TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
TRAN = "tran 10p 400n 200n 10p"


class BadInput(Exception):
    pass


def analysis_times(path):
    """Tagged analysis times from an ngspice log, in order."""
    times = []
    tag = None
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            match = TAG.match(text)
            if match:
                tag = match.group(1)
                continue
            match = TIME.match(text)
            if match and tag:
                times.append((tag, float(match.group(1))))
                tag = None
    return times


def find(lines, start):
    """The first line that begins with start; signoff strips the deck's comments."""
    for index, line in enumerate(lines):
        if line.startswith(start):
            return index
    raise BadInput(f"no line beginning '{start}' in the deck")


def one_path(lines, name, probes, folder):
    """Write and run the deck with one path alone in the 100 mVpp mode."""
    today = find(lines, "xbiaso ")
    new = find(lines, "vamp0 ")
    control = find(lines, ".control")
    end = find(lines, ".endc")
    if name == "today":
        body = lines[:new]
    else:
        body = lines[:today] + lines[new:control]
    timing = [".control", "set noaskquit", "alterparam amp0=1", "reset", f"save {probes}",
              f"echo \"timing {name}\"", TRAN, "rusage time", ".endc"]
    deck = body + timing + lines[end + 1:]
    cells = ".include " + os.path.abspath(os.path.join(folder, "cells.spice"))
    deck = [cells if line.strip() == ".include cells.spice" else line for line in deck]
    work = os.path.join(folder, f"timing_{name}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("\n".join(INIT) + "\n")
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    log = os.path.join(work, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BadInput(f"ngspice failed on {work}/run.sp")
    times = analysis_times(log)
    if len(times) != 1:
        raise BadInput(f"{log}: no timed run")
    return times[0][1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        times = analysis_times(os.path.join(folder, "run.log"))
        if len(times) != 3:
            raise BadInput("the deck's log lacks its three timed runs")
        for tag, seconds in times:
            print(f"run_s_both_{tag} = {seconds:.1f}")
        with open(os.path.join(folder, "run.sp")) as handle:
            lines = handle.read().splitlines()
        print(f"run_s_today = {one_path(lines, 'today', 'v(rpo) v(rno)', folder):.1f}")
        print(f"run_s_new = {one_path(lines, 'new', 'v(rpm) v(rnm)', folder):.1f}")
    except (OSError, BadInput) as error:
        print(f"detrefm.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
