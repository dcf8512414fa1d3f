"""Datasheet plots from recorded runs"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orpine import loop, measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 90


def read_table(path):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum(path, out, source):
    rows = read_table(path)
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    power = np.array([float(row["power_dbfs"]) for row in rows])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.6)
    axes.axvline(24e3, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(f"Output spectrum, -6 dBFS at 4.3125 kHz\n({source})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out)


def transfer(path, out, source):
    rows = [row for row in read_table(path) if row["status"] == "ok"]
    vin = np.array([float(row["vin_fs"]) for row in rows])
    error = np.array([float(row["error_pct"]) for row in rows])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vin, error, marker=".", linewidth=0.8)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("mean - input (% FS)")
    axes.set_title(f"DC transfer error, 4096 bits a point\n({source})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, out)


def loop_gain(folder, out, source):
    voltages = loop.read_columns(folder / "loop_dm_v.dat", loop.VOLTAGES)
    currents = loop.read_columns(folder / "loop_dm_i.dat", loop.CURRENTS)
    gain = loop.loop_gain("dm", voltages, currents)
    frequency = voltages["frequency"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    upper.set_title(f"OTA1 differential loop gain in its integrator\n({source})", fontsize=9)
    lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out)


def wake_up(folder, out, source):
    parameters = measure.read_parameters(folder / "mod.par")
    record = measure.read_record(folder / "mod.dat")
    time = record["time"] * 1e6 - parameters["t_pd_us"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.plot(time, record["x1"], linewidth=0.5, label="x1")
    upper.plot(time, record["q"], linewidth=0.5, label="q")
    upper.set_ylabel("differential (V)")
    upper.legend(fontsize=8, loc="upper left")
    upper.set_title(f"Wake-up from PD release at +0.5 FS\n({source})", fontsize=9)
    lower.plot(time, record["v(ready)"], linewidth=0.8, label="READY")
    lower.plot(time, record["v(bs)"] * 0.5 - 0.7, linewidth=0.3, label="BS (scaled)")
    lower.set_ylabel("V")
    lower.set_xlabel("time after PD release (us)")
    lower.legend(fontsize=8, loc="upper left")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("--loop", type=Path,
                        default=ROOT / "build/signoff/orpine_sigma.sim.int1_loop/spec/int1_loop/tt")
    parser.add_argument("--wake", type=Path,
                        default=ROOT / "build/signoff/orpine_sigma.sim.mod/spec/mod/tt_vin_0.5")
    parser.add_argument("--run", required=True, help="the runs that made the data, for the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    print("plotting the model's spectrum and DC transfer, OTA1's loop gain and the wake-up")
    spectrum(args.sweep / "spectrum.csv", args.out / "model_spectrum.png", f"model, tt, {args.run}")
    transfer(args.sweep / "transfer.csv", args.out / "dc_transfer.png", f"model, tt, {args.run}")
    loop_gain(args.loop, args.out / "ota1_loop_gain.png", f"extracted int1, tt, {args.run}")
    wake_up(args.wake, args.out / "wake_up.png", f"transistors, extracted int1, tt, {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
