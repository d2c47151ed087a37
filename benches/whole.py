"""Whole re-timer runs: start codes from block benches, the open-loop start check, and the locked run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import loop_model, params, pattern, phase, spice  # noqa: E402

F_VCO = 742.5e6
PERIOD = 1 / F_VCO
UI = pattern.UI
RIN = 100.0
CPIN = 0.3e-12
DIN_CM = 1.1
DIN_AMPLITUDE = 0.2
DIN_EDGE = 100e-12
DRIVER_OHMS = 2000
LOAD = 100e-15
START_PPM = 20
START_STOP = 60e-9
START_SETTLE = 12e-9
SECANT_STEPS = 3
RING_NODES = ("p1", "n2", "p3", "n4", "n1", "p2", "n3", "p4")
# Snapshot with p3, n4, n1 and p2 high: at ss_1v62_m40 the operating point converges from this
# one (and its neighbours), and not from the snapshot with p1 high.
RING_HIGH = RING_NODES[2:6]
SCAN_SETTLE = 4e-9
# Decisions within this time after a step of the input delay may still judge an edge from before it
# (about two clock cycles of latency, 1.35 ns; the guard is four UI).
SCAN_GUARD = 2.7e-9
COARSE_DELAYS = (0.0, 0.25, 0.5, 0.75)
FINE_POINTS = 7
CLOCKS = ("ck0", "ck90", "ck180", "ck270")
DECISIONS = ("up_a", "dn_a", "up_b", "dn_b")
SLEW_TARGET = 0.5e6
DENSITY = 0.5


class Run:
    """One corner's environment, as signoff hands it to a command bench."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            sys.exit(f"error: {missing} is not set; run this bench through signoff")
        self.root = Path(__file__).resolve().parent.parent
        self.count = 0

    def deck(self, title, body, control):
        return "\n".join([
            title,
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.root}/cells/bbpd.spice"',
            f'.include "{self.root}/cells/retimer_core.spice"',
            body,
            # KLU runs this size of netlist about a quarter faster than the default solver.
            ".options klu",
            ".control",
            "set num_threads=1",
            # Without a DC operating point, a pseudo-transient of the running ring would take hours;
            # this one stops at once and its note fails the run.
            "optran 1 1 1 1p 2p 0",
            control,
            ".endc",
            ".end",
        ])

    def simulate(self, name, text):
        """Run one deck in batch mode and return its `name = value` figures."""
        self.count += 1
        return spice.run(self.folder / f"{self.count:02d}_{name}.sp", text)


def read_table(path, names):
    """Columns of a wrdata file written with one time scale and vector names."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        sys.exit(f"error: {path} does not hold {len(names)} vectors")
    return data[:, 0], {name: data[:, n + 1] for n, name in enumerate(names)}


def controls(run, codes):
    """Static inputs as the calibration registers drive them: a logic level behind a driver's resistance."""
    lines = [f"vlogic logic 0 {run.vdd}"]
    for name, level in codes.items():
        lines.append(f"v{name} {name}_reg 0 {run.vdd if level else 0}")
        lines.append(f"r{name} {name}_reg {name} {DRIVER_OHMS}")
    return "\n".join(lines)


def code_bits(band, trim, pd_en, force_up=0, force_dn=0, int_hold=0, vmid_en=0):
    bits = {f"band{n}": (band >> n) & 1 for n in range(4)}
    bits |= {f"trim{n}": (trim >> n) & 1 for n in range(5)}
    return bits | {"pd_en": pd_en, "force_up": force_up, "force_dn": force_dn,
                   "int_hold": int_hold, "vmid_en": vmid_en}


def data_sources(bits, phase_ui=None, start=0.0):
    high, low = DIN_CM + DIN_AMPLITUDE, DIN_CM - DIN_AMPLITUDE
    positive = pattern.pwl(bits, high, low, DIN_EDGE, phase_ui, start)
    negative = [(t, 2 * DIN_CM - v) for t, v in positive]
    return "\n".join([
        "vdin_p src_p 0 pwl", pattern.pwl_text(positive),
        "vdin_n src_n 0 pwl", pattern.pwl_text(negative),
        f"rsrc_p src_p din_p {RIN}", f"rsrc_n src_n din_n {RIN}",
        f"cpin_p din_p 0 {CPIN}", f"cpin_n din_n 0 {CPIN}",
    ])


