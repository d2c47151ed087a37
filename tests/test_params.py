import math
import re

import numpy as np
import pytest

from scripts import params
from scripts.phase import MeasureError
from scripts.spice import SpiceError

VDD = 1.8
F0 = 750e6
PERIOD = 1 / F0


def clock(phase_of_time, stop=40e-9, step=1e-12):
    """A sine clock around vdd/2 whose rising crossings fall where the phase is a whole cycle."""
    time = np.arange(0.0, stop, step)
    return time, VDD / 2 + VDD / 2 * np.sin(2 * math.pi * phase_of_time(time))


def evaluate(expression, code):
    """Value of one of the decoder's B-source expressions at v(code) = code."""
    text = expression.replace("v(code)", repr(code))
    text = re.sub(r"(.+) \? (\S+) : (\S+)$", r"(\2 if \1 else \3)", text)
    return eval(text, {"floor": math.floor, "abs": abs})


# sweep codes

def test_every_code_decodes_to_its_trim_and_mode():
    seen = set()
    for trim in range(params.TRIMS):
        for mode in params.MODES:
            assert params.decode(params.sweep_code(trim, mode)) == (trim, mode)
            seen.add(params.sweep_code(trim, mode))
    assert len(seen) == 3 * params.TRIMS
    assert params.decode(16 * 3 + 1.5) == (16, "up")


@pytest.mark.parametrize("value", [3.0, 2.7, -0.5, 96.5, float("nan")])
def test_decode_refuses_values_off_the_codes(value):
    with pytest.raises(SpiceError):
        params.decode(value)


def test_sources_drive_the_bits_and_forces_that_the_code_names():
    sources = {line.split()[0]: line.split(" v = ", 1)[1] for line in params.code_sources(VDD)}
    for trim in range(params.TRIMS):
        for mode in params.MODES:
            value = params.sweep_code(trim, mode)
            bits = [evaluate(sources[f"btrim{bit}"], value) for bit in range(5)]
            assert bits == [VDD * ((trim >> bit) & 1) for bit in range(5)]
            assert evaluate(sources["bforce_up"], value) == (VDD if mode == "up" else 0)
            assert evaluate(sources["bforce_dn"], value) == (VDD if mode == "down" else 0)


def test_pump_states_need_every_state_once():
    rows = [[params.sweep_code(trim, mode), trim + 0.1 * params.MODES.index(mode)]
            for trim in range(params.TRIMS) for mode in params.MODES]
    states = params.pump_states(np.array(rows), "test")
    assert states[(5, "down")] == pytest.approx(5.2)
    with pytest.raises(SpiceError):
        params.pump_states(np.array(rows[:-1]), "test")
    with pytest.raises(SpiceError):
        params.pump_states(np.array(rows + rows[:1]), "test")


def test_grid_check_refuses_a_shifted_sweep():
    grid = (0.5, 0.85, 1.2)
    params.check_grid(np.array([[0.5, 1], [0.85, 2], [1.2, 3]]), grid, "test")
    with pytest.raises(SpiceError):
        params.check_grid(np.array([[0.5, 1], [0.86, 2], [1.2, 3]]), grid, "test")
    with pytest.raises(SpiceError):
        params.check_grid(np.array([[0.5, 1], [0.85, 2]]), grid, "test")


# starting points

def test_only_steady_analog_nodes_are_set():
    common = {"xcp.fold": 1.2, "xcp.logic": 1.8, "xcp.dac4": 0.3, "vref": 0.85, "vint": 0.85,
              "vsupply#branch": -1e-3, "trim4": 1.8}
    other = common | {"xcp.fold": 1.21, "xcp.dac4": 0.0, "xcp.logic": 0.0}
    third = common | {"xcp.fold": 1.19, "vref": 0.86}
    assert params.analog_nodes([common, other, third], VDD) == ["vref", "xcp.fold"]
    with pytest.raises(SpiceError):
        params.analog_nodes([{"xcp.logic": 0.0}, {"xcp.logic": 1.8}], VDD)


def test_nodeset_lines_hold_every_node():
    names = [f"n{k}" for k in range(14)]
    lines = params.nodesets(names, {name: 0.1 * k for k, name in enumerate(names)})
    assert lines[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in lines[1:])
    text = " ".join(lines)
    assert "v(n13)=1.300000" in text and text.count("v(") == 14


# VCO frequency

def test_steady_clock_reads_its_frequency():
    time, volts = clock(lambda t: F0 * t + 0.1)
    assert params.settled_frequency(time, volts, VDD / 2) == pytest.approx(F0, rel=1e-6)
    time, volts = clock(lambda t: 2 * F0 * t)
    assert params.settled_frequency(time, volts, VDD / 2) == pytest.approx(2 * F0, rel=1e-6)


def test_start_up_transient_is_skipped():
    # 5 % fast at the start, dying away with 2 ns: 10 ns later about 340 ppm are left
    tau = 2e-9
    time, volts = clock(lambda t: F0 * (t + 0.05 * tau * (1 - np.exp(-t / tau))))
    measured = params.settled_frequency(time, volts, VDD / 2)
    assert 0 < measured / F0 - 1 < 5e-4
    first = params.settled_frequency(time, volts, VDD / 2, settle_periods=0, settle_time=0, spread=1)
    assert first / F0 - 1 > 0.02


