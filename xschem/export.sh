#!/usr/bin/env bash
# Schematic netlist export

set -u
shopt -s nullglob

out=${1:-build/netlist}

# check the environment
if [ ! -d xschem ]; then
  echo "export: run this script from the project root" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
  echo "export: PDK_ROOT is not set" >&2
  exit 1
fi
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
if [ ! -f "$rcfile" ]; then
  echo "export: the kit's xschemrc is missing ($rcfile)" >&2
  exit 1
fi
if ! command -v xschem >/dev/null; then
  echo "export: xschem is not on the PATH" >&2
  exit 1
fi

# Put xschem/ on the kit's user library path, so that a schematic here finds
# the symbols of the other cells here.
library=$(pwd)/xschem

# Create the user folder first, because xschem under an empty HOME can exit 1 without a netlist.
mkdir -p "$HOME/.xschem" "$out"
log=$(mktemp)
trap 'rm -f "$log"' EXIT

failed=0
count=0
for symbol in xschem/*.sym; do
  cell=$(basename "$symbol" .sym)
  schematic=xschem/$cell.sch
  netlist=$out/$cell.spice
  count=$((count + 1))

  # read the port order from the symbol
  ports=$(sed -n 's/^B 5 .*[{ ]name=\([^ }]*\).*/\1/p' "$symbol" | tr '\n' ' ')
  expected=".subckt $cell ${ports% }"

  # Write the netlist. top_is_subckt makes the top level a real .subckt in the
  # symbol's pin order, and undo_type memory keeps undo files out of HOME.
  echo "export: $cell"
  rm -f "$netlist"
  if [ ! -f "$schematic" ]; then
    echo "export: $cell has no schematic ($schematic)" >&2
    failed=1
    continue
  fi
  XSCHEM_USER_LIBRARY_PATH="$library${XSCHEM_USER_LIBRARY_PATH:+:$XSCHEM_USER_LIBRARY_PATH}" \
  xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out" "$schematic" >"$log" 2>&1
  status=$?
  if [ "$status" -ne 0 ]; then
    cat "$log" >&2
    echo "export: xschem exited with status $status on $cell" >&2
    failed=1
    continue
  fi

  # check the subcircuit line
  if [ ! -s "$netlist" ]; then
    cat "$log" >&2
    echo "export: no netlist for $cell ($netlist)" >&2
    failed=1
    continue
  fi
  if grep -q "IS MISSING" "$netlist"; then
    grep "IS MISSING" "$netlist" | head -3 >&2
    echo "export: $netlist names a symbol that xschem did not find" >&2
    failed=1
  fi
  found=$(awk '$1 == ".subckt" { $1 = $1; print; exit }' "$netlist")
  if [ "$found" != "$expected" ]; then
    echo "export: $netlist lacks the line '$expected' (found '${found:-nothing}')" >&2
    failed=1
  fi
done

if [ "$count" -eq 0 ]; then
  echo "export: no symbols under xschem/" >&2
  exit 1
fi
if [ "$failed" -ne 0 ]; then
  echo "export: FAILED" >&2
  exit 1
fi
echo "export: $count netlists in $out"
