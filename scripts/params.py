"""Parameters of the loop model, measured on transistor-level blocks at one corner."""

import argparse
import json
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import pattern, phase, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_VCO = 742.5e6

VCTRL_GRID = tuple(round(0.4 + 0.1 * n, 1) for n in range(10))
AMP_GRID = VCTRL_GRID
STEP_VINT = (0.6, 1.1)
LEAK_VINT = (0.5, 0.85, 1.2)
TRIMS = 32
BANDS = 16
MODES = ("idle", "up", "down")
AMP_TRIM = 16

PROBE_AMPS = 2e-6
AC_HZ = 1e6
CINT_NOMINAL = 4 * 50e-12
CINT_TOLERANCE = 0.2
LEAK_GMIN = 1e-15

# VCO frequency window: the ring starts up to 6 % fast from its operating point. The error
# halves every period at first, and when hot a tail of a few hundred ppm decays over about
# 5 ns, so edges before both 7 periods and 10 ns are skipped.
SETTLE_PERIODS = 7
SETTLE_TIME = 10e-9
WINDOW_PERIODS = 2
WINDOW_SPREAD = 5e-4
PROBE_STOP = 6e-9
RETRY_STOP = 40e-9
CHAIN_MARGIN = 1.04
CLOCK_LOADS = {"ck0": "55f", "ck90": "25f", "ck180": "35f", "ck270": "25f"}
# 7 ps steps read the ring 0 to 130 ppm slower than vco_tune's 5 ps and cost a fifth less.
VCO_STEP = "7p"
CHECK_STOP = 40e-9
CHECK_FROM = 20e-9

# detector run: data as the whole-circuit benches drive it
RIN = 100.0
CPIN = 0.3e-12
DIN_CM = 1.1
DIN_AMPLITUDE = 0.2
DIN_EDGE = 100e-12
TRANSITIONS = 8
# The edge clocks are fitted from 4 ns on; 12 ns leaves six edges a lane where 8 ns left two for
# ck270 on the slowest ring, at tt_1v80_27 moved to -40 C.
CLOCK_RUN = 12e-9
CLOCK_FIT_FROM = 4e-9
TRANSITION_SPACING = 2
TRANSITION_OFFSET = 1 / 8
LATENCY_CLEARANCE = 60e-12
# clk_buf's loads less the latches, which the detector now brings itself
DETECTOR_CLOCK_LOADS = {"ck0": "30f", "ck90": "10f", "ck180": "20f", "ck270": "10f"}
DECISION_LOAD = "10f"
DATA_LOAD = "5f"


# sweep codes

def sweep_code(trim, mode):
    """Sweep value that selects a trim code and a pump state; the half keeps floor() clear of
    rounding at the integers."""
    return 3 * trim + MODES.index(mode) + 0.5


def decode(value):
    if not math.isfinite(value):
        raise spice.SpiceError(f"sweep value {value} is no pump code")
    code = int(math.floor(value))
    if abs(value - code - 0.5) > 1e-6 or not 0 <= code < 3 * TRIMS:
        raise spice.SpiceError(f"sweep value {value} is no pump code")
    return code // 3, MODES[code % 3]


def code_sources(vdd):
    """Trim bits and forces decoded from v(code), so that one .dc sweep visits every state."""
    lines = []
    for bit in range(5):
        low, high = 3 * 2 ** bit, 3 * 2 ** (bit + 1)
        lines.append(f"btrim{bit} trim{bit} 0 v = {vdd} * (floor(v(code) / {low}) - 2 * floor(v(code) / {high}))")
    state = "(v(code) - 3 * floor(v(code) / 3))"
    lines.append(f"bforce_up force_up 0 v = abs({state} - 1.5) < 0.5 ? {vdd} : 0")
    lines.append(f"bforce_dn force_dn 0 v = abs({state} - 2.5) < 0.5 ? {vdd} : 0")
    return lines


# waveform measurements

def settled_frequency(time, volts, level, settle_periods=SETTLE_PERIODS, settle_time=SETTLE_TIME,
                      periods=WINDOW_PERIODS, spread=WINDOW_SPREAD):
    """Frequency over `periods` rising edges after the start-up has died away.

    Edges are skipped until both `settle_periods` have passed and the time has reached
    `settle_time`. The window's periods must agree within `spread`, or the ring has not settled."""
    edges = phase.crossings(time, volts, level, "rise")
    first = next((n for n, t in enumerate(edges) if n >= settle_periods and t >= settle_time), None)
    if first is None or first + periods >= len(edges):
        raise phase.MeasureError(f"{len(edges)} rising edges, too few after the settling time")
    window = edges[first:first + periods + 1]
    lengths = np.diff(window)
    if lengths.max() / lengths.min() - 1 > spread:
        raise phase.MeasureError(f"periods {lengths} differ by more than {spread:g}")
    return float(periods / (window[-1] - window[0]))