def core(run, codes, vint, data=None):
    """The core with its supply, bias, loads, static inputs and (optionally) the data drive."""
    lines = [
        f"vsupply vdd 0 {run.vdd}",
        "ibias_src bias ibias 20u",
        f"vbias bias 0 {run.vdd}",
        controls(run, codes),
        data if data else f"vdin_p din_p 0 {DIN_CM + DIN_AMPLITUDE}\nvdin_n din_n 0 {DIN_CM - DIN_AMPLITUDE}",
        "xcore vdd 0 din_p din_n ibias dout clk_out clk_div8 " + " ".join(f"band{n}" for n in range(4))
        + " " + " ".join(f"trim{n}" for n in range(5)) + " pd_en force_up force_dn int_hold vmid_en retimer_core",
        f"cdout dout 0 {LOAD}",
        f"cclk clk_out 0 {LOAD}",
        "cdiv clk_div8 0 10f",
        # vint alone is set; the operating point then puts vref where the replica amplifier holds it,
        # offset included, so vctrl does not drift while vref settles.
        f".ic v(xcore.vint)={vint:.6f}",
        # One snapshot of the running ring, so every deck starts the clock at the same phase.
        ".ic " + " ".join(f"v(xcore.{node})={run.vdd if node in RING_HIGH else 0}" for node in RING_NODES),
    ]
    return "\n".join(lines)


def decisions(time, wave, vdd):
    """Each lane's decision once a VCO cycle, read halfway between rising edges of clk_out:
    the times and signs (+1 up, -1 down) of the cycles in which a lane decided."""
    edges = phase.crossings(time, wave["clk_out"], vdd / 2, "rise")
    if len(edges) < 3:
        raise phase.MeasureError("too few clock edges to read the decisions")
    middles = (edges[:-1] + edges[1:]) / 2
    times, signs = [], []
    for lane in ("a", "b"):
        up = np.interp(middles, time, wave[f"up_{lane}"]) > vdd / 2
        down = np.interp(middles, time, wave[f"dn_{lane}"]) > vdd / 2
        if np.any(up & down):
            raise phase.MeasureError(f"lane {lane} decided up and down in one cycle")
        times += list(middles[up]) + list(middles[down])
        signs += [1] * int(up.sum()) + [-1] * int(down.sum())
    order = np.argsort(times)
    return np.array(times)[order], np.array(signs)[order]


def open_loop(run, band, trim, vint, delay, stop, name):
    """The core with the detector off, vint held and the input delay (UI) a function of time."""
    bits = pattern.line_bits(scrambled=int(stop / UI) + 4, stretch=0)
    body = core(run, code_bits(band, trim, pd_en=0), vint, data_sources(bits, delay))
    table = f"{name}.txt"
    vectors = ["v(clk_out)"] + [f"v(xcore.{node})" for node in DECISIONS + CLOCKS]
    control = "\n".join([
        "save " + " ".join(vectors),
        f"tran 5p {stop * 1e9:.1f}n 0 5p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} " + " ".join(vectors),
    ])
    run.simulate(name, run.deck("open loop, detector off", body, control))
    return read_table(run.folder / table, ["clk_out", *DECISIONS, *CLOCKS])


