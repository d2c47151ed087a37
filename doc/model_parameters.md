# Loop model parameters

The real-number model takes its numbers from transistor-level block runs at the corner it
simulates. `scripts/params.py` runs them inside a command bench: `measure()` takes the header and
netlist that signoff hands the bench, and returns a plain dictionary in SI units, which `write()`
saves as JSON. Run as a bench, the script prints a few figures and leaves `params.json` in the run
folder. At one corner the whole measurement takes 150 to 185 s of CPU, two ngspice runs at a time.

## Results

| key | unit | what it is |
|---|---|---|
| `vdd`, `temp` | V, °C | the corner's supply and the temperature of every deck |
| `vmid_v` | V | vint on the preset divider (vmid_en high, pump idle at trim 16) |
| `preset_ohm` | Ω | source resistance of the preset seen from vint, from ±2 µA into vint |
| `amp` | V | rows of vint and vref − vint, vint held at 0.4 to 1.3 V in 0.1 V steps, pump idle at trim 16 |
| `step` | V | records of vint, trim and vctrl − vint forced up, forced down and idle, for every trim at vint 0.6 V, `vmid_v` and 1.1 V |
| `iint` | A | records of trim and the current into vint forced up and forced down, both lanes, int_en high, at `vmid_v` |
| `cint_f` | F | capacitance at vint with the pump and filter attached, from the admittance at 1 MHz |
| `leak` | A | rows of vint and the current into vint with every path off and int_hold high, at 0.5, 0.85 and 1.2 V |
| `vco_band` | V, Hz | rows of band, vctrl and frequency for every band at the vctrl that the preset gives |
| `vco_curve` | V, Hz | the same for bands 4, 8 and 12 at vctrl 0.4 to 1.3 V |
| `latency_s` | s | detector latency, the mean of the two lanes |
| `latency_lane` | s | lane A's latency from ck90, lane B's from ck270 |
| `decision_width_s` | s | how long a decision stays high |
| `latency_period_s`, `latency_band` | s | the clock period and band of the latency run |
| `latency_events` | | each transition's lane, sign, offset from its edge clock, latency and width |
| `cpu_s`, `cpu_parts_s` | s | ngspice CPU time, in total and for the pump, the two VCO tables and the detector |

Currents into vint are positive when they charge it. With the pump idle vctrl equals vref, so the
idle column of `step` is the amplifier's offset at that vint, and the preset's vctrl in `vco_band`
is `vmid_v` plus that offset.

## How each figure is measured

The charge pump and loop filter are the cells of the core, driven by sources. Every pump state is
one point of a `.dc` sweep of a code source, from which behavioural sources set the five trim bits
and the two forces. Each point starts from a `.nodeset` of the analog nodes of a solution at the
same vint, which makes the direct Newton iteration converge, and the result does not depend on it.
The leakage deck lowers gmin to 1e-15 S, as `lf_hold` does. If C at vint is more than 20 % away
from the 200 pF of the four MIM capacitors, or the amplifier does not follow, the run fails.

The VCO is the extracted cell with `clk_buf` and the clock loads of `vco_tune`, biased as in the core:
20 µA into the pump's bias master (`cp_bias`), whose copy feeds the VCO. Every point is its
own transient from its own operating point, run one after another in one ngspice process per table,
each as long as the period of the point before it asks for. The ring starts up to 6 % fast and the
error dies away over about 10 ns, so the frequency comes from two periods after both 7 periods and
10 ns have passed, and those periods must agree within 500 ppm. Steps are 7 ps against the 5 ps of
`vco_tune`. A staircase of band codes in one run did not settle in 14 ns a level (see the design
notes), so it is not used.

Against 40 ns runs of `vco_tune`'s deck read after 20 ns (`python3 scripts/params.py --check`, which
checks the lowest, middle and highest bands and both ends and the middle of two curves), the short
runs agree within 0.05 %.

| corner | largest difference of 8 points |
|---|---|
| tt_1v80_27 | 97 ppm |
| tt_1v80_27 at 85 °C | 174 ppm |
| ss_1v62_m40 | 48 ppm |
| ff_1v98_85 | 320 ppm |

The detector's latency comes from the VCO, `clk_buf` and `bbpd`, with 10 fF on each decision and
the data from 100 Ω with 0.3 pF at each pin. A first run with the data still gives the edge clocks.
The second places eight lone transitions an eighth of a period before and after ck90 and ck270, so
that no latch samples near a transition, and each must give exactly one decision of the expected
lane and sign. Latency runs from the edge clock's rising crossing to the decision's crossing of
vdd/2.
