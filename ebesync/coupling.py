"""Coupling of the links at the band centre: lambda from a pair of elements, K and Q from a load step."""

import math
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import band, phase, post, york
from .search import Bench, ROOT

# pair runs, one a line offset (V), then a wide one aimed at this step
PAIR_OFFSETS = [0.05, 0.10, 0.15]
PAIR_STOP = 150e-9
WIDE_STEP_DEG = 60.0

# load runs: the load for K, and a second one to check the amplitude law
LOAD_OHM = 12e3
CHECK_LOAD_OHM = 6e3

# pushing run: the bias current 5% up, so the tail current follows and nothing else
IBIAS = 50e-6
PUSH = 0.05
LOAD_STOP = 180e-9
WINDOW = 50e-9

# tank inductor, 2 nH a side
TANK_L = 4e-9

MIM = "sky130_fd_pr__cap_mim_m3_1"
TAP = "sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1"

COMMON = """
.include {root}/spice/ebesync.spice
.param vdetc='vdd-1.18' kick_rms=0.82u

* ideal supply, enable, test enable and tune sources, each reaching every unit through its own package or
* buffer resistance
Vsupply vbat 0 {{vdd}}
Ven enx 0 pwl(0 0 {{t_en}} 0 {{t_en+200p}} {{vdd}})
Vtest testx 0 0
Vtune vtunex 0 {vtune:.5f}

* seeded tank noise through start-up
.param t_kick={{t_en+10n}}
Vkick kg 0 pwl(0 1 {{t_kick}} 1 {{t_kick+1n}} 0)
.include {root}/build/kick.inc
"""


def unit(tag, elements, lines, ibias=IBIAS):
    """Supply, bias and lines of one unit. Units share no node but the ideal sources, because elements on a
    shared package supply pull one another by some 0.05% at a few MHz apart and hide K."""
    text = [f"""
* unit {tag}
Rpkg{tag} vbat vpkg{tag} 0.2
Lpkg{tag} vpkg{tag} vdd{tag} 1n
Rpkgs{tag} 0 vpkgs{tag} 0.2
Lpkgs{tag} vpkgs{tag} vss{tag} 1n
xdecap{tag} vdd{tag} vss{tag} {MIM} w=30 l=30 m={12 * elements}
Ibias{tag} vbat ibias{tag} {ibias:.6g}
Rbias{tag} vbat ibias{tag} 1meg
Cbias{tag} vbat ibias{tag} 1p
Ren{tag} enx en{tag} 50
Rtest{tag} testx test_en{tag} 50
xbias{tag} vdd{tag} vss{tag} ibias{tag} en{tag} nb{tag} nb2{tag} ent{tag} vg{tag} bias
Rtune{tag} vtunex vtune{tag} 100
Ctune{tag} vtune{tag} 0 10p"""]
    for name, level in lines.items():
        text.append(f"""Vdet{name}{tag} det{name}{tag}x 0 {level}
Rdet{name}{tag} det{name}{tag}x det{name}{tag} 100
Cdet{name}{tag} det{name}{tag} 0 10p""")
    return "\n".join(text)


