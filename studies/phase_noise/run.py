"""Phase noise of wilo_osc at every corner and temperature"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "phase_noise.py"
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 85)
LIMIT_DBC = -102.0
STRETCH_DBC = -108.0


class StudyError(Exception):
    pass


def fault_netlist(patch, folder):
    """The schematic netlist of wilo_osc with a fault's patch applied to a copy of the project."""
    copy = folder / "tree"
    if copy.exists():
        shutil.rmtree(copy)
    subprocess.run(["git", "-C", str(ROOT), "worktree", "prune"], check=True)
    subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", str(copy)], check=True, capture_output=True)
    try:
        subprocess.run(["git", "-C", str(copy), "apply", str(patch.resolve())], check=True)
        subprocess.run(["bash", "xschem/export.sh", "build/netlist"], cwd=copy, check=True, capture_output=True)
        netlist = folder / "wilo_osc.spice"
        shutil.copy(copy / "build" / "netlist" / "wilo_osc.spice", netlist)
    finally:
        subprocess.run(["git", "-C", str(ROOT), "worktree", "remove", "--force", str(copy)], check=True)
    return netlist


def one(corner, temperature, netlist, folder, loaded=False):
    """One run of the bench; its figures and table, and its processor time."""
    run_folder = folder / f"{corner}_{temperature}"
    started = time.process_time()
    begun = time.time()
    result = subprocess.run([sys.executable, str(BENCH), "--corner", corner, "--temp", str(temperature),
                             "--netlist", str(netlist), "--dir", str(run_folder), *(["--load"] if loaded else [])],
                            capture_output=True, text=True)
    (run_folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"the bench failed at {corner}, {temperature} C:\n{result.stderr[-1500:]}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    table = json.loads((run_folder / "phase_noise.json").read_text())
    return {"corner": corner, "temperature": temperature, "figures": figures, "table": table,
            "seconds": time.time() - begun, "children": time.process_time() - started}


def decibels(value):
    return f"{10 * math.log10(value):.1f}" if value > 0 else "below -300"


def report(results, command, fault):
    """The study's report: every run's figures and the per-source table of the worst run."""
    worst_run = max(results, key=lambda item: item["figures"]["pn_1mhz_dbc"])
    worst = worst_run["figures"]["pn_1mhz_dbc"]
    lines = [f"# Phase noise of wilo_osc{' under the fault ' + fault if fault else ''}", "",
             f"Written by `{command}` in studies/phase_noise; each run is one process of benches/phase_noise.py on one core.", "",
             f"The worst run gives {worst:.2f} dBc/Hz at 1 MHz ({worst_run['corner']}, {worst_run['temperature']} C) "
             f"against the specification's {LIMIT_DBC} dBc/Hz ({'met' if worst <= LIMIT_DBC else 'missed'}) "
             f"and its stretch goal of {STRETCH_DBC} dBc/Hz ({'met' if worst <= STRETCH_DBC else 'missed'}).", "",
             "## Runs", "",
             "| Corner | T (C) | Code at 2.400 GHz edge | f (GHz) | L (dBc/Hz) | Code at 2.4835 GHz edge | f (GHz) | L (dBc/Hz) "
             "| Tank Gamma_rms^2 | Linearity 2q/q | Coil, bench against hand (dBc/Hz) | Tail c0, c1, c2 | Seconds |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        figures = item["figures"]
        if "code_low_edge" not in figures:
            lines.append(f"| {item['corner']} | {item['temperature']} | no oscillation in band | | {figures['pn_1mhz_dbc']:.1f} | | | | | | | | {item['seconds']:.0f} |")
            continue
        cells = [item["corner"], str(item["temperature"])]
        for edge in ("low_edge", "high_edge"):
            cells += [f"{figures['code_' + edge]:.0f}", f"{figures['f_' + edge + '_ghz']:.4f}", f"{figures['pn_' + edge + '_dbc']:.2f}"]
        cells += [" / ".join(f"{figures['tank_gamma_rms2_' + edge]:.3f}" for edge in ("low_edge", "high_edge")),
                  " / ".join(f"{figures['linearity_' + edge]:.3f}" for edge in ("low_edge", "high_edge")),
                  " / ".join(f"{figures.get('coil_' + edge + '_dbc', math.nan):.1f} against {figures.get('coil_hand_' + edge + '_dbc', math.nan):.1f}"
                             for edge in ("low_edge", "high_edge")),
                  " / ".join(", ".join(f"{figures[f'tail_c{order}_{edge}']:.3f}" for order in range(3)) for edge in ("low_edge", "high_edge")),
                  f"{item['seconds']:.0f}"]
        lines.append("| " + " | ".join(cells) + " |")
    codes = worst_run["table"].get("codes", [])
    if codes:
        code = max(codes, key=lambda item: item["pn_dbc"])
        q_max = code["q_max_c"]
        lines += ["", f"## Sources at {worst_run['corner']}, {worst_run['temperature']} C, code {code['code']} "
                  f"({code['f_ghz']:.4f} GHz, {code['pn_dbc']:.2f} dBc/Hz)", "",
                  f"q_max is {q_max * 1e12:.3f} pC, the differential amplitude of {code['amplitude_v']:.3f} V on the tank's "
                  "capacitance 1/(w^2 L). Gamma_rms and c0 are each source's ISF on that q_max, after the Fourier fit of "
                  "its injections; the densities are the means over the period; the contributions are equation (1) for "
                  "the white part and c0 for the flicker part, with every element of the source counted.", "",
                  "| Source | Nets | Elements | Gamma_rms | c0 | White density (A^2/Hz) | Flicker density at 1 MHz (A^2/Hz) "
                  "| White (dBc/Hz) | Flicker (dBc/Hz) |", "|---|---|---|---|---|---|---|---|---|"]
        for part in sorted(code["parts"], key=lambda part: -(part["white"] + part["flicker"])):
            gamma = math.sqrt(part["c0"] ** 2 / 4 + sum(value ** 2 for value in part["c"]) / 2) * q_max
            lines.append(f"| {part['source']} | {' to '.join(part['nets'])} | {part['count']} | {gamma:.3g} | "
                         f"{part['c0'] * q_max:.3g} | {part['thermal_density']:.3g} | {part['flicker_density_1mhz']:.3g} | "
                         f"{decibels(part['white'])} | {decibels(part['flicker'])} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "netlist" / "wilo_osc.spice")
    parser.add_argument("--fault", type=pathlib.Path, help="a patch under tests/faults to apply to a copy first")
    parser.add_argument("--load", action="store_true", help="load each tank node as the bench's --load does")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temps", default=",".join(str(value) for value in TEMPERATURES))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("CORES", "2")))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "studies" / "phase_noise")
    parser.add_argument("--json", type=pathlib.Path, help="write every run's figures and table here")
    parser.add_argument("--report", type=pathlib.Path, help="write the report here")
    parser.add_argument("--from-json", type=pathlib.Path, help="write the report from an earlier run's --json and run nothing")
    parser.add_argument("--command", help="with --from-json, the command that made the runs, for the report")
    args = parser.parse_args()
    if args.from_json:
        if not (args.report and args.command):
            raise StudyError("--from-json needs --report and --command")
        earlier = json.loads(args.from_json.read_text())
        fault = pathlib.Path(earlier["fault"]).stem if earlier["fault"] else ""
        args.report.write_text(report(earlier["runs"], args.command, fault))
        return 0
    folder = args.out / ((args.fault.stem if args.fault else "schematic") + ("_loaded" if args.load else ""))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = fault_netlist(args.fault, folder) if args.fault else args.netlist
    plan = [(corner, int(temperature)) for corner in args.corners.split(",") for temperature in args.temps.split(",")]
    print(f"phase noise: {len(plan)} runs on {args.cores} cores from {netlist}")
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.cores) as pool:
        futures = {pool.submit(one, corner, temperature, netlist, folder, args.load): (corner, temperature)
                   for corner, temperature in plan}
        for future in concurrent.futures.as_completed(futures):
            found = future.result()
            print(f"  {found['corner']}, {found['temperature']} C: {found['figures'].get('pn_1mhz_dbc')} dBc/Hz "
                  f"in {found['seconds']:.0f} s")
            results.append(found)
    results.sort(key=lambda item: (CORNERS.index(item["corner"]), item["temperature"]))
    worst = max(item["figures"]["pn_1mhz_dbc"] for item in results)
    print(f"phase noise: worst {worst:.2f} dBc/Hz against {LIMIT_DBC} ({'met' if worst <= LIMIT_DBC else 'missed'})")
    if args.json:
        args.json.write_text(json.dumps({"netlist": str(netlist), "fault": str(args.fault or ""), "runs": results},
                                        indent=1, default=float))
    if args.report:
        args.report.write_text(report(results, "python3 " + " ".join(sys.argv), args.fault.stem if args.fault else ""))
    return 0 if math.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
