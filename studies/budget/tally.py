"""The run budget's tally, from the run folders of a sign-off.

Usage: python3 studies/budget/tally.py RUN_FOLDER [--report FILE]

RUN_FOLDER is a configuration's folder of a finished `signoff run`, such as
build/signoff/oscillator. For each bench of its spec stage, and for each
fault's runs, the tally counts the runs, reads the simulated nanoseconds of
each from the last time of the waveforms that the run wrote, and takes the
run's time from its deck to its log's last write, which is the time of one
core, since every deck runs one thread. The cost of a nanosecond is the
sum of the times over the sum of the nanoseconds. An AC bench writes no
waveform and has no nanoseconds; its time is counted all the same.
"""

import argparse
import pathlib
import sys

WAVES = ("*.txt",)


class TallyError(Exception):
    pass


def last_time(path):
    """The time of the last row of a wrdata table, in ns, or None for a file that is not one."""
    with path.open("rb") as handle:
        head = handle.readline().split()
        if not head or head[0] != b"time":
            return None
        handle.seek(0, 2)
        size = handle.tell()
        handle.seek(max(0, size - 4096))
        lines = handle.read().splitlines()
    for line in reversed(lines):
        fields = line.split()
        if fields:
            try:
                return float(fields[0]) * 1e9
            except ValueError:
                raise TallyError(f"{path} ends with a row that is not numbers") from None
    raise TallyError(f"{path} holds no row")


def one_run(folder):
    """Seconds of one core and simulated nanoseconds of one run folder."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise TallyError(f"{folder} holds no run.sp and run.log, so its run did not finish")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    nanoseconds = 0.0
    for pattern in WAVES:
        for wave in sorted(folder.glob(pattern)):
            found = last_time(wave)
            if found is not None:
                nanoseconds += found
    return seconds, nanoseconds


def bench_rows(spec):
    """(bench, runs, seconds, nanoseconds) for each bench folder under a spec folder."""
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            continue
        totals = [one_run(run) for run in runs]
        rows.append((bench.name, len(runs), sum(s for s, _ in totals), sum(n for _, n in totals)))
    return rows


def tally(folder):
    """Rows of the spec stage and of each fault's runs."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise TallyError(f"{folder} holds no spec folder; give a configuration's folder of a finished signoff run")
    rows = [("spec", *row) for row in bench_rows(spec)]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
            for run_spec in sorted(fault.glob("run/**/spec")):
                rows += [(f"fault {fault.name}", *row) for row in bench_rows(run_spec)]
    return rows


def table(rows):
    lines = ["| Stage | Bench | Runs | Simulated ns, all runs | Seconds of one core, all runs | Seconds a nanosecond |",
             "|---|---|---|---|---|---|"]
    for stage, bench, runs, seconds, nanoseconds in rows:
        cost = f"{seconds / nanoseconds:.3f}" if nanoseconds > 0 else "(AC)"
        lines.append(f"| {stage} | {bench} | {runs} | {nanoseconds:.0f} | {seconds:.0f} | {cost} |")
    total = sum(row[3] for row in rows)
    lines.append(f"| all | | {sum(row[2] for row in rows)} | {sum(row[4] for row in rows):.0f} | {total:.0f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tally a sign-off's simulated nanoseconds, runs and core-seconds.")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--report", type=pathlib.Path)
    options = parser.parse_args(argv)
    try:
        text = table(tally(options.folder))
    except (TallyError, OSError) as problem:
        print(f"tally: {problem}", file=sys.stderr)
        return 1
    print(text)
    if options.report:
        options.report.write_text(f"Written by studies/budget/tally.py from {options.folder}.\n\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
