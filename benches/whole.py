"""Whole re-timer runs: start codes from block benches, the open-loop start check, and the locked run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import pattern, spice, vco_search  # noqa: E402
import vco_tune  # noqa: E402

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
            ".control",
            "set num_threads=1",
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
        f".ic v(xcore.vint)={vint:.6f} v(xcore.vref)={vint:.6f} v(xcore.vctrl)={vint:.6f}",
    ]
    return "\n".join(lines)


def open_loop_ppm(run, band, trim, vint, name):
    """Frequency error of the core with the detector off and vint held, from a 40 ns run."""
    body = core(run, code_bits(band, trim, pd_en=0), vint)
    control = "\n".join([
        "save v(clk_out)",
        "tran 5p 40n 0 5p",
        "meas tran tstart when v(clk_out)=" + f"{run.vdd / 2}" + " rise=10",
        "meas tran tstop when v(clk_out)=" + f"{run.vdd / 2}" + " rise=28",
        "let freq = 18/(tstop-tstart)",
        "print freq",
    ])
    found = run.simulate(name, run.deck("open-loop start frequency", body, control))
    (freq,) = spice.need(found, "freq", where=name)
    return (freq / F_VCO - 1) * 1e6


def pump_step(run, vint):
    """vctrl - vref with the pump forced up and forced down, at every trim code, vint held."""
    trims = " ".join(f"vtrim{n} trim{n} 0 0" for n in range(5))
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


def locked_run(run, name, band, trim, vint, bits, stop, phase_ui=None):
    """The closed loop from the start codes; returns the time scale and the saved vectors."""
    body = core(run, code_bits(band, trim, pd_en=1), vint, data_sources(bits, phase_ui))
    table = f"{name}.txt"
    vectors = ["v(clk_out)", "v(dout)", "v(xcore.vint)", "v(xcore.vctrl)", "i(vsupply)"]
    control = "\n".join([
        "save " + " ".join(vectors),
        f"tran 5p {stop * 1e9:.3f}n 0 5p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} " + " ".join(vectors),
    ])
    run.simulate(name, run.deck(f"closed loop: {name}", body, control))
    return read_table(run.folder / table, ["clk_out", "dout", "vint", "vctrl", "isupply"])


def start_codes(run):
    """Band, trim and vint as calibration would leave them, from block searches at this corner,
    then checked on the whole netlist with the detector off and corrected by one secant step."""
    template = vco_tune.make_template(run.header, run.netlist, run.vdd)
    vmid = vco_tune.preset_voltage(run.header, run.netlist, run.vdd, run.folder)
    measure = vco_search.DeckMeasure(template, run.folder, tag="start")
    band = vco_search.band_search(measure, vmid)
    vint, gain = vco_search.vctrl_search(measure, band, vmid)
    trim, slew = nearest_trim(pump_step(run, vint), gain * F_VCO)

    first = open_loop_ppm(run, band, trim, vint, "start_check")
    step = 0.0
    final = first
    if abs(first) > START_PPM:
        step = -first * 1e-6 / gain
        final = open_loop_ppm(run, band, trim, vint + step, "start_recheck")
    print(f"vmid = {vmid:.4f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"kvco_pct = {100 * gain:.2f}")
    print(f"block_slew_muis = {slew / 1e6:.4f}")
    print(f"vint_search_v = {vint:.5f}")
    print(f"start_ppm_search = {first:.2f}")
    print(f"vint_step_mv = {step * 1e3:.3f}")
    print(f"start_ppm = {final:.2f}")
    return band, trim, vint + step
