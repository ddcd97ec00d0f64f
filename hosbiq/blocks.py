"""Block benches of the filter, the model that they feed, and the filter's own response at the same corner.

A command bench: it writes its decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which holds the extracted filter
and the leaf blocks, simulates both, and prints the model's f0 and Q beside the filter's, and f0_error_pct.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, raw
from .spice import NetlistError, logical_lines

LOW_HZ = 100e3
SWEEP = "dec 40 1k 1g"
NOISE_SWEEP = "dec 20 1k 1g"
SENSE_OHM = 1e3  # the held outputs' currents are read as volts through a noiseless transresistance
TONE_HZ = 4e6
TONE_V = 0.1  # peak, about OTA2's input in the filter at 200 mVpp
NETS = ("z1", "z2", "w1", "out")
BOOTSTRAPPED = {("z1", "w1"): "z1_w1", ("z2", "out"): "z2_out"}

# Two fixtures, each with its own bias cell. In the first the OTAs are driven at their inputs with their outputs
# held at the common mode. In the second each follower drives what it drives in the filter (OTA2's input, or
# OTA1's - input and the 1 pF load), and those OTAs' outputs are held too. The passives stand alone.
SUPPLIES = """
Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
"""

OTAS = """
* OTAs at their inputs
xbias_a vdd 0 ib_a1 ib_a2 ib_af1 ib_af2 bias
Vp1 p1 0 dc {vcm} ac 0 {tone}
Vn1 n1 0 dc {vcm} ac 0
xota1 vdd 0 p1 n1 z1 ib_a1 ota
Vz1 z1 0 dc {vcm} ac 0
Hz1 sense1 0 Vz1 {sense}
Vp2 p2 0 dc {vcm} ac 0 {tone}
xota2 vdd 0 p2 vcm z2 ib_a2 ota2
Vz2 z2 0 dc {vcm} ac 0
Hz2 sense2 0 Vz2 {sense}
* the followers of this fixture only load their bias outputs
xidle1 vdd 0 vcm idle1 idle1 ib_af1 follower
xidle2 vdd 0 vcm idle2 idle2 ib_af2 output_follower
"""

# OTA1 sees in and out in the filter, so vc swings with the input while vd stays small. Two more copies, driven at
# the - input alone and at both inputs together, separate its vd vc and vc^2 terms from the vd^2 term. They share
# one more bias cell, the second copy on the output meant for OTA2 (sized as OTA1's), because a bias cell for each
# costs 15 s a corner. The follower outputs of that cell sink into the common mode.
COPIES = """
* OTA1 copies for its common-mode terms
xbias_c vdd 0 ib_c1 ib_c2 ib_cf1 ib_cf2 bias
Vn3 n3 0 dc {vcm} ac 0 {tone}
xota3 vdd 0 vcm n3 z3 ib_c1 ota
Vz3 z3 0 dc {vcm} ac 0
Vc4 c4 0 dc {vcm} ac 0 {tone}
xota4 vdd 0 c4 c4 z4 ib_c2 ota
Vz4 z4 0 dc {vcm} ac 0
Vspare1 ib_cf1 0 dc {vcm}
Vspare2 ib_cf2 0 dc {vcm}
"""

FOLLOWERS = """
* followers under their loads
xbias_b vdd 0 ib_b1 ib_b2 ib_bf1 ib_bf2 bias
Vf1 f1 0 dc {vcm} ac 0
xfol1 vdd 0 f1 w1 w1 ib_bf1 follower
Iw1 0 w1 dc 0 ac 0
xload2 vdd 0 w1 vcm zl2 ib_b2 ota2
Vzl2 zl2 0 dc {vcm}
Vf2 f2 0 dc {vcm} ac 0
xfol2 vdd 0 f2 out out ib_bf2 output_follower
Iw2 0 out dc 0 ac 0
Cload out 0 1p
xload1 vdd 0 vcm out zl1 ib_b1 ota
Vzl1 zl1 0 dc {vcm}
"""

# ac runs: the sources driven in each, and the vectors written
RUNS = {
    "forward": (("vp1", "vf1"), "i(vz1) v(w1) i(vf1)"),
    "loop": (("vn1", "vf2"), "i(vz1) v(out) i(vf2)"),
    "ota2": (("vp2", "iw1"), "i(vz2) v(w1)"),
    "outputs": (("vz1", "iw2"), "i(vz1) v(out)"),
    "passives": (("vz2", "vc1", "vc2", "vr1"), "i(vz2) i(vc1) i(vc2) i(vr1)"),
}
NOISE_RUNS = {
    "noise_ota1": ("v(sense1)", "vp1"),
    "noise_ota2": ("v(sense2)", "vp2"),
    "noise_follower1": ("v(w1)", "vf1"),
    "noise_follower2": ("v(out)", "vf2"),
}
SOURCES = ("vp1", "vn1", "vp2", "vz1", "vz2", "vf1", "vf2", "iw1", "iw2", "vc1", "vc2", "vr1")


def top_cell(netlist_text, top="hosbiq"):
    """The words of each line inside the top cell's subcircuit."""
    inside = False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == top
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield words


