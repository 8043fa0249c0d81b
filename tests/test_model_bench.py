# Model bench helpers, without ngspice

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import spice
from model.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_capacitor_ratio_known_answers():
    path = CASES / "model_capacitors.spice"
    assert spice.capacitor_ratio(path, "equal_units", "XCS", "XCF") == pytest.approx(0.5)
    assert spice.capacitor_ratio(path, "equal_units", "XCF", "XCS") == pytest.approx(2.0)

    # a sampling capacitor of four times the area and twice the edge of the feedback one
    expected = spice.capacitance(20, 20) / spice.capacitance(10, 10)
    assert spice.capacitor_ratio(path, "larger_sampling", "XCS", "XCF") == pytest.approx(expected)
    assert 3.9 < expected < 4.0


def test_integrators_of_the_project_have_half_ratios():
    assert spice.capacitor_ratio(ROOT / "circuit" / "integrator1.spice", "integrator1_core", "XCS", "XCF") == \
        pytest.approx(0.5)
    assert spice.capacitor_ratio(ROOT / "circuit" / "integrator2.spice", "integrator2_core", "XCS", "XCF") == \
        pytest.approx(0.5)


def test_capacitor_ratio_fails_on_missing_or_garbled_input():
    path = CASES / "model_capacitors.spice"
    with pytest.raises(BenchError):
        spice.capacitor_ratio(path, "no_feedback", "XCS", "XCF")
    with pytest.raises(BenchError):
        spice.capacitor_ratio(path, "garbled_width", "XCS", "XCF")
    with pytest.raises(BenchError):
        spice.capacitor_ratio(path, "absent_cell", "XCS", "XCF")
    with pytest.raises(BenchError):
        spice.capacitor_ratio(CASES / "absent.spice", "equal_units", "XCS", "XCF")


def test_printed_takes_the_last_value_of_each_name():
    log = "gain1 = 12\nnoise\ngain1 = 9.1e+03\ngain2 = -4.5e-06\ngain10 = 7\n"
    assert spice.printed(log, ["gain1", "gain2"]) == {"gain1": 9100.0, "gain2": -4.5e-06}
    with pytest.raises(BenchError):
        spice.printed(log, ["gain3"])
    with pytest.raises(BenchError):
        spice.printed("gain1 = nan\n", ["gain1"])


def test_header_at_sets_one_temperature(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* tt\n.lib models.lib mos_tt\n.temp -20\n.param vdd=3\n")
    env = {"folder": str(tmp_path), "SIGNOFF_HEADER": str(source)}
    text = Path(spice.header_at(env, 27)).read_text()
    assert ".temp 27\n" in text and "-20" not in text
    source.write_text("* tt\n.lib models.lib mos_tt\n")
    with pytest.raises(BenchError):
        spice.header_at(env, 27)


def test_error_charge_circuit_switches_the_bit_once():
    body = spice.errcharge_body()
    assert "bitset" not in body
    assert "Vbit sbit 0 pwl(0 0 7.1e-06 0 7.101e-06 {vdd})" in body
    assert "Vbitb sbitb 0 pwl(0 {vdd} 7.1e-06 {vdd} 7.101e-06 0)" in body
    assert ".control" not in body


def test_netlist_part_needs_a_control_section(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(BenchError):
        spice.netlist_part(deck)
    deck.write_text("title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert spice.netlist_part(deck) == "R1 a 0 1k"


@pytest.mark.parametrize("script", ["model.py", "model_mismatch.py", "noise.py"])
def test_benches_fail_without_a_corner(script, tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / script)], env=environment, capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "not set" in result.stderr
    assert "=" not in result.stdout


def test_agreement_compares_the_model_with_the_transistor_code(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")

    # a transistor conversion that gives the code of a known operating point
    class Conversion:
        class BenchError(Exception):
            pass

        @staticmethod
        def environment():
            return {"SIGNOFF_HEADER": str(header)}

        @staticmethod
        def convert(env):
            assert env["SIGNOFF_HEADER"].endswith("header_27c.spice")

    transistor = {"code_d": 2950, "vx_v": 0.373292, "vbe_v": 0.675063}
    monkeypatch.setattr(bench, "load_conversion_bench", lambda: Conversion)
    monkeypatch.setattr(bench, "conversion_figures", lambda folder, vddd: transistor)
    env = {"folder": str(tmp_path), "SIGNOFF_HEADER": str(header), "temp": 27.0, "vddd": 1.2}
    results = bench.agreement_figures(env, {"a1": 0.5, "a2": 0.5, "k": 1.47})

    # VX/(VX + VBE) = 0.35592 is code 2938 or so, ten codes from 2950
    assert results["code_transistor"] == 2950
    assert abs(results["code_model"] - 2938) <= 3
    assert results["agreement_pct"] == pytest.approx(100 * abs(results["code_model"] - 2950) / 8256)
    assert 0.08 < results["agreement_pct"] < 0.2
