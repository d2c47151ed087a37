"""Real-number model at one corner: parameters from block benches, calibration by the FSM's RTL,
then jitter transfer, step recovery, slew, a pathological line and late data; with the argument
`moved`, the jitter transfer after the temperature moves with band and trim kept."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import loop_model, params, slew, transfer  # noqa: E402
from scripts.loop_model import Segment, NONE, PATHOLOGICAL  # noqa: E402
from scripts.phase import MeasureError  # noqa: E402
from scripts.spice import SpiceError  # noqa: E402

SWEEP_HZ = loop_model.SWEEP_HZ
MOVED_SWEEP_HZ = [0.8e6, 1.0e6, 1.2e6, 1.4e6, 1.6e6, 1.8e6, 2.0e6, 2.4e6]
LINE_BITS = 2200 * 20
PATH_START_PPM = 100
LATE_HOLD_S = 2.0
MOVE_S = 2e-3


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            sys.exit(f"error: {missing} is not set; run this bench through signoff")


def moved_temperatures(temp):
    if temp < 0:
        return [85.0]
    if temp > 50:
        return [-40.0]
    return [-40.0, 85.0]


def corner_parameters(corner):
    measured = params.measure(corner.header, corner.netlist, corner.folder, corner.vdd, tag="p")
    (corner.folder / "params.json").write_text(json.dumps(measured, indent=1))
    loop_model.write_parameters(measured, corner.folder / "params.txt")
    return measured, loop_model.build(corner.folder)


def main():
    corner = Corner()
    folder = corner.folder
    measured, binary = corner_parameters(corner)

    # calibration from reset, tracking, then the figures' segments in one run
    jtf_first = 10
    schedule = loop_model.figure_schedule(jtf_first, 41, step_ui=0.5)
    schedule += loop_model.slew_schedule(50)
    path = []
    for n, (shift, ppm) in enumerate([(0, PATH_START_PPM), (10, PATH_START_PPM),
                                      (0, -PATH_START_PPM), (10, -PATH_START_PPM)]):
        path += [Segment(60 + 2 * n, loop_model.TRACK_S),
                 Segment(61 + 2 * n, LINE_BITS * loop_model.pattern.UI, data=PATHOLOGICAL, offset_ppm=ppm,
                         enable_shift=shift)]
    schedule += path
    schedule += [Segment(70, 10e-6, data=NONE), Segment(71, 6e-3, data=NONE, leak_seconds=LATE_HOLD_S),
                 Segment(72, 20e-6), Segment(73, 20e-6)]
    result = loop_model.run(binary, folder, "model", schedule, folder / "params.txt", trace=True)
    trace = loop_model.read_trace(folder / "model.trace")

    for time_us, state, band, trim, vint, ppm in result.states:
        print(f"{time_us:10.2f} us  {state:<10} band {band:2d}  trim {trim:2d}  vint {vint:.4f} V  {ppm:9.1f} ppm",
              file=sys.stderr)
    calibrated = result.segments[0]
    locked = result.segments[1]
    if not calibrated["cal_done"]:
        raise MeasureError("calibration did not finish within the first segment")
    print(f"cal_us = {calibrated['time_us']:.1f}")
    print(f"band = {locked['band']}")
    print(f"trim = {locked['trim']}")
    print(f"vint = {locked['vint']:.5f}")
    print(f"track_ppm = {locked['ppm']:.2f}")

    gains, gains_pp = loop_model.transfer_curve(trace, jtf_first, SWEEP_HZ)
    for freq, gain, gain_pp in zip(SWEEP_HZ, gains, gains_pp):
        print(f"jtf {freq / 1e6:.2f} MHz: {20 * np.log10(gain):6.2f} dB, peak-to-peak {20 * np.log10(gain_pp):6.2f} dB",
              file=sys.stderr)
    print(f"f3db_mhz = {transfer.corner(SWEEP_HZ, gains) / 1e6:.4f}")
    print(f"f3db_pp_mhz = {transfer.corner(SWEEP_HZ, gains_pp) / 1e6:.4f}")
    print(f"peaking_db = {transfer.peaking_db(gains):.4f}")

    settle, direction = loop_model.settling(trace, 41, 0.5)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_direction = {direction}")

    rising = loop_model.ramp(trace, 51, 0.3)
    falling = loop_model.ramp(trace, 53, -0.3)
    mean, offset = slew.slew_pair(rising, falling)
    print(f"slew_muis = {mean / 1e6:.4f}")
    print(f"slew_offset_muis = {offset / 1e6:.4f}")

    slips = sum(result.segments[61 + 2 * n]["slips"] for n in range(4))
    worst = max(result.segments[61 + 2 * n]["worst_ui"] for n in range(4))
    print(f"path_slips = {slips}")
    print(f"path_worst_ui = {worst:.4f}")

    hold = result.segments[71]
    print(f"late_drift_ppm = {result.kicks[71]['ppm']:.1f}")
    print(f"late_cal_drops = {hold['drops']}")
    print(f"late_slips = {result.segments[73]['slips']}")
    print(f"late_locked = {int(result.segments[73]['cal_done'] == 1 and result.segments[73]['slips'] == 0)}")


def main_moved():
    """The corner's calibration, then each move to the opposite temperature extreme."""
    corner = Corner()
    measured, binary = corner_parameters(corner)
    calibrated = loop_model.calibrate(corner.folder / "calibration", measured, binary=binary)
    print(f"band = {calibrated['band']}")
    print(f"trim = {calibrated['trim']}")
    for new_temp in moved_temperatures(corner.temp):
        moved(corner, binary, measured, calibrated["band"], new_temp)


def moved(corner, binary, measured, band, new_temp):
    """Calibrate at the corner, then move the circuit to the other temperature over MOVE_S with data
    present and band and trim kept, and sweep the jitter transfer there."""
    folder = corner.folder
    tag = f"t{new_temp:+.0f}"
    other = params.measure(corner.header, corner.netlist, folder, corner.vdd, temp=new_temp,
                           bands_curve=(band,), tag=tag)
    (folder / f"params_{tag}.json").write_text(json.dumps(other, indent=1))
    loop_model.write_parameters(other, folder / f"params_{tag}.txt")
    first = 10
    schedule = loop_model.calibration_schedule() + [Segment(2, MOVE_S, alpha_end=1.0),
                                                    Segment(3, loop_model.TRACK_S)]
    schedule += loop_model.sweep_segments(first, MOVED_SWEEP_HZ)
    result = loop_model.run(binary, folder, f"moved_{tag}", schedule, folder / "params.txt",
                            moved=folder / f"params_{tag}.txt", trace=True)
    trace = loop_model.read_trace(folder / f"moved_{tag}.trace")
    gains, _ = loop_model.transfer_curve(trace, first, MOVED_SWEEP_HZ)
    settled = result.segments[3]
    print(f"moved to {new_temp:g} C: band {settled['band']}, trim {settled['trim']}, vint {settled['vint']:.4f} V",
          file=sys.stderr)
    print(f"moved_vint = {settled['vint']:.5f}")
    print(f"moved_slips = {result.segments[2]['slips'] + settled['slips']}")
    print(f"f3db_moved_mhz = {transfer.corner(MOVED_SWEEP_HZ, gains) / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main_moved() if sys.argv[1:] == ["moved"] else main()
    except (MeasureError, SpiceError, loop_model.ModelError) as error:
        sys.exit(f"error: {error}")