def top_devices(netlist_text, top="hosbiq"):
    """(name, nodes, model, sizes) of every subcircuit instance in the top cell."""
    devices = []
    for words in top_cell(netlist_text, top):
        if words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], [node.lower() for node in plain[:-1]], plain[-1],
                            " ".join(word for word in words if "=" in word)))
    return devices


def passive_fixture(netlist_text, vcm):
    """C1, C2 and R1 as the top cell holds them (drawn or schematic), each on nodes of its own: C1 and C2 driven at
    their top plates, R1 driven at its Z2 end with its far end on the common mode."""
    devices = top_devices(netlist_text)
    lines = []
    for name, nodes, model_name, sizes in devices:
        if "cap_mim" in model_name and nodes[0] in ("z1", "z2"):
            plate = {"z1": "c1", "z2": "c2"}[nodes[0]]
            lines.append(f"{name}_p {plate} 0 {model_name} {sizes}")
    resistors = [device for device in devices if "res_high_po" in device[2]]
    # R1 is the resistor chain from z2 to vcm
    reached, chain, frontier = {"z2"}, [], ["z2"]
    while frontier:
        node = frontier.pop()
        if node == "vcm":
            continue
        for device in resistors:
            ends = device[1][:2]
            if node in ends and device not in chain:
                chain.append(device)
                other = ends[1] if ends[0] == node else ends[0]
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
    if "vcm" not in reached:
        raise NetlistError("no resistor chain from z2 to vcm (R1) in the top cell")
    for name, nodes, model_name, sizes in chain:
        ends = ["r1" if node == "z2" else "vcm" if node == "vcm" else f"r1_{node}" for node in nodes[:2]]
        lines.append(f"{name}_p {ends[0]} {ends[1]} 0 {model_name} {sizes}")
    plates = {line.split()[1] for line in lines if "cap_mim" in line}
    if plates != {"c1", "c2"}:
        raise NetlistError("the top cell has no MIM capacitor on z1 or on z2")
    lines += [f"Vc1 c1 0 dc {vcm} ac 0", f"Vc2 c2 0 dc {vcm} ac 0", f"Vr1 r1 0 dc {vcm} ac 0"]
    return "\n".join(lines)


def block_deck(header, netlist, fixture, vcm):
    runs = []
    for name, (driven, vectors) in RUNS.items():
        runs.append("\n".join(f"alter @{source}[acmag] = {1 if source in driven else 0}" for source in SOURCES))
        runs.append(f"ac {SWEEP}\nwrite {name}.raw frequency {vectors}")
    for name, (output, source) in NOISE_RUNS.items():
        runs.append("\n".join(f"alter @{each}[acmag] = {1 if each == source else 0}" for each in SOURCES))
        runs.append(f"noise {output} {source} {NOISE_SWEEP}\nsetplot previous\nwrite {name}.raw inoise_spectrum onoise_spectrum")
    body = "\n\n".join(runs)
    return f"""* hosbiq block benches: OTAs, followers and passives at one corner
.include "{header}"
.include "{netlist}"
* KLU gives wrong noise, so the sparse solver is asked for by name
.options sparse
{fixture}
.control
set num_threads=1
{body}
.endc
.end
"""


