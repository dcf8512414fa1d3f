# Sequencer through the stock flow

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORES = 2
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"seq_flow: error: {message}", flush=True)
    sys.exit(1)


def run(command, log_path, env):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            fail(f"cannot start {command[0]}: {error}")
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), flush=True)
        fail(f"{command[0]} exited with {result.returncode}, see {log_path}")


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"missing or empty {path}")
    return path


def route_violations(logs, reports):
    # Read the router's own count, and check it against the report
    metrics = json.loads(need(logs / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"{key} missing from {logs / '5_2_route.json'}")
    count = int(metrics[key])
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"missing {report}")
    listed = sum(1 for line in report.read_text().splitlines()
                 if line.startswith("violation type"))
    if listed != count:
        fail(f"router counts {count} violations, {report} lists {listed}")
    return count


def read_slacks(text, source):
    # Refuse untimed logic
    warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
    if warnings:
        fail(f"{source}: " + "; ".join(warnings))

    # Parse the worst slacks
    found = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text, re.M)
        if not match:
            fail(f"no worst {kind} slack in {source}")
        found[kind] = float(match.group(1))
    match = re.search(r"^endpoints (\d+)\s*$", text, re.M)
    if not match or int(match.group(1)) == 0:
        fail(f"no timed endpoint in {source}")
    return found["max"], found["min"], int(match.group(1))


def corner_slack(corner, results, work, env):
    log_path = work / f"sta_{corner}.log"
    corner_env = dict(env,
                      SEQ_ODB=str(need(results / "6_final.odb")),
                      SEQ_SDC=str(need(FLOW_DIR / "wake_seq.sdc")),
                      SEQ_SPEF=str(need(results / "6_final.spef")),
                      SEQ_LIB=str(need(Path(env["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib"
                                       / CORNER_LIBS[corner])))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(FLOW_DIR / "sta.tcl")], log_path, corner_env)
    setup, hold, endpoints = read_slacks(log_path.read_text(errors="replace"), log_path)
    print(f"seq_flow: {corner} corner: setup {setup:.3f} ns, hold {hold:.3f} ns, "
          f"{endpoints} endpoints", flush=True)
    return min(setup, hold)


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            fail(f"{tool} not found")

    # Pick the run folder
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="seq_flow_"))
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir()
    print(f"seq_flow: working in {work}", flush=True)

    # Run the flow to the final report and the cell netlist
    tail = Path("ihp-sg13g2") / "wake_seq" / "base"
    results = orfs / "results" / tail
    logs = orfs / "logs" / tail
    reports = orfs / "reports" / tail
    env = dict(os.environ, SEQ_FLOW_DIR=str(FLOW_DIR), WORK_HOME=str(orfs),
               NUM_CORES=str(CORES), FLOW_HOME=flow_home)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={orfs}", f"SEQ_FLOW_DIR={FLOW_DIR}", f"NUM_CORES={CORES}",
               "finish", str(results / "6_final.cdl")]
    print("seq_flow: running synthesis to final report", flush=True)
    run(command, work / "flow.log", env)
    flow_time = time.monotonic() - start
    print(f"seq_flow: flow done in {flow_time:.0f} s", flush=True)

    netlist = need(results / "6_final.v")
    cdl = need(results / "6_final.cdl")
    need(results / "1_2_yosys.v")

    # Check both clock gates kept their latches
    latches = re.findall(r"^\s*(sg13g2_dl[hl]\w*)\s", netlist.read_text(), re.M)
    if len(latches) != 2:
        fail(f"expected two clock-gate latches in {netlist}, found {latches}")
    print(f"seq_flow: clock-gate latches mapped to {' '.join(latches)}", flush=True)

    # Count the routing violations
    violations = route_violations(logs, reports)
    print(f"seq_flow: {violations} violations after detailed routing", flush=True)

    # Time each corner alone
    slacks = {corner: corner_slack(corner, results, work, env) for corner in CORNER_LIBS}

    print(f"seq_flow: routed netlist {netlist}", flush=True)
    print(f"seq_flow: cell netlist with supplies {cdl}", flush=True)
    print(f"seq_flow: total {time.monotonic() - start:.0f} s", flush=True)
    print(f"slow_slack_ns = {slacks['slow']:.4f}")
    print(f"fast_slack_ns = {slacks['fast']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
