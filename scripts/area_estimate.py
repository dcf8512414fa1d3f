"""Area estimate of the whole macro from its devices"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["spice/int1.spice", "spice/int2.spice", "spice/fir_dac.spice", "spice/orpine_sigma.spice"]
TOP = "orpine_sigma"
UM = 1e6

# Footprint of one device with its own spacing and contacts, in um
# Rough rules: a MOS finger grows by 1.5 um each way for diffusion ends and wells, an rppd
# line by 1.5 um in width for spacing and 2 um in length for its heads, a cap_cmim by 2 um
# each way for its enclosure.
def footprint(model, values):
    w, l = values.get("w", 0.0) * UM, values.get("l", 0.0) * UM
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        fingers = max(1, int(values.get("ng", 1)))
        return fingers * (w / fingers + 1.5) * (l + 1.5)
    if model == "rppd":
        return (w + 1.5) * (l + 2.0)
    if model == "cap_cmim":
        return (w + 2.0) * (l + 2.0)
    return None


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def read_subcircuits(paths):
    circuits, current = {}, None
    for path in paths:
        lines = path.read_text().splitlines()
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = circuits.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                positional = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current.append((positional[-1], {key: number(value) for key, value in values.items()
                                                 if key in ("w", "l", "ng", "m")}))
    return circuits


def expand(circuits, name, counts, areas, multiplier=1):
    for model, values in circuits[name]:
        if model in circuits:
            expand(circuits, model, counts, areas, multiplier)
            continue
        area = footprint(model, values)
        if area is None:
            raise SystemExit(f"area_estimate: no footprint rule for {model} in {name}")
        counts[model] += multiplier
        areas[model] += multiplier * area


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drawn-int1", type=float, required=True,
                        help="int1's drawn area in um2, from signoff's int1.area_um2")
    parser.add_argument("--drawn-int2", type=float, required=True,
                        help="int2's drawn area in um2, from signoff's int2.area_um2")
    parser.add_argument("--sequencer", type=float, required=True,
                        help="the sequencer's standard-cell instance area in um2, from the flow")
    args = parser.parse_args()

    # Expand the hierarchy down to the kit's devices
    paths = [ROOT / name for name in NETLISTS] + sorted((ROOT / "build" / "xschem").glob("*.spice"))
    circuits = read_subcircuits(paths)
    circuits.pop("wake_seq", None)
    circuits["wake_seq"] = []
    whole, whole_areas = Counter(), Counter()
    expand(circuits, TOP, whole, whole_areas)
    drawn = {}
    for name in ("int1", "int2"):
        counts, areas = Counter(), Counter()
        expand(circuits, name, counts, areas)
        drawn[name] = sum(areas.values())

    # Scale the blocks not drawn by the drawn integrators' ratio of area to device footprints
    drawn_area = args.drawn_int1 + args.drawn_int2
    ratio = drawn_area / sum(drawn.values())
    rest = sum(whole_areas.values()) - sum(drawn.values())
    sequencer = args.sequencer / 0.5
    print("device footprints of the whole macro:")
    for model in sorted(whole):
        print(f"  {model}: {whole[model]} devices, {whole_areas[model]:.0f} um2")
    for name, area in drawn.items():
        print(f"{name} device footprints {area:.0f} um2")
    print(f"int1 and int2 drawn {drawn_area:.0f} um2, ratio to their footprints {ratio:.2f}")
    print(f"blocks not drawn: footprints {rest:.0f} um2, estimate {rest * ratio:.0f} um2")
    print(f"sequencer at 50 % utilisation: {sequencer:.0f} um2")
    print(f"estimate_um2 = {drawn_area + rest * ratio + sequencer:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
