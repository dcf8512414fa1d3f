"""Real-number model of the modulator"""

import math
import subprocess
from pathlib import Path

import numpy as np

from orpine import coefficients, sndr

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "orpine_model.sv"
DEFAULT_SUBSTEPS = 8
TAPS = 4

NAMES = (
    "period_s", "vref_v",
    "g_in_s", "g_in_sink_s",
    "g_fir_s", "g_fir_sink_s", "fir_delay_s",
    "g_r2_s", "g_r2_sink_s", "r2_delay_s",
    *(f"g_comp{k}_s" for k in range(TAPS)),
    *(f"g_comp_sink{k}_s" for k in range(TAPS)),
    *(f"comp_delay{k}_s" for k in range(TAPS)),
    "c1_f", "c2_f", "c_ff_f", "cin1_f", "cin2_f",
    "a1", "gbw1_hz", "vos1_v", "swing1_v",
    "a2", "gbw2_hz", "vos2_v", "swing2_v",
    "comp_vos_v", "comp_delay_s", "t_sample_s", "t_retime_s", "t_dac_s",
    "noise_v2_hz", "r_source_ohm", "r_ref_ohm",
)

# netlist values per side
R2 = 1.2544e6
COMP_R_EFF = (1.447e6, 7.162e6, 6.921e6, 3.656e6)

# q on one side for a 1 V step on one side, in the units of the coefficient derivation
LOOP_SCALE = (coefficients.T / (coefficients.R_IN * coefficients.C1)
              * coefficients.T / (coefficients.R2_PLAN * coefficients.C2))

# open-loop impulse: the bit of this cycle is flipped in an alternating pattern
FLIPPED_CYCLE = 10


class ModelError(Exception):
    pass


def nominal_parameters():
    """Typical block figures of the plan, per side."""
    # These are the plan's typical values, for tests and development, not the figures of
    # a corner: netlist passives, the loaded OTA figures at tt that the coefficient
    # derivation uses, and the line delays of its RC ladders.
    g_fir, fir_delay, g_fir_sink = coefficients.tap_network()
    g_r2, r2_delay, g_r2_sink = coefficients.line_network(R2)
    values = {
        "period_s": 325.52e-9,
        "vref_v": 1.0,
        "g_in_s": 1 / coefficients.R_IN,
        "g_in_sink_s": 1 / coefficients.R_IN,
        "g_fir_s": g_fir,
        "g_fir_sink_s": g_fir_sink,
        "fir_delay_s": fir_delay,
        "g_r2_s": g_r2,
        "g_r2_sink_s": g_r2_sink,
        "r2_delay_s": r2_delay,
    }
    for k, resistance in enumerate(COMP_R_EFF):
        _, delay, sink = coefficients.bridged_t(coefficients.shunt_for(1 / resistance))
        values[f"g_comp{k}_s"] = 1 / resistance
        values[f"g_comp_sink{k}_s"] = sink
        values[f"comp_delay{k}_s"] = delay
    values.update({
        "c1_f": coefficients.C1,
        "c2_f": coefficients.C2,
        "c_ff_f": coefficients.C_FF,
        "cin1_f": 712e-15 + coefficients.vg1_body(),
        "cin2_f": 326e-15 + coefficients.vg2_body(R2),
        "a1": 10 ** (67.3 / 20),
        "gbw1_hz": 64.4e6,
        "vos1_v": 0.0,
        "swing1_v": 1.6,
        "a2": 10 ** (72.0 / 20),
        "gbw2_hz": 73.8e6,
        "vos2_v": 0.0,
        "swing2_v": 1.6,
        "comp_vos_v": 0.0,
        "comp_delay_s": 3e-9,
        "t_sample_s": 1e-9,
        "t_retime_s": 10e-9,
        "t_dac_s": 11e-9,
        "noise_v2_hz": 8e-15,
        "r_source_ohm": 0.0,
        "r_ref_ohm": 0.0,
    })
    return {name: float(values[name]) for name in NAMES}


