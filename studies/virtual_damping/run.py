"""Virtual damping of wilo_osc against the ISF result"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys
import time

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "models"))
sys.path.insert(0, str(HERE))
import converter  # noqa: E402
import damping  # noqa: E402
import isf  # noqa: E402
import phase_noise  # noqa: E402
import spicekit  # noqa: E402
from wrdata import BenchError  # noqa: E402

VDD = 1.2
STEP_S = 12.5e-12
START_S = phase_noise.SETTLE_NS * 1e-9
LEAD_NS = 5.0
LEVELS = (2.5e-18, 5e-18, 1e-17)
MEMBERS = 16
NOISE_NS = 400.0
LAG_NS = 100.0
SHORT_MEMBERS = 4
SHORT_NOISE_NS = 200.0
SHORT_LAG_NS = 25.0
SEED = 2026
OFFSET_HZ = 1e6
AMPLITUDE_BOUND = 0.05
AGREEMENT_DB = 1.0
SHORT_TOLERANCE = 0.05
COIL = "xosc.xl.xl1.r1"
NETLIST = ROOT / "build" / "netlist" / "wilo_osc.spice"


class StudyError(Exception):
    pass


def noise_values(density, level, member, count):
    """Samples of white current noise of one-sided density at low frequency, STEP_S apart, from a fixed seed."""
    sigma = math.sqrt(density / (2 * STEP_S))
    return numpy.random.default_rng([SEED, level, member]).standard_normal(count) * sigma


def effective_density(density, frequency):
    """One-sided density at a frequency of the samples joined by straight lines, which filter them by sinc^4."""
    return density * float(numpy.sinc(frequency * STEP_S)) ** 4


def member_deck(header, netlist, code, density, level, member, noise_ns):
    """The settled oscillator with a noise current across its tank from START_S on."""
    count = int(round(noise_ns * 1e-9 / STEP_S)) + 2
    points = ["0", "0", f"{START_S:.6e}", "0"]
    if density > 0:
        values = noise_values(density, level, member, count)
        points += [f"{START_S + (k + 1) * STEP_S:.6e},{value:.5e}" for k, value in enumerate(values)]

    # A B source joins the samples without breakpoints, where a PWL or trnoise source would restart the integration at first order
    noise = "BNOISE outp outn I = {pwl(time, " + ", ".join(points) + ")}"
    stop = START_S * 1e9 + noise_ns
    return "\n".join([f"* virtual damping, level {level}, member {member}", header, f".include {netlist}",
                      *phase_noise.bench_lines(code, VDD), noise,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)",
                      f"tran {STEP_S * 1e12}p {stop:.3f}n {START_S * 1e9 - LEAD_NS}n {STEP_S * 1e12}p",
                      "wrdata wave.txt v(outp) v(outn)", ".endc", ".end", ""])


def run_member(job):
    """One member's run; its crossings after the noise starts, its amplitudes and its processor time."""
    header, netlist, code, density, level, member, noise_ns, folder = job
    deck = member_deck(header, netlist, code, density, level, member, noise_ns)
    timing = folder / "seconds.txt"

    # Reuse a finished run of the same deck
    if not (timing.is_file() and (folder / "wave.txt").is_file() and (folder / "run.sp").read_text() == deck):
        begun = time.time()
        try:
            spicekit.run(deck, folder)
        except spicekit.KitError as problem:
            raise StudyError(str(problem)) from None
        timing.write_text(f"{time.time() - begun:.1f}\n")
    wave = phase_noise.read_columns(folder / "wave.txt", ["time", "v(outp)", "v(outn)"])
    return {"level": level, "member": member, **shape(wave["time"], wave["v(outp)"] - wave["v(outn)"]),
            "seconds": float(timing.read_text())}


def shape(times, differential):
    """Rising crossings after the noise starts, and each period's peak against the settled peak before it."""
    crossings = isf.rising(times, differential)
    before = crossings[crossings < START_S]
    after = crossings[crossings > START_S]
    if len(before) < 3 or len(after) < 4:
        raise StudyError("the run holds too few crossings before or after the noise starts")
    peaks = numpy.array([numpy.max(differential[(times >= a) & (times < b)]) for a, b in zip(crossings[:-1], crossings[1:])])
    settled = float(numpy.mean(peaks[1:len(before) - 1])) if len(before) > 2 else float(peaks[0])
    noisy = peaks[len(before):] / settled - 1
    return {"crossings": after.tolist(), "settled_peak_v": settled,
            "peak_rms": float(numpy.sqrt(numpy.mean(noisy ** 2))), "peak_mean": float(numpy.mean(noisy))}


