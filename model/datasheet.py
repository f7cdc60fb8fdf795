import csv
import math
import os
import subprocess
import sys

from . import bench, figures, readout

FLO_MHZ = (100, 150, 200, 250, 300, 350, 400, 450, 500)
AMPLITUDE_MVPP = (50, 75, 85, 100, 115, 125, 150, 175, 200)
LO_BAND_MVPP = (85, 115)
COLUMNS = ("sweep", "lo_mhz", "target_mvpp", "code", "lo_amp_mvpp", "sweep_mvpp", "in_band",
           "hrr3_db", "hrr5_db", "hrr7_db", "hrr_min_db", "gain_db", "nf_dsb_db")


def run(folder, header, netlist, kelvin, name, settings):
    text = bench.simulate(folder, header, netlist, settings, name)
    results = figures.evaluate(readout.parse(text), kelvin)
    broken = [key for key, value in results.items() if not math.isfinite(value)]
    if broken:
        raise ValueError(f"{name}: figures not finite: {', '.join(broken)}")
    return results


def row(sweep, settings, results):
    amplitude = results["lo_amp_mvpp"]
    return {
        "sweep": sweep,
        "lo_mhz": settings.lo_hz / 1e6,
        "target_mvpp": settings.target_mvpp,
        "code": int(results["code"]),
        "lo_amp_mvpp": amplitude,
        "sweep_mvpp": results["sweep_mvpp"],
        "in_band": int(LO_BAND_MVPP[0] <= amplitude <= LO_BAND_MVPP[1]),
        **{key: results[key] for key in ("hrr3_db", "hrr5_db", "hrr7_db", "hrr_min_db", "gain_db", "nf_dsb_db")},
    }


def main():
    try:
        folder, header, netlist, kelvin = bench.signoff_run()
        rows = []

        # LO FREQUENCY
        # The code is searched for 100 mVpp at each frequency, as the calibration would. Where
        # no code reaches the band, the nearest code's own amplitude is used.
        for mhz in FLO_MHZ:
            settings = bench.Settings(lo_hz=mhz * 1e6)
            rows.append(row("flo", settings, run(folder, header, netlist, kelvin, f"flo_{mhz}", settings)))

        # LO AMPLITUDE
        # At 200 MHz the quad is swept at each amplitude. The code nearest that amplitude sets
        # the LO's own harmonics, scaled to the amplitude where no code reaches it.
        for mvpp in AMPLITUDE_MVPP:
            settings = bench.Settings(target_mvpp=mvpp, sweep_mvpp=mvpp)
            rows.append(row("amplitude", settings, run(folder, header, netlist, kelvin, f"amplitude_{mvpp}", settings)))
    except (OSError, subprocess.SubprocessError, RuntimeError, ArithmeticError, ValueError,
            readout.InputError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "datasheet.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    for entry in rows:
        tag = f"f{entry['lo_mhz']:.0f}" if entry["sweep"] == "flo" else f"a{entry['sweep_mvpp']:.0f}"
        for key in ("code", "lo_amp_mvpp", "hrr_min_db", "gain_db", "nf_dsb_db"):
            print(f"{tag}_{key} = {entry[key]:.6g}")
    band = [entry["lo_mhz"] for entry in rows if entry["sweep"] == "flo" and entry["in_band"]]
    print(f"band_points = {len(band)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
