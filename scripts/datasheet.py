"""Write doc/datasheet.md and its plots from the last sign-off run: python3 scripts/datasheet.py"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import loop_model, phase  # noqa: E402
from scripts.phase import MeasureError  # noqa: E402

CORNERS = ["tt_1v80_27", "ss_1v62_m40", "ss_1v62_85", "ff_1v98_85"]
UI = 1 / 1.485e9
PERIOD = 2 * UI

# what each bench simulates
SOURCES = {
    "model": "model",
    "vco_ring": "extracted VCO",
    "loop": "transistors, extracted VCO",
    "slew": "transistors, extracted VCO, and the model",
    "vco_tune": "extracted VCO",
    "vco_start": "extracted VCO",
    "vco_vtoi": "extracted VCO",
    "vco_band_dac": "extracted VCO",
    "slew_moved": "schematic pump, extracted VCO",
    "cal_bench": "RTL",
    "cal_reset": "RTL",
    "cal_flow": "routed netlist",
}

INTRODUCTION = """\
buttresslock is a clock-and-data re-timer for 1.485 Gb/s HD-SDI on SKY130. It recovers a 742.5 MHz
half-rate clock from the data and re-times the data with it. The loop is a slew PLL: a bang-bang
detector drives a charge pump whose proportional path dominates, so while the decisions keep one sign
the recovered phase moves at a fixed slew rate. A calibration FSM, clocked at VCO/8, selects the VCO
band, pulls the frequency onto the 74.25 MHz reference, and trims the charge-pump current to a slew of
0.5 MUI/s, which puts the jitter-transfer 3 dB point near 1.44 MHz at 0.2 UI p-p input.
"""

DIAGRAM = """\
```
 din_p/n ──► bbpd ──up/dn, 2 lanes──► cp ──vctrl, vint──► loop_filter
              ▲                        ▲  (vref from the replica amplifier)   │ vctrl
              │ ck0 ck90 ck180 ck270   │ trim, force, hold                     ▼
            clk_buf ◄────────────────────────────────────────────── vco (band[3:0]) ──► div8 ──► cal_fsm ◄── ref_clk
 bbpd lanes ──► out_buf (2:1 mux) ──► dout, clk_out          cal_fsm ──► band, trim, pd_en, force_up/dn, int_hold, vmid_en
```
"""

PORTS = """\
| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| din_p, din_n | input | 1.485 Gb/s NRZ, 0.8 V p-p differential around 1.1 V, from 100 Ω with 0.3 pF at each pin |
| ibias | input | 20 µA, constant over temperature |
| ref_clk | input | 74.25 MHz, CMOS |
| rst_n | input | low from power-up until vdd is within range; calibration starts when it is released |
| dout, clk_out | output | re-timed full-rate data and the 742.5 MHz clock, CMOS, 100 fF each |
| cal_done | output | calibration finished, loop tracking data |
"""

CONDITIONS = """\
| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 °C |
| corners run | tt_1v80_27, ss_1v62_m40, ss_1v62_85, ff_1v98_85 |
| data | scrambled NRZI, pathological lines with one transition in 20 bits |
"""


# start-up conditions, under the results table
STARTUP = """\
The ring also has a static state in which each node equals its complement. The ring starts from it
at the reset codes (band 8, vctrl 0 V), where it powers up. At band 15 with vctrl 1.2 V it stays in
that state and does not start (tt_1v80_27, ss_1v62_85, ff_1v98_85), and at ss_1v62_85 it also stays
there at band 8 with vctrl 0.86 V or more. These states come from 50 ns runs of the extracted VCO in
the core with its real loads, which are not part of the sign-off run. The start-up rows run the
reset codes alone.
"""


def fail(text):
    sys.exit(f"datasheet: {text}")


def rows(config):
    """Every row of a configuration and of its included limits, locked rows first, in file order."""
    config = tomllib.loads((ROOT / config).read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())["spec"] if "include" in config else []
    return [(row, True) for row in locked] + [(row, False) for row in config.get("spec", [])]


def values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        fail(f"{path} is missing: run `make corners` (signoff run) first")
    table = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            # "tt_1v80_27", "tt_1v80_27 sample 3" or "tt_1v80_27, 3sigma of 30 samples"
            corner = re.split(r"[\s,]+", record["where"])[0]
            if corner not in CORNERS:
                fail(f"{path}: row {record['row']} names no known corner in {record['where']!r}")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def statuses(run):
    """Each binding row's state as the sign-off judged it, and the verdict."""
    path = run / "report.json"
    if not path.exists():
        fail(f"{path} is missing: run `make corners` (signoff run) first")
    report = json.loads(path.read_text())
    states = {}
    for item in report["checks"]["spec"]["items"]:
        if item["status"] == "pass":
            states[item["name"]] = "met"
        elif item["status"] == "error":
            states[item["name"]] = "not measured" + ", pending" * ("pending" in item)
        else:
            states[item["name"]] = "missed" + ", pending" * ("pending" in item)
    return states, report["verdict"]


