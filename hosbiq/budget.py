"""Error budget of f0 and Q over the locked corners.

The passive part comes from the kit's own equations for the chosen units (res_high_po and cap_mim_m3_1 in the
SKY130 device models, continuous section). The drawn unit is the fixed-width sky130_fd_pr__res_high_po_2p85, which
the kit's combined models define as the scalable res_high_po at W = 2.85 um, so the same equations hold. The bias
mismatch comes from the kit's matching constants. The other lines are allowances that block benches must hold.
Lines add linearly against the window of 28 to 52 MHz.
"""
import dataclasses
import math
import tomllib
from pathlib import Path

# res_high_po: head and body, sheet corners, temperature coefficients of the body (tnom 30 C)
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
BODY_LENGTH_EXTRA = 0.247
BODY_WIDTH_OFFSET = -0.001
BODY_SHEET = {"typ": 325.0, "high": 325.0 + 45.0, "low": 325.0 - 48.0}
HEAD_FACTOR = {"typ": 1.0, "high": 1.125, "low": 0.875}
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
RES_TNOM = 30.0
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}  # metres; the model adds 2e6 times it in um

# cap_mim_m3_1: area capacitance and edge growth
MIM_CA = {"typ": 2e-15, "high": 2e-15 + 2.3e-16, "low": 2e-15 - 2.2e-16}
MIM_DW = {"typ": 0.15, "high": 0.15 + 0.095, "low": 0.15 - 0.095}  # um

# matching constants (fractional, or V for threshold), divided by the root of the area in um^2
MATCH_RES_BODY = 2.060e-2
MATCH_RES_HEAD = 6.300e-2  # divided by the root of the width only
MATCH_MIM = 4.700e-3
MATCH_VTH = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}

WINDOW_MHZ = (28.0, 52.0)
EXTREME_OF_30 = 2.25  # expected extreme of 30 normal samples is 2.04 sigma; kept with some margin


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def locked_corners(path=Path(__file__).resolve().parent.parent / "signoff" / "hosbiq.limits.toml"):
    table = tomllib.loads(Path(path).read_text())
    return [Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]]


def resistor(width, length, corner):
    """(head, body) in Ohm of one res_high_po unit at a corner."""
    cd = POLY_CD[corner.process]
    body_width = width + BODY_WIDTH_OFFSET + cd * 2e6 + 2 * cd
    head = HEAD_SHEET * HEAD_FACTOR[corner.res] / (body_width + HEAD_WIDTH_EXTRA)
    delta = corner.temp - RES_TNOM
    body = BODY_SHEET[corner.res] * (length + BODY_LENGTH_EXTRA) / body_width * (1 + BODY_TC1 * delta + BODY_TC2 * delta ** 2)
    return head, body


def capacitor(width, length, corner):
    """Capacitance in F of one cap_mim_m3_1 unit at a corner."""
    dw = MIM_DW[corner.cap]
    return MIM_CA[corner.cap] * (width + dw) * (length + dw)


def resistor_sigma(width, length, units=1):
    """Fractional sigma of a resistor made of `units` equal units in any series-parallel arrangement."""
    head, body = resistor(width, length, Corner("typ", "tt", 1.8, RES_TNOM))
    body_sigma = MATCH_RES_BODY / math.sqrt(width * length)
    head_sigma = MATCH_RES_HEAD / math.sqrt(width)
    unit = math.hypot(body * body_sigma, head * head_sigma) / (head + body)
    return unit / math.sqrt(units)


def threshold_sigma(device, area):
    return MATCH_VTH[device] / math.sqrt(area)


@dataclasses.dataclass
class Design:
    """The choices that the budget weighs, as built."""

    res_width: float = 2.85
    res_length: float = 4.6
    mim_side: float = 20.45
    degeneration_units: int = 2  # Rs, units in series
    bias_resistor_units: float = 10.5
    # F = 1 + (gm + gmb) Rs / 2 of each OTA pair, from Gm = (2 / Rs) (F - 1) / F with the ota_supply bench's Gm at tt
    factors: tuple = (1.89, 2.12)
    multiplier_gm_over_id: float = 15.0  # 1/V, both multiplier devices in weak inversion
    multiplier_area: float = 400.0  # um^2, the diode and each of the K device's units
    multiplier_ratio: int = 4
    mirror_gm_over_id: float = 6.0
    mirror_area: float = 160.0
    gm_exponent: float = 0.9  # gm moves as the bias current to this power (0.5 strong, 1 weak inversion)
    supply_pct: float = 0.4
    k_drift_pct: float = 0.6
    tracking_pct: float = 0.5
    parasitic_pct: float = 0.2


