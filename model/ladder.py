"""RC ladder from the interpolator to the quad gates, for the LO level budget."""
import argparse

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


def best_ladder(poles, cg, band_low, band_top, source_r=INTERP_R, hd7_max=-47.0, tries=40000, seed=1):
    """Random search for the most level at the band's top with HD7 held at the bottom."""
    rng = np.random.default_rng(seed)
    low = np.log([1.0, 0.05e-12] * poles)
    high = np.log([3000.0, 10e-12] * poles)
    best = (0.0, None, None)
    for _ in range(tries):
        values = np.exp(low + (high - low) * rng.random(2 * poles))
        sections = list(zip(values[0::2], values[1::2]))
        level, hd7 = budget(source_r, sections, cg, band_low, band_top)
        if hd7 <= hd7_max and level > best[0]:
            best = (level, hd7, sections)
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--top', type=float, default=500e6)
    parser.add_argument('--tries', type=int, default=40000)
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
