import os
import subprocess
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "model.sp")


def required(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run the model through signoff")
    return value


def signoff_run():
    """The run folder, model header, netlist and temperature in kelvin that signoff gives a command."""
    kelvin = float(required("SIGNOFF_TEMP")) + 273.15
    return required("SIGNOFF_DIR"), required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), kelvin


@dataclass(frozen=True)
class Settings:
    """One model run: the LO frequency, the code (searched for the target amplitude unless
    fixed), the amplitude of the quad sweep (the LO's own if zero), and the move of the quad's
    gate-source voltage at rest."""
    lo_hz: float = 200e6
    target_mvpp: float = 100.0
    fixed_code: int = -1
    sweep_mvpp: float = 0.0
    vgs_shift_mv: float = 0.0

    def tokens(self):
        return {
            "$LO_HZ": f"{self.lo_hz:.9g}",
            "$TARGET_MVPP": f"{self.target_mvpp:.6g}",
            "$FIXED_CODE": str(int(self.fixed_code)),
            "$SWEEP_MVPP": f"{self.sweep_mvpp:.6g}",
            "$VGS_SHIFT_MV": f"{self.vgs_shift_mv:.6g}",
        }


def write_deck(folder, header, netlist, settings=Settings(), name="model", template=DECK):
    with open(template) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    for token, value in settings.tokens().items():
        body = body.replace(token, value)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(body)
    return path


def simulate(folder, header, netlist, settings=Settings(), name="model", template=DECK, timeout=300):
    deck = write_deck(folder, header, netlist, settings, name, template)
    log = os.path.join(folder, f"{name}.log")

    # ngspice's notes go to stderr while its records are buffered on stdout, so one file for
    # both can split a record around a note. The notes are appended after the records.
    with open(log, "w") as records, open(f"{log}.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=records,
                                stderr=notes, timeout=timeout)
    with open(f"{log}.err") as handle:
        notes = handle.read()
    with open(log, "a") as handle:
        handle.write(notes)
    os.remove(f"{log}.err")
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
    return text
