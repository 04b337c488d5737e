import math

import numpy as np
import pytest

from ebesync import phase, post, search


def test_phase_from_level_known_points():
    assert post.phase_from_level(1.0) == pytest.approx(0.0)
    assert post.phase_from_level(0.5) == pytest.approx(45.0)
    assert post.phase_from_level(1.5) == pytest.approx(45.0)
    assert post.phase_from_level(2.0 / 3.0) == pytest.approx(30.0)


def test_pulses_of_a_logic_wave():
    time = np.linspace(0.0, 100e-9, 10001)
    signal = np.where(((time > 10e-9) & (time < 30e-9)) | ((time > 60e-9) & (time < 70e-9)), 1.8, 0.0)
    found = post.pulses(time, signal, 0.9)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(10e-9, abs=2e-11)
    assert found[0][1] == pytest.approx(30e-9, abs=2e-11)
    assert found[1][1] - found[1][0] == pytest.approx(10e-9, abs=4e-11)


def test_envelope_reads_the_amplitude_not_twice_it():
    frequency = 2.4e9
    time = np.arange(0.0, 40e-9, 1.0 / (frequency * 64))
    signal = np.minimum(time / 20e-9, 1.0) * 0.9 * np.sin(2 * math.pi * frequency * time)
    stops, peaks = post.envelope(time, signal, 1.0 / frequency)
    assert peaks[-1] == pytest.approx(0.9, rel=0.01)
    assert peaks[len(peaks) // 4] == pytest.approx(0.45, rel=0.05)


def test_envelope_of_a_short_run_fails():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(phase.MeasurementError):
        post.envelope(time, np.sin(time * 1e10), 1e-9)


def test_york_correction_scales_with_the_sine():
    assert search.corrected(0.1, 20.0, 30.0) == pytest.approx(0.1 * 0.5 / math.sin(math.radians(20.0)))
    assert search.corrected(0.1, -20.0, -30.0) == pytest.approx(0.1 * 0.5 / math.sin(math.radians(20.0)))


@pytest.mark.parametrize("measured, target", [(20.0, -30.0), (-20.0, 30.0), (0.0, 30.0), (89.5, 30.0)])
def test_york_correction_refuses_a_wrong_sign_or_a_saturated_step(measured, target):
    with pytest.raises(phase.MeasurementError):
        search.corrected(0.1, measured, target)


def test_symmetric_detune_of_an_asymmetric_curve():
    offsets = [-0.2, -0.1, 0.0, 0.1, 0.2]
    frequencies = [2.30e9, 2.35e9, 2.40e9, 2.47e9, 2.54e9]
    positive, detune = search.symmetric_detune(offsets, frequencies)
    assert list(positive) == [0.1, 0.2]
    assert detune[0] == pytest.approx(100 * (2.47e9 - 2.35e9) / 2 / 2.40e9)
    assert detune[1] == pytest.approx(100 * (2.54e9 - 2.30e9) / 2 / 2.40e9)


@pytest.mark.parametrize("pattern, expected", [([1, 1, 0, 0], 1), ([1, 1, 1, 1], None), ([0, 1, 1], -1)])
def test_lock_boundary(pattern, expected):
    class Found:
        def __init__(self, locked):
            self.all_locked = bool(locked)
    assert search.boundary(None, [Found(value) for value in pattern]) == expected


def test_schedule_reads_numbers_with_units(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param t_zero=200n dv=0.1 vdetc='vdd-0.76'\n.param t_zero=250n\n")
    found = post.schedule(deck)
    assert found["t_zero"] == pytest.approx(250e-9)
    assert found["dv"] == pytest.approx(0.1)
    assert "vdetc" not in found


def test_number_refuses_garbage():
    with pytest.raises(phase.MeasurementError):
        post.number("abc")
