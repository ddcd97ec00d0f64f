"""Model of the VDBA-C biquad: its response, noise and distortion from the parameters of its blocks.

The signal path is that of the filter: OTA1 drives Z1 with Gm1 (in - out), follower 1 copies Z1 to W1, OTA2
drives Z2 with Gm2 W1, and follower 2 copies Z2 to the output. With Y1 and Y2 the admittances at Z1 and Z2,

    D = Y1 Y2 + Gm1 a1 Gm2 a2,    H = Gm1' a1 Gm2 a2 / D,

where Gm1' is OTA1's transconductance from its + input and Gm1 from its - input, which closes the loop. With
ideal blocks this is the biquad w0^2 = Gm1 Gm2 a1 a2 / (C1 C2), Q = R1 sqrt(Gm1 Gm2 a1 a2 C2 / C1).

Each block is either a few numbers (gm and an excess phase as a delay, a follower's pole) or the complex responses
that its bench measured. The measured ones are needed: OTA2's Gm rises 2% by f0 and 10% by 100 MHz, and the
few-number blocks put f0 7% low at tt.
"""
import dataclasses

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0


class Table:
    """A complex response measured against frequency, interpolated on a log axis and held flat past its ends."""

    def __init__(self, hertz, values):
        order = np.argsort(hertz)
        self.hertz = np.asarray(hertz, dtype=float)[order]
        self.values = np.asarray(values, dtype=complex)[order]
        if len(self.hertz) < 2 or self.hertz[0] <= 0:
            raise ValueError("a table needs two or more positive frequencies")

    def __call__(self, frequency):
        x = np.log(np.maximum(np.asarray(frequency, dtype=float), self.hertz[0]))
        grid = np.log(self.hertz)
        return np.interp(x, grid, self.values.real) + 1j * np.interp(x, grid, self.values.imag)


@dataclasses.dataclass
class Transconductor:
    """One OTA: Gm = gm exp(-s delay) with go + s co at its output, or the responses that its bench measured.

    Its distortion is a current g2 vd^2 + gx vd vc + gc2 vc^2 + g3 vd^3, for vd = v+ - v- and vc the mean of the
    inputs less the common mode.
    """

    gm: float
    delay: float = 0.0
    go: float = 0.0
    co: float = 0.0
    g2: complex = 0.0  # A/V^2 on vd^2, at the tone where it was measured
    g3: complex = 0.0  # A/V^3 on vd^3
    noise_hz: tuple = ()  # input-referred density (V/rtHz) against frequency
    noise: tuple = ()
    measured: Table = None  # Gm
    output: Table = None  # admittance at the output
    # the common-mode terms come last, so that older positional calls still fit
    gx: complex = 0.0  # A/V^2 on vd vc
    gc2: complex = 0.0  # A/V^2 on vc^2

    def transconductance(self, frequency):
        if self.measured is not None:
            return self.measured(frequency)
        return self.gm * np.exp(-2j * np.pi * np.asarray(frequency) * self.delay)

    def admittance(self, frequency):
        if self.output is not None:
            return self.output(frequency)
        return self.go + 2j * np.pi * np.asarray(frequency) * self.co

    def distortion(self, plus, minus):
        """Spectrum (rfft) of the current of the second- and third-order terms, for the inputs in time."""
        vd = plus - minus
        vc = (plus + minus) / 2
        return (self.g2 * np.fft.rfft(vd ** 2) + self.gx * np.fft.rfft(vd * vc) + self.gc2 * np.fft.rfft(vc ** 2)
                + self.g3 * np.fft.rfft(vd ** 3))


@dataclasses.dataclass
class Follower:
    """One follower: a = gain / (1 + s/wp) under its own load, gin + s cin at its input and ro + s lo at its
    output, or the responses that its bench measured; and its input-referred noise."""

    gain: float = 1.0
    pole_hz: float = np.inf
    gin: float = 0.0
    cin: float = 0.0
    ro: float = 0.0
    lo: float = 0.0
    noise_hz: tuple = ()
    noise: tuple = ()
    measured: Table = None  # gain
    input: Table = None  # admittance at the input
    output: Table = None  # impedance at the output

    def transfer(self, frequency, wiring=0.0):
        """Gain with `wiring` farads more at the output, through the output impedance."""
        s = 2j * np.pi * np.asarray(frequency)
        own = self.measured(frequency) if self.measured is not None else self.gain / (1 + s / (2 * np.pi * self.pole_hz))
        impedance = self.output(frequency) if self.output is not None else self.ro + s * self.lo
        return own / (1 + s * wiring * impedance)

    def admittance(self, frequency):
        if self.input is not None:
            return self.input(frequency)
        return self.gin + 2j * np.pi * np.asarray(frequency) * self.cin


