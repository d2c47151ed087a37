"""Build and run the real-number loop model: its parameter file, schedule, bits and trace."""

import re
import subprocess
from dataclasses import dataclass, astuple
from pathlib import Path

import numpy as np

from scripts import pattern, slew, transfer
from scripts.phase import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "model" / "loop_model.sv"]
F_VCO = 742.5e6

# the model's grids, as in loop_model.sv
GRID = np.round(0.30 + 0.05 * np.arange(23), 4)
BANDS = 16
TRIMS = 32
SCRAMBLED_BITS = 1 << 18
CHECK_FIELD_FIRST = 400
CHECK_FIELD_LINES = 4


class ModelError(RuntimeError):
    pass


# The one binary that every bench and make target runs, built by `make model` before them
BINARY = ROOT / "build" / "model_bin" / "obj" / "Vloop_model"


def prebuilt():
    """The binary that `make model` built, refused when it is missing or older than a source."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing: run make model first")
    built = BINARY.stat().st_mtime
    stale = [str(source) for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise ModelError(f"{BINARY} is older than {', '.join(stale)}: run make model")
    return BINARY


def build(folder):
    """Verilate the model and the FSM into folder/obj; returns the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--top-module", "loop_model",
               "--Mdir", str(objects), "-j", "1", "-CFLAGS", "-O2", *map(str, SOURCES)]
    log = folder / "verilator.log"
    with open(log, "w") as out:
        code = subprocess.call(command, stdout=out, stderr=subprocess.STDOUT)
    binary = objects / "Vloop_model"
    if code != 0 or not binary.exists():
        raise ModelError(f"verilator failed, see {log}")
    return binary


# ------------------------------------------------------------------------------------------------
# parameters

def _resample(points, values, grid=GRID):
    """Piecewise-linear through the points, extended by the end segments."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(points)
    points, values = points[order], values[order]
    if len(points) < 2:
        raise ModelError("a table needs two or more points")
    out = np.interp(grid, points, values)
    low, high = grid < points[0], grid > points[-1]
    out[low] = values[0] + (grid[low] - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    out[high] = values[-1] + (grid[high] - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return out


def frequency_grid(params):
    """ln f on the grid for every band: each band's measured frequency at the preset's vctrl, with
    the shape of ln f against vctrl taken from the measured curves, interpolated between the curve
    bands by code."""
    curves = {}
    for band, vctrl, freq in params["vco_curve"]:
        curves.setdefault(int(band), []).append((vctrl, np.log(freq)))
    if not curves:
        raise ModelError("no VCO curve")
    shapes = {band: _resample(*zip(*sorted(points))) for band, points in curves.items()}
    curve_bands = sorted(shapes)
    at_preset = {int(band): (vctrl, np.log(freq)) for band, vctrl, freq in params["vco_band"]}
    if sorted(at_preset) != list(range(BANDS)):
        raise ModelError("the band table must hold every band")
    table = np.empty((BANDS, len(GRID)))
    for band in range(BANDS):
        if band <= curve_bands[0]:
            shape = shapes[curve_bands[0]]
        elif band >= curve_bands[-1]:
            shape = shapes[curve_bands[-1]]
        else:
            upper = next(b for b in curve_bands if b >= band)
            lower = max(b for b in curve_bands if b <= band)
            share = 0.0 if upper == lower else (band - lower) / (upper - lower)
            shape = shapes[lower] + share * (shapes[upper] - shapes[lower])
        vctrl, ln_freq = at_preset[band]
        table[band] = shape - np.interp(vctrl, GRID, shape) + ln_freq
    return table


def pump_grids(params):
    """vctrl - vint for idle, forced up and forced down, on the vint grid for every trim code."""
    out = {"idle": np.empty((TRIMS, len(GRID))), "step_up": np.empty((TRIMS, len(GRID))),
           "step_down": np.empty((TRIMS, len(GRID)))}
    records = params["step"]
    for code in range(TRIMS):
        rows = sorted((r for r in records if int(r["trim"]) == code), key=lambda r: r["vint"])
        if len(rows) < 2:
            raise ModelError(f"pump step at trim {code}: {len(rows)} points")
        vint = [r["vint"] for r in rows]
        out["idle"][code] = _resample(vint, [r["idle"] for r in rows])
        out["step_up"][code] = _resample(vint, [r["up"] for r in rows])
        out["step_down"][code] = _resample(vint, [r["down"] for r in rows])
    return out


def write_parameters(params, path):
    """The model's parameter file, one `name index value` a line."""
    lines = []

    def put(name, values):
        lines.extend(f"{name} {n} {value:.9e}" for n, value in enumerate(np.ravel(values)))

    put("ln_freq", frequency_grid(params))
    for name, table in pump_grids(params).items():
        put(name, table)
    up = np.zeros(TRIMS)
    down = np.zeros(TRIMS)
    for row in params["iint"]:
        up[int(row["trim"])] = row["up"]
        down[int(row["trim"])] = -row["down"]
    if np.any(up < 0) or np.any(down < 0):
        raise ModelError("an integral current has the wrong sign")
    put("int_up", up)
    put("int_down", down)
    put("leak", _resample(*zip(*params["leak"])))
    put("cint", [params["cint_f"]])
    put("vmid", [params["vmid_v"]])
    put("preset_ohm", [params["preset_ohm"]])
    put("latency", [params["latency_s"]])
    put("width", [params["decision_width_s"]])
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------------
# schedule

