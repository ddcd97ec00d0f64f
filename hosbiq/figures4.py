"""Prints a Hosbiq4 bench's figures as 'name = value' from the raw files that its deck wrote.

Run after the deck, in the bench's run folder ($SIGNOFF_DIR) or the folder given with --dir:
    python3 -m hosbiq.figures4 ac|tone|tone_section|noise|stability|startup|supply|wake
"""
import sys

import numpy as np

from . import cascade, measure, raw
from .figures import follower_loop, inner, noise, run_bench

F0_HZ = 40e6
TONE_HZ = 4e6
WAKE_HZ = 20e6
FOLLOWERS = ("w1a", "w2a", "w1b", "w2b")


def nominal(code):
    return F0_HZ / (1 + code)


def ac(folder):
    runs = [plot for plot in raw.read(folder / "ac.raw") if plot.name.lower().startswith("ac analysis")]
    if not runs:
        raise raw.RawError("ac.raw holds no AC plot")
    figures = {"peaking_db": [], "rejection_5f0_db": [], "ratio_error_pct": []}
    poles = []
    for code, plot in enumerate(runs):
        frequency = plot.scale.real
        transfer = plot["v(out)"] / plot["v(drive)"]
        if "v(xdut.mid)" not in plot:
            raise raw.RawError("ac.raw holds no v(xdut.mid), which each section's fit needs")
        first = plot["v(xdut.mid)"] / plot["v(drive)"]
        # each section on its own response: the fourth-order fit trades the low-Q section against its delay
        (fa, qa), (fb, qb) = cascade.fit_sections(frequency, first, plot["v(out)"] / plot["v(xdut.mid)"])
        poles.append((fa, fb))
        figures[f"f3db_c{code}_mhz"] = cascade.corner_frequency(frequency, transfer) / 1e6
        figures[f"fa_c{code}_mhz"], figures[f"qa_c{code}"] = fa / 1e6, qa
        figures[f"fb_c{code}_mhz"], figures[f"qb_c{code}"] = fb / 1e6, qb
        figures["peaking_db"].append(measure.peaking_db(frequency, transfer))
        figures["rejection_5f0_db"].append(measure.rejection_db(frequency, transfer, 5 * nominal(code)))
        figures[f"peaking_a_c{code}_db"] = measure.peaking_db(frequency, first)
    # each section's pole frequency against its own at code 00, one value per section and code
    for code in range(1, len(runs)):
        for section in (0, 1):
            ratio = poles[code][section] / poles[0][section]
            figures["ratio_error_pct"].append(100 * abs(ratio * (1 + code) - 1))
    if not figures["ratio_error_pct"]:
        del figures["ratio_error_pct"]
    return figures


def tone_frequency(time, value):
    """The tone of the band code that the input carries: 4 MHz over 1 + code."""
    candidates = [TONE_HZ / (1 + code) for code in range(4)]
    window = time >= time[-1] - 8 / candidates[-1] if time[-1] - time[0] > 8 / candidates[-1] else time >= time[0]
    t, v = time[window], value[window] - np.mean(value[window])
    power = [abs(np.sum(v * np.exp(-2j * np.pi * f * t) * np.gradient(t))) for f in candidates]
    return candidates[int(np.argmax(power))]


def tone(folder):
    plot = raw.find(raw.read(folder / "tone.raw"), "Transient Analysis")
    time = plot.scale.real
    source = plot["v(in)"].real
    frequency = tone_frequency(time, source)
    measure.check_dc_follow(time, plot["v(out)"].real, source, frequency)
    figures = {
        "tone_mhz": frequency / 1e6,
        "thd_db": measure.thd_db(time, plot["v(out)"].real, frequency),
        "gain_db": measure.tone_gain_db(time, plot["v(out)"].real, source, frequency),
        "thd_in_db": measure.thd_db(time, source, frequency),
    }
    if "v(xdut.mid)" in plot:
        figures["thd_a_db"] = measure.thd_db(time, plot["v(xdut.mid)"].real, frequency)
    return figures