def table_states(run):
    """State of every row in the run's own table, by the row's description; stretch rows are judged
    there only, as they gate nothing."""
    path = run / "spec" / "table.md"
    if not path.exists():
        fail(f"{path} is missing")
    states = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            fail(f"{path}: unparsed line {line!r}")
        states[cells[0]] = cells[7]
    return states


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell(row, numbers):
    if not numbers:
        return ""
    if len(numbers) <= 2:
        return ", ".join(f"{value:.4g}" for value in numbers)
    spread = f"{min(numbers):.4g} to {max(numbers):.4g}"
    samples = row.get("samples", 0)
    if samples and statistic(row) != "worst":
        return spread
    if samples == len(numbers):
        return f"{spread} ({samples} samples)"
    if samples:
        return f"{spread} ({len(numbers)} values over {samples} samples)"
    return f"{spread} ({len(numbers)} values)"


def statistic(row):
    return row.get("statistic", "worst")


def run_origin(run):
    """The commit of the checkout that holds the run, and the run's folder inside it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=run, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit, top = git("rev-parse", "--short", "HEAD"), git("rev-parse", "--show-toplevel")
    if not commit or not top:
        return "unknown", str(run)
    return commit, str(run.resolve().relative_to(Path(top).resolve()))


def results_table(config, run):
    table = values(run)
    status, verdict = statuses(run)
    judged = table_states(run)
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | run | state |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, locked in rows(config):
        bench = row["figure"].split(".")[0]
        measured = table.get(row["name"], {})
        if row.get("stretch"):
            about = row.get("about") or row["name"]
            if about not in judged:
                fail(f"stretch row {row['name']} is not in the run's table")
            state = judged[about].replace(" on the schematic", "")
        else:
            state = status.get(row["name"], "not run")
        name = row["about"].split(":")[-1].strip()
        label = f"{name} (`{row['figure']}`{', locked' if locked else ''})"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cell(row, measured.get(c, [])) for c in CORNERS)
                     + f" | {SOURCES.get(bench, 'schematic')} | {state} |")
    return "\n".join(lines), verdict


# ------------------------------------------------------------------------------------------------
# plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, *plt.subplots(figsize=(6, 3.6), dpi=100)


def model_folder(run, corner):
    folder = run / "spec" / "model" / corner
    if not (folder / "model.trace").exists():
        fail(f"{folder / 'model.trace'} is missing")
    return folder


def plot_jtf(run, png):
    plt, fig, axes = figure()
    for corner in CORNERS:
        trace = loop_model.read_trace(model_folder(run, corner) / "model.trace")
        gains, _ = loop_model.transfer_curve(trace, 10, loop_model.SWEEP_HZ)
        axes.semilogx(np.array(loop_model.SWEEP_HZ) / 1e6, 20 * np.log10(gains), "o-", ms=3, label=corner)
    axes.axhline(-3.01, color="grey", lw=0.8)
    axes.set_xlabel("modulation frequency (MHz)")
    axes.set_ylabel("jitter transfer (dB)")
    axes.set_title("model after calibration, 0.2 UI p-p input")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_step(run, png):
    plt, fig, axes = figure()
    for corner in CORNERS:
        trace = loop_model.read_trace(model_folder(run, corner) / "model.trace")
        before = trace[trace[:, 3] == 40]
        rows_ = trace[trace[:, 3] == 41]
        offset = np.mean(before[-200:, 2] - before[-200:, 1])
        error = (rows_[:, 2] - rows_[:, 1] - offset + 0.5) % 1.0 - 0.5
        axes.plot((rows_[:, 0] - rows_[0, 0]) * 1e6, error, lw=1, label=corner)
    for level in (-0.05, 0.05):
        axes.axhline(level, color="grey", lw=0.8)
    axes.set_xlabel("time after a 0.5 UI input step (µs)")
    axes.set_ylabel("phase error, modulo 1 UI")
    axes.set_title("model after calibration, step recovery")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_vco(run, png):
    plt, fig, axes = figure()
    styles = ["-", "--", ":", "-."]
    for colour, corner in enumerate(CORNERS):
        params = json.loads((model_folder(run, corner) / "params.json").read_text())
        curves = {}
        for band, vctrl, freq in params["vco_curve"]:
            curves.setdefault(int(band), []).append((vctrl, freq))
        for style, (band, points) in enumerate(sorted(curves.items())):
            points.sort()
            axes.plot([p[0] for p in points], [p[1] / 1e6 for p in points], styles[style % len(styles)],
                      color=f"C{colour}", lw=1, label=f"{corner} band {band}")
    axes.axhline(742.5, color="grey", lw=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("VCO, extracted, with its clock buffer and loads")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_phase(run, png):
    table = run / "spec" / "loop" / "tt_1v80_27" / "loop.txt"
    if not table.exists():
        fail(f"{table} is missing")
    data = np.loadtxt(table, skiprows=1)
    time, clock = data[:, 0], data[:, 1]
    vdd = 1.8
    edges = phase.crossings(time, clock, vdd / 2, "rise")
    clock_phase = phase.clock_phase(edges, PERIOD, UI)
    plt, fig, axes = figure()
    axes.plot(edges * 1e9, clock_phase - np.mean(clock_phase[edges > 0.1e-6]), lw=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("recovered clock phase (UI)")
    axes.set_title("whole circuit, transistors, tt_1v80_27: locked run")
    axes.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "retimer"))
    parser.add_argument("--vco-run", default=str(ROOT / "build" / "signoff" / "vco"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    run, vco_run, out = Path(args.run), Path(args.vco_run), Path(args.out)

    table, verdict = results_table("signoff/retimer.toml", run)
    vco_table, vco_verdict = results_table("signoff/vco.toml", vco_run)
    plots = {"datasheet_jtf.png": plot_jtf, "datasheet_step.png": plot_step, "datasheet_vco.png": plot_vco,
             "datasheet_phase.png": plot_phase}
    for name, draw in plots.items():
        draw(run, out / name)
    commit, place = run_origin(run)
    text = f"""<!-- Generated by scripts/datasheet.py (make datasheet) from the sign-off run in {place}; edit the generator, not this file. -->
