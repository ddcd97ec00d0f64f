"""Prints a bench's figures as 'name = value' from the raw files that its deck wrote.

Run after the deck, in the bench's run folder ($SIGNOFF_DIR) or the folder given with --dir:
    python3 -m hosbiq.figures ac|tone|tone_offset|fold_current|noise|stability|startup
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

TONE_HZ = 4e6
NOISE_BAND_HZ = (1e3, 200e6)
REJECTION_HZ = 200e6


def response(plot):
    return plot["v(out)"] / plot["v(drive)"]


def ac(folder):
    plot = raw.find(raw.read(folder / "ac.raw"), "AC Analysis")
    frequency, transfer = plot.scale.real, response(plot)
    f0, q = measure.fit_biquad(frequency, transfer)
    return {
        "dc_gain_db": measure.check_dc_gain(frequency, transfer),
        "f0_mhz": f0 / 1e6,
        "q": q,
        "peaking_db": measure.peaking_db(frequency, transfer),
        "rejection_200m_db": measure.rejection_db(frequency, transfer, REJECTION_HZ),
    }


def tone_offset(folder):
    """The tone from the operating point: THD and gain."""
    plot = raw.find(raw.read(folder / "tone.raw"), "Transient Analysis")
    time = plot.scale.real
    output, source = plot["v(out)"].real, plot["v(in)"].real
    measure.check_dc_follow(time, output, source, TONE_HZ)
    return {
        "thd_db": measure.thd_db(time, output, TONE_HZ),
        "gain_db": measure.tone_gain_db(time, output, source, TONE_HZ),
        "thd_in_db": measure.thd_db(time, source, TONE_HZ),
    }


def tone(folder):
    """THD from the operating point, and the gain after power-up that the function rows read."""
    figures = tone_offset(folder)
    figures["gain_op_db"] = figures.pop("gain_db")
    plot = raw.find(raw.read(folder / "power_up.raw"), "Transient Analysis")
    time = plot.scale.real
    figures["gain_db"] = measure.tone_gain_db(time, plot["v(out)"].real, plot["v(in)"].real, TONE_HZ)
    return figures


def fold_current(folder):
    plot = raw.find(raw.read(folder / "fold_current.raw"), "Transient Analysis")
    time = plot.scale.real
    window = time >= time[-1] - 2e-6
    branch = {side: np.abs(plot[f"i(@m.xdut.xota2.xm{side}.msky130_fd_pr__{kind}[id])"].real[window])
              for side, kind in (("f1", "pfet_01v8"), ("f2", "pfet_01v8"), ("m2", "nfet_01v8"))}
    output = branch["f2"] - branch["m2"]
    signal = float(np.max(np.abs(output - output.mean())))
    least = float(min(branch["f1"].min(), branch["f2"].min()))
    return {
        "fold_least_ua": least * 1e6,
        "fold_mean_ua": float(branch["f1"].mean()) * 1e6,
        "signal_peak_ua": signal * 1e6,
        "fold_ratio": least / signal,
        "thd_db": measure.thd_db(time, plot["v(out)"].real, TONE_HZ),
    }


def noise(folder):
    plots = raw.read(folder / "noise.raw")
    transfer_plot = raw.find(plots, "AC Analysis")
    gain = measure.check_dc_gain(transfer_plot.scale.real, response(transfer_plot))
    spectrum = raw.find(plots, "Noise Spectral Density")
    frequency = spectrum.scale.real
    density = np.abs(spectrum["onoise_spectrum"])
    total = measure.integrated_noise(frequency, density, *NOISE_BAND_HZ)
    return {"dc_gain_db": gain, "out_uvrms": total * 1e6}


def follower_loop(voltage, current, name):
    """A follower's loop gain from the double injection's two runs, its phase margin and unity-gain frequency."""
    loop = measure.loop_gain_tian(
        (voltage[f"v({name}_out)"], voltage[f"v({name}_inn)"]),
        (-current[f"i(vprobe_{name})"], np.ones(len(current.scale))))
    margin, frequency = measure.phase_margin(voltage.scale.real, loop)
    return loop, margin, frequency


def stability(folder):
    figures = {}
    plots = raw.read(folder / "stability.raw")
    runs = [plot for plot in plots if plot.name.lower().startswith("ac analysis")]
    if len(runs) != 4:
        raise raw.RawError(f"stability.raw holds {len(runs)} AC plots, not 4 (two runs for each follower)")
    margins, unity = [], []
    for name, (voltage, current) in zip(("w1", "w2"), (runs[0:2], runs[2:4])):
        loop, margin, frequency = follower_loop(voltage, current, name)
        margins.append(margin)
        unity.append(frequency)
        figures[f"{name}_loop_gain_dc"] = float(np.abs(loop[0]))
    # one pm_deg line per follower: every printed value is judged
    return figures | {"pm_deg": margins, "ugf_mhz": [frequency / 1e6 for frequency in unity]}


def inner(plot, path):
    """An inner net of the filter by its schematic path, or by its flat name in an extracted netlist (x1.n as x1_n)."""
    if path in plot:
        return plot[path]
    top, _, rest = path[2:-1].partition(".")
    flat = f"v({top}.{rest.replace('.', '_')})"
    if flat in plot:
        return plot[flat]
    return plot[path]


# The deck dips the supply only in its fastest ramp's instance, after the main start-up.
DIP_CASES = ("dip_zero", "dip_low")
DIP_RAMP_S = 50e-9


def supply_return(time, supply):
    """End of the last rise of the supply to its final value: the end of a ramp, or of a dip's return."""
    if supply[-1] <= 0:
        raise measure.MeasureError("the supply never rose")
    low = np.nonzero(supply < 0.999 * supply[-1])[0]
    if not len(low):
        raise measure.MeasureError("the supply never dipped or ramped")
    return float(time[low[-1] + 1])


