"""Whole re-timer: locked phase slew from a rising and a falling 0.3 UI step of the input phase, against the model's."""

import sys
from concurrent.futures import ThreadPoolExecutor

import whole
from scripts import pattern, phase, slew

STEP_AT = 0.1e-6
STEP_UI = 0.3
STOP = 0.8e-6


def ramp(run, codes, sign):
    bits = pattern.line_bits(scrambled=int(STOP / whole.UI) + 4, stretch=0)
    name = "rising" if sign > 0 else "falling"
    time, wave = whole.locked_run(run, name, codes, bits, STOP, step=(STEP_AT, sign * STEP_UI))
    edges = phase.crossings(time, wave["clk_out"], run.vdd / 2, "rise")
    clock = phase.clock_phase(edges, whole.PERIOD, whole.UI)
    return slew.ramp_slope(edges, clock, STEP_AT, STOP, step=sign * STEP_UI)


def main():
    run = whole.Run()
    codes, model = whole.start_codes(run, with_slew=True)
    # The two steps are independent runs of one thread each.
    with ThreadPoolExecutor(2) as pool:
        rising, falling = pool.map(lambda sign: ramp(run, codes, sign), (1, -1))
    mean, offset = slew.slew_pair(rising, falling)
    print(f"slew_rise_muis = {rising / 1e6:.4f}")
    print(f"slew_fall_muis = {falling / 1e6:.4f}")
    print(f"slew_muis = {mean / 1e6:.4f}")
    print(f"offset_muis = {offset / 1e6:.4f}")
    print(f"model_slew_muis = {model['slew'] / 1e6:.4f}")
    print(f"slew_error_pct = {100 * abs(mean / model['slew'] - 1):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (phase.MeasureError, whole.spice.SpiceError, whole.loop_model.ModelError) as error:
        sys.exit(f"error: {error}")
