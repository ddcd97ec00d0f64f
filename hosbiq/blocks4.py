"""Blocks of the cascade measured in place, the model that they make, and the cascade's own response.

A command bench: it writes its decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and prints the model's -3 dB
frequency, each section's pole and Q beside the cascade's, and each section's 1/Q and f0 split into its blocks.
"""
import concurrent.futures
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cascade, measure, model, model4, raw
from .blocks import pick, run
from .figures import print_figures
from .spice import NetlistError, subcircuit_bodies

TOP = "hosbiq4"
SWEEP = "dec 40 100k 1g"
LOW_HZ = 100e3
CODES = 4
# the ac bench's connections of the top's ports, in order, and its load on out
BENCH_PORTS = ("vdd", "0", "vcm", "in", "out", "band1", "band0", "pd")
SIGNALS = ("in", "out")
LOAD_F = 1e-12
SOURCE_OHM = 100.0
INJECT_A = 1e-3
# a DC tie that is open at the sweep's frequencies, and an AC feed that is open at DC
TIE_H = 1e9
FEED_F = 1.0
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "q": 3, "m": 4}


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    tail: list  # the cell or model and its parameters

    @property
    def cell(self):
        return self.tail[0].lower()

    def line(self, nodes=None, name=None):
        return " ".join([name or self.name] + list(nodes or self.nodes) + self.tail)


def element(words):
    letter = words[0][0].lower()
    if letter == "x":
        # parameters may hold spaces inside quotes, so the cell is the word before the first parameter
        named = [index for index, word in enumerate(words) if "=" in word]
        last = named[0] - 1 if named else len(words) - 1
        return Element(words[0], [node.lower() for node in words[1:last]], words[last:])
    if letter not in NODE_COUNTS:
        raise NetlistError(f"element of an unknown kind: {' '.join(words)}")
    count = NODE_COUNTS[letter]
    return Element(words[0], [node.lower() for node in words[1:1 + count]], words[1 + count:])


def definitions(text):
    """{cell: (ports, elements)} of every subcircuit in a netlist."""
    return {name: (ports, [element(words) for words in lines])
            for name, (ports, lines) in subcircuit_bodies(text).items()}


def kind(cells, item):
    """ota, follower, array or None, from the ports of the element's cell."""
    if item.cell not in cells:
        return None
    ports = set(cells[item.cell][0])
    if {"inp", "inn", "z"} <= ports:
        return "ota"
    if {"inp", "inn", "out"} <= ports:
        return "follower"
    if "top" in ports and ports & {"band0", "band1"}:
        return "array"
    return None


def pins(cells, item):
    return dict(zip(cells[item.cell][0], item.nodes))


def flatten(cells, top=TOP):
    """The top's elements with every level that holds an OTA or a follower opened out, and the top's ports."""
    if top not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")

    def holds_block(cell):
        return any(kind(cells, inner) in ("ota", "follower") for inner in cells[cell][1])

    def expand(items, prefix, mapping):
        flat = []
        for item in items:
            nodes = [mapping.get(node, node if node == "0" else f"{node}{prefix}") for node in item.nodes]
            placed = Element(f"{item.name}{prefix}", nodes, item.tail)
            if item.cell in cells and kind(cells, item) is None and holds_block(item.cell):
                inner_ports, inner = cells[item.cell]
                flat += expand(inner, f"{prefix}_{item.name.lower()}", dict(zip(inner_ports, nodes)))
            else:
                flat.append(placed)
        return flat

    ports, items = cells[top]
    if len(ports) != len(BENCH_PORTS):
        raise NetlistError(f"{top} has {len(ports)} ports, the bench connects {len(BENCH_PORTS)}")
    return expand(items, "", dict(zip(ports, BENCH_PORTS)))


@dataclasses.dataclass
class Section:
    ota1: Element
    follower1: Element
    ota2: Element
    follower2: Element
    z1: str
    z2: str
    w1: str
    w2: str


