# ------------------------------------------------------------------------------
# test_trim_bank.py -- committed trim bank netlist against its generator
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def generator():
    spec = importlib.util.spec_from_file_location("kq_trim_bank", CELLS / "kq_trim_bank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_generator_output():
    assert (CELLS / "kq_trim_bank.spice").read_text() == generator().netlist()


def test_bank_weights_are_binary():
    text = generator().netlist()
    for bit in range(6):
        units = [line for line in text.splitlines() if line.startswith(f"XC{bit}_")]
        assert len(units) == 2 ** bit
