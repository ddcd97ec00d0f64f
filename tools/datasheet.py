#!/usr/bin/env python3
"""Writes doc/datasheet.rst from the last whole signoff run of both configurations, the model saved at each corner,
the error budget and the long records."""
import argparse
import copy
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hosbiq import blocks, budget, measure  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "slow_cold_low_rc", "fast_cold", "slow_hot_low_rc", "fast_hot_low_rc"]
LOCKED = CORNERS[:5]

# spec rows in the order of the datasheet: row, what, source, decimals
ROWS = [
    ("f0", "f0, 30 mismatch samples", "extracted", 2),
    ("peaking", "passband peaking", "extracted", 3),
    ("rejection_200m", "rejection at 200 MHz (stretch)", "extracted", 1),
    ("thd", "THD, 200 mVpp at 4 MHz", "extracted", 1),
    ("noise", "output noise, 1 kHz to 200 MHz", "extracted", 1),
    ("function_typical", "tone gain from power-up at tt", "extracted", 3),
    ("function", "tone gain from power-up", "extracted", 3),
    ("follower_pm", "follower phase margin under its load", "schematic", 1),
    ("bias_settle", "bias settled after a supply ramp", "extracted", 2),
    ("supply_current", "supply current", "extracted", 2),
    ("headroom", "least Vds - Vdsat, input at 0.80 and 1.00 V", "extracted", 1),
    ("ota_supply", "OTA Gm change from 1.62 to 1.98 V", "schematic", 3),
    ("model_f0", "model f0 against the extracted filter", "model and extracted", 2),
]


class Missing(Exception):
    pass


def read(path):
    if not path.exists():
        raise Missing(f"{path} is missing")
    return path.read_text()


def printed(path):
    """name = value lines of a bench's log."""
    values = {}
    for line in read(path).splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def values_table(run):
    table = defaultdict(lambda: defaultdict(list))
    units = {}
    with open(run / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["value"]:
                table[row["row"]][row["where"].split()[0]].append(float(row["value"]))
            units[row["row"]] = row["unit"]
    return table, units


def limits():
    rows = {}
    for name in ("signoff/hosbiq.limits.toml", "signoff/hosbiq.toml"):
        for row in tomllib.loads(read(ROOT / name)).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"{low:g} or more" if low is not None else f"{high:g} or less"


def corner_table():
    corners = {}
    for name in ("signoff/hosbiq.limits.toml", "signoff/hosbiq.toml"):
        for corner in tomllib.loads(read(ROOT / name)).get("corner", []):
            corners[corner["name"]] = corner
    return corners


def cell(values, decimals, mean=False):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.{decimals}f}"
    text = f"{min(values):.{decimals}f} to {max(values):.{decimals}f}"
    return text + (f" (mean {statistics.mean(values):.{decimals}f})" if mean else "")


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {value}" for value in row[1:]]
    return lines


# f0 of the model split into its factors: passives, Gm R, tracking, wiring, and the rest (device loads at Z and W
# and excess phase); their product is the model's f0
def factors(model):
    f0, _ = model.f0_q()
    bare = copy.deepcopy(model)
    bare.wiring = {}
    f0_bare, _ = bare.f0_q()
    gm = math.sqrt(model.ota1.gm * model.ota2.gm)
    tracking = math.sqrt(model.follower1.gain * model.follower2.gain)
    passive = 1 / (model.r1 * math.sqrt(model.c1 * model.c2))
    ideal = gm * tracking / math.sqrt(model.c1 * model.c2) / (2 * math.pi)
    return {
        "r1": model.r1,
        "c": math.sqrt(model.c1 * model.c2),
        "passives": passive,
        "gm_r": gm * model.r1,
        "tracking": tracking,
        "wiring": f0 / f0_bare,
        "devices": f0_bare / ideal,
        "f0": f0,
    }


def change(percent):
    return f"widen the spread by {percent:.1f}%" if percent >= 0 else f"narrow the spread by {-percent:.1f}%"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/hosbiq")
    parser.add_argument("--layout-run", type=Path, default=ROOT / "build/signoff/hosbiq_layout")
    parser.add_argument("--name", required=True, help="the run's name in the documents, e.g. 'run D'")
    parser.add_argument("--commit", default="HEAD", help="the commit that the run was made on")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.rst")
    arguments = parser.parse_args()
    try:
        text = datasheet(arguments)
    except (Missing, KeyError, ValueError, OSError) as error:
        print(f"datasheet: {error}")
        return 1
    arguments.out.write_text(text)
    return 0