def fixture(vcm, passives, tone=""):
    return (SUPPLIES.format(vdd="{vdd}", vcm="{vcm}") + OTAS.format(vcm=vcm, sense=SENSE_OHM, tone=tone)
            + FOLLOWERS.format(vcm=vcm) + "\n* passives, as the filter holds them\n" + passives + "\n")


def tone_deck(header, netlist, vcm):
    """Both OTAs driven by a tone with their outputs held, for their second- and third-order terms, and OTA1's
    copies for its common-mode terms."""
    periods = 12
    stop = periods / TONE_HZ
    tone = f"sin({vcm} {TONE_V} {TONE_HZ:g})"
    ota_fixture = (SUPPLIES.format(vdd="{vdd}", vcm="{vcm}") + OTAS.format(vcm=vcm, sense=SENSE_OHM, tone=tone)
                   + COPIES.format(vcm=vcm, tone=tone))
    return f"""* hosbiq OTAs in a {TONE_HZ / 1e6:g} MHz tone
.include "{header}"
.include "{netlist}"
{ota_fixture}
.control
set num_threads=1
tran 0.25n {stop:g} 0 0.25n
write tone.raw v(p1) i(vz1) v(p2) i(vz2) v(n3) i(vz3) v(c4) i(vz4)
.endc
.end
"""


def filter_deck(header, netlist):
    return f"""* hosbiq ac response, as the ac bench drives it
.include "{header}"
.include "{netlist}"
Vsupply vdd 0 {{vdd}}
Vref vcm 0 {{vcm}}
Vdrive drive 0 dc {{vcm}} ac 1
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq
.control
set num_threads=1
ac dec 50 100k 1g
write filter.raw v(out) v(drive)
.endc
.end
"""


def wiring(netlist_text, top="hosbiq"):
    """Capacitance (F) at Z1, Z2, W1 and out from the capacitors of the top cell's netlist, with the parts between
    each Z and its own follower's output apart."""
    found = dict.fromkeys(NETS + tuple(BOOTSTRAPPED.values()), 0.0)
    for words in top_cell(netlist_text, top):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        ends = (words[1].lower(), words[2].lower())
        try:
            value = float(words[3])
        except ValueError:
            raise NetlistError(f"capacitor value not a plain number: {' '.join(words)}") from None
        pair = tuple(sorted(ends))
        for key, name in BOOTSTRAPPED.items():
            if pair == tuple(sorted(key)):
                found[name] += value
                break
        else:
            for net in ends:
                if net in NETS:
                    found[net] += value
    return found


def pick(frequency, values, at):
    """A complex vector at one frequency, interpolated in log frequency."""
    order = np.argsort(frequency)
    frequency, values = frequency[order], values[order]
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the sweep")
    x = np.log(frequency)
    return complex(np.interp(np.log(at), x, values.real) + 1j * np.interp(np.log(at), x, values.imag))


def tone_terms(plot, drive_name, current_name):
    """Complex second- and third-order terms of an OTA at the tone: the harmonics of its output current are
    g2 V^2 / 2 and g3 V^3 / 4 for a drive V at the fundamental."""
    time = plot.scale.real
    drive = measure.harmonics(time, plot[drive_name].real, TONE_HZ, highest=3)[0]
    current = measure.harmonics(time, plot[current_name].real, TONE_HZ, highest=3)
    if abs(drive) < TONE_V / 2:
        raise measure.MeasureError(f"the tone at {drive_name} is {abs(drive):.3g} V, not {TONE_V:g} V")
    return complex(2 * current[1] / drive ** 2), complex(4 * current[2] / drive ** 3)


