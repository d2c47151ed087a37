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
SCAN_STOP = 25e-9
SCAN_SETTLE = 4e-9
LOCK_BISECTIONS = 3
QUAD_STOP = 30e-9
QUAD_SETTLE = 8e-9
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
    """The core with the detector off, vint held and the input at a fixed delay (UI)."""
    bits = pattern.line_bits(scrambled=int(stop / UI) + 4, stretch=0)
    body = core(run, code_bits(band, trim, pd_en=0), vint, data_sources(bits, lambda t: delay))
    table = f"{name}.txt"
    vectors = ["v(clk_out)"] + [f"v(xcore.{node})" for node in DECISIONS]
    control = "\n".join([
        "save " + " ".join(vectors),
        f"tran 5p {stop * 1e9:.1f}n 0 5p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} " + " ".join(vectors),
    ])
    run.simulate(name, run.deck("open loop, detector off", body, control))
    return read_table(run.folder / table, ["clk_out", *DECISIONS])


def start_check(run, band, trim, vint, name):
    """Frequency error of the start, from a line fitted through every clock edge after the first
    START_SETTLE of a START_STOP open-loop run with the input at zero delay; the run is returned
    too, as the lock scan's first probe.

    The running detector moves each edge by up to about 2.5 ps with the data, so two edges 18
    cycles apart read the frequency only to about +-150 ppm; the fit through some 35 edges reads
    it to about 10 ppm."""
    time, wave = open_loop(run, band, trim, vint, 0.0, START_STOP, name)
    edges = phase.crossings(time, wave["clk_out"], run.vdd / 2, "rise")
    edges = edges[edges > START_SETTLE]
    if len(edges) < 30:
        raise phase.MeasureError(f"{name}: {len(edges)} clock edges between {START_SETTLE * 1e9:g} "
                                 f"and {START_STOP * 1e9:g} ns")
    return (phase.mean_frequency(edges) / F_VCO - 1) * 1e6, (time, wave)


def majority(time, wave, vdd, name):
    """+1 when most decisions after the settling time are up, -1 when most are down."""
    times, signs = decisions(time, wave, vdd)
    signs = signs[times > SCAN_SETTLE]
    if len(signs) < 8 or signs.sum() == 0:
        raise phase.MeasureError(f"{name}: {len(signs)} decisions, sum {signs.sum()}, no clear sign")
    return 1 if signs.sum() > 0 else -1


def detector_sign(run, band, trim, vint, delay, name):
    """Majority sign of the decisions at this input delay, from a short open-loop run."""
    time, wave = open_loop(run, band, trim, vint, delay, SCAN_STOP, name)
    return majority(time, wave, run.vdd, name)


def lock_phase(run, band, trim, vint, at_zero):
    """Input delay, in UI, at which the decisions change from up to down as the delay grows.

    Up speeds the clock, which moves the input later against it, so this change is the stable
    lock point (the other change, half a UI away, is the unstable one). Four delays find the
    quarter UI that holds it, and bisection narrows it to 1/32 UI. The start check at this vint
    serves as the probe at zero delay, up to the scan's own length."""
    probes = [0.0, 0.25, 0.5, 0.75]
    time, wave = at_zero
    keep = time <= SCAN_STOP
    signs = [majority(time[keep], {k: v[keep] for k, v in wave.items()}, run.vdd, "start check")]
    signs += [detector_sign(run, band, trim, vint, d, f"lock_{n}") for n, d in enumerate(probes) if n]
    pairs = [n for n in range(4) if signs[n] > 0 and signs[(n + 1) % 4] < 0]
    if len(pairs) != 1:
        raise phase.MeasureError(f"decision signs {signs} at delays {probes}: no single lock point")
    low, high = probes[pairs[0]], probes[pairs[0]] + 0.25
    for step in range(LOCK_BISECTIONS):
        middle = (low + high) / 2
        if detector_sign(run, band, trim, vint, middle % 1.0, f"lock_{4 + step}") > 0:
            low = middle
        else:
            high = middle
    return ((low + high) / 2) % 1.0


def quadrature(run, band, trim, vint):
    """Quadrature and duty cycle of the four clocks as the core loads them, detector off and data
    running: each later phase's mean rising-edge error against k quarter periods after ck0 (ps),
    and each phase's mean high time over the period (%)."""
    bits = pattern.line_bits(scrambled=int(QUAD_STOP / UI) + 4, stretch=0)
    body = core(run, code_bits(band, trim, pd_en=0), vint, data_sources(bits, lambda t: 0.0))
    vectors = [f"v(xcore.{clock})" for clock in CLOCKS]
    # A 2 ps step, because the errors sought are a few ps.
    control = "\n".join([
        "save " + " ".join(vectors),
        f"tran 2p {QUAD_STOP * 1e9:.1f}n 0 2p",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata quadrature.txt " + " ".join(vectors),
    ])
    run.simulate("quadrature", run.deck("clock quadrature in the core", body, control))
    time, wave = read_table(run.folder / "quadrature.txt", list(CLOCKS))
    rises = {clock: phase.crossings(time, wave[clock], run.vdd / 2, "rise") for clock in CLOCKS}
    falls = {clock: phase.crossings(time, wave[clock], run.vdd / 2, "fall") for clock in CLOCKS}
    reference = rises["ck0"][rises["ck0"] > QUAD_SETTLE]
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
        starts = rises[clock][rises[clock] > QUAD_SETTLE][:-2]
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
    netlist with the detector off and corrected by secant steps; the model's slew too when asked."""
    measured = params.measure(run.header, run.netlist, run.folder / "params", run.vdd, tag="p")
    model = loop_model.calibrate(run.folder / "model", measured, with_slew=with_slew)
    band, trim, vint = model["band"], model["trim"], model["vint"]

    # Secant steps on the whole netlist, the first from the model's own slope.
    first, run_at_zero = start_check(run, band, trim, vint, "start_check")
    points = [(vint, first, run_at_zero)]
    slope = model["ppm_per_volt"]
    while abs(points[-1][1]) > START_PPM and len(points) <= SECANT_STEPS:
        if len(points) > 1:
            (v0, p0, _), (v1, p1, _) = points[-2:]
            slope = (p1 - p0) / (v1 - v0)
        v, ppm, _ = points[-1]
        v -= ppm / slope
        points.append((v, *start_check(run, band, trim, v, f"start_check{len(points)}")))
    start, final, run_at_zero = points[-1]
    lock = lock_phase(run, band, trim, start, run_at_zero)
    print(f"vmid = {measured['vmid_v']:.4f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"model_vint_v = {vint:.5f}")
    print(f"model_ppm = {model['ppm']:.2f}")
    print(f"start_ppm_model = {first:.2f}")
    print(f"vint_step_mv = {(start - vint) * 1e3:.3f}")
    print(f"secant_steps = {len(points) - 1}")
    print(f"start_ppm = {final:.2f}")
    print(f"lock_phase_ui = {lock:.3f}")
    return (band, trim, start, lock), model
