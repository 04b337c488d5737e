"""The band centre: the common tune that puts one element with the array's loads at 2.44 GHz.

Each array bench finds its own tune this way, as the later PLL would, and then starts the array from DC at
that tune. A tune moved during a run drags the varactor gates for microseconds, so every trial is a run of
its own from DC.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import phase, post

ROOT = Path.cwd()
# the carrier the search aims at; EBESYNC_CARRIER_GHZ moves it for a run at a band edge (2.40 or 2.48)
F_CENTRE = float(os.environ.get("EBESYNC_CARRIER_GHZ", "2.44")) * 1e9
WINDOW = 3e-3
SEARCH_TOLERANCE = 1e-3

# first trial at each corner (the tunes that gate_noise found with vg from the divider, before its commit), and
# the slope for the second (read off the array's tune curve at 0.3 to 0.6 V)
GUESS_V = {"tt": 0.405, "slow": 0.387, "fast": 0.397}
SLOPE_HZ_PER_V = 0.5e9
TUNE_TRIALS = 5
V_LOW, V_HIGH = 0.0, 1.8

# one element from enable, the frequency over the last 40 ns
TRIAL_STOP, TRIAL_WINDOW = 120e-9, 40e-9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def element_deck(name, vtune, detune="{vdetc}", t_stop=TRIAL_STOP):
    """One element with the array's loads at a common tune, its detune line driven as given, writing its
    output to NAME.txt."""
    return f"""
.param t_stop={t_stop:.4g}
.include {ROOT}/benches/element_sources.inc
.include {ROOT}/benches/integration.inc
Vtune vtunex 0 {vtune:.5f}
Vdet1 vdet1x 0 {detune}
.save v(out1p) v(out1n)
.tran 12p {{t_stop}} 0 12p
{phase.RUN_FOR_WRDATA}
let d1 = v(out1p) - v(out1n)
wrdata {name}.txt d1
.endc"""


def element_frequency(bench, name, vtune):
    bench.simulate(name, f"one element with the array's loads at vtune {vtune:.4f} V", element_deck(name, vtune),
                   array=False)
    columns = phase.read_wrdata(bench.folder / f"{name}.txt", ["d1"])
    edges = phase.rising_crossings(columns["time"], columns["d1"])
    return phase.frequency(edges[edges > TRIAL_STOP - TRIAL_WINDOW])


def find_tune(bench):
    """Secant search of the common tune for F_CENTRE on one element; prints each trial, returns the tune."""
    vtune = GUESS_V.get(os.environ.get("SIGNOFF_CORNER", ""), GUESS_V["tt"])
    lines, previous = [], None
    slope = SLOPE_HZ_PER_V
    for trial in range(1, TUNE_TRIALS + 1):
        found = element_frequency(bench, f"tune{trial}", vtune)
        lines.append(f"* tune trial {trial}: {vtune:.4f} V, {found / 1e9:.5f} GHz")
        if previous is not None and previous[0] != vtune:
            measured = (found - previous[1]) / (vtune - previous[0])
            if measured > 0:
                slope = measured
        if abs(found / F_CENTRE - 1) <= SEARCH_TOLERANCE:
            break
        previous = (vtune, found)
        vtune = min(V_HIGH, max(V_LOW, vtune + (F_CENTRE - found) / slope))
    else:
        post.show(lines)
        raise phase.MeasurementError(f"no tune within {SEARCH_TOLERANCE:.1%} of {F_CENTRE / 1e9:g} GHz in "
                                     f"{TUNE_TRIALS} trials")
    bench.tune_slope = slope
    lines += [f"tune_v = {vtune:.4f}", f"tune_trials = {trial}", f"tune_element_f_ghz = {found / 1e9:.5f}"]
    post.show(lines)
    return vtune


def gate_switch(text, limit_ps=1.0):
    """steer's deck switches the varactor gate resistors at set times and prints how far the worst switch
    landed from its time; a missing or late figure fails the run."""
    found = [float(match[2]) for match in map(FIGURE.match, text.splitlines())
             if match and match[1] == "gate_switch_miss_ps"]
    if len(found) != 1:
        raise phase.MeasurementError("the steer deck printed no gate_switch_miss_ps")
    if not found[0] <= limit_ps:
        raise phase.MeasurementError(f"a gate resistor switch landed {found[0]:.3g} ps from its time")


def check(frequency, name="f"):
    """Print the array's frequency and fail outside the band-centre window."""
    error = frequency / F_CENTRE - 1
    post.show([f"{name}_ghz = {frequency / 1e9:.5f}", f"{name}_off_centre_pct = {100 * error:.3f}"])
    if abs(error) > WINDOW:
        raise phase.MeasurementError(f"the array ran at {frequency / 1e9:.4f} GHz, {100 * error:+.2f}% from "
                                     f"{F_CENTRE / 1e9:g} GHz, outside +-{100 * WINDOW:g}%")