def settle_after_supply(plot, reference):
    time = plot.scale.real
    return_time = supply_return(time, plot["v(vdd)"].real)
    bias = inner(plot, "v(xdut.xbias.rb)").real
    return measure.settle_time(time, bias, reference, return_time), bias, return_time


def startup(folder):
    operating = raw.find(raw.read(folder / "op.raw"), "Operating Point")
    reference = float(inner(operating, "v(xdut.xbias.rb)")[0].real)
    plot = raw.find(raw.read(folder / "startup.raw"), "Transient Analysis")
    settle, bias, ramp_end = settle_after_supply(plot, reference)
    settles = [settle]
    if ramp_end < DIP_RAMP_S:
        for case in DIP_CASES:
            dip = raw.find(raw.read(folder / f"{case}.raw"), "Transient Analysis")
            settles.append(settle_after_supply(dip, reference)[0])
    time = plot.scale.real
    current = -plot["i(vsupply)"].real
    tail = time >= time[-1] - 200e-9
    return {
        "settle_us": [each * 1e6 for each in settles],
        "idd_ma": float(np.mean(current[tail])) * 1e3,
        "rb_reference_mv": reference * 1e3,
        "rb_final_mv": float(bias[-1]) * 1e3,
    }


BENCHES = {"ac": ac, "tone": tone, "tone_offset": tone_offset, "fold_current": fold_current, "noise": noise, "stability": stability, "startup": startup}


def print_figures(figures):
    """Prints each figure as 'name = value', a list as one line per value."""
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")


def run_bench(benches, description, argv=None):
    """Runs the figures of the bench named on the command line from its run folder; 1 where they can't be read."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    arguments = parser.parse_args(argv)
    try:
        figures = benches[arguments.bench](arguments.dir)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"Error: {arguments.bench}: {error}")
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    return run_bench(BENCHES, __doc__.split("\n")[0], argv)


if __name__ == "__main__":
    sys.exit(main())
