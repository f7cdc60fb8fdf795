"""RC ladder from the interpolator to the quad gates, for the LO level budget."""
import argparse
import os
import sys

import numpy as np

INTERP_R = 980.0        # Thevenin R of one interpolator output
INTERP_MVPP = 3.8e3     # its open-circuit differential fundamental at 1.8 V
CC = 3.3e-12
RB = 2.8e3
GATE_TODAY = 2.3e-12    # quad 0.84 pF and D1 1.45 pF a side
GATE_HALF_D1 = 1.57e-12
HD7_INTERP_DBC = -16.9  # the 5:7:5 sum passes the 7th at 1/7

# R, C, gate MOS capacitance and supply at the two ends of the corners
SLOW = dict(r=1.15, c=1.08, g=1.05, v=0.95)
FAST = dict(r=0.87, c=0.93, g=0.92, v=1.05)


def gate_transfer(f, source_r, sections, cc=CC, cg=GATE_TODAY, rb=RB):
    """V(gate) / V(source, open circuit) through source_r, the (R, C) sections and Cc."""
    s = 2j * np.pi * f
    z_gate = 1 / (s * cg + 1 / rb)
    z_node = 1 / (s * cc) + z_gate
    ratio = z_gate / z_node
    for r, c in reversed(sections):
        z_shunt = 1 / (s * c + 1 / z_node)
        ratio = ratio * z_shunt / (r + z_shunt)
        z_node = r + z_shunt
    return ratio * z_node / (source_r + z_node)


def at_corner(f, source_r, sections, cg, corner):
    scaled = [(r * corner['r'], c * corner['c']) for r, c in sections]
    return abs(gate_transfer(f, source_r * corner['r'], scaled, CC * corner['c'], cg * corner['g']))


def budget(source_r, sections, cg, band_low, band_top):
    """Level at the band's top (slow corner) and LO HD7 at the band's bottom (fast corner)."""
    level = INTERP_MVPP * SLOW['v'] * at_corner(band_top, source_r, sections, cg, SLOW)
    hd7 = HD7_INTERP_DBC + 20 * np.log10(at_corner(7 * band_low, source_r, sections, cg, FAST)
                                         / at_corner(band_low, source_r, sections, cg, FAST))
    return level, hd7


def best_ladder(poles, cg, band_low, band_top, source_r=INTERP_R, hd7_max=-47.0, tries=20000,
                steps=4000, restarts=5, seed=1):
    """Most level at the band's top with HD7 held at its bottom: a random start, then a walk.

    Each of the best few starts walks by random factors on every value, narrowing as it goes,
    and keeps every move that raises the level without passing hd7_max.
    """
    rng = np.random.default_rng(seed)
    low = np.log([1.0, 0.01e-12] * poles)
    high = np.log([3000.0, 10e-12] * poles)

    def score(log_values):
        values = np.exp(log_values)
        sections = list(zip(values[0::2], values[1::2]))
        level, hd7 = budget(source_r, sections, cg, band_low, band_top)
        return (level if hd7 <= hd7_max else 0.0), hd7, sections

    starts = []
    for _ in range(tries):
        candidate = low + (high - low) * rng.random(2 * poles)
        level = score(candidate)[0]
        if level > 0:
            starts.append((level, candidate))
    starts.sort(key=lambda item: -item[0])
    best = (0.0, None, None)
    for _, start in starts[:restarts]:
        position, result = start, score(start)
        for step in range(steps):
            width = 0.3 * (1 - step / steps) + 0.005
            candidate = np.clip(position + width * rng.normal(size=2 * poles), low, high)
            trial = score(candidate)
            if trial[0] > result[0]:
                position, result = candidate, trial
        if result[0] > best[0]:
            best = result
    return best
    for step in range(steps):
        width = 0.5 * (1 - step / steps) + 0.01
        candidate = best_log.copy()
        index = rng.integers(2 * poles)
        candidate[index] = np.clip(candidate[index] + width * rng.normal(), low[index], high[index])
        result = score(candidate)
        if result[0] > best[0]:
            best_log, best = candidate, result
    return best

def two_pole_magnitude(f, highpass, pole_low, pole_high):
    return ((f / highpass) / np.sqrt(1 + (f / highpass) ** 2)
            / np.sqrt((1 + (f / pole_low) ** 2) * (1 + (f / pole_high) ** 2)))


def fit_poles(f, magnitude, f_max=1.5e9):
    """Gate high-pass and two low-pass poles that fit |V(gate)| in log magnitude."""
    f = np.asarray(f, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if f.ndim != 1 or f.shape != magnitude.shape or len(f) < 20:
        raise ValueError('the record needs matching frequency and magnitude columns, 20 points or more')
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError('the record has a zero, negative or missing magnitude, or frequencies out of order')
    keep = f <= f_max
    f, log_mag = f[keep], np.log(magnitude[keep])
    best = None
    for highpass in np.geomspace(1e6, 30e6, 31):
        for pole_low in np.geomspace(5e6, 1e9, 121):
            pole_high = np.geomspace(pole_low, 5e9, 121)[:, None]
            model = np.log(two_pole_magnitude(f[None, :], highpass, pole_low, pole_high))
            gain = np.mean(log_mag - model, axis=1, keepdims=True)
            error = np.sqrt(np.mean((log_mag - model - gain) ** 2, axis=1))
            index = int(np.argmin(error))
            if best is None or error[index] < best[0]:
                best = (error[index], highpass, pole_low, float(pole_high[index, 0]))
    error, highpass, pole_low, pole_high = best
    return dict(highpass_hz=highpass, pole_low_hz=pole_low, pole_high_hz=pole_high,
                fit_rms_db=20 * error / np.log(10))


def read_record(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise ValueError(f'{path}: expected frequency and magnitude columns')
    return data[:, 0], data[:, 1]


def print_fits(names):
    folder = os.environ.get('SIGNOFF_DIR', '.')
    for name in names:
        tag = os.path.splitext(os.path.basename(name))[0].split('_')[-1]
        result = fit_poles(*read_record(os.path.join(folder, name)))
        # The high-pass term only shapes the fit below 20 MHz: with p3 driven through the
        # ladder it is not the gate network's own corner, so it is not printed.
        for key in ('pole_low', 'pole_high'):
            print(f'{key}_{tag}_mhz = {result[key + "_hz"] / 1e6:.2f}')
        print(f'fit_rms_{tag}_db = {result["fit_rms_db"]:.3f}')


def main():
    if len(sys.argv) > 1 and sys.argv[1] == 'fit':
        if len(sys.argv) < 3:
            sys.exit('usage: python3 -m model.ladder fit RECORD...')
        print_fits(sys.argv[2:])
        return
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--top', type=float, default=500e6)
    parser.add_argument('--tries', type=int, default=20000)
    args = parser.parse_args()
    print('source_ohm poles gate_pf band_ratio level_mvpp hd7_dbc sections (ohm, pF)')
    for source_r in (INTERP_R, 650.0, 490.0):
        for poles in (2, 3):
            for cg in (GATE_TODAY, GATE_HALF_D1):
                for ratio in (1.55, 1.3):
                    level, hd7, sections = best_ladder(poles, cg, args.top / ratio, args.top,
                                                       source_r, tries=args.tries)
                    text = ' '.join(f'{r:.0f},{c * 1e12:.3f}' for r, c in sections)
                    print(f'{source_r:.0f} {poles} {cg * 1e12:.2f} {ratio} {level:.1f} {hd7:.1f} {text}')


if __name__ == '__main__':
    main()