def check_names(values, where):
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing:
        raise ModelError(f"{where} has no value for {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{where} has unknown parameters {', '.join(unknown)}")
    for name in NAMES:
        if not math.isfinite(values[name]):
            raise ModelError(f"{where}: {name} = {values[name]} is not finite")


def write_parameters(path, values):
    values = {name: float(value) for name, value in values.items()}
    check_names(values, "the parameter set")
    path = Path(path)
    path.write_text("".join(f"{name} = {values[name]:.17g}\n" for name in NAMES))
    return path


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[1] != "=":
            raise ModelError(f"{path.name} line {number}: {line.strip()!r} is not 'name = number'")
        name = words[0]
        if name in values:
            raise ModelError(f"{path.name} line {number}: {name} is given twice")
        try:
            values[name] = float(words[2])
        except ValueError:
            raise ModelError(f"{path.name} line {number}: {words[2]!r} is not a number") from None
    check_names(values, path.name)
    return values


def build(folder):
    """Compile the model into folder and return the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SOURCE.is_file():
        raise ModelError(f"{SOURCE} is missing")
    target = folder / "orpine_model.vvp"
    print(f"model: compiling {SOURCE.name} into {target}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(SOURCE)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


def read_bits(path, cycles, levels=2):
    """Levels of a bit file as +1 and -1, or -1, 0 and +1, exactly `cycles` of them."""
    try:
        bits = sndr.read_bits(path) if levels == 2 else sndr.read_levels(path)
    except sndr.SndrError as error:
        raise ModelError(f"bit file: {error}") from None
    if len(bits) != cycles:
        raise ModelError(f"{Path(path).name} holds {len(bits)} lines, not {cycles} levels")
    return np.where(bits == 1, 1.0, -1.0) if levels == 2 else bits.astype(float)


def read_q(path, cycles):
    """q at each comparator sampling instant, from an open-loop run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"q file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) != cycles:
        raise ModelError(f"{path.name} holds {len(lines)} lines, not {cycles} samples")
    q = np.empty(cycles)
    for number, line in enumerate(lines):
        words = line.split()
        try:
            if len(words) != 2 or int(words[0]) != number:
                raise ValueError
            q[number] = float(words[1])
        except ValueError:
            raise ModelError(f"{path.name} line {number + 1}: {line!r} is not 'cycle q'") from None
    if not np.all(np.isfinite(q)):
        raise ModelError(f"{path.name} holds a value that is not finite")
    return q


