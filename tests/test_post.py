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


class _Sequence:
    """A synthetic tester record: three starts of three reads, the mux on each detector in turn."""

    def __init__(self, vdd=1.8, params=None, wrong_pin=None):
        self.params = params or {}
        self.time = np.linspace(0.0, 1.2e-6, 120001)
        levels = {"pd12": 0.60, "pd23": 0.61, "pd34": 0.62}
        self.waves = {name: np.zeros_like(self.time) for name in ["sample", "done", "sel0", "sel1", "mux_en", "tp"]}
        self.waves.update({name: np.full_like(self.time, value) for name, value in levels.items()})
        self.waves["mux_en"][:] = vdd
        for start in range(3):
            for channel in range(3):
                t0 = 100e-9 + start * 400e-9 + channel * 100e-9
                dwell = (self.time >= t0) & (self.time < t0 + 100e-9)
                self.waves["sel0"][dwell] = vdd * (channel & 1)
                self.waves["sel1"][dwell] = vdd * (channel >> 1)
                pin = levels[["pd12", "pd23", "pd34"][channel]]
                if wrong_pin is not None and (start, channel) == wrong_pin:
                    pin *= 1.05
                self.waves["tp"][dwell] = pin
                self.waves["sample"][(self.time >= t0 + 80e-9) & (self.time < t0 + 100e-9)] = vdd
            self.waves["done"][(self.time >= 100e-9 + start * 400e-9 + 300e-9)
                               & (self.time < 100e-9 + start * 400e-9 + 320e-9)] = vdd

    def average(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        return float(self.waves[name][inside].mean())


def test_reads_take_the_supply_from_the_deck_or_from_the_caller():
    found, problems = post.reads(_Sequence(params={"vdd": 1.8}))
    assert problems == [] and [read[2] for read in found] == [0, 1, 2] * 3
    found, problems = post.reads(_Sequence(), vdd=1.8)
    assert problems == [] and len(found) == 9
    with pytest.raises(phase.MeasurementError):
        post.reads(_Sequence())
    with pytest.raises(phase.MeasurementError):
        post.reads(_Sequence(), vdd=float("nan"))


def test_reads_flag_a_pin_off_its_detector():
    _, problems = post.reads(_Sequence(wrong_pin=(1, 2)), vdd=1.8)
    assert len(problems) == 1 and "read 5" in problems[0] and "pd34" in problems[0]


def write_tune_run(folder, steps_deg, mirror_steps_deg, unlocked=False):
    """A tune run folder with four outputs at 2.4 GHz, offset by the given steps at every level."""
    frequency = 2.4e9
    time = np.arange(0.0, 421e-9, 1.0 / (frequency * 32))
    (folder / "run.sp").write_text(".param t_lo_end=200n t_mid_end=310n t_hi_end=420n\n")
    for name, steps in (("waves.txt", steps_deg), ("waves_mirror.txt", mirror_steps_deg)):
        leads = np.radians(np.concatenate([[0.0], np.cumsum(steps)]))
        columns = [time]
        for index, lead in enumerate(leads):
            rate = frequency * (1.01 if unlocked and index == 3 else 1.0)
            columns.append(np.sin(2 * math.pi * rate * time + lead))
        rows = np.column_stack(columns)
        np.savetxt(folder / name, rows, header="time d1 d2 d3 d4", comments="")


def test_tune_prints_the_largest_zero_detune_step_of_both_kicks(tmp_path, capsys):
    write_tune_run(tmp_path, [0.2, 0.0, -0.2], [-0.7, 0.1, 0.3])
    post.tune(post.Run(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["zero_step_deg"]) == pytest.approx(0.7, abs=0.01)
    assert float(figures["mirror_vtune09_step12_deg"]) == pytest.approx(-0.7, abs=0.01)
    assert figures["locked"] == "4"


def test_tune_gives_no_zero_step_when_an_output_is_unlocked(tmp_path, capsys):
    write_tune_run(tmp_path, [0.0, 0.0, 0.0], [0.0, 0.0, 0.0], unlocked=True)
    with pytest.raises(phase.MeasurementError):
        post.tune(post.Run(tmp_path))
    assert "zero_step_deg" not in capsys.readouterr().out


def test_amplitude_spread_of_a_steered_state(tmp_path):
    frequency = 2.4e9
    time = np.arange(0.0, 101e-9, 1.0 / (frequency * 64))
    columns = [time] + [amplitude * np.sin(2 * math.pi * frequency * time - index * 0.5)
                        for index, amplitude in enumerate([0.40, 0.44, 0.42, 0.38])]
    np.savetxt(tmp_path / "waves.txt", np.column_stack(columns), header="time d1 d2 d3 d4", comments="")
    (tmp_path / "run.sp").write_text(".param t_zero=100n\n")
    run = post.Run(tmp_path)
    found = run.state(100e-9)
    assert post.amplitude_spread(run, found) == pytest.approx(100 * 0.06 / 0.41, rel=0.01)
def write_values(path, spreads):
    rows = ["row,where,value,unit,netlist"] + [f"uniform,tt/{index},{value},deg,schematic" for index, value in enumerate(spreads)]
    rows.append("uniform_target,tt/0,30.1,deg,schematic")
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("spreads", [[2.0, 5.0, 3.0], [5.0, 3.0, 2.0]])
def test_mismatch_takes_the_worst_spread_and_its_sigma(tmp_path, spreads):
    lines = post.mismatch(write_values(tmp_path / "values.csv", spreads))
    assert "samples = 3" in lines
    assert "worst_spread_deg = 5.000" in lines
    assert "sigma_spread_deg = 1.528" in lines


@pytest.mark.parametrize("text", ["", "row,where,value\nuniform,tt/0,abc\nuniform,tt/1,2\n", "row,where,value\nuniform,tt/0,2.0\n"])
def test_mismatch_fails_on_a_garbled_or_short_list(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(phase.MeasurementError):
        post.mismatch(path)


def test_mismatch_fails_on_a_missing_file(tmp_path):
    with pytest.raises(phase.MeasurementError):
        post.mismatch(tmp_path / "none.csv")


def steady(steps, locked=4):
    return phase.State(0.0, 50e-9, [2.4e9] * 4, 2.4e9, steps, [0.1] * 3, [True] * locked + [False] * (4 - locked))


def test_system_summary_gives_phases_against_out1_and_read_errors():
    states = [steady([0.5, -0.5, 0.0]), steady([-30.0, -32.0, -28.0]), steady([30.0, 32.0, 28.0], locked=3)]
    found = [(0, 1, index % 3, 0.2 * 1.001, 0.2) for index in range(9)]
    lines = post.summary(states, found, 0.0566)
    plus = next(line for line in lines if line.startswith("plus"))
    assert plus.split()[1:5] == ["0.00", "-30.00", "-62.00", "-90.00"]
    assert plus.split()[5] == "2.4000"
    assert "unlocked" in next(line for line in lines if line.startswith("minus"))
    reads = [line for line in lines if line[:1].isdigit()]
    assert len(reads) == 9
    assert reads[4].split()[1:3] == ["plus", "PD23"]
    assert reads[4].split()[-1] == "0.1000"
    assert lines[-1].startswith("supply power 56.60 mW")


def test_constant_reach_interpolates_where_the_spread_reaches_six_degrees():
    zero = steady([0.0, 0.0, 0.0])
    states = [steady([-20.0, -21.0, -22.0]), steady([-38.0, -40.0, -42.0]), steady([-44.0, -50.0, -56.0])]
    # mean 40 at spread 4, mean 50 at spread 12: spread 6 at mean 42.5
    assert post.constant_reach(zero, states) == (pytest.approx(42.5), False)


@pytest.mark.parametrize("steps", [[-36.0, -40.0, -44.0], [-44.0, -40.0, -36.0]])
def test_constant_reach_reads_the_spread_in_either_order(steps):
    zero = steady([0.0, 0.0, 0.0])
    states = [steady([-20.0, -20.0, -20.0]), steady(steps)]
    # mean 20 at spread 0, mean 40 at spread 8: spread 6 at mean 35
    assert post.constant_reach(zero, states)[0] == pytest.approx(35.0)


def test_constant_reach_stops_below_an_unlocked_level():
    zero = steady([0.0, 0.0, 0.0])
    states = [steady([-30.0, -31.0, -32.0]), steady([-40.0, -41.0, -42.0], locked=3), steady([-45.0, -45.0, -45.0])]
    assert post.constant_reach(zero, states) == (pytest.approx(31.0), False)


def test_constant_reach_says_when_the_stair_ended_inside_the_tolerance():
    zero = steady([0.0, 0.0, 0.0])
    assert post.constant_reach(zero, [steady([-30.0, -31.0, -32.0])]) == (pytest.approx(31.0), True)


def test_constant_reach_refuses_an_unlocked_zero_state():
    with pytest.raises(phase.MeasurementError):
        post.constant_reach(steady([0.0, 0.0, 0.0], locked=2), [steady([-30.0, -30.0, -30.0])])


def test_gate_decay_reads_a_known_exponential():
    time = np.linspace(0.0, 8e-6, 4001)
    offset = 0.36 * np.exp(-(time - 1e-6) / 6e-6)
    tau, start = post.gate_decay(time, offset, 1e-6, 7e-6)
    assert tau == pytest.approx(6e-6, rel=1e-6)
    assert start == pytest.approx(0.36, rel=1e-6)


def test_gate_decay_keeps_the_sign_of_a_negative_offset():
    time = np.linspace(0.0, 8e-6, 4001)
    tau, start = post.gate_decay(time, -0.2 * np.exp(-time / 5e-6), 0.0, 6e-6)
    assert tau == pytest.approx(5e-6, rel=1e-6)
    assert start == pytest.approx(-0.2, rel=1e-6)


def test_gate_decay_refuses_an_offset_that_crosses_zero():
    time = np.linspace(0.0, 8e-6, 4001)
    with pytest.raises(phase.MeasurementError):
        post.gate_decay(time, 0.1 * np.exp(-time / 6e-6) - 0.05, 0.0, 7e-6)


def test_gate_decay_refuses_a_growing_offset():
    time = np.linspace(0.0, 8e-6, 4001)
    with pytest.raises(phase.MeasurementError):
        post.gate_decay(time, 0.01 * np.exp(time / 6e-6), 0.0, 7e-6)