NONE, SCRAMBLED, PATHOLOGICAL, LINES = 0, 1, 2, 3
STILL, SINE, STEP = 0, 1, 2


@dataclass
class Segment:
    id: int
    duration: float
    data: int = SCRAMBLED
    modulation: int = STILL
    amplitude: float = 0.0
    modulation_hz: float = 0.0
    alpha_end: float = -1.0
    offset_ppm: float = 0.0
    leak_seconds: float = 0.0
    trace: int = 0
    enable_decision: int = -1
    stop_on_done: int = 0

    def line(self):
        return " ".join(f"{v:.9g}" if isinstance(v, float) else str(v) for v in astuple(self))


SEGMENT_LINE = re.compile(
    r"^segment (\d+) time ([\d.eE+-]+) us band (\d+) trim (\d+) vint ([\d.eE+-]+) ppm ([\d.eE+-]+) "
    r"cal_done (\d) slips (\d+) worst_ui ([\d.eE+-]+) drops (\d+)$")
KICK_LINE = re.compile(r"^kick (\d+) vint ([\d.eE+-]+) to ([\d.eE+-]+) ppm ([\d.eE+-]+)$")
STATE_LINE = re.compile(r"^state ([\d.eE+-]+) us (\S+) band (\d+) trim (\d+) vint ([\d.eE+-]+) ppm ([\d.eE+-]+|nan|-?inf)$")


def write_bits(path, bits):
    Path(path).write_text("\n".join(str(int(b)) for b in bits) + "\n")


@dataclass
class Result:
    segments: dict
    kicks: dict
    states: list
    log: str


def run(binary, folder, name, schedule, parameters, moved=None, trace=False):
    """Run the model on a schedule of segments; returns each segment's summary and the FSM's steps."""
    folder = Path(folder)
    bits = folder / "bits.txt"
    if not bits.exists():
        write_bits(bits, pattern.line_bits(scrambled=SCRAMBLED_BITS, stretch=0))
    lines = folder / "lines.txt"
    if not lines.exists():
        write_bits(lines, pattern.check_field_lines(CHECK_FIELD_FIRST, CHECK_FIELD_LINES))
    plan = folder / f"{name}.schedule"
    plan.write_text("\n".join(segment.line() for segment in schedule) + "\n")
    arguments = [str(binary), f"+params={parameters}", f"+bits={bits}", f"+lines={lines}",
                 f"+schedule={plan}"]
    if moved:
        arguments.append(f"+moved={moved}")
    if trace:
        arguments.append(f"+trace={folder / (name + '.trace')}")
    completed = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    if completed.returncode != 0:
        raise ModelError(f"model run {name} failed (exit {completed.returncode}), see {name}.log")
    segments, kicks, states = {}, {}, []
    for text in log.splitlines():
        match = SEGMENT_LINE.match(text)
        if match:
            values = match.groups()
            segments[int(values[0])] = dict(
                time_us=float(values[1]), band=int(values[2]), trim=int(values[3]), vint=float(values[4]),
                ppm=float(values[5]), cal_done=int(values[6]), slips=int(values[7]),
                worst_ui=float(values[8]), drops=int(values[9]))
        match = KICK_LINE.match(text)
        if match:
            kicks[int(match.group(1))] = dict(vint_before=float(match.group(2)), vint=float(match.group(3)),
                                              ppm=float(match.group(4)))
        match = STATE_LINE.match(text)
        if match:
            states.append((float(match.group(1)), match.group(2), int(match.group(3)), int(match.group(4)),
                           float(match.group(5)), float(match.group(6))))
    missing = [segment.id for segment in schedule if segment.id not in segments]
    if missing:
        raise ModelError(f"model run {name}: no summary for segments {missing}")
    return Result(segments, kicks, states, log)


