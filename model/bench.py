import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "model.sp")


def required(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run the model through signoff")
    return value


def write_deck(folder, header, netlist):
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    path = os.path.join(folder, "model.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(body.replace("$ROOT", ROOT))
    return path


def simulate(folder, header, netlist, timeout=300):
    deck = write_deck(folder, header, netlist)
    log = os.path.join(folder, "model.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
    return text
