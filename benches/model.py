"""Real-number model at one corner: parameters from block benches, calibration by the FSM's RTL,
then jitter transfer, step recovery, slew, pathological lines and late data, and the jitter
transfer after the temperature moves to the opposite extreme with band and trim kept. One bench
does both, so that the corner's parameters are measured once."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import loop_model, params, pattern, slew, transfer  # noqa: E402
from scripts.loop_model import Segment, NONE, PATHOLOGICAL, LINES, TRACK_S  # noqa: E402
from scripts.phase import MeasureError  # noqa: E402
from scripts.spice import SpiceError  # noqa: E402

SWEEP_HZ = loop_model.SWEEP_HZ
MOVED_SWEEP_HZ = [0.8e6, 1.0e6, 1.2e6, 1.4e6, 1.6e6, 1.8e6, 2.0e6, 2.4e6]
LINE_S = pattern.LINE_BITS * pattern.UI
MOVE_S = 2e-3

# pathological lines: R11's full line, in service, and acquisition after a gap
PATH_START_PPM = 100
PATH_DECISIONS = (0, 20)
SERVICE_PPM = 60
ACQUIRE_PPM = 480
GAP_S = 10e-6

# late data: beyond the watch, inside it, and a long hold's leakage
LATE_KICK_PPM = 600
LATE_KICK_S = 3e-3
LATE_ARRIVAL_PPM = 450
LATE_ARRIVAL_S = 1e-3
LATE_HOLD_S = 2.0
LATE_LEAK_S = 6e-3
ARRIVAL_S = 20e-6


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
    return measured, loop_model.prebuilt()


def full_lines():
    """R11: a full pathological line without blanking straight after tracking, 100 ppm off at both
    signs, with the line's first decision meeting the integral enable or only its 21st."""
    schedule, lines = [], []
    for n, (ppm, decision) in enumerate((ppm, decision) for ppm in (PATH_START_PPM, -PATH_START_PPM)
                                        for decision in PATH_DECISIONS):
        schedule += [Segment(60 + 2 * n, TRACK_S),
                     Segment(61 + 2 * n, LINE_S, data=PATHOLOGICAL, offset_ppm=ppm, enable_decision=decision)]
        lines.append(61 + 2 * n)
    return schedule, lines


def check_field_case(first_id, ppm, gap):
    """Check-field lines from ppm off: straight after tracking (in service), or after a gap without
    data in which vint has moved (acquisition). Returns the schedule and the lines' segment ids."""
    schedule = [Segment(first_id, TRACK_S)]
    if gap:
        schedule.append(Segment(first_id + 1, GAP_S, data=NONE, offset_ppm=ppm))
    lines = [first_id + 2 + n for n in range(loop_model.CHECK_FIELD_LINES)]
    schedule += [Segment(line, LINE_S, data=LINES, offset_ppm=0.0 if gap or n else ppm)
                 for n, line in enumerate(lines)]
    return schedule, lines


def late_case(first_id, hold_s, ppm=0.0, leak_s=0.0):
    """Data stops, vint moves, the FSM watches for hold_s, then data arrives and the loop must lock."""
    return [Segment(first_id, 10e-6, data=NONE),
            Segment(first_id + 1, hold_s, data=NONE, offset_ppm=ppm, leak_seconds=leak_s),
            Segment(first_id + 2, ARRIVAL_S), Segment(first_id + 3, ARRIVAL_S)]


def figure_schedule():
    """Calibration and every figure's segments in one run, with the ids of each group."""
    jtf_first, step = 10, 41
    schedule = loop_model.figure_schedule(jtf_first, step, step_ui=0.5)
    schedule += loop_model.slew_schedule(50)
    groups = {"jtf": jtf_first, "step": step}

    path, groups["full"] = full_lines()
    schedule += path
    for name, first_id, ppm, gap in (("service", 100, SERVICE_PPM, False), ("service", 110, -SERVICE_PPM, False),
                                     ("acquire", 120, ACQUIRE_PPM, True), ("acquire", 130, -ACQUIRE_PPM, True)):
        case, lines = check_field_case(first_id, ppm, gap)
        schedule += case
        groups.setdefault(name, []).append((ppm, lines))

    late = {"kick": [(140, LATE_KICK_PPM), (145, -LATE_KICK_PPM)],
            "arrival": [(150, LATE_ARRIVAL_PPM), (155, -LATE_ARRIVAL_PPM)]}
    for first_id, ppm in late["kick"]:
        schedule += late_case(first_id, LATE_KICK_S, ppm=ppm)
    for first_id, ppm in late["arrival"]:
        schedule += late_case(first_id, LATE_ARRIVAL_S, ppm=ppm)
    schedule += late_case(160, LATE_LEAK_S, leak_s=LATE_HOLD_S)
    late["leak"] = [(160, 0.0)]
    groups["late"] = late
    return schedule, groups


def held(segment):
    """The loop stayed on the data through a segment: no slip, cal_done high throughout."""
    return segment["slips"] == 0 and segment["drops"] == 0 and segment["cal_done"] == 1


def main():
    corner = Corner()
    measured, binary = corner_parameters(corner)
    band = model_figures(corner.folder, binary)
    for new_temp in moved_temperatures(corner.temp):
        moved(corner, binary, band, new_temp)


