# Clock-shift report tests, without ngspice

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("shifts", HERE.parent / "bench" / "shifts.py")
shifts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shifts)

LINES = [
    "conversion tt clk_shift_ns=0.0: code_d=2940, density_error_pct=0.0085473, points_per_cycle=712.5, cpu_s=1768.4",
    "conversion ff_hot clk_shift_ns=0.25: code_d=4147, density_error_pct=0.0090836, cpu_s=1810.6",
    "conversion ss_cold clk_shift_ns=0.5: ngspice failed: timestep too small",
    "row density_shifted, met on the schematic: 0.0110446 % (at most 0.2) at ss_cold clk_shift_ns=0.0",
]


def test_parse_reads_each_corner_and_shift():
    found = shifts.parse(LINES)
    assert found[("tt", "0")]["code_d"] == 2940
    assert found[("tt", "0")]["points_per_cycle"] == pytest.approx(712.5)
    assert found[("ff_hot", "0.25")]["density_error_pct"] == pytest.approx(0.0090836)
    assert "timestep too small" in found[("ss_cold", "0.5")]["failure"]
    assert ("ss_cold", "0") not in found


def test_table_says_what_failed_and_what_did_not_run():
    text = "\n".join(shifts.table(shifts.parse(LINES)))
    assert "timestep too small" in text
    assert text.count("no figures") == 6
    assert "     - 2940" in text


def test_parse_refuses_a_line_of_an_unknown_corner():
    with pytest.raises(shifts.ShiftError):
        shifts.parse(["conversion nokit_cold clk_shift_ns=0.0: code_d=1"])