def find_sections(cells, flat):
    """Each OTA1, W1, OTA2, W2 chain whose W2 returns to its OTA1's - input, in signal order from in."""
    otas = [item for item in flat if kind(cells, item) == "ota"]
    followers = [item for item in flat if kind(cells, item) == "follower"]

    def follower_at(net):
        found = [item for item in followers if pins(cells, item)["inp"] == net]
        return found[0] if len(found) == 1 else None

    chains = []
    for first in otas:
        follower1 = follower_at(pins(cells, first)["z"])
        if follower1 is None:
            continue
        w1 = pins(cells, follower1)["out"]
        seconds = [item for item in otas if pins(cells, item)["inp"] == w1]
        if len(seconds) != 1:
            continue
        follower2 = follower_at(pins(cells, seconds[0])["z"])
        if follower2 is None or pins(cells, follower2)["out"] != pins(cells, first)["inn"]:
            continue
        chains.append(Section(first, follower1, seconds[0], follower2, pins(cells, first)["z"],
                              pins(cells, seconds[0])["z"], w1, pins(cells, follower2)["out"]))

    ordered, net = [], "in"
    while True:
        following = [chain for chain in chains if pins(cells, chain.ota1)["inp"] == net]
        if not following:
            break
        ordered.append(following[0])
        net = following[0].w2
    if len(ordered) != 2 or ordered[-1].w2 != "out":
        raise NetlistError(f"found {len(ordered)} sections from in, not two ending at out")
    return ordered


def bias_element(cells, flat):
    """The element that feeds the blocks' ib pins."""
    legs = {pins(cells, item)["ib"] for item in flat if kind(cells, item) in ("ota", "follower")}
    found = [item for item in flat if kind(cells, item) is None and legs & set(item.nodes)]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} elements feed the blocks' bias pins, not one")
    return found[0], legs


def ideal_groups(cells, array):
    """The MIM devices of an array with every switch closed and perfect, by the top net of their bank's bit
    (None for the base): {net: [(device line tail)]}."""
    ports, items = cells[array.cell]
    outside = dict(zip(ports, array.nodes))
    drivers = {}
    for item in items:
        if item.cell in cells and {"gate", "bit"} <= set(cells[item.cell][0]):
            driver = pins(cells, item)
            drivers[driver["gate"]] = outside.get(driver["bit"], driver["bit"])
    groups = {}
    for item in items:
        if "cap_mim" in item.cell and item.nodes[0] == "top":
            groups.setdefault(None, []).append(item.tail)
        elif item.cell in cells and {"top", "gate"} <= set(cells[item.cell][0]):
            bank = pins(cells, item)
            units = [inner for inner in cells[item.cell][1] if "cap_mim" in inner.cell and inner.nodes[0] == "top"]
            if len(units) != 1 or bank["gate"] not in drivers:
                raise NetlistError(f"bank {item.name} of {array.cell}: no single MIM unit or no driver")
            groups.setdefault(drivers[bank["gate"]], []).append(units[0].tail)
    if None not in groups:
        raise NetlistError(f"array {array.cell} has no base capacitor")
    return groups


@dataclasses.dataclass
class Fixture:
    text: str
    sections: list
    probes: dict  # (section, net role) -> vector name
    ammeters: dict  # (section, z1 or z2) -> [(role, source name)]
    ideal: dict  # (section, c1 or c2) -> {bit net or None: source name}


