import numpy as np
import pytest

from ebesync import phase

F0 = 2.44e9


def array_outputs(steps_deg, frequencies=None, stop=120e-9, points_per_cycle=64, amplitude=0.9):
    time = np.arange(0.0, stop, 1.0 / (F0 * points_per_cycle))
    frequencies = frequencies or [F0] * (len(steps_deg) + 1)
    offsets = np.concatenate([[0.0], np.cumsum(steps_deg)])
    outputs = [amplitude * np.sin(2 * np.pi * f * time + np.radians(offset)) for f, offset in zip(frequencies, offsets)]
    return time, outputs


def write_table(path, time, outputs, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(time, *outputs):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_progression():
    time, outputs = array_outputs([30.0, 30.0, 30.0])
    found = phase.state(time, outputs, stop=110e-9)
    assert found.all_locked
    assert found.common == pytest.approx(F0, rel=1e-5)
    assert found.steps == pytest.approx([30.0, 30.0, 30.0], abs=0.05)


def test_sign_and_unequal_steps():
    time, outputs = array_outputs([-40.0, -20.0, 15.0])
    found = phase.state(time, outputs, stop=110e-9)
    assert found.steps == pytest.approx([-40.0, -20.0, 15.0], abs=0.05)


def test_frequency_not_halved():
    time, outputs = array_outputs([10.0, 10.0, 10.0])
    found = phase.state(time, outputs, stop=110e-9)
    assert found.frequencies == pytest.approx([F0] * 4, rel=1e-4)


def test_step_beyond_ninety():
    time, outputs = array_outputs([120.0, -150.0, 60.0])
    found = phase.state(time, outputs, stop=110e-9)
    assert found.steps == pytest.approx([120.0, -150.0, 60.0], abs=0.05)


def test_unlocked_output_prints_unlocked():
    time, outputs = array_outputs([30.0, 30.0, 30.0], frequencies=[F0, F0, F0, F0 * 1.01])
    found = phase.state(time, outputs, stop=110e-9)
    assert found.locked_outputs == [True, True, False, False]
    assert not found.all_locked
    lines = found.describe("plus")
    assert "plus_locked = 2" in lines
    assert not any(line.startswith("plus_step") for line in lines)


def test_slow_drift_is_unlocked():
    time, outputs = array_outputs([30.0, 30.0, 30.0], frequencies=[F0, F0, F0 * (1 + 2e-4), F0 * (1 + 2e-4)])
    found = phase.state(time, outputs, stop=110e-9)
    assert found.locked_outputs[1:3] == [False, False]


@pytest.mark.parametrize("values, expected", [([3.0, -7.0, 5.0], -7.0), ([-7.0, 3.0, 5.0], -7.0), ([5.0, 3.0, -7.0], -7.0)])
def test_worst_in_any_order(values, expected):
    assert phase.worst(values) == expected
    assert phase.worst(list(reversed(values))) == expected


@pytest.mark.parametrize("values, expected", [([41.0, -39.0, 45.0], -39.0), ([-39.0, 45.0, 41.0], -39.0)])
def test_smallest_in_any_order(values, expected):
    assert phase.smallest(values) == expected


def test_reads_table(tmp_path):
    time, outputs = array_outputs([25.0, 25.0, 25.0])
    path = tmp_path / "wave.txt"
    write_table(path, time, outputs, ["d1", "d2", "d3", "d4"])
    columns = phase.read_wrdata(path, ["d1", "d2", "d3", "d4"])
    found = phase.state(columns["time"], [columns[name] for name in ("d1", "d2", "d3", "d4")], stop=110e-9)
    assert found.steps == pytest.approx([25.0] * 3, abs=0.05)


def test_missing_vector_fails(tmp_path):
    time, outputs = array_outputs([25.0, 25.0, 25.0])
    path = tmp_path / "wave.txt"
    write_table(path, time, outputs[:3], ["d1", "d2", "d3"])
    with pytest.raises(phase.MeasurementError):
        phase.read_wrdata(path, ["d1", "d2", "d3", "d4"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(phase.MeasurementError):
        phase.read_wrdata(tmp_path / "absent.txt", ["d1"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time d1\n0.0 1.0\n1e-12 nan\n2e-12 x\n")
    with pytest.raises(phase.MeasurementError):
        phase.read_wrdata(path, ["d1"])


def test_cut_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time d1 d2\n0.0 1.0 2.0\n1e-12 1.0\n")
    with pytest.raises(phase.MeasurementError):
        phase.read_wrdata(path, ["d1", "d2"])


def test_dead_output_fails():
    time, outputs = array_outputs([30.0, 30.0, 30.0])
    outputs[2] = np.full_like(time, 0.3)
    with pytest.raises(phase.MeasurementError):
        phase.state(time, outputs, stop=110e-9)


def test_window_outside_run_fails():
    time, outputs = array_outputs([30.0, 30.0, 30.0])
    with pytest.raises(phase.MeasurementError):
        phase.state(time, outputs, stop=200e-9)
