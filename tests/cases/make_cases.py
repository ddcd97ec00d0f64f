#!/usr/bin/env python3
"""Writes the synthetic raw files of the measurement tests into this folder, with known answers.

Run from anywhere: python3 tests/cases/make_cases.py. The files it writes are committed beside it.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def write_ascii(path, plotname, names, columns, complex_data=False):
    """An ngspice-style ASCII raw file with one plot."""
    points = len(columns[0])
    lines = [f"Title: {path.stem}", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    kinds = ["time" if plotname.startswith("Transient") else "frequency"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point in range(points):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    return "\n".join(lines) + "\n"


def tone():
    """4 MHz, 100 mV peak, with 1 mV at the second and 0.5 mV at the third harmonic, on uneven steps."""
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.5e-9, 1.5e-9, 3000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 2.5e-6]
    time = np.append(time, 2.5e-6)
    w = 2 * np.pi * 4e6
    reference = 0.9 + 0.1 * np.sin(w * time)
    output = 0.9 + 0.09 * np.sin(w * time - 0.3) + 1e-3 * np.sin(2 * w * time) + 0.5e-3 * np.sin(3 * w * time + 1.0)
    return write_ascii(HERE / "tone.raw", "Transient Analysis", ["time", "v(out)", "v(in)"], [time, output, reference])


def noise():
    """A first-order spectrum, 20 nV/rtHz flat with a corner at 50 MHz, and a flat unity transfer."""
    frequency = np.logspace(3, np.log10(200e6), 50 * 6 + 1)
    density = 20e-9 / np.sqrt(1 + (frequency / 50e6) ** 2)
    transfer = write_ascii(HERE / "noise.raw", "AC Analysis", ["frequency", "v(out)", "v(drive)"],
                           [frequency.astype(complex), np.ones(len(frequency), complex), np.ones(len(frequency), complex)],
                           complex_data=True)
    spectrum = write_ascii(HERE / "noise.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
                           [frequency, density])
    return transfer + spectrum


def startup(settles):
    """A bias that settles exponentially after a 1 us ramp, or one that stays dead."""
    time = np.linspace(0, 11e-6, 551)
    supply = np.minimum(time / 1e-6, 1) * 1.8
    node = 0.2 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.5e-6)) if settles else np.full(len(time), 1e-6)
    current = -1e-3 * np.minimum(time / 1e-6, 1)
    operating = write_ascii(HERE / "op.raw", "Operating Point", ["v(xdut.xbias.rb)"], [np.array([0.2])])
    run = write_ascii(HERE / "startup.raw", "Transient Analysis", ["time", "v(vdd)", "v(xdut.xbias.rb)", "i(vsupply)"],
                      [time, supply, node, current])
    return operating, run


def main():
    (HERE / "tone.raw").write_text(tone())
    (HERE / "noise.raw").write_text(noise())
    for name, settles in (("startup_settles", True), ("startup_dead", False)):
        folder = HERE / name
        folder.mkdir(exist_ok=True)
        operating, run = startup(settles)
        (folder / "op.raw").write_text(operating)
        (folder / "startup.raw").write_text(run)
    # broken inputs: a binary file cut short, and an ASCII file with a garbled number
    whole = (HERE / "ac.raw").read_bytes()
    (HERE / "ac_truncated.raw").write_bytes(whole[: len(whole) - 1000])
    cascade = (HERE / "cascade" / "ac.raw").read_bytes()
    (HERE / "cascade_truncated.raw").write_bytes(cascade[: len(cascade) - 1000])
    text = (HERE / "startup_settles" / "startup.raw").read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (HERE / "startup_garbled.raw").write_text("\n".join(text))


if __name__ == "__main__":
    main()