def first_crossing(time, volts, level, edge, after, before):
    times = phase.crossings(time, volts, level, edge)
    times = times[(times > after) & (times < before)]
    return float(times[0]) if len(times) else None


def decision_latency(time, wave, vdd, transitions, period, clearance=LATENCY_CLEARANCE):
    """Latency of each data transition that lies clear of every clock edge.

    A transition between ck0 and ck180 is lane A's, sampled by ck90, one between ck180 and the
    next ck0 is lane B's, sampled by ck270. It must make that lane decide up when it comes before
    the edge clock and down when it comes after, and nothing else in that lane. Returns records
    of lane, sign, offset from the edge clock, latency and the decision's width."""
    half = vdd / 2
    rises = {name: phase.crossings(time, wave[name], half, "rise") for name in ("ck0", "ck90", "ck180", "ck270")}
    clocks = np.sort(np.concatenate(list(rises.values())))
    records = []
    for when in transitions:
        if len(clocks) == 0 or np.min(np.abs(clocks - when)) < clearance:
            continue
        lane = None
        for name, edge_clock in (("a", "ck90"), ("b", "ck270")):
            edges = rises[edge_clock]
            near = edges[np.abs(edges - when) < period / 4] if len(edges) else edges
            if len(near) == 1:
                lane, sampled = name, float(near[0])
        if lane is None:
            continue
        sign = "up" if when < sampled else "dn"
        other = "dn" if sign == "up" else "up"
        rise = first_crossing(time, wave[f"{sign}_{lane}"], half, "rise", sampled, sampled + 3 * period)
        if rise is None:
            raise phase.MeasureError(f"no {sign}_{lane} decision after the transition at {when * 1e9:.3f} ns")
        fall = first_crossing(time, wave[f"{sign}_{lane}"], half, "fall", rise, rise + 3 * period)
        if fall is None:
            raise phase.MeasureError(f"{sign}_{lane} rose at {rise * 1e9:.3f} ns and stayed high")
        if first_crossing(time, wave[f"{other}_{lane}"], half, "rise", sampled, sampled + 3 * period) is not None:
            raise phase.MeasureError(f"lane {lane} decided both ways after {when * 1e9:.3f} ns")
        records.append({"lane": lane, "sign": sign, "offset_s": when - sampled,
                        "latency_s": rise - sampled, "width_s": fall - rise})
    return records


# ngspice runs

class Runner:
    """Decks run at most `jobs` at a time, each with the CPU time its ngspice used."""

    def __init__(self, folder, jobs, tag, temp):
        self.folder = Path(folder)
        self.tag = tag
        self.temp = temp
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.cpu = {}
        self.lock = threading.Lock()

    def path(self, name, suffix=".sp"):
        return self.folder / f"{self.tag}_{name}{suffix}"

    def header(self, title, header, netlist, *includes):
        lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
        lines += [f'.include "{ROOT / name}"' for name in includes]
        if self.temp is not None:
            lines.append(f".temp {self.temp:g}")
        return lines

    def submit(self, part, name, text):
        return self.pool.submit(self.run, part, self.path(name), text)

    def run(self, part, path, text):
        spice.write_deck(path, text)
        process, log = spice.start(path)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        return spice.finish(path, process, log)

    def table(self, name, columns):
        """A wrdata file of one sweep: the scale and the given number of vectors."""
        path = self.path(name, ".txt")
        if not path.exists():
            raise spice.SpiceError(f"{path.name} was not written")
        data = np.atleast_2d(np.loadtxt(path))
        if data.shape[1] != columns + 1 or not np.all(np.isfinite(data)):
            raise spice.SpiceError(f"{path.name} does not hold {columns} finite vectors")
        return data

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


# charge pump and loop filter

def pump_circuit(vdd, code, vint=None, int_en=0, int_hold=1, vmid_en=0, klu=True):
    """cp and loop_filter as in the core, static inputs from sources, trim and force from v(code)."""
    hold = f"vhold vint 0 dc {vint:.6f} ac 0" if vint is not None else "iprobe 0 vint dc 0"
    return [
        f"vsupply vdd 0 {vdd}",
        "ibias_src bias ibias 20u",
        f"vbias bias 0 {vdd}",
        "rvco vdd ibias_vco 20k",
        f"vcode code 0 {code}",
        *code_sources(vdd),
        "vup_a up_a 0 0", "vdn_a dn_a 0 0", "vup_b up_b 0 0", "vdn_b dn_b 0 0",
        f"vint_en int_en 0 {vdd * int_en}",
        "vpd_en pd_en 0 0",
        f"vint_hold int_hold 0 {vdd * int_hold}",
        f"vmid_en vmid_en 0 {vdd * vmid_en}",
        hold,
        "xcp vdd 0 ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold",
        "+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp",
        "xlf vdd 0 vctrl vref vint vmid_en loop_filter",
        ".options klu" if klu else "",
    ]


