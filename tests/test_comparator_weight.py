# Comparator weight bench, without ngspice

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(environment):
    return subprocess.run([sys.executable, "bench/comparator_weight.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_fails_without_a_corner():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run(environment)
    assert done.returncode != 0
    assert "not set" in done.stderr
    assert "k =" not in done.stdout


def test_bench_fails_on_a_missing_header(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2",
                       SIGNOFF_TEMP="27")
    done = run(environment)
    assert done.returncode != 0
    assert "k =" not in done.stdout