@dataclasses.dataclass
class Filter:
    ota1: Transconductor  # from its - input (out), in the loop
    ota1_forward: Transconductor  # from its + input (in)
    ota2: Transconductor
    follower1: Follower
    follower2: Follower
    c1: float
    c2: float
    r1: float
    temp_c: float = 27.0
    wiring: dict = dataclasses.field(default_factory=dict)  # F: z1, z2, w1, out, and z1_w1, z2_out between them
    passives: dict = dataclasses.field(default_factory=dict)  # measured admittances of c1, c2, r1, z1 and z2, if any

    def wire(self, name):
        return self.wiring.get(name, 0.0)

    def passive(self, name, frequency):
        """Admittance of C1, C2 or R1 as measured, else of the ideal part."""
        if name in self.passives:
            return self.passives[name](frequency)
        s = 2j * np.pi * np.asarray(frequency)
        return {"c1": s * self.c1, "c2": s * self.c2, "r1": np.ones_like(s) / self.r1}[name]

    def other(self, node, frequency):
        """Measured admittance at z1 or z2 of what no named part holds, zero if none."""
        if node in self.passives:
            return self.passives[node](frequency)
        return np.zeros(np.shape(frequency))

    def paths(self, frequency):
        """Gain of each block and the admittances at Z1 and Z2, at each frequency."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        a1 = self.follower1.transfer(frequency, self.wire("w1"))
        a2 = self.follower2.transfer(frequency, self.wire("out"))
        # the wiring between Z and its own follower's output is bootstrapped
        y1 = (self.passive("c1", frequency) + s * (self.wire("z1") + self.wire("z1_w1") * (1 - a1))
              + self.ota1.admittance(frequency) + self.follower1.admittance(frequency) + self.other("z1", frequency))
        y2 = (self.passive("c2", frequency) + self.passive("r1", frequency)
              + s * (self.wire("z2") + self.wire("z2_out") * (1 - a2))
              + self.ota2.admittance(frequency) + self.follower2.admittance(frequency) + self.other("z2", frequency))
        gm1 = self.ota1.transconductance(frequency)
        gm1_forward = self.ota1_forward.transconductance(frequency)
        gm2 = self.ota2.transconductance(frequency)
        determinant = y1 * y2 + gm1 * a1 * gm2 * a2
        return dict(s=s, a1=a1, a2=a2, y1=y1, y2=y2, gm1=gm1, gm1_forward=gm1_forward, gm2=gm2, d=determinant)

    def response(self, frequency):
        p = self.paths(frequency)
        return p["gm1_forward"] * p["a1"] * p["gm2"] * p["a2"] / p["d"]

    def transfers(self, frequency):
        """Output per unit of each injection: a voltage at the input (in), at Z1 after OTA1 (follower1), at W1
        (ota2), at Z2 after OTA2 (follower2), and a current into Z1 (z1) or Z2 (z2)."""
        p = self.paths(frequency)
        a1, a2, y1, y2, gm2, d = (p[key] for key in ("a1", "a2", "y1", "y2", "gm2", "d"))
        return {
            "in": p["gm1_forward"] * a1 * gm2 * a2 / d,
            "follower1": a1 * gm2 * a2 * y1 / d,
            "ota2": gm2 * a2 * y1 / d,
            "follower2": a2 * y1 * y2 / d,
            "z1": a1 * gm2 * a2 / d,
            "z2": a2 * y1 / d,
        }

    def ideal_f0_q(self):
        """f0 (Hz) and Q of the biquad with every block ideal but its DC gain, and the loads at Z."""
        c1 = self.c1 + self.ota1.co + self.wire("z1") + self.follower1.cin
        c2 = self.c2 + self.ota2.co + self.wire("z2") + self.follower2.cin
        loop = self.ota1.gm * self.ota2.gm * self.follower1.gain * self.follower2.gain
        w0 = np.sqrt(loop / (c1 * c2))
        return w0 / (2 * np.pi), self.r1 * np.sqrt(loop * c2 / c1)

    def f0_q(self, frequency=None):
        """f0 (Hz) and Q by the same fit that the ac bench applies to the transistors."""
        if frequency is None:
            frequency = ac_grid()
        return measure.fit_biquad(frequency, self.response(frequency))

    def group_delay(self, frequency):
        """Group delay (s) from the phase of H, by central differences on the grid given."""
        return measure.group_delay(frequency, self.response(frequency))

    def noise_parts(self, frequency):
        """Output noise density (V/rtHz) of each source at each frequency."""
        frequency = np.asarray(frequency, dtype=float)
        kt4 = 4 * BOLTZMANN * (self.temp_c + 273.15)
        t = self.transfers(frequency)
        return {
            "source": np.abs(t["in"]) * np.sqrt(kt4 * SOURCE_OHM),
            "ota1": np.abs(t["in"]) * density(self.ota1_forward, frequency),
            "follower1": np.abs(t["follower1"]) * density(self.follower1, frequency),
            "ota2": np.abs(t["ota2"]) * density(self.ota2, frequency),
            "r1": np.abs(t["z2"]) * np.sqrt(kt4 / self.r1),
            "follower2": np.abs(t["follower2"]) * density(self.follower2, frequency),
        }

    def noise_density(self, frequency):
        parts = self.noise_parts(frequency)
        return np.sqrt(sum(part ** 2 for part in parts.values()))

    def output_noise(self, start=1e3, stop=200e6, points_per_decade=50):
        frequency = np.logspace(np.log10(start), np.log10(stop), int(points_per_decade * np.log10(stop / start)) + 1)
        return measure.integrated_noise(frequency, self.noise_density(frequency), start, stop)

    def spectrum(self, tones, points, rate):
        """Output spectrum (complex peak amplitude per bin of an rfft of `points` samples at `rate`) for input
        tones [(Hz, peak V)], each moved to its nearest bin.

        Each OTA's two inputs are found from the linear response, its distortion terms are applied in time (each
        coefficient complex, so a product keeps the phase lag measured at the tone), and the currents so made
        are carried to the output. This is one pass: products of products are left out. OTA1's inputs are in
        and out, so its vd is small in the passband while vc swings with the input.
        """
        bins = np.arange(points // 2 + 1)
        frequency = bins * rate / points
        grid = np.zeros(len(bins), dtype=complex)
        for hertz, amplitude in tones:
            where = int(round(hertz / rate * points))
            if not 0 < where < points // 2:
                raise ValueError(f"a tone at {hertz:g} Hz does not fit {points} points at {rate:g} Hz")
            grid[where] += amplitude
        # the DC bin of an ideal biquad divides by zero, and is dropped
        with np.errstate(divide="ignore", invalid="ignore"):
            p = self.paths(frequency)
            output = grid * self.response(frequency)
            w1 = p["a1"] * (p["gm1_forward"] * grid - p["gm1"] * output) / p["y1"]
            transfers = self.transfers(frequency)
        output[0] = 0
        w1[0] = 0
        inputs = {"z1": (grid, output), "z2": (w1, np.zeros_like(w1))}

        for node, ota in (("z1", self.ota1), ("z2", self.ota2)):
            plus, minus = (np.fft.irfft(phasors * points / 2, points) for phasors in inputs[node])
            current = ota.distortion(plus, minus)
            products = transfers[node] * current * 2 / points
            products[0] = 0
            output = output + products
        return frequency, output

    def thd_db(self, hertz, amplitude, highest=9, periods=16, points=1024):
        """THD (dB) of the output for one tone of `amplitude` volts peak, harmonics 2 to `highest`."""
        rate = hertz * points / periods
        if highest * periods >= points // 2:
            raise ValueError("too few points for the harmonics asked for")
        _, output = self.spectrum([(hertz, amplitude)], points, rate)
        lines = np.abs(output[[periods * order for order in range(1, highest + 1)]])
        return float(20 * np.log10(np.sqrt(np.sum(lines[1:] ** 2)) / lines[0]))


def density(block, frequency):
    """A block's input-referred noise density at each frequency, interpolated on log axes (zero if none)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if not len(block.noise):
        return np.zeros(len(frequency))
    hertz = np.asarray(block.noise_hz, dtype=float)
    values = np.asarray(block.noise, dtype=float)
    return np.exp(np.interp(np.log(frequency), np.log(hertz), np.log(values)))


def ac_grid():
    """The ac bench's sweep: 50 points a decade from 100 kHz to 1 GHz."""
    return np.logspace(5, 9, 201)
