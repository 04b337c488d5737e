"""Array benches that search: each writes its own decks around the signoff header and netlist and runs ngspice.

Every trial is a transient of the whole array from enable, with seeded tank noise. The first trial's detune
comes from a York prediction, sin(phi) = dw / dw_lock, and each later one corrects it on the measured step.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import band, phase, post

ROOT = Path.cwd()
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# York guess before the first trial: outer detune (V) for 30 degrees at each corner at the band centre, read
# off the uniform trials and steer stairs of commit e5d6fdd (schematic); other corners start from tt's
DV30_GUESS = {"tt": 0.123, "slow": 0.101, "fast": 0.169}
TRIALS = 3

# sign of the adjacent step that a positive outer detune (vdet1 up, vdet4 down) gives
STEER_SIGN = -1
TOLERANCE_DEG = 1.5

# With mismatch one element's frequency sits up to 2% from the array's, so uniform's trials also retune
RETUNE_TOLERANCE = 2e-3

OUTPUT_SAVES = ".save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)"
DIFFERENTIAL = """let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)"""


class Bench:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise phase.MeasurementError(f"{missing} is not set: run under signoff") from None
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        self.trials = 0
        self.vtune = None

    def simulate(self, name, title, body, array=True, test=False):
        """Write NAME.sp around the array's (or one element's) sources and run it, in test mode if asked."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".param t_en=2n test_on={int(test)}",
            f".include {ROOT}/benches/array_sources.inc" if array else "",
            body,
            ".end", ""]))
        self.run(name)
        self.trials += 1
        return name

    def run(self, name):
        """Run NAME.sp in the run folder; its log text, or an error where ngspice failed."""
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=3000)
        text = log.read_text(errors="replace")
        if result.returncode or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
            raise phase.MeasurementError(f"ngspice failed on {name}.sp: see {log}")
        return text


def run_of(bench, name, extra=()):
    return post.Run(bench.folder, extra=extra, waves=f"{name}.txt", deck=f"{name}.sp")


def array_deck(name, params, vdet1, vdet4, vtune):
    """Deck body of the array at a common tune with its detune lines driven as given, writing the four outputs
    to NAME.txt."""
    return f"""
.param {params}
.include {ROOT}/benches/integration.inc
Vtune vtunex 0 {vtune:.5f}
Vdet1 vdet1x 0 {vdet1}
Vdet4 vdet4x 0 {vdet4}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0
{OUTPUT_SAVES}
.tran 12p {{t_stop}} 0 12p
{phase.RUN_FOR_WRDATA}
{DIFFERENTIAL}
wrdata {name}.txt d1 d2 d3 d4
.endc"""


def steady_deck(name, dv, t_stop, vtune):
    return array_deck(name, f"dv={dv:.6f} t_stop={t_stop:.4g}", "{vdetc+dv}", "{vdetc-dv}", vtune)


def corrected(dv, measured_deg, target_deg):
    """Next detune on York's law: the detune scales with the sine of the step."""
    if measured_deg * target_deg <= 0 or abs(measured_deg) >= 89:
        raise phase.MeasurementError(f"step of {measured_deg:.2f} deg at {dv:.4f} V can't be scaled to {target_deg}")
    return dv * math.sin(math.radians(target_deg)) / math.sin(math.radians(measured_deg))


def find_detune(bench, target_deg, t_stop=240e-9, retune=False):
    """Trials of the steady array until the mean step is within TOLERANCE_DEG of the target. With retune, each
    trial also moves the common tune on the array's own frequency until it is within RETUNE_TOLERANCE of the
    band centre; every trial starts from DC."""
    guess = DV30_GUESS.get(os.environ.get("SIGNOFF_CORNER", ""), DV30_GUESS["tt"])
    dv = guess * math.sin(math.radians(target_deg)) / math.sin(math.radians(30))
    signed = STEER_SIGN * target_deg
    lines, state = [], None
    for trial in range(1, TRIALS + 1):
        name = f"trial{trial}"
        bench.simulate(name, f"array at outer detune {dv:.4f} V", steady_deck(name, dv, t_stop, bench.vtune))
        state = run_of(bench, name).state(t_stop)
        mean = float(np.mean(state.steps)) if state.all_locked else float("nan")
        lines += [f"trial{trial}_dv_mv = {dv * 1e3:.3f}", f"trial{trial}_tune_v = {bench.vtune:.4f}"]
        lines += state.describe(f"trial{trial}")
        if not state.all_locked:
            post.show(lines)
            raise phase.MeasurementError(f"trial {trial} at {dv:.4f} V is not locked")
        bench.last_trial = name
        off_band = retune and abs(state.common / band.F_CENTRE - 1) > RETUNE_TOLERANCE
        if (abs(mean - signed) <= TOLERANCE_DEG and not off_band) or trial == TRIALS:
            break
        dv = corrected(dv, mean, signed)
        if off_band:
            bench.vtune += (band.F_CENTRE - state.common) / bench.tune_slope
    post.show(lines)
    return dv, state


