"""Pump-step slew with band and trim kept after the temperature moves, and the integral slope."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from scripts import spice, vco_search  # noqa: E402
import vco_tune  # noqa: E402
import whole  # noqa: E402

ENABLE_PERIOD = 21
PROBE_HZ = 1e6

STEP_DECK = """pump step at one trim code
.include "{header}"
.include "{netlist}"
vsupply vdd 0 {vdd}
ibias_src bias ibias 20u
vbias bias 0 {vdd}
rvco vdd ibias_vco 20k
{trims}
vup_a up_a 0 0
vdn_a dn_a 0 0
vup_b up_b 0 0
vdn_b dn_b 0 0
vint_en int_en 0 0
vpd_en pd_en 0 0
vint_hold int_hold 0 {vdd}
vmid_en vmid_en 0 0
vforce_up force_up 0 {vdd}
vforce_dn force_dn 0 0
vhold vint 0 {vint:.6f}
xcp vdd 0 ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp
xlf vdd 0 vctrl vref vint vmid_en loop_filter
.control
op
let step_up = v(vctrl) - v(vref)
print step_up
alter vforce_up dc=0
alter vforce_dn dc={vdd}
op
let step_dn = v(vctrl) - v(vref)
print step_dn
.endc
.end
"""

INTEGRAL_DECK = """integral current and C_int
.include "{header}"
.include "{netlist}"
vsupply vdd 0 {vdd}
ibias_src bias ibias 20u
vbias bias 0 {vdd}
rvco vdd ibias_vco 20k
{trims}
vup_a up_a 0 0
vdn_a dn_a 0 0
vup_b up_b 0 0
vdn_b dn_b 0 0
vint_en int_en 0 {vdd}
vpd_en pd_en 0 0
vint_hold int_hold 0 0
vmid_en vmid_en 0 0
vforce_up force_up 0 0
vforce_dn force_dn 0 0
vhold vint 0 dc {vint:.6f} ac 0
xcp vdd 0 ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp
xlf vdd 0 vctrl vref vint vmid_en loop_filter
.control
alter vforce_up dc={vdd}
op
let int_up = i(vhold)
print int_up
alter vforce_up dc=0
alter vforce_dn dc={vdd}
op
let int_dn = -i(vhold)
print int_dn

* C_int from the admittance of vint with the pump idle
alter vforce_dn dc=0
alter vhold ac=1
ac lin 1 {probe} {probe}
let c_int = abs(imag(i(vhold))) / (2 * pi * {probe})
print c_int
.endc
.end
"""


class MovedRun(whole.Run):
    """The corner's run with its temperature replaced, through a header that includes the
    corner's own and then sets the new temperature."""

    def __init__(self, base, temp):
        super().__init__()
        self.count = base.count + 100 * (1 + int(temp > 0))
        self.temp = temp
        self.header = str(self.folder / f"header_t{temp}.spice")
        Path(self.header).write_text(f'.include "{base.header}"\n.temp {temp}\n')


def trim_sources(run, trim):
    return "\n".join(f"vtrim{n} trim{n} 0 {run.vdd if (trim >> n) & 1 else 0}" for n in range(5))


def step_at(run, trim, vint, name):
    """vctrl - vref forced up and forced down at one trim code, as whole.pump_step finds it for
    every code; a single code keeps the moved runs short."""
    text = STEP_DECK.format(header=run.header, netlist=run.netlist, vdd=run.vdd,
                            trims=trim_sources(run, trim), vint=vint)
    return spice.need(run.simulate(name, text), "step_up", "step_dn", where=name)


def integral(run, trim, vint, name):
    """Both lanes' integral current, forced up and forced down with int_en held high, and C_int."""
    text = INTEGRAL_DECK.format(header=run.header, netlist=run.netlist, vdd=run.vdd,
                                trims=trim_sources(run, trim), vint=vint, probe=PROBE_HZ)
    found = run.simulate(name, text)
    up, down, capacitance = spice.need(found, "int_up", "int_dn", "c_int", where=name)
    if up <= 0 or down <= 0 or capacitance <= 0:
        raise spice.SpiceError(f"{name}: integral currents {up:.3g}, {down:.3g} A, C_int {capacitance:.3g} F")
    return up, down, capacitance


def slope(kvco_hz_per_v, up, down, capacitance):
    """Integral slope at the VCO for one-signed decisions, from the larger of the two currents."""
    return kvco_hz_per_v * whole.DENSITY * max(up, down) / ENABLE_PERIOD / capacitance


def report(label, kvco_hz_per_v, step, currents):
    up, down, capacitance = currents
    print(f"{label} kvco {kvco_hz_per_v / 1e6:.1f} MHz/V, step {1e3 * step[0]:.4f} / {1e3 * step[1]:.4f} mV, "
          f"integral {1e9 * up:.1f} / {1e9 * down:.1f} nA, C_int {1e12 * capacitance:.1f} pF", file=sys.stderr)


def main():
    run = whole.Run()

    # calibration at the corner
    template = vco_tune.make_template(run.header, run.netlist, run.vdd)
    vmid = vco_tune.preset_voltage(run.header, run.netlist, run.folder)
    measure = vco_search.DeckMeasure(template, run.folder, tag="cal")
    band = vco_search.band_search(measure, vmid)
    vctrl_cal, gain = vco_search.vctrl_search(measure, band, vmid)
    kvco = gain * whole.F_VCO
    steps = whole.pump_step(run, vctrl_cal)
    trim, slew_cal = whole.nearest_trim(steps, kvco)
    currents = integral(run, trim, vctrl_cal, "integral")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_cal_v = {vctrl_cal:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"slew_cal_muis = {slew_cal / 1e6:.4f}")
    print(f"integral_slope_hz_s = {slope(kvco, *currents):.4g}")
    print(f"event_fc = {1e15 * max(currents[:2]) / 2 / whole.F_VCO:.4f}")
    report(f"{run.temp:g} C:", kvco, steps[trim], currents)

    # the same band and trim at the opposite temperature
    def moved(new_temp):
        moved_run = MovedRun(run, new_temp)
        other = vco_search.DeckMeasure(template, run.folder, options=f".temp {new_temp}", jobs=1,
                                       tag=f"t{new_temp}")
        vctrl_moved, gain_moved = vco_search.vctrl_search(other, band, vctrl_cal, slope=gain)
        step = step_at(moved_run, trim, vctrl_moved, f"step_t{new_temp}")
        return vctrl_moved, gain_moved * whole.F_VCO, step, integral(moved_run, trim, vctrl_moved,
                                                                      f"integral_t{new_temp}")

    temps = vco_tune.moved_temperatures(run.temp)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(moved, temps))
    for new_temp, (vctrl_moved, kvco_moved, step, moved_currents) in zip(temps, results):
        slew_moved = 2 * whole.DENSITY * kvco_moved * (step[0] - step[1]) / 2
        print(f"moved_temp_c = {new_temp}")
        print(f"vctrl_moved_v = {vctrl_moved:.4f}")
        print(f"slew_moved_muis = {slew_moved / 1e6:.4f}")
        print(f"integral_slope_hz_s = {slope(kvco_moved, *moved_currents):.4g}")
        report(f"moved to {new_temp} C:", kvco_moved, step, moved_currents)

if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, KeyError, ValueError) as error:
        print(f"slew_moved failed: {error}", file=sys.stderr)
        sys.exit(1)
