"""DC transfer and long spectrum of the model"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orpine import model, sndr  # noqa: E402

SETTLE = 512
TRANSFER_BITS = 4096
TRANSFER_INPUTS = np.round(np.arange(-1.0, 1.0001, 0.05), 3)
SEGMENTS = 8
AMPLITUDE_FS = 0.5


def transfer(vvp, parameters, folder, vref):
    rows = []
    for vin in TRANSFER_INPUTS:
        try:
            bits = model.run(vvp, parameters, folder, SETTLE + TRANSFER_BITS, dc_v=vin * vref,
                             seed=1, name=f"dc_{vin:+.2f}")
            mean = float(np.mean(bits[SETTLE:]))
            rows.append((vin, mean, 100 * (mean - vin), "ok"))
        except model.ModelError as error:
            rows.append((vin, math.nan, math.nan, f"failed: {error}"))
        print(f"DC {vin:+.2f} FS: mean {rows[-1][1]:+.5f}, error {rows[-1][2]:+.4f} % FS, {rows[-1][3]}",
              flush=True)
    return rows


def long_spectrum(vvp, parameters, folder, vref):
    bits = model.run(vvp, parameters, folder, SETTLE + SEGMENTS * sndr.RECORD,
                     amplitude_v=AMPLITUDE_FS * vref, frequency_hz=sndr.TONE_HZ, seed=1, name="long")
    powers, scores = [], []
    for segment in range(SEGMENTS):
        record = bits[SETTLE + segment * sndr.RECORD:SETTLE + (segment + 1) * sndr.RECORD]
        frequency, dbfs = sndr.spectrum(record)
        powers.append(10 ** (dbfs / 10))
        scores.append(sndr.sndr_db(record))
        print(f"segment {segment}: SNDR {scores[-1]:.2f} dB", flush=True)
    return frequency, 10 * np.log10(np.mean(powers, axis=0)), scores


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model.par of a model bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_sweep")
    args = parser.parse_args()

    values = model.read_parameters(args.parameters)
    args.out.mkdir(parents=True, exist_ok=True)
    vvp = model.build(args.out)

    # Sweep the DC input, then take one long tone record
    rows = transfer(vvp, args.parameters, args.out, values["vref_v"])
    with open(args.out / "transfer.csv", "w") as table:
        table.write("vin_fs,mean,error_pct,status\n")
        for vin, mean, error, status in rows:
            table.write(f"{vin:.3f},{mean:.6f},{error:.5f},{status}\n")
    frequency, dbfs, scores = long_spectrum(vvp, args.parameters, args.out, values["vref_v"])
    with open(args.out / "spectrum.csv", "w") as table:
        table.write("frequency_hz,power_dbfs\n")
        for f, p in zip(frequency, dbfs):
            table.write(f"{f:.3f},{p:.3f}\n")
    with open(args.out / "summary.txt", "w") as summary:
        summary.write(f"parameters = {args.parameters}\n")
        for vin, mean, error, status in rows:
            summary.write(f"dc {vin:+.2f}: error_pct = {error:.4f} ({status})\n")
        for segment, score in enumerate(scores):
            summary.write(f"segment {segment}: sndr_db = {score:.3f}\n")
        summary.write(f"sndr_mean_db = {np.mean(scores):.3f}\n")
    print(f"wrote transfer.csv, spectrum.csv and summary.txt in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
