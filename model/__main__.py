import math
import subprocess
import sys

from . import bench, figures, readout


def main(argv):
    try:
        if len(argv) == 2:
            with open(argv[1]) as handle:
                text = handle.read()
        else:
            folder = bench.required("SIGNOFF_DIR")
            text = bench.simulate(folder, bench.required("SIGNOFF_HEADER"), bench.required("SIGNOFF_NETLIST"))
        kelvin = float(bench.required("SIGNOFF_TEMP")) + 273.15
        inputs = readout.parse(text)
        results = figures.evaluate(inputs, kelvin)
        broken = [name for name, value in results.items() if not math.isfinite(value)]
        if broken:
            raise ValueError(f"figures not finite: {', '.join(broken)}")
    except (OSError, subprocess.SubprocessError, RuntimeError, ArithmeticError, ValueError,
            readout.InputError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print("nf_dsb_db is an estimate from .noise with the aliasing factor, not a periodic noise analysis")
    return 0


sys.exit(main(sys.argv))
