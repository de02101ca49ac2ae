#!/usr/bin/env python3
# =============================================================================
# make_settle_edges.py    settled edges cut from a recorded settling run
# =============================================================================
# Generator of tests/cases/settle_tt_edges.wrdata. It reads the settle.data
# that a settling run of the loop bench wrote (benches/loop_settle.sp at tt,
# N = 19, 120 cycles after the step, development run of 2026-12-21 made
# before the edge interpolation) and keeps its last 40 reference cycles, only
# the time points near the reference edges and near the divided edges with
# the oscillator crossings that made them, so that every kept edge still has
# the simulator's own time points around it.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import measure  # noqa: E402

VDD      = 0.7
PERIOD   = 4e-9
CYCLES   = 40
LATENCY  = 60.9e-12
MARGIN   = 25e-12


def main(source, target):
    lines = Path(source).read_text().splitlines()
    names = lines[0].split()
    table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    column = {name.lower(): table[:, index] for index, name in enumerate(names)}
    t = column["time"]
    clock = column["v(outp)"] - column["v(outn)"]
    start = t[-1] - (CYCLES + 0.5) * PERIOD

    ref = measure.crossings(t, column["v(ref_sq)"], VDD / 2, "rise")
    div = measure.crossings(t, column["v(div)"], VDD / 2, "rise")
    keep = np.zeros(t.size, dtype=bool)
    for edge in ref[ref > start]:
        keep |= (t > edge - MARGIN) & (t < edge + MARGIN)
    for edge in div[div > start]:
        keep |= (t > edge - LATENCY - MARGIN) & (t < edge + MARGIN)

    with open(target, "w") as out:
        out.write(" time v(ref_sq) v(div) v(clock)\n")
        for index in np.flatnonzero(keep):
            out.write(f" {t[index]:.12e} {column['v(ref_sq)'][index]:.6e} {column['v(div)'][index]:.6e} {clock[index]:.6e}\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
