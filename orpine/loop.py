"""Loop-gain margins from injection probes"""

import math
import os
import sys
from pathlib import Path

import numpy as np

VOLTAGES = ("frequency", "op_re", "op_im", "on_re", "on_im", "xp_re", "xp_im", "xn_re", "xn_im")
CURRENTS = ("frequency", "ip_re", "ip_im", "in_re", "in_im")
MODES = {"dm": "", "cm": "cm_"}
LEAST_ROWS = 20


class LoopError(Exception):
    pass


def read_columns(path, columns):
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise LoopError(f"{path.name} is empty")
    header = tuple(lines[0].split())
    if header != columns:
        raise LoopError(f"{path.name} has the columns {' '.join(header)}, not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise LoopError(f"{path.name} line {number}: {len(words)} values, not {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoopError(f"{path.name} line {number}: {line.strip()!r} is not all numbers") from None
    if len(rows) < LEAST_ROWS:
        raise LoopError(f"{path.name} holds {len(rows)} rows, fewer than {LEAST_ROWS}")
    table = np.array(rows).T
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(table[0]) <= 0):
        raise LoopError(f"{path.name}: frequency does not rise")
    return dict(zip(columns, table))


def phasor(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def loop_gain(mode, voltages, currents):
    # Combine voltage and current injection (Middlebrook) into the return ratio
    if not np.array_equal(voltages["frequency"], currents["frequency"]):
        raise LoopError("the voltage and current injection runs have different frequencies")
    op, on, xp, xn = (phasor(voltages, name) for name in ("op", "on", "xp", "xn"))
    ip, in_ = phasor(currents, "ip"), phasor(currents, "in")
    if mode == "dm":
        tv = -(op - on) / (xp - xn)
        injected = ip - in_
    elif mode == "cm":
        tv = -(op + on) / (xp + xn)
        injected = ip + in_
    else:
        raise LoopError(f"unknown loop {mode!r}, not dm or cm")
    ti = injected / (2 - injected)
    gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise LoopError(f"the {mode} loop gain is not finite: the probes do not hold a {mode} loop")
    return gain


def margin(frequency, gain):
    # Take the last unity crossing, its phase followed from the lowest frequency
    decibels = 20 * np.log10(np.abs(gain))
    if decibels[0] <= 0:
        raise LoopError(f"the loop gain is {decibels[0]:.2f} dB at {frequency[0]:.4g} Hz, never above unity")
    above = decibels > 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    if not len(changes):
        raise LoopError(f"the loop gain stays above unity up to {frequency[-1]:.4g} Hz")
    k = changes[-1]
    share = decibels[k] / (decibels[k] - decibels[k + 1])
    log_f = np.log10(frequency)
    crossover = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
    # Follow the phase from the lowest frequency, started in (-270, 90]: negative feedback
    # starts near 0, positive near -180. A loop whose phase falls past -180 while its gain is
    # above unity reads its crossover phase as it stands, so a fall past -360 reads unstable.
    # Otherwise the crossover phase is wrapped into (-360, 0], because a doublet can carry the
    # followed phase up by a whole turn (int1's common-mode loop at ff_hot).
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    if np.any(phase[:k + 1][above[:k + 1]] < -180):
        return crossover, at_crossover, 180 + at_crossover
    wrapped = at_crossover - 360 * math.ceil(at_crossover / 360)
    return crossover, wrapped, 180 + wrapped


def figures(folder, mode):
    voltages = read_columns(folder / f"loop_{mode}_v.dat", VOLTAGES)
    currents = read_columns(folder / f"loop_{mode}_i.dat", CURRENTS)
    gain = loop_gain(mode, voltages, currents)
    crossover, phase, phase_margin = margin(voltages["frequency"], gain)
    prefix = MODES[mode]
    return {
        f"{prefix}loop_gain_db": 20 * math.log10(abs(gain[0])),
        f"{prefix}ugf_mhz": crossover / 1e6,
        f"{prefix}ph_ugf_deg": phase,
        f"{prefix}pm_deg": phase_margin,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(mode not in MODES for mode in argv):
        print("usage: python3 -m orpine.loop dm|cm ...", file=sys.stderr)
        return 2
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise LoopError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        found = {}
        for mode in argv:
            print(f"reading the {mode} loop probes in {folder}")
            found.update(figures(folder, mode))
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
