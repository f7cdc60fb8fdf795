import math
from dataclasses import dataclass, field

POINTS = 11
IF_HZ = 5e6
EDGE_POINTS = (0, 5, 10)
HARMONIC_ORDERS = (1, 3, 5, 7)


class InputError(Exception):
    pass


@dataclass
class Inputs:
    lo_hz: float = None
    target_mvpp: float = None
    fixed_code: int = None
    code: int = None
    scans: list = field(default_factory=list)
    lo: dict = field(default_factory=dict)
    vgs: tuple = None
    shift_mv: float = None
    sweep: float = None
    pins: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    transfers: dict = field(default_factory=dict)
    densities: dict = field(default_factory=dict)
    drives: dict = field(default_factory=dict)
    if_drop: float = None

    @property
    def amplitude(self):
        """The LO's fundamental at gp/gn from the transient, V."""
        return abs(self.lo[1])

    @property
    def upper_hz(self):
        return self.lo_hz + IF_HZ

    def tone_hz(self, n):
        """RF frequency that the nth LO harmonic takes to the IF."""
        return n * self.lo_hz + IF_HZ


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value


RECORDS = {
    "lo_hz": 2, "target": 2, "fixed": 2, "scan": 3, "code": 2, "lo": 4, "shift": 2, "vgs": 4, "sweep": 2,
    "path": 6, "point": 7, "drive": 5, "ifdrop": 2, "done": 1,
}


def parse(text):
    inputs = Inputs()
    finished = False
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Error") or words[0] == "ERROR":
            raise InputError(f"line {line_number}: ngspice error: {line.strip()}")
        if words[0] not in RECORDS:
            continue
        try:
            if len(words) != RECORDS[words[0]]:
                raise ValueError("wrong number of fields")
            if words[0] == "lo_hz":
                inputs.lo_hz = number(words[1])
            elif words[0] == "target":
                inputs.target_mvpp = number(words[1])
            elif words[0] == "fixed":
                inputs.fixed_code = int(words[1])
            elif words[0] == "scan":
                inputs.scans.append((int(words[1]), number(words[2])))
            elif words[0] == "code":
                inputs.code = int(words[1])
            elif words[0] == "lo":
                inputs.lo[int(words[1])] = complex(number(words[2]), -number(words[3]))
            elif words[0] == "shift":
                inputs.shift_mv = number(words[1])
            elif words[0] == "vgs":
                inputs.vgs = (number(words[1]), number(words[2]), number(words[3]))
            elif words[0] == "sweep":
                inputs.sweep = number(words[1])
            elif words[0] == "path":
                frequency = number(words[1])
                inputs.pins[frequency] = complex(number(words[2]), number(words[3]))
                inputs.sources[frequency] = complex(number(words[4]), number(words[5]))
            elif words[0] == "point":
                key = (int(words[1]), number(words[2]))
                inputs.offsets[key] = number(words[3])
                inputs.transfers[key] = complex(number(words[4]), number(words[5]))
                inputs.densities[key] = number(words[6])
            elif words[0] == "drive":
                inputs.drives[(int(words[1]), number(words[2]))] = complex(number(words[3]), number(words[4]))
            elif words[0] == "ifdrop":
                inputs.if_drop = number(words[1])
            elif words[0] == "done":
                finished = True
        except ValueError as error:
            raise InputError(f"line {line_number}: garbled record '{line.strip()}': {error}") from None
    if not finished:
        raise InputError("the run did not reach its end")
    check(inputs)
    return inputs


def nearest(frequencies, wanted):
    """The stored frequency within 1 ppm of the wanted one; .ac prints its points rounded."""
    for frequency in frequencies:
        if abs(frequency - wanted) <= 1e-6 * wanted:
            return frequency
    return None


