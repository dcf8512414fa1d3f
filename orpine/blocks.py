"""Block figures at a corner"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from orpine import coefficients, deck, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "blocks"
BOLTZMANN = 1.380649e-23

# OTA input capacitances from a small-signal run of the schematic at tt
CIN1_F = 712e-15
CIN2_F = 326e-15

NOISE_BAND_HZ = (10.0, 24e3)
NOISE_RATIO_LIMITS = (0.8, 1.25)
COMMON_MODE_LIMIT_V = 0.1
PHASE_LIMIT_DEG = 10.0
COMPARATOR_WINDOW = range(28, 40)
EDGE_CYCLES = (2, 3)
PERIOD_S = 325.52e-9
WRITTEN = {"loop": ("x1_gain.dat", "x1_noise.dat")}

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (command|vector)|warning from checkvalid|unable to (open|find)|undefined parameter|"
    r"too (few|many) parameters|transient op", re.I)
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BlocksError(Exception):
    pass


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlocksError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BlocksError(f"{where}: {text!r} is not finite")
    return value


def figure(text, name, where):
    """The last value printed as 'name = value' in a log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.M | re.I)
    if not values:
        raise BlocksError(f"{where} printed no {name}")
    return to_number(values[-1].strip(), f"{where}: {name}")


def figures(text, names, where):
    return {name: figure(text, name, where) for name in names}


def check_log(text, where):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BlocksError(f"{where}: {line.strip()[:200]}")