def bench_figures(path, corner, temperature, edge):
    """From a phase-noise bench's table: the code, the tank's ISF and q_max, and the coil's part and density."""
    try:
        table = json.loads(pathlib.Path(path).read_text())
        entry = next(code for code in table["codes"] if code["edge"] == edge)
        c0, amplitudes = entry["checks"]["tank"]
        coil = next(part for part in entry["parts"] if part["source"] == COIL)
        found = {"code": int(entry["code"]), "f_ghz": float(entry["f_ghz"]), "amplitude_v": float(entry["amplitude_v"]),
                 "q_max_c": float(entry["q_max_c"]), "pn_dbc": float(entry["pn_dbc"]),
                 "coil_white": float(coil["white"]), "coil_density": float(coil["thermal_density"])}
        found["tank_gamma_rms2"] = (isf.rms(float(c0), [float(value) for value in amplitudes]) * found["q_max_c"]) ** 2
        if float(table["temperature"]) != float(temperature):
            raise StudyError(f"{path} was run at {table['temperature']} C, not {temperature} C")
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as problem:
        raise StudyError(f"{path} is not a phase-noise bench table with a {edge} code: {problem!r}") from None
    if not all(math.isfinite(value) and value > 0 for key, value in found.items() if key != "pn_dbc"):
        raise StudyError(f"{path} holds a figure that is not a positive number")
    return {"corner": corner, "temperature": temperature, "edge": edge, "table": str(path), **found}


def ensemble(header, netlist, code, levels, members, noise_ns, folder, cores):
    """Every member of every level, side by side on the given cores."""
    jobs = [(header, str(netlist), code, density, level, member, noise_ns, folder / f"level_{level}" / f"member_{member}")
            for level, density in levels for member in range(members)]
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        for result in pool.map(run_member, jobs):
            print(f"virtual_damping: level {result['level']} member {result['member']} in {result['seconds']:.0f} s, "
                  f"peak {100 * result['peak_rms']:.2f} % rms", flush=True)
            results.append(result)
    return results


def fitted(results, level, lag_ns, members=None, noise_ns=None):
    """The fit of one level's members, or of its first members over the first noise_ns of their runs."""
    members = [result for result in results if result["level"] == level][:members]
    period_guess = numpy.mean(numpy.diff(members[0]["crossings"]))
    end = START_S + ((noise_ns or math.inf) - 1) * 1e-9
    crossings = [[time for time in result["crossings"] if time < end] for result in members]
    fit = damping.damping(crossings, int(lag_ns * 1e-9 / period_guess))
    fit["peak_rms"] = max(result["peak_rms"] for result in members)
    fit["peak_mean"] = float(numpy.mean([result["peak_mean"] for result in members]))
    fit["seconds"] = [result["seconds"] for result in members]
    return fit


def compare(study, bench):
    """Each level's phase noise from D against the ISF's, and the slope scaled back to the coil's density."""
    omega = 2 * math.pi * OFFSET_HZ
    frequency = bench["f_ghz"] * 1e9
    for level in study["levels"]:
        injected = effective_density(level["density"], frequency)
        level["density_at_f0"] = injected
        level["pn_from_d_dbc"] = converter.phase_noise(level["damping_per_s"], OFFSET_HZ)
        level["pn_from_isf_dbc"] = isf.decibels(injected * bench["tank_gamma_rms2"] / (2 * bench["q_max_c"] ** 2 * omega ** 2))
        level["difference_db"] = level["pn_from_d_dbc"] - level["pn_from_isf_dbc"]
    line = damping.linear([level["density_at_f0"] for level in study["levels"]],
                          [level["damping_per_s"] for level in study["levels"]],
                          [level["error_per_s"] for level in study["levels"]])
    kelvin = bench["temperature"] + 273.15
    reactance = bench["amplitude_v"] / (2 * math.pi * frequency * bench["q_max_c"])
    parallel = reactance ** 2 * bench["coil_density"] / (4 * isf.BOLTZMANN * kelvin)
    true_density = 4 * isf.BOLTZMANN * kelvin / parallel
    scaled = converter.phase_noise(line["gain"] * true_density, OFFSET_HZ)
    hand = isf.decibels(true_density * 0.5 / (2 * bench["q_max_c"] ** 2 * omega ** 2))
    study["linearity"] = line
    study["scaled"] = {"parallel_ohm": parallel, "true_density": true_density, "pn_from_d_dbc": scaled,
                       "pn_from_d_error_db": 10 * math.log10(1 + line["gain_error"] / line["gain"]),
                       "coil_bench_dbc": isf.decibels(bench["coil_white"]), "coil_hand_dbc": hand,
                       "difference_db": scaled - isf.decibels(bench["coil_white"])}
    return study


