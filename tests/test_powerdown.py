# Power-down measurement tests

import pytest

from measure import powerdown
from measure.waveform import MeasureError


def test_window_currents_are_averages_in_nanoamperes():
    time = [0, 130e-6, 150e-6, 180e-6, 200e-6, 250e-6, 270e-6]
    current = [-1e-6, -40e-9, -40e-9, -60e-9, -60e-9, -20e-9, -20e-9]
    currents = powerdown.window_currents(time, current)
    assert currents["vddd_absent"] == pytest.approx(40.0)
    assert currents["vddd_present"] == pytest.approx(60.0)
    assert currents["vddd_fallen"] == pytest.approx(20.0)


def test_worst_in_both_orders():
    assert powerdown.worst({"first": 90.0, "second": 30.0}) == ("first", 90.0)
    assert powerdown.worst({"first": 30.0, "second": 90.0}) == ("second", 90.0)


def test_worst_refuses_nothing():
    with pytest.raises(MeasureError):
        powerdown.worst({})


def test_short_record_fails():
    with pytest.raises(MeasureError):
        powerdown.window_currents([0, 100e-6], [0, 0])


def test_highest_level_inside_window():
    assert powerdown.highest_level([0, 1, 2, 3], [3.0, 0.1, 0.2, 3.0], 0.5, 2.5) == 0.2
    with pytest.raises(MeasureError):
        powerdown.highest_level([0, 1], [0, 0], 2, 3)