class DelayScan:
    """The input delay held at each of a list of delays in turn, over equal slices of an open-loop
    run after SCAN_SETTLE: the lock scan's probes, placed one after another in the start check's run
    instead of each in a run of its own. Each probe's decisions are those after SCAN_GUARD in its
    slice."""

    def __init__(self, delays, stop):
        self.delays = list(delays)
        self.width = (stop - SCAN_SETTLE) / len(self.delays)

    def __call__(self, t):
        k = int((t - SCAN_SETTLE) // self.width)
        return self.delays[min(max(k, 0), len(self.delays) - 1)] % 1.0

    def probes(self, time, wave, vdd, ppm):
        """Each probe's delay, as the input sits against the clock of the snapshot (the clock's
        frequency error moves it by ppm * t / UI over the run), with its decisions' signs."""
        times, signs = decisions(time, wave, vdd)
        found = []
        for k, delay in enumerate(self.delays):
            begin = SCAN_SETTLE + k * self.width
            inside = (times > begin + SCAN_GUARD) & (times <= begin + self.width)
            drift = ppm * 1e-6 * (begin + (SCAN_GUARD + self.width) / 2) / UI
            found.append((delay + drift, signs[inside]))
        return found


def start_check(run, band, trim, vint, name, scan):
    """Frequency error of the start, from a line fitted through every clock edge after the first
    START_SETTLE of a START_STOP open-loop run, and the run's lock-scan probes (DelayScan).

    The running detector moves each edge by up to about 2.5 ps with the data, so two edges 18
    cycles apart read the frequency only to about +-150 ppm; the fit through some 35 edges reads
    it to about 10 ppm. The detector is off, so the input's delay steps do not reach the clock. The
run is returned too, for the clocks' quadrature."""
    time, wave = open_loop(run, band, trim, vint, scan, START_STOP, name)
    edges = phase.crossings(time, wave["clk_out"], run.vdd / 2, "rise")
    edges = edges[edges > START_SETTLE]
    if len(edges) < 30:
        raise phase.MeasureError(f"{name}: {len(edges)} clock edges between {START_SETTLE * 1e9:g} "
                                 f"and {START_STOP * 1e9:g} ns")
    ppm = (phase.mean_frequency(edges) / F_VCO - 1) * 1e6
    return ppm, scan.probes(time, wave, run.vdd, ppm), (time, wave)


def coarse_quarter(probes):
    """The quarter UI in which the decisions change from up to down as the delay grows.

    Up speeds the clock, which moves the input later against it, so this change is the stable
    lock point (the other change, half a UI away, is the unstable one). A probe whose decisions
    tie lies at the change itself, and the quarter is centred on it."""
    signs = [int(np.sign(s.sum())) if len(s) >= 4 else None for _, s in probes]
    delays = [d for d, _ in probes]
    n = len(probes)
    found = []
    for k in range(n):
        if signs[k] == 1 and signs[(k + 1) % n] == -1:
            low = delays[k]
            high = delays[(k + 1) % n] + (1.0 if (k + 1) % n == 0 else 0.0)
            found.append((low, high))
        if signs[k] == 1 and signs[(k + 1) % n] == 0 and signs[(k + 2) % n] == -1:
            middle = delays[(k + 1) % n] + (1.0 if (k + 1) % n == 0 else 0.0)
            found.append((middle - 0.125, middle + 0.125))
    if len(found) != 1 or None in signs:
        raise phase.MeasureError(f"decision signs {signs} at delays {[f'{d:.3f}' for d in delays]}: "
                                 "no single lock point")
    return found[0]


def fine_scan(quarter):
    """FINE_POINTS probes evenly inside the quarter, 1/32 UI apart."""
    low, high = quarter
    return DelayScan([low + (high - low) * (k + 1) / (FINE_POINTS + 1) for k in range(FINE_POINTS)], START_STOP)


def fine_lock(quarter, probes):
    """The lock point to within 1/64 UI, as three bisections of the quarter would find it: the
    middle of the step between probes where a single change from up to down (the quarter's ends up
    and down) disagrees with the fewest decisions; where neighbouring steps fit equally well (a
    probe without decisions, or with as many of each), the middle of them all."""
    low, high = quarter
    points = [low] + [d for d, _ in probes] + [high]
    signs = [np.array([])] + [s for _, s in probes] + [np.array([])]
    if sum(len(s) for s in signs) < 2 * FINE_POINTS:
        raise phase.MeasureError(f"fine lock scan: {sum(len(s) for s in signs)} decisions")
    costs = []
    for change in range(len(points) - 1):
        wrong = sum(np.count_nonzero(s < 0) for s in signs[:change + 1])
        wrong += sum(np.count_nonzero(s > 0) for s in signs[change + 1:])
        costs.append(wrong)
    best = [n for n, c in enumerate(costs) if c == min(costs)]
    if best[-1] - best[0] != len(best) - 1:
        raise phase.MeasureError(f"fine lock scan: changes {best} apart fit equally well (costs {costs})")
    middle = (points[best[0]] + points[best[-1] + 1]) / 2
    return middle % 1.0, min(costs)


def quadrature(time, wave, vdd):
    """Quadrature and duty cycle of the four clocks as the core loads them, from an open-loop run
    (detector off, data running) after START_SETTLE: each later phase's mean rising-edge error
    against k quarter periods after ck0 (s), and each phase's mean high time over the period."""
    rises = {clock: phase.crossings(time, wave[clock], vdd / 2, "rise") for clock in CLOCKS}
    falls = {clock: phase.crossings(time, wave[clock], vdd / 2, "fall") for clock in CLOCKS}
    reference = rises["ck0"][rises["ck0"] > START_SETTLE]
    if len(reference) < 10:
        raise phase.MeasureError(f"quadrature: {len(reference)} ck0 edges after the settling time")
    period = np.mean(np.diff(reference))
    reference = reference[:-2]

    def next_edge(edges, times):
        return np.array([edges[edges > t][0] for t in times])

    errors = {clock: np.mean(next_edge(rises[clock], reference) - reference) - k * period / 4
              for k, clock in enumerate(CLOCKS) if k}
    duty = {}
    for clock in CLOCKS:
        starts = rises[clock][rises[clock] > START_SETTLE][:-2]
        duty[clock] = np.mean(next_edge(falls[clock], starts) - starts) / period
    return errors, duty


def pump_step(run, vint):
    """vctrl - vref with the pump forced up and forced down, at every trim code, vint held."""
    trims = "\n".join(f"vtrim{n} trim{n} 0 0" for n in range(5))
    body = "\n".join([
        f"vsupply vdd 0 {run.vdd}",
        "ibias_src bias ibias 20u",
        f"vbias bias 0 {run.vdd}",
        "rvco vdd ibias_vco 20k",
        trims,
        "vup_a up_a 0 0", "vdn_a dn_a 0 0", "vup_b up_b 0 0", "vdn_b dn_b 0 0", "vint_en int_en 0 0",
        "vpd_en pd_en 0 0", f"vint_hold int_hold 0 {run.vdd}", "vmid_en vmid_en 0 0",
        "vforce_up force_up 0 0", "vforce_dn force_dn 0 0",
        f"vhold vint 0 {vint:.6f}",
        "xcp vdd 0 ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold "
        "trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp",
        "xlf vdd 0 vctrl vref vint vmid_en loop_filter",
    ])
    lines = []
    for code in range(32):
        lines += [f"alter vtrim{n} dc={run.vdd if (code >> n) & 1 else 0}" for n in range(5)]
        for force, other in (("up", "dn"), ("dn", "up")):
            lines += [f"alter vforce_{force} dc={run.vdd}", f"alter vforce_{other} dc=0", "op",
                      f"let step_{force}_{code} = v(vctrl) - v(vref)", f"print step_{force}_{code}"]
    found = run.simulate("pump_step", "\n".join([
        "pump step against trim", f'.include "{run.header}"', f'.include "{run.netlist}"', body,
        ".control", *lines, ".endc", ".end"]))
    names = [f"step_{force}_{code}" for code in range(32) for force in ("up", "dn")]
    steps = spice.need(found, *names, where="pump_step")
    return list(zip(steps[0::2], steps[1::2]))


def nearest_trim(steps, kvco_hz_per_v):
    """The trim code whose slew, 2 * density * delta-f, lies nearest the target."""
    slews = [2 * DENSITY * kvco_hz_per_v * (up - dn) / 2 for up, dn in steps]
    code = min(range(32), key=lambda n: abs(slews[n] - SLEW_TARGET))
    return code, slews[code]


def locked_run(run, name, codes, bits, stop, step=None):
    """The closed loop from the start codes and the lock phase, with an optional input phase step
    (time, UI); returns the time scale and the saved vectors."""
    band, trim, vint, lock = codes
    if step is None:
        delay = lambda t: lock  # noqa: E731
    else:
        delay = lambda t: lock + (step[1] if t > step[0] else 0.0)  # noqa: E731
    body = core(run, code_bits(band, trim, pd_en=1), vint, data_sources(bits, delay))
    table = f"{name}.txt"
    vectors = ["v(clk_out)", "v(dout)", "v(xcore.vint)", "v(xcore.vctrl)", "i(vsupply)"]
    vectors += [f"v(xcore.{node})" for node in DECISIONS]
    control = "\n".join([
        "save " + " ".join(vectors),
        f"tran 5p {stop * 1e9:.3f}n 0 5p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} " + " ".join(vectors),
    ])
    run.simulate(name, run.deck(f"closed loop: {name}", body, control))
    return read_table(run.folder / table, ["clk_out", "dout", "vint", "vctrl", "isupply", *DECISIONS])


def start_codes(run, with_slew=False):
    """Band, trim and vint from the model's calibration at this corner, then checked on the whole
    netlist with the detector off and corrected by secant steps; the model's slew too when asked.

    The first start check scans the input delay over four quarter UI, and each later one over
    seven points 1/32 UI apart inside the quarter that holds the lock point; the last check's scan
    gives the lock phase (a run of its own when the first check already met START_PPM), and the
    clocks' quadrature and duty cycles at the start codes."""
    measured = params.measure(run.header, run.netlist, run.folder / "params", run.vdd, tag="p")
    model = loop_model.calibrate(run.folder / "model", measured, with_slew=with_slew)
    band, trim, vint = model["band"], model["trim"], model["vint"]

    # Secant steps on the whole netlist, the first from the model's own slope.
    first, probes, last_run = start_check(run, band, trim, vint, "start_check", DelayScan(COARSE_DELAYS, START_STOP))
    quarter = coarse_quarter(probes)
    points = [(vint, first)]
    slope = model["ppm_per_volt"]
    while abs(points[-1][1]) > START_PPM and len(points) <= SECANT_STEPS:
        if len(points) > 1:
            (v0, p0), (v1, p1) = points[-2:]
            slope = (p1 - p0) / (v1 - v0)
        v, ppm = points[-1]
        v -= ppm / slope
        ppm, probes, last_run = start_check(run, band, trim, v, f"start_check{len(points)}", fine_scan(quarter))
        points.append((v, ppm))
    start, final = points[-1]
    if len(points) == 1:
        scan = fine_scan(quarter)
        last_run = open_loop(run, band, trim, start, scan, START_STOP, "lock_scan")
        probes = scan.probes(*last_run, run.vdd, final)
    lock, misfits = fine_lock(quarter, probes)
    errors, duty = quadrature(*last_run, run.vdd)
    print(f"vmid = {measured['vmid_v']:.4f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"model_vint_v = {vint:.5f}")
    print(f"model_ppm = {model['ppm']:.2f}")
    print(f"start_ppm_model = {first:.2f}")
    print(f"vint_step_mv = {(start - vint) * 1e3:.3f}")
    print(f"secant_steps = {len(points) - 1}")
    print(f"start_ppm = {final:.2f}")
    print(f"lock_quarter_ui = {quarter[0] % 1.0:.3f}")
    print(f"lock_phase_ui = {lock:.3f}")
    print(f"lock_scan_misfits = {misfits}")
    # the clocks at the start codes, as the core loads them
    for clock, error in errors.items():
        print(f"quad_{clock}_ps = {error * 1e12:.2f}")
    print(f"quad_error_ps = {max(abs(error) for error in errors.values()) * 1e12:.2f}")
    for clock, share in duty.items():
        print(f"duty_{clock}_pct = {100 * share:.2f}")
    return (band, trim, start, lock), model
