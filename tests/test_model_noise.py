# Noise weighting of one conversion

import importlib.util
import math
from pathlib import Path

import pytest

from model import noise
from model.noise import NoiseError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "bench" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_white_share_of_the_cascade():
    # sum of n^2 over the squared sum of n for n = 1 to 128
    assert noise.white_share() == pytest.approx((128 * 129 * 257 / 6) / (128 * 129 / 2) ** 2)
    assert noise.white_share() == pytest.approx(0.0104, rel=0.01)


def test_window_passes_dc_and_averages_to_the_white_share():
    assert noise.window_power(0.0) == pytest.approx(1.0)
    assert noise.window_power(1e6) == pytest.approx(1.0)
    points = 2000
    mean = sum(noise.window_power((index + 0.5) * 1e6 / points) for index in range(points)) / points
    assert mean == pytest.approx(noise.white_share(), rel=1e-3)


def test_white_noise_averages_over_the_weighted_samples():
    # 10 nV/sqrt(Hz) to 100 MHz: 100 uV a sample, weighted mean sqrt(white share) of that
    frequencies = [1.0, 1e3, 1e6, 1e8]
    densities = [1e-8] * 4
    expected = 1e-8 * math.sqrt(1e8) * math.sqrt(noise.white_share())
    assert noise.sampled_rms(frequencies, densities) == pytest.approx(expected, rel=0.02)


def test_slow_noise_passes_unweighted():
    # 1 uV/sqrt(Hz) from 1 Hz to 100 Hz lies far below the window's first null
    assert noise.sampled_rms([1.0, 100.0], [1e-6, 1e-6]) == pytest.approx(1e-6 * math.sqrt(99), rel=0.01)


def test_doubling_the_density_doubles_the_noise():
    frequencies = [1.0, 1e4, 1e7]
    single = noise.sampled_rms(frequencies, [3e-8, 1e-8, 1e-9])
    double = noise.sampled_rms(frequencies, [6e-8, 2e-8, 2e-9])
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_garbled_spectra_fail():
    with pytest.raises(NoiseError):
        noise.sampled_rms([1.0, 10.0], [1e-8])
    with pytest.raises(NoiseError):
        noise.sampled_rms([10.0, 1.0], [1e-8, 1e-8])
    with pytest.raises(NoiseError):
        noise.sampled_rms([0.0, 1.0], [1e-8, 1e-8])
    with pytest.raises(NoiseError):
        noise.sampled_rms([1.0, 10.0], [1e-8, float("nan")])


def test_rppd_instances_follow_the_placement(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* cells\n.subckt bjt_frontend vss e2 vx vbe\nX0 vss rx vss rppd l=10u w=1u b=0\n"
        "X24 vss vss vss vss npn13g2 nx=1\n.ends\n.subckt ptat_core a b\nXR7 a b a rppd w=1u l=5u\n.ends\n"
        ".subckt ota a b\nXR9 a b a rppd w=1u l=5u\n.ends\n")
    assert bench.rppd_instances(netlist) == ["onoise_n.xfrontend.x0.nr1", "onoise_n.xcore.xr7.nr1"]
    netlist.write_text("* cells\n.subckt bjt_frontend vss e2 vx vbe\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.rppd_instances(netlist)


def test_ascii_raw_reader(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                   "\t1\tonoise_n.x1 body noise\tvoltage-density\nValues:\n 0\t1.0\n\t2e-9\n 1\t10.0\n\t3e-9\n")
    vectors = bench.read_ascii_raw(raw)
    assert vectors == {"frequency": [1.0, 10.0], "onoise_n.x1 body noise": [2e-9, 3e-9]}
    raw.write_text(raw.read_text().replace("\t3e-9\n", ""))
    with pytest.raises(bench.BenchError):
        bench.read_ascii_raw(raw)
