"""Band and control-voltage searches on any deck that contains the VCO and prints its frequency.

A template is deck text with these markers, replaced before each run:
  @BAND0@ .. @BAND3@  band bits as 0 or 1 (the deck scales them to a level)
  @VCTRL@             control voltage in volts
  @OPTIONS@           extra lines, for example a temperature for the moved-temperature runs
The deck must print `freq_hz = <value>`.
"""

import math
from pathlib import Path

from scripts import spice

F0 = 742.5e6


def fill(template, band, vctrl, options=""):
    text = template.replace("@VCTRL@", f"{vctrl:.6f}").replace("@OPTIONS@", options)
    for bit in range(4):
        text = text.replace(f"@BAND{bit}@", str((band >> bit) & 1))
    return text


class DeckMeasure:
    """Frequency at (band, vctrl) points, each point one ngspice run, two at a time."""

    def __init__(self, template, folder, options="", jobs=2, tag="vco"):
        self.template = template
        self.folder = Path(folder)
        self.options = options
        self.jobs = jobs
        self.tag = tag
        self.count = 0
        self.table = {}

    def __call__(self, points):
        items = []
        for band, vctrl in points:
            self.count += 1
            name = f"{self.tag}_{self.count:02d}_b{band}_v{vctrl:.4f}.sp"
            items.append((self.folder / name, fill(self.template, band, vctrl, self.options)))
        results = spice.run_many(items, self.jobs)
        freqs = []
        for (path, _), values in zip(items, results):
            (freq,) = spice.need(values, "freq_hz", where=str(path))
            freqs.append(freq)
        for point, freq in zip(points, freqs):
            self.table[point] = freq
        return freqs

    def one(self, band, vctrl):
        point = (band, round(vctrl, 6))
        if point not in self.table:
            self([point])
        return self.table[point]


def band_search(measure, vctrl, target=F0, bits=4):
    """Successive approximation over the band code at a fixed vctrl, then the nearer of
    the last code and its upper neighbour. Frequency must rise with the code."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure.one(trial, vctrl) <= target:
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    missing = [(c, round(vctrl, 6)) for c in candidates if (c, round(vctrl, 6)) not in measure.table]
    if missing:
        measure(missing)
    best = min(candidates, key=lambda c: abs(math.log(measure.one(c, vctrl) / target)))
    return best


def vctrl_search(measure, band, start, target=F0, slope=0.5, tolerance=2e-4, limit=(0.0, 1.8), tries=6):
    """Secant search on ln(f) for the vctrl that gives the target on one band.

    start is the first vctrl, slope the guessed gain in 1/V for the first step.
    Returns (vctrl, gain in 1/V from the last two points)."""
    v0 = start
    f0 = measure.one(band, v0)
    v1 = v0 + math.log(target / f0) / slope
    v1 = min(max(v1, limit[0]), limit[1])
    if abs(v1 - v0) < 1e-3:
        v1 = v0 + 0.02
    f1 = measure.one(band, v1)
    for _ in range(tries):
        gain = (math.log(f1) - math.log(f0)) / (v1 - v0)
        if abs(math.log(f1 / target)) < tolerance:
            return v1, gain
        if gain <= 0:
            raise spice.SpiceError(f"band {band}: frequency does not rise with vctrl near {v1:.3f} V")
        v2 = v1 + math.log(target / f1) / gain
        v2 = min(max(v2, limit[0]), limit[1])
        if v2 in (v0, v1):
            break
        v0, f0 = v1, f1
        v1, f1 = v2, measure.one(band, v2)
    if abs(math.log(f1 / target)) < 10 * tolerance:
        return v1, (math.log(f1) - math.log(f0)) / (v1 - v0)
    raise spice.SpiceError(f"band {band}: no vctrl in {limit} gives {target / 1e6:.1f} MHz")
