"""Saturation margin of every transistor of the filter at one DC input level.

A command bench: it writes its own deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs a .op with the input
held at $SIGNOFF_VIN (default 0.9 V), and prints the smallest Vds - Vdsat of each stage in mV. --top hosbiq4 takes
the cascade at band code $SIGNOFF_CODE (default 0) with pd low.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .spice import NetlistError, subcircuit_bodies

OFF_CURRENT = 100e-9  # below this a device is off (the start-up branch once released) and has no margin to keep
STAGES = {
    "hosbiq": ("xbias", "xota1", "xfol1", "xota2", "xfol2"),
    "hosbiq4": ("xbias", "xa.xota1", "xa.xfol1", "xa.xota2", "xfol2a", "xb.xota1", "xb.xfol1", "xb.xota2", "xfol2b"),
}
TOP_LINES = {
    "hosbiq": "xdut vdd 0 vcm in out hosbiq",
    "hosbiq4": "Vband1 band1 0 {band1}\nVband0 band0 0 {band0}\nVpd pd 0 0\nxdut vdd 0 vcm in out band1 band0 pd hosbiq4",
}

# The start-up detector works as a switch chain, in triode by design. Its devices are known by these nets of the
# bias, which keep their names in an extracted netlist too (x/n becomes x_n there).
START_UP_NETS = {"sense", "dl", "dk", "ds"}
START_UP_FLAT = {f"xbias_{net}" for net in START_UP_NETS}


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every subcircuit in a SPICE text."""
    found = {}
    for name, (ports, lines) in subcircuit_bodies(text).items():
        instances = []
        for words in lines:
            if not words[0].lower().startswith("x"):
                continue
            names = []
            for word in words[1:]:
                if "=" in word:
                    break
                names.append(word.lower())
            instances.append((words[0].lower(), names[:-1], names[-1]))
        found[name] = (ports, instances)
    return found


def transistors(text, top="hosbiq", path="xdut"):
    """(probe name, model) of every kit MOSFET below the top cell, as ngspice names them."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    result = []

    def walk(cell, prefix):
        for instance, nodes, model in cells[cell][1]:
            if model in cells:
                walk(model, f"{prefix}.{instance}")
            elif re.match(r"sky130_fd_pr__[np]fet", model):
                local = START_UP_NETS if cell in ("bias", "bias4") else START_UP_FLAT
                if not local & set(nodes):
                    result.append((f"@m.{prefix}.{instance}.m{model}", model))
    walk(top, path)
    return result


def deck(header, netlist, devices, vin, top="hosbiq", code=0):
    probes = "\n".join(f"print {name}[vds] {name}[vdsat] {name}[id]" for name, _ in devices)
    instance = TOP_LINES[top].format(band1=f"{{vdd * {code // 2}}}", band0=f"{{vdd * {code % 2}}}")
    return f"""* {top} headroom at a DC input of {vin} V
.include "{header}"
.include "{netlist}"
Vsupply vdd 0 {{vdd}}
Vref vcm 0 {{vcm}}
Vdrive in 0 {vin}
Cload out 0 1p
{instance}
.control
set num_threads=1
op
{probes}
.endc
.end
"""


def margins(log, devices):
    """{device: margin in V} of every device that conducts."""
    values = {}
    for match in re.finditer(r"^(@\S+)\[(vds|vdsat|id)\]\s*=\s*(\S+)", log, re.M):
        values[(match[1].lower(), match[2])] = float(match[3])
    result = {}
    for name, _ in devices:
        try:
            vds, vdsat, current = (values[(name.lower(), key)] for key in ("vds", "vdsat", "id"))
        except KeyError:
            raise NetlistError(f"ngspice printed no operating point for {name}") from None
        if abs(current) >= OFF_CURRENT:
            result[name] = abs(vds) - abs(vdsat)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--top", choices=sorted(STAGES), default="hosbiq")
    top = parser.parse_args(argv).top
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("Error: headroom needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
        return 1
    vin = float(os.environ.get("SIGNOFF_VIN", "0.9"))
    code = int(os.environ.get("SIGNOFF_CODE", "0"))
    try:
        devices = transistors(Path(netlist).read_text(), top=top)
        (folder / "headroom.sp").write_text(deck(header, netlist, devices, vin, top, code))
        done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "headroom.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            print(f"Error: ngspice exited with {done.returncode}, see headroom.log")
            return 1
        found = margins(done.stdout, devices)
    except (OSError, NetlistError, subprocess.TimeoutExpired) as error:
        print(f"Error: headroom: {error}")
        return 1

    if not found:
        print("Error: no conducting device in the filter")
        return 1
    print(f"vin_v = {vin:g}")
    # an extracted netlist is flat, so its devices carry no stage in their names
    stages = STAGES[top]
    if any(f".{stage}." in name for name in found for stage in stages):
        for stage in stages:
            inside = {name: value for name, value in found.items() if f".{stage}." in name}
            if not inside:
                print(f"Error: no conducting device in {stage}")
                return 1
            worst = min(inside, key=inside.get)
            # each instance name less its x, joined by _: xa.xota1 gives a_ota1
            label = "_".join(part[1:] for part in stage.split("."))
            print(f"margin_{label}_mv = {inside[worst] * 1e3:.1f}")
            print(f"worst device of {label}: {worst}")
    else:
        print(f"flat netlist: {len(found)} conducting devices, stages not separated")
    worst = min(found, key=found.get)
    print(f"worst device: {worst}")
    print(f"headroom_mv = {found[worst] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
