"""Modulator model at a corner"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from orpine import blocks, model, sndr
from orpine.deck import ROOT, DeckError

VREF = 1.0
AMPLITUDE_FS = 0.5
SETTLE = 512
RECORDS = 8

# The whole-circuit deck drives the macro through these resistors, one a side
DRIVE_DECK = ROOT / "benches" / "mod.sp"
DRIVE_RESISTORS = {"r_source_ohm": ("RSP", "RSN"), "r_ref_ohm": ("RRP", "RRN")}

# Block figures in the units of the log, from the model's SI parameters
SHOWN = {
    "ota1_gain_db": lambda v: 20 * math.log10(v["a1"]),
    "ota1_gbw_mhz": lambda v: v["gbw1_hz"] / 1e6,
    "ota1_offset_mv": lambda v: v["vos1_v"] * 1e3,
    "ota1_swing_v": lambda v: v["swing1_v"],
    "ota2_gain_db": lambda v: 20 * math.log10(v["a2"]),
    "ota2_gbw_mhz": lambda v: v["gbw2_hz"] / 1e6,
    "ota2_offset_mv": lambda v: v["vos2_v"] * 1e3,
    "ota2_swing_v": lambda v: v["swing2_v"],
    "comp_offset_mv": lambda v: v["comp_vos_v"] * 1e3,
    "comp_delay_ns": lambda v: v["comp_delay_s"] * 1e9,
    "t_dac_ns": lambda v: v["t_dac_s"] * 1e9,
    "r_in_kohm": lambda v: 1e-3 / v["g_in_s"],
    "r_tap_kohm": lambda v: 1e-3 / v["g_fir_s"],
    "r2_kohm": lambda v: 1e-3 / v["g_r2_s"],
    "c1_pf": lambda v: v["c1_f"] * 1e12,
    "c2_pf": lambda v: v["c2_f"] * 1e12,
    "c_ff_pf": lambda v: v["c_ff_f"] * 1e12,
    "r_source_kohm": lambda v: v["r_source_ohm"] / 1e3,
    "r_ref_ohm": lambda v: v["r_ref_ohm"],
}


class BenchError(Exception):
    pass


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this as a command bench") from None
    return folder, header, netlist


def drive_resistances(deck=DRIVE_DECK):
    """Source and reference resistance a side, read from the whole-circuit deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    elements = {}
    for line in deck.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper() in sum(DRIVE_RESISTORS.values(), ()):
            elements[words[0].upper()] = blocks.spice_number(words[3])
    values = {}
    for name, (positive, negative) in DRIVE_RESISTORS.items():
        if positive not in elements or negative not in elements:
            raise BenchError(f"{deck.name} has no {positive} and {negative} of four fields each")
        if elements[positive] != elements[negative]:
            raise BenchError(f"{deck.name}: {positive} and {negative} differ")
        values[name] = elements[positive]
    return values


def corner_model(folder, header, netlist):
    """Simulate the blocks at the corner, write the model's parameters and build it."""
    folder = Path(folder)
    print(f"simulating the blocks in {folder / 'blocks'}", flush=True)
    figures = blocks.characterise(folder / "blocks", header, netlist)
    values = {"period_s": blocks.PERIOD_S, "vref_v": VREF, **drive_resistances()}
    values.update({name: figures[name] for name in model.NAMES if name in figures})
    if missing := [name for name in model.NAMES if name not in values]:
        raise BenchError(f"the block runs gave no {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"block figure {name} is {value}")
    parameters = folder / "model.par"
    model.write_parameters(parameters, values)
    print(f"wrote {parameters}", flush=True)
    shown = {name: show(values) for name, show in SHOWN.items()}
    shown.update({name: figures[name] for name in ("noise_uv", "rppd_noise_ratio") if name in figures})
    return values, parameters, model.build(folder), shown


def tone_records(vvp, parameters, folder, ideal):
    scores = []
    for record in range(RECORDS):
        phase = 2 * math.pi * record / RECORDS
        bits = model.run(vvp, parameters, folder, SETTLE + sndr.RECORD,
                         amplitude_v=AMPLITUDE_FS * VREF, frequency_hz=sndr.TONE_HZ,
                         phase_rad=phase, seed=record + 1, ideal=ideal,
                         name=f"{'ideal' if ideal else 'tone'}_{record}")
        scores.append(sndr.sndr_db(bits[SETTLE:]))
        print(f"{'ideal loop' if ideal else 'model'} record {record}: phase {phase:.3f} rad, "
              f"seed {record + 1}, SNDR {scores[-1]:.2f} dB", flush=True)
    return np.array(scores)


def main():
    try:
        folder, header, netlist = environment()
        values, parameters, vvp, shown = corner_model(folder, header, netlist)
        circuit = tone_records(vvp, parameters, folder, ideal=False)
        ideal = tone_records(vvp, parameters, folder, ideal=True)
    except (BenchError, DeckError, blocks.BlocksError, model.ModelError, sndr.SndrError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print the block figures, then the spectrum figures
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    print(f"noise_psd_nv = {math.sqrt(values['noise_v2_hz']) * 1e9:.6g}")
    print(f"sndr_db = {np.mean(circuit):.4f}")
    print(f"sndr_worst_db = {np.min(circuit):.4f}")
    print(f"sndr_ideal_db = {np.mean(ideal):.4f}")
    print(f"sndr_loss_db = {np.mean(ideal) - np.mean(circuit):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
