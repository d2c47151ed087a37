"""Whole re-timer, closed loop on scrambled NRZI with a pathological stretch: errors, jitter, current, eye."""

import sys

import numpy as np

import whole
from scripts import pattern, phase

ACQUIRE = 0.1e-6
MAX_LATENCY = 40


def main():
    run = whole.Run()
    codes, _ = whole.start_codes(run)

    bits = pattern.line_bits(scrambled=550, stretch=300, tail=200)
    stop = len(bits) * whole.UI
    time, wave = whole.locked_run(run, "loop", codes, bits, stop)
    level = run.vdd / 2

    # recovered clock against the ideal data clock
    edges = phase.crossings(time, wave["clk_out"], level, "rise")
    clock = phase.clock_phase(edges[edges > ACQUIRE], whole.PERIOD, whole.UI)
    dj = phase.peak_to_peak(clock)

    # re-timed data
    transitions = np.concatenate([phase.crossings(time, wave["dout"], level, edge) for edge in ("rise", "fall")])
    transitions = np.sort(transitions[transitions > ACQUIRE])
    eye = phase.eye_opening(transitions, whole.UI)
    offset = np.angle(np.mean(np.exp(2j * np.pi * transitions / whole.UI))) / (2 * np.pi)
    first = int(np.ceil(ACQUIRE / whole.UI)) + MAX_LATENCY
    last = int(stop / whole.UI) - 2
    slots = (np.arange(first, last) + offset + 0.5) * whole.UI
    received = phase.sample_bits(time, wave["dout"], level, slots)
    errors, lag = phase.count_errors(received, bits[first - MAX_LATENCY:last], MAX_LATENCY)

    # supply current while locked
    window = time > ACQUIRE
    idd = -np.trapezoid(wave["isupply"][window], time[window]) / (time[window][-1] - time[window][0])

    # decisions per input transition while locked
    decided, _ = whole.decisions(time, wave, run.vdd)
    decisions = np.count_nonzero((decided > first * whole.UI) & (decided < last * whole.UI))
    changes = int(np.count_nonzero(np.diff(bits.astype(int))[first:last]))

    print(f"errors = {errors}")
    print(f"bits_checked = {len(received)}")
    print(f"latency_ui = {MAX_LATENCY - lag}")
    print(f"dj_ui = {dj:.4f}")
    print(f"eye_ui = {eye:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"decisions_per_transition = {decisions / changes:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (phase.MeasureError, whole.spice.SpiceError, whole.loop_model.ModelError) as error:
        sys.exit(f"error: {error}")
