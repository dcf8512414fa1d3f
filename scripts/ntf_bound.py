"""SNDR that the loop's NTF allows at -6 dBFS"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orpine import sndr  # noqa: E402

SETTLE = 512
AMPLITUDE = 0.5
PHASES = 8
START_STATES = ((0.0, 0.0), (0.5, -0.5), (-1.0, 0.3), (1.5, 1.0))
ZERO_ANGLE = 2 * math.pi * sndr.BAND_HZ / sndr.SAMPLE_RATE / math.sqrt(5 / 3)

# NTF 1 + b1 z^-1 + b2 z^-2 and the quantiser's levels
LOOPS = {
    "(1 - z^-1)^2, 1 bit": ((-2.0, 1.0), 2),
    "zeros at +-0.775 of the band edge, 1 bit": ((-2.0 * math.cos(ZERO_ANGLE), 1.0), 2),
    "(1 - z^-1)^2, 3 levels": ((-2.0, 1.0), 3),
}


def modulate(ntf, levels, phase, start):
    # Error feedback: y = u - (NTF - 1) e, so the output is u + NTF e
    n = np.arange(SETTLE + sndr.RECORD)
    signal = AMPLITUDE * np.sin(2 * np.pi * sndr.TONE_HZ / sndr.SAMPLE_RATE * n + phase)
    last, before = start
    out = np.empty(len(n))
    for i, u in enumerate(signal):
        y = u + ntf[0] * last + ntf[1] * before
        v = (1.0 if y >= 0 else -1.0) if levels == 2 else float(np.clip(np.round(y), -1, 1))
        before, last = last, v - y
        out[i] = v
    return out[SETTLE:]


def main():
    print(f"NTF bound at {20 * math.log10(AMPLITUDE):.1f} dBFS, {PHASES} tone phases, "
          f"{len(START_STATES)} start states, OSR 64")
    for name, (ntf, levels) in LOOPS.items():
        scores = []
        for start in START_STATES:
            for k in range(PHASES):
                record = modulate(ntf, levels, 2 * math.pi * k / PHASES, start)
                scores.append(sndr.sndr_db(record) if levels == 2 else sndr.sndr_of_samples(record))
        print(f"{name}: mean {np.mean(scores):.2f} dB, {np.min(scores):.2f} to {np.max(scores):.2f} dB",
              flush=True)
    linear = 10 * math.log10(AMPLITUDE ** 2 / 2 / (1 / 3 * math.pi ** 4 / (5 * 64 ** 5)))
    print(f"linear model, white error of variance 1/3: {linear:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
