#!/usr/bin/env bash
# Corner crossings of the primitive benches
set -euo pipefail
cd "$(dirname "$0")/../.."

config=studies/crossings/primitives.toml
benches=(pair pair_mismatch mirror caparray npnpair)
cores=${CORES:-2}

# Crossing, corners and temperatures
crossings=(
    "ss_cold ss 0"
    "ff_hot ff 85"
    "ff_wcs ff_wcs 0,85"
    "ss_bcs ss_bcs 0,85"
)

# Run every bench at each crossing
for entry in "${crossings[@]}"; do
    read -r name corner temperatures <<< "$entry"
    out=build/crossings/$name
    echo "crossings: $name (corner $corner at $temperatures degrees Celsius) into $out"
    signoff sim "$config" "${benches[@]}" -j "$cores" --corner "$corner" --at "temp=$temperatures" --out "$out" \
        > "build/crossings/$name.log" 2>&1 || { tail -20 "build/crossings/$name.log" >&2; exit 1; }
    tail -n +2 "build/crossings/$name.log" | grep -E '^row ' || true
done

# Collect the worst figure of each row
report=studies/crossings/report.md
{
    echo "# Corner crossings of the primitive benches"
    echo
    echo "Written by studies/crossings/run.sh from the sign-off's values of each crossing, at commit $(git rev-parse --short HEAD) on $(date -u +%Y-%m-%d). Each line gives the worst magnitude of a row over every cell and temperature of the crossing."
    echo
    python3 studies/crossings/report.py build/crossings "${crossings[@]%% *}"
} > "$report"
cat "$report"
