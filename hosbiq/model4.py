"""Model of the fourth-order cascade: two biquad sections, each the biquad's model with its blocks measured in place.

Each section is a model.Filter whose OTAs, followers, capacitor arrays (base and banks at the band code) and R1
are complex responses against frequency. Between the sections, each W2 drives the OTA1 gates beside it through its
output impedance, and the OTA1's two inputs couple through its pair, so a current from the other input reaches
each W2 output. The input source's resistance feeds section A's OTA1. A section's 1/Q and pole frequency are split
into its blocks by putting one block at a time into the ideal section (Gm at the pole frequency, unity followers,
the arrays' MIM capacitance at the code and R1's resistance) and reading the pole pair of each result's loop.
"""
import dataclasses

import numpy as np

from . import cascade, measure, model

# the parts of a section that the split puts in one at a time, in signal order
PARTS = ("ota1", "ota1_output", "follower1", "follower1_input", "c1_banks", "other_z1",
         "ota2", "ota2_output", "r1", "c2_banks", "other_z2", "follower2", "follower2_input")


@dataclasses.dataclass
class InputPorts:
    """Current into OTA1's + input per volt on it, and the cross terms between its inputs (model.Table each)."""

    plus: model.Table
    plus_from_minus: model.Table  # into the + input per volt on the - input
    minus_from_plus: model.Table  # into the - input per volt on the + input


