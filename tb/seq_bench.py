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
RTL = ROOT / "rtl" / "wake_seq.sv"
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

    print(f"seq_bench: READY is expected {WAKE_CYCLES} rising edges after a release", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