def ota1_terms(plot):
    """OTA1's g2, gx, gc2 and g3 from its three drives.

    With i = g2 vd^2 + gx vd vc + gc2 vc^2, the + input alone gives g2 + gx/2 + gc2/4, the - input alone
    g2 - gx/2 + gc2/4, and both inputs together gc2. The third-order terms of the common mode are small in the
    filter, so g3 stays that of the + input alone.
    """
    plus, g3 = tone_terms(plot, "v(p1)", "i(vz1)")
    minus, _ = tone_terms(plot, "v(n3)", "i(vz3)")
    gc2, _ = tone_terms(plot, "v(c4)", "i(vz4)")
    return dict(g2=(plus + minus) / 2 - gc2 / 4, gx=plus - minus, gc2=gc2, g3=g3)


def read_runs(folder):
    plots = {}
    for name in list(RUNS) + list(NOISE_RUNS) + ["tone"]:
        plots[name] = raw.read(folder / f"{name}.raw")[-1]
    return plots


def parameters(plots, vcm, temp_c, wires):
    """The model's parameters from the block runs."""
    run = {name: plots[name] for name in RUNS}
    hertz = run["forward"].scale.real

    def vector(name, key):
        return run[name][key]

    # sign: the current of a holding source is positive into the OTA's output
    gm1_forward = vector("forward", "i(vz1)")
    gm1 = -vector("loop", "i(vz1)")
    gm2 = vector("ota2", "i(vz2)")
    a1 = vector("forward", "v(w1)")
    a2 = vector("loop", "v(out)")
    yin1 = -vector("forward", "i(vf1)")
    yin2 = -vector("loop", "i(vf2)")
    zo1 = vector("ota2", "v(w1)")
    zo2 = vector("outputs", "v(out)")
    yo1 = -vector("outputs", "i(vz1)")
    yo2 = -vector("passives", "i(vz2)")
    yc1, yc2, yr1 = (-vector("passives", f"i(v{name})") for name in ("c1", "c2", "r1"))

    def low_name(values):
        return pick(hertz, values, LOW_HZ)

    low = {name: low_name(values) for name, values in
           dict(gm1=gm1, gm1_forward=gm1_forward, gm2=gm2, a1=a1, a2=a2, r1=yr1).items()}
    for name in ("gm1", "gm1_forward", "gm2", "a1", "a2"):
        if low[name].real <= 0:
            raise measure.MeasureError(f"{name} is {low[name].real:.3g} at {LOW_HZ:g} Hz: a block is not working")

    # the phases are read near the pole frequency that the low-frequency figures give
    w = 2 * np.pi
    c1 = pick(hertz, yc1, 40e6).imag / (w * 40e6)
    c2 = pick(hertz, yc2, 40e6).imag / (w * 40e6)
    estimate = np.sqrt(low["gm1"].real * low["gm2"].real * low["a1"].real * low["a2"].real / (c1 * c2)) / w
    at = float(estimate)

    def ota(values, output, terms, noise=None):
        there = pick(hertz, values, at)
        delay = -np.angle(there) / (w * at)
        noise_hz, noise_density = noise if noise is not None else ((), ())
        return model.Transconductor(
            gm=abs(low_name(values)), delay=float(delay), go=low_name(output).real,
            co=pick(hertz, output, at).imag / (w * at), noise_hz=noise_hz, noise=noise_density,
            measured=model.Table(hertz, values), output=model.Table(hertz, output), **terms)

    def follower(gain, admittance, impedance, noise):
        there = pick(hertz, gain, at)
        lag = -np.angle(there)
        pole = at / np.tan(lag) if lag > 0 else np.inf
        y, z = pick(hertz, admittance, at), pick(hertz, impedance, at)
        return model.Follower(gain=abs(low_name(gain)), pole_hz=float(pole), gin=y.real, cin=y.imag / (w * at),
                              ro=z.real, lo=z.imag / (w * at), noise_hz=noise[0], noise=noise[1],
                              measured=model.Table(hertz, gain), input=model.Table(hertz, admittance),
                              output=model.Table(hertz, impedance))

    def noise(name):
        plot = plots[name]
        return plot.scale.real, np.abs(plot["inoise_spectrum"])

    # OTA2's - input is on the common mode in the filter as on its bench, so its terms stay lumped on vd
    terms1 = ota1_terms(plots["tone"])
    g2, g3 = tone_terms(plots["tone"], "v(p2)", "i(vz2)")
    ota1 = ota(gm1, yo1, terms1)
    ota1_forward = ota(gm1_forward, yo1, terms1, noise("noise_ota1"))
    ota2 = ota(gm2, yo2, dict(g2=g2, g3=g3), noise("noise_ota2"))
    filter_model = model.Filter(
        ota1=ota1, ota1_forward=ota1_forward, ota2=ota2,
        follower1=follower(a1, yin1, zo1, noise("noise_follower1")),
        follower2=follower(a2, yin2, zo2, noise("noise_follower2")),
        c1=c1, c2=c2, r1=1 / low["r1"].real, temp_c=temp_c, wiring=wires,
        passives={"c1": model.Table(hertz, yc1), "c2": model.Table(hertz, yc2), "r1": model.Table(hertz, yr1)})
    extras = {"bandwidth1_hz": bandwidth(hertz, a1), "bandwidth2_hz": bandwidth(hertz, a2),
              "phase_hz": at}
    return filter_model, extras


