# ------------------------------------------------------------------------------
# test_loops_replica.py -- loops bench copies match their cells
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loops.sp"
CELLS = {
    "kq_allpass": ROOT / "cells" / "kq_allpass.spice",
    "kq_bias": ROOT / "cells" / "kq_bias.spice",
}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# Loop devices that the bench must hold. The fixed C of kq_allpass is 68
# repeated units, which the bench holds as one plate of their area.
REQUIRED = {
    "kq_allpass": [
        "XR1", "XR2", "XR3", "XR4", "XMPb", "XMb1", "XRb",
        "XMPp", "XM1p", "XM2p", "XM3p",
        "XMPn", "XM1n", "XM2n", "XM3n", "XMPd", "XMPc", "XCap", "XCan",
    ],
    "kq_bias": [
        "XRi", "XMIc", "XMIm", "XMPr", "XMR", "XRr",
        "XMTt", "XMTb", "XMA1", "XMA2", "XMLa", "XMLb", "XMO",
        "XMKt1", "XMKb1", "XMKt2", "XMKb2", "XMKt3", "XMKb3",
        "XCc", "XRc", "XMSo", "XMSv",
    ],
}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    assert match, f"not a number: {text}"
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SCALE.get(suffix[:1], 1.0)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1][0] += " " + raw[1:]
        else:
            lines.append([raw])
    return [line[0] for line in lines]


def device(line):
    """Instance name, model and sizes of one X line, or None."""
    code, _, comment = line.partition("$")
    fields = code.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    params = {}
    positional = []
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = number(value)
        else:
            positional.append(field)
    model = positional[-1] if positional else ""
    if model not in MODELS:
        return None
    sizes = {key: params.get(key) for key in ("w", "l")}
    sizes["ng"] = params.get("ng", 1.0)
    return fields[0], model, sizes, comment.strip()


def cell_devices(name, path):
    devices = {}
    inside = False
    for line in logical_lines(path):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            found = device(line)
            if found:
                devices[found[0]] = found[1:3]
    return devices


def bench_copies():
    copies = []
    for line in logical_lines(BENCH):
        found = device(line)
        if not found:
            continue
        match = re.match(r"copy\s+(\w+)\.(\w+)", found[3])
        if match:
            copies.append((found[0], match.group(1), match.group(2), found[1], found[2]))
    return copies


@pytest.fixture(scope="module")
def cells():
    return {name: cell_devices(name, path) for name, path in CELLS.items()}


def test_cells_parse(cells):
    for name, devices in cells.items():
        assert devices, f"no devices found in {name}"


def test_copies_match_cells(cells):
    copies = bench_copies()
    assert copies, "no marked copies in the loops bench"
    for instance, cell, original, model, sizes in copies:
        assert cell in cells, f"{instance}: unknown cell {cell}"
        assert original in cells[cell], f"{instance}: {cell} has no {original}"
        cell_model, cell_sizes = cells[cell][original]
        assert model == cell_model, f"{instance}: model {model}, {cell}.{original} is {cell_model}"
        for key in ("w", "l", "ng"):
            assert sizes[key] == pytest.approx(cell_sizes[key], rel=1e-9), (
                f"{instance}: {key} {sizes[key]}, {cell}.{original} has {cell_sizes[key]}")


def test_loop_devices_present():
    held = {(cell, original) for _, cell, original, _, _ in bench_copies()}
    for cell, names in REQUIRED.items():
        for name in names:
            assert (cell, name) in held, f"loops bench has no copy of {cell}.{name}"


def test_each_device_copied_once():
    held = [(cell, original) for _, cell, original, _, _ in bench_copies()]
    assert len(held) == len(set(held))
