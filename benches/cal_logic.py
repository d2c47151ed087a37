"""Calibration FSM logic benches: `bench` runs cal_bench in Verilator, `reset` runs cal_reset in Icarus."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_fsm.sv"
TESTS = ROOT / "tests" / "logic"

BENCHES = {
    "bench": ("cal_bench", "failures"),
    "reset": ("cal_reset", "unknown_outputs"),
}


def build_commands(top, work):
    if top == "cal_bench":
        binary = work / "obj" / top
        build = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", top,
                 "-Mdir", str(work / "obj"), "-o", top, str(TESTS / f"{top}.sv"), str(RTL)]
        return build, [str(binary)]
    image = work / f"{top}.vvp"
    build = ["iverilog", "-g2012", "-o", str(image), str(TESTS / f"{top}.sv"), str(RTL)]
    return build, ["vvp", "-n", str(image)]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: cal_logic.py bench|reset")
    top, figure = BENCHES[sys.argv[1]]
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cal_logic")) / top
    work.mkdir(parents=True, exist_ok=True)
    build, run = build_commands(top, work)

    if shutil.which(build[0]) is None:
        sys.exit(f"{top}: {build[0]} is not installed")

    log = work / "build.log"
    with open(log, "w") as stream:
        built = subprocess.run(build, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        sys.stderr.write(log.read_text()[-4000:])
        sys.exit(f"{top}: build failed ({built.returncode})")

    ran = subprocess.run(run, cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(ran.stdout + ran.stderr)
    lines = [line for line in ran.stdout.splitlines() if not line.startswith("- ")]
    found = [line for line in lines if line.startswith(f"{figure} = ")]
    if ran.returncode != 0 or len(found) != 1:
        sys.stderr.write((ran.stdout + ran.stderr)[-4000:])
        sys.exit(f"{top}: run failed ({ran.returncode}), {len(found)} '{figure}' lines")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