def check(inputs):
    if inputs.lo_hz is None or not 10e6 <= inputs.lo_hz <= 1e9:
        raise InputError(f"no valid LO frequency: {inputs.lo_hz}")
    if inputs.target_mvpp is None or inputs.fixed_code is None:
        raise InputError("the run's target amplitude or code setting is missing")
    if inputs.code is None or not 0 <= inputs.code <= 63:
        raise InputError(f"no valid attenuator code: {inputs.code}")
    levels = dict(inputs.scans)
    if inputs.code not in levels:
        raise InputError("the chosen code was never scanned")
    if inputs.fixed_code >= 0:
        if inputs.code != inputs.fixed_code:
            raise InputError(f"code {inputs.code} is not the fixed code {inputs.fixed_code}")
    else:
        best = min(levels, key=lambda code: abs(levels[code] - inputs.target_mvpp))
        if abs(levels[best] - inputs.target_mvpp) < abs(levels[inputs.code] - inputs.target_mvpp):
            raise InputError(f"code {inputs.code} is not the scanned code nearest "
                             f"{inputs.target_mvpp:g} mVpp ({best})")
    missing = [n for n in HARMONIC_ORDERS if n not in inputs.lo]
    if missing:
        raise InputError(f"LO harmonics missing: {missing}")
    if not 0.0025 < inputs.amplitude < 0.5:
        raise InputError(f"LO amplitude {inputs.amplitude * 2e3:.1f} mVpp is not a running LO")
    if inputs.vgs is None or inputs.shift_mv is None:
        raise InputError("the quad's gate-source voltage or its setting was not reported")
    moved_mv = 1e3 * (inputs.vgs[1] - inputs.vgs[0])
    if abs(moved_mv - inputs.shift_mv) > 0.5:
        raise InputError(f"the quad's gate-source voltage moved by {moved_mv:.2f} mV, not by the "
                         f"{inputs.shift_mv:g} mV set")
    if inputs.sweep is None or not 0.0025 < inputs.sweep < 0.5:
        raise InputError(f"no valid sweep amplitude: {inputs.sweep}")
    for frequency in [inputs.tone_hz(n) for n in (0, *HARMONIC_ORDERS)]:
        stored = nearest(inputs.sources, frequency)
        if stored is None:
            raise InputError(f"RF path missing at {frequency:g} Hz")
        inputs.sources[frequency] = inputs.sources[stored]
        inputs.pins[frequency] = inputs.pins[stored]
    drives = {}
    for k in range(POINTS):
        stored = {frequency: value for (point, frequency), value in inputs.drives.items() if point == k}
        for n in (0, *HARMONIC_ORDERS):
            frequency = nearest(stored, inputs.tone_hz(n))
            if frequency is None:
                raise InputError(f"quad source drive missing at offset {k}, {inputs.tone_hz(n):g} Hz")
            drives[(k, n)] = stored[frequency]
    inputs.drives = drives
    rekeyed = {}
    for (k, frequency), value in list(inputs.offsets.items()):
        for wanted in (IF_HZ, inputs.upper_hz):
            if abs(frequency - wanted) <= 1e-6 * wanted:
                rekeyed[(k, frequency)] = (k, wanted)
    for old, new in rekeyed.items():
        for table in (inputs.offsets, inputs.transfers, inputs.densities):
            table[new] = table.pop(old)
    wanted = [(k, IF_HZ) for k in range(POINTS)] + [(k, inputs.upper_hz) for k in EDGE_POINTS]
    missing = [key for key in wanted if key not in inputs.offsets]
    if missing:
        raise InputError(f"quad sweep points missing: {missing}")
    offsets = [inputs.offsets[(k, IF_HZ)] for k in range(POINTS)]
    if any(later >= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise InputError("gate offsets do not fall from +A to -A")
    if abs(offsets[0] - inputs.sweep) > 0.05 * inputs.sweep:
        raise InputError(f"gate offset {offsets[0]:.4g} V does not reach the sweep amplitude {inputs.sweep:.4g} V")
    if inputs.if_drop is None or not 0 < inputs.if_drop < 1.5:
        raise InputError(f"no valid IF bias drop: {inputs.if_drop}")
    if any(density <= 0 for density in inputs.densities.values()):
        raise InputError("a noise density is not positive")