def element(name, tag, detune, stream, left, right):
    """One element of unit tag on its own taps of the tune line and of one detune line, with the top level's
    trims and tap bypasses, its followers and ports loaded as in the array, and side nodes (p, n) for links."""
    vdd, vss = f"vdd{tag}", f"vss{tag}"
    taps = [("tune", f"vtune{tag}"), ("deta", f"det{detune}{tag}"), ("detb", f"det{detune}{tag}")]
    lines = [f"\n* element {name}",
             f"x{name} {vdd} {vss} tune{name} deta{name} detb{name} nb{tag} nb2{tag} ent{tag} vg{tag} "
             f"{left[0]} {left[1]} {right[0]} {right[1]} o{name}p o{name}n lo{name}p lo{name}n sg{name}p sg{name}n "
             f"t{name}p t{name}n test_en{tag} element"]
    for tap, source in taps:
        lines.append(f"xr{tap}{name} {source} {tap}{name} {vss} {TAP}")
        lines += [f"xby{tap}{name}{index} {tap}{name} {vss} {MIM} W=30 L=30 MF=1 m=1" for index in "abc"]
    lines += [f"xtrim{name}{index} t{name}p t{name}n {MIM} W=7 L=7 MF=1 m=1" for index in "ab"]
    lines += [f"xmix{name} {vss} lo{name}p lo{name}n sg{name}p sg{name}n pd{name} pd_mix",
              f"Cpd{name} pd{name} 0 1p",
              f"Co{name}p o{name}p 0 100f",
              f"Co{name}n o{name}n 0 100f",
              f"Rn{name} n{stream} n{stream}f{name} 1k",
              f"Cn{name} n{stream}f{name} 0 5f",
              f"Bk{name} t{name}n t{name}p I={{kick_rms}}*v(kg)*v(n{stream}f{name})"]
    return "\n".join(lines)


def free_side(name, tag, side):
    """Side nodes of an element with no link there, loaded as an end element's free halves are."""
    nodes = (f"{side}{name}p", f"{side}{name}n")
    return nodes, "\n".join(f"Cw{node} {node} vss{tag} 7.5f" for node in nodes)


def single(name, detune, level, stream, ibias=IBIAS):
    """An uncoupled element in a unit of its own."""
    left, left_loads = free_side(name, name, "l")
    right, right_loads = free_side(name, name, "r")
    return "\n".join([unit(name, 1, {detune: level}, ibias), left_loads, right_loads,
                      element(name, name, detune, stream, left, right)])


def transient(name, tanks, t_stop):
    saves = " ".join(f"v(t{tank}p) v(t{tank}n)" for tank in tanks)
    differences = "\n".join(f"let d{tank} = v(t{tank}p) - v(t{tank}n)" for tank in tanks)
    vectors = " ".join(f"d{tank}" for tank in tanks)
    return f"""
.include {ROOT}/benches/integration.inc
.save {saves}
.tran 12p {t_stop:.4g} 0 12p
{phase.RUN_FOR_WRDATA}
{differences}
wrdata {name}.txt {vectors}
.endc"""


def pair_deck(name, vtune, offset):
    """Elements a and b on one link at vdetc + offset and vdetc - offset; c and d on the same lines, uncoupled."""
    plus, minus = f"{{vdetc+{offset:.4f}}}", f"{{vdetc-{offset:.4f}}}"
    link = ("cabp", "cabn")
    left, left_loads = free_side("a", "p", "l")
    right, right_loads = free_side("b", "p", "r")
    parts = [COMMON.format(root=ROOT, vtune=vtune), unit("p", 2, {"plus": plus, "minus": minus}),
             "* the link's run, 15 fF a side", "Cwlp cabp vssp 15f", "Cwln cabn vssp 15f",
             left_loads, element("a", "p", "plus", 1, left, link),
             right_loads, element("b", "p", "minus", 2, link, right),
             single("c", "plus", plus, 3), single("d", "minus", minus, 4),
             transient(name, "abcd", PAIR_STOP)]
    return "\n".join(parts)


def load_deck(name, vtune):
    """Four elements at zero detune: u unloaded, l with LOAD_OHM across its tank, m with CHECK_LOAD_OHM, and
    p unloaded on a bias current PUSH above the others."""
    parts = [COMMON.format(root=ROOT, vtune=vtune)]
    parts += [single(label, "zero", "{vdetc}", stream) for label, stream in (("u", 1), ("l", 2), ("m", 3))]
    parts += [single("p", "zero", "{vdetc}", 4, IBIAS * (1 + PUSH))]
    parts += [f"Rload tlp tln {LOAD_OHM:g}", f"Rcheck tmp tmn {CHECK_LOAD_OHM:g}",
              transient(name, "ulmp", LOAD_STOP)]
    return "\n".join(parts)


