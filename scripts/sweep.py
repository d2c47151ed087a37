"""Calibration steps, jitter-transfer sweep or phase-step recovery of the loop model, from a model
bench's run folder.

python3 scripts/sweep.py cal FOLDER
python3 scripts/sweep.py jtf FOLDER --amp 0.2 [--csv F] [--png F]
python3 scripts/sweep.py step FOLDER --step 0.5 [--csv F] [--png F]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import loop_model, transfer  # noqa: E402
from scripts.phase import MeasureError  # noqa: E402


def model_files(folder):
    # The model runs in its own folder, so every path handed to it must be absolute.
    folder = Path(folder).resolve()
    parameters = folder / "params.txt"
    if not parameters.exists():
        raise MeasureError(f"{parameters} is missing: run the model bench (make cal) first")
    try:
        binary = loop_model.prebuilt()
    except loop_model.ModelError as error:
        raise MeasureError(str(error)) from error
    return folder, binary, parameters


def jitter_transfer(folder, amplitude_pp):
    folder, binary, parameters = model_files(folder)
    frequencies = loop_model.sweep_hz(amplitude_pp)
    first = 10
    schedule = loop_model.calibration_schedule()
    schedule += loop_model.sweep_segments(first, frequencies, amplitude_ui=amplitude_pp / 2)
    loop_model.run(binary, folder, "sweep_jtf", schedule, parameters, trace=True)
    trace = loop_model.read_trace(folder / "sweep_jtf.trace")
    return frequencies, *loop_model.transfer_curve(trace, first, frequencies)


def step_recovery(folder, step_ui):
    folder, binary, parameters = model_files(folder)
    schedule = loop_model.figure_schedule(10, 41, step_ui)
    loop_model.run(binary, folder, "sweep_step", schedule, parameters, trace=True)
    trace = loop_model.read_trace(folder / "sweep_step.trace")
    settle, direction = loop_model.settling(trace, 41, step_ui)
    before = trace[trace[:, 3] == 40]
    rows = trace[trace[:, 3] == 41]
    offset = np.mean(before[-200:, 2] - before[-200:, 1])
    error = (rows[:, 2] - rows[:, 1] - offset + 0.5) % 1.0 - 0.5
    return settle, direction, rows[:, 0] - rows[0, 0], error


def calibration_steps(folder):
    """The FSM's states from reset to the first track, as the model bench's run logged them."""
    log = Path(folder) / "model.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing: run the model bench first")
    steps = []
    for line in log.read_text().splitlines():
        match = loop_model.STATE_LINE.match(line)
        if match:
            steps.append(match.groups())
            if match.group(2) == "TRACK":
                break
    if not steps or steps[-1][1] != "TRACK":
        raise MeasureError(f"{log} holds no finished calibration")
    return steps


def plot(png, draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    draw(axes)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["cal", "jtf", "step"])
    parser.add_argument("folder")
    parser.add_argument("--amp", type=float, default=0.2, help="input jitter, UI peak-to-peak")
    parser.add_argument("--step", type=float, default=0.5, help="input phase step, UI")
    parser.add_argument("--csv")
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    # A model bench's run folder is spec/model/CORNER.
    print(f"corner = {Path(args.folder).resolve().name}")

    if args.what == "cal":
        steps = calibration_steps(args.folder)
        print(f"{'time (us)':>10}  {'step':<12} band  trim  vint (V)  free-running error (ppm)")
        for time_us, state, band, trim, vint, ppm in steps:
            print(f"{float(time_us):10.1f}  {state:<12} {band:>4}  {trim:>4}  {float(vint):8.4f}  {float(ppm):10.1f}")
        time_us, _, band, trim, vint, ppm = steps[-1]
        print(f"cal_us = {float(time_us):.1f}")
        print(f"band = {band}")
        print(f"trim = {trim}")
        print(f"vint = {float(vint):.5f}")
    elif args.what == "jtf":
        frequencies, gains, gains_pp = jitter_transfer(args.folder, args.amp)
        print(f"amplitude_ui_pp = {args.amp:g}")
        print(f"f3db_mhz = {transfer.corner(frequencies, gains) / 1e6:.4f}")
        print(f"f3db_pp_mhz = {transfer.corner(frequencies, gains_pp) / 1e6:.4f}")
        print(f"peaking_db = {transfer.peaking_db(gains):.4f}")
        if args.csv:
            rows = np.column_stack([np.array(frequencies) / 1e6, 20 * np.log10(gains), 20 * np.log10(gains_pp)])
            np.savetxt(args.csv, rows, fmt="%.4f", header="freq_mhz gain_db gain_pp_db", comments="")
        if args.png:
            def draw(axes):
                axes.semilogx(np.array(frequencies) / 1e6, 20 * np.log10(gains), "o-", label="fundamental")
                axes.semilogx(np.array(frequencies) / 1e6, 20 * np.log10(gains_pp), "s--", label="peak-to-peak")
                axes.axhline(-3.01, color="grey", lw=0.8)
                axes.set_xlabel("modulation frequency (MHz)")
                axes.set_ylabel("jitter transfer (dB)")
                axes.set_title(f"model, {args.amp:g} UI p-p input")
                axes.legend()
            plot(args.png, draw)
    else:
        settle, direction, time, error = step_recovery(args.folder, args.step)
        print(f"step_ui = {args.step:g}")
        print(f"settle_us = {settle * 1e6:.4f}")
        print(f"settle_direction = {direction}")
        if args.csv:
            np.savetxt(args.csv, np.column_stack([time * 1e6, error]), fmt="%.5f", header="time_us error_ui",
                       comments="")
        if args.png:
            def draw(axes):
                axes.plot(time * 1e6, error)
                for level in (-0.05, 0.05):
                    axes.axhline(level, color="grey", lw=0.8)
                axes.axvline(settle * 1e6, color="red", lw=0.8)
                axes.set_xlabel("time after the step (us)")
                axes.set_ylabel("phase error, modulo 1 UI")
                axes.set_title(f"model, {args.step:g} UI input phase step")
            plot(args.png, draw)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, loop_model.ModelError) as error:
        sys.exit(f"error: {error}")
