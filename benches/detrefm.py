#!/usr/bin/env python3
"""Run times of the detrefm and detrefmtop transients, the deck's own runs and today's tap's."""
import os
import re
import subprocess
import sys

TAG = re.compile(r"^timing (\w+)$")
TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
TRAN = {"tap": "tran 10p 400n 200n 10p", "top": "tran 10p 300n 100n 10p"}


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


def one_path(lines, bench, name, probes, folder):
    """Write and run the deck with one tap alone in the 100 mVpp mode."""
    control = find(lines, ".control")
    end = find(lines, ".endc")
    if bench == "top":
        # Today's top in place of the copy, on the same stimulus.
        body = lines[:control]
        dut = find(body, "xdut ")
        body[dut] = body[dut].replace(" amp0 amp1 consharm_ampm", " consharm")
    elif name == "today":
        body = lines[:find(lines, "vamp0 ")]
    else:
        body = lines[:find(lines, "xbiaso ")] + lines[find(lines, "vamp0 "):control]
    timing = [".control", "set noaskquit", "alterparam amp0=1", "reset", f"save {probes}",
              f"echo \"timing {name}\"", TRAN[bench], "rusage time", ".endc"]
    deck = body + timing + lines[end + 1:]
    cells = [".include " + os.path.abspath(os.path.join(folder, "cells.spice"))]
    if bench == "top":
        # signoff supplies only the cells that the deck instantiates.
        cells.append(".include " + os.path.abspath("spice/chm_reftap.spice"))
    index = find(deck, ".include cells.spice")
    deck = deck[:index] + cells + deck[index + 1:]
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
    bench = sys.argv[1] if len(sys.argv) > 1 else "tap"
    if bench not in TRAN:
        print(f"usage: detrefm.py [{'|'.join(TRAN)}]", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        times = analysis_times(os.path.join(folder, "run.log"))
        if len(times) != 3:
            raise BadInput("the deck's log lacks its three timed runs")
        for tag, seconds in times:
            prefix = "run_s_both" if bench == "tap" else "run_s"
            print(f"{prefix}_{tag} = {seconds:.1f}")
        with open(os.path.join(folder, "run.sp")) as handle:
            lines = handle.read().splitlines()
        if bench == "top":
            print(f"run_s_today = {one_path(lines, bench, 'today', 'v(xdut.rp) v(xdut.rn)', folder):.1f}")
        else:
            print(f"run_s_today = {one_path(lines, bench, 'today', 'v(rpo) v(rno)', folder):.1f}")
            print(f"run_s_new = {one_path(lines, bench, 'new', 'v(rpm) v(rnm)', folder):.1f}")
    except (OSError, BadInput) as error:
        print(f"detrefm.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
