"""Settling of the cascade's output after each band change, from the band-change transient.

Run after benches/band.sp, in its run folder ($SIGNOFF_DIR) or the folder given with --dir:
    python3 -m hosbiq.band
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw
from .figures import print_figures

TOLERANCE_V = 0.02
FINAL_WINDOW_S = 0.5e-6
CHANGES = 12  # 0 1 0 2 0 3 1 2 1 3 2 3 0
MERGE_S = 20e-9  # both pins of one change cross within their edges


def _holds(time, out, change_times, final_window):
    """(start, stop, points, final value) of the hold after each change, which runs to the next change or the run's end."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    changes = np.asarray(change_times, dtype=float)
    if len(time) != len(out) or len(time) < 2:
        raise measure.MeasureError("time and out differ in length, or hold fewer than two points")
    if np.isnan(time).any() or np.isnan(out).any() or np.isnan(changes).any():
        raise measure.MeasureError("the data or the change times hold NaN")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise")
    if not len(changes):
        raise measure.MeasureError("no band change to measure")
    if np.any(np.diff(changes) <= 0):
        raise measure.MeasureError("change times do not rise")
    if changes[0] < time[0] or changes[-1] >= time[-1]:
        raise measure.MeasureError(
            f"changes run from {changes[0]:g} to {changes[-1]:g} s, the data from {time[0]:g} to {time[-1]:g} s")

    # a hold stops just before the next change; the last one keeps the run's last point
    stops = np.append(changes[1:], np.nextafter(time[-1], np.inf))
    holds = []
    for start, stop in zip(changes, stops):
        inside = (time >= start) & (time < stop)
        if stop - start < final_window:
            raise measure.MeasureError(f"the hold from {start:g} s lasts {stop - start:g} s, under the final window")
        window = inside & (time >= stop - final_window)
        if window.sum() < 2:
            raise measure.MeasureError(f"fewer than two points in the final window of the hold from {start:g} s")
        holds.append((start, min(stop, time[-1]), inside, float(np.mean(out[window]))))
    return holds


def band_settle(time, out, change_times, tolerance=TOLERANCE_V, final_window=FINAL_WINDOW_S):
    """For each change, the time (s) after it until out stays within tolerance (V) of its new value.

    The new value is the mean of out over the last final_window of that code's hold. A hold that ends outside the
    band has not settled and gives its whole length.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    settles = []
    for start, stop, inside, final in _holds(time, out, change_times, final_window):
        instants, error = time[inside], np.abs(out[inside] - final)
        outside = np.nonzero(error > tolerance)[0]
        if not len(outside):
            settles.append(0.0)
            continue
        last = outside[-1]
        if last == len(instants) - 1:
            settles.append(float(stop - start))
            continue
        # the exit from the band is interpolated between the last point outside and the next one
        share = (error[last] - tolerance) / (error[last] - error[last + 1])
        leave = instants[last] + share * (instants[last + 1] - instants[last])
        settles.append(max(0.0, float(leave - start)))
    return settles


def band_step(time, out, change_times, final_window=FINAL_WINDOW_S):
    """For each change, the largest distance (V) of out from its new value during the hold."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    steps = []
    for _, _, inside, final in _holds(time, out, change_times, final_window):
        steps.append(float(np.max(np.abs(out[inside] - final))))
    return steps


def crossings(time, value, level):
    """Times (s) at which value crosses level, in either direction, interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - np.asarray(level, dtype=float)
    found = np.nonzero(np.sign(above[:-1]) * np.sign(above[1:]) < 0)[0]
    share = above[found] / (above[found] - above[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def change_times(time, band1, band0, supply):
    """Start of each band change: the pins' crossings of half the supply, with both pins of one change merged."""
    both = np.sort(np.concatenate([crossings(time, pin, np.asarray(supply) / 2) for pin in (band1, band0)]))
    changes = []
    for instant in both:
        if not changes or instant - changes[-1] > MERGE_S:
            changes.append(float(instant))
    return changes


def figures(folder):
    plot = raw.find(raw.read(folder / "band.raw"), "Transient Analysis")
    time = plot.scale.real
    changes = change_times(time, plot["v(band1)"].real, plot["v(band0)"].real, plot["v(vdd)"].real)
    if len(changes) != CHANGES:
        raise measure.MeasureError(f"{len(changes)} band changes in the run, not {CHANGES}")
    out = plot["v(out)"].real
    settles = band_settle(time, out, changes)
    steps = band_step(time, out, changes)
    return {"settle_us": [settle * 1e6 for settle in settles], "step_mv": max(steps) * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.dir)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"Error: band: {error}")
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
