"""Synthetic modulator records"""

# This script generated the records in tests/cases/plus_half, minus_half and overload.
# Run it from the project root to write them again.

from pathlib import Path

import numpy as np

PERIOD = 325.52e-9
DVDD = 1.2
EDGE = 0.5e-9
T_READY = 12.0e-6
FIRST_EDGE = T_READY - 0.4e-9          # the edge that launches READY
CYCLES = range(-2, 290)
HELD = 66                              # overload cycles before the step
VCMO = 2.0
X1_CM = 0.030                          # common-mode errors at READY
Q_CM = -0.045
HERE = Path(__file__).parent


def bits():
    # Set 32 bits of -1, then (+1 +1 +1 -1) repeated, with window bit 100 flipped
    pattern = [-1.0 if j % 4 == 3 else 1.0 for j in range(256)]
    pattern[100] = -1.0
    return [-1.0] * 32 + pattern


def rising(n):
    return FIRST_EDGE + n * PERIOD


def record(stream=None, cycles=CYCLES):
    # Place four rows a cycle at the clock ramps, plus READY's ramp
    clock = [(0.0, 0.0)]
    for n in cycles:
        up, down = rising(n), rising(n) + PERIOD / 2
        clock += [(up - EDGE, 0.0), (up + EDGE, DVDD), (down - EDGE, DVDD), (down + EDGE, 0.0)]
    ready = [(0.0, 0.0), (T_READY - EDGE, 0.0), (T_READY + EDGE, DVDD)]
    time = np.array(sorted({t for t, _ in clock + ready[1:]}))

    # Ramp BS between a falling edge and the next rising edge, so the rising
    # edge reads bit n and the falling edge before it still reads bit n - 1
    stream = bits() if stream is None else stream
    value = [stream[n] if 0 <= n < len(stream) else 1.0 for n in cycles]
    bs = [(0.0, DVDD)]
    for n, this, last in zip(cycles, value, [1.0] + value[:-1]):
        down = rising(n) + PERIOD / 2
        bs += [(down + EDGE, DVDD * (last > 0)), (rising(n + 1) - EDGE, DVDD * (this > 0))]

    # Mark the converting window, READY to the edge of the last bit
    stop = rising(len(stream))
    inside = (time >= T_READY - EDGE - 1e-13) & (time <= stop + EDGE + 1e-13)
    before = time < T_READY

    # Give unequal peaks, larger ones outside the window
    x1 = np.where(inside, 0.1, np.where(before, -1.5, 1.4))
    q = np.where(inside, -0.1, np.where(before, 2.0, -1.9))
    for cycle, column, volts in ((100, x1, 0.8), (200, x1, -0.6), (150, q, 0.3), (250, q, -0.5),
                                 (3, x1, -0.35), (7, x1, 0.7), (4, q, 0.42), (8, q, -0.48)):
        column[np.argmin(np.abs(time - (rising(cycle) + PERIOD / 2 - EDGE)))] = volts

    # Give the common modes a fixed error at READY, a larger one later and the largest after the window
    late = time > T_READY + 1e-6
    after = time > stop + EDGE + 1e-13
    x1_cm = np.where(after, -0.5, np.where(late, -0.2, X1_CM))
    q_cm = np.where(after, 0.6, np.where(late, 0.3, Q_CM))

    return {
        "time": time,
        "v(bs)": np.interp(time, *zip(*bs)),
        "v(ready)": np.interp(time, *zip(*ready)),
        "v(clk)": np.interp(time, *zip(*clock)),
        "iavdd": np.where(inside, 0.65e-3, 3e-3),
        "idvdd": np.where(inside, 0.05e-3, 0.2e-3),
        "x1": x1,
        "q": q,
        "v(xdut.x1p)": VCMO + x1_cm + x1 / 2,
        "v(xdut.x1n)": VCMO + x1_cm - x1 / 2,
        "v(xdut.qp)": VCMO + q_cm + q / 2,
        "v(xdut.qn)": VCMO + q_cm - q / 2,
        "v(xdut.vcmo)": np.full(len(time), VCMO),
    }


def write(folder, vin, columns, bench="mod", extra=""):
    folder.mkdir(exist_ok=True)
    (folder / f"{bench}.par").write_text(f"vin = {vin}\nperiod_ns = 325.52\nt_pd_us = 1.0\ndvdd = {DVDD}\n{extra}")
    lines = [" ".join(columns)]
    for row in zip(*columns.values()):
        lines.append(f"{row[0]:.10g} " + " ".join(f"{value:.6g}" for value in row[1:]))
    (folder / f"{bench}.dat").write_text("\n".join(lines) + "\n")


def main():
    columns = record()
    write(HERE / "plus_half", 0.5, columns)

    # Mirror every signed quantity for -0.5 FS
    mirror = dict(columns)
    mirror["v(bs)"] = DVDD - columns["v(bs)"]
    mirror["x1"], mirror["q"] = -columns["x1"], -columns["q"]
    mirror["v(xdut.x1p)"], mirror["v(xdut.x1n)"] = columns["v(xdut.x1n)"], columns["v(xdut.x1p)"]
    mirror["v(xdut.qp)"], mirror["v(xdut.qn)"] = columns["v(xdut.qn)"], columns["v(xdut.qp)"]
    write(HERE / "minus_half", -0.5, mirror)

    # Hold +1 bits through the overload, then step between two rising edges
    held = record([1.0] * HELD + bits(), range(-2, HELD + 290))
    t_step = rising(HELD) + PERIOD / 4
    write(HERE / "overload", 0.5, held, "overload", f"vover = 1.2\nt_step_us = {t_step * 1e6:.6f}\n")


if __name__ == "__main__":
    main()