def datasheet(arguments):
    spec = arguments.run / "spec"
    report = json.loads(read(arguments.run / "report.json"))
    layout_report = json.loads(read(arguments.layout_run / "report.json"))
    table, units = values_table(spec)
    rows = limits()
    corners = corner_table()
    commit = git("rev-parse", "--short", arguments.commit)
    dirty = ""
    if arguments.commit == "HEAD" and git("status", "--porcelain", "--untracked-files=no"):
        dirty = " with uncommitted changes"
    run = arguments.name

    nominal = {corner: printed(spec / "ac" / corner / "post.log") for corner in CORNERS}
    sample_q = defaultdict(list)
    for corner in CORNERS:
        for folder in sorted((spec / "ac").glob(f"{corner}_sample_*")):
            sample_q[corner].append(printed(folder / "post.log")["q"])
    figures = {corner: printed(spec / "model" / corner / "command.log") for corner in CORNERS}
    models = {corner: blocks.load(spec / "model" / corner / "model.json") for corner in CORNERS}
    split = {corner: factors(models[corner]) for corner in CORNERS}
    drawn = {}
    with open(arguments.layout_run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            drawn[row["where"].split()[0]] = float(row["value"])
    plan = budget.budget()

    lines = [
        "Hosbiq datasheet",
        "================",
        "",
        f".. Generated by tools/datasheet.py from {run} (signoff run of signoff/hosbiq.toml and "
        f"signoff/hosbiq_layout.toml on commit {commit}{dirty}), the model bench's saved models and hosbiq/budget.py. "
        "Do not edit by hand.",
        "",
        "Hosbiq is a second-order Butterworth low-pass filter for SKY130 with its pole near 40 MHz. It takes the "
        "transimpedance stage's output at a 0.9 V common mode and drives the ADC of the management channel, where it "
        "limits noise and aliasing. The filter is a VDBA-C biquad: two voltage differencing buffered amplifiers, "
        "each a degenerated folded transconductor driving a unity-gain follower, with grounded MIM capacitors C1 and "
        "C2 and one res_high_po resistor R1. A beta-multiplier bias on the same resistor unit sets every "
        "transconductance, so f0 follows 1/(R C) and Q follows a resistor ratio. Nothing is trimmed.",
        "",
        f"Every figure below names its source: extracted (the drawn filter's capacitance-only extraction), "
        f"schematic (a block alone, from its schematic) or model (hosbiq/model.py fed by the block benches at the "
        f"same corner). Unless a figure says otherwise it comes from {run}, "
        f"whose verdicts were {report['verdict']} for hosbiq and {layout_report['verdict']} for hosbiq_layout.",
        "",
        "Block diagram",
        "-------------",
        "",
        "::",
        "",
        "    in --> P1 [VDBA1] Z1 --+-- W1 --> P2 [VDBA2] Z2 --+-- W2 --+--> out (ADC, 1 pF)",
        "      +--> N1              C1   vcm --> N2            C2 || R1 to vcm",
        "      |                                                        |",
        "      +--------------------------------------------------------+",
        "    bias: beta multiplier on res_high_po with start-up, one current to every stage",
        "",
        "OTA1 drives Z1 with Gm1 (in - out) into C1, follower 1 copies Z1 to W1, OTA2 drives Z2 with Gm2 W1 into C2 "
        "and R1, and follower 2 copies Z2 to the output. With follower gains a1 and a2,",
        "",
        "::",
        "",
        "    H(s) = Gm1 Gm2 a1 a2 / (s^2 C1 C2 + s C1 / R1 + Gm1 Gm2 a1 a2)",
        "    w0 = sqrt(Gm1 Gm2 a1 a2 / (C1 C2)),   Q = w0 R1 C2",
        "",
        "C1 is six MIM units and C2 two (20.45 um square each), R1 is two resistor units (1.33 kOhm at tt), and each "
        "OTA is degenerated by two units of the same resistor.",
        "",
        "Ports",
        "-----",
        "",
    ]
    lines += rst_table(("port", "direction", "description"), [
        ("vdd", "supply", "1.62 to 1.98 V"),
        ("vss", "ground", "ground and substrate"),
        ("vcm", "input", "0.9 V common-mode reference; it returns R1's signal current, so its source must hold it "
                         "at low impedance up to 200 MHz"),
        ("in", "input", "signal within 50 mV of vcm, from a 100 Ohm source; with the input 50 mV under vcm the THD and headroom rows miss at some corners, listed in signoff/pending (thd_input_offset, headroom_input_range)"),
        ("out", "output", "W2, drives the ADC and 1 pF"),
    ])
    lines += ["", "Operating conditions", "--------------------", ""]
    lines += rst_table(("condition", "range"), [
        ("supply vdd", "1.62 to 1.98 V"),
        ("temperature", "-40 to 95 C"),
        ("common mode vcm", "0.9 V"),
        ("input common mode", "vcm within 50 mV; the rows that miss at 50 mV are listed in signoff/pending"),
        ("input amplitude", "200 mVpp for the THD row"),
        ("source", "100 Ohm, 1 ns edges"),
        ("load", "1 pF"),
    ])

    # corners
    lines += ["", "Corners", "-------", "",
              "The five locked corners are those of the specification. slow_hot_low_rc and fast_hot_low_rc are added "
              "by the project because noise (kT/C) and the bias's overdrive peak hot with R and C low.", ""]
    corner_rows = []
    for name in CORNERS:
        corner = corners[name]
        passives = "typical" if "res" not in corner else f"R {corner['res']}, C {corner['cap']}"
        corner_rows.append((name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives))
    lines += rst_table(("corner", "process", "supply", "temperature", "R and C"), corner_rows)

    # characteristics
    lines += ["", "Electrical characteristics", "--------------------------", "",
              f"Rows of the specification and of the project, by corner, from {run}. A cell with a range gives the "
              "least and greatest of its runs at that corner (mismatch samples, supply ramps, input levels, or one "
              "figure per follower or OTA). An empty cell is a corner where the row does not run.", "",
              "Every f0 and Q below, including the model's and the drawn filter's, belongs to the second-order "
              f"low-pass whose squared magnitude best fits the response below {measure.FIT_SPAN:g} f0. We fit "
              "1/|H|^2 by least squares with relative weights (fit_biquad in hosbiq/measure.py). On an ideal biquad "
              "these are the w0 and Q of the equation above. On the extracted filter the blocks' parasitic zeros "
              "lift the magnitude near f0, so the natural frequency of the dominant complex pole pair lies below "
              "the fitted f0. The f0 rows are met as the fit reads them.", ""]
    header = ("row", "limit", "unit", "source") + tuple(CORNERS)
    characteristic_rows = []
    for name, what, source, decimals in ROWS:
        if name not in table:
            raise Missing(f"{spec / 'values.csv'} has no row {name}")
        cells = [cell(table[name].get(corner, []), decimals, mean=name == "f0") for corner in CORNERS]
        characteristic_rows.append((what, limit_text(rows[name]), units[name], source, *cells))
    characteristic_rows.insert(1, ("f0 without mismatch", "", "MHz", "extracted",
                                   *[f"{nominal[corner]['f0_mhz']:.2f}" for corner in CORNERS]))
    characteristic_rows.insert(2, ("Q without mismatch", "", "", "extracted",
                                   *[f"{nominal[corner]['q']:.3f}" for corner in CORNERS]))
    characteristic_rows.insert(3, ("Q, 30 mismatch samples", "", "", "extracted",
                                   *[cell(sample_q[corner], 3) for corner in CORNERS]))
    model_rows = [
        ("model f0", "model_f0_mhz", "MHz", 2),
        ("model Q", "model_q", "", 3),
        ("model peaking", "model_peaking_db", "dB", 3),
        ("model rejection at 200 MHz", "model_rejection_200m_db", "dB", 1),
        ("model output noise", "model_noise_uvrms", "uVrms", 1),
        ("model THD, 200 mVpp at 4 MHz", "model_thd_db", "dB", 1),
    ]
    for what, key, unit, decimals in model_rows:
        characteristic_rows.append((what, "", unit, "model",
                                    *[f"{figures[corner][key]:.{decimals}f}" for corner in CORNERS]))
    delay = [models[corner].group_delay([1e5, 1.01e5])[0] * 1e9 for corner in CORNERS]
    characteristic_rows.append(("model group delay at 100 kHz", "", "ns", "model", *[f"{value:.2f}" for value in delay]))
    characteristic_rows.append(("f0 of the drawn filter (layout configuration)", "28 to 52", "MHz", "extracted",
                                *[f"{drawn[corner]:.2f}" if corner in drawn else "" for corner in CORNERS]))
    lines += rst_table(header, characteristic_rows)

    # curves
    lines += ["", "Curves", "------", "",
              f"The response at every corner is drawn by tools/plots.py from the ac bench's raw files of {run} "
              "(extracted). The other curves are drawn by tools/records.py at tt; doc/records.md names their runs and "
              "gives the differences between the model and the transistors.", "",
              ".. image:: plots/response.png", "",
              ".. image:: plots/group_delay.png", "",
              ".. image:: plots/noise_density.png", "",
              ".. image:: plots/two_tone.png", "",
              ".. image:: plots/thd.png", ""]

    # layout
    area = layout_report["figures"]["hosbiq.area_um2"]
    checks = layout_report["checks"]
    lines += ["Layout", "------", "",
              f"The drawing covers {area:,.0f} um^2. In {run} its DRC check was {checks['drc']['status']} and its LVS "
              f"check {checks['lvs']['status']} ({checks['lvs']['items'][0]['text']}). The bias is the long row at "
              "the bottom, the two OTAs sit above it with OTA2 on the right, and the two followers flank the capacitor "
              "array on top, which holds C1 and C2 in one block ringed by dummy units with R1 below it.", "",
              ".. image:: plots/layout.png", ""]

    # budget close
    lines += close(plan, split, table, nominal, sample_q, figures, run)

    # open items
    pending = [line.split(None, 1) for line in read(ROOT / "signoff/pending").splitlines() if line.strip()]
    spec_status = report["checks"]["spec"]["status"]
    lines += ["", "Open items", "----------", "",
              f"In {run} the check of the specification's rows at the project's corners ended {spec_status}. "
              "signoff/pending lists what is not met or not built, each with its reason, as it stood when this "
              "datasheet was written:", ""]
    lines += rst_table(("item", "state"), [(key, reason) for key, reason in pending])
    return "\n".join(lines) + "\n"


def close(plan, split, table, nominal, sample_q, figures, run):
    """The error budget's lines beside the measured ones."""
    tt = split["tt"]
    relative = {corner: {key: value / tt[key] for key, value in parts.items()} for corner, parts in split.items()}
    f0_samples = {corner: table["f0"][corner] for corner in LOCKED}
    means = {corner: statistics.mean(values) for corner, values in f0_samples.items()}
    high = max(LOCKED, key=lambda corner: means[corner])
    low = min(LOCKED, key=lambda corner: means[corner])

    def widening(key):
        return 100 * (relative[high][key] / relative[low][key] - 1)

    sigma = {corner: 100 * statistics.stdev(values) / statistics.mean(values) for corner, values in f0_samples.items()}
    mismatch = 100 * (max(f0_samples[high]) / means[high] * means[low] / min(f0_samples[low]) - 1)
    supply = max(table["ota_supply"][corner][index] for corner in table["ota_supply"]
                 for index in range(len(table["ota_supply"][corner])))
    measured_ratio = max(max(values) for values in f0_samples.values()) / min(min(values) for values in f0_samples.values())
    passive_budget = plan.passive[high] / plan.passive[low]
    passive_measured = relative[high]["passives"] / relative[low]["passives"]

    # f0 goes as 1/(R C): the passives' widening split into R's and C's, from the kit's equations and the model
    design = budget.Design()
    locked = {corner.name: corner for corner in budget.locked_corners()}
    unit = {name: sum(budget.resistor(design.res_width, design.res_length, corner)) for name, corner in locked.items()}
    mim = {name: budget.capacitor(design.mim_side, design.mim_side, corner) for name, corner in locked.items()}
    r_budget = 100 * (unit[low] / unit[high] - 1)
    c_budget = 100 * (mim[low] / mim[high] - 1)
    r_measured = 100 * (split[low]["r1"] / split[high]["r1"] - 1)
    c_measured = 100 * (split[low]["c"] / split[high]["c"] - 1)

    lines = ["Error budget", "------------", "",
             "hosbiq/budget.py splits the window of f0 (28 to 52 MHz, a ratio of "
             f"{plan.window_ratio:.4f}) between the passives' corners and a set of allowances that add linearly. "
             "The measured side splits the model's f0 at each corner into the same factors: the passives "
             "(1/(R1 sqrt(C1 C2)), since Gm follows 1/R), Gm R1 (the bias's k and the degeneration), the followers' "
             "tracking sqrt(a1 a2), the extracted wiring at Z1, Z2, W1 and out, and the rest (the blocks' own loads "
             "at Z and W and their excess phase). Their product is the model's f0. A line's widening is the ratio of "
             f"its factor at {high} to that at {low} (the corners of highest and lowest mean f0 among the locked "
             "ones), less one. A negative widening narrows the spread.", ""]
    budget_rows = [
        ("R1 and the degeneration (resistor unit)", f"{r_budget:.1f}", f"{r_measured:.1f}",
         "model's R1 (kit model of the drawn units)"),
        ("C1 and C2 (MIM unit)", f"{c_budget:.1f}", f"{c_measured:.1f}", "model's C1 and C2 (kit model of the drawn units)"),
        ("passives together", f"{100 * (passive_budget - 1):.1f}", f"{100 * (passive_measured - 1):.1f}",
         "model"),
        ("gm (k drift, Gm R1)", f"{plan.lines_pct['k drift']:.2f}", f"{widening('gm_r'):.2f}", "model (schematic OTAs)"),
        ("follower tracking", f"{plan.lines_pct['follower tracking']:.2f}", f"{widening('tracking'):.2f}",
         "model (schematic followers)"),
        ("parasitics: wiring at Z and W", f"{plan.lines_pct['parasitics']:.2f}", f"{widening('wiring'):.2f}",
         "model (extracted wiring)"),
        ("parasitics: block loads and phase", "", f"{widening('devices'):.2f}", "model (schematic blocks)"),
        ("mismatch (30-sample extremes)", f"{plan.lines_pct['bias mismatch']:.2f}", f"{mismatch:.2f}", "extracted"),
        ("supply (OTA Gm, 1.62 to 1.98 V)", f"{plan.lines_pct['supply']:.2f}", f"{supply:.2f}", "schematic"),
    ]
    lines += rst_table(("line", "budget (%)", f"measured, {run} (%)", "source"), budget_rows)
    lines += ["",
              f"The budget's total ratio is {plan.total_ratio:.4f}, a margin of {plan.margin_pct:.2f}% on the window. "
              f"The extremes of the 30-sample runs stand {measured_ratio:.4f} apart (extracted), "
              f"{100 * (plan.window_ratio / measured_ratio - 1):.1f}% inside the window. The sigma of f0 from "
              f"mismatch is {budget.bias_sigma_pct(budget.Design()):.2f}% in the budget and "
              f"{min(sigma.values()):.2f}% to {max(sigma.values()):.2f}% over the locked corners (extracted). "
              f"Gm R1 and the wiring together {change(widening('gm_r') + widening('wiring'))}, where the "
              f"budget allowed {plan.lines_pct['k drift'] + plan.lines_pct['parasitics']:.1f}% of widening. The "
              "wiring does not follow the MIM corners, so it weighs most where C is low and f0 is high.", ""]

    # factors by corner
    lines += [f"The factors by corner, relative to tt (model, {run}):", ""]
    factor_rows = []
    names = (("passives", "passives"), ("Gm R1", "gm_r"), ("tracking", "tracking"), ("wiring", "wiring"),
             ("block loads and phase", "devices"), ("model f0", "f0"))
    for label, key in (("R1 value", "r1"), ("sqrt(C1 C2) value", "c")) + names:
        factor_rows.append((label, *[f"{relative[corner][key]:.4f}" for corner in CORNERS]))
    factor_rows.append(("budget passives", *[f"{plan.passive[corner]:.4f}" if corner in plan.passive else ""
                                             for corner in CORNERS]))
    factor_rows.append(("extracted f0 without mismatch",
                        *[f"{nominal[corner]['f0_mhz'] / nominal['tt']['f0_mhz']:.4f}" for corner in CORNERS]))
    lines += rst_table(("factor",) + tuple(CORNERS), factor_rows)

    q_nominal = [nominal[corner]["q"] for corner in CORNERS]
    q_sigma = [100 * statistics.stdev(values) / statistics.mean(values) for values in sample_q.values() if len(values) > 1]
    lines += ["",
              f"Q is set by R1 against the degeneration and by C1 = 3 C2. Without mismatch it runs from "
              f"{min(q_nominal):.3f} to {max(q_nominal):.3f} over the seven corners (extracted, 0.707 for a "
              f"Butterworth response). Its sigma from mismatch is {budget.q_sigma_pct(budget.Design()):.2f}% in the "
              f"budget and {min(q_sigma):.2f}% to {max(q_sigma):.2f}% in the 30-sample runs (extracted). The model "
              f"puts Q between {min(figures[c]['model_q'] for c in CORNERS):.3f} and "
              f"{max(figures[c]['model_q'] for c in CORNERS):.3f}."]
    return lines


if __name__ == "__main__":
    sys.exit(main())
