"""Figures of the array benches, from the waveforms that each deck writes into its run folder.

Each deck writes waves.txt (wrdata with wr_singlescale and wr_vecnames) and states its schedule as
.param t_* lines. A figure is printed only from a measurement made in this run; a failed one ends the
run with an error.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import phase

OUTPUTS = ["d1", "d2", "d3", "d4"]
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
READ_TOLERANCE = 0.01
RAIL_TOLERANCE = 0.1
# steered state at which the amplitudes are compared
SPREAD_STEP_DEG = 40.0
# the three steps of a constant progression agree within this
CONSTANT_SPREAD_DEG = 6.0


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise phase.MeasurementError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def schedule(deck):
    """The deck's numeric .param values; the last definition wins, as in ngspice."""
    found = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s'{}]+)(?=\s|$)", line[6:]):
                try:
                    found[name.lower()] = number(value)
                except phase.MeasurementError:
                    continue
    return found


def need(params, name):
    if name not in params:
        raise phase.MeasurementError(f"the deck sets no numeric .param {name}")
    return params[name]


class Run:
    def __init__(self, folder, extra=(), waves="waves.txt", deck="run.sp"):
        self.folder = Path(folder)
        self.extra = list(extra)
        self.params = schedule(self.folder / deck)
        self.waves = phase.read_wrdata(self.folder / waves, OUTPUTS + list(extra))
        self.time = self.waves["time"]

    def state(self, stop):
        return phase.state(self.time, [self.waves[name] for name in OUTPUTS], stop)

    def average(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if inside.sum() < 10:
            raise phase.MeasurementError(f"too few points of {name} between {start:.4g} and {stop:.4g} s")
        return float(np.trapezoid(self.waves[name][inside], self.time[inside]) / (self.time[inside][-1] - self.time[inside][0]))


def show(lines):
    print("\n".join(lines), flush=True)


def edges(time, signal, level):
    """Rising and falling crossings of a logic signal through level."""
    rising = phase.rising_crossings(time, signal, level)
    falling = phase.rising_crossings(time, -signal, -level)
    return rising, falling


def pulses(time, signal, level):
    """(start, end) of each complete high pulse."""
    rising, falling = edges(time, signal, level)
    found = []
    for start in rising:
        after = falling[falling > start]
        if len(after):
            found.append((float(start), float(after[0])))
    return found


def envelope(time, signal, period):
    """Peak of |signal| in consecutive windows of one period, at each window's end."""
    starts = []
    start = time[0]
    while start + period <= time[-1]:
        starts.append(start)
        start += period
    starts = np.array(starts)
    firsts = np.searchsorted(time, starts, side="left")
    lasts = np.searchsorted(time, starts + period, side="left")
    magnitude = np.abs(signal)
    stops, peaks = [], []
    for start, first, last in zip(starts, firsts, lasts):
        if last > first:
            stops.append(start + period)
            peaks.append(float(np.max(magnitude[first:last])))
    if len(peaks) < 10:
        raise phase.MeasurementError("run too short for an amplitude envelope")
    return np.array(stops), np.array(peaks)


def amplitudes(run, start, stop):
    """Mean peak of each differential output over [start, stop]."""
    period = 1.0 / run.state(stop).common
    inside = (run.time >= start) & (run.time <= stop)
    found = []
    for name in OUTPUTS:
        _, peaks = envelope(run.time[inside], run.waves[name][inside], period)
        found.append(float(np.mean(peaks)))
    return found


TUNE_LEVELS = (("vtune0", "t_lo_end"), ("vtune09", "t_mid_end"), ("vtune18", "t_hi_end"))


def tune(run):
    """Locked frequency at both tune ends and the zero-detune steps at each level, from the bench's kick
    and from its mirror image; a symmetric array must settle in phase from either."""
    mirror = Run(run.folder, extra=run.extra, waves="waves_mirror.txt")
    states, lines = {}, []
    for kick, source in (("", run), ("mirror_", mirror)):
        for name, stop in TUNE_LEVELS:
            states[kick + name] = source.state(need(run.params, stop))
            lines += states[kick + name].describe(kick + name)
    show(lines)
    ends = [(states[kick + "vtune0"].common, states[kick + "vtune18"].common) for kick in ("", "mirror_")]
    low, high = [min(pair) for pair in ends], [max(pair) for pair in ends]
    locked = min(found.locked for found in states.values())
    show([f"f_lo_ghz = {max(low) / 1e9:.5f}", f"f_hi_ghz = {min(high) / 1e9:.5f}", f"locked = {locked}"])
    if not all(found.all_locked for found in states.values()):
        raise phase.MeasurementError("an output is unlocked at zero detune, so the zero-detune step has no value")
    steps = [step for found in states.values() for step in found.steps]
    show([f"zero_step_deg = {abs(phase.worst(steps)):.3f}"])


def stair(run, prefix):
    """States at the end of each level t_<prefix>1, t_<prefix>2, ... that the deck names."""
    states, index = [], 1
    while f"t_{prefix}{index}" in run.params:
        states.append(run.state(run.params[f"t_{prefix}{index}"]))
        index += 1
    if not states:
        raise phase.MeasurementError(f"the deck names no level t_{prefix}1")
    return states


def furthest(states):
    """The locked level with the largest mean step, None where no level kept all four locked."""
    locked = [found for found in states if found.all_locked]
    if not locked:
        return None
    return max(locked, key=lambda found: abs(np.mean(found.steps)))


def nearest(states, step_deg):
    """The locked level whose mean step is nearest step_deg."""
    locked = [found for found in states if found.all_locked]
    if not locked:
        raise phase.MeasurementError("no steered level kept all four locked")
    return min(locked, key=lambda found: abs(abs(np.mean(found.steps)) - step_deg))


def reach(states):
    """Smallest step of the furthest level that kept all four locked, 0 where none did."""
    found = furthest(states)
    return 0.0 if found is None else abs(phase.smallest(found.steps))


def step_spread(found):
    return float(max(found.steps) - min(found.steps))


def constant_reach(zero, states, tolerance=CONSTANT_SPREAD_DEG):
    """Largest mean step up to which every level from the zero state keeps all four locked with its three
    steps within tolerance. Where a locked level first spreads wider, the mean step at which the spread reaches
    tolerance is interpolated from the level below; an unlocked level ends the range at the level below.
    Returns (reach, whether the stair ended inside the tolerance)."""
    if not zero.all_locked or step_spread(zero) > tolerance:
        raise phase.MeasurementError("the zero-detune state is unlocked or its steps already disagree")
    below = (abs(float(np.mean(zero.steps))), step_spread(zero))
    for found in states:
        mean, spread = abs(float(np.mean(found.steps))), step_spread(found)
        if not found.all_locked:
            return below[0], False
        if spread > tolerance:
            return below[0] + (tolerance - below[1]) * (mean - below[0]) / (spread - below[1]), False
        below = (mean, spread)
    return below[0], True


def amplitude_spread(run, found):
    """Largest minus smallest output amplitude over their mean, in percent, in a state's window."""
    values = amplitudes(run, found.start, found.stop)
    return 100 * (max(values) - min(values)) / float(np.mean(values))


def steer(run, minus_run):
    """The plus stair from run and the same stair on the other sign from minus_run, each from DC."""
    zero = run.state(need(run.params, "t_zero"))
    sides = (("plus", stair(run, "plus"), run), ("minus", stair(minus_run, "plus"), minus_run))
    lines = zero.describe("zero")
    for name, states, _ in sides:
        for index, found in enumerate(states, 1):
            lines += found.describe(f"{name}{index}")
    show(lines)
    (_, plus, _), (_, minus, _) = sides
    show([f"reach_plus_deg = {reach(plus):.3f}", f"reach_minus_deg = {reach(minus):.3f}",
          f"reach_deg = {min(reach(plus), reach(minus)):.3f}"])

    # a side still locked at its last level gives a lower bound only; the first levels should mirror
    show([f"{name}_end_locked = {int(states[-1].all_locked)}" for name, states, _ in sides])
    for name, states, _ in sides:
        if states[-1].all_locked:
            show([f"* the {name} side was still locked at its last level, so its reach is the stair's"])
    show([f"mirror1_deg = {max(abs(a + b) for a, b in zip(plus[0].steps, minus[0].steps)):.3f}"])

    # constant progression: every step within CONSTANT_SPREAD_DEG of the others, all four locked
    constant = {name: constant_reach(zero, states) for name, states, _ in sides}
    show([f"constant_{name}_deg = {value:.3f}" for name, (value, _) in constant.items()] +
         [f"constant_deg = {min(value for value, _ in constant.values()):.3f}"])
    for name, (_, open_end) in constant.items():
        if open_end:
            show([f"* the {name} side's steps still agreed at its last level, so its constant reach is the stair's"])
    spreads = [amplitude_spread(side_run, furthest(states)) for _, states, side_run in sides
               if furthest(states) is not None]
    if not spreads:
        raise phase.MeasurementError("no steered level kept all four locked, so no amplitude spread")
    show([f"amp_spread_pct = {max(spreads):.3f}"])

    # the amplitudes at the locked level whose mean step is nearest 40 degrees, on each side
    near = [(amplitude_spread(side_run, nearest(states, SPREAD_STEP_DEG)), nearest(states, SPREAD_STEP_DEG))
            for _, states, side_run in sides]
    spread, found = max(near, key=lambda pair: pair[0])
    show([f"amp_spread40_pct = {spread:.3f}", f"amp_spread40_step_deg = {abs(np.mean(found.steps)):.3f}"])


def reads(run, starts=3, vdd=None):
    """The sequencer's reads: each sample pulse with the detector it should show and what tp showed.

    The supply comes from the deck's own .param vdd unless given (decks that include the corner header).
    Returns (reads, problems); every read is (start, end, channel, tp, detector)."""
    if vdd is None:
        vdd = need(run.params, "vdd")
    elif not vdd > 0:
        raise phase.MeasurementError(f"supply of {vdd} V given for the reads")
    time, waves = run.time, run.waves
    samples = pulses(time, waves["sample"], vdd / 2)
    done_rises, _ = edges(time, waves["done"], vdd / 2)
    problems = []
    if len(samples) != 3 * starts:
        problems.append(f"{len(samples)} sample pulses, {3 * starts} expected")
    if len(done_rises) != starts:
        problems.append(f"done rose {len(done_rises)} times, {starts} expected")
    found = []
    for index, (rise, fall) in enumerate(samples[:3 * starts]):
        # The mux moves on the clock edge that ends sample, so the read is judged on the pulse's middle 80%.
        start, end = rise + 0.1 * (fall - rise), fall - 0.1 * (fall - rise)
        channel = index % 3
        inside = (time >= start) & (time <= end)
        if inside.sum() < 3:
            problems.append(f"read {index}: too few points")
            continue
        for line in ("sel0", "sel1", "mux_en"):
            level = waves[line][inside]
            off = np.minimum(np.abs(level), np.abs(level - vdd)).max()
            if off > RAIL_TOLERANCE * vdd:
                problems.append(f"read {index}: {line} {off:.3f} V from a rail")
        selected = int(np.median(waves["sel0"][inside]) > vdd / 2) + 2 * int(np.median(waves["sel1"][inside]) > vdd / 2)
        if selected != channel:
            problems.append(f"read {index}: mux on channel {selected}, {channel} expected")
        if np.median(waves["mux_en"][inside]) < vdd / 2:
            problems.append(f"read {index}: mux disabled")
        detector = ["pd12", "pd23", "pd34"][channel]
        pin = run.average("tp", start, end)
        level = run.average(detector, start, end)
        found.append((start, end, channel, pin, level))
        if abs(pin - level) > READ_TOLERANCE * abs(level):
            problems.append(f"read {index}: tp {pin:.5f} V against {detector} {level:.5f} V")
    return found, problems


def phase_from_level(ratio):
    """Phase magnitude in degrees from a pair's level over its zero-detune level: the quadrature
    detector sits mid-slope at zero phase and its triangle law moves by V0 every 90 degrees."""
    return abs(90.0 * (1.0 - ratio))


STATE_NAMES = ("zero", "plus", "minus")
CHANNELS = ("PD12", "PD23", "PD34")


def summary(states, found, power):
    """The system run as a small table: each output's phase against out1 in each state, the common
    frequency, each mux read against its detector, and the supply power."""
    lines = ["state    out1     out2     out3     out4     f (GHz)   locked"]
    for name, found_state in zip(STATE_NAMES, states):
        if found_state.all_locked:
            phases = "".join(f"{value:9.2f}" for value in np.concatenate([[0.0], np.cumsum(found_state.steps)]))
        else:
            phases = f"{'unlocked':>36}"
        lines.append(f"{name:<6}{phases}{found_state.common / 1e9:11.4f}{found_state.locked:6d}/4")
    lines.append("phases in degrees against out1, over the last 50 ns of each state's reads")
    lines.append("")
    lines.append("read  state  channel  tp (V)    detector (V)  error (%)")
    for index, (start, end, channel, pin, level) in enumerate(found):
        lines.append(f"{index + 1:<6}{STATE_NAMES[index // 3]:<7}{CHANNELS[channel]:<9}{pin:<10.5f}{level:<14.5f}"
                     f"{100 * abs(pin - level) / abs(level):.4f}")
    lines.append("")
    lines.append(f"supply power {power * 1e3:.2f} mW, from the first start to the end of the run")
    return lines


def system(run):
    vdd = need(run.params, "vdd")
    found, problems = reads(run)
    lines = []
    for index, (start, end, channel, pin, level) in enumerate(found):
        lines.append(f"read{index + 1}_tp_v = {pin:.5f}")
        lines.append(f"read{index + 1}_err_pct = {100 * abs(pin - level) / abs(level):.4f}")
    states = []
    for name, index in (("zero", 2), ("plus", 5), ("minus", 8)):
        if index < len(found):
            states.append(run.state(found[index][1]))
            lines += states[-1].describe(name)
    show(lines)
    for problem in problems:
        show([f"* system: {problem}"])
    complete = not problems and len(states) == 3
    locked = min(found.locked for found in states) if complete else 0
    power = run.average("supply", need(run.params, "t_start1"), run.time[-1]) * vdd

    # The table goes to its own file as well, because signoff shortens long printouts.
    table = summary(states, found, power)
    (run.folder / "table.txt").write_text("\n".join(table) + "\n")
    show(table)
    show([f"sequence_ok = {int(complete)}", f"power_mw = {power * 1e3:.3f}", f"locked = {locked}"])


def startup(run):
    show(["* startup: case with independent seeds"])
    first = startup_case(run, "")
    show(["* startup: case with element 3 seeded in inverted polarity"])
    second = startup_case(Run(run.folder, extra=run.extra, waves="waves_inverted.txt"), "inverted_")
    t90 = max(first[0], second[0])
    amp = min(first[1], second[1])
    tlock = max(first[2], second[2])
    show([f"t90_ns = {t90:.3f}", f"amp_vpk = {amp:.4f}", f"tlock_ns = {tlock:.3f}"])


def startup_case(run, prefix):
    t_en = need(run.params, "t_en")
    time, waves = run.time, run.waves
    pre = run.average("rail", t_en - 20e-9, t_en)
    after = time > t_en
    step = float(np.max(np.abs(waves["rail"][after] - pre)))
    settled = abs(run.average("rail", time[-1] - 50e-9, time[-1]) - pre)
    lines = [f"{prefix}rail_step_pct = {100 * step / pre:.4f}", f"{prefix}rail_settle_pct = {100 * settled / pre:.4f}"]
    final_state = run.state(time[-1])
    period = 1.0 / final_state.common
    t90s, amplitudes = [], []
    for index in range(1, 5):
        stops, peaks = envelope(time, waves[f"tank{index}"], period)
        final = float(np.mean(peaks[stops > time[-1] - 50e-9]))
        above = np.nonzero((peaks >= 0.9 * final) & (stops > t_en))[0]
        if not len(above):
            raise phase.MeasurementError(f"element {index} never reaches 90% of its final amplitude")
        t90s.append((stops[above[0]] - t_en) * 1e9)
        amplitudes.append(final)
        lines.append(f"{prefix}amp{index}_vpk = {final:.4f}")
        lines.append(f"{prefix}t90_{index}_ns = {t90s[-1]:.3f}")
    show(lines)
    if settled / pre > 1e-3:
        raise phase.MeasurementError(f"the bias rail has not settled ({100 * settled / pre:.3f}% off), so no final amplitude")
    tlock = lock_time(run, t_en)
    show([f"{prefix}tlock_ns = {tlock:.3f}"])
    return max(t90s), min(amplitudes), tlock


def gate_decay(time, offset, start, stop):
    """Time constant and the offset at start of the gates' return to vg over [start, stop], fitted as one
    exponential to the log of the offset."""
    inside = (time >= start) & (time <= stop)
    values = offset[inside]
    if inside.sum() < 100 or np.any(values * values[0] <= 0) or np.min(np.abs(values)) < 1e-3:
        raise phase.MeasurementError("the gates' offset does not decay as one exponential over the wait")
    slope, intercept = np.polyfit(time[inside] - start, np.log(np.abs(values)), 1)
    if slope >= 0:
        raise phase.MeasurementError("the gates' offset grows over the wait")
    return -1.0 / slope, float(np.sign(values[0]) * np.exp(intercept))


def powerup(run):
    """The supply and ibias ramped up from zero: en raised after a wait (the startup figures from its edge,
    and the varactor gates' return to vg), then en tied to the supply."""
    t_ramp, t_en = need(run.params, "t_ramp"), need(run.params, "t_en")
    time = run.time
    show(["* powerup: en raised after the wait"])
    final_rail = run.average("rail", time[-1] - 50e-9, time[-1])
    at_en = run.average("rail", t_en - 20e-9, t_en)
    # vg drops as the bias current comes up, so the gates' decay is fitted from the bias being up to the en edge
    away = np.nonzero((np.abs(run.waves["rail"] / at_en - 1) > 0.01) & (time < t_en))[0]
    if not len(away) or time[away[-1]] >= t_en - 1e-6:
        raise phase.MeasurementError("the bias rail is not within 1% of its value 1 us ahead of the en edge")
    t_bias = float(time[away[-1] + 1])
    tau, offset = gate_decay(time, run.waves["gates"], t_bias, t_en - 20e-9)
    lines = [f"wait_us = {1e6 * (t_en - t_ramp):.3f}",
             f"bias_within_1pct_us = {1e6 * (t_bias - t_ramp):.3f}",
             f"rail_at_en_pct = {100 * (at_en / final_rail - 1):.4f}",
             f"gate_offset_bias_up_mv = {1e3 * offset:.2f}",
             f"gate_tau_en_low_us = {1e6 * tau:.3f}",
             f"gate_offset_en_mv = {1e3 * run.average('gates', t_en - 20e-9, t_en):.2f}",
             f"gate_offset_end_mv = {1e3 * run.average('gates', time[-1] - 50e-9, time[-1]):.2f}"]
    # The carrier follows the gates. Its slope on them over the run after en, and the decay fitted with en low,
    # give the time after the supply is up at which the carrier comes within 0.1% (extrapolated: with en high
    # the benches' integration does not hold the gates' charge, so their decay is not read there).
    early, late = run.state(t_en + 2 * phase.LOCK_WINDOW + 100e-9), run.state(time[-1])
    gate_early = run.average("gates", t_en + 100e-9 + phase.LOCK_WINDOW, t_en + 100e-9 + 2 * phase.LOCK_WINDOW)
    gate_late = run.average("gates", time[-1] - phase.LOCK_WINDOW, time[-1])
    kv = (late.common - early.common) / (gate_late - gate_early)
    settle = t_bias - t_ramp + tau * np.log(abs(kv * offset) / (1e-3 * late.common))
    lines += [f"f_after_en_ghz = {early.common / 1e9:.5f}", f"f_end_ghz = {late.common / 1e9:.5f}",
              f"kv_gates_mhz_per_v = {kv / 1e6:.1f}", f"carrier_within_0p1pct_us = {1e6 * settle:.2f}"]
    show(lines)
    t90, amp, tlock = startup_case(run, "")
    show([f"t90_ns = {t90:.3f}", f"amp_vpk = {amp:.4f}", f"tlock_ns = {tlock:.3f}"])

    show(["* powerup: en tied to the supply"])
    tied = Run(run.folder, extra=run.extra, waves="waves_tied.txt")
    end = tied.time[-1]
    state = tied.state(end)
    period = 1.0 / state.common
    lines = [f"tied_rail_end_pct = {100 * (tied.average('rail', end - 50e-9, end) / final_rail - 1):.4f}"]
    starts, reaches = [], []
    for index in range(1, 5):
        stops, peaks = envelope(tied.time, tied.waves[f"tank{index}"], period)
        final = float(np.mean(peaks[stops > end - 50e-9]))
        starts.append(stops[np.nonzero(peaks >= 0.1 * final)[0][0]])
        reaches.append(stops[np.nonzero(peaks >= 0.9 * final)[0][0]])
        lines.append(f"tied_amp{index}_vpk = {final:.4f}")
    lines += [f"tied_start_us = {1e6 * (min(starts) - t_ramp):.3f}", f"tied_t90_us = {1e6 * (max(reaches) - t_ramp):.3f}",
              f"tied_f_end_ghz = {state.common / 1e9:.5f}",
              f"tied_gate_offset_end_mv = {1e3 * tied.average('gates', end - 50e-9, end):.2f}"]
    show(lines)
    show([f"tied_tlock_us = {1e-3 * lock_time(tied, t_ramp):.3f}"])


def lock_time(run, t_en, step=5e-9):
    """Time after enable from which every 50 ns window to the end of the run shows all four locked."""
    stops = np.arange(run.time[-1], t_en + phase.LOCK_WINDOW, -step)
    first = None
    for stop in stops:
        try:
            found = run.state(stop)
        except phase.MeasurementError:
            break
        if not found.all_locked:
            break
        first = stop
    if first is None:
        raise phase.MeasurementError("the array is not locked at the end of the run")
    return (first - t_en) * 1e9


def stepcheck(run):
    """Steps with the array benches' maximum time step and with half of it."""
    stop = need(run.params, "t_stop")
    full = run.state(stop)
    half = Run(run.folder, waves="waves_half.txt").state(stop)
    show(full.describe("full") + half.describe("half"))
    if not (full.all_locked and half.all_locked):
        raise phase.MeasurementError("the array is not locked in both runs")
    moved = [abs(phase.wrap(a - b)) for a, b in zip(full.steps, half.steps)]
    show([f"step_moved_deg = {max(moved):.4f}", f"f_moved_pct = {100 * abs(half.common / full.common - 1):.4f}"])


def mismatch(path, row="uniform"):
    """Worst spread and its sigma over the samples of a mismatch run, from signoff's values.csv."""
    import csv
    try:
        with open(path, newline="") as handle:
            values = [float(line["value"]) for line in csv.DictReader(handle) if line.get("row") == row]
    except (OSError, KeyError, ValueError) as error:
        raise phase.MeasurementError(f"can't read the samples in {path}: {error}") from None
    if len(values) < 2:
        raise phase.MeasurementError(f"{len(values)} samples of {row} in {path}")
    values = np.array(values)
    return [f"samples = {len(values)}", f"worst_spread_deg = {values.max():.3f}",
            f"mean_spread_deg = {values.mean():.3f}", f"sigma_spread_deg = {values.std(ddof=1):.3f}"]


EXTRA = {
    "tune": [],
    "steer": [],
    "system": ["tp", "pd12", "pd23", "pd34", "sample", "done", "sel0", "sel1", "mux_en", "supply"],
    "startup": ["rail", "tank1", "tank2", "tank3", "tank4"],
    "powerup": ["rail", "tank1", "tank2", "tank3", "tank4", "gates", "supply_in"],
    "stepcheck": [],
}


def main(argv=None):
    argv = argv or sys.argv[1:]
    benches = {"tune": tune, "steer": steer, "system": system, "startup": startup, "stepcheck": stepcheck}
    summary_of_samples = len(argv) == 2 and argv[0] == "mismatch"
    if not summary_of_samples and (len(argv) != 1 or argv[0] not in benches):
        raise SystemExit(f"usage: python3 -m ebesync.post {'|'.join(benches)}")
    try:
        if summary_of_samples:
            show(mismatch(argv[1]))
        else:
            benches[argv[0]](Run(os.environ.get("SIGNOFF_DIR", "."), extra=EXTRA[argv[0]]))
    except phase.MeasurementError as error:
        print(f"Error: measurement failed: {error}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
