"""Three-level quantiser in the model: threshold, comparator offsets and RC spread"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orpine import model, sndr  # noqa: E402

SETTLE = 512
RECORDS = 8
AMPLITUDE_FS = 0.5
THRESHOLD_FACTORS = (0.8, 0.9, 1.0, 1.1, 1.2)
RC_FACTORS = (0.8, 1.2)


def mean_db(readings):
    # Average noise-to-signal power, as a mean of decibels is biased high by the scatter
    return -10 * math.log10(np.mean([10 ** (-reading / 10) for reading in readings]))


def record(job):
    """One tone record, in a folder of its own"""
    vvp, parameters, folder, case, index, options = job
    folder = Path(folder) / f"{case}_{index}"
    values = model.read_parameters(parameters)
    levels = model.run(vvp, parameters, folder, SETTLE + sndr.RECORD,
                       amplitude_v=AMPLITUDE_FS * values["vref_v"], frequency_hz=sndr.TONE_HZ,
                       phase_rad=2 * math.pi * index / RECORDS, seed=index + 1, name="tone", **options)
    return case, sndr.sndr_db(levels[SETTLE:], count=options.get("levels", 2))


def with_rc(values, factor):
    # Scale every capacitor, so each RC product and each line delay moves by the factor
    scaled = dict(values)
    for name in ("c1_f", "c2_f", "c_ff_f", "cin1_f", "cin2_f", "fir_delay_s", "r2_delay_s",
                 *(f"comp_delay{k}_s" for k in range(model.TAPS))):
        scaled[name] = values[name] * factor
    return scaled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", type=Path,
                        help="model.par of a model bench run (default: the plan's nominal figures)")
    parser.add_argument("--offset-sigma-mv", type=float, default=19.5,
                        help="one comparator's offset sigma; the sweep takes 3 sigma of each")
    parser.add_argument("--threshold-mv", type=float,
                        help="a fixed threshold in place of half a level of these block figures")
    parser.add_argument("--only", default="", help="run only the cases whose names hold this text")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "three_level")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    vvp = model.build(args.out)
    if args.parameters:
        base = model.read_parameters(args.parameters)
        print(f"block figures from {args.parameters}", flush=True)
    else:
        base = model.nominal_parameters()
        print("the plan's nominal block figures", flush=True)
    files = {"base": model.write_parameters(args.out / "base.par", base)}
    for factor in RC_FACTORS:
        files[f"rc_{factor}"] = model.write_parameters(args.out / f"rc_{factor}.par", with_rc(base, factor))

    # Take half a level at q from the ideal loop of these block figures
    half = model.half_step(vvp, files["base"], args.out / "half_step")
    print(f"half a DAC level at q: {half * 1e3:.2f} mV for vref {base['vref_v']} V", flush=True)
    if args.threshold_mv is not None:
        half = args.threshold_mv * 1e-3
        print(f"threshold held at {half * 1e3:.2f} mV", flush=True)

    # List the cases: one bit, three levels over threshold, offsets and RC spread
    offset = 3 * args.offset_sigma_mv * 1e-3
    cases = {
        "one bit, ideal loop": ("base", {"ideal": True}),
        "one bit": ("base", {}),
        "three levels, ideal loop": ("base", {"ideal": True, "levels": 3, "threshold_v": half}),
    }
    for factor in THRESHOLD_FACTORS:
        cases[f"three levels, threshold x{factor}"] = ("base", {"levels": 3, "threshold_v": half * factor})
    for upper, lower, what in ((1, -1, "thresholds closer"), (-1, 1, "thresholds apart"),
                               (1, 1, "both the same way")):
        values = dict(base, comp_vos_v=upper * offset)
        name = f"offsets_{upper}_{lower}"
        files[name] = model.write_parameters(args.out / f"{name}.par", values)
        cases[f"three levels, 3-sigma offsets {upper * offset * 1e3:+.1f}/{lower * offset * 1e3:+.1f} mV, "
              f"{what}"] = (name, {"levels": 3, "threshold_v": half, "lower_offset_v": lower * offset})
    for factor in RC_FACTORS:
        cases[f"three levels, every RC x{factor}, threshold kept"] = (
            f"rc_{factor}", {"levels": 3, "threshold_v": half})

    cases = {name: case for name, case in cases.items() if args.only in name}
    jobs = [(vvp, files[parameters], args.out, f"case{number}", index, options)
            for number, (parameters, options) in enumerate(cases.values()) for index in range(RECORDS)]
    readings = {f"case{number}": [] for number in range(len(cases))}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for case, reading in pool.map(record, jobs):
            readings[case].append(reading)
            print(f"{case}: record {len(readings[case])}, {reading:.2f} dB", flush=True)

    print(f"\nSNDR over {RECORDS} records at {20 * math.log10(AMPLITUDE_FS):.1f} dBFS")
    for number, name in enumerate(cases):
        scores = readings[f"case{number}"]
        print(f"{name}: mean {np.mean(scores):.2f} dB ({mean_db(scores):.2f} as a power mean), "
              f"{min(scores):.2f} to {max(scores):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