# buttresslock re-timer

{INTRODUCTION}
{DIAGRAM}
## Ports

{PORTS}
## Operating conditions

{CONDITIONS}
## Results

The table holds every row of the sign-off configuration, locked rows of the specification first and
the project's own rows after them, with the figure at each corner as the sign-off run printed it
(a checkout at commit {commit}; the run's verdict was {verdict}). "run" says what was simulated:
"model" is the real-number loop model with parameters from transistor benches at the same corner,
"extracted VCO" is the drawn VCO core extracted with capacitance only and every other block a
schematic with estimated wire loads, "schematic" is a schematic alone. The whole-circuit runs are
noiseless transients. Rows that the specification sets at one corner have a figure there alone.
"state" is the sign-off's judgement: met, missed, pending (on the project's list of open items) or
not measured, and a stretch row is judged but gates nothing.

{table}

{STARTUP}
The drawn VCO core alone, from its own configuration (DRC, LVS, extraction and the bench below;
the run's verdict was {vco_verdict}):

{vco_table}

## Curves

Jitter transfer of the model after calibration, 0.2 UI p-p input, output taken at the modulation
frequency:

![jitter transfer](datasheet_jtf.png)

Recovery from a 0.5 UI input phase step in the model, modulo one UI:

![step recovery](datasheet_step.png)

VCO frequency against vctrl on the measured bands, extracted VCO with its clock buffer and the
latches' loads (the model's VCO table):

![VCO tuning](datasheet_vco.png)

Recovered clock phase in the locked whole-circuit run at tt_1v80_27 (scrambled data, then a
pathological stretch):

![recovered clock phase](datasheet_phase.png)

VCO core layout:

![VCO layout](vco_layout.png)
"""
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, loop_model.ModelError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
