#!/usr/bin/env python3
"""Draws the datasheet plots from the raw files of a signoff run (build/signoff/hosbiq by default)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hosbiq import raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "slow_cold_low_rc", "fast_cold", "slow_hot_low_rc", "fast_hot_low_rc"]


def response(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = run / "spec" / "ac" / corner / "ac.raw"
        if not path.exists():
            continue
        plot = raw.find(raw.read(path), "AC Analysis")
        frequency = plot.scale.real
        gain = 20 * np.log10(np.abs(plot["v(out)"] / plot["v(drive)"]))
        axes.semilogx(frequency / 1e6, gain, label=corner, linewidth=1)
    axes.set_xlim(0.1, 1000)
    axes.set_ylim(-50, 3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Hosbiq response at each corner (extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def tone(run, out):
    path = run / "spec" / "tone" / "tt" / "power_up.raw"
    plot = raw.find(raw.read(path), "Transient Analysis")
    time = plot.scale.real
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e6, plot["v(in)"].real, label="in", linewidth=0.8)
    axes.plot(time * 1e6, plot["v(out)"].real, label="out", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Power-up and 4 MHz tone at tt (extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tone.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/hosbiq"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    response(arguments.run, arguments.out)
    tone(arguments.run, arguments.out)


if __name__ == "__main__":
    main()