@dataclasses.dataclass
class Cascade:
    sections: tuple  # model.Filter of each section, in signal order
    inputs: tuple = ()  # InputPorts of each section's OTA1; none leaves the sections apart
    outputs: tuple = ()  # each section's W2 output impedance (model.Table) under its own load
    source_ohm: float = 0.0

    def response(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if not self.inputs:
            total = np.ones(len(frequency), dtype=complex)
            for section in self.sections:
                total = total * section.response(frequency)
            return total

        # nodes: in, then each section's W2; each W2 is a2 Z2 less its output impedance times the cross currents
        count = len(self.sections)
        matrix = np.zeros((len(frequency), count + 1, count + 1), dtype=complex)
        drive = np.zeros((len(frequency), count + 1), dtype=complex)
        first = self.inputs[0]
        matrix[:, 0, 0] = 1 + self.source_ohm * first.plus(frequency)
        matrix[:, 0, 1] = self.source_ohm * first.plus_from_minus(frequency)
        drive[:, 0] = 1
        for index, section in enumerate(self.sections):
            node = index + 1
            p = section.paths(frequency)
            chain = p["a1"] * p["gm2"] * p["a2"] / (p["y1"] * p["y2"])
            impedance = self.outputs[index](frequency)
            matrix[:, node, node] = 1 + p["gm1"] * chain
            cross = impedance * self.inputs[index].minus_from_plus(frequency)
            matrix[:, node, node - 1] = -p["gm1_forward"] * chain + cross
            if node < count:
                matrix[:, node, node + 1] = impedance * self.inputs[index + 1].plus_from_minus(frequency)
        return np.linalg.solve(matrix, drive[..., None])[:, count, 0]

    def corner_frequency(self, frequency=None):
        """-3 dB frequency (Hz), as the ac bench reads it."""
        frequency = model.ac_grid() if frequency is None else frequency
        return cascade.corner_frequency(frequency, self.response(frequency))

    def poles(self, frequency=None):
        """((f0, Q) of the lower-Q section, (f0, Q) of the higher-Q one) by the ac bench's fourth-order fit."""
        frequency = model.ac_grid() if frequency is None else frequency
        return cascade.fit_fourth_order(frequency, self.response(frequency))


def ideal(section, at):
    """The same section with each Gm constant at its magnitude at `at` (Hz), unity followers, the ideal C1, C2
    and R1 of the section, and nothing else at Z1 or Z2."""

    def constant(ota):
        return model.Transconductor(gm=float(abs(ota.transconductance(at))))

    return model.Filter(
        ota1=constant(section.ota1), ota1_forward=constant(section.ota1_forward), ota2=constant(section.ota2),
        follower1=model.Follower(), follower2=model.Follower(),
        c1=section.c1, c2=section.c2, r1=section.r1, temp_c=section.temp_c)


def blend(section, parts, at):
    """The ideal section at `at` (Hz) with the named parts taken from the measured one."""
    base = ideal(section, at)

    def ota(measured, plain, gm_part, output_part):
        return model.Transconductor(gm=plain.gm, measured=measured.measured if gm_part in parts else None,
                                    output=measured.output if output_part in parts else None)

    def follower(measured, gain_part, input_part):
        return model.Follower(measured=measured.measured if gain_part in parts else None,
                              input=measured.input if input_part in parts else None)

    passives = {}
    for name, part in (("c1", "c1_banks"), ("c2", "c2_banks"), ("r1", "r1"), ("z1", "other_z1"),
                       ("z2", "other_z2")):
        if part in parts and name in section.passives:
            passives[name] = section.passives[name]
    return dataclasses.replace(
        base,
        ota1=ota(section.ota1, base.ota1, "ota1", "ota1_output"),
        ota1_forward=ota(section.ota1_forward, base.ota1_forward, "ota1", "ota1_output"),
        ota2=ota(section.ota2, base.ota2, "ota2", "ota2_output"),
        follower1=follower(section.follower1, "follower1", "follower1_input"),
        follower2=follower(section.follower2, "follower2", "follower2_input"),
        passives=passives)


def section_f0_q(section, around, rounds=3):
    """f0 (Hz) and Q of a section's own pole pair, near `around` (Hz).

    The loop's determinant D = Y1 Y2 + Gm1 a1 Gm2 a2 is fitted by a quadratic in s over 1/1.5 to 1.5 times the
    pole frequency, and the root in the upper half-plane is the pole. A fit of the response instead would give
    the section's excess phase to a delay, and a fit of |H| alone would read Gm's rise with frequency as a pole.
    """
    f0 = float(around)
    for _ in range(rounds):
        frequency = np.geomspace(f0 / 1.5, f0 * 1.5, 41)
        determinant = section.paths(frequency)["d"]
        s = 1j * frequency / f0
        matrix = np.vstack([np.ones_like(s), s, s ** 2]).T
        coefficients = np.linalg.lstsq(matrix, determinant, rcond=None)[0]
        roots = np.roots(coefficients[::-1])
        upper = [root for root in roots if root.imag > 0 and root.real < 0]
        if len(upper) != 1:
            raise measure.MeasureError(f"the loop near {f0 / 1e6:.4g} MHz has no single pole in the left half-plane")
        pole = upper[0] * 2 * np.pi * f0
        f0 = abs(pole) / (2 * np.pi)
        q = abs(pole) / (-2 * pole.real)
    return float(f0), float(q)


def split(section, at):
    """Each part's change of 1/Q and of f0 (%) when put alone into the ideal section at `at` (Hz), and the totals.

    Returns (ideal f0, ideal Q, {part: (d 1/Q, d f0 %)}, (d 1/Q, d f0 %) of every part together).
    """
    f0_ideal, q_ideal = section_f0_q(ideal(section, at), at)
    parts = {}
    for part in PARTS:
        f0, q = section_f0_q(blend(section, {part}, at), at)
        parts[part] = (1 / q - 1 / q_ideal, 100 * (f0 / f0_ideal - 1))
    f0, q = section_f0_q(blend(section, set(PARTS), at), at)
    return f0_ideal, q_ideal, parts, (1 / q - 1 / q_ideal, 100 * (f0 / f0_ideal - 1))


def butterworth(f0, gm=0.7e-3, r1=1334.0):
    """An ideal two-section fourth-order Butterworth cascade at f0 (Hz), for checks: Q 0.5412 and 1.3066."""
    sections = []
    for q in (1 / (2 * np.cos(np.pi / 8)), 1 / (2 * np.cos(3 * np.pi / 8))):
        w0 = 2 * np.pi * f0
        # w0 = gm / sqrt(C1 C2) and Q = r1 gm sqrt(C2 / C1)
        c2 = q / (w0 * r1)
        c1 = gm ** 2 / (w0 ** 2 * c2)
        sections.append(model.Filter(
            ota1=model.Transconductor(gm), ota1_forward=model.Transconductor(gm), ota2=model.Transconductor(gm),
            follower1=model.Follower(), follower2=model.Follower(), c1=c1, c2=c2, r1=r1))
    return Cascade(tuple(sections))
