# Model readout tests

from pathlib import Path

import pytest

from model import readout
from model.readout import ReadoutError

CASES = Path(__file__).resolve().parent / "cases"

# a linear readout: 27 C at ratio 0.5, 100 C a unit of ratio
LINEAR = (-23.0, 100.0, 0.0, 0.0)


def test_density_and_ratio_known_answers():
    assert readout.density(4128) == pytest.approx(0.5)
    assert readout.ratio(0.5) == pytest.approx(1.0)
    assert readout.ratio(0.3) == pytest.approx(0.3 / 0.7)
    assert readout.ratio(0.25) == pytest.approx(1 / 3)


def test_density_rejects_codes_outside_the_cascade():
    for code in (-1, 8257, 4128.0, True, None):
        with pytest.raises(ReadoutError):
            readout.density(code)


def test_ratio_rejects_densities_outside_zero_to_one():
    for mu in (0.0, 1.0, -0.2, float("nan"), "0.4"):
        with pytest.raises(ReadoutError):
            readout.ratio(mu)


def test_trim_reads_27_c_at_the_trim_ratio():
    cubic = readout.read_cubic(CASES / "readout_cubic_good.txt")
    for measured in (0.45, 0.55, 0.61):
        factor = readout.trim_factor(measured, cubic)
        assert readout.temperature(factor * measured, cubic) == pytest.approx(27.0, abs=1e-9)


def test_trim_factor_known_answer_catches_an_inverted_factor():
    # the linear readout reads 27 C at 0.5, so a measured 0.4 needs 1.25 and 0.625 needs 0.8
    assert readout.trim_factor(0.4, LINEAR) == pytest.approx(1.25, rel=1e-9)
    assert readout.trim_factor(0.625, LINEAR) == pytest.approx(0.8, rel=1e-9)


def test_errors_keep_their_sign():
    # ratios 0.6 and 0.4 read 37 C and 17 C
    errors = readout.errors([27.0, 27.0], [0.6, 0.4], LINEAR)
    assert errors == pytest.approx([10.0, -10.0])
    scaled = readout.errors([37.0], [0.5], LINEAR, factor=1.2)
    assert scaled == pytest.approx([0.0])


def test_errors_reject_unequal_lists():
    with pytest.raises(ReadoutError):
        readout.errors([0.0, 5.0], [0.5], LINEAR)
    with pytest.raises(ReadoutError):
        readout.errors([], [], LINEAR)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert readout.worst([0.5, -2.0, 1.5]) == (1, -2.0)
    assert readout.worst([1.5, -2.0, 0.5]) == (1, -2.0)
    assert readout.worst([-0.4, 3.0]) == (1, 3.0)
    assert readout.worst([3.0, -0.4]) == (0, 3.0)


def test_worst_fails_on_nothing_or_garbage():
    with pytest.raises(ReadoutError):
        readout.worst([])
    with pytest.raises(ReadoutError):
        readout.worst([1.0, float("nan")])


def test_agreement_is_the_code_difference_of_full_scale():
    assert readout.agreement_pct(3030, 3030) == 0.0
    assert readout.agreement_pct(3030, 3038) == pytest.approx(800 / 8256)
    assert readout.agreement_pct(3038, 3030) == pytest.approx(800 / 8256)
    with pytest.raises(ReadoutError):
        readout.agreement_pct(3030, 9000)


def test_fit_recovers_a_known_cubic():
    cubic = (-250.0, 700.0, -400.0, 100.0)
    ratios = [0.5 + 0.02 * index for index in range(30)]
    temperatures = [readout.temperature(value, cubic) for value in ratios]
    assert readout.fit_cubic(ratios, temperatures) == pytest.approx(cubic, rel=1e-6)


def test_fit_needs_four_points():
    with pytest.raises(ReadoutError):
        readout.fit_cubic([0.5, 0.6, 0.7], [0.0, 10.0, 20.0])


def test_committed_cubic_reads_the_typical_range():
    # VX/VBE of the typical front end is near 0.43 at -20 C, 0.55 at 27 C and 1.0 at 140 C
    cubic = readout.read_cubic()
    assert readout.temperature(0.553, cubic) == pytest.approx(27.0, abs=3.0)
    assert readout.temperature(1.0, cubic) == pytest.approx(140.0, abs=5.0)
    assert readout.temperature(0.426, cubic) == pytest.approx(-20.0, abs=3.0)
    assert readout.temperature(0.5, cubic) < readout.temperature(0.8, cubic)


def test_cubic_file_must_be_complete_and_clean(tmp_path):
    with pytest.raises(ReadoutError):
        readout.read_cubic(tmp_path / "absent.txt")
    with pytest.raises(ReadoutError):
        readout.read_cubic(CASES / "readout_cubic_missing.txt")
    with pytest.raises(ReadoutError):
        readout.read_cubic(CASES / "readout_cubic_garbled.txt")
    twice = tmp_path / "twice.txt"
    twice.write_text("c0 = 1\nc0 = 2\nc1 = 0\nc2 = 0\nc3 = 0\n")
    with pytest.raises(ReadoutError):
        readout.read_cubic(twice)
