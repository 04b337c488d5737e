"""Phase noise at 1 MHz from the varactor gate bias."""

import math
import re
import resource
import subprocess
from pathlib import Path

from . import band, phase, post, search, settle

ROOT = Path.cwd()
F_OFFSET = 1e6
ELEMENTS = 4

# Kvco of the gate: one element at the band-centre tune, with and without an offset on its vg pin
OFFSET_V = 0.02
T_STOP = 150e-9
WINDOW = 60e-9
GATE_SHIFT_TOLERANCE = 0.05

# The array benches' reltol lets the gate node gather charge error: at fast it moved the gates 21.7 mV for
# a 20 mV offset and Kv by 6%. At 3e-5 the gates follow the offset within 1%.
KV_OPTIONS = ".options reltol=3e-5"

# instance paths in the array deck
ELEMENT = "xdut.x1"
GATE_RESISTORS = ("xrgp", "xrgn")
BIAS = "xdut.xbias"

VECTOR = re.compile(r"^\s*(onoise\S*|frequency|vg_density|v\(\S+\))\s*=\s*(\S+)\s*$")


def phase_noise_dbc(density, kv_hz_per_v, offset_hz=F_OFFSET):
    """Narrow-band FM: L = S * Kv^2 / (2 fm^2), with S the one-sided density (density in V/rtHz)."""
    if not density > 0 or kv_hz_per_v == 0:
        raise phase.MeasurementError(f"no phase noise from {density} V/rtHz at {kv_hz_per_v} Hz/V")
    return 10 * math.log10(density ** 2 * kv_hz_per_v ** 2 / (2 * offset_hz ** 2))


def array_dbc(own_dbc, shared_dbc, elements=ELEMENTS):
    """The elements' own terms average down by the element count, the shared one does not."""
    return 10 * math.log10(10 ** (own_dbc / 10) / elements + 10 ** (shared_dbc / 10))


def noise_vectors(text):
    """The vectors printed from ngspice's noise1 plot (and any op values), by name."""
    found = {}
    for line in text.splitlines():
        match = VECTOR.match(line)
        if match:
            found.setdefault(match[1].lower(), float(match[2]))
    return found


def device_noise(vectors):
    """Each device's noise power at the output (V^2/Hz with sqrnoise set), checked against the total.

    ngspice prints a device's total and then its parts under longer names (m.X.id, r.X.rbody_thermal), so a
    name that extends another by '.' or '_' is a part and is left out."""
    if "onoise_spectrum" not in vectors:
        raise phase.MeasurementError("ngspice printed no onoise_spectrum")
    total = vectors["onoise_spectrum"]
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character in "._"]
        if not any(name[:index] in names for index in cuts):
            devices[name] = vectors[name]
    added = sum(devices.values())
    if not total > 0 or abs(added / total - 1) > 1e-3:
        raise phase.MeasurementError(f"the devices' noise adds up to {added:.4g} V^2/Hz against the total "
                                     f"{total:.4g}: the per-device vectors were not read as expected")
    return devices


def split(devices):
    """Own gate resistors, everything in the bias cell, and the rest."""
    own, shared, other = {}, {}, {}
    for name, value in devices.items():
        if any(f".{ELEMENT}.xcore.{resistor}." in name for resistor in GATE_RESISTORS):
            own[name] = value
        elif f".{BIAS}." in name:
            shared[name] = value
        else:
            other[name] = value
    for resistor in GATE_RESISTORS:
        if not sum(value for name, value in own.items() if f".{resistor}." in name) > 0:
            raise phase.MeasurementError(f"{ELEMENT}.xcore.{resistor} makes no noise in .noise")
    if not sum(shared.values()) > 0:
        raise phase.MeasurementError(f"nothing in {BIAS} makes noise in .noise")
    return own, shared, other


def nanovolts(power):
    return f"{1e9 * math.sqrt(power):.3f} nV/rtHz"


