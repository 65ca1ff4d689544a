# ------------------------------------------------------------------------------
# test_results.py -- README results table
# ------------------------------------------------------------------------------

from pathlib import Path

from kaza_quad import results

CASES = Path(__file__).parent / "cases"


def _readme(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# x\n\n{results.BEGIN}\nprevious table\n{results.END}\n\ntail\n")
    return path


def test_worst_sample_is_taken(tmp_path):
    readme = _readme(tmp_path)
    assert results.main([str(readme), str(CASES / "values_osc.csv")]) == 0
    text = readme.read_text()
    assert "previous table" not in text and text.endswith("tail\n")
    line = next(line for line in text.splitlines() if line.startswith("| iq_phase "))
    assert "88.9 (schematic)" in line
    line = next(line for line in text.splitlines() if line.startswith("| agc_margin "))
    assert "65.4 (schematic)" in line and line.count("not run") == 2


def test_worse_side_in_both_orders():
    found = {("thd", "tt"): [(-45.0, "dBc", "schematic"), (-33.0, "dBc", "schematic")],
             ("agc_margin", "tt"): [(80.0, "deg", "schematic"), (60.0, "deg", "schematic")]}
    text = results.table(found)
    assert "-33 (schematic)" in text and "60 (schematic)" in text
    found = {("thd", "tt"): [(-33.0, "dBc", "schematic"), (-45.0, "dBc", "schematic")],
             ("agc_margin", "tt"): [(60.0, "deg", "schematic"), (80.0, "deg", "schematic")]}
    text = results.table(found)
    assert "-33 (schematic)" in text and "60 (schematic)" in text


def test_missing_and_garbled_values_fail(tmp_path):
    readme = _readme(tmp_path)
    assert results.main([str(readme), str(tmp_path / "missing.csv")]) != 0
    assert results.main([str(readme), str(CASES / "values_garbled.csv")]) != 0
    assert "previous table" in readme.read_text()


def test_readme_without_block_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    assert results.main([str(readme), str(CASES / "values_osc.csv")]) != 0


def test_core_extracted_labels(tmp_path):
    readme = _readme(tmp_path)
    assert results.main(["--core-extracted", str(readme), str(CASES / "values_osc.csv")]) == 0
    line = next(line for line in readme.read_text().splitlines() if line.startswith("| agc_margin "))
    assert "65.4 (extracted core, other blocks schematic)" in line
    assert line.startswith("| agc_margin | amplitude-loop phase margin |")
    found = {("core_iq_phase", "tt"): [(90.6, "deg", "layout")],
             ("loop_stability", "tt"): [(66.0, "deg", "schematic")]}
    text = results.table(found, core_extracted=True)
    assert "90.6 (extracted)" in text and "66 (schematic)" in text
