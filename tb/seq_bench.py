# Sequencer logic bench

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "wake_seq_tb.sv"
MODEL_BENCH = ROOT / "tb" / "wake_model_tb.sv"
MODEL = ROOT / "model" / "orpine_model.sv"
RTL = ROOT / "rtl" / "wake_seq.sv"
MODEL_CYCLES = 400
MODEL_INPUT_V = 0.5
WAKE_CYCLES = 34

# Each start drives its own random pulses
RUNS = [
    ("ramp", 20261223),
    ("low", 20261224),
    ("pd", 20261225),
]

LINE_FORMS = {
    "case": re.compile(r"^CASE (\S+)$"),
    "wake": re.compile(r"^WAKE (\S+) (\d+)$"),
    "fail": re.compile(r"^FAIL (-?[0-9.]+) (\S+) (.+)$"),
    "random": re.compile(r"^RANDOM seed=(\d+) pulses=(\d+) on_ready=(\d+) on_count=(\d+) "
                         r"short=(\d+)$"),
    "summary": re.compile(r"^SUMMARY failures=(\d+) unknown_outputs=(\d+) samples=(\d+) "
                          r"cases=(\d+) wakes=(\d+)$"),
}
PRINT_LIMIT = 50
MODEL_LINES = {
    "model": re.compile(r"^orpine_model: .+$"),
    "wake": re.compile(r"^WAKE (\d+)$"),
    "mean": re.compile(r"^MEAN (-?[0-9.]+)$"),
    "fail": re.compile(r"^FAIL (-?[0-9.]+) (.+)$"),
    "summary": re.compile(r"^SUMMARY failures=(\d+)$"),
}


def stop(message):
    print(f"seq_bench: error: {message}", flush=True)
    sys.exit(1)


def run_bench(vvp, start, seed, work):
    command = ["vvp", "-n", str(vvp), f"+start={start}", f"+seed={seed}"]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except OSError as error:
        stop(f"start {start}: cannot run vvp: {error}")
    (work / f"vvp_{start}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        stop(f"start {start}: vvp exited with {result.returncode}: {result.stderr.strip()}")
    if result.stderr.strip():
        stop(f"start {start}: vvp wrote to stderr: {result.stderr.strip()}")

    # Parse every line strictly
    summary = None
    fail_lines = 0
    wakes = []
    for line in result.stdout.splitlines():
        kind, match = next(((kind, form.match(line)) for kind, form in LINE_FORMS.items()
                            if form.match(line)), (None, None))
        if kind is None:
            stop(f"start {start}: unparsed line: {line!r}")
        if summary is not None:
            stop(f"start {start}: line after the summary: {line!r}")
        if kind == "case":
            print(f"  {start}: {match.group(1)}", flush=True)
        elif kind == "wake":
            wakes.append(int(match.group(2)))
            print(f"  {start}: READY after {match.group(2)} rising edges", flush=True)
        elif kind == "fail":
            fail_lines += 1
            print(f"  {start}: FAIL at {match.group(1)} ns in {match.group(2)}: {match.group(3)}",
                  flush=True)
        elif kind == "random":
            print(f"  {start}: {match.group(2)} random pulses (seed {match.group(1)}), "
                  f"{match.group(3)} on READY, {match.group(4)} while counting, "
                  f"{match.group(5)} under 1 ns", flush=True)
        elif kind == "summary":
            summary = [int(value) for value in match.groups()]

    # Check the summary against the lines
    if summary is None:
        stop(f"start {start}: no summary")
    failures, unknown, samples, cases, wake_count = summary
    if fail_lines != min(failures, PRINT_LIMIT):
        stop(f"start {start}: {fail_lines} FAIL lines for {failures} failures")
    if wake_count != len(wakes):
        stop(f"start {start}: {len(wakes)} WAKE lines for {wake_count} wakes")
    if samples == 0 or cases == 0 or wake_count == 0:
        stop(f"start {start}: nothing was checked")
    print(f"  {start}: {cases} cases, {samples} samples, {failures} failures, "
          f"{unknown} unknown outputs", flush=True)
    return failures, unknown


def run_model_bench(rtl, work):
    # The model takes the plan's typical block values here: the bench has no corner
    sys.path.insert(0, str(ROOT))
    from orpine import model

    parameters = work / "model.par"
    model.write_parameters(parameters, model.nominal_parameters())
    vvp = work / "wake_model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "wake_model_tb", str(MODEL_BENCH),
               str(rtl), str(MODEL)]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / "iverilog_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        stop(f"iverilog failed on the model bench: {(result.stdout + result.stderr).strip()}")
    command = ["vvp", "-n", str(vvp), f"+params={parameters}", f"+bits={work / 'model.bits'}",
               f"+cycles={MODEL_CYCLES}", f"+dc={MODEL_INPUT_V}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "vvp_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        stop(f"model bench: vvp exited with {result.returncode}: {result.stderr.strip()}")

    # Parse every line strictly
    found = {"wake": [], "mean": [], "fail": [], "summary": []}
    for line in result.stdout.splitlines():
        kind, match = next(((kind, form.match(line)) for kind, form in MODEL_LINES.items()
                            if form.match(line)), (None, None))
        if kind is None:
            stop(f"model bench: unparsed line: {line!r}")
        if found["summary"]:
            stop(f"model bench: line after the summary: {line!r}")
        if kind != "model":
            found[kind].append(match)
        if kind == "fail":
            print(f"  model: FAIL at {match.group(1)} ns: {match.group(2)}", flush=True)
    if len(found["summary"]) != 1 or len(found["wake"]) != 1 or len(found["mean"]) != 1:
        stop("model bench: no READY, mean or summary line")
    failures = int(found["summary"][0].group(1))
    if len(found["fail"]) != failures:
        stop(f"model bench: {len(found['fail'])} FAIL lines for {failures} failures")
    print(f"  model: READY after {found['wake'][0].group(1)} rising edges, bitstream mean "
          f"{found['mean'][0].group(1)} over the 256 cycles after it at +{MODEL_INPUT_V} FS, "
          f"{failures} failures", flush=True)
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            stop(f"{tool} not found")
    for path in (BENCH, args.rtl):
        if not path.is_file():
            stop(f"missing {path}")

    # Pick the run folder
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="seq_bench_"))
    print(f"seq_bench: working in {work}", flush=True)

    # Compile the bench and the RTL
    vvp = work / "wake_seq_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "wake_seq_tb",
               str(BENCH), str(args.rtl)]
    print(f"seq_bench: compiling {args.rtl.name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (work / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        stop(f"iverilog failed: {(result.stdout + result.stderr).strip()}")

    # Run each start
    failures = 0
    unknown = 0
    for start, seed in RUNS:
        print(f"seq_bench: start {start}, seed {seed}", flush=True)
        run_failures, run_unknown = run_bench(vvp, start, seed, work)
        failures += run_failures
        unknown += run_unknown

    print("seq_bench: the sequencer with the modulator model attached", flush=True)
    failures += run_model_bench(args.rtl, work)

    print(f"seq_bench: READY is expected {WAKE_CYCLES} rising edges after a release", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