def fixture(cells, flat):
    """The cascade with each section's loop and the link between sections opened at OTA1's inputs.

    Each opened input follows its net at DC through a large inductor, so every block sits at its own operating
    point, and takes its AC from a source through a large capacitor. A copy of each opened OTA1, on a second bias
    cell with its output on vcm, keeps the gate load on the net that it left. Every pin on Z1 and Z2 is read by an
    ammeter.
    """
    sections = find_sections(cells, flat)
    bias, legs = bias_element(cells, flat)
    names = ("a", "b")
    renamed = {}  # (element name, pin index) -> net
    lines, probes, ammeters, ideal = [], {}, {}, {}
    dummies = []

    for tag, chain in zip(names, sections):
        ota1 = chain.ota1
        ports = cells[ota1.cell][0]
        for pin, role in (("inp", "drive"), ("inn", "return")):
            index = ports.index(pin)
            original = ota1.nodes[index]
            node = f"fixture_{tag}_{role}"
            renamed[(ota1.name, index)] = node
            lines += [f"L{tag}_{role} {node} {original} {TIE_H:g}",
                      f"C{tag}_{role} {node} fixture_{tag}_{role}_feed {FEED_F:g}",
                      f"V{tag}_{role} fixture_{tag}_{role}_feed 0 dc 0 ac 0"]
            probes[(tag, role)] = f"v({node})"
            probes[(tag, f"{role}_current")] = f"i(v{tag}_{role})"
            dummies.append((ota1, index))
        probes.update({(tag, "z1"): f"v({chain.z1})", (tag, "z2"): f"v({chain.z2})",
                       (tag, "w1"): f"v({chain.w1})", (tag, "w2"): f"v({chain.w2})"})
        lines.append(f"I{tag}_w2 0 {chain.w2} dc 0 ac 0")

        for node_role, net, ota in (("z1", chain.z1, chain.ota1), ("z2", chain.z2, chain.ota2)):
            ammeters[(tag, node_role)] = []
            lines.append(f"I{tag}_{node_role} 0 {net} dc 0 ac 0")
            for item in flat:
                for index, node in enumerate(item.nodes):
                    if node != net:
                        continue
                    role = ("ota" if item is ota else "follower" if item in (chain.follower1, chain.follower2)
                            else "array" if kind(cells, item) == "array"
                            else "r1" if "res" in item.cell else "other")
                    source = f"vam_{tag}_{node_role}_{len(ammeters[(tag, node_role)])}"
                    pin_net = f"{net}_{source}"
                    renamed[(item.name, index)] = pin_net
                    # the ammeter reads current out of the OTA, and into every load
                    lines.append(f"{source} {pin_net} {net} 0" if role == "ota" else f"{source} {net} {pin_net} 0")
                    ammeters[(tag, node_role)].append((role, source))
                    if role == "array":
                        groups = ideal_groups(cells, item)
                        ideal[(tag, "c1" if node_role == "z1" else "c2")] = {}
                        for bit, tails in groups.items():
                            node_name = f"ideal_{tag}_{node_role}_{bit or 'base'}"
                            source_name = f"videal_{tag}_{node_role}_{bit or 'base'}"
                            lines.append(f"{source_name} {node_name} 0 dc {{vcm}} ac 1")
                            for count, tail in enumerate(tails):
                                lines.append(f"x{node_name}_{count} {node_name} 0 {' '.join(tail)}")
                            ideal[(tag, "c1" if node_role == "z1" else "c2")][bit] = source_name

    # the circuit itself, with the opened pins moved
    for item in flat:
        nodes = [renamed.get((item.name, index), node) for index, node in enumerate(item.nodes)]
        lines.append(item.line(nodes))

    # copies of the opened OTA1 inputs, one bias leg of the second bias cell each
    spare = sorted(legs)
    lines.append(bias.line([node if node in BENCH_PORTS else f"dummy_{node}" for node in bias.nodes],
                           name=f"{bias.name}_dummy"))
    used = []
    for count, (ota, index) in enumerate(dummies):
        ports = cells[ota.cell][0]
        nodes = []
        for position, (port, node) in enumerate(zip(ports, ota.nodes)):
            if position == index or (node in BENCH_PORTS and node not in SIGNALS):
                nodes.append(node)
            elif port == "ib":
                # every leg of the bias cell carries one current, so any free leg serves
                leg = node if node not in used else next(other for other in spare if other not in used)
                used.append(leg)
                nodes.append(f"dummy_{leg}")
            elif node in bias.nodes:
                nodes.append(node)
            else:
                nodes.append("vcm")
        lines.append(ota.line(nodes, name=f"{ota.name}_dummy{count}"))
    for leg in spare:
        if leg not in used:
            lines.append(f"Vspare_{leg} dummy_{leg} vcm 0")

    bench = [
        "Vsupply vdd 0 {vdd}",
        "Vref vcm 0 {vcm}",
        "Vin in 0 dc {vcm} ac 0",
        f"Cload out 0 {LOAD_F:g}",
        "Vband1 band1 0 0",
        "Vband0 band0 0 0",
        "Vpd pd 0 0",
    ]
    return Fixture("\n".join(bench + lines), sections, probes, ammeters, ideal)