def test_drifting_clock_is_refused():
    # 5 % over the run, so neighbouring periods differ by about 1700 ppm
    time, volts = clock(lambda t: F0 * t + 0.5 * (F0 * 0.05 / 40e-9) * t ** 2)
    with pytest.raises(MeasureError):
        params.settled_frequency(time, volts, VDD / 2)


def test_short_or_garbled_runs_are_refused():
    time, volts = clock(lambda t: F0 * t, stop=12e-9)
    with pytest.raises(MeasureError):
        params.settled_frequency(time, volts, VDD / 2)
    time, volts = clock(lambda t: F0 * t)
    volts[5000] = float("nan")
    with pytest.raises(MeasureError):
        params.settled_frequency(time, volts, VDD / 2)


# detector latency

def quadrature_edges(first, count=40, period=PERIOD):
    return {name: first + quarter * period / 4 + np.arange(count) * period
            for quarter, name in enumerate(("ck0", "ck90", "ck180", "ck270"))}


def test_transitions_land_an_eighth_from_the_edge_clocks():
    edges = quadrature_edges(0.3e-9)
    placed, period = params.transition_times(edges["ck90"], edges["ck270"], 8e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert [(lane, sign) for _, lane, sign in placed] == [("a", "up"), ("b", "up"), ("a", "dn"), ("b", "dn")] * 2
    for when, lane, sign in placed:
        clock_edges = edges["ck90" if lane == "a" else "ck270"]
        offset = when - clock_edges[np.argmin(np.abs(clock_edges - when))]
        assert offset == pytest.approx((-1 if sign == "up" else 1) * PERIOD / 8, abs=1e-15)
    times = [when for when, _, _ in placed]
    assert times[0] > 8e-9 and np.all(np.diff(times) > PERIOD)
    with pytest.raises(MeasureError):
        params.transition_times(edges["ck90"][:3], edges["ck270"], 8e-9)


def square(edges, step, time, high_for):
    volts = np.zeros_like(time)
    for edge in edges:
        volts[(time >= edge) & (time < edge + high_for)] = VDD
    return volts


def detector_waves(transitions, latency_a=1.15e-9, latency_b=1.82e-9, width=PERIOD):
    """Clocks and decisions as an ideal detector with the given latencies would give them."""
    step = 1e-12
    time = np.arange(0.0, 40e-9, step)
    edges = quadrature_edges(0.3e-9)
    wave = {name: square(rises, step, time, PERIOD / 2) for name, rises in edges.items()}
    for name in ("up_a", "dn_a", "up_b", "dn_b"):
        wave[name] = np.zeros_like(time)
    for when in transitions:
        for lane, clock_name, latency in (("a", "ck90", latency_a), ("b", "ck270", latency_b)):
            near = edges[clock_name][np.abs(edges[clock_name] - when) < PERIOD / 4]
            if len(near):
                sign = "up" if when < near[0] else "dn"
                start = near[0] + latency
                wave[f"{sign}_{lane}"][(time >= start) & (time < start + width)] = VDD
    return time, wave, edges


def test_latency_is_read_from_the_edge_clock():
    edges = quadrature_edges(0.3e-9)
    transitions = [edges["ck90"][6] - PERIOD / 8, edges["ck270"][9] + PERIOD / 8]
    time, wave, _ = detector_waves(transitions)
    records = params.decision_latency(time, wave, VDD, transitions, PERIOD)
    assert [(r["lane"], r["sign"]) for r in records] == [("a", "up"), ("b", "dn")]
    assert records[0]["latency_s"] == pytest.approx(1.15e-9, abs=2e-12)
    assert records[1]["latency_s"] == pytest.approx(1.82e-9, abs=2e-12)
    assert records[0]["offset_s"] == pytest.approx(-PERIOD / 8, abs=2e-12)
    assert records[1]["width_s"] == pytest.approx(PERIOD, abs=2e-12)


def test_transition_at_a_clock_edge_is_left_out():
    edges = quadrature_edges(0.3e-9)
    transitions = [edges["ck180"][6] + 20e-12]
    time, wave, _ = detector_waves(transitions)
    assert params.decision_latency(time, wave, VDD, transitions, PERIOD) == []


def test_missing_or_double_decision_is_refused():
    edges = quadrature_edges(0.3e-9)
    transitions = [edges["ck90"][6] - PERIOD / 8]
    time, wave, _ = detector_waves(transitions)
    silent = dict(wave, up_a=np.zeros_like(time))
    with pytest.raises(MeasureError):
        params.decision_latency(time, silent, VDD, transitions, PERIOD)
    both = dict(wave, dn_a=wave["up_a"])
    with pytest.raises(MeasureError):
        params.decision_latency(time, both, VDD, transitions, PERIOD)


# corner

def test_corner_temperature_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_1v62_m40\n.include models.spice\n.temp -40\n.param vdd=1.62\n")
    assert params.corner_temperature(header) == -40
    header.write_text("* no temperature\n")
    with pytest.raises(SpiceError):
        params.corner_temperature(header)
    header.write_text(".temp 27\n.temp 85\n")
    with pytest.raises(SpiceError):
        params.corner_temperature(header)