def full(args):
    bench = bench_figures(args.bench_json, args.corner, args.temp, args.edge)
    header = phase_noise.header_for(args.corner, args.temp, VDD)
    levels = list(enumerate(args.levels, start=1))
    print(f"virtual_damping: code {bench['code']} at {args.corner}, {args.temp} C, {len(levels)} levels of "
          f"{args.members} members, {args.noise_ns:.0f} ns of noise each", flush=True)
    results = ensemble(header, args.netlist, bench["code"], [(0, 0.0)], 1, args.noise_ns, args.dir, args.cores)
    results += ensemble(header, args.netlist, bench["code"], levels, args.members, args.noise_ns, args.dir, args.cores)
    quiet = results[0]["crossings"]
    try:
        damping.damping([quiet] * damping.LEAST_MEMBERS, int(args.lag_ns * 1e-9 / numpy.mean(numpy.diff(quiet))))
        refusal = None
    except damping.FitError as reason:
        refusal = str(reason)
        print(f"virtual_damping: without noise the fit is refused ({reason})", flush=True)
    study = {"bench": bench, "bench_run": args.bench_run, "members": args.members, "noise_ns": args.noise_ns, "lag_ns": args.lag_ns,
             "step_s": STEP_S, "seed": SEED, "quiet_refusal": refusal, "quiet_peak_rms": results[0]["peak_rms"],
             "levels": []}
    for level, density in levels:
        fit = fitted(results, level, args.lag_ns)
        study["levels"].append({"level": level, "density": density, **fit})
    study["short_reference"] = fitted(results, levels[-1][0], SHORT_LAG_NS, SHORT_MEMBERS, SHORT_NOISE_NS)
    return compare(study, bench)


def short(args):
    """The first members of the top level over the first part of their runs, against the full study's fit of the same."""
    recorded = json.loads(pathlib.Path(args.against).read_text())
    bench, top = recorded["bench"], recorded["levels"][-1]
    header = phase_noise.header_for(bench["corner"], bench["temperature"], VDD)
    print(f"virtual_damping: short form, level {top['level']} of {args.against}, {SHORT_MEMBERS} members of "
          f"{SHORT_NOISE_NS:.0f} ns at code {bench['code']}", flush=True)
    results = ensemble(header, args.netlist, bench["code"], [(top["level"], top["density"])], SHORT_MEMBERS,
                       SHORT_NOISE_NS, args.dir, args.cores)
    fit = fitted(results, top["level"], SHORT_LAG_NS, SHORT_MEMBERS, SHORT_NOISE_NS)
    return judge(fit, recorded["short_reference"])


def judge(fit, recorded):
    """The short form's figures, and its failures against the recorded fit and the amplitude bound.

    The short form draws the same noise as the recorded members, so it
    repeats their fit but for the solver's rounding on another machine.
    """
    bound = SHORT_TOLERANCE * recorded["damping_per_s"]
    found = {"damping_per_s": fit["damping_per_s"], "error_per_s": fit["error_per_s"],
             "recorded_per_s": recorded["damping_per_s"], "bound_per_s": bound, "peak_rms": fit["peak_rms"]}
    failures = []
    if abs(fit["damping_per_s"] - recorded["damping_per_s"]) > bound:
        failures.append(f"D of {fit['damping_per_s']:.4g} per s is more than {bound:.3g} from the recorded {recorded['damping_per_s']:.4g}")
    if fit["peak_rms"] > AMPLITUDE_BOUND:
        failures.append(f"the peak moves by {100 * fit['peak_rms']:.2f} % rms, above {100 * AMPLITUDE_BOUND:.0f} %")
    return found, failures