def passive_f0(design, corner):
    """f0 relative to tt from the passives alone: Gm follows 1/R, so f0 goes as 1/(R C)."""
    def product(at):
        head, body = resistor(design.res_width, design.res_length, at)
        return (head + body) * capacitor(design.mim_side, design.mim_side, at)
    typical = Corner("tt", "tt", 1.8, 27.0)
    return product(typical) / product(corner)


def bias_sigma_pct(design):
    """Sigma of f0 in percent from mismatch of the bias chain and of the degeneration resistors."""
    # multiplier: an offset dV between its two devices moves the current by 4 dV / Vov = 2 (gm/Id) dV at K = 4
    offset = math.hypot(threshold_sigma("nfet_01v8_lvt", design.multiplier_area),
                        threshold_sigma("nfet_01v8_lvt", design.multiplier_area * design.multiplier_ratio))
    multiplier = offset * 2 * design.multiplier_gm_over_id
    mirror = math.sqrt(2) * threshold_sigma("pfet_01v8", design.mirror_area) * design.mirror_gm_over_id
    resistor_common = resistor_sigma(design.res_width, design.res_length, design.bias_resistor_units)
    # f0 goes as sqrt(Gm1 Gm2): a shared error reaches it through the mean of 1/F, each OTA's own error at half weight
    inverse = [1 / factor for factor in design.factors]
    common = math.sqrt(multiplier ** 2 + mirror ** 2 + resistor_common ** 2) * design.gm_exponent * sum(inverse) / 2
    degeneration = resistor_sigma(design.res_width, design.res_length, design.degeneration_units)
    own = math.sqrt(sum((mirror * design.gm_exponent * each) ** 2 + (degeneration * (1 - each)) ** 2
                        for each in inverse)) / 2
    capacitor_sigma = MATCH_MIM / math.sqrt((design.mim_side + MIM_DW["typ"]) ** 2) / 2
    return 100 * math.sqrt(common ** 2 + own ** 2 + capacitor_sigma ** 2)


def q_sigma_pct(design):
    """Sigma of Q in percent: Q follows R1 over Rs (sensitivity 1 for R1)."""
    r1 = resistor_sigma(design.res_width, design.res_length, 2)
    rs = resistor_sigma(design.res_width, design.res_length, design.degeneration_units) / math.sqrt(2)
    return 100 * math.hypot(r1, rs)


@dataclasses.dataclass
class Budget:
    passive: dict
    passive_ratio: float
    lines_pct: dict
    total_ratio: float
    window_ratio: float
    margin_pct: float
    typical_f0_mhz: float
    corner_f0_mhz: dict


def budget(design=Design(), corners=None):
    corners = corners or locked_corners()
    passive = {corner.name: passive_f0(design, corner) for corner in corners}
    high, low = max(passive.values()), min(passive.values())
    lines = {
        "bias mismatch": 2 * EXTREME_OF_30 * bias_sigma_pct(design),
        "supply": design.supply_pct,
        "k drift": design.k_drift_pct,
        "follower tracking": design.tracking_pct,
        "parasitics": design.parasitic_pct,
    }
    spread = sum(lines.values()) / 100
    total = high / low * (1 + spread)
    window = WINDOW_MHZ[1] / WINDOW_MHZ[0]
    # centre the geometric mean of the extremes on the window's
    typical = math.sqrt(WINDOW_MHZ[0] * WINDOW_MHZ[1] / (high * low))
    extremes = {name: typical * value for name, value in passive.items()}
    return Budget(passive, high / low, lines, total, window, 100 * (window / total - 1), typical, extremes)


def report(result):
    rows = [f"{'corner':<18}{'passive f0/tt':>14}{'f0 at centre (MHz)':>20}"]
    rows += [f"{name:<18}{value:>14.4f}{result.corner_f0_mhz[name]:>20.2f}" for name, value in result.passive.items()]
    rows.append(f"passive ratio {result.passive_ratio:.4f} of window {result.window_ratio:.4f}")
    rows += [f"  {name:<20}{value:6.2f} %" for name, value in result.lines_pct.items()]
    rows.append(f"total ratio {result.total_ratio:.4f}, margin {result.margin_pct:.2f} %")
    rows.append(f"typical f0 target {result.typical_f0_mhz:.2f} MHz")
    return "\n".join(rows)


if __name__ == "__main__":
    print(report(budget()))