RUNS = {
    "forward": ("va_drive", "vb_drive"),
    "loop": ("va_return", "vb_return"),
    "inject": ("ia_z1", "ia_z2", "ia_w2", "ib_z1", "ib_z2", "ib_w2"),
}


def nodeset(cells, flat, instances):
    """The ac bench's pull of each bias cell towards its working state, where the bias cell has that node."""
    bias, _ = bias_element(cells, flat)
    nets = {node for item in cells[bias.cell][1] for node in item.nodes}
    if "rb" not in nets:
        return ""
    return ".nodeset " + " ".join(f"v({instance}.rb)=0.09" for instance in instances)


def fixture_deck(header, netlist, cells, flat, built):
    bias, _ = bias_element(cells, flat)
    sources = [source for group in RUNS.values() for source in group]
    vectors = sorted(set(built.probes.values())
                     | {f"i({source})" for group in built.ammeters.values() for _, source in group}
                     | {f"i({source})" for group in built.ideal.values() for source in group.values()})
    body = []
    for code in range(CODES):
        body.append(f"alter vband0 dc={'$&high' if code & 1 else 0}")
        body.append(f"alter vband1 dc={'$&high' if code & 2 else 0}")
        for name, driven in RUNS.items():
            amplitude = {source: (INJECT_A if source.startswith("i") else 1) for source in driven}
            body.append("\n".join(f"alter @{source}[acmag] = {amplitude.get(source, 0):g}" for source in sources))
            body.append(f"ac {SWEEP}\nwrite fixture_c{code}_{name}.raw {' '.join(vectors)}")
    return f"""* hosbiq4 blocks in place: both sections opened at OTA1's inputs, every code
.include "{header}"
.include "{netlist}"
.csparam high={{vdd}}
{built.text}
{nodeset(cells, flat, (bias.name, f"{bias.name}_dummy"))}
.control
set num_threads=1
{chr(10).join(body)}
.endc
.end
"""


def cascade_deck(header, netlist, cells, flat):
    body = []
    for code in range(CODES):
        body.append(f"alter vband0 dc={'$&high' if code & 1 else 0}")
        body.append(f"alter vband1 dc={'$&high' if code & 2 else 0}")
        body.append(f"ac {SWEEP}\nwrite cascade_c{code}.raw v(out) v(xdut.mid) v(drive)")
    bias, _ = bias_element(cells, flat)
    return f"""* hosbiq4 ac response at each code, as the ac bench drives it
.include "{header}"
.include "{netlist}"
.csparam high={{vdd}}
Vsupply vdd 0 {{vdd}}
Vref vcm 0 {{vcm}}
Vdrive drive 0 dc {{vcm}} ac 1
Rsource drive in {SOURCE_OHM:g}
Cload out 0 {LOAD_F:g}
Vband1 band1 0 0
Vband0 band0 0 0
Vpd pd 0 0
xdut {' '.join(BENCH_PORTS)} {TOP}
{nodeset(cells, flat, (f"xdut.{bias.name}",))}
.control
set num_threads=1
{chr(10).join(body)}
.endc
.end
"""


def only_plot(path):
    plots = [plot for plot in raw.read(path) if plot.name.lower().startswith("ac analysis")]
    if len(plots) != 1:
        raise raw.RawError(f"{path.name} holds {len(plots)} AC plots, not one")
    return plots[0]