def report(study, command):
    bench, scaled, line = study["bench"], study["scaled"], study["linearity"]
    lines = [f"# Virtual damping of wilo_osc at {bench['corner']}, {bench['temperature']:g} C", "",
             f"Written by `{command}` in studies/virtual_damping; each member is one ngspice run on one core.", "",
             f"The ensemble runs the schematic of wilo_osc at {bench['corner']}, {bench['temperature']:g} C and code {bench['code']} "
             f"({bench['f_ghz']:.4f} GHz, the in-band code next to the {bench['edge'].replace('_', ' ')} of the band), "
             f"settled for {START_S * 1e9:.0f} ns without noise. A current of white noise then flows across the tank, "
             f"{study['members']} members a level for {study['noise_ns']:.0f} ns, each from its own fixed seed. "
             f"The samples, {STEP_S * 1e12:g} ps apart, are drawn by NumPy and joined by straight lines in a B source in place of "
             "trnoise: in this ngspice two runs of trnoise with the same seed, set by .options seed, by setseed or by rndseed, gave "
             "different waveforms, and in a probe of an RC load over 100 ns (not kept) trnoise took 35,323 time points against "
             "8,472 for the same kind of samples in a B source.", "",
             f"D is the slope of the envelope of the ensemble's autocorrelation (Virtual Damping in Oscillators, equation (3)) "
             f"over lags of up to {study['lag_ns']:.0f} ns, the phase steps of every member pooled over every start in its run, "
             "with the excess that a finite count of steps puts on the square of a mean taken off. "
             "D from the start is the slope of the envelope of the ensemble average itself (equation (2)), from the common "
             "state in which the noise starts, over the whole run, with the members paired so that no member meets itself. "
             "Each error is the jackknife's, each member left out in turn.", "",
             f"The density at f0 is the injected one times sinc^4 of f0 times the samples' spacing, the filter of joining them by lines.", "",
             "The ISF result is the phase-noise bench's at the same corner, temperature and code "
             f"({study['bench_run']}): the tank's Gamma_rms^2 of {bench['tank_gamma_rms2']:.3f} "
             f"on q_max of {bench['q_max_c'] * 1e12:.3f} pC, through equation (1) of Design Issues in CMOS Differential LC Oscillators "
             "(Section I) at the injected density.", "",
             "## Levels", "",
             "| Level | Density (A^2/Hz) | At f0 (A^2/Hz) | D (1/s) | Error (1/s) | D from the start (1/s) | Its error (1/s) | L from D (dBc/Hz) | L from the ISF (dBc/Hz) | Difference (dB) | Residual (sigmas) | Peak, rms (%) | Peak, mean (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for level, residual in zip(study["levels"], line["residual_sigmas"]):
        lines.append(f"| {level['level']} | {level['density']:.3g} | {level['density_at_f0']:.4g} | {level['damping_per_s']:.4g} | "
                     f"{level['error_per_s']:.2g} | {level['start_damping_per_s']:.4g} | {level['start_error_per_s']:.2g} | "
                     f"{level['pn_from_d_dbc']:.2f} | {level['pn_from_isf_dbc']:.2f} | "
                     f"{level['difference_db']:+.2f} | {residual:+.2f} | {100 * level['peak_rms']:.2f} | {100 * level['peak_mean']:+.2f} |")
    ends = ", ".join(f"{level['average_envelope'][-1]:.2f}" for level in study["levels"])
    lines += ["", f"By {study['levels'][0]['since_s'][-1] * 1e9:.0f} ns after the noise starts the envelope of the ensemble average "
              f"has fallen to {ends} of its start at the three levels, while every member's own peak stays within the few "
              "percent of the table."]
    worst = max(abs(level["difference_db"]) for level in study["levels"])
    seconds = [value for level in study["levels"] for value in level["seconds"]]
    decibels = [10 * math.log10(1 + level["error_per_s"] / level["damping_per_s"]) for level in study["levels"]]
    spread = (min(decibels), max(decibels))
    lines += ["", "## Linearity", "",
              f"A line through zero, weighted by each level's error, gives D of {line['gain']:.4g} per s for each A^2/Hz "
              f"(error {line['gain_error']:.2g}); a line through the three levels and zero has an intercept of "
              f"{line['intercept_per_s']:.3g} per s. The residuals are in the table above.", "",
              "## Against the ISF result", "",
              f"At the injected densities L from D and from the ISF differ by at most {worst:.2f} dB "
              f"({'within' if worst <= AGREEMENT_DB else 'outside'} {AGREEMENT_DB:.0f} dB), where the error of each level's D "
              f"is {spread[0]:.2f} to {spread[1]:.2f} dB.", "",
              f"Scaled back to the coil's own density, 4kT/R_p with R_p of {scaled['parallel_ohm']:.1f} ohm "
              f"({scaled['true_density']:.3g} A^2/Hz), the slope gives {scaled['pn_from_d_dbc']:.2f} dBc/Hz at 1 MHz "
              f"(error {scaled['pn_from_d_error_db']:.2f} dB), against {scaled['coil_bench_dbc']:.2f} dBc/Hz for the coil's "
              f"resistor in the bench and {scaled['coil_hand_dbc']:.2f} dBc/Hz by hand with Gamma_rms^2 of 0.5, "
              f"a difference of {scaled['difference_db']:+.2f} dB from the bench "
              f"({'within' if abs(scaled['difference_db']) <= AGREEMENT_DB else 'outside'} {AGREEMENT_DB:.0f} dB).", "",
              "## Amplitude and cost", "",
              f"The noise moves each period's peak by at most {100 * max(level['peak_rms'] for level in study['levels']):.2f} % rms "
              "of the settled peak, at the highest level, and by "
              f"{100 * study['quiet_peak_rms']:.2f} % in the run without noise, the floor of reading a peak at the run's steps. "
              f"Without noise the fit is refused, as an ensemble that does not decay must be ({study['quiet_refusal']}). "
              f"A member of {START_S * 1e9 + study['noise_ns']:.0f} ns took {min(seconds):.0f} to {max(seconds):.0f} s of one core, "
              "with the runs side by side on as many cores as the command gave them.", "",
              f"The short form runs the first {SHORT_MEMBERS} members of level {study['levels'][-1]['level']} for "
              f"{SHORT_NOISE_NS:.0f} ns, with the same noise, and fits lags of up to {SHORT_LAG_NS:.0f} ns. The study records "
              f"D of {study['short_reference']['damping_per_s']:.6g} per s for the same members over the same part of their runs, "
              f"which the short form must repeat within {100 * SHORT_TOLERANCE:.0f} %, with each period's peak within "
              f"{100 * AMPLITUDE_BOUND:.0f} % rms of the settled one.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench-json", type=pathlib.Path, help="the phase-noise bench's table at the corner")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), default="tt")
    parser.add_argument("--temp", type=float, default=0.0)
    parser.add_argument("--edge", choices=("low_edge", "high_edge"), default="high_edge")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS), help="densities in A^2/Hz")
    parser.add_argument("--members", type=int, default=MEMBERS)
    parser.add_argument("--noise-ns", type=float, default=NOISE_NS)
    parser.add_argument("--lag-ns", type=float, default=LAG_NS)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--dir", type=pathlib.Path, default=ROOT / "build" / "studies" / "virtual_damping")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--json", type=pathlib.Path, help="write the study's figures here")
    parser.add_argument("--report", type=pathlib.Path, help="write the report here")
    parser.add_argument("--from-json", type=pathlib.Path, help="write the report from a study's figures without running")
    parser.add_argument("--short", action="store_true", help="the short form, against --against")
    parser.add_argument("--against", type=pathlib.Path, default=HERE / "virtual_damping.json")
    parser.add_argument("--command", default="python3 run.py", help="the command that the report names")
    parser.add_argument("--bench-run", default="its table given to --bench-json", help="the bench's run that the report names")
    args = parser.parse_args(argv)
    try:
        if args.short:
            found, failures = short(args)
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
            for failure in failures:
                print(f"virtual_damping: {failure}", file=sys.stderr)
            print("virtual_damping: short form " + ("FAIL" if failures else "PASS"))
            return 1 if failures else 0
        if args.from_json:
            study = json.loads(args.from_json.read_text())
        else:
            if args.bench_json is None:
                raise StudyError("the full study needs --bench-json, the phase-noise bench's table at its corner")
            if args.members < damping.LEAST_MEMBERS or args.noise_ns <= args.lag_ns or min(args.levels) <= 0:
                raise StudyError("the study needs two members or more, a run longer than its lag and levels above zero")
            study = full(args)
        if args.json:
            args.json.write_text(json.dumps(study, indent=1) + "\n")
        text = report(study, args.command)
        if args.report:
            args.report.write_text(text)
        print(text)
        if study["quiet_refusal"] is None:
            raise StudyError("the run without noise was fitted, where it must be refused")
    except (StudyError, damping.FitError, BenchError, spicekit.KitError, OSError, ValueError, KeyError) as problem:
        print(f"virtual_damping: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