def bandwidth(frequency, gain):
    """-3 dB frequency of a follower's gain (the top of the sweep if it never falls that far)."""
    magnitude = np.abs(gain) / np.abs(gain[np.argmin(frequency)])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    return float(frequency[below[0]]) if len(below) else float(frequency.max())


def run(deck_name, text, folder):
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = folder / deck_name.replace(".sp", ".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {deck_name} (exit {done.returncode}), see {log.name}")


def summary(filter_model, extras, measured):
    """Figures to print, each marked by its source in its name."""
    p = filter_model
    grid = model.ac_grid()
    response = p.response(grid)
    f0, q = measure.fit_biquad(grid, response)
    ideal_f0, ideal_q = p.ideal_f0_q()
    figures = {
        "model_f0_mhz": f0 / 1e6,
        "model_q": q,
        "model_ideal_f0_mhz": ideal_f0 / 1e6,
        "model_ideal_q": ideal_q,
        "filter_f0_mhz": measured[0] / 1e6,
        "filter_q": measured[1],
        "f0_error_pct": abs(f0 / measured[0] - 1) * 100,
        "q_error_pct": abs(q / measured[1] - 1) * 100,
        "model_peaking_db": measure.peaking_db(grid, response),
        "model_rejection_200m_db": measure.rejection_db(grid, response, 200e6),
        "model_noise_uvrms": p.output_noise() * 1e6,
        "model_thd_db": p.thd_db(4e6, 0.1),
        "ota1_gm_ms": p.ota1.gm * 1e3,
        "ota1_forward_gm_ms": p.ota1_forward.gm * 1e3,
        "ota2_gm_ms": p.ota2.gm * 1e3,
        "ota1_phase_deg": -np.degrees(2 * np.pi * extras["phase_hz"] * p.ota1.delay),
        "ota2_phase_deg": -np.degrees(2 * np.pi * extras["phase_hz"] * p.ota2.delay),
        "ota1_go_us": p.ota1.go * 1e6,
        "ota2_go_us": p.ota2.go * 1e6,
        "ota1_co_ff": p.ota1.co * 1e15,
        "ota2_co_ff": p.ota2.co * 1e15,
        "ota1_g2_ma_per_v2": abs(p.ota1.g2) * 1e3,
        "ota2_g2_ma_per_v2": abs(p.ota2.g2) * 1e3,
        "ota1_gx_ma_per_v2": abs(p.ota1.gx) * 1e3,
        "ota1_gc2_ma_per_v2": abs(p.ota1.gc2) * 1e3,
        "ota1_g3_ma_per_v3": abs(p.ota1.g3) * 1e3,
        "ota2_g3_ma_per_v3": abs(p.ota2.g3) * 1e3,
        "ota1_noise_nv": float(model.density(p.ota1_forward, 1e6)[0]) * 1e9,
        "ota2_noise_nv": float(model.density(p.ota2, 1e6)[0]) * 1e9,
        "follower1_gain": p.follower1.gain,
        "follower2_gain": p.follower2.gain,
        "follower1_bandwidth_mhz": extras["bandwidth1_hz"] / 1e6,
        "follower2_bandwidth_mhz": extras["bandwidth2_hz"] / 1e6,
        "follower1_noise_nv": float(model.density(p.follower1, 1e6)[0]) * 1e9,
        "follower2_noise_nv": float(model.density(p.follower2, 1e6)[0]) * 1e9,
        "c1_pf": p.c1 * 1e12,
        "c2_pf": p.c2 * 1e12,
        "r1_ohm": p.r1,
    }
    for name, value in p.wiring.items():
        figures[f"wiring_{name}_ff"] = value * 1e15
    return figures