def simulate(vvp, parameter_file, folder, name, cycles, options, levels=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if int(cycles) < 1:
        raise ModelError(f"{name}: {cycles} cycles")
    bit_file = folder / f"{name}.bits"
    log_file = folder / f"{name}.log"
    bit_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+bits={bit_file}",
               f"+cycles={int(cycles)}", *options]
    print(f"model: {name}, {cycles} cycles", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log_file.write_text(output)
    errors = [line.strip() for line in output.splitlines() if "ERROR" in line]
    if errors:
        raise ModelError(f"{name}: {errors[0]} (log in {log_file})")
    if done.returncode != 0:
        raise ModelError(f"{name}: vvp exited with {done.returncode} (log in {log_file})")
    return read_bits(bit_file, int(cycles), levels)


def level_options(levels, threshold_v, lower_offset_v):
    if levels == 2:
        if threshold_v is not None or lower_offset_v:
            raise ModelError("a threshold and a lower comparator belong to three levels")
        return []
    if levels != 3:
        raise ModelError(f"the quantiser has 2 or 3 levels, not {levels}")
    if threshold_v is None or not threshold_v > 0:
        raise ModelError("three levels need a threshold above zero")
    return ["+levels=3", f"+threshold={float(threshold_v):.17g}", f"+lower_offset={float(lower_offset_v):.17g}"]


def run(vvp, parameter_file, folder, cycles, *, dc_v=None, amplitude_v=None, frequency_hz=None,
        phase_rad=0.0, seed=1, ideal=False, substeps=DEFAULT_SUBSTEPS, name="record",
        levels=2, threshold_v=None, lower_offset_v=0.0):
    """Closed-loop output from release, +1 or -1 for each cycle, or -1, 0 and +1 in three levels."""
    if dc_v is None and amplitude_v is None:
        raise ModelError("give dc_v, amplitude_v or both")
    options = [f"+seed={int(seed)}", f"+substeps={int(substeps)}",
               *level_options(levels, threshold_v, lower_offset_v)]
    if dc_v is not None:
        options.append(f"+dc={float(dc_v):.17g}")
    if amplitude_v is not None:
        if frequency_hz is None or not frequency_hz > 0:
            raise ModelError("a sine input needs a positive frequency_hz")
        options += [f"+amplitude={float(amplitude_v):.17g}", f"+frequency={float(frequency_hz):.17g}",
                    f"+phase={float(phase_rad):.17g}"]
    if ideal:
        options.append("+ideal")
    return simulate(vvp, parameter_file, folder, name, cycles, options, levels)


def run_open_loop(vvp, parameter_file, folder, bits, *, ideal=False, substeps=DEFAULT_SUBSTEPS,
                  name="open"):
    """q at each sampling instant for a bit sequence (1 or 0 each cycle) at zero input."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = [int(b) for b in bits]
    if any(b not in (0, 1) for b in bits):
        raise ModelError("open-loop bits must be 0 or 1")
    drive_file = folder / f"{name}.drive"
    q_file = folder / f"{name}.q"
    drive_file.write_text("".join(f"{b}\n" for b in bits))
    q_file.unlink(missing_ok=True)
    options = [f"+drive={drive_file}", f"+q={q_file}", f"+substeps={int(substeps)}"]
    if ideal:
        options.append("+ideal")
    simulate(vvp, parameter_file, folder, name, len(bits), options)
    return read_q(q_file, len(bits))


def loop_impulse(vvp, parameter_file, folder, *, ideal=False, substeps=DEFAULT_SUBSTEPS, count=8):
    """Sampled loop response l[1..count] to one +1 bit, scaled as in the coefficient derivation."""
    # The DAC has no d = 0, so one bit of an alternating pattern is turned from 0 into 1
    # (d from -1 to +1) and the difference of the two runs is halved.
    base = [n % 2 for n in range(FLIPPED_CYCLE + count + 2)]
    flipped = list(base)
    flipped[FLIPPED_CYCLE] = 1
    q_base = run_open_loop(vvp, parameter_file, folder, base, ideal=ideal, substeps=substeps,
                           name="impulse_base")
    q_flipped = run_open_loop(vvp, parameter_file, folder, flipped, ideal=ideal, substeps=substeps,
                              name="impulse_flipped")
    step = (q_flipped - q_base) / 2

    # The derivation counts q on one side for a 1 V step on one side. A unit step of d puts
    # vref/2 on each side and q here is differential, so the two factors of 2 cancel.
    vref = read_parameters(parameter_file)["vref_v"]
    return -step[FLIPPED_CYCLE + 1:FLIPPED_CYCLE + count + 1] / (LOOP_SCALE * vref)


def half_step(vvp, parameter_file, folder, *, substeps=DEFAULT_SUBSTEPS, count=8):
    """Half of one DAC level referred to q at the sampling instant, differential volts."""
    # The ideal loop's l[n] against n + 1 gives the volts of q a unit of l counts.
    l = loop_impulse(vvp, parameter_file, folder, ideal=True, substeps=substeps, count=count)
    target = np.arange(2, count + 2)
    vref = read_parameters(parameter_file)["vref_v"]
    return 0.5 * float(l @ target / (target @ target)) * LOOP_SCALE * vref