DRIVEN = {"vdd", "bias", "code", "vint", "up_a", "dn_a", "up_b", "dn_b", "int_en", "pd_en", "int_hold", "vmid_en",
          "force_up", "force_dn", *(f"trim{bit}" for bit in range(5))}


def analog_nodes(states, vdd, margin=0.05, spread=0.05):
    """Nodes that sit away from both rails and move less than `spread` between the given
    operating points, which differ in every trim bit and force; logic and switched nodes fail
    one test or the other, and the nodes that sources drive are left out."""
    names = set.intersection(*(set(values) for values in states))
    found = []
    for name in sorted(names):
        volts = [values[name] for values in states]
        if "#" in name or name in DRIVEN or max(volts) - min(volts) > spread:
            continue
        if margin < min(volts) and max(volts) < vdd - margin:
            found.append(name)
    if not found:
        raise spice.SpiceError("no analog node to start from")
    return found


def nodesets(names, values):
    """.nodeset lines that start every operating point from a solution in another state.

    Without a starting point the replica amplifiers defeat the direct Newton iteration, and
    ngspice falls back to gmin stepping for every point (about 0.3 s each); started near a
    solution, each converges in about 20 ms. Only the analog nodes are set, since a logic node
    set to the wrong level stops the direct iteration again. The solution does not depend on
    the starting point."""
    found = [f"v({name})={values[name]:.6f}" for name in names]
    return [("+ " if n else ".nodeset ") + " ".join(found[n:n + 6]) for n in range(0, len(found), 6)]


def node_file(runner, name):
    path = runner.path(name, ".txt")
    if not path.exists():
        raise spice.SpiceError(f"{path.name} was not written")
    values = spice.read_values(path.read_text())
    if "vint" not in values or "vref" not in values:
        raise spice.SpiceError(f"{path.name} holds no operating point")
    return values