def section_model(built, tag, runs, ideal_runs, code, temp_c):
    """One section's model.Filter at one code from the fixture's three runs."""
    forward, loop, inject = runs["forward"], runs["loop"], runs["inject"]
    hertz = forward.scale.real

    def probe(plot, role):
        return plot[built.probes[(tag, role)]]

    def current(plot, node_role, wanted):
        total = np.zeros(len(hertz), dtype=complex)
        for role, source in built.ammeters[(tag, node_role)]:
            if role in wanted:
                total = total + plot[f"i({source})"]
        return total

    z1, z2 = probe(forward, "z1"), probe(forward, "z2")

    # OTA1: its inputs are held in the injection run, so its output admittance comes alone
    yo1 = -current(inject, "z1", {"ota"}) / probe(inject, "z1")
    gm1_forward = (current(forward, "z1", {"ota"}) + yo1 * z1) / probe(forward, "drive")
    gm1 = -(current(loop, "z1", {"ota"}) + yo1 * probe(loop, "z1")) / probe(loop, "return")

    # OTA2: i = Gm2 w1 - Yo2 z2 in the forward and the injection runs
    w_f, z_f, i_f = probe(forward, "w1"), z2, current(forward, "z2", {"ota"})
    w_i, z_i, i_i = probe(inject, "w1"), probe(inject, "z2"), current(inject, "z2", {"ota"})
    determinant = -w_f * z_i + z_f * w_i
    gm2 = (-i_f * z_i + z_f * i_i) / determinant
    yo2 = (w_f * i_i - w_i * i_f) / determinant

    a1 = probe(forward, "w1") / z1
    a2 = probe(forward, "w2") / z2
    loads = {name: current(forward, node_role, {role}) / (z1 if node_role == "z1" else z2)
             for name, node_role, role in (("c1", "z1", "array"), ("c2", "z2", "array"), ("r1", "z2", "r1"),
                                           ("z1", "z1", "other"), ("z2", "z2", "other"),
                                           ("follower1", "z1", "follower"), ("follower2", "z2", "follower"))}

    def low(values):
        return pick(hertz, values, LOW_HZ)

    for name, values in (("gm1", gm1), ("gm1_forward", gm1_forward), ("gm2", gm2), ("a1", a1), ("a2", a2)):
        if low(values).real <= 0:
            raise measure.MeasureError(f"section {tag}, code {code}: {name} is {low(values).real:.3g} at "
                                       f"{LOW_HZ:g} Hz, a block is not working")
    r1 = 1 / low(loads["r1"]).real
    capacitance = {}
    for name in ("c1", "c2"):
        plot = ideal_runs
        total = 0.0
        for bit, source in built.ideal[(tag, name)].items():
            weight = 1 if bit is None else (code & 1 if bit == "band0" else code >> 1 & 1 if bit == "band1" else None)
            if weight is None:
                raise NetlistError(f"a bank of {name} in section {tag} is switched by {bit}, not a band pin")
            # the MIM groups are driven at 1 V at every run, so any run reads them
            admittance = -plot[f"i({source})"]
            total += weight * pick(hertz, admittance, 1e6).imag / (2 * np.pi * 1e6)
        capacitance[name] = total

    def table(values):
        return model.Table(hertz, values)

    filter_model = model.Filter(
        ota1=model.Transconductor(gm=abs(low(gm1)), measured=table(gm1), output=table(yo1)),
        ota1_forward=model.Transconductor(gm=abs(low(gm1_forward)), measured=table(gm1_forward), output=table(yo1)),
        ota2=model.Transconductor(gm=abs(low(gm2)), measured=table(gm2), output=table(yo2)),
        follower1=model.Follower(gain=abs(low(a1)), measured=table(a1), input=table(loads["follower1"])),
        follower2=model.Follower(gain=abs(low(a2)), measured=table(a2), input=table(loads["follower2"])),
        c1=capacitance["c1"], c2=capacitance["c2"], r1=r1, temp_c=temp_c,
        passives={name: table(loads[name]) for name in ("c1", "c2", "r1", "z1", "z2")})
    in_place = current(forward, "z2", {"ota"}) / probe(forward, "w1")

    # OTA1's input two-port (current into each pin) and W2's output impedance under its own load
    drive, back = probe(forward, "drive"), probe(loop, "return")
    ports = model4.InputPorts(
        plus=table(-probe(forward, "drive_current") / drive),
        plus_from_minus=table(-probe(loop, "drive_current") / back),
        minus_from_plus=table(-probe(forward, "return_current") / drive))
    output = (probe(inject, "w2") - a2 * probe(inject, "z2")) / INJECT_A
    return filter_model, {"ota2_in_place": table(in_place), "inputs": ports, "output": table(output)}


