"""Whole modulator on transistors, with the model beside it"""

import os
import sys
from pathlib import Path

from orpine import blocks, measure, model
from orpine.deck import ROOT, DeckError, compose, run
from orpine.model_bench import BenchError, corner_model, environment

# The model runs beside the transistors at this input only, and never beside a mismatch sample
AGREEMENT_VIN = 0.5


def agreement(folder, header, netlist, parameters, record, vin):
    """Triangular-window means of the transistors and the model, same discard and window."""
    _, _, bits = measure.converted_bits(parameters, record)
    circuit = measure.triangular_mean(bits[measure.DISCARD:measure.BITS])
    values, model_parameters, vvp, _ = corner_model(folder / "model", header, netlist)
    model_bits = model.run(vvp, model_parameters, folder / "model", measure.BITS,
                           dc_v=vin * values["vref_v"], seed=1, name="agreement")
    modelled = measure.triangular_mean(model_bits[measure.DISCARD:measure.BITS])
    print(f"triangular mean: transistors {circuit:.5f}, model {modelled:.5f}", flush=True)
    return {"model_mean": modelled, "model_diff_pct": 100 * abs(modelled - circuit)}


def main():
    try:
        folder, header, netlist = environment()
        vin = float(os.environ.get("SIGNOFF_VIN", "nan"))
        if vin != vin:
            raise BenchError("SIGNOFF_VIN is not set: every mod row gives its input")

        # Run the whole circuit
        deck = compose(ROOT / "benches" / "mod.sp", header, netlist, folder)
        print(f"running {deck}", flush=True)
        run(deck, "run.log")

        # Measure it, and at the agreement input of the nominal run the model beside it
        parameters = measure.read_parameters(folder / "mod.par")
        record = measure.read_record(folder / "mod.dat")
        print(f"read {len(record['time'])} rows up to {record['time'][-1] * 1e6:.4f} us", flush=True)
        figures = measure.measure(parameters, record)
        sample = os.environ.get("SIGNOFF_SEED", "")
        if abs(vin - AGREEMENT_VIN) < 1e-9 and not sample:
            figures.update(agreement(folder, header, netlist, parameters, record, vin))
        figures = measure.checked(figures)
    except (BenchError, DeckError, measure.MeasureError, blocks.BlocksError, model.ModelError) as error:
        print(f"mod: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
