import importlib.util
import math
import os
import subprocess
import sys

from . import bench, figures, readout

# The quad's a(3,1) crosses zero in moderate inversion near 100 mVpp, so the model and the
# transistors are compared where the quad's own term dominates. Nearer the quad's cut-off
# edge a 10 mV move of Vov0 moves HRR3 by more than 3 dB. At 70 MHz the filter passes enough
# LO for code 3 to give 460 to 630 mVpp at the gates over the corners, where HRR3 is 20 to 23 dB.
LO_HZ = 70e6
CODE = 3
WINDOW = (0.2e-6, 0.4e-6)
VOV_SHIFT_MV = 10.0
BOUND_MARGIN_DB = 6.0
CHAIN_DECK = os.path.join(bench.ROOT, "benches", "agree.sp")
FFT = os.path.join(bench.ROOT, "benches", "fft.py")


def load_fft():
    spec = importlib.util.spec_from_file_location("fft", FFT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fft = load_fft()


def chain(folder, header, netlist):
    settings = bench.Settings(lo_hz=LO_HZ, fixed_code=CODE)
    text = bench.simulate(folder, header, netlist, settings, "agree", CHAIN_DECK, timeout=1800)
    if "done" not in text.split():
        raise RuntimeError("the chain transient did not reach its end")
    waves = fft.read_waveforms(os.path.join(folder, "agree.dat"))
    return fft.agree_figures(waves, *WINDOW, lo_hz=LO_HZ)


def model(folder, header, netlist, sweep_mvpp, shift_mv, kelvin):
    settings = bench.Settings(lo_hz=LO_HZ, fixed_code=CODE, sweep_mvpp=sweep_mvpp,
                              vgs_shift_mv=shift_mv)
    name = "model" if shift_mv == 0 else ("model_vov_up" if shift_mv > 0 else "model_vov_down")
    text = bench.simulate(folder, header, netlist, settings, name)
    return figures.evaluate(readout.parse(text), kelvin)


def compare(measured, nominal, up, down):
    """Figures of the agreement run from the chain's spectrum and three model runs."""
    # The chain's tones meet the LO at the phases of its own harmonics, so the model's figure
    # with those phases is compared. Its eq. 14 figure, at the worst phase, is printed too.
    if measured["hrr3_bound"]:
        raise ValueError(f"the chain's HRR3 ({measured['hrr3_db']:.1f} dB) lies within "
                         f"{BOUND_MARGIN_DB:g} dB of its floor ({measured['floor_db']:.1f} dBc)")
    results = {
        "hrr3_error_db": abs(nominal["hrr3_vector_db"] - measured["hrr3_db"]),
        "chain_hrr3_db": measured["hrr3_db"],
        "model_hrr3_db": nominal["hrr3_vector_db"],
        "model_hrr3_worst_phase_db": nominal["hrr3_db"],
        "model_quad_hrr3_db": nominal["quad_hrr3_db"],
        "chain_lo_amp_mvpp": measured["lo_amp_mvpp"],
        "model_lo_amp_mvpp": nominal["lo_amp_mvpp"],
        "floor_db": measured["floor_db"],
        "floor_margin_db": -measured["floor_db"] - measured["hrr3_db"],
        "chain_gain_db": measured["gain_db"],
        "model_gain_db": nominal["gain_db"],
        "gain_error_db": abs(nominal["gain_db"] - measured["gain_db"]),
        "vgs_up_mv": up["vgs_shift_mv"],
        "vgs_down_mv": down["vgs_shift_mv"],
        "hrr3_vov_up_db": up["hrr3_vector_db"],
        "hrr3_vov_down_db": down["hrr3_vector_db"],
        "hrr3_vov_move_db": max(abs(up["hrr3_vector_db"] - nominal["hrr3_vector_db"]),
                                abs(down["hrr3_vector_db"] - nominal["hrr3_vector_db"])),
    }
    broken = [name for name, value in results.items() if not math.isfinite(value)]
    if broken:
        raise ValueError(f"figures not finite: {', '.join(broken)}")
    return results


def main():
    try:
        folder, header, netlist, kelvin = bench.signoff_run()
        measured = chain(folder, header, netlist)
        amplitude = measured["lo_amp_mvpp"]
        runs = [model(folder, header, netlist, amplitude, shift, kelvin) for shift in (0.0, VOV_SHIFT_MV, -VOV_SHIFT_MV)]
        results = compare(measured, *runs)
    except (OSError, subprocess.SubprocessError, RuntimeError, ArithmeticError, ValueError,
            KeyError, readout.InputError, fft.BadInput) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    for name, value in {**results, "code": CODE, "lo_mhz": LO_HZ / 1e6}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