# ------------------------------------------------------------------------------------------------
# calibration for the transistor runs

TRACK_S = 40e-6
CAL_LIMIT_S = 40e-3
STEP_SEGMENT_S = 3e-6
RESTING_S = 5e-6


SWEEP_HZ = [0.1e6, 0.2e6, 0.4e6, 0.6e6, 0.8e6, 1.0e6, 1.2e6, 1.4e6, 1.6e6, 1.8e6, 2.0e6, 2.4e6, 3.0e6, 4.0e6]
JTF_AMPLITUDE_PP = 0.2


def sweep_hz(amplitude_pp=JTF_AMPLITUDE_PP):
    """The jitter-transfer grid for an input amplitude (UI p-p). A slew-limited loop's corner moves
    as one over the amplitude, so the grid moves with it; at 0.2 UI p-p it is SWEEP_HZ itself."""
    if not amplitude_pp > 0:
        raise ModelError(f"input jitter amplitude {amplitude_pp} UI p-p is not positive")
    return [freq * JTF_AMPLITUDE_PP / amplitude_pp for freq in SWEEP_HZ]


SETTLE_PERIODS = 3
FIT_PERIODS = 12


def sweep_segments(first_id, frequencies, amplitude_ui=JTF_AMPLITUDE_PP / 2, trace_every=2):
    segments = []
    for n, freq in enumerate(frequencies):
        periods = SETTLE_PERIODS + FIT_PERIODS
        segments.append(Segment(first_id + n, periods / freq, modulation=SINE, amplitude=amplitude_ui,
                                modulation_hz=freq, trace=trace_every))
    return segments


def transfer_curve(trace, first_id, frequencies):
    """Fundamental and peak-to-peak gain at each modulation frequency, after the settling periods."""
    gains, gains_pp = [], []
    for n, freq in enumerate(frequencies):
        rows = trace[trace[:, 3] == first_id + n]
        keep = rows[:, 0] >= rows[0, 0] + SETTLE_PERIODS / freq
        time, phase_in, phase_out = rows[keep, 0], rows[keep, 1], rows[keep, 2]
        gains.append(transfer.gain(time, phase_in, phase_out, freq))
        gains_pp.append(transfer.peak_to_peak_gain(time, phase_in, phase_out, freq))
    return np.array(gains), np.array(gains_pp)


def settling(trace, segment_id, step_ui, tolerance=0.05):
    """Time for the phase error to stay within the tolerance after a step, modulo one UI, and the
    way the recovered clock went (+1 with the step, -1 against it)."""
    before = trace[trace[:, 3] == segment_id - 1]
    rows = trace[trace[:, 3] == segment_id]
    if len(before) < 100 or len(rows) < 100:
        raise MeasureError("too little trace around the step")
    offset = np.mean(before[-200:, 2] - before[-200:, 1])
    error = rows[:, 2] - rows[:, 1] - offset
    wrapped = (error + 0.5) % 1.0 - 0.5
    outside = np.nonzero(np.abs(wrapped) > tolerance)[0]
    if len(outside) and outside[-1] == len(rows) - 1:
        raise MeasureError("the phase had not settled by the end of the step segment")
    settle = 0.0 if not len(outside) else rows[outside[-1] + 1, 0] - rows[0, 0]
    moved = rows[-1, 2] - before[-1, 2]
    direction = 1 if moved * step_ui > 0 else -1
    return settle, direction