def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise BlocksError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != columns:
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise BlocksError(f"{path.name} has the columns {found}, not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise BlocksError(f"{path.name} line {number}: {len(words)} values, not {len(columns)}")
        rows.append([to_number(word, f"{path.name} line {number}") for word in words])
    if len(rows) < 2:
        raise BlocksError(f"{path.name} holds fewer than two rows")
    table = np.array(rows).T
    if np.any(np.diff(table[0]) <= 0):
        raise BlocksError(f"{path.name}: {columns[0]} does not rise")
    return table


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BlocksError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def instance_size(text, cell, device, ends):
    """w and l of the first instance of device in cell whose first two nodes are ends, in either order."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BlocksError(f"no subcircuit {cell}")
    lines = re.sub(r"\n\+", " ", body[1]).splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word.lower() for word in words]
        if device.lower() not in names:
            continue
        nodes = names[1:names.index(device.lower())]
        if len(nodes) < 2 or {nodes[0], nodes[1]} != {end.lower() for end in ends}:
            continue
        values = dict(word.split("=", 1) for word in names if "=" in word)
        if "w" not in values or "l" not in values:
            raise BlocksError(f"{cell}: {words[0]} gives no w and l")
        return spice_number(values["w"]), spice_number(values["l"])
    raise BlocksError(f"{cell} has no {device} between {ends[0]} and {ends[1]}")


def power_law_integral(frequency, psd, low, high):
    """Integral of a PSD from low to high, taken as a power law between its points."""
    if np.any(psd <= 0):
        raise BlocksError("a noise density is not positive")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high / 1.3:
        raise BlocksError(f"the noise runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"short of {low:g} to {high:g} Hz")
    log_f, log_s = np.log(frequency), np.log(psd)

    # Extend the last segment out to the band's top
    ends = np.log([low, high])
    slopes = np.diff(log_s) / np.diff(log_f)
    inside = (log_f > ends[0]) & (log_f < ends[1])
    edge_s = [np.interp(ends[0], log_f, log_s),
              np.interp(ends[1], log_f, log_s) if ends[1] <= log_f[-1] else log_s[-1] + slopes[-1] * (ends[1] - log_f[-1])]
    points_f = np.exp(np.concatenate(([ends[0]], log_f[inside], [ends[1]])))
    points_s = np.exp(np.concatenate(([edge_s[0]], log_s[inside], [edge_s[1]])))

    # Sum the segments exactly
    total = 0.0
    for f0, f1, s0, s1 in zip(points_f[:-1], points_f[1:], points_s[:-1], points_s[1:]):
        k = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(k + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (k + 1) * ((f1 / f0) ** (k + 1) - 1)
    return total


def input_noise(gain, noise, band=NOISE_BAND_HZ):
    """Mean input-referred PSD over the band and the in-band rms, from the x1 gain and output noise tables."""
    frequency, output = noise
    if frequency[0] < gain[0][0] * (1 - 1e-6) or frequency[-1] > gain[0][-1] * (1 + 1e-6):
        raise BlocksError("the gain table does not cover the noise frequencies")
    if np.any(gain[1] <= 0):
        raise BlocksError("the gain to x1 is not positive")
    reference = np.exp(np.interp(np.log(frequency), np.log(gain[0]), np.log(gain[1])))
    power = power_law_integral(frequency, (output / reference) ** 2, *band)
    return power / (band[1] - band[0]), math.sqrt(power)


def compose(body, header, netlist, folder):
    """Write a bench deck with the corner's header and cells after its title."""
    try:
        return deck.compose(body, header, netlist, folder, Path(body).name)
    except deck.DeckError as error:
        raise BlocksError(str(error)) from None


def run(path):
    """Run ngspice in batch on a deck in its folder; its log, or an error on any failure."""
    try:
        text = deck.run(path)
    except deck.DeckError as error:
        raise BlocksError(str(error)) from None
    check_log(text, path.name)
    return text


def start_up(folder):
    # Give ngspice the kit's compiled models when no start-up folder is set
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    if not os.environ.get("PDK_ROOT"):
        raise BlocksError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set")
    models = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise BlocksError(f"no compiled models under {os.environ['PDK_ROOT']}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_operating(folder, values):
    text = "".join(f".param {name}={value!r}\n" for name, value in values.items())
    (folder / "operating.spice").write_text(text)


def loop_figures(text, folder):
    raw = figures(text, ("x1_cm", "q_cm", "vg1_cm", "vg2_cm", "in_cm", "vcmo", "x1_diff", "q_diff",
                         "vg1_diff", "vg2_diff", "a1_low", "a2_low", "phase1_low", "phase2_low",
                         "corner1_hz", "corner2_hz", "swing1_hi", "swing1_lo", "swing2_hi", "swing2_lo"), "loop")

    # Check the operating point and the sign of each OTA's gain
    for output in ("x1", "q"):
        if abs(raw[f"{output}_cm"] - raw["vcmo"]) > COMMON_MODE_LIMIT_V:
            raise BlocksError(f"loop: {output} common mode {raw[f'{output}_cm']:.4f} V against VCMO {raw['vcmo']:.4f} V")
    for stage in ("1", "2"):
        if abs(raw[f"phase{stage}_low"]) > PHASE_LIMIT_DEG:
            raise BlocksError(f"loop: OTA{stage} gain has a phase of {raw[f'phase{stage}_low']:.1f} deg at 10 Hz")
        if raw[f"a{stage}_low"] <= 1 or raw[f"corner{stage}_hz"] <= 0:
            raise BlocksError(f"loop: OTA{stage} gain {raw[f'a{stage}_low']:g} with a corner at {raw[f'corner{stage}_hz']:g} Hz")
        if raw[f"swing{stage}_hi"] <= 0 or raw[f"swing{stage}_lo"] >= 0:
            raise BlocksError(f"loop: OTA{stage} swing found at {raw[f'swing{stage}_hi']:g} and {raw[f'swing{stage}_lo']:g} V")

    # The model's OTA gives a (vg + vos) at DC
    result = {}
    for stage, output in (("1", "x1"), ("2", "q")):
        gain = raw[f"a{stage}_low"]
        result[f"a{stage}"] = gain
        result[f"gbw{stage}_hz"] = gain * raw[f"corner{stage}_hz"]
        result[f"vos{stage}_v"] = raw[f"{output}_diff"] / gain - raw[f"vg{stage}_diff"]
        result[f"swing{stage}_v"] = min(raw[f"swing{stage}_hi"], -raw[f"swing{stage}_lo"])

    gain = read_table(folder / "x1_gain.dat", ("frequency", "x1_gain"))
    noise = read_table(folder / "x1_noise.dat", ("frequency", "onoise_spectrum"))
    result["noise_v2_hz"], rms = input_noise(gain, noise)
    result["noise_uv"] = rms * 1e6
    return result, raw


PASSIVES = ("g_in_s", "g_in_sink_s", "g_fir_s", "g_fir_sink_s", "fir_delay_s",
            "g_r2_s", "g_r2_sink_s", "r2_delay_s",
            *(f"g_comp{k}_s" for k in range(4)), *(f"g_comp_sink{k}_s" for k in range(4)),
            *(f"comp_delay{k}_s" for k in range(4)), "c1_f", "c2_f", "c_ff_f", "rppd_noise_ratio")


def passive_figures(text):
    result = figures(text, PASSIVES, "passives")
    if abs(figure(text, "f_low", "passives") - 10) > 1e-6 or abs(figure(text, "f_delay", "passives") - 1e5) > 1e-3:
        raise BlocksError("passives: the AC points are not at 10 Hz and 100 kHz")
    if bad := [name for name, value in result.items() if value <= 0]:
        raise BlocksError(f"passives: {', '.join(bad)} not positive")
    low, high = NOISE_RATIO_LIMITS
    if not low <= result["rppd_noise_ratio"] <= high:
        raise BlocksError(f"passives: rppd makes {result['rppd_noise_ratio']:.4g} times 4kTR in .noise")
    return result


def comparator_threshold(text):
    """Mean servo input over the window, where the decisions must dither."""
    inputs = np.array([figure(text, f"input_{n}", "comparator") for n in COMPARATOR_WINDOW])
    decisions = np.array([figure(text, f"decision_{n}", "comparator") for n in COMPARATOR_WINDOW])
    highs = np.count_nonzero(decisions > 0)
    if min(highs, len(decisions) - highs) < 3:
        raise BlocksError(f"comparator: {highs} of {len(decisions)} decisions high, so the servo did not reach the threshold")
    return float(np.mean(inputs))


def edge_figures(text):
    names = {"t_sample_s": "sample", "comp_delay_s": "decide", "t_retime_s": "retime", "t_dac_s": "dac"}
    result = {}
    for name, prefix in names.items():
        values = [figure(text, f"{prefix}_{n}", "edges") for n in EDGE_CYCLES]
        if min(values) <= 0 or max(values) >= PERIOD_S / 4:
            raise BlocksError(f"edges: {prefix} times {values} are outside 0 to a quarter period")
        result[name] = float(np.mean(values))
    if result["t_retime_s"] > result["t_dac_s"]:
        raise BlocksError("edges: the tap switches before the retiming clock")
    return result


def characterise(folder, header, netlist):
    """Simulate the blocks at the corner; the model's figures and a few more."""
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlocksError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    start_up(folder)

    def simulate(name):
        # Clear an earlier run's outputs so that none can be read in place of this one's
        for output in (f"{name}.log", *WRITTEN.get(name, ())):
            (folder / output).unlink(missing_ok=True)
        begin = time.monotonic()
        text = run(compose(BENCHES / f"{name}.sp", header, netlist, folder))
        print(f"{name}: {time.monotonic() - begin:.1f} s", flush=True)
        return text

    # Read the sizes that the corner's cells give
    cells = netlist.read_text(errors="replace")
    sizes = {}
    sizes["rin_w"], sizes["rin_l"] = instance_size(cells, "int1", "rppd", ("INP", "VGP"))
    sizes["c1_w"], sizes["c1_l"] = instance_size(cells, "int1", "cap_cmim", ("VGP", "X1N"))
    sizes["c2_w"], sizes["c2_l"] = instance_size(cells, "int2", "cap_cmim", ("VGP", "QN"))
    sizes["cff_w"], sizes["cff_l"] = instance_size(cells, "int2", "cap_cmim", ("X1P", "VGP"))

    # Run both integrators in their loop
    # The virtual grounds also carry the body capacitance of the resistor pieces that end on them
    result = {"cin1_f": CIN1_F + coefficients.vg1_body(), "cin2_f": CIN2_F + coefficients.vg2_body(model.R2)}
    loop, raw = loop_figures(simulate("loop"), folder)
    result.update(loop)
    operating = {name: raw[name] for name in ("x1_cm", "q_cm", "vg1_cm", "vg2_cm", "in_cm")} | sizes

    # Passives about the loop's operating point
    write_operating(folder, operating)
    result.update(passive_figures(simulate("passives")))

    # Comparator threshold, then the edges about it
    threshold = comparator_threshold(simulate("comparator"))
    result["comp_vos_v"] = -threshold
    write_operating(folder, operating | {"comp_center": threshold})
    result.update(edge_figures(simulate("edges")))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m orpine.blocks FOLDER (with SIGNOFF_HEADER and SIGNOFF_NETLIST set)", file=sys.stderr)
        return 2
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BlocksError(f"{' and '.join(missing)} not set")
        begin = time.monotonic()
        result = characterise(argv[0], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        print(f"blocks: {time.monotonic() - begin:.1f} s", flush=True)
    except BlocksError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
