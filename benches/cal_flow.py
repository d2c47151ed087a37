"""Calibration logic through the stock OpenROAD flow on sky130hd, timed at its slow (hot and cold) and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "cal_fsm"
CONFIG = FLOW / "config.mk"
THREADS = 2
CORNERS = ("slow", "cold", "fast")


class FlowError(Exception):
    pass


def make(work, *targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets) or 'the flow'} failed ({result.returncode}), see {log}")


def flow_variable(work, name, folder):
    log = folder / f"print_{name}.log"
    make(work, f"print-{name}", log=log)
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}: "):
            value = line.split(": ", 1)[1].strip()
            if value:
                return value
    raise FlowError(f"the flow does not set {name}")


def corner_timing(results, liberty, folder, corner):
    violations = folder / f"setup_violations_{corner}.rpt"
    violations.unlink(missing_ok=True)
    environment = dict(os.environ, CAL_ODB=str(results / "6_final.odb"), CAL_LIBERTY=liberty,
                       CAL_SDC=str(FLOW / "constraint.sdc"), CAL_SPEF=str(results / "6_final.spef"),
                       CAL_SDC_OUT=str(folder / f"sta_{corner}.sdc"), CAL_SETUP_VIOLATIONS=str(violations))
    for name in ("CAL_ODB", "CAL_LIBERTY", "CAL_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "corner_sta.tcl")],
                                stdout=out, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    figures = dict(re.findall(r"^corner_(\w+) = (\S+)$", text, re.MULTILINE))
    try:
        timing = {name: float(figures[name]) for name in ("period_ns", "setup_slack_ns", "hold_slack_ns")}
    except (KeyError, ValueError):
        raise FlowError(f"no slack in {log}") from None
    # The timer gives a huge slack where no path is constrained.
    if any(abs(value) > 1e3 for value in timing.values()):
        raise FlowError(f"no constrained path at the {corner} corner, see {log}")
    timing["derate_pct"] = derate(folder / f"sta_{corner}.sdc")
    timing["setup_violations"] = setup_violations(violations)
    if (timing["setup_violations"] > 0) != (timing["setup_slack_ns"] < 0):
        raise FlowError(f"the {corner} corner's worst setup slack {timing['setup_slack_ns']} ns disagrees with "
                        f"{timing['setup_violations']} paths in {violations}")
    return timing


def setup_violations(report):
    """Violated paths in a report of the paths with no positive setup slack."""
    try:
        text = report.read_text()
    except OSError as error:
        raise FlowError(f"no setup violation report: {error}") from None
    violated = len(re.findall(r"^\s*-?[\d.]+\s+slack \(VIOLATED\)\s*$", text, re.MULTILINE))
    met = len(re.findall(r"^\s*-?[\d.]+\s+slack \(MET\)\s*$", text, re.MULTILINE))
    empty = text.strip() == "No paths found."
    if not empty and violated + met == 0:
        raise FlowError(f"unreadable setup violation report {report}")
    return violated


def derate(sdc):
    """Smallest early and late derate on cell and net delays, as the timer holds them, in percent."""
    factors = {(edge, kind): 1.0 for edge in ("early", "late") for kind in ("cell", "net")}
    for line in sdc.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "-cell_check" in words:
            continue
        edge = "early" if "-early" in words else "late"
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        for kind in kinds:
            factors[edge, kind] = float(words[-1])
    margins = [1 - factor if edge == "early" else factor - 1 for (edge, _), factor in factors.items()]
    return round(100 * min(margins), 3)


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    try:
        return int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count in {metrics}: {error}") from None


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("run it through signoff, which gives it a folder in SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = os.times()
    wall = time.monotonic()
    make(work, log=folder / "flow.log")
    used = os.times()
    cpu_minutes = (used.children_user + used.children_system - start.children_user - start.children_system) / 60

    results = work / "results" / "sky130hd" / "cal_fsm" / "base"
    logs = work / "logs" / "sky130hd" / "cal_fsm" / "base"
    timing = {corner: corner_timing(results, flow_variable(work, f"{corner.upper()}_LIB_FILES", folder), folder, corner)
              for corner in CORNERS}
    violations = route_violations(logs)

    try:
        report = json.loads((logs / "6_report.json").read_text())
        cells = report["finish__design__instance__count__stdcell"]
        area = report["finish__design__instance__area__stdcell"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no cell count in the final report: {error}") from None
    for corner, figures in timing.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns",
              file=sys.stderr)
    print(f"cells {cells}, area {area:.1f} um2, "
          f"flow CPU {cpu_minutes:.1f} min, wall {(time.monotonic() - wall) / 60:.1f} min", file=sys.stderr)
    for corner, figures in timing.items():
        if figures["setup_violations"]:
            raise FlowError(f"{figures['setup_violations']} setup violations at the {corner} corner, "
                            f"see {folder / f'setup_violations_{corner}.rpt'}")

    periods = {figures["period_ns"] for figures in timing.values()}
    derates = {figures["derate_pct"] for figures in timing.values()}
    if len(periods) != 1 or len(derates) != 1:
        raise FlowError(f"the corners disagree on period {periods} or derate {derates}")
    print(f"period_ns = {periods.pop():g}")
    print(f"derate_pct = {derates.pop():g}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in timing.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"error: {error}")
