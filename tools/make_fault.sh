#!/usr/bin/env bash
# Writes the planted faults in tests/faults/ from the current sources.
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# fault: copies the files into a/ and b/, lets the edit change b/, and writes the patch with its header
fault() {
    local name=$1 header=$2 edit=$3
    shift 3
    rm -rf "$work/a" "$work/b"
    for file in "$@"; do
        mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
        cp "$file" "$work/a/$file"
        cp "$file" "$work/b/$file"
    done
    (cd "$work/b" && eval "$edit")
    {
        printf '%s\n\n' "$header"
        for file in "$@"; do
            if cmp -s "$work/a/$file" "$work/b/$file"; then
                echo "make_fault: $name leaves $file unchanged" >&2
                exit 1
            fi
            (cd "$work" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true)
        done
    } > "tests/faults/$name.patch"
}

fault startup_never_conducts \
"Deliberate test bug: the start-up device's gate is tied to vss, in the schematic and in the drawing, so it
never conducts and the bias multiplier stays in its zero-current state. function_typical, the tone after the
supply ramp at tt, must catch it.
Written by tools/make_fault.sh." \
"sed -i 's/^\(XMstart [^ ]*\) sense /\1 vss /' cells/bias.spice &&
 sed -i '/^fet start /,/^ringtap/ s/^tobus sense \\\$x 4.62\$/vwire m2 \$x 4.17 0/' layout/bias.tcl" \
    cells/bias.spice layout/bias.tcl

# the longer units grow the array cell downwards, so its port pads sit 4.6 um higher above its corner
fault r1_double_squares \
"Deliberate test bug: R1's two units are drawn at twice their length, so R1 has twice its squares and Q
doubles. The top follows the array's ports to their new places. LVS or the peaking row on the extracted
filter must catch it. Written by tools/make_fault.sh." \
"sed -i 's/^set res_length 4.6\$/set res_length 9.2/' layout/passives.tcl &&
 python3 - layout/hosbiq.tcl <<'EDIT'
import re, sys
path = sys.argv[1]
text = open(path).read()
line = re.search(r'^    xpassives \\{.*\\}\$', text, re.M).group(0)
moved = re.sub(r'\\{([\\d.]+) ([\\d.]+)\\}', lambda m: '{%s %.3f}' % (m.group(1), float(m.group(2)) + 4.6), line)
open(path, 'w').write(text.replace(line, moved))
EDIT" \
    layout/passives.tcl layout/hosbiq.tcl

# the resistor row's height follows the unit, but no port of OTA2 moves with it, so the top stays as it is
fault ota2_half_degeneration \
"Deliberate test bug: OTA2's resistor unit is 2.3 um long instead of 4.6 um, in the schematic and in the
drawing, so its source degeneration and its mirror's have half their resistance and OTA2's Gm rises. The
peaking row on the extracted filter must catch it. Written by tools/make_fault.sh." \
"sed -i '/^XR/ s/ L=4.6 / L=2.3 /' cells/ota2.spice &&
 sed -i 's/^set res_length 4.6\$/set res_length 2.3/' layout/ota2.tcl" \
    cells/ota2.spice layout/ota2.tcl

# the generator and the top it writes are patched alike, so the netlist build keeps the swap
fault bank_bits_swapped \
"Deliberate test bug: C1b's banks take band1 where they should take band0 and the reverse, so at codes 01
and 10 section B's C1 holds the other bank while its C2 holds the right one, and section B's pole frequency
and Q move. The band ratio row must catch it. Written by tools/make_fault.sh." \
"sed -i 's/^xc1b z1b vdd vss band1 band0 ready c1b\$/xc1b z1b vdd vss band0 band1 ready c1b/' tools/cascade_top.py spice/hosbiq4.spice" \
    tools/cascade_top.py spice/hosbiq4.spice

fault pd_disables_startup \
"Deliberate test bug: the cascade bias's start-up enable takes pd in place of its inverse, so the start-up
branch is cut off whenever pd is low, after pd falls as at power-up, and the multiplier can stay in its
zero-current state. The cascade's bias_settle row must catch it. Written by tools/make_fault.sh." \
"sed -i 's/^XMen se pdb vss vss /XMen se pd vss vss /' cells/bias4.spice" \
    cells/bias4.spice
