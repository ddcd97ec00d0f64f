#!/usr/bin/env bash
# Writes tests/faults/startup_never_conducts.patch from the current cells/bias.spice.
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/bias.spice "$work/a/cells/bias.spice"
sed 's/^\(XMstart [^ ]*\) sense /\1 vss /' cells/bias.spice > "$work/b/cells/bias.spice"
cmp -s "$work/a/cells/bias.spice" "$work/b/cells/bias.spice" && { echo "make_fault: no XMstart gate on net sense"; exit 1; }
{
  echo "Deliberate test bug: the start-up device's gate is tied to vss, so it never conducts and the bias"
  echo "multiplier stays in its zero-current state. bias_settle must catch it. Written by tools/make_fault.sh."
  echo
  (cd "$work" && diff -u --label a/cells/bias.spice --label b/cells/bias.spice a/cells/bias.spice b/cells/bias.spice || true)
} > tests/faults/startup_never_conducts.patch
