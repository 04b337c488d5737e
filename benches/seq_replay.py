#!/usr/bin/env python3
"""Writes the sequencer's outputs for the array benches' three starts as PWL sources:
python3 benches/seq_replay.py OUT.

Icarus runs rtl/seq.sv under benches/seq_replay.sv with the tester's timing; each output change then drives
its kit buffer 100 ps later with a 100 ps edge, as the co-simulation's bridges did.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = ["sel0", "sel1", "mux_en", "sample", "done"]

# tester edges, 200 ps long, taken at the input buffer's threshold (0.7 vdd rising, 0.3 vdd falling) plus 10 ps
CLOCK_FIRST = 5.15
RESET_RELEASE = 60.15
EDGE_OFFSET = 0.15
START_HOLD = 100.0
OUTPUT_DELAY = 0.1
OUTPUT_EDGE = 0.1


def sequence_params():
    """t_start1, t_state and t_stop in ns, from the .param line of the tester's sequence."""
    text = (ROOT / "benches" / "sequence.inc").read_text()
    scale = {"p": 1e-3, "n": 1.0, "u": 1e3}
    params = {}
    for name, value, unit in re.findall(r"\b(t_start1|t_state|t_stop)=([0-9.]+)([pnu])\b", text):
        params[name] = float(value) * scale[unit]
    if set(params) != {"t_start1", "t_state", "t_stop"}:
        raise SystemExit(f"the sequence's times are not all found: {sorted(params)}")
    return params


def changes(params):
    with tempfile.TemporaryDirectory() as work:
        image = Path(work) / "replay.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "seq_replay", "-o", str(image), str(ROOT / "rtl" / "seq.sv"),
                        str(ROOT / "benches" / "seq_replay.sv")], check=True)
        args = [f"+clock_first={CLOCK_FIRST}", f"+reset_release={RESET_RELEASE}",
                f"+first_start={params['t_start1'] + EDGE_OFFSET}", f"+state_length={params['t_state']}",
                f"+start_hold={START_HOLD}", f"+stop_time={params['t_stop']}"]
        result = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    if "END" not in lines:
        raise SystemExit("the sequencer replay did not finish:\n" + result.stdout[-2000:])
    found = []
    for line in lines[:lines.index("END")]:
        words = line.split()
        if len(words) != 6:
            raise SystemExit(f"unexpected replay line: {line}")
        # unknown only at time zero, before the reset reaches the flops
        if float(words[0]) < 0.01 and "x" in words[1:]:
            continue
        if any(bit not in "01" for bit in words[1:]):
            raise SystemExit(f"an output of the sequencer is unknown: {line}")
        found.append((float(words[0]), [int(bit) for bit in words[1:]]))
    return found


def pwl(found, index):
    levels = ["0", "{vdd}"]
    points = ["0 0"]
    level = 0
    for time, bits in found:
        if bits[index] != level:
            start = time + OUTPUT_DELAY
            points += [f"{start:.3f}n {levels[level]}", f"{start + OUTPUT_EDGE:.3f}n {levels[bits[index]]}"]
            level = bits[index]
    return " ".join(points)


def main(path):
    params = sequence_params()
    found = changes(params)
    lines = ["* the sequencer's outputs for the three starts of benches/sequence.inc, written by",
             "* benches/seq_replay.py from rtl/seq.sv run in Icarus"]
    for index, name in enumerate(OUTPUTS):
        lines.append(f"Vseq_{name} a{name} vssi pwl({pwl(found, index)})")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
