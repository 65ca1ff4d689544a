# ------------------------------------------------------------------------------
# test_loop_search.py -- the broken-loop benches share one code search
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SEARCH = BENCHES / "loop_search.ctl"

# Lines that only a search of its own would hold
OWN_SEARCH = re.compile(r"^\s*(set|let)\s+(clo|chi|vlo|vhi|search_low|search_high|search_vctl_low|search_vctl_high)\b",
                        re.M)


@pytest.mark.parametrize("deck", ["section_ac.sp", "core_ac.sp", "section_hd.sp", "model_ac.sp", "top_ac.sp"])
def test_deck_sources_the_one_search(deck):
    text = (BENCHES / deck).read_text()
    assert text.count("source $ROOT/benches/loop_search.ctl") >= 2
    assert not OWN_SEARCH.search(text), f"{deck} holds a code or vctl bisection of its own"


def test_search_file_runs_as_commands():
    lines = SEARCH.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert any(line.startswith("alter vctl dc") for line in lines)
