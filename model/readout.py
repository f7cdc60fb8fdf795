import math
from dataclasses import dataclass, field

POINTS = 11
IF_HZ = 5e6
LO_HZ = 200e6
PATH_HZ = (5e6, 205e6, 605e6, 1005e6, 1405e6)
EDGE_POINTS = (0, 5, 10)


class InputError(Exception):
    pass


@dataclass
class Inputs:
    code: int = None
    scans: list = field(default_factory=list)
    lo: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    transfers: dict = field(default_factory=dict)
    densities: dict = field(default_factory=dict)
    if_drop: float = None

    @property
    def amplitude(self):
        return abs(self.lo[1])


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value


def parse(text):
    inputs = Inputs()
    finished = False
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Error") or words[0] == "ERROR":
            raise InputError(f"line {line_number}: ngspice error: {line.strip()}")
        try:
            if words[0] == "scan" and len(words) == 3:
                inputs.scans.append((int(words[1]), number(words[2])))
            elif words[0] == "code" and len(words) == 2:
                inputs.code = int(words[1])
            elif words[0] == "lo" and len(words) == 4:
                inputs.lo[int(words[1])] = complex(number(words[2]), -number(words[3]))
            elif words[0] == "path" and len(words) == 6:
                frequency = number(words[1])
                inputs.pins[frequency] = complex(number(words[2]), number(words[3]))
                inputs.sources[frequency] = complex(number(words[4]), number(words[5]))
            elif words[0] == "point" and len(words) == 7:
                key = (int(words[1]), number(words[2]))
                inputs.offsets[key] = number(words[3])
                inputs.transfers[key] = complex(number(words[4]), number(words[5]))
                inputs.densities[key] = number(words[6])
            elif words[0] == "ifdrop" and len(words) == 2:
                inputs.if_drop = number(words[1])
            elif words[0] == "done" and len(words) == 1:
                finished = True
            elif words[0] in ("scan", "code", "lo", "path", "point", "ifdrop", "done"):
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise InputError(f"line {line_number}: garbled record '{line.strip()}': {error}") from None
    if not finished:
        raise InputError("the run did not reach its end")
    check(inputs)
    return inputs


def check(inputs):
    if inputs.code is None or not 0 <= inputs.code <= 63:
        raise InputError(f"no valid attenuator code: {inputs.code}")
    levels = dict(inputs.scans)
    if inputs.code not in levels:
        raise InputError("the chosen code was never scanned")
    nearest = min(levels, key=lambda code: abs(levels[code] - 100))
    if abs(levels[nearest] - 100) < abs(levels[inputs.code] - 100):
        raise InputError(f"code {inputs.code} is not the scanned code nearest 100 mVpp ({nearest})")
    missing = [n for n in (1, 3, 5, 7) if n not in inputs.lo]
    if missing:
        raise InputError(f"LO harmonics missing: {missing}")
    if not 0.01 < inputs.amplitude < 0.2:
        raise InputError(f"LO amplitude {inputs.amplitude * 2e3:.1f} mVpp is not a running LO")
    missing = [frequency for frequency in PATH_HZ if frequency not in inputs.sources]
    if missing:
        raise InputError(f"RF path missing at {missing} Hz")
    wanted = [(k, IF_HZ) for k in range(POINTS)] + [(k, LO_HZ + IF_HZ) for k in EDGE_POINTS]
    missing = [key for key in wanted if key not in inputs.offsets]
    if missing:
        raise InputError(f"quad sweep points missing: {missing}")
    offsets = [inputs.offsets[(k, IF_HZ)] for k in range(POINTS)]
    if any(later >= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise InputError("gate offsets do not fall from +A to -A")
    if abs(offsets[0] - inputs.amplitude) > 0.05 * inputs.amplitude:
        raise InputError(f"gate offset {offsets[0]:.4g} V does not reach the LO amplitude {inputs.amplitude:.4g} V")
    if inputs.if_drop is None or not 0 < inputs.if_drop < 1.5:
        raise InputError(f"no valid IF bias drop: {inputs.if_drop}")
    if any(density <= 0 for density in inputs.densities.values()):
        raise InputError("a noise density is not positive")
