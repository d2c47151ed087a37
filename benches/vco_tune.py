"""VCO band search and control-voltage search at one corner, with the real clock buffer and loads."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import spice, vco_search  # noqa: E402

TEMPLATE = """* VCO frequency at one band and control voltage
.include "{header}"
.include "{netlist}"
@OPTIONS@

* supplies, bias and controls
vsup vdd 0 {{vdd}}
vctl vctrl 0 @VCTRL@
ibias_src ibias 0 10u
vb0 band0 0 {{@BAND0@*vdd}}
vb1 band1 0 {{@BAND1@*vdd}}
vb2 band2 0 {{@BAND2@*vdd}}
vb3 band3 0 {{@BAND3@*vdd}}

xvco vdd 0 vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 vco
xbuf vdd 0 p1 n1 p2 n2 p3 n3 p4 n4 ck0 ck90 ck180 ck270 clk_buf

* clock loads: latch 15 fF, mux 10 fF, divider and retiming 20 fF, wire estimate 10 fF each
cload0 ck0 0 55f
cload90 ck90 0 25f
cload180 ck180 0 35f
cload270 ck270 0 25f

* start away from the latched state
.ic v(p1)=0 v(n1)={{vdd}}

.control
save ck0 vsup#branch
tran 5p {tstop}n 0 5p

* sentinels, because a failed meas keeps the old value
let t_first = -1
let t_last = -1
let i_supply = 1
meas tran t_first when v(ck0)={half} rise=1 td={settle}n
meas tran t_last when v(ck0)={half} rise={cycles} td={settle}n
if (t_first gt 0) & (t_last gt t_first)
  let freq_hz = {cycles_less}/(t_last - t_first)
  print freq_hz
  meas tran i_supply avg i(vsup) from=$&t_first to=$&t_last
  if i_supply lt 0
    let idd_a = -i_supply
    print idd_a
  end
end
.endc
.end
"""


def make_template(header, netlist, vdd, settle=4, cycles=13, tstop=34):
    return TEMPLATE.format(header=header, netlist=netlist, half=f"{vdd / 2:.4f}", settle=settle,
                           cycles=cycles, cycles_less=cycles - 1, tstop=tstop)


LOOP_FILTER_OP = """* loop filter preset voltage
.include "{header}"
.include "{netlist}"
vsup vdd 0 {{vdd}}
ven vmid_en 0 {{vdd}}
* A wire from vref to vint stands in for the replica amplifier. It carries no DC
* current here, because vctrl has no other path, so vint is the divider's alone.
xlf vdd 0 vctrl vint vint vmid_en loop_filter
.control
op
let vmid = v(vint)
print vmid
.endc
.end
"""


def preset_voltage(header, netlist, folder):
    values = spice.run(folder / "vmid.sp", LOOP_FILTER_OP.format(header=header, netlist=netlist))
    (vmid,) = spice.need(values, "vmid", where="vmid.sp")
    return vmid


def moved_temperatures(temp):
    if temp < 0:
        return [85]
    if temp > 50:
        return [-40]
    return [-40, 85]


def step_percent(measure, band, vctrl):
    """Largest frequency step between neighbouring codes from band - 1 to band + 1 at vctrl,
    or the smallest one when any step does not rise."""
    codes = [code for code in (band - 1, band, band + 1) if 0 <= code < 16]
    missing = [(code, round(vctrl, 6)) for code in codes if (code, round(vctrl, 6)) not in measure.table]
    if missing:
        measure(missing)
    steps = [100 * (measure.one(high, vctrl) / measure.one(low, vctrl) - 1)
             for low, high in zip(codes, codes[1:])]
    return min(steps) if min(steps) <= 0 else max(steps)


def gain_percent(measure, band, centre, half_width=0.02):
    """d ln f / d vctrl in %/V from two points around centre."""
    low, high = centre - half_width, centre + half_width
    measure([(band, round(low, 6)), (band, round(high, 6))])
    return 100 * math.log(measure.one(band, high) / measure.one(band, low)) / (high - low)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Ten cycles after the settling time are enough here. 40 ns holds them down to 300 MHz,
    # which the gain points at 0.48 V reach on the low bands.
    template = make_template(header, netlist, vdd, cycles=10, tstop=40)

    vmid = preset_voltage(header, netlist, folder)
    print(f"vmid = {vmid:.4f}")

    measure = vco_search.DeckMeasure(template, folder, tag="cal")
    band = vco_search.band_search(measure, vmid)
    print(f"band = {band}")
    print(f"band_step_pct = {step_percent(measure, band, vmid):.2f}")
    for code, vctrl in sorted(measure.table):
        print(f"band {code} at {vctrl:.3f} V: {measure.table[(code, vctrl)] / 1e6:.2f} MHz", file=sys.stderr)

    vctrl_cal, gain = vco_search.vctrl_search(measure, band, vmid)
    print(f"vctrl_cal_v = {vctrl_cal:.4f}")

    def moved(new_temp):
        other = vco_search.DeckMeasure(template, folder, options=f".temp {new_temp}", jobs=1,
                                       tag=f"t{new_temp}")
        return other, vco_search.vctrl_search(other, band, vctrl_cal, slope=gain)

    temps = moved_temperatures(temp)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(moved, temps))
    at_temp = {temp: measure.one(band, vctrl_cal)}
    for new_temp, (other, (vctrl_moved, _)) in zip(temps, results):
        print(f"moved to {new_temp} C", file=sys.stderr)
        print(f"vctrl_moved_v = {vctrl_moved:.4f}")
        at_temp[new_temp] = other.one(band, vctrl_cal)

    # drift with band and vctrl kept, 85 C against -40 C
    print(f"drift_pct = {100 * (at_temp[85] / at_temp[-40] - 1):.2f}")

    low, high = gain_percent(measure, band, 0.5), gain_percent(measure, band, 1.2)
    print(f"kvco = {100 * gain:.1f}")
    print(f"kvco_low = {low:.1f}")
    print(f"kvco_high = {high:.1f}")
    print(f"kvco_low_vs_preset_pct = {100 * (low / (100 * gain) - 1):.1f}")
    print(f"kvco_high_vs_preset_pct = {100 * (high / (100 * gain) - 1):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, KeyError, ValueError) as error:
        print(f"vco_tune failed: {error}", file=sys.stderr)
        sys.exit(1)