def figure_schedule(jtf_first, step_first, step_ui=0.5):
    """Calibration, tracking, the jitter-transfer sweep at 0.2 UI p-p, then a phase step after a
    rest: the model bench's figures and make step share this history."""
    schedule = calibration_schedule() + sweep_segments(jtf_first, SWEEP_HZ)
    return schedule + [Segment(step_first - 1, RESTING_S, trace=1),
                       Segment(step_first, STEP_SEGMENT_S, modulation=STEP, amplitude=step_ui, trace=1)]


def calibration_schedule():
    """Calibration from reset, stopped when cal_done rises, then tracking for several integral time
    constants on scrambled data."""
    return [Segment(0, CAL_LIMIT_S, stop_on_done=1), Segment(1, TRACK_S, trace=8)]


def slew_schedule(first_id, step_ui=0.3):
    """A rising and a falling step of the input phase, each after a rest, as the transistor bench."""
    return [Segment(first_id, RESTING_S, trace=1),
            Segment(first_id + 1, STEP_SEGMENT_S, modulation=STEP, amplitude=step_ui, trace=1),
            Segment(first_id + 2, RESTING_S, trace=1),
            Segment(first_id + 3, STEP_SEGMENT_S, modulation=STEP, amplitude=-step_ui, trace=1)]


def ppm_per_volt(parameters, band, vint):
    """Slope of the free-running frequency against vint on one band, from the model's tables."""
    table = frequency_grid(parameters)[band]
    idle = pump_grids(parameters)["idle"]
    code = 16
    low, high = vint - 0.01, vint + 0.01
    f_low = np.interp(low + np.interp(low, GRID, idle[code]), GRID, table)
    f_high = np.interp(high + np.interp(high, GRID, idle[code]), GRID, table)
    return (f_high - f_low) / (high - low) * 1e6


def read_trace(path):
    """The trace as rows of time, input phase, output phase and segment."""
    columns = transfer.read_trace(path)
    if "segment" not in columns:
        raise MeasureError(f"{path} has no segment column")
    return np.column_stack([columns[name] for name in ("time", "phase_in", "phase_out", "segment")])


def ramp(trace, segment_id, step_ui):
    """Fitted slope (UI/s) of the recovered phase after the step in one segment."""
    before = trace[trace[:, 3] == segment_id - 1][-200:]
    rows = trace[trace[:, 3] == segment_id]
    if len(before) < 20 or len(rows) < 20:
        raise MeasureError(f"segment {segment_id}: too little trace around the step")
    time = np.concatenate([before[:, 0], rows[:, 0]])
    phase = np.concatenate([before[:, 2], rows[:, 2]])
    return slew.ramp_slope(time, phase, rows[0, 0], rows[-1, 0], step=step_ui)


def calibrate(folder, parameters, with_slew=False, binary=None):
    """Band, trim and vint after the model's calibration and tracking; with the slew of a rising and
    a falling 0.3 UI step when asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, folder / "params.txt")
    binary = binary or prebuilt()
    schedule = calibration_schedule() + (slew_schedule(10) if with_slew else [])
    result = run(binary, folder, "calibration", schedule, folder / "params.txt", trace=with_slew)
    if not result.segments[0]["cal_done"]:
        raise ModelError("the model's calibration did not finish")
    tracked = result.segments[1]
    if tracked["slips"]:
        raise ModelError(f"the model slipped {tracked['slips']} times while tracking after calibration")
    codes = dict(band=tracked["band"], trim=tracked["trim"], vint=tracked["vint"], ppm=tracked["ppm"],
                 ppm_per_volt=ppm_per_volt(parameters, tracked["band"], tracked["vint"]),
                 states=result.states)
    if with_slew:
        trace = read_trace(folder / "calibration.trace")
        codes["slew"], codes["slew_offset"] = slew.slew_pair(ramp(trace, 11, 0.3), ramp(trace, 13, -0.3))
    return codes


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] != ["build"] or len(sys.argv) != 3:
        sys.exit("usage: python3 -m scripts.loop_model build FOLDER")
    try:
        print(build(sys.argv[2]))
    except ModelError as error:
        sys.exit(f"error: {error}")