# Deck benches run at the band centre: the deck, with its vtune_band set, and the figures of its post
DECKS = {
    "steer": ("benches/steer.sp", lambda run: run.state(post.need(run.params, "t_zero"))),
    "system": ("benches/system.sp", lambda run: run.state(post.reads(run)[0][2][1])),
    "startup": ("benches/startup.sp", lambda run: run.state(run.time[-1])),
    "standby": ("benches/standby.sp", None),
    "powerup": ("benches/powerup.sp", None),
}
# why a deck bench has no band-centre check
NO_CHECK = {
    "standby": "the array is disabled through this bench's windows, so it has no frequency to check",
    "powerup": "the varactor gates are still returning from the supply ramp when the run ends, so the carrier is "
               "not checked against the band-centre window",
}


def run_deck(bench_name):
    from . import search

    path, zero_state = DECKS[bench_name]
    bench = search.Bench()
    vtune = find_tune(bench)
    lines = (ROOT / path).read_text().splitlines()
    # the tester's sequence brings the kit's standard cells, which signoff supplies only to its own decks
    lines = [search.sequence_text() if line.strip() == ".include benches/sequence.inc" else line for line in lines]
    # the header inline, as signoff writes its own decks, so that the posts read the corner's vdd
    header = Path(bench.header).read_text().splitlines()
    head = [lines[0]] + header + [f".include {bench.netlist}", f".param vtune_band={vtune:.5f}"]
    (bench.folder / "run.sp").write_text("\n".join(head + lines[1:] + [""]))
    if bench_name == "steer":
        # the other sign from DC as well, because the varactor gates keep part of any detune step for microseconds
        other = [".param side=-1" if line.strip() == ".param side=1" else
                 line.replace("wrdata waves.txt", "wrdata waves_minus.txt") for line in lines[1:]]
        (bench.folder / "run_minus.sp").write_text("\n".join(head + other + [""]))
        with ThreadPoolExecutor(2) as pool:
            text, text_minus = pool.map(bench.run, ["run", "run_minus"])
        for log in (text, text_minus):
            gate_switch(log)
    else:
        text = bench.run("run")
    # figures the deck printed itself
    post.show([f"{match[1]} = {match[2]}" for match in map(FIGURE.match, text.splitlines()) if match])
    if bench_name in post.EXTRA:
        run = post.Run(bench.folder, extra=post.EXTRA[bench_name])
        if bench_name == "steer":
            post.steer(run, post.Run(bench.folder, extra=post.EXTRA[bench_name], waves="waves_minus.txt",
                                     deck="run_minus.sp"))
        else:
            getattr(post, bench_name)(run)
    if zero_state is None:
        post.show([f"* {NO_CHECK[bench_name]}"])
        return
    check(zero_state(run).common)


def main(argv=None):
    argv = argv or sys.argv[1:]
    if len(argv) != 1 or argv[0] not in DECKS:
        raise SystemExit(f"usage: python3 -m ebesync.band {'|'.join(DECKS)}")
    try:
        run_deck(argv[0])
    except (phase.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"Error: measurement failed: {error}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