def phase_deg(value):
    return float(np.degrees(np.angle(value)))


def block_figures(prefix, section, extras, at):
    """Each block's gain and phase, and the loads, at one frequency."""
    s = 2j * np.pi * at
    figures = {
        f"{prefix}ota1_gm_ms": abs(section.ota1.transconductance(at)) * 1e3,
        f"{prefix}ota1_phase_deg": phase_deg(section.ota1.transconductance(at)),
        f"{prefix}ota2_gm_ms": abs(section.ota2.transconductance(at)) * 1e3,
        f"{prefix}ota2_phase_deg": phase_deg(section.ota2.transconductance(at)),
        f"{prefix}ota2_loaded_phase_deg": phase_deg(extras["ota2_in_place"](at)),
        f"{prefix}follower1_gain": abs(section.follower1.transfer(at)),
        f"{prefix}follower1_phase_deg": phase_deg(section.follower1.transfer(at)),
        f"{prefix}follower2_gain": abs(section.follower2.transfer(at)),
        f"{prefix}follower2_phase_deg": phase_deg(section.follower2.transfer(at)),
        f"{prefix}ota1_output_ff": (section.ota1.admittance(at) / s).real * 1e15,
        f"{prefix}ota2_output_ff": (section.ota2.admittance(at) / s).real * 1e15,
        f"{prefix}follower1_input_ff": (section.follower1.admittance(at) / s).real * 1e15,
        f"{prefix}follower2_input_ff": (section.follower2.admittance(at) / s).real * 1e15,
        f"{prefix}c1_banks_ff": (section.passive("c1", at) / s).real * 1e15 - section.c1 * 1e15,
        f"{prefix}c2_banks_ff": (section.passive("c2", at) / s).real * 1e15 - section.c2 * 1e15,
        f"{prefix}r1_ff": (section.passive("r1", at) / s).real * 1e15,
    }
    return {name: float(value) for name, value in figures.items()}


def coupled(sections, extras):
    return model4.Cascade(tuple(sections), inputs=tuple(extra["inputs"] for extra in extras),
                          outputs=tuple(extra["output"] for extra in extras), source_ohm=SOURCE_OHM)


