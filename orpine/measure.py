"""Modulator bench figures"""

import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(bs)", "v(ready)", "v(clk)", "iavdd", "idvdd", "x1", "q",
           "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.qp)", "v(xdut.qn)", "v(xdut.vcmo)")
PARAMETERS = {
    "mod": ("vin", "period_ns", "t_pd_us", "dvdd"),
    "overload": ("vin", "period_ns", "t_pd_us", "dvdd", "vover", "t_step_us"),
}
DISCARD = 32
WINDOW = 256
BITS = DISCARD + WINDOW
WAKE_SPAN = 2e-6
OVERLOAD_CYCLES = 64


class MeasureError(Exception):
    pass


def read_parameters(path, names=PARAMETERS["mod"]):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f"{path.name} line {number}: expected 'name = number', got {line.strip()!r}")
        if name in found:
            raise MeasureError(f"{path.name} line {number}: {name} is given twice")
        found[name] = to_number(value.strip(), f"{path.name} line {number}")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    if found["period_ns"] <= 0 or found["dvdd"] <= 0:
        raise MeasureError(f"{path.name}: period_ns and dvdd must be positive")
    return found


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_record(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise MeasureError(f"{path.name} has the columns {' '.join(header)}, not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise MeasureError(f"{path.name} line {number}: {len(words)} values, not {len(COLUMNS)}")
        rows.append([to_number(word, f"{path.name} line {number}") for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds fewer than two rows")
    table = np.array(rows).T
    if np.any(np.diff(table[0]) < 0):
        raise MeasureError(f"{path.name}: time runs backwards")
    return dict(zip(COLUMNS, table))


def crossings(time, signal, threshold, rising=True):
    if not rising:
        signal, threshold = -signal, -threshold
    before = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    start, stop = time[before], time[before + 1]
    low, high = signal[before], signal[before + 1]
    return start + (threshold - low) / (high - low) * (stop - start)


def bits_at(time, bitstream, edges, threshold, dvdd):
    # Read BS at the interpolated clock crossing itself. BS moves only after the
    # delayed clock, 5 to 20 ns later, so it is settled there and the bit does not
    # depend on where ngspice placed its steps.
    levels = np.interp(edges, time, bitstream)
    if np.any(unclear := np.abs(levels - threshold) < 0.1 * dvdd):
        first = np.flatnonzero(unclear)[0]
        raise MeasureError(f"BS is at {levels[first]:.3f} V, mid-way, at the clock edge of bit {first}")
    return np.where(levels > threshold, 1.0, -1.0)


def triangular_mean(bits):
    k = np.arange(len(bits))
    weights = np.minimum(k + 1, len(bits) - k)
    return np.sum(weights * bits) / np.sum(weights)


def rectangular_mean(bits):
    return np.mean(bits)


def window(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([ends[0]], signal[inside], [ends[1]]))


def time_mean(time, signal):
    return np.trapezoid(signal, time) / (time[-1] - time[0])


def peak(signal):
    return np.max(np.abs(signal))


def find_ready(record, threshold):
    ready_rises = crossings(record["time"], record["v(ready)"], threshold)
    if not len(ready_rises):
        raise MeasureError("READY never rises")
    print(f"READY rises at {ready_rises[0] * 1e6:.4f} us")
    return ready_rises[0]


def clock_edges(parameters, record, t_ready, after, count):
    # Take edges after a time, checking their spacing and that READY holds
    time, threshold = record["time"], parameters["dvdd"] / 2
    edges = crossings(time, record["v(clk)"], threshold)
    edges = edges[edges > after][:count]
    if len(edges) < count:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.3f} us after {len(edges)} clock edges past {after * 1e6:.3f} us, short of {count}")
    spacing = np.diff(edges) / (parameters["period_ns"] * 1e-9)
    if np.any(np.abs(spacing - 1) > 0.02):
        raise MeasureError(f"clock edges after READY are {np.min(spacing):.3f} to {np.max(spacing):.3f} periods apart")
    ready_falls = crossings(time, record["v(ready)"], threshold, rising=False)
    if np.any((ready_falls > t_ready) & (ready_falls <= edges[-1])):
        raise MeasureError("READY falls while converting")
    return edges


def sample_bits(parameters, record, edges):
    bits = bits_at(record["time"], record["v(bs)"], edges, parameters["dvdd"] / 2, parameters["dvdd"])
    print(f"sampled {len(bits)} bits from {edges[0] * 1e6:.4f} to {edges[-1] * 1e6:.4f} us")
    return bits


def common_mode_offset(record, positive, negative):
    return (record[positive] + record[negative]) / 2 - record["v(xdut.vcmo)"]


def common_mode_error(record, positive, negative, at):
    return abs(np.interp(at, record["time"], common_mode_offset(record, positive, negative)))


def worst_common_mode_error(record, positive, negative, start, stop):
    return peak(window(record["time"], common_mode_offset(record, positive, negative), start, stop)[1])


def converted_bits(parameters, record):
    """READY's rise, the clock edges after it and the bits at those edges."""
    t_ready = find_ready(record, parameters["dvdd"] / 2)
    edges = clock_edges(parameters, record, t_ready, t_ready, BITS)
    return t_ready, edges, sample_bits(parameters, record, edges)


def measure(parameters, record):
    time = record["time"]

    # Find READY and sample the bits
    t_ready, edges, bits = converted_bits(parameters, record)

    # Reduce over the converting window
    supply = record["iavdd"] + record["idvdd"]
    span, current = window(time, supply, t_ready, edges[-1])
    vin = parameters["vin"]
    figures = {
        "error_pct": 100 * abs(triangular_mean(bits[DISCARD:BITS]) - vin),
        "wake_error_pct": 100 * abs(rectangular_mean(bits[:WINDOW]) - vin),
        "ready_us": t_ready * 1e6 - parameters["t_pd_us"],
        "idd_ma": time_mean(span, current) * 1e3,
        "x1_peak_v": peak(window(time, record["x1"], t_ready, edges[-1])[1]),
        "q_peak_v": peak(window(time, record["q"], t_ready, edges[-1])[1]),
        "x1_cm_err_mv": 1e3 * common_mode_error(record, "v(xdut.x1p)", "v(xdut.x1n)", t_ready),
        "q_cm_err_mv": 1e3 * common_mode_error(record, "v(xdut.qp)", "v(xdut.qn)", t_ready),
        "x1_cm_worst_mv": 1e3 * worst_common_mode_error(record, "v(xdut.x1p)", "v(xdut.x1n)", t_ready, edges[WINDOW - 1]),
        "q_cm_worst_mv": 1e3 * worst_common_mode_error(record, "v(xdut.qp)", "v(xdut.qn)", t_ready, edges[WINDOW - 1]),
        "x1_wake_peak_v": peak(window(time, record["x1"], t_ready, t_ready + WAKE_SPAN)[1]),
        "q_wake_peak_v": peak(window(time, record["q"], t_ready, t_ready + WAKE_SPAN)[1]),
    }
    return checked(figures)


def measure_overload(parameters, record):
    time, threshold = record["time"], parameters["dvdd"] / 2

    # Count the overloaded cycles between READY and the step
    t_ready = find_ready(record, threshold)
    t_step = parameters["t_step_us"] * 1e-6
    if t_step <= t_ready:
        raise MeasureError(f"the input steps at {t_step * 1e6:.4f} us, before READY")
    held = crossings(time, record["v(clk)"], threshold)
    held = held[(held > t_ready) & (held <= t_step)]
    if len(held) < OVERLOAD_CYCLES:
        raise MeasureError(f"the input is held for {len(held)} cycles after READY, short of {OVERLOAD_CYCLES}")
    print(f"input held at {parameters['vover']:g} FS for {len(held)} cycles")

    # Sample the bits after the step
    edges = clock_edges(parameters, record, t_ready, t_step, BITS)
    bits = sample_bits(parameters, record, edges)
    figures = {
        "error_pct": 100 * abs(triangular_mean(bits[DISCARD:BITS]) - parameters["vin"]),
        "overload_cycles": float(len(held)),
        "x1_peak_v": peak(window(time, record["x1"], t_ready, edges[-1])[1]),
        "q_peak_v": peak(window(time, record["q"], t_ready, edges[-1])[1]),
    }
    return checked(figures)


def checked(figures):
    if not all(map(math.isfinite, figures.values())):
        raise MeasureError(f"a figure is not finite: {figures}")
    return figures


MEASURES = {"mod": measure, "overload": measure_overload}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MEASURES:
        print(f"usage: python3 -m orpine.measure {{{'|'.join(MEASURES)}}}", file=sys.stderr)
        return 2
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        print(f"reading {argv[0]}.par and {argv[0]}.dat in {folder}")
        parameters = read_parameters(folder / f"{argv[0]}.par", PARAMETERS[argv[0]])
        record = read_record(folder / f"{argv[0]}.dat")
        print(f"read {len(record['time'])} rows up to {record['time'][-1] * 1e6:.4f} us")
        figures = MEASURES[argv[0]](parameters, record)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