def preset_deck(runner, header, netlist, vdd):
    """vint on the preset alone, and the preset's resistance from a current into vint."""
    lines = runner.header("vint preset with the pump idle", header, netlist)
    lines += pump_circuit(vdd, sweep_code(AMP_TRIM, "idle"), vmid_en=1)
    lines += [".control",
              "op",
              f"print all > {runner.path('preset_nodes', '.txt').name}",
              "let vmid_v = v(vint)",
              "let vref_v = v(vref)",
              "print vmid_v vref_v",
              f"alter iprobe dc={PROBE_AMPS:g}",
              "op",
              "let vint_high = v(vint)",
              "print vint_high",
              f"alter iprobe dc={-PROBE_AMPS:g}",
              "op",
              "let vint_low = v(vint)",
              "print vint_low",
              "alter iprobe dc=0",
              f"alter vcode dc={sweep_code(TRIMS // 2 - 1, 'up')}",
              "op",
              f"print all > {runner.path('preset_up', '.txt').name}",
              f"alter vcode dc={sweep_code(TRIMS // 2 - 1, 'down')}",
              "op",
              f"print all > {runner.path('preset_down', '.txt').name}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def amp_deck(runner, header, netlist, vdd):
    """Operating points over the vint grid with the pump idle at trim 16; each is also the
    starting point of the step sweeps at that vint."""
    lines = runner.header("replica amplifier follow", header, netlist)
    lines += pump_circuit(vdd, sweep_code(AMP_TRIM, "idle"), vint=AMP_GRID[0])
    lines.append(".control")
    for n, vint in enumerate(AMP_GRID):
        lines += [f"alter vhold dc={vint:.6f}", "op", f"print all > {runner.path(f'amp_{n:02d}', '.txt').name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(runner, header, netlist, vdd, n, vint, start):
    """vctrl - vint in every pump state at one vint."""
    lines = runner.header(f"proportional step at vint {vint:.4f} V", header, netlist)
    lines += pump_circuit(vdd, sweep_code(AMP_TRIM, "idle"), vint=vint)
    lines += nodesets(*start)
    lines += [".control", "set wr_singlescale",
              f"dc vcode 0.5 {3 * TRIMS - 0.5} 1",
              "let step = v(vctrl) - v(vint)",
              f"wrdata {runner.path(f'step{n}', '.txt').name} step",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integral_deck(runner, header, netlist, vdd, vmid, start):
    """Current into vint in every pump state with the integral path enabled, then C at vint."""
    lines = runner.header("integral current and C_int", header, netlist)
    lines += pump_circuit(vdd, sweep_code(AMP_TRIM, "idle"), vint=vmid, int_en=1, int_hold=0)
    lines += nodesets(*start)
    lines += [".control", "set wr_singlescale",
              f"dc vcode 0.5 {3 * TRIMS - 0.5} 1",
              "let charge = i(vhold)",
              f"wrdata {runner.path('iint', '.txt').name} charge",
              "alter vhold ac=1",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "let cint_f = mag(i(vhold)) / (2 * pi * real(frequency))",
              "let cint_q = abs(real(i(vhold)) / imag(i(vhold)))",
              "print cint_f cint_q",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(runner, header, netlist, vdd):
    """Current into vint with every path off and the integral hold on."""
    lines = runner.header("leakage into vint with every path off", header, netlist)
    # KLU loses the operating point at this gmin at ss_1v62_m40, so the default solver is used.
    lines += pump_circuit(vdd, sweep_code(AMP_TRIM, "idle"), vint=LEAK_VINT[0], klu=False)
    # The default gmin of 1 pS across every junction would add about 1 pA a device.
    lines += [f".option gmin={LEAK_GMIN:g}", ".control", "set wr_singlescale",
              f"dc vhold {LEAK_VINT[0]} {LEAK_VINT[-1]} {LEAK_VINT[1] - LEAK_VINT[0]:.4f}",
              "let charge = i(vhold)",
              "let follow = v(vref) - v(vint)",
              f"wrdata {runner.path('leak', '.txt').name} charge follow",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_states(data, name):
    """Rows of a pump-code sweep as {(trim, mode): value}, every state present exactly once."""
    states = {}
    for value, result in data:
        states[decode(value)] = float(result)
    if len(states) != 3 * TRIMS or len(data) != 3 * TRIMS:
        raise spice.SpiceError(f"{name}: {len(data)} points for {3 * TRIMS} pump states")
    return states


def check_grid(data, grid, name):
    if len(data) != len(grid) or np.max(np.abs(data[:, 0] - np.asarray(grid))) > 1e-6:
        raise spice.SpiceError(f"{name}: sweep points {data[:, 0]} are not {grid}")


# VCO

def vco_circuit(vdd, vctrl, band, loads):
    # bias as in the core: the bench's 20 uA into the pump's master, and its copy into the VCO
    lines = [f"vsup vdd 0 {vdd}", f"vctl vctrl 0 {vctrl:.6f}", "ibias_src vdd ibias_in 20u",
             "xbias 0 ibias_in ibias cp_bias"]
    lines += [f"vb{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    lines += ["xvco vdd 0 vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 vco",
              "xbuf vdd 0 p1 n1 p2 n2 p3 n3 p4 n4 ck0 ck90 ck180 ck270 clk_buf"]
    lines += [f"cload{name[2:]} {name} 0 {value}" for name, value in loads.items()]
    lines += [f".ic v(p1)=0 v(n1)={vdd}", ".options klu"]
    return lines


def chain_deck(runner, header, netlist, vdd, name, points, stop=None, step=VCO_STEP):
    """One ngspice run for a list of (band, vctrl) points in rising frequency, each from its own
    operating point. Each run's length comes from the period of the one before, so the first
    gets a short probe run unless a fixed stop is given."""
    half = vdd / 2
    lines = runner.header(f"VCO frequency, {name}", header, netlist)
    lines += vco_circuit(vdd, points[0][1], points[0][0], CLOCK_LOADS)
    lines += [".control", "save ck0", "set wr_singlescale"]
    if stop is None:
        lines += [f"tran 5p {PROBE_STOP:g} 0 {step}",
                  *period_lines(half, 2, 3, f"{RETRY_STOP:g}"),
                  "destroy all"]
    else:
        lines.append(f'set tstop = "{stop:g}"')
    for n, (band, vctrl) in enumerate(points):
        lines += [f"* band {band}, vctrl {vctrl:.4f} V",
                  f"alter vctl dc={vctrl:.6f}"]
        lines += [f"alter vb{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"tran 5p $tstop 0 {step}",
                  f"wrdata {runner.path(f'{name}_{n:02d}', '.txt').name} v(ck0)"]
        if stop is None:
            lines += period_lines(half, SETTLE_PERIODS, SETTLE_PERIODS + WINDOW_PERIODS, "$tstop")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def period_lines(half, first, last, fallback):
    """Set $tstop for the next run from this run's period; a failed meas leaves it as it was."""
    return [
        "let t_a = -1",
        "let t_b = -1",
        f"meas tran t_a when v(ck0)={half:.4f} rise={first}",
        f"meas tran t_b when v(ck0)={half:.4f} rise={last}",
        f'set tstop = "{fallback}"',
        "if (t_a gt 0) & (t_b gt t_a)",
        f"  let period = (t_b - t_a) / {last - first}",
        f"  let settle = {SETTLE_PERIODS} * period",
        f"  if settle lt {SETTLE_TIME:g}",
        f"    let settle = {SETTLE_TIME:g}",
        "  end",
        f"  let next = (settle + {WINDOW_PERIODS + 1.5} * period) * {CHAIN_MARGIN}",
        '  set tstop = "$&next"',
        "end",
    ]


def chain_frequencies(runner, name, points, vdd):
    """Frequencies of a chain's points; None where the run was too short."""
    found = []
    for n in range(len(points)):
        if not runner.path(f"{name}_{n:02d}", ".txt").exists():
            found.append(None)
            continue
        data = runner.table(f"{name}_{n:02d}", 1)
        try:
            found.append(settled_frequency(data[:, 0], data[:, 1], vdd / 2))
        except phase.MeasureError:
            found.append(None)
    return found


def vco_table(runner, header, netlist, vdd, part, name, points):
    """Run a chain, rerun any point whose run was too short or stopped at a fixed length, return
    [band, vctrl, freq] rows in the order of the points.

    A chain can stop with "timestep too small" part way (seen on band 7 at 1.3 V and 85 C, and at
    -40 C), which ends the run; the retry takes the points left over with 5 ps steps in place of 7 ps,
    so the time steps fall elsewhere."""
    stopped = False
    try:
        runner.run(part, runner.path(name), chain_deck(runner, header, netlist, vdd, name, points))
    except spice.SpiceError as error:
        if "timestep too small" not in str(error):
            raise
        stopped = True
    freqs = chain_frequencies(runner, name, points, vdd)
    if stopped:
        # the last table written holds the run that stopped, cut short
        written = [n for n, point in enumerate(points) if runner.path(f"{name}_{n:02d}", ".txt").exists()]
        for n in range(written[-1] if written else 0, len(points)):
            freqs[n] = None
    missing = [point for point, freq in zip(points, freqs) if freq is None]
    if missing:
        retry = f"{name}_retry"
        runner.run(part, runner.path(retry),
                   chain_deck(runner, header, netlist, vdd, retry, missing, RETRY_STOP, step="5p"))
        for point, freq in zip(missing, chain_frequencies(runner, retry, missing, vdd)):
            if freq is None:
                raise spice.SpiceError(f"{name}: no settled frequency at band {point[0]}, vctrl {point[1]:.3f} V")
            freqs[points.index(point)] = freq
    return [[band, vctrl, freq] for (band, vctrl), freq in zip(points, freqs)]


def single_runs(header, netlist, folder, vdd, points, temp=None, jobs=2, tag="single"):
    """Frequency at each (band, vctrl) from its own 40 ns run with vco_tune's 5 ps steps, read
    after 20 ns; the reference that the short runs of measure() are checked against."""
    runner = Runner(folder, jobs, tag, temp)
    futures = []
    for n, (band, vctrl) in enumerate(points):
        lines = runner.header(f"VCO frequency, band {band}, vctrl {vctrl:.4f} V", header, netlist)
        lines += vco_circuit(vdd, vctrl, band, CLOCK_LOADS)
        lines += [".control", "save ck0", f"tran 5p {CHECK_STOP:g} 0 5p", "set wr_singlescale",
                  f"wrdata {runner.path(f'{n:02d}', '.txt').name} v(ck0)", ".endc", ".end"]
        futures.append(runner.submit("check", f"{n:02d}", "\n".join(lines) + "\n"))
    try:
        found = []
        for n, future in enumerate(futures):
            future.result()
            data = runner.table(f"{n:02d}", 1)
            edges = phase.crossings(data[:, 0], data[:, 1], vdd / 2, "rise")
            found.append(phase.mean_frequency(edges[edges > CHECK_FROM]))
        return found
    finally:
        runner.close()


# detector latency

def transition_times(edges90, edges270, start, count=TRANSITIONS, fit_from=CLOCK_FIT_FROM):
    """Data transitions an eighth of a period before and after the edge clocks, in the order
    lane A up, lane B up, lane A down, lane B down, two periods apart from `start` on.

    The edge clocks are extrapolated from lines fitted through their rising edges after
    `fit_from`. Returns (time, lane, sign) at the pins."""
    fits = {}
    for lane, edges in (("a", edges90), ("b", edges270)):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges >= fit_from]
        if len(edges) < 3:
            raise phase.MeasureError(f"{len(edges)} edge-clock edges to fit for lane {lane}")
        slope, offset = np.polyfit(np.arange(len(edges)), edges, 1)
        fits[lane] = (offset, slope)
    period = (fits["a"][1] + fits["b"][1]) / 2
    found = []
    for n in range(count):
        lane = "ab"[n % 2]
        sign = ("up", "dn")[(n // 2) % 2]
        offset, slope = fits[lane]
        edge_index = math.ceil((start + TRANSITION_SPACING * n * period - offset) / slope)
        edge = offset + edge_index * slope
        found.append((edge + (-1 if sign == "up" else 1) * TRANSITION_OFFSET * period, lane, sign))
    return found, period


def latency_deck(runner, header, netlist, vdd, band, vctrl, name, stop, transitions=()):
    """VCO, clock buffer and detector; data from 100 ohm with 0.3 pF at each pin, toggled at the
    given pin times (the source leads by the pins' RC)."""
    high, low = DIN_CM + DIN_AMPLITUDE, DIN_CM - DIN_AMPLITUDE
    positive, level = [(0.0, low)], low
    for when in transitions:
        new = high if level == low else low
        middle = when - RIN * CPIN
        positive += [(middle - DIN_EDGE / 2, level), (middle + DIN_EDGE / 2, new)]
        level = new
    positive.append((stop, level))
    negative = [(t, 2 * DIN_CM - v) for t, v in positive]
    lines = runner.header("detector latency", header, netlist, "cells/bbpd.spice")
    lines += vco_circuit(vdd, vctrl, band, DETECTOR_CLOCK_LOADS)
    lines += [
        "xbbpd vdd 0 din_p din_n ck0 ck90 ck180 ck270 up_a dn_a up_b dn_b d_a d_b bbpd",
        *[f"c{name} {name} 0 {DECISION_LOAD}" for name in ("up_a", "dn_a", "up_b", "dn_b")],
        f"cd_a d_a 0 {DATA_LOAD}", f"cd_b d_b 0 {DATA_LOAD}",
        "vdin_p src_p 0 pwl", pattern.pwl_text(positive),
        "vdin_n src_n 0 pwl", pattern.pwl_text(negative),
        f"rsrc_p src_p din_p {RIN}", f"rsrc_n src_n din_n {RIN}",
        f"cpin_p din_p 0 {CPIN}", f"cpin_n din_n 0 {CPIN}",
    ]
    vectors = "v(ck0) v(ck90) v(ck180) v(ck270) v(din_p) v(din_n) v(up_a) v(dn_a) v(up_b) v(dn_b)"
    # Steps of up to 20 ps move the latency by about 1.5 ps against 10 ps and save a third.
    lines += [".control", f"save {vectors.replace('v(', '').replace(')', '')}",
              f"tran 5p {stop:.4e} 0 20p", "set wr_singlescale",
              f"wrdata {runner.path(name, '.txt').name} {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


LATENCY_VECTORS = ("ck0", "ck90", "ck180", "ck270", "din_p", "din_n", "up_a", "dn_a", "up_b", "dn_b")


def latency_waves(runner, name):
    data = runner.table(name, len(LATENCY_VECTORS))
    return data[:, 0], {vector: data[:, n + 1] for n, vector in enumerate(LATENCY_VECTORS)}


def latency(runner, header, netlist, vdd, band, vctrl):
    """Two runs of the same deck: the first, with the data still, gives the edge clocks; the
    second places the transitions an eighth of a period from them, where every latch decides
    cleanly, and reads the decisions."""
    runner.run("latency", runner.path("clocks"), latency_deck(runner, header, netlist, vdd, band, vctrl,
                                                               "clocks", CLOCK_RUN))
    time, wave = latency_waves(runner, "clocks")
    try:
        placed, period = transition_times(phase.crossings(time, wave["ck90"], vdd / 2, "rise"),
                                          phase.crossings(time, wave["ck270"], vdd / 2, "rise"), CLOCK_RUN)
    except phase.MeasureError as error:
        raise spice.SpiceError(f"latency: {error}") from error
    times = [when for when, _, _ in placed]
    stop = times[-1] + 3 * period
    runner.run("latency", runner.path("latency"), latency_deck(runner, header, netlist, vdd, band, vctrl,
                                                                "latency", stop, times))
    time, wave = latency_waves(runner, "latency")

    crossings = np.sort(np.concatenate([phase.crossings(time, wave["din_p"] - wave["din_n"], 0.0, edge)
                                        for edge in ("rise", "fall")]))
    if len(crossings) != TRANSITIONS:
        raise spice.SpiceError(f"latency: {len(crossings)} data transitions at the pins, {TRANSITIONS} sent")
    # The latches start from an operating point, so the first cycles may carry a decision.
    flushed = 3 * period
    decided = sum(len([t for t in phase.crossings(time, wave[name], vdd / 2, "rise") if t > flushed])
                  for name in ("up_a", "dn_a", "up_b", "dn_b"))
    if decided != TRANSITIONS:
        raise spice.SpiceError(f"latency: {decided} decisions for {TRANSITIONS} data transitions")
    try:
        records = decision_latency(time, wave, vdd, crossings, period)
    except phase.MeasureError as error:
        raise spice.SpiceError(f"latency: {error}") from error
    expected = [(lane, sign) for _, lane, sign in placed]
    if [(r["lane"], r["sign"]) for r in records] != expected:
        raise spice.SpiceError(f"latency: decisions {records} where {expected} were placed")
    lanes = {lane: [r["latency_s"] for r in records if r["lane"] == lane] for lane in ("a", "b")}
    return {
        "latency_s": float(np.mean([np.mean(values) for values in lanes.values()])),
        "latency_lane": {lane: float(np.mean(values)) for lane, values in lanes.items()},
        "decision_width_s": float(np.mean([r["width_s"] for r in records])),
        "latency_period_s": float(period),
        "latency_events": [{key: (round(value, 15) if isinstance(value, float) else value)
                            for key, value in r.items()} for r in records],
    }


# measurement

def corner_temperature(header):
    """The .temp that a corner's header sets; it must set exactly one."""
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise spice.SpiceError(f"{header}: {len(found)} .temp lines")
    return float(found[0])


def measure(header, netlist, folder, vdd, temp=None, bands_curve=(4, 8, 12), vctrl_grid=VCTRL_GRID,
            jobs=2, tag="p"):
    """Every parameter of the loop model at one corner, as doc/model_parameters.md lists them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    vctrl_grid = tuple(float(v) for v in vctrl_grid)
    temp = None if temp is None else float(temp)
    runner = Runner(folder, jobs, tag, temp)
    try:
        return collect(runner, header, netlist, float(vdd), corner_temperature(header) if temp is None else temp,
                       tuple(bands_curve), vctrl_grid)
    finally:
        runner.close()


def collect(runner, header, netlist, vdd, temp, bands_curve, vctrl_grid):
    preset = runner.submit("pump", "preset", preset_deck(runner, header, netlist, vdd))
    amp = runner.submit("pump", "amp", amp_deck(runner, header, netlist, vdd))
    leak = runner.submit("pump", "leak", leak_deck(runner, header, netlist, vdd))

    vmid, vref_preset, high, low = spice.need(preset.result(), "vmid_v", "vref_v", "vint_high", "vint_low",
                                              where="preset")
    preset_ohm = (high - low) / (2 * PROBE_AMPS)
    if preset_ohm <= 0:
        raise spice.SpiceError(f"preset: source resistance {preset_ohm:.4g} ohm")
    at_preset = node_file(runner, "preset_nodes")
    names = analog_nodes([at_preset, node_file(runner, "preset_up"), node_file(runner, "preset_down")], vdd)
    amp.result()
    at_level = [node_file(runner, f"amp_{n:02d}") for n in range(len(AMP_GRID))]
    levels = (STEP_VINT[0], vmid, STEP_VINT[1])
    starts = [(names, at_level[int(np.argmin(np.abs(np.asarray(AMP_GRID) - level)))]) for level in levels]
    starts[1] = (names, at_preset)
    steps = [runner.submit("pump", f"step{n}", step_deck(runner, header, netlist, vdd, n, level, start))
             for n, (level, start) in enumerate(zip(levels, starts))]
    integral = runner.submit("pump", "integral", integral_deck(runner, header, netlist, vdd, vmid, (names, at_preset)))

    # VCO at the vctrl that the preset gives: vref follows vint, and vctrl = vref with the pump idle
    band_points = [(band, vref_preset) for band in range(BANDS)]
    bands = runner.pool.submit(vco_table, runner, header, netlist, vdd, "vco_band", "bands", band_points)
    curves = [runner.pool.submit(vco_table, runner, header, netlist, vdd, "vco_curve", f"curve_b{band}",
                                 [(band, v) for v in vctrl_grid]) for band in bands_curve]
    band_rows = bands.result()
    nearest = min(band_rows, key=lambda row: abs(math.log(row[2] / F_VCO)))
    detector = runner.pool.submit(latency, runner, header, netlist, vdd, nearest[0], vref_preset)

    params = {"vdd": vdd, "temp": temp, "vmid_v": vmid, "preset_ohm": preset_ohm}
    params["amp"] = [[vint, values["vref"] - values["vint"]] for vint, values in zip(AMP_GRID, at_level)]
    for (vint, follow), values in zip(params["amp"], at_level):
        if abs(values["vint"] - vint) > 1e-6:
            raise spice.SpiceError(f"amp: vint {values['vint']} where {vint} was set")

    records = []
    for n, (level, future) in enumerate(zip(levels, steps)):
        future.result()
        states = pump_states(runner.table(f"step{n}", 1), f"step{n}")
        for trim in range(TRIMS):
            record = {"vint": level, "trim": trim} | {mode: states[(trim, mode)] for mode in MODES}
            if not record["up"] > record["idle"] > record["down"]:
                raise spice.SpiceError(f"step at vint {level:.3f} V, trim {trim}: {record}")
            records.append(record)
    params["step"] = records

    cint, cint_q = spice.need(integral.result(), "cint_f", "cint_q", where="integral")
    if abs(cint / CINT_NOMINAL - 1) > CINT_TOLERANCE or cint_q > 0.05:
        raise spice.SpiceError(f"C at vint {cint * 1e12:.2f} pF (loss tangent {cint_q:.3g}), "
                               f"nominal {CINT_NOMINAL * 1e12:.0f} pF within {CINT_TOLERANCE:.0%}")
    states = pump_states(runner.table("iint", 1), "iint")
    params["iint"] = [{"trim": trim, "up": states[(trim, "up")], "down": states[(trim, "down")]}
                      for trim in range(TRIMS)]
    if not all(r["up"] > 0 > r["down"] for r in params["iint"]):
        raise spice.SpiceError("integral current does not charge vint forced up and discharge it forced down")
    params["cint_f"] = cint

    leak.result()
    leak_data = runner.table("leak", 2)
    check_grid(leak_data, LEAK_VINT, "leak")
    if np.max(np.abs(leak_data[:, 2])) > 0.01:
        raise spice.SpiceError(f"leak: the amplifier does not follow vint ({leak_data[:, 2]} V)")
    params["leak"] = [[float(v), float(i)] for v, i, _ in leak_data]

    params["vco_band"] = band_rows
    params["vco_curve"] = [row for future in curves for row in future.result()]

    params |= detector.result()
    params["latency_band"] = nearest[0]

    with runner.lock:
        params["cpu_parts_s"] = {part: round(seconds, 2) for part, seconds in sorted(runner.cpu.items())}
        params["cpu_s"] = round(sum(runner.cpu.values()), 2)
    return params


def write(params, path):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def summary(params):
    """A handful of figures for the bench log."""
    vmid = params["vmid_v"]
    leak = np.interp(vmid, *zip(*params["leak"]))
    middle = [r for r in params["step"] if r["vint"] == vmid and r["trim"] == 16][0]
    integral = params["iint"][16]
    freqs = [row[2] for row in params["vco_band"]]
    return {
        "vmid_v": f"{vmid:.4f}",
        "preset_kohm": f"{params['preset_ohm'] / 1e3:.2f}",
        "cint_pf": f"{params['cint_f'] * 1e12:.2f}",
        "leak_vmid_pa": f"{leak * 1e12:.3f}",
        "latency_ps": f"{params['latency_s'] * 1e12:.1f}",
        "step_up_mv": f"{middle['up'] * 1e3:.4f}",
        "step_dn_mv": f"{middle['down'] * 1e3:.4f}",
        "iint_up_na": f"{integral['up'] * 1e9:.2f}",
        "iint_dn_na": f"{integral['down'] * 1e9:.2f}",
        "band_min_mhz": f"{min(freqs) / 1e6:.2f}",
        "band_max_mhz": f"{max(freqs) / 1e6:.2f}",
        "cpu_s": f"{params['cpu_s']:.1f}",
    }


def check_points(params, header, netlist, folder, vdd, temp):
    """The lowest, middle and highest band of the band table and both ends and the middle of
    the first and last curve, each against its own 40 ns run."""
    bands = params["vco_band"]
    curve = params["vco_curve"]
    first = [row for row in curve if row[0] == curve[0][0]]
    last = [row for row in curve if row[0] == curve[-1][0]]
    rows = [bands[0], bands[len(bands) // 2], bands[-1], first[0], first[len(first) // 2], first[-1],
            last[0], last[-1]]
    singles = single_runs(header, netlist, folder, vdd, [(row[0], row[1]) for row in rows], temp=temp)
    return [{"band": row[0], "vctrl": row[1], "short_hz": row[2], "single_hz": single,
             "ppm": (row[2] / single - 1) * 1e6} for row, single in zip(rows, singles)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature for every deck, in place of the corner's")
    parser.add_argument("--out", help="JSON file, params.json in $SIGNOFF_DIR by default")
    parser.add_argument("--check", action="store_true", help="compare some VCO points with 40 ns single runs")
    arguments = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"error: {missing} is not set; run this bench through signoff")
    try:
        params = measure(header, netlist, folder, vdd, temp=arguments.temp)
    except (spice.SpiceError, phase.MeasureError, ValueError, OSError) as error:
        print(f"params failed: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.check:
        try:
            params["vco_check"] = check_points(params, header, netlist, folder, vdd, arguments.temp)
        except (spice.SpiceError, phase.MeasureError, ValueError, OSError) as error:
            print(f"params check failed: {error}", file=sys.stderr)
            sys.exit(1)
    write(params, arguments.out or folder / "params.json")
    for name, value in summary(params).items():
        print(f"{name} = {value}")
    for part, seconds in params["cpu_parts_s"].items():
        print(f"cpu {part}: {seconds:.1f} s", file=sys.stderr)
    if arguments.check:
        print(f"vco_check_ppm = {max(abs(row['ppm']) for row in params['vco_check']):.1f}")


if __name__ == "__main__":
    main()