def model_figures(folder, binary):
    schedule, groups = figure_schedule()
    result = loop_model.run(binary, folder, "model", schedule, folder / "params.txt", trace=True)
    trace = loop_model.read_trace(folder / "model.trace")
    segments = result.segments

    for time_us, state, band, trim, vint, ppm in result.states:
        print(f"{time_us:10.2f} us  {state:<10} band {band:2d}  trim {trim:2d}  vint {vint:.4f} V  {ppm:9.1f} ppm",
              file=sys.stderr)
    calibrated = segments[0]
    locked = segments[1]
    if not calibrated["cal_done"]:
        raise MeasureError("calibration did not finish within the first segment")
    print(f"cal_us = {calibrated['time_us']:.1f}")
    print(f"band = {locked['band']}")
    print(f"trim = {locked['trim']}")
    print(f"vint = {locked['vint']:.5f}")
    print(f"track_ppm = {locked['ppm']:.2f}")

    gains, gains_pp = loop_model.transfer_curve(trace, groups["jtf"], SWEEP_HZ)
    for freq, gain, gain_pp in zip(SWEEP_HZ, gains, gains_pp):
        print(f"jtf {freq / 1e6:.2f} MHz: {20 * np.log10(gain):6.2f} dB, peak-to-peak {20 * np.log10(gain_pp):6.2f} dB",
              file=sys.stderr)
    print(f"f3db_mhz = {transfer.corner(SWEEP_HZ, gains) / 1e6:.4f}")
    print(f"f3db_pp_mhz = {transfer.corner(SWEEP_HZ, gains_pp) / 1e6:.4f}")
    print(f"peaking_db = {transfer.peaking_db(gains):.4f}")

    settle, direction = loop_model.settling(trace, groups["step"], 0.5)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_direction = {direction}")

    rising = loop_model.ramp(trace, 51, 0.3)
    falling = loop_model.ramp(trace, 53, -0.3)
    mean, offset = slew.slew_pair(rising, falling)
    print(f"slew_muis = {mean / 1e6:.4f}")
    print(f"slew_offset_muis = {offset / 1e6:.4f}")

    pathological_figures(segments, groups)
    late_figures(segments, result.kicks, groups["late"])
    return locked["band"]


def pathological_figures(segments, groups):
    full = [segments[n] for n in groups["full"]]
    print(f"path_slips = {sum(line['slips'] for line in full)}")
    print(f"path_worst_ui = {max(line['worst_ui'] for line in full):.4f}")

    for name in ("service", "acquire"):
        for ppm, case in groups[name]:
            per_line = ", ".join(f"{segments[n]['slips']} ({segments[n]['worst_ui']:.3f} UI)" for n in case)
            print(f"{name} from {ppm:+g} ppm: slips per line {per_line}", file=sys.stderr)
    service = [segments[n] for _, case in groups["service"] for n in case]
    print(f"service_slips = {sum(line['slips'] for line in service)}")
    print(f"service_worst_ui = {max(line['worst_ui'] for line in service):.4f}")

    acquire = [case for _, case in groups["acquire"]]
    print(f"acquire_first_slips = {sum(segments[case[0]]['slips'] for case in acquire)}")
    later = [segments[n] for case in acquire for n in case[1:]]
    print(f"acquire_later_slips = {sum(line['slips'] for line in later)}")
    print(f"acquire_unlocked_lines = {sum(not held(line) for line in later)}")
    print(f"acquire_worst_ui = {max(line['worst_ui'] for line in later):.4f}")


def late_figures(segments, kicks, late):
    passed = True
    for kind, cases in late.items():
        for first_id, ppm in cases:
            hold, arrival, settled = (segments[first_id + n] for n in (1, 2, 3))
            moved = kicks.get(first_id + 1, {"ppm": float("nan")})["ppm"]
            print(f"late data, {kind} to {moved:+.1f} ppm: {hold['drops']} drops in the hold, arrival "
                  f"{arrival['slips']} slips, locked {settled['slips']} slips, cal_done "
                  f"{hold['cal_done']}{arrival['cal_done']}{settled['cal_done']}", file=sys.stderr)
            # Data must find the loop tracking and keep it there; beyond the watch the pull must have run.
            passed &= hold["cal_done"] == 1 and arrival["drops"] == 0 and arrival["cal_done"] == 1
            passed &= held(settled)
            if kind == "kick":
                passed &= hold["drops"] >= 1
            if kind == "arrival":
                passed &= segments[first_id]["drops"] == 0 and hold["drops"] == 0
    leak = late["leak"][0][0] + 1
    print(f"late_drift_ppm = {kicks[leak]['ppm']:.1f}")
    print(f"late_cal_drops = {min(segments[first_id + 1]['drops'] for first_id, _ in late['kick'])}")
    print(f"late_slips = {sum(segments[first_id + 3]['slips'] for cases in late.values() for first_id, _ in cases)}")
    print(f"late_locked = {int(passed)}")


def moved(corner, binary, band, new_temp):
    """Calibrate at the corner, then move the circuit to the other temperature over MOVE_S with data
    present and band and trim kept, and sweep the jitter transfer there; the band calibrated at the
    corner has its tuning curve measured at the new temperature."""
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
        main()
    except (MeasureError, SpiceError, loop_model.ModelError) as error:
        sys.exit(f"error: {error}")
