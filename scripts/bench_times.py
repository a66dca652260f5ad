"""Time of each bench in a signoff run, from the file times of its run folders."""

import argparse
import os
import sys

# Each run writes its command first and its log last; ngspice runs on one
# thread, so on a machine with a core for each run the span is its processor time.
STARTS = ("run.log.cmd", "command.log.cmd")
ENDS = ("run.log", "command.log")


def run_span(folder):
    """Seconds from a run's command file to the last file it wrote."""
    names = os.listdir(folder)
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in STARTS if name in names]
    if not starts:
        raise ValueError(f"{folder}: no command file")
    if not any(name in names for name in ENDS):
        raise ValueError(f"{folder}: no log")
    last = max(os.path.getmtime(os.path.join(folder, name)) for name in names)
    return last - min(starts)


def bench_times(spec):
    """Run count and summed seconds of every bench folder under spec/."""
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if runs:
            times[bench] = (len(runs), sum(run_span(run) for run in runs))
    if not times:
        raise ValueError(f"{spec}: no bench folders")
    return times


def table(times):
    lines = ["| Bench | Runs | Minutes |", "|---|---|---|"]
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs, such as build/signoff/ketfe/spec")
    args = parser.parse_args(argv)
    try:
        for spec in args.spec:
            print(f"{spec}\n\n{table(bench_times(spec))}\n")
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
