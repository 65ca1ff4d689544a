# ------------------------------------------------------------------------------
# logic.py -- Icarus testbench and reset test of kq_ctrl
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# (top module, sources, figures it must print)
TESTBENCHES = (
    ("kq_ctrl_tb",       ("kq_ctrl.sv", "kq_ctrl_tb.sv"),       ("checks", "failures")),
    ("kq_ctrl_reset_tb", ("kq_ctrl.sv", "kq_ctrl_reset_tb.sv"), ("samples", "unknown_outputs")),
)
REPORTED = ("failures", "unknown_outputs")
TOOLS = ("iverilog", "vvp")
FINISH = re.compile(r"\$finish called at")


class LogicError(Exception):
    """A tool is missing, a compile or run failed, or a log is unreadable."""


def plain(text):
    """The runner reads every 'name = number' line as a figure, so messages hold no equals sign."""
    return str(text).replace("=", " is ")


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def parse_counts(text, names):
    """Counts printed as 'name = N' by a testbench that ran to its $finish."""
    counts = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise LogicError(f"no {name} line in the log")
        if len(lines) > 1:
            raise LogicError(f"{len(lines)} {name} lines in the log, one expected")
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
        if not match:
            raise LogicError(f"garbled {name} line: {lines[0]!r}")
        counts[name] = int(match.group(1))
    if not FINISH.search(text):
        raise LogicError("the testbench did not reach its $finish")
    return counts


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not finish in 600 s") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        first = next((line for line in text.splitlines() if line.strip()), f"exit code {done.returncode}")
        raise LogicError(f"{command[0]} failed ({folder / log}): {first[:160]}")
    return text


def run_testbench(top, sources, names, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *[str(RTL / name) for name in sources]],
             folder, f"{top}.compile.log")
    return parse_counts(run_tool(["vvp", "-n", image], folder, f"{top}.log"), names)


def run_bench(folder):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    figures = {}
    for top, sources, names in TESTBENCHES:
        counts = run_testbench(top, sources, names, folder)
        if counts[names[0]] == 0:
            raise LogicError(f"{top} reports no {names[0]}, so it judged nothing")
        figures.update(counts)
    return {name: figures[name] for name in REPORTED}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args:
        print("usage: python3 -m kaza_quad.logic    (runs in SIGNOFF_DIR, or build/logic when unset)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        figures = run_bench(folder)
    except LogicError as error:
        print(plain(f"logic: {error}"), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
