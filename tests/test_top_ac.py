# ------------------------------------------------------------------------------
# test_top_ac.py -- top_ac bench holds kq_top's own instances
# ------------------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "top_ac.sp"
TOP = ROOT / "cells" / "kq_top.spice"
BLOCKS = {"kq_core", "kq_peak", "kq_ota", "kq_bias", "kq_top_wires"}

# The one change: section B's x- (kq_core's sixth port) leaves on b_xn.
BREAK = ("Xcore", 5, "loop_a", "b_xn")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        code = raw.split("$")[0].rstrip()
        if code.startswith("+") and lines:
            lines[-1] += " " + code[1:]
        elif code and not code.startswith("*"):
            lines.append(code)
    return lines


def instances(lines):
    """Name to node list of every instance of a macro block."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].upper().startswith("X") and fields[-1] in BLOCKS:
            found[fields[0].lower()] = fields[1:]
    return found


def top_instances(text):
    lines = logical_lines(text)
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt kq_top "))
    end = next(i for i, line in enumerate(lines) if i > start and line.startswith(".ends"))
    return instances(lines[start + 1:end])


def opened(top):
    """kq_top's instances as the bench must hold them."""
    expected = {}
    for name, nodes in top.items():
        nodes = ["0" if node == "vss" else node for node in nodes]
        if name == BREAK[0].lower():
            assert nodes[BREAK[1]] == BREAK[2], "kq_top no longer closes the loop at loop_a"
            nodes[BREAK[1]] = BREAK[3]
        expected[name] = nodes
    return expected


def test_bench_holds_kq_top():
    expected = opened(top_instances(TOP.read_text()))
    held = instances(logical_lines(BENCH.read_text()))
    assert held == expected


def test_changed_load_is_found():
    text = TOP.read_text().replace("Xrep  isense_rep vss", "Xrep  isense_rep en", 1)
    assert text != TOP.read_text()
    held = instances(logical_lines(BENCH.read_text()))
    assert held != opened(top_instances(text))
