# ------------------------------------------------------------------------------
# macro.py -- description, diagram and tables shared with the README
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from kaza_quad.constants import REFERENCE_CLOCK_HZ
from kaza_quad.datasheet.inputs import DatasheetError, read_text

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

SOURCE         = "doc/macro.md"
CTRL_RTL       = "rtl/kq_ctrl.sv"
PARTS          = ("Description", "Block diagram", "Blocks", "Pins", "Control logic")
RTL_PARAMETERS = ("READY_CYCLES", "RESET_CODE")

HEADING = re.compile(r"^## (.+?)\s*$")
FENCE   = re.compile(r"^```")
FIELD   = re.compile(r"\{(\w*)\}")


# ------------------------------------------------------------------------------
# Fields
# ------------------------------------------------------------------------------

def rtl_parameters(root):
    """READY_CYCLES and RESET_CODE as kq_ctrl's RTL sets them."""
    path = Path(root) / CTRL_RTL
    text = read_text(path, "kq_ctrl RTL")
    values = {}
    for name in RTL_PARAMETERS:
        match = re.search(rf"\b{name}\s*=\s*(?:\d+'[dD])?(\d+)", text)
        if not match:
            raise DatasheetError(f"{path}: no {name} parameter")
        values[name] = int(match.group(1))
    return values


def fields(root):
    parameters = rtl_parameters(root)
    return {
        "ready_cycles":        str(parameters["READY_CYCLES"]),
        "ready_us":            f"{parameters['READY_CYCLES'] / REFERENCE_CLOCK_HZ * 1e6:.1f}",
        "reset_code":          str(parameters["RESET_CODE"]),
        "reference_clock_mhz": f"{REFERENCE_CLOCK_HZ / 1e6:g}",
    }


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def split_parts(text, path):
    """Body of each '## Title' part, headings inside a code block left alone."""
    parts = {}
    title = None
    fenced = False
    for line in text.splitlines():
        if FENCE.match(line):
            fenced = not fenced
        heading = None if fenced else HEADING.match(line)
        if heading:
            title = heading.group(1)
            if title in parts:
                raise DatasheetError(f"{path}: part '{title}' given twice")
            parts[title] = []
        elif title is not None:
            parts[title].append(line)
    if fenced:
        raise DatasheetError(f"{path}: a code block is not closed")
    return {title: "\n".join(lines).strip("\n") for title, lines in parts.items()}


def fill(text, values, path, title):
    def value(match):
        name = match.group(1)
        if name not in values:
            raise DatasheetError(f"{path}: unknown field {{{name}}} in part '{title}'")
        return values[name]
    return FIELD.sub(value, text)


def read_parts(root):
    """Every part of the shared text, its fields filled in."""
    path = Path(root) / SOURCE
    parts = split_parts(read_text(path, "shared description of the macro"), path)
    missing = [title for title in PARTS if not parts.get(title)]
    if missing:
        raise DatasheetError(f"{path}: no part {', '.join(repr(title) for title in missing)}")
    unknown = [title for title in parts if title not in PARTS]
    if unknown:
        raise DatasheetError(f"{path}: unknown part {', '.join(repr(title) for title in unknown)}")
    values = fields(root)
    return {title: fill(parts[title], values, path, title) for title in PARTS}
