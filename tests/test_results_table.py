# Results table generator

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_and_worst_sample(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\nstartup,tt,0.69,us,layout\n"
                           "density_mismatch,tt sample 1,0.017,%,schematic\n"
                           "density_mismatch,tt sample 2,-0.034,%,schematic\n"
                           "density_mismatch,tt sample 3,0.024,%,schematic\n")
    values = results.load_values(str(tmp_path))
    assert results.cell(values, "startup", "tt") == "0.69"
    assert results.cell(values, "startup", "ss_cold") == ""
    assert results.cell(values, "density_mismatch", "tt") == "-0.034 (worst of 3 samples)"


def test_garbled_values_fail(tmp_path):
    write_values(tmp_path, "row,where,value\nstartup,tt,fast\n")
    with pytest.raises(results.ResultsError):
        results.load_values(str(tmp_path))
    write_values(tmp_path, "name,value\nstartup,1\n")
    with pytest.raises(results.ResultsError):
        results.load_values(str(tmp_path))


def test_printed_figure_of_a_failed_row(tmp_path):
    run = tmp_path / "spec" / "conversion" / "tt_latch_preset_0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("vx_v = 0.37\ndensity_error_pct = 0.0254692\n")
    found = results.printed_figure(str(tmp_path), "conversion", "density_error_pct", "tt",
                                   ["latch_preset_0", "latch_preset_1"])
    assert found == "0.02547 (latch_preset_0)"
    assert results.printed_figure(str(tmp_path), "conversion", "density_error_pct", "ss_cold", []) == ""


def test_limit_text():
    assert results.limit_text({"max": 0.2, "unit": "%"}) == "≤ 0.2 %"
    assert results.limit_text({"min": 60, "unit": "deg"}) == "≥ 60 deg"
    assert results.limit_text({"min": -5, "max": 5, "unit": "C"}) == "-5 to 5 C"
