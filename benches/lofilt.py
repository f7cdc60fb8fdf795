"""Pole fit and 200 mVpp reach from the lofilt sweeps."""
import os

import numpy as np

EDGES_MHZ = [(100, 156), (148, 236), (224, 345), (328, 500)]
LEVELS_MVPP = {"": 200 * 10 ** (1.5 / 20), "_bare": 200}  # 200 mVpp with three 0.5 dB codes, and bare


def model(f, log_params):
    highpass, *poles = np.exp(log_params)
    magnitude = (f / highpass) / np.sqrt(1 + (f / highpass) ** 2)
    for pole in poles:
        magnitude = magnitude / np.sqrt(1 + (f / pole) ** 2)
    return np.log(magnitude)


def error(f, log_mag, log_params):
    # Every low-pass pole is held above 2.5 times the high-pass to keep the two apart
    if np.any(log_params[1:] < log_params[0] + np.log(2.5)):
        return 1e3
    residual = log_mag - model(f, log_params)
    return np.sqrt(np.mean((residual - residual.mean()) ** 2))


def simplex(cost, start, steps=3000, scale=0.5):
    """Nelder-Mead on log frequencies, a fixed number of steps."""
    points = [start] + [start + scale * np.eye(len(start))[i] for i in range(len(start))]
    values = [cost(p) for p in points]
    for _ in range(steps):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_poles(f, level, f_max=2e9):
    """Gate high-pass and three real poles fitting |V(gate)| in log magnitude, several starts."""
    keep = f <= f_max
    f, log_mag = f[keep], np.log(level[keep])
    best = None
    peak = int(np.argmax(log_mag))
    middle = f[peak + int(np.argmax(log_mag[peak:] < log_mag[peak] - np.log(2)))]
    for spread in (1.5, 2.5, 4.0):
        start = np.log([5e6, middle / spread, middle, middle * spread])
        params, value = simplex(lambda p: error(f, log_mag, p), start)
        if best is None or value < best[1]:
            best = (params, value)
    params, value = best
    poles = np.sort(np.exp(params[1:]))
    return poles, 20 * value / np.log(10)


def hd7_dbc(f, level, lo_hz):
    """LO HD7 at the gates from the filter's .ac: the phases' 7th is a seventh of their
    fundamental, and the 5:7:5 sum passes it as it passes the fundamental."""
    at = lambda hz: np.interp(np.log(hz), np.log(f), level)
    return 20 * np.log10(at(7 * lo_hz) / at(lo_hz) / 7)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst_hd7 = -np.inf
    lowest_top = np.inf
    for band, (bottom, top) in enumerate(EDGES_MHZ):
        data = np.loadtxt(os.path.join(folder, f"lofilt_b{band}.txt"), ndmin=2)
        f, level = data[:, 0], data[:, 1]
        if f[0] > bottom * 1e6 or f[-1] < 7 * top * 1e6:
            raise SystemExit(f"lofilt.py: band {band}'s sweep does not reach 7 times its top")
        hd7 = hd7_dbc(f, level, bottom * 1e6)
        print(f"hd7_bottom_b{band}_dbc = {hd7:.2f}")
        worst_hd7 = max(worst_hd7, hd7)
        lowest_top = min(lowest_top, float(np.interp(np.log(top * 1e6), np.log(f), level)))
        poles, rms = fit_poles(f, level)
        for index, pole in enumerate(poles, start=1):
            print(f"pole{index}_b{band}_mhz = {pole / 1e6:.1f}")
        print(f"fit_rms_b{band}_db = {rms:.3f}")

        # Highest LO in the band that still reaches the level, 0 where none does
        grid = np.linspace(bottom, top, 200) * 1e6
        in_band = np.interp(np.log(grid), np.log(f), level)
        for suffix, target in LEVELS_MVPP.items():
            reached = grid[in_band >= target]
            highest = reached.max() / 1e6 if len(reached) else 0.0
            print(f"top200{suffix}_b{band}_mhz = {highest:.1f}")
    print(f"hd7_worst_dbc = {worst_hd7:.2f}")
    print(f"level_top_min_mvpp = {lowest_top:.2f}")


if __name__ == "__main__":
    main()
