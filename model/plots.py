import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
COMMAND = "make datasheet (python3 -m model.datasheet, then python3 -m model.plots)"


def read(folder):
    tables = {}
    for corner in CORNERS:
        paths = glob.glob(os.path.join(folder, corner, "**", "datasheet.csv"), recursive=True)
        if len(paths) != 1:
            raise FileNotFoundError(f"expected one datasheet.csv for {corner} under {folder}, found {len(paths)}")
        with open(paths[0]) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise ValueError(f"{paths[0]} is empty")
        tables[corner] = [{key: (value if key == "sweep" else float(value)) for key, value in entry.items()}
                          for entry in rows]
    return tables


def source_line(revision):
    return f"Model, extracted core, {COMMAND}, commit {revision}"


def finish(figure, path, revision, note):
    figure.text(0.01, 0.01, f"{source_line(revision)}. {note}", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def band_spans(axis, rows, colour):
    for entry in rows:
        if entry["in_band"]:
            axis.axvspan(entry["lo_mhz"] - 25, entry["lo_mhz"] + 25, color=colour, alpha=0.06, lw=0)


def plot_amplitude(tables, path, revision):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, order in zip(axes, (3, 5, 7)):
        for corner, rows in tables.items():
            points = [entry for entry in rows if entry["sweep"] == "amplitude"]
            axis.plot([entry["sweep_mvpp"] for entry in points], [entry[f"hrr{order}_db"] for entry in points],
                      "o-", ms=3, color=COLOURS[corner], label=corner)
        axis.axvspan(85, 115, color="grey", alpha=0.15, lw=0)
        axis.axhline(30, color="black", lw=0.8, ls="--")
        axis.set_title(f"HRR{order} at 200 MHz")
        axis.set_xlabel("LO at the gates (mVpp)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB")
    axes[0].legend(fontsize=8)
    finish(figure, path, revision, "Grey: the calibrated window, dashed: the 30 dB row.")


def plot_frequency(tables, path, revision):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    for corner, rows in tables.items():
        points = [entry for entry in rows if entry["sweep"] == "flo"]
        frequencies = [entry["lo_mhz"] for entry in points]
        axes[0].plot(frequencies, [entry["gain_db"] for entry in points], "o-", ms=3, color=COLOURS[corner], label=corner)
        axes[1].plot(frequencies, [entry["nf_dsb_db"] for entry in points], "o-", ms=3, color=COLOURS[corner], label=corner)
        for axis in axes:
            band_spans(axis, points, COLOURS[corner])
    axes[0].axhline(-4, color="black", lw=0.8, ls="--")
    axes[1].axhline(26, color="black", lw=0.8, ls="--")
    axes[0].set_title("Conversion gain at the searched code")
    axes[1].set_title("DSB NF estimate at the searched code")
    for axis in axes:
        axis.set_xlabel("fLO (MHz)")
        axis.set_ylabel("dB")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    finish(figure, path, revision, "Shading: frequencies where a code lands in 85 to 115 mVpp.")


def plot_band(tables, path, revision):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    for corner, rows in tables.items():
        points = [entry for entry in rows if entry["sweep"] == "flo"]
        frequencies = [entry["lo_mhz"] for entry in points]
        axes[0].plot(frequencies, [entry["lo_amp_mvpp"] for entry in points], "o-", ms=3, color=COLOURS[corner], label=corner)
        axes[1].plot(frequencies, [entry["hrr_min_db"] for entry in points], "o-", ms=3, color=COLOURS[corner], label=corner)
    axes[0].axhspan(85, 115, color="grey", alpha=0.15, lw=0)
    axes[1].axhline(30, color="black", lw=0.8, ls="--")
    axes[0].set_title("LO at the gates, code searched for 100 mVpp")
    axes[0].set_ylabel("mVpp")
    axes[1].set_title("Lowest of HRR3, HRR5, HRR7 at that code")
    axes[1].set_ylabel("dB")
    for axis in axes:
        axis.set_xlabel("fLO (MHz)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    finish(figure, path, revision, "Grey: the calibrated window, 85 to 115 mVpp.")


def revision_of(folder):
    """The commit that the sweeps ran on, as make datasheet recorded it."""
    with open(os.path.join(folder, "revision")) as handle:
        revision = handle.read().strip()
    if not revision:
        raise ValueError(f"{folder}/revision is empty")
    return revision


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.plots RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        tables = read(argv[1])
        revision = revision_of(argv[1])
        plot_amplitude(tables, os.path.join(argv[2], "datasheet_hrr_amplitude.png"), revision)
        plot_frequency(tables, os.path.join(argv[2], "datasheet_gain_nf.png"), revision)
        plot_band(tables, os.path.join(argv[2], "datasheet_band.png"), revision)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