def fundamental(time, signal, start, stop):
    """Amplitude of the signal's fundamental over the whole periods between its first and last rising crossing
    in [start, stop]."""
    edges = phase.rising_crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < phase.MIN_CYCLES:
        raise phase.MeasurementError(f"only {len(edges)} periods between {start:.4g} and {stop:.4g} s")
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    values = np.interp(points, time, signal)
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    product = np.trapezoid(values * np.exp(-2j * np.pi * frequency * points), points)
    return 2 * abs(product) / (edges[-1] - edges[0])


def free_running(columns, name, stop):
    edges = phase.rising_crossings(columns["time"], columns[name])
    frequency = phase.frequency(edges[(edges >= stop - WINDOW) & (edges <= stop)])
    return frequency, fundamental(columns["time"], columns[name], stop - WINDOW, stop)


def load_step(bench):
    """K, the tank's parallel resistance and the loaded Q, from the unloaded and loaded elements."""
    bench.simulate("load", f"K: one element with and without {LOAD_OHM / 1e3:g} kohm across its tank",
                   load_deck("load", bench.vtune), array=False)
    columns = phase.read_wrdata(bench.folder / "load.txt", ["du", "dl", "dm", "dp"])
    frequency, amplitude = free_running(columns, "du", LOAD_STOP)
    loaded, loaded_amplitude = free_running(columns, "dl", LOAD_STOP)
    _, check_amplitude = free_running(columns, "dm", LOAD_STOP)
    pushed, _ = free_running(columns, "dp", LOAD_STOP)
    if not amplitude > loaded_amplitude > check_amplitude:
        raise phase.MeasurementError("the loads do not lower the tank's amplitude in order")

    # K is read as the array benches see it, within 200 ns of enable. The varactor gates' 6 us settling after
    # the amplitude moves is not in it.

    # current-limited tank: A = (4/pi) I Rp, so a load R across it gives Rp = R (A0/A1 - 1)
    rp = LOAD_OHM * (amplitude / loaded_amplitude - 1)
    rp_check = CHECK_LOAD_OHM * (amplitude / check_amplitude - 1)
    quality = rp / (2 * math.pi * frequency * TANK_L)
    k = (loaded / frequency - 1) / (loaded_amplitude / amplitude - 1)
    post.show([f"f_unloaded_ghz = {frequency / 1e9:.6f}", f"f_loaded_ghz = {loaded / 1e9:.6f}",
               f"amp_unloaded_v = {amplitude:.5f}", f"amp_loaded_v = {loaded_amplitude:.5f}",
               f"rp_ohm = {rp:.1f}", f"rp_check_ohm = {rp_check:.1f}", f"q = {quality:.3f}", f"k = {k:.5f}",
               f"pushing = {(pushed / frequency - 1) / PUSH:.5f}"])
    band.check(frequency, name="f")
    return k, quality


@dataclass
class Pair:
    offset: float
    step: float
    common: float
    plus: float
    minus: float

    @property
    def detune(self):
        return (self.plus - self.minus) / self.common

    @property
    def lam(self):
        # d(x)/dt = (w_b - w_a) - 2 lambda sin x, and the kappa terms cancel
        return -self.detune / (2 * math.sin(self.step))

    @property
    def kappa(self):
        # both elements move by kappa (cos x - 1) from their twins' mean
        shift = self.common / ((self.plus + self.minus) / 2) - 1
        return shift / (math.cos(self.step) - 1)


