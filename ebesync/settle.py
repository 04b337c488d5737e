"""Settling of one element over 3 us at the band centre, in each integration setting the array benches might use.

The varactor gate nodes reach the bias only through their 0.54 Mohm resistors (a 6 us time constant with the
coupling MIM), so their mean is where an integrator's charge error shows. Each setting runs the same element
from DC and reports the frequency and the gate mean against vg at 1 and 3 us. The bench12 and bench6 runs
take whatever benches/integration.inc holds, so the array benches' own setting is checked at every corner.
"""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import band, phase, post, search

ROOT = Path.cwd()
T_STOP = 3e-6
WINDOW = 40e-9
MARKS = {"1": 1e-6, "3": 3e-6}

# name, options line, maximum step
BENCH_OPTIONS = f".include {ROOT}/benches/integration.inc"
SETTINGS = {
    "trap12": (".options method=trap reltol=1e-3", "12p"),
    "trap6": (".options method=trap reltol=1e-3", "6p"),
    "gear12": (".options method=gear reltol=1e-4", "12p"),
    "gear6": (".options method=gear reltol=1e-4", "6p"),
    "bench12": (BENCH_OPTIONS, "12p"),
    "bench6": (BENCH_OPTIONS, "6p"),
    "fine12": (".options method=trap reltol=3e-5", "12p"),
    "fine6": (".options method=trap reltol=3e-5", "6p"),
    "gearloose12": (".options method=gear reltol=1e-3", "12p"),
    "gearloose6": (".options method=gear reltol=1e-3", "6p"),
}
DEFAULT = ["bench12", "bench6", "gear12", "gear6", "fine12", "fine6"]
HALVING = {"trap": ("trap12", "trap6"), "gear": ("gear12", "gear6"), "bench": ("bench12", "bench6"),
           "gearloose": ("gearloose12", "gearloose6"), "fine": ("fine12", "fine6")}


def settle_deck(name, options, step, vtune, t_stop=T_STOP, sources=None, extra=()):
    """One element from DC at vtune, writing its output d1 and its gates' mean against vg to NAME.txt; sources
    replaces the element's usual sources file and extra adds lines after the lines' sources."""
    sources = sources or f".include {ROOT}/benches/element_sources.inc"
    lines = "".join(f"\n{line}" for line in extra)
    return f"""
.param t_stop={t_stop:.4g}
{sources}
{options}
Vtune vtunex 0 {vtune:.5f}
Vdet1 vdet1x 0 {{vdetc}}{lines}
.save v(out1p) v(out1n) v(x1.xcore.gp) v(x1.xcore.gn) v(vg)
.tran {step} {{t_stop}} 0 {step}
{phase.RUN_FOR_WRDATA}
let d1 = v(out1p) - v(out1n)
let gate = (v(x1.xcore.gp) + v(x1.xcore.gn)) / 2 - v(vg)
wrdata {name}.txt d1 gate
.endc"""


def window_figures(time, d1, gate, stop, window=WINDOW):
    """Frequency over the window ending at stop, and the gate mean over the whole periods inside it."""
    if time[-1] < stop - 1e-12:
        raise phase.MeasurementError(f"the run ended at {time[-1]:.4g} s, before {stop:.4g} s")
    edges = phase.rising_crossings(time, d1)
    edges = edges[(edges > stop - window) & (edges <= stop)]
    frequency = phase.frequency(edges)

    # average over whole periods so the ripple at the carrier does not bias the mean
    inside = (time >= edges[0]) & (time <= edges[-1])
    mean = np.trapezoid(gate[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return frequency, float(mean)


def run_setting(bench, name, vtune):
    options, step = SETTINGS[name]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setting = "the array benches' integration" if options == BENCH_OPTIONS else options.split(None, 1)[1]
    bench.simulate(name, f"one element for 3 us at vtune {vtune:.4f} V, {setting}, {step} step",
                   settle_deck(name, options, step, vtune), array=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    columns = phase.read_wrdata(bench.folder / f"{name}.txt", ["d1", "gate"])
    found = {mark: window_figures(columns["time"], columns["d1"], columns["gate"], stop)
             for mark, stop in MARKS.items()}
    (f1, gate1), (f3, gate3) = found["1"], found["3"]
    post.show([f"{name}_f1_ghz = {f1 / 1e9:.6f}",
               f"{name}_f3_ghz = {f3 / 1e9:.6f}",
               f"{name}_drift_pct = {100 * (f3 / f1 - 1):.4f}",
               f"{name}_gate1_mv = {1e3 * gate1:.2f}",
               f"{name}_gate3_mv = {1e3 * gate3:.2f}",
               f"* {name}: {seconds / 60:.2f} CPU-minutes"])
    return f3


def settle(names):
    bench = search.Bench()
    vtune = band.find_tune(bench)
    finals = {name: run_setting(bench, name, vtune) for name in names}
    for method, (coarse, fine) in HALVING.items():
        if coarse in finals and fine in finals:
            post.show([f"{method}_halving_pct = {100 * abs(finals[fine] / finals[coarse] - 1):.4f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    unknown = [name for name in argv if name not in SETTINGS]
    if unknown:
        raise SystemExit(f"usage: python3 -m ebesync.settle [{'|'.join(SETTINGS)} ...]")
    try:
        settle(argv or DEFAULT)
    except (phase.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"Error: measurement failed: {error}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