def tone_section(folder):
    """Section B alone: the cascade's tone figures of its out, under the section's names."""
    figures = tone(folder)
    return {"thd_b_db": figures["thd_db"], "gain_b_db": figures["gain_db"]}


def stability(folder):
    runs = [plot for plot in raw.read(folder / "stability.raw") if plot.name.lower().startswith("ac analysis")]
    if len(runs) != 2 * len(FOLLOWERS):
        raise raw.RawError(f"stability.raw holds {len(runs)} AC plots, not {2 * len(FOLLOWERS)}")
    figures = {"pm_deg": [], "ugf_mhz": []}
    for index, name in enumerate(FOLLOWERS):
        _, margin, frequency = follower_loop(runs[2 * index], runs[2 * index + 1], name)
        figures["pm_deg"].append(margin)
        figures["ugf_mhz"].append(frequency / 1e6)
        figures[f"{name}_pm_deg"] = margin
    return figures


def startup(folder):
    """Bias settle time after each event that the deck ran: the supply ramp, dips and pd falling."""
    operating = raw.find(raw.read(folder / "op.raw"), "Operating Point")
    reference = float(inner(operating, "v(xdut.xbias.rb)")[0].real)
    cases = sorted(folder.glob("startup*.raw"))
    if not cases:
        raise raw.RawError("no startup raw file")
    figures = {"settle_us": []}
    for path in cases:
        plot = raw.find(raw.read(path), "Transient Analysis")
        time = plot.scale.real
        event = float(plot["event"].real[-1])
        if not time[0] <= event < time[-1]:
            raise measure.MeasureError(f"{path.name}: its event at {event:g} s lies outside the run")
        bias = inner(plot, "v(xdut.xbias.rb)").real
        settle = measure.settle_time(time, bias, reference, event)
        figures["settle_us"].append(settle * 1e6)
        figures[f"settle_{path.stem.removeprefix('startup_') or 'ramp'}_us"] = settle * 1e6
    figures["rb_reference_mv"] = reference * 1e3
    return figures


def wake(folder):
    """The 20 MHz tone's gain from 5 us after pd falls or the supply returns, against its gain before."""
    plot = raw.find(raw.read(folder / "wake.raw"), "Transient Analysis")
    time = plot.scale.real
    steady_start = float(plot["steady"].real[-1])
    event = float(plot["event"].real[-1])
    steady, gains, error = measure.wake_error_db(time, plot["v(out)"].real, plot["v(in)"].real, WAKE_HZ,
                                                 steady_start, event)
    ready = plot["v(xdut.ready)"].real
    high = np.nonzero((time > event) & (ready > 0.5 * np.max(ready)))[0]
    figures = {
        "gain_error_db": error,
        "steady_gain_db": steady,
        "wake_gain_db": max(gains, key=lambda gain: abs(gain - steady)),
    }
    if len(high):
        figures["ready_us"] = (float(time[high[0]]) - event) * 1e6
    return figures


def supply(folder):
    plot = raw.find(raw.read(folder / "supply.raw"), "Transient Analysis")
    time = plot.scale.real
    current = -plot["i(vsupply)"].real
    pd = plot["v(pd)"].real
    vdd = float(plot["v(vdd)"].real[-1])
    high = np.nonzero(pd > vdd / 2)[0]
    if len(high) == 0:
        raise measure.MeasureError("pd never rises")
    rise = float(time[high[0]])
    return {
        "idd_ma": cascade.mean_between(time, current, rise - 0.5e-6, rise) * 1e3,
        "pd_ua": cascade.power_down_current(time, current, pd, vdd / 2) * 1e6,
        "out_pd_v": float(plot["v(out)"].real[-1]),
    }


BENCHES = {"ac": ac, "tone": tone, "tone_section": tone_section, "noise": noise, "stability": stability,
           "startup": startup, "supply": supply, "wake": wake}


def main(argv=None):
    return run_bench(BENCHES, __doc__.split("\n")[0], argv)


if __name__ == "__main__":
    sys.exit(main())