def uniform(bench):
    bench.vtune = band.find_tune(bench)
    dv, state = find_detune(bench, 30.0, retune=True)
    band.check(state.common)
    run = run_of(bench, bench.last_trial)
    amplitudes = post.amplitudes(run, state.start, state.stop)
    steps = state.steps
    post.show([f"amp{index}_vpk = {value:.4f}" for index, value in enumerate(amplitudes, 1)])
    post.show([f"dv_mv = {dv * 1e3:.3f}", f"trials = {bench.last_trial.removeprefix('trial')}",
               f"spread_deg = {post.step_spread(state):.3f}", f"mean_deg = {abs(np.mean(steps)):.3f}"])


# free-running detune sweep of one element, and the array's stairs
DETUNE_OFFSETS = [-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
SINGLE_FIRST, SINGLE_LEVEL = 60e-9, 30e-9
# The array locks within about 110 ns of enable (startup at slow: 105 ns), so the stair starts at 200 ns;
# each level gives 40 ns for the phases to settle after its step before the 50 ns lock window.
STAIR_FIRST, STAIR_LEVEL = 200e-9, 90e-9
COARSE = [0.6, 1.0, 1.3, 1.6, 1.9, 2.2, 2.5, 2.8, 3.1, 3.4]
FINE_RATIO = 1.025
MEASURE_WINDOW = 15e-9


def pwl(levels, first, length, base="{vdetc}"):
    """PWL text for a stair: base until first, then each level for length with 1 ns ramps."""
    points = [f"0 {base}", f"{first:.4g} {base}"]
    for index, level in enumerate(levels):
        start = first + index * length
        points += [f"{start + 1e-9:.4g} {level}", f"{start + length:.4g} {level}"]
    return " ".join(points)


def single_frequencies(bench):
    """Free-running frequency of one element at each detune offset about vdetc."""
    levels = [f"{{vdetc+{offset}}}" for offset in DETUNE_OFFSETS]
    t_stop = SINGLE_FIRST + len(levels) * SINGLE_LEVEL
    body = band.element_deck("single", bench.vtune, f"pwl({pwl(levels, SINGLE_FIRST, SINGLE_LEVEL)})", t_stop)
    bench.simulate("single", "one element's free-running frequency over the detune line", body, array=False)
    columns = phase.read_wrdata(bench.folder / "single.txt", ["d1"])
    frequencies = []
    for index in range(len(levels)):
        stop = SINGLE_FIRST + (index + 1) * SINGLE_LEVEL
        edges = phase.rising_crossings(columns["time"], columns["d1"])
        frequencies.append(phase.frequency(edges[(edges > stop - MEASURE_WINDOW) & (edges <= stop)]))
    return np.array(frequencies)


def symmetric_detune(offsets, frequencies):
    """Free-running detune in % of the carrier when the outer lines sit at vdetc + dv and vdetc - dv."""
    offsets = np.asarray(offsets)
    centre = float(np.interp(0.0, offsets, frequencies))
    positive = offsets[offsets > 0]
    detune = [100 * abs(np.interp(dv, offsets, frequencies) - np.interp(-dv, offsets, frequencies)) / 2 / centre
              for dv in positive]
    return positive, np.array(detune)


def stair_states(bench, name, dvs):
    t_stop = STAIR_FIRST + len(dvs) * STAIR_LEVEL
    plus = [f"{{vdetc+{dv:.5f}}}" for dv in dvs]
    minus = [f"{{vdetc-{dv:.5f}}}" for dv in dvs]
    body = array_deck(name, f"t_stop={t_stop:.4g}", f"pwl({pwl(plus, STAIR_FIRST, STAIR_LEVEL)})",
                      f"pwl({pwl(minus, STAIR_FIRST, STAIR_LEVEL)})", bench.vtune)
    bench.simulate(name, "array over a stair of symmetric outer detune", body)
    run = run_of(bench, name)
    bench.zero = run.state(STAIR_FIRST)
    return [run.state(STAIR_FIRST + (index + 1) * STAIR_LEVEL) for index in range(len(dvs))]


def boundary(percents, states):
    """Index of the last locked level before the first unlocked one, or None."""
    for index, found in enumerate(states):
        if not found.all_locked:
            return index - 1 if index else -1
    return None


def lockrange(bench):
    bench.vtune = band.find_tune(bench)
    frequencies = single_frequencies(bench)
    post.show([f"f_det{index}_ghz = {value / 1e9:.5f}" for index, value in enumerate(frequencies)])
    offsets, detune = symmetric_detune(DETUNE_OFFSETS, frequencies)
    if np.any(np.diff(detune) <= 0):
        raise phase.MeasurementError("the free-running detune does not rise with the line offset")
    post.show([f"reach_pct = {detune[-1]:.4f}"])
    coarse = [value for value in COARSE if value <= detune[-1]]
    states = stair_states(bench, "coarse", [float(np.interp(value, detune, offsets)) for value in coarse])
    band.check(bench.zero.common)
    for value, found in zip(coarse, states):
        post.show([f"* coarse {value:.3f}%: {found.locked} locked"])
    last = boundary(coarse, states)
    if last is None:
        raise phase.MeasurementError(f"still locked at {coarse[-1]:.3f}%, the detune varactor's reach")
    if last < 0:
        raise phase.MeasurementError(f"unlocked already at {coarse[0]:.3f}%")
    low, high = coarse[last], coarse[last + 1]
    fine = []
    while low * FINE_RATIO ** (len(fine) + 1) < high:
        fine.append(low * FINE_RATIO ** (len(fine) + 1))
    if fine:
        # climb the coarse levels again first: a jump from zero detune can lose lock that a ramp keeps
        approach = coarse[:last + 1]
        levels = approach + fine
        states = stair_states(bench, "fine", [float(np.interp(value, detune, offsets)) for value in levels])
        states = states[len(approach):]
        for value, found in zip(fine, states):
            post.show([f"* fine {value:.3f}%: {found.locked} locked"])
        last = boundary(fine, states)
        if last is None:
            low = fine[-1]
        elif last >= 0:
            low, high = fine[last], fine[last + 1]
        else:
            high = fine[0]
    post.show([f"unlocked_pct = {high:.4f}", f"pct = {low:.4f}"])


def sequence_text():
    """The tester's sequence with its includes made absolute: the sequencer's replayed outputs, and the kit's
    standard cells for the output buffers (signoff supplies those only to its own decks)."""
    cells = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.exists():
        raise phase.MeasurementError(f"no standard-cell netlist at {cells}")
    replay = ROOT / "build" / "seq_replay.inc"
    if not replay.exists():
        raise phase.MeasurementError(f"no sequencer replay at {replay}: run make")
    text = (ROOT / "benches" / "sequence.inc").read_text()
    if ".include build/seq_replay.inc" not in text:
        raise phase.MeasurementError("the sequence no longer includes the sequencer replay where expected")
    return text.replace(".include build/seq_replay.inc", f".include {cells}\n.include {replay}")


def prodtest(bench):
    target = float(os.environ.get("SIGNOFF_TARGET", "nan"))
    if not target > 0:
        raise phase.MeasurementError("SIGNOFF_TARGET is not set to a phase magnitude")
    bench.vtune = band.find_tune(bench)
    dv, _ = find_detune(bench, target)
    body = f".param dv_state={dv:.6f} vtune_band={bench.vtune:.5f}\n" + sequence_text()
    bench.simulate("waves", f"production test at {target:g} degrees through the sequencer", body, test=True)
    run = run_of(bench, "waves", extra=post.EXTRA["system"])
    found, problems = post.reads(run, vdd=bench.vdd)
    if problems:
        raise phase.MeasurementError("; ".join(problems))
    band.check(run.state(found[2][1]).common)
    errors, misses, lines = [], [], []
    zero = [level for *_, level in found[0:3]]
    for name, sign, group in (("plus", 1, found[3:6]), ("minus", -1, found[6:9])):
        state = run.state(group[-1][1])
        lines += state.describe(name)
        if not state.all_locked:
            raise phase.MeasurementError(f"the {name} state is not locked")
        for (start, end, channel, pin, level), reference, step in zip(group, zero, state.steps):
            read = sign * STEER_SIGN * post.phase_from_level(pin / reference)
            errors.append(read - step)
            misses.append(abs(step) - target)
            lines.append(f"{name}_read{channel + 1}_deg = {read:.3f}")
    post.show(lines)
    post.show([f"dv_mv = {dv * 1e3:.3f}", f"err_deg = {abs(phase.worst(errors)):.3f}",
               f"miss_deg = {abs(phase.worst(misses)):.3f}"])


BENCHES = {"uniform": uniform, "lockrange": lockrange, "prodtest": prodtest}


def main(argv=None):
    argv = argv or sys.argv[1:]
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m ebesync.search {'|'.join(BENCHES)}")
    try:
        BENCHES[argv[0]](Bench())
    except (phase.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"Error: measurement failed: {error}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