def figures_of(models, measured, frequency):
    """Printed figures: per code the -3 dB frequencies and both sections' poles, then the split at code 00."""
    figures = {"f0_error_pct": []}
    for code, (sections, extras) in enumerate(models):
        cascade_model = coupled(sections, extras)
        response = measured[code]
        corner_model = cascade_model.corner_frequency(frequency)
        corner = cascade.corner_frequency(frequency, response)
        figures["f0_error_pct"].append(100 * abs(corner_model / corner - 1))
        figures[f"f3db_model_c{code}_mhz"] = corner_model / 1e6
        figures[f"f3db_cascade_c{code}_mhz"] = corner / 1e6
        poles_model = cascade_model.poles(frequency)
        poles = cascade.fit_fourth_order(frequency, response)
        for tag, (f_model, q_model), (f_cascade, q_cascade) in zip("ab", poles_model, poles):
            figures[f"f{tag}_model_c{code}_mhz"] = f_model / 1e6
            figures[f"f{tag}_cascade_c{code}_mhz"] = f_cascade / 1e6
            figures[f"q{tag}_model_c{code}"] = q_model
            figures[f"q{tag}_cascade_c{code}"] = q_cascade
            figures[f"inverse_q{tag}_error_c{code}"] = 1 / q_model - 1 / q_cascade

    # the split of each section at code 00, read at the section's own pole frequency and at 40 MHz
    sections, extras = models[0]
    poles_model = coupled(sections, extras).poles(frequency)
    poles_apart = model4.Cascade(tuple(sections)).poles(frequency)
    for tag, section, extra, (f_pole, q_pole), (f_apart, q_apart) in zip("ab", sections, extras, poles_model,
                                                                           poles_apart):
        f_loop, q_loop = model4.section_f0_q(section, f_pole)
        f_ideal, q_ideal, parts, together = model4.split(section, f_loop)
        figures[f"{tag}_ideal_f0_mhz"] = f_ideal / 1e6
        figures[f"{tag}_ideal_q"] = q_ideal
        figures[f"{tag}_loop_f0_mhz"] = f_loop / 1e6
        figures[f"{tag}_loop_q"] = q_loop
        figures[f"{tag}_c1_pf"] = section.c1 * 1e12
        figures[f"{tag}_c2_pf"] = section.c2 * 1e12
        figures[f"{tag}_r1_ohm"] = section.r1
        for part, (inverse_q, f0_pct) in parts.items():
            figures[f"{tag}_{part}_inverse_q"] = inverse_q
            figures[f"{tag}_{part}_f0_pct"] = f0_pct
        figures[f"{tag}_parts_inverse_q"] = sum(value[0] for value in parts.values())
        figures[f"{tag}_parts_f0_pct"] = sum(value[1] for value in parts.values())
        figures[f"{tag}_together_inverse_q"], figures[f"{tag}_together_f0_pct"] = together
        # the fourth-order fit of the sections apart against each loop's own poles, then what the source, the
        # W2 output impedances and the OTA1 input coupling add in the cascade
        figures[f"{tag}_fit_inverse_q"] = 1 / q_apart - 1 / q_loop
        figures[f"{tag}_fit_f0_pct"] = 100 * (f_apart / f_loop - 1)
        figures[f"{tag}_coupling_inverse_q"] = 1 / q_pole - 1 / q_apart
        figures[f"{tag}_coupling_f0_pct"] = 100 * (f_pole / f_apart - 1)
        figures.update(block_figures(f"{tag}_", section, extra, f_loop))
        figures.update(block_figures(f"{tag}_40m_", section, extra, 40e6))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("Error: the model4 bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
        return 1
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        cells = definitions(Path(netlist).read_text())
        flat = flatten(cells)
        built = fixture(cells, flat)
        decks = {"fixture.sp": fixture_deck(header, netlist, cells, flat, built),
                 "cascade.sp": cascade_deck(header, netlist, cells, flat)}
        # the two decks run side by side, one ngspice thread each
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run, name, text, folder) for name, text in decks.items()]
            for job in jobs:
                job.result()

        models, measured = [], []
        frequency = None
        for code in range(CODES):
            runs = {name: only_plot(folder / f"fixture_c{code}_{name}.raw") for name in RUNS}
            sections, extras = [], []
            for tag in "ab":
                section, extra = section_model(built, tag, runs, runs["forward"], code, temp_c)
                sections.append(section)
                extras.append(extra)
            models.append((sections, extras))
            plot = only_plot(folder / f"cascade_c{code}.raw")
            frequency = plot.scale.real
            measured.append(plot["v(out)"] / plot["v(drive)"])
        figures = figures_of(models, measured, frequency)
    except (OSError, KeyError, ValueError, RuntimeError, NetlistError, raw.RawError, measure.MeasureError,
            subprocess.TimeoutExpired) as error:
        print(f"Error: model4: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