def pair(bench, index, offset):
    """The pair's locked step x (lead of b over a) and common frequency, and its uncoupled twins' frequencies."""
    name = f"pair{index}"
    bench.simulate(name, f"lambda: two elements on one link at {offset * 1e3:g} mV either side of vdetc",
                   pair_deck(name, bench.vtune, offset), array=False)
    columns = phase.read_wrdata(bench.folder / f"{name}.txt", ["da", "db", "dc", "dd"])
    state = phase.state(columns["time"], [columns["da"], columns["db"]], PAIR_STOP)
    if not state.all_locked:
        raise phase.MeasurementError(f"the pair at {offset * 1e3:g} mV is not locked")
    plus, _ = free_running(columns, "dc", PAIR_STOP)
    minus, _ = free_running(columns, "dd", PAIR_STOP)
    found = Pair(offset, math.radians(state.steps[0]), state.common, plus, minus)
    post.show([f"{name}_dv_mv = {offset * 1e3:.1f}", f"{name}_f_ghz = {state.common / 1e9:.6f}",
               f"{name}_fplus_ghz = {plus / 1e9:.6f}", f"{name}_fminus_ghz = {minus / 1e9:.6f}",
               f"{name}_x_deg = {state.steps[0]:.3f}", f"{name}_dw_pct = {100 * found.detune:.4f}",
               f"{name}_lambda_pct = {100 * found.lam:.4f}"])
    return found


def wide_offset(pairs, lam):
    """Line offset for a step of WIDE_STEP_DEG, from dw = a dv + b dv^2 fitted to the pairs. At tt the fit
    overstated dw beyond the last pair, so the step landed short of the aim (57 deg) rather than past the lock."""
    offsets = np.array([found.offset for found in pairs])
    detunes = np.array([found.detune for found in pairs])
    slope, bend = np.linalg.lstsq(np.column_stack([offsets, offsets ** 2]), detunes, rcond=None)[0]
    wanted = 2 * lam * math.sin(math.radians(WIDE_STEP_DEG))
    roots = [root.real for root in np.roots([bend, slope, -wanted]) if abs(root.imag) < 1e-12 and root.real > 0]
    if not roots:
        raise phase.MeasurementError(f"the pairs' detune does not reach {100 * wanted:.2f}%")
    return min(roots)


def coupling(bench):
    bench.vtune = band.find_tune(bench)
    k, quality = load_step(bench)

    pairs = [pair(bench, index, offset) for index, offset in enumerate(PAIR_OFFSETS, 1)]
    steps = np.array([found.step for found in pairs])
    detunes = np.array([found.detune for found in pairs])
    if np.any(steps * detunes >= 0):
        raise phase.MeasurementError("a pair locked with the faster element lagging")
    # least squares of dw = -2 lambda sin x through the origin
    sines = np.sin(steps)
    lam = -float(np.dot(detunes, sines) / (2 * np.dot(sines, sines)))

    # kappa / lambda = 2 Q K, signs as K's: K < 0 (the frequency rises as the amplitude falls) gives kappa < 0
    ratio = 2 * quality * k
    kappa = ratio * lam
    chain = york.Chain(lam, kappa)
    post.show([f"lambda = {lam:.5f}", f"lambda_pct = {100 * lam:.4f}", f"kappa_over_lambda = {ratio:.4f}",
               f"kappa = {kappa:.6f}", f"kappa_pct = {100 * kappa:.4f}", f"phi_deg = {chain.phi_deg:.3f}"])

    # The even term read straight off a pair, for comparison: it is resolved only at a wide step, where
    # kappa (cos x - 1) is several times the 0.1% that the time step moves the frequency.
    wide = pair(bench, len(pairs) + 1, wide_offset(pairs, lam))
    post.show([f"kappa_pair_pct = {100 * wide.kappa:.4f}",
               f"phi_pair_deg = {math.degrees(math.atan2(wide.kappa, lam)):.3f}"])

    edge, target = chain.edge(), chain.at_target()
    post.show([f"york_reach_deg = {edge.smallest_deg:.3f}", f"york_range_pct = {100 * edge.delta:.4f}",
               f"york_spread_deg = {target.spread_deg:.3f}"]
              + [f"york_step{link}_deg = {value:.3f}" for link, value in zip(("12", "23", "34"), target.steps_deg)])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.show([f"runs = {bench.trials}", f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3f}"])


def main(argv=None):
    if argv or sys.argv[1:]:
        raise SystemExit("usage: python3 -m ebesync.coupling")
    try:
        coupling(Bench())
    except (phase.MeasurementError, ArithmeticError, subprocess.TimeoutExpired) as error:
        print(f"Error: measurement failed: {error}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
