# ------------------------------------------------------------------------------
# runtimes.py -- time of every run in a sign-off folder
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

# Each run folder holds the command line that signoff started it with
# (NAME.log.cmd, written at the start) and its log (NAME.log, written until the
# end). A bench runs one ngspice or one Python process at a time, so its wall
# time is its CPU time on a machine that is not oversubscribed.
STARTED = ("run.log.cmd", "command.log.cmd")


class RuntimeReadError(Exception):
    """A run folder holds a start without a log."""


def runs(folder):
    """[(config, part, name, run, minutes)] of every run under folder.

    part is spec, faults or cells. For a fault, name is the fault, and run
    'whole' is the fault's own run, which spans the runs nested in it.
    """
    folder = Path(folder)
    found = []
    for start in sorted(p for name in STARTED for p in folder.rglob(name)):
        log = start.with_suffix("")
        if not log.is_file():
            raise RuntimeReadError(f"{start.parent}: started but wrote no {log.name}")
        minutes = (log.stat().st_mtime - start.stat().st_mtime) / 60
        parts = start.parent.relative_to(folder).parts
        if len(parts) < 3:
            continue
        config, part, name = parts[:3]
        run = "/".join(parts[3:])
        if part == "faults" and len(parts) == 3:
            run = "whole"
        found.append((config, part, name, run, minutes))
    if not found:
        raise RuntimeReadError(f"{folder}: no run folder")
    return found


def table(found):
    """Markdown table of the summed and the longest minutes of each bench,
    cell or fault, largest sum first."""
    sums = {}
    for config, part, name, run, minutes in found:
        count, total, longest = sums.get((config, part, name), (0, 0.0, 0.0))
        if run == "whole":
            sums[(config, part, name)] = (count, total, minutes)
        else:
            sums[(config, part, name)] = (count + 1, total + minutes,
                                          longest if part == "faults" else max(longest, minutes))
    lines = ["| Configuration | Part | Bench, cell or fault | Runs | Minutes, sum | Minutes, longest |",
             "|---|---|---|---|---|---|"]
    for (config, part, name), (count, total, longest) in sorted(sums.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {config} | {part} | {name} | {count} | {total:.1f} | {longest:.1f} |")
    total = sum(minutes for *_, run, minutes in found if run != "whole")
    lines.append(f"| all | | | {sum(count for count, _, _ in sums.values())} | {total:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaza_quad.runtimes",
                                     description="Minutes of every run of a sign-off folder, from its log times.")
    parser.add_argument("folder", nargs="?", default="build/signoff")
    parser.add_argument("--runs", action="store_true", help="one line for each run as well")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
    except (RuntimeReadError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    if args.runs:
        for config, part, bench, run, minutes in found:
            print(f"{config:10s} {part:6s} {bench:22s} {run:60s} {minutes:6.2f}")
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