def plain(value):
    """A parameter as JSON holds it: tables as frequency, real and imaginary lists."""
    if isinstance(value, complex):
        return {"real": value.real, "imag": value.imag}
    if isinstance(value, model.Table):
        return {"hertz": value.hertz.tolist(), "real": value.values.real.tolist(), "imag": value.values.imag.tolist()}
    if isinstance(value, (np.ndarray, tuple, list)):
        return [plain(each) for each in value]
    if isinstance(value, (np.floating, float, int)):
        return float(value)
    return value


def table(value):
    if isinstance(value, dict) and "hertz" not in value:
        return complex(value["real"], value["imag"])
    if isinstance(value, dict):
        return model.Table(value["hertz"], np.asarray(value["real"]) + 1j * np.asarray(value["imag"]))
    return value


def save(filter_model, path):
    """The model's parameters as JSON, for the long records."""
    data = {}
    for field in ("ota1", "ota1_forward", "ota2", "follower1", "follower2"):
        data[field] = {key: plain(value) for key, value in vars(getattr(filter_model, field)).items()}
    for field in ("c1", "c2", "r1", "temp_c"):
        data[field] = float(getattr(filter_model, field))
    data["wiring"] = {key: float(value) for key, value in filter_model.wiring.items()}
    data["passives"] = {key: plain(value) for key, value in filter_model.passives.items()}
    Path(path).write_text(json.dumps(data))


def load(path):
    """A model saved by save()."""
    data = json.loads(Path(path).read_text())
    blocks = {}
    for field, kind in (("ota1", model.Transconductor), ("ota1_forward", model.Transconductor),
                        ("ota2", model.Transconductor), ("follower1", model.Follower), ("follower2", model.Follower)):
        values = {key: table(value) for key, value in data[field].items()}
        for key in ("noise_hz", "noise"):
            values[key] = tuple(values.get(key, ()))
        blocks[field] = kind(**values)
    return model.Filter(**blocks, c1=data["c1"], c2=data["c2"], r1=data["r1"], temp_c=data["temp_c"],
                        wiring=data["wiring"], passives={key: table(value) for key, value in data["passives"].items()})


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("Error: the model bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
        return 1
    try:
        vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        text = Path(netlist).read_text()
        run("blocks.sp", block_deck(header, netlist, fixture(vcm, passive_fixture(text, vcm)), vcm), folder)
        run("tone.sp", tone_deck(header, netlist, vcm), folder)
        run("filter.sp", filter_deck(header, netlist), folder)
        plots = read_runs(folder)
        wires = wiring(text)
        filter_model, extras = parameters(plots, vcm, temp_c, wires)
        response = raw.find(raw.read(folder / "filter.raw"), "AC Analysis")
        measured = measure.fit_biquad(response.scale.real, response["v(out)"] / response["v(drive)"])
        figures = summary(filter_model, extras, measured)
        save(filter_model, folder / "model.json")
    except (OSError, KeyError, ValueError, RuntimeError, NetlistError, raw.RawError, measure.MeasureError,
            subprocess.TimeoutExpired) as error:
        print(f"Error: model: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