def rewired(path, pattern, replacement):
    """A sources file with exactly one line changed."""
    text, count = re.subn(pattern, replacement, (ROOT / path).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise phase.MeasurementError(f"{path}: {count} lines match {pattern!r}, one expected")
    return text


def noise_deck(vtune):
    # en is held high from the start, so the operating point is that of the running array
    sources = rewired("benches/array_sources.inc", r"^(Ven\s+\S+\s+\S+\s+)pwl\(.*\)\s*$", r"\1{vdd}")
    gate = f"{ELEMENT}.xcore"
    # KLU breaks .noise, so this control block keeps the default solver
    return f"""
{sources}
Vtune vtunex 0 dc {vtune:.5f} ac 1
Vdet1 vdet1x 0 {{vdetc}}
Vdet4 vdet4x 0 {{vdetc}}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0
Egate_p gate_cm gate_half {gate}.gp 0 0.5
Egate_n gate_half 0 {gate}.gn 0 0.5
.control
set num_threads=1
set sqrnoise
op
print v({gate}.gp) v({gate}.gn) v(xdut.vg) v(en)
noise v(gate_cm) vtune lin 1 {F_OFFSET:g} {F_OFFSET:g} 1
setplot noise1
print all
noise v(xdut.vg) vtune lin 1 {F_OFFSET:g} {F_OFFSET:g}
let vg_density = onoise_spectrum
print vg_density
.endc"""


def gate_noise_densities(bench, vtune):
    bench.simulate("noise", f"the array at its DC operating point, vtune {vtune:.4f} V: gate common-mode noise",
                   noise_deck(vtune), array=False)
    text = (bench.folder / "noise.log").read_text(errors="replace")
    if "transient op" in text.lower():
        raise phase.MeasurementError("the operating point fell back to a transient one")
    vectors = noise_vectors(text)
    gate = f"{ELEMENT}.xcore"
    bias = vectors.get("v(xdut.vg)", math.nan)
    for node in (f"v({gate}.gp)", f"v({gate}.gn)"):
        if not abs(vectors.get(node, math.nan) - bias) < 1e-3:
            raise phase.MeasurementError(f"{node} sits at {vectors.get(node)} V against vg {bias} V")
    if not abs(vectors.get("v(en)", 0.0) - bench.vdd) < 1e-3:
        raise phase.MeasurementError("the array is not enabled at the operating point")
    if vectors.get("frequency") != F_OFFSET:
        raise phase.MeasurementError("the noise analysis did not run at the offset frequency")

    if "vg_density" not in vectors:
        raise phase.MeasurementError("ngspice printed no noise density for vg")

    own, shared, other = split(device_noise(vectors))
    neighbours = sum(value for name, value in other.items()
                     if any(f".xcore.{resistor}." in name for resistor in GATE_RESISTORS))
    lines = [f"* vg at {bias:.4f} V, {nanovolts(vectors['vg_density'])}",
             f"* largest in the bias cell: {max(shared, key=shared.get)}",
             f"* other elements' gate resistors through vg: {nanovolts(neighbours)}",
             f"* all other sources: {nanovolts(sum(other.values()))}"]
    if other:
        largest = max(other, key=other.get)
        lines.append(f"* largest other source: {largest}, {nanovolts(other[largest])}")
    post.show(lines)
    return math.sqrt(sum(own.values())), math.sqrt(sum(shared.values()))


def kv_deck(name, vtune, offset):
    # the offset sits between the bias cell's vg and this element's pin only
    sources = rewired("benches/element_sources.inc", r"^(x1\s.*?\s)vg(\s)", r"\1vg_element\2")
    return settle.settle_deck(name, KV_OPTIONS, "12p", vtune, T_STOP, sources,
                              [f"Vgate_offset vg_element vg {offset:.4f}"])


def element_run(bench, name, vtune, offset):
    bench.simulate(name, f"one element at vtune {vtune:.4f} V with {1e3 * offset:.1f} mV on its gate bias",
                   kv_deck(name, vtune, offset), array=False)
    columns = phase.read_wrdata(bench.folder / f"{name}.txt", ["d1", "gate"])
    return settle.window_figures(columns["time"], columns["d1"], columns["gate"], T_STOP, WINDOW)


def gate_kv(bench, vtune):
    f_zero, gate_zero = element_run(bench, "kv_zero", vtune, 0.0)
    f_offset, gate_offset = element_run(bench, "kv_offset", vtune, OFFSET_V)
    shift = gate_offset - gate_zero
    post.show([f"kv_f_zero_ghz = {f_zero / 1e9:.6f}", f"kv_f_offset_ghz = {f_offset / 1e9:.6f}",
               f"kv_gate_zero_mv = {1e3 * gate_zero:.3f}", f"kv_gate_shift_mv = {1e3 * shift:.3f}"])
    if abs(shift / OFFSET_V - 1) > GATE_SHIFT_TOLERANCE:
        raise phase.MeasurementError(f"the gates moved {1e3 * shift:.2f} mV for a {1e3 * OFFSET_V:g} mV offset")
    return (f_offset - f_zero) / OFFSET_V


def gate_noise():
    bench = search.Bench()
    vtune = band.find_tune(bench)
    own_density, shared_density = gate_noise_densities(bench, vtune)
    kv = gate_kv(bench, vtune)
    own_dbc = phase_noise_dbc(own_density, kv)
    shared_dbc = phase_noise_dbc(shared_density, kv)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.show([f"kv_gate_mhz_per_v = {kv / 1e6:.2f}",
               f"gate_own_nv = {1e9 * own_density:.4f}",
               f"gate_shared_nv = {1e9 * shared_density:.4f}",
               f"gate_own_dbc = {own_dbc:.2f}",
               f"gate_shared_dbc = {shared_dbc:.2f}",
               f"gate_array_dbc = {array_dbc(own_dbc, shared_dbc):.2f}",
               f"* {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU-minutes in ngspice"])


def main():
    try:
        gate_noise()
    except (phase.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"Error: measurement failed: {error}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
