#!/usr/bin/env python3
"""Writes the seeded tank-noise streams of the array benches as PWL sources: python3 benches/kick.py OUT.

Every step of a stream is a breakpoint, so the streams stop after 32 ns, which covers the latest enable of any
bench (startup, 20 ns) plus its 10 ns kick. A bench that enables later delays them by kick_delay.
"""

import sys

import numpy as np

STREAMS = 4
STEP = 20e-12
LENGTH = 32e-9
SEED = 2441


def main(path):
    generator = np.random.default_rng(SEED)
    times = np.arange(0.0, LENGTH + STEP / 2, STEP) + 5e-12
    lines = ["* seeded unit-variance noise streams n1 to n4, written by benches/kick.py", ".param kick_delay=0"]
    for stream in range(1, STREAMS + 1):
        values = generator.standard_normal(len(times))
        values[-1] = 0.0
        points = " ".join(f"{time:.4e} {value:.4f}" for time, value in zip(times, values))
        lines.append(f"Vn{stream} n{stream} 0 pwl(0 0 {points}) td={{kick_delay}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
