#!/usr/bin/env bash
# Bank unit layout sweep
#
# Builds the extracted bank unit at each plate side and switch width in a
# scratch copy of the project, runs its bench at every corner at 0 and 85
# degrees Celsius, and writes the table to studies/bank_unit/layout_sweep.md.
# Run from the project root: CORES=4 bash studies/bank_unit/layout_sweep.sh

set -u

# Plate side and switch width of each design point, in um
points="1.6:1.2 1.7:1.2 1.7:1.4 1.7:1.6 1.75:1.5 1.8:1.2 1.8:1.6 1.8:1.8 1.9:1.2 1.9:2.0 2.0:1.2"
cores=${CORES:-2}
scratch=${SCRATCH:-$(mktemp -d)}
mkdir -p "$scratch"
out=studies/bank_unit/layout_sweep.md

# Check the set-up
if [ ! -f tcl/wilo/bankunit.tcl ] || [ ! -f xschem/draw.py ]; then
  echo "layout_sweep: run this script from the project root" >&2
  exit 1
fi
for tool in signoff magic xschem ngspice rsync; do
  command -v "$tool" >/dev/null || { echo "layout_sweep: $tool is not on the PATH" >&2; exit 1; }
done
pattern='variable sizes {unit {cap [0-9.]* switch_w [0-9.]*}}'
grep -q "$pattern" tcl/wilo/bankunit.tcl || { echo "layout_sweep: tcl/wilo/bankunit.tcl states no unit size" >&2; exit 1; }

# Run one design point in its own copy
run_point() {
  local cap=${1%%:*} switch=${1##*:}
  local folder=$scratch/point_${cap}_$switch
  mkdir -p "$folder"
  rsync -a --exclude build --exclude .venv --exclude .git ./ "$folder/project/"
  ln -sfn "$(cd .. && pwd)/shared" "$folder/shared"
  ln -sfn "$(pwd)/.venv" "$folder/project/.venv"
  cd "$folder/project" || return 1
  sed -i "s/$pattern/variable sizes {unit {cap $cap switch_w $switch}}/" tcl/wilo/bankunit.tcl
  sed -i "s/^BANK_CAP = .*/BANK_CAP = \"${cap}u\"/; s/^BANK_SWITCH_W = .*/BANK_SWITCH_W = \"${switch}u\"/" xschem/draw.py
  python3 xschem/draw.py xschem > /dev/null
  if ! make -s build/gds/wilo_bank_unit.gds netlists models > build.log 2>&1; then
    echo "point $cap $switch build failed"
    return 1
  fi
  for corner in tt ff ss; do
    signoff sim signoff/oscillator.toml bank_unit --corner "$corner" --at temp=0,85 2>&1 | grep "^bank_unit " \
      | sed "s/^/point $cap $switch /"
  done
}
export -f run_point
export scratch pattern

# Run the points, a few at a time
echo "layout_sweep: $(echo $points | wc -w) points on $cores cores in $scratch"
printf '%s\n' $points | xargs -P "$cores" -I{} bash -c 'run_point {}' > "$scratch/points.log"
cat "$scratch/points.log"

# Write the table
python3 - "$scratch/points.log" "$out" <<'EOF'
import re
import sys

rows = {}
for line in open(sys.argv[1]):
    found = re.match(r"point (\S+) (\S+) bank_unit (\w+) temp=(\S+): (.*)", line)
    if not found:
        continue
    cap, switch, corner, temp, text = found.groups()
    figures = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", text)}
    rows.setdefault((float(cap), float(switch)), {})[(corner, float(temp))] = figures
if not rows:
    sys.exit("layout_sweep: no design point printed any figure")
lines = ["# Bank unit layout sweep", "",
         "Written by studies/bank_unit/layout_sweep.sh, which is edited in place of this file. Each design point is the",
         "extracted wilo_bank_unit at the plate side and switch width given, with the bench benches/bank_unit.sp at",
         "tt, ff and ss and at 0 and 85 degrees Celsius. The columns give the least or greatest figure over the six runs.",
         "",
         "| Plate (um) | Switch W (um) | Runs | Least ratio | Least Q on | C on at ff, least (fF) | C off, greatest (fF) | Step, greatest (fF) |",
         "|---|---|---|---|---|---|---|---|"]
for (cap, switch), runs in sorted(rows.items()):
    ratio = min(run["ratio"] for run in runs.values())
    quality = min(run["q_on"] for run in runs.values())
    on_ff = min(run["c_on_ff"] for (corner, _), run in runs.items() if corner == "ff") if any(
        corner == "ff" for corner, _ in runs) else float("nan")
    off = max(run["c_off_ff"] for run in runs.values())
    step = max(run["step_ff"] for run in runs.values())
    lines.append(f"| {cap:g} | {switch:g} | {len(runs)} | {ratio:.3f} | {quality:.1f} | {on_ff:.3f} | {off:.3f} | {step:.3f} |")
open(sys.argv[2], "w").write("\n".join(lines) + "\n")
print(f"layout_sweep: wrote {sys.argv[2]}")
EOF
