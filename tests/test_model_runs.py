import os
from collections import Counter

import numpy as np
import pytest

from muniir import model_runs
from muniir.kernel_tones import PHASES, SLOT
from muniir.measure import MeasureError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


# printed values

def test_echoed_values_are_read():
    values = model_runs.echoed_values(read_case("model_runs_switches.log"),
                                      ["r_sample_up", "r_share_down", "c_ra0", "c_mim0"])
    assert values["r_sample_up"] == pytest.approx(68.7745)
    assert values["r_share_down"] == pytest.approx(137.554)
    assert values["c_ra0"] == pytest.approx(2.2375e-12)


def test_missing_or_garbled_value_fails():
    with pytest.raises(MeasureError, match="r_share_down"):
        model_runs.echoed_values(read_case("garbled_model_runs.log"), ["r_sample_up", "r_share_down"])
    with pytest.raises(MeasureError, match="r_share_up"):
        model_runs.echoed_values(read_case("garbled_model_runs.log"), ["r_sample_up", "r_share_up"])


def test_value_printed_twice_fails():
    text = read_case("model_runs_switches.log") + "c_mim0 = 1.1E-12\n"
    with pytest.raises(MeasureError, match="twice"):
        model_runs.echoed_values(text, ["c_mim0"])


def test_resistance_from_both_steps():
    values = model_runs.echoed_values(read_case("model_runs_switches.log"),
                                      ["r_sample_up", "r_sample_down", "r_share_up", "r_share_down"])
    assert model_runs.resistance(values, "r_sample") == pytest.approx(68.83785)
    assert model_runs.resistance(values, "r_share") == pytest.approx(137.7795)


@pytest.mark.parametrize("up, down", [(100.0, 120.0), (120.0, 100.0), (-100.0, -100.0)])
def test_unequal_or_negative_resistance_fails(up, down):
    with pytest.raises(MeasureError):
        model_runs.resistance({"r_up": up, "r_down": down}, "r")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 5e3, -1.0])
def test_checked_figure_out_of_range_fails(value):
    with pytest.raises(MeasureError):
        model_runs.checked("r_sample_ohm", value)
    assert model_runs.checked("r_sample_ohm", 68.8) == 68.8


# node capacitance against the netlist

UNIT = (22.21, 22.21)
SMALL = (19.75, 19.75)


def test_flat_netlist_capacitance():
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel.spice"), ["ra0", "rb0", "ch1p"])
    assert units == {"ra0": {UNIT: 2}, "rb0": {UNIT: 1}, "ch1p": {UNIT: 3}}
    assert plain["ra0"] == pytest.approx(155e-15)
    assert plain["rb0"] == pytest.approx(20e-15)
    assert plain["ch1p"] == pytest.approx(2.005e-12)


def test_hierarchical_netlist_capacitance():
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_schematic.spice"),
                                                  ["ra0", "rb0", "ch1p", "ch3p"])
    assert units == {"ra0": {UNIT: 2}, "rb0": {UNIT: 2}, "ch1p": {UNIT: 3}, "ch3p": {UNIT: 3}}
    assert all(value == 0 for value in plain.values())


def test_two_size_netlist_capacitance():
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_two_sizes.spice"),
                                                  ["ra0", "rb0", "ch1p", "ch2p"])
    assert units == {"ra0": {SMALL: 2}, "rb0": {SMALL: 2}, "ch1p": {UNIT: 3},
                     "ch2p": {UNIT: 1, (16.0, 16.0): 1}}
    assert plain["ra0"] == pytest.approx(134.9e-15)
    assert plain["rb0"] == pytest.approx(128e-15)
    assert plain["ch1p"] == pytest.approx(1.42e-12)
    assert plain["ch2p"] == pytest.approx(20e-15)
    assert model_runs.mim_sizes(units) == [(16.0, 16.0), SMALL, UNIT]


ROTATING_UNIT = (16.8, 16.8)
SPLIT_NODES = ["ra0", "ch1p", "ch1p_sw"]
SPLIT_UNITS = {ROTATING_UNIT: 0.58e-12, UNIT: 1.0e-12}


def test_split_history_netlist_capacitance():
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_split.spice"), SPLIT_NODES)
    assert units == {"ra0": {ROTATING_UNIT: 2}, "ch1p": {UNIT: 2}, "ch1p_sw": {UNIT: 3}}
    assert plain == {"ra0": pytest.approx(60e-15), "ch1p": 0.0, "ch1p_sw": pytest.approx(40e-15)}
    assert model_runs.mim_sizes(units) == [ROTATING_UNIT, UNIT]


def split_values(channel):
    """The switches run's figures for the split case: 30 fF of junctions on each node,
    and the on gate's channel on the joined pair."""
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_split.spice"), SPLIT_NODES)
    values, sizes = simulated(units, plain, SPLIT_UNITS, 30e-15)
    values["c_joined_ch1p"] = values["c_ch1p"] + values["c_ch1p_sw"] + channel
    return values, sizes, plain, units


def test_switched_part_of_a_split_history():
    values, sizes, plain, units = split_values(0.17e-12)
    unit_value = model_runs.unit_values(values, sizes)
    fixed = model_runs.node_capacitance(values, plain, units, unit_value)
    assert fixed["ra0"] == pytest.approx(1.25e-12)
    assert fixed["ch1p"] == pytest.approx(2.03e-12)
    parts = model_runs.switched_capacitance(values, plain, units, unit_value, fixed,
                                            history=["ch1p"], switched=["ch1p_sw"])
    assert parts == (pytest.approx(3.0e-12 + 40e-15 + 30e-15 + 0.17e-12),)


@pytest.mark.parametrize("channel", [-0.1e-12, 1.0e-12])
def test_switched_part_off_the_netlist_fails(channel):
    values, sizes, plain, units = split_values(channel)
    unit_value = model_runs.unit_values(values, sizes)
    fixed = model_runs.node_capacitance(values, plain, units, unit_value)
    with pytest.raises(MeasureError, match="ch1p_sw"):
        model_runs.switched_capacitance(values, plain, units, unit_value, fixed,
                                        history=["ch1p"], switched=["ch1p_sw"])


def test_switched_part_with_wiring_to_its_own_node(tmp_path):
    path = tmp_path / "kernel.spice"
    path.write_text(read_case("model_runs_kernel_split.spice").replace("Cw1 ra0 vss 60f",
                                                                      "Cw1 ra0 vss 60f\nCc ch1p ch1p_sw 60f"))
    plain, units = model_runs.netlist_capacitance(str(path), SPLIT_NODES)
    coupling = model_runs.coupling_capacitance(str(path), [("ch1p", "ch1p_sw")])
    assert coupling == {"ch1p_sw": pytest.approx(60e-15)}
    values, sizes = simulated(units, plain, SPLIT_UNITS, 30e-15)
    # across the joined pair the coupling is not seen, on each node alone it is
    values["c_joined_ch1p"] = values["c_ch1p"] + values["c_ch1p_sw"] + 0.05e-12 - 2 * 60e-15
    unit_value = model_runs.unit_values(values, sizes)
    fixed = model_runs.node_capacitance(values, plain, units, unit_value)
    with pytest.raises(MeasureError, match="ch1p_sw"):
        model_runs.switched_capacitance(values, plain, units, unit_value, fixed,
                                        history=["ch1p"], switched=["ch1p_sw"])
    parts = model_runs.switched_capacitance(values, plain, units, unit_value, fixed,
                                            history=["ch1p"], switched=["ch1p_sw"], coupling=coupling)
    assert parts == (pytest.approx(3.0e-12 + 40e-15 + 30e-15 + 0.05e-12 - 60e-15),)


def test_coupling_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_runs.coupling_capacitance(str(tmp_path / "none.spice"), [("ch1p", "ch1p_sw")])


def test_split_history_without_its_switched_node_fails(tmp_path):
    path = tmp_path / "kernel.spice"
    path.write_text(read_case("model_runs_kernel_split.spice").replace("ch1p_sw", "ch1q_sw"))
    with pytest.raises(MeasureError, match="ch1p_sw"):
        model_runs.netlist_capacitance(str(path), SPLIT_NODES)


def test_the_adcs_unit_is_always_simulated():
    assert model_runs.mim_sizes({"ra0": Counter({SMALL: 2})}) == [SMALL, UNIT]


def test_netlist_without_a_node_fails():
    with pytest.raises(MeasureError, match="ch2n"):
        model_runs.netlist_capacitance(case("model_runs_kernel.spice"), ["ra0", "ch2n"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_runs.netlist_capacitance(str(tmp_path / "none.spice"), ["ra0"])


@pytest.mark.parametrize("old, new", [("l=22.21 w=22.21\nX3", "l=22,21 w=22.21\nX3"),
                                      ("l=22.21 w=22.21\nX3", "l=22.21\nX3")])
def test_mim_without_a_readable_size_fails(tmp_path, old, new):
    text = read_case("model_runs_kernel.spice")
    assert old in text
    path = tmp_path / "kernel.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match="size"):
        model_runs.netlist_capacitance(str(path), ["ra0"])


def simulated(units, plain, unit_value, junctions):
    """Node totals as the switches run would print them, and its MIM probes."""
    sizes = model_runs.mim_sizes(units)
    values = {f"c_mim{index}": unit_value[size] for index, size in enumerate(sizes)}
    for node, counted in units.items():
        mim = sum(count * unit_value[size] for size, count in counted.items())
        values[f"c_{node}"] = mim + plain[node] + junctions
    return values, sizes


def test_node_capacitance_agrees_with_the_netlist():
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel.spice"), ["ra0", "rb0", "ch1p"])
    values, sizes = simulated(units, plain, {UNIT: 1.0e-12}, 0.08e-12)
    unit_value = model_runs.unit_values(values, sizes)
    assert unit_value == {UNIT: pytest.approx(1.0e-12)}
    measured = model_runs.node_capacitance(values, plain, units, unit_value)
    assert measured["ra0"] == pytest.approx(2.235e-12)
    assert measured["ch1p"] == pytest.approx(5.085e-12)


TWO_SIZES = {SMALL: 0.79e-12, UNIT: 1.0e-12, (16.0, 16.0): 0.52e-12}


def test_node_capacitance_of_two_sizes():
    nodes = ["ra0", "rb0", "ch1p", "ch2p"]
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_two_sizes.spice"), nodes)
    values, sizes = simulated(units, plain, TWO_SIZES, 0.087e-12)
    unit_value = model_runs.unit_values(values, sizes)
    assert unit_value[SMALL] == pytest.approx(0.79e-12)
    assert unit_value[UNIT] == pytest.approx(1.0e-12)
    measured = model_runs.node_capacitance(values, plain, units, unit_value)
    assert measured["ra0"] == pytest.approx(1.8019e-12)
    assert measured["rb0"] == pytest.approx(1.795e-12)
    assert measured["ch1p"] == pytest.approx(4.507e-12)
    assert measured["ch2p"] == pytest.approx(1.627e-12)


def test_sizes_taken_for_each_other_fail():
    # the two unit values swapped: each node's units then leave a junction part
    # far from the switches' own, one way or the other
    nodes = ["ra0", "ch1p"]
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_two_sizes.spice"), nodes)
    values, sizes = simulated(units, plain, TWO_SIZES, 0.087e-12)
    swapped = {SMALL: TWO_SIZES[UNIT], UNIT: TWO_SIZES[SMALL]}
    for node in nodes:
        with pytest.raises(MeasureError, match=node):
            model_runs.node_capacitance(values, plain, {node: units[node]}, swapped)


def test_node_without_its_units_simulated_fails():
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel_two_sizes.spice"), ["ch2p"])
    with pytest.raises(MeasureError, match="size"):
        model_runs.node_capacitance({"c_ch2p": 1.6e-12}, plain, units, {UNIT: 1.0e-12})


@pytest.mark.parametrize("value", [0.395e-12, 1.58e-12, float("nan")])
def test_unit_off_its_area_fails(value):
    with pytest.raises(MeasureError):
        model_runs.unit_values({"c_mim0": value, "c_mim1": 1.0e-12}, [SMALL, UNIT])


@pytest.mark.parametrize("junctions", [-0.05e-12, 0.5e-12])
def test_node_capacitance_off_the_netlist_fails(junctions):
    plain, units = model_runs.netlist_capacitance(case("model_runs_kernel.spice"), ["ra0", "rb0"])
    values, sizes = simulated(units, plain, {UNIT: 1.0e-12}, junctions)
    with pytest.raises(MeasureError):
        model_runs.node_capacitance(values, plain, units, model_runs.unit_values(values, sizes))


# clock generator

def trapezoid(time, rises, falls, ramp, low=0.0, high=VDD):
    """Pulses whose half-swing crossings are at rises and falls, with linear ramps."""
    points = [(time[0], low)]
    for rise, fall in zip(rises, falls):
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, low)]
    points.append((time[-1], low))
    at, level = zip(*points)
    return np.interp(time, at, level)


def clock_record(width=5.6e-9, delay=1.5e-9, edge=0.3e-9, sample=4.05e-9, slots=24, swap=None):
    time = np.arange(0, (slots + 2) * SLOT, 5e-12)
    ramp = edge / 0.8
    edges = 1.05e-9 + SLOT * np.arange(slots + 1)
    table = {"time": time, "v(clk)": trapezoid(time, edges, edges + SLOT / 2, 0.1e-9)}
    for index, phase in enumerate(PHASES):
        rises = [edges[j] + delay for j in range(slots) if j % len(PHASES) == index]
        falls = [rise + width for rise in rises]
        table[f"v({phase})"] = trapezoid(time, rises, falls, ramp)
        table[f"v({phase}_b)"] = VDD - table[f"v({phase})"]
    if swap:
        first, second = swap
        table[f"v({first})"], table[f"v({second})"] = table[f"v({second})"], table[f"v({first})"]
    opens = [edges[j] + sample for j in range(slots) if j % 5 == 4]
    table["v(track)"] = VDD - trapezoid(time, opens, [instant + 15.6e-9 for instant in opens], 0.1e-9)
    return table


def test_clock_timing_of_a_known_record():
    timing = model_runs.clock_timing(clock_record(), VDD)
    assert timing.t_on_s == pytest.approx(5.6e-9, abs=1e-12)
    assert timing.gap_s == pytest.approx(SLOT - 5.6e-9, abs=1e-12)
    assert timing.phase_delay_s == pytest.approx(1.5e-9, abs=1e-12)
    assert timing.edge_s == pytest.approx(0.3e-9, abs=1e-12)
    assert timing.sample_after_edge_s == pytest.approx(4.05e-9, abs=1e-12)
    assert timing.sample_after_phase_s == pytest.approx((4.05e-9 - 1.5e-9,) * 2, abs=1e-12)


def test_clock_timing_of_another_record():
    timing = model_runs.clock_timing(clock_record(width=5.2e-9, delay=1.0e-9, edge=0.15e-9, sample=4.5e-9), VDD)
    assert timing.t_on_s == pytest.approx(5.2e-9, abs=1e-12)
    assert timing.phase_delay_s == pytest.approx(1.0e-9, abs=1e-12)
    assert timing.edge_s == pytest.approx(0.15e-9, abs=1e-12)
    assert timing.sample_after_edge_s == pytest.approx(4.5e-9, abs=1e-12)
    assert timing.sample_after_phase_s == pytest.approx((4.5e-9 - 1.0e-9,) * 2, abs=1e-12)


def test_adc_instant_into_each_p4_line():
    def record(delay_s0, delay_s1):
        table = clock_record(delay=delay_s0, sample=3.2e-9)
        other = clock_record(delay=delay_s1, sample=3.2e-9)
        table["v(p4s1)"], table["v(p4s1_b)"] = other["v(p4s1)"], other["v(p4s1_b)"]
        return table

    assert model_runs.sample_after_phase(record(1.0e-9, 1.03e-9), VDD) == \
        pytest.approx((2.2e-9, 2.17e-9), abs=1e-12)
    assert model_runs.sample_after_phase(record(1.03e-9, 1.0e-9), VDD) == \
        pytest.approx((2.17e-9, 2.2e-9), abs=1e-12)


def test_adc_instant_into_p4_needs_no_clock():
    record = clock_record(delay=1.0e-9, sample=3.2e-9)
    del record["v(clk)"]
    assert model_runs.sample_after_phase(record, VDD) == pytest.approx((2.2e-9, 2.2e-9), abs=1e-12)


def test_phases_out_of_order_fail():
    with pytest.raises(MeasureError, match="order"):
        model_runs.clock_timing(clock_record(swap=("p1s0", "p2s0")), VDD)


def test_adc_opening_outside_p4_fails():
    with pytest.raises(MeasureError, match="p4"):
        model_runs.sample_after_edge(clock_record(sample=-1.0e-9), VDD)
    with pytest.raises(MeasureError, match="p4"):
        model_runs.sample_after_phase(clock_record(sample=-1.0e-9), VDD)


def test_overlapping_phases_fail():
    with pytest.raises(MeasureError):
        model_runs.clock_timing(clock_record(width=6.5e-9), VDD)


def test_clock_record_without_a_phase_fails(tmp_path):
    table = clock_record(slots=12)
    names = ["time", "v(clk)", "v(track)"] + [f"v({p})" for p in PHASES if p != "p3s1"]
    path = tmp_path / "clockgen.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    columns = ["time", "v(clk)", "v(track)"] + [f"v({p})" for p in PHASES]
    with pytest.raises(MeasureError, match="p3s1"):
        read_table(str(path), columns)


# charge injection

def injection_record(step, drift=0.0):
    time = np.arange(0, 7e-9, 10e-12)
    ramp = 0.4e-9
    node = 0.6 + step * np.clip((time - 2e-9) / ramp, 0, 1) + drift * np.clip(time - 2.5e-9, 0, None) / 1e-9
    return {"time": time, "v(qb)": node, "v(gate)": np.zeros_like(time)}


@pytest.mark.parametrize("step", [-10e-3, 4e-3])
def test_injected_charge_keeps_its_sign(step):
    charge = model_runs.injected_charge(injection_record(step), 2e-9, 0.4e-9)
    assert charge == pytest.approx(2e-12 * step, rel=1e-6)


def test_node_that_does_not_hold_fails():
    with pytest.raises(MeasureError, match="hold"):
        model_runs.injected_charge(injection_record(-10e-3, drift=2e-3), 2e-9, 0.4e-9)


def test_short_injection_record_fails():
    record = injection_record(-10e-3)
    short = {name: values[:300] for name, values in record.items()}
    with pytest.raises(MeasureError):
        model_runs.injected_charge(short, 2e-9, 0.4e-9)


# follower

def follower_response(gain=0.97, pole=5.3e6, bend=2e-16):
    freqs = np.logspace(3, 8, 101)
    return freqs, 1 / (1 / gain + bend * freqs ** 2 + 1j * freqs / (gain * pole))


def test_pole_and_gain_of_a_known_response():
    freqs, response = follower_response()
    gain, pole = model_runs.single_pole(freqs, response, model_runs.POLE_FIT)
    assert gain == pytest.approx(0.97, rel=1e-6)
    assert pole == pytest.approx(5.3e6, rel=1e-6)


def test_low_pole_is_fitted_below_the_sampler_pole():
    # a starved follower: pole at 0.5 MHz, the ADC sampler's own pole at 40 MHz
    freqs = np.logspace(3, 8, 101)
    response = 0.9 / ((1 + 1j * freqs / 0.5e6) * (1 + 1j * freqs / 40e6))
    band = model_runs.pole_band(freqs, response)
    assert band[1] == pytest.approx(1e6, rel=0.15)
    gain, pole = model_runs.single_pole(freqs, response, band)
    assert pole == pytest.approx(0.5e6, rel=0.02)
    # the nominal follower keeps the whole band
    freqs, response = follower_response()
    assert model_runs.pole_band(freqs, response)[1] == model_runs.POLE_FIT[1]


def test_flat_response_has_no_pole_band():
    freqs = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError):
        model_runs.pole_band(freqs, np.full(len(freqs), 0.9 + 0j))


def test_two_close_poles_fail():
    freqs = np.logspace(3, 8, 101)
    response = 0.97 / ((1 + 1j * freqs / 5e6) * (1 + 1j * freqs / 8e6))
    with pytest.raises(MeasureError, match="pole"):
        model_runs.single_pole(freqs, response, model_runs.POLE_FIT)


def test_garbled_response_record_fails():
    with pytest.raises(MeasureError):
        read_table(case("garbled_model_runs_ac.dat"), ["frequency", "h_re", "h_im"])


def noise_spectrum(white=1.07e-17, corner=44e3, slope=1.0):
    freqs = 10e3 * np.arange(1, 301)
    return freqs, np.sqrt(2 * white * (1 + (corner / freqs) ** slope))


def test_white_and_flicker_of_a_known_spectrum():
    white, corner = model_runs.white_and_flicker(*noise_spectrum())
    assert white == pytest.approx(1.07e-17, rel=1e-6)
    assert corner == pytest.approx(44e3, rel=1e-6)


def test_white_and_flicker_of_another_spectrum():
    white, corner = model_runs.white_and_flicker(*noise_spectrum(white=4e-18, corner=200e3))
    assert white == pytest.approx(4e-18, rel=1e-6)
    assert corner == pytest.approx(200e3, rel=1e-6)


def test_steeper_flicker_fails():
    with pytest.raises(MeasureError, match="flicker"):
        model_runs.white_and_flicker(*noise_spectrum(slope=2.0))


def test_noise_record_without_its_points_fails():
    freqs, inoise = noise_spectrum()
    with pytest.raises(MeasureError, match="3e"):
        model_runs.white_and_flicker(freqs[:-1], inoise[:-1])


def test_noise_contributions_are_read():
    found = model_runs.noise_contributions(read_case("model_runs_noise.log"))
    assert found["rsrc"] == pytest.approx(4.070133e-06)
    assert found["r.xr1.rbody"] == pytest.approx(8.731415e-07)


@pytest.mark.parametrize("old, new", [
    ("onoise_total_rsrc = 4.070133e-06", "onoise_total_rsrc = 0.000000e+00"),
    ("onoise_total_r.xr1.rbody = 8.731415e-07", "onoise_total_r.xr1.rbody = 0.000000e+00"),
    ("lvt.id = 2.267130e-06", "lvt.id = -2.267130e-06"),
    ("lvt.1overf = 1.104210e-06", "lvt.1overf = nan"),
])
def test_silent_resistor_or_bad_noise_fails(old, new):
    text = read_case("model_runs_noise.log")
    assert old in text
    with pytest.raises(MeasureError):
        model_runs.noise_contributions(text.replace(old, new))


def test_noise_run_without_a_summary_fails():
    with pytest.raises(MeasureError):
        model_runs.noise_contributions(read_case("model_runs_switches.log"))


# sampling gates and the ADC sampler

def test_replay_window_of_a_known_record():
    table = clock_record()
    start, stop, width = model_runs.replay_window(table["time"], table["v(p2s0)"], VDD)
    margin = model_runs.REPLAY_MARGIN
    # p2s0's last whole pulse is the one of slot 22
    assert start == pytest.approx(1.05e-9 + 22 * SLOT + 1.5e-9 - margin, abs=1e-12)
    assert width == pytest.approx(5.6e-9, abs=1e-12)
    assert stop - start == pytest.approx(width + 2 * margin, abs=1e-12)


def test_replay_window_without_a_clean_pulse_fails():
    time = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(MeasureError, match="whole pulse"):
        model_runs.replay_window(time, np.zeros_like(time), VDD)
    close = trapezoid(time, [8e-9, 17.5e-9], [16.5e-9, 24e-9], 0.2e-9)
    with pytest.raises(MeasureError, match="low"):
        model_runs.replay_window(time, close, VDD)


def test_replay_source_plays_the_window_from_zero():
    table = clock_record()
    time, values = table["time"], table["v(p2s0)"]
    start, stop, _ = model_runs.replay_window(time, values, VDD)
    line = model_runs.replay_source("p2s0", "p2s0", time, values, start, stop)
    assert line.startswith("Vp2s0 p2s0 0 pwl(0 0 ")
    points = np.array(line[line.index("(") + 1:-1].split(), dtype=float)
    at, level = points[0::2], points[1::2]
    assert at[-1] == pytest.approx(stop - start, rel=1e-5)
    assert np.all(np.diff(at) > 0)
    assert np.max(level) == pytest.approx(VDD)
    assert np.interp(3e-9, at, level) == pytest.approx(VDD)


def test_replay_plays_every_line_once():
    lines, widths, stop = model_runs.replay_lines(clock_record(), VDD)
    assert set(widths) == set(PHASES)
    assert all(width == pytest.approx(5.6e-9, abs=1e-12) for width in widths.values())
    sources = [line.split()[0] for line in lines if " pwl(" in line]
    assert sorted(sources) == sorted([f"V{p}" for p in PHASES] + [f"V{p}_b" for p in PHASES] + ["Vtrack"])
    # the ADC's track pulse is the longest
    assert stop == pytest.approx(15.65e-9 + 2 * model_runs.REPLAY_MARGIN, abs=1e-12)


DECKS = ["clock", "switches", "follower", "input", "sampling", "tones"]


@pytest.mark.parametrize("name", DECKS)
def test_each_deck_is_a_plain_ngspice_deck(name):
    text = model_runs.deck_text(name, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith(f"model {name}:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"
    assert "$SIGNOFF" not in text and "$ROOT" not in text
    for line in lines[3:]:
        if line.startswith(".include") and line.split()[1] not in (model_runs.REPLAY, model_runs.PHASE_SOURCES):
            assert os.path.exists(line.split()[1]), line


def test_deck_takes_the_runs_values():
    text = model_runs.deck_text("tones", "h.spice", "n.spice", {"mode": "0", "f2": "2e+06", "window": "7.5e-07"})
    assert ".param mode=0" in text.splitlines()
    assert ".param f1=250k f2=2e+06 f3=2meg" in text.splitlines()
    assert ".param settle=1.5u window=7.5e-07" in text.splitlines()


def test_deck_without_a_value_or_missing_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="vdd_low"):
        model_runs.deck_text("tones", "h.spice", "n.spice", {"vdd_low": "1"})
    monkeypatch.setattr(model_runs, "DECKS", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot read"):
        model_runs.deck_text("tones", "h.spice", "n.spice")


def sampled_record(betas, injections, adc_gain=1.003, step=model_runs.SAMPLING_STEP, end_drift=0.0):
    time = np.arange(0, 10e-9, 10e-12)
    table = {"time": time}
    opened = np.clip((time - 6e-9) / 0.4e-9, 0, 1)
    for phase, beta, injection in zip(PHASES, betas, injections):
        for case, final in (("hold", beta * (1 + injection)), ("level", 1 + injection)):
            for half, sign in (("p", 1), ("n", -1)):
                level = 0.6 + sign * step / 2 * (1 + (final - 1) * opened)
                table[f"v({case}_{phase}_{half})"] = level + end_drift * time / 1e-9
    for half, sign in (("p", 1), ("n", -1)):
        table[f"v(adc_{half})"] = 1.13 + sign * step / 2 * (1 + (adc_gain - 1) * opened)
    return table


BETAS = np.linspace(0.36, 0.40, len(PHASES))
INJECTIONS = np.linspace(0.012, 0.006, len(PHASES))
WIDTHS = dict(zip(PHASES, np.linspace(5.55e-9, 5.65e-9, len(PHASES))))


def test_sampling_figures_of_a_known_record():
    r_total, c_node, t_on = 2570.0, 2.24e-12, 5.62e-9
    figures = model_runs.sampling_figures(sampled_record(BETAS, INJECTIONS), WIDTHS, t_on, r_total, c_node)
    conducting = -np.log(BETAS) * r_total * c_node
    expected = t_on - np.mean(np.array(list(WIDTHS.values())) - conducting)
    assert figures["t_sample_s"] == pytest.approx(expected, abs=1e-13)
    assert figures["sample_injection"] == pytest.approx(np.mean(INJECTIONS), abs=1e-9)
    assert figures["adc_gain"] == pytest.approx(1.003, abs=1e-9)
    # the gate's own charge is told apart from a shorter window
    plain = model_runs.sampling_figures(sampled_record(BETAS, 0 * INJECTIONS), WIDTHS, t_on, r_total, c_node)
    assert plain["t_sample_s"] == pytest.approx(figures["t_sample_s"], abs=1e-13)
    assert plain["sample_injection"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("column", ["v(hold_p3s0_p)", "v(level_p1s1_p)"])
def test_swapped_gate_pair_fails(column):
    table = sampled_record(BETAS, INJECTIONS)
    other = column.replace("_p)", "_n)")
    table[column], table[other] = table[other], table[column]
    with pytest.raises(MeasureError, match="gate"):
        model_runs.sampling_figures(table, WIDTHS, 5.62e-9, 2570.0, 2.24e-12)


def test_node_that_drifts_after_the_gate_opens_fails():
    with pytest.raises(MeasureError, match="hold"):
        model_runs.sampling_figures(sampled_record(BETAS, INJECTIONS, end_drift=1e-3), WIDTHS,
                                    5.62e-9, 2570.0, 2.24e-12)


def test_sampling_record_without_a_gate_fails():
    table = sampled_record(BETAS, INJECTIONS)
    del table["v(level_p4s1_n)"]
    with pytest.raises(KeyError):
        model_runs.sampling_figures(table, WIDTHS, 5.62e-9, 2570.0, 2.24e-12)


@pytest.mark.parametrize("plus, minus", [(0.34e-12, 0.35e-12), (0.35e-12, 0.34e-12)])
def test_input_capacitance_is_the_mean(plus, minus):
    assert model_runs.input_capacitance({"c_vinp": plus, "c_vinn": minus}) == pytest.approx(0.345e-12)


@pytest.mark.parametrize("plus, minus", [(0.30e-12, 0.40e-12), (0.40e-12, 0.30e-12), (-0.3e-12, -0.3e-12)])
def test_unequal_or_negative_input_capacitance_fails(plus, minus):
    with pytest.raises(MeasureError):
        model_runs.input_capacitance({"c_vinp": plus, "c_vinn": minus})


# tone run

GAINS = {250e3: 0.43 * np.exp(-0.35j), 1e6: 0.31 * np.exp(-1.75j), 2e6: 0.089 * np.exp(2.97j)}


PROBED = {"ch3": {250e3: 0.44 * np.exp(-0.30j), 1e6: 0.32 * np.exp(-1.60j), 2e6: 0.095 * np.exp(3.0j)},
          "out": {250e3: 0.435 * np.exp(-0.31j), 1e6: 0.315 * np.exp(-1.65j), 2e6: 0.091 * np.exp(2.9j)}}


def tone_record(gains, length=3.2e-6, step=0.25e-9, probed=PROBED):
    time = np.arange(0, length, step)
    period = 5 * SLOT
    phase = np.mod(time, period)
    track = np.where(phase < period / 2, VDD, 0.0)
    sampled = np.where(phase < period / 2, time, time - (phase - period / 2))

    def tones(at, found):
        diff = np.zeros_like(at)
        for f, source_phase in zip(model_runs.MODEL_FREQS, model_runs.MODEL_PHASES):
            diff += model_runs.TONE_EMF * abs(found[f]) * np.sin(2 * np.pi * f * at + source_phase + np.angle(found[f]))
        return diff

    diff = tones(sampled, gains)
    table = {"time": time, "v(track)": track, "v(holdp)": 1.1 + diff / 2, "v(holdn)": 1.1 - diff / 2}
    for probe, (plus, minus) in model_runs.PROBES.items():
        diff = tones(time, probed[probe])
        table[plus], table[minus] = 0.6 + diff / 2, 0.6 - diff / 2
    return table


def test_gains_of_a_known_record():
    gains = model_runs.tone_gains(tone_record(GAINS), 1e-6, 2e-6)
    for f, expected in GAINS.items():
        assert abs(gains[f]) == pytest.approx(abs(expected), rel=1e-4)
        assert np.angle(gains[f] / expected) == pytest.approx(0.0, abs=1e-4)


def test_inverted_record_turns_every_phase_half_round():
    record = tone_record(GAINS)
    record["v(holdp)"], record["v(holdn)"] = record["v(holdn)"], record["v(holdp)"]
    gains = model_runs.tone_gains(record, 1e-6, 2e-6)
    for f, expected in GAINS.items():
        assert gains[f] == pytest.approx(-expected, rel=1e-4)


@pytest.mark.parametrize("probe", ["ch3", "out"])
def test_probe_gains_of_a_known_record(probe):
    gains = model_runs.tone_gains(tone_record(GAINS), 1e-6, 2e-6, probe)
    for f, expected in PROBED[probe].items():
        assert abs(gains[f]) == pytest.approx(abs(expected), rel=1e-3)
        assert np.angle(gains[f] / expected) == pytest.approx(0.0, abs=1e-3)


def test_probe_swapped_with_the_other_is_told_apart():
    record = tone_record(GAINS)
    record["v(ch3p)"], record["v(voutp)"] = record["v(voutp)"], record["v(ch3p)"]
    gains = model_runs.tone_gains(record, 1e-6, 2e-6, "ch3")
    assert abs(gains[2e6]) != pytest.approx(abs(PROBED["ch3"][2e6]), rel=1e-2)


def test_unknown_or_missing_probe_fails():
    record = tone_record(GAINS)
    with pytest.raises(KeyError):
        model_runs.tone_gains(record, 1e-6, 2e-6, "vin")
    del record["v(voutn)"]
    with pytest.raises(KeyError):
        model_runs.tone_gains(record, 1e-6, 2e-6, "out")


def test_record_shorter_than_the_window_fails():
    with pytest.raises(MeasureError, match="window"):
        model_runs.tone_gains(tone_record(GAINS, length=2.0e-6), 1e-6, 2e-6)


def test_garbled_tone_record_fails():
    with pytest.raises(MeasureError):
        read_table(case("garbled_tones.dat"), ["time", "v(track)", "v(holdp)", "v(holdn)"])


# the command

def test_command_without_its_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_runs.main() == 1


def test_missing_run_folder_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / model_runs.TONE_RECORD), ["time", "v(track)"])


def periodic_pulse(time, rise, width, ramp_on, ramp_off, high, period):
    """A periodic trapezoid at 0 to high crossing half swing at rise and rise + width."""
    phase = np.mod(time - rise + ramp_on / 2, period)
    on = np.clip(phase / ramp_on, 0, 1)
    off = np.clip((phase - width - (ramp_on - ramp_off) / 2) / ramp_off, 0, 1)
    return high * (on - off)


def clock_table(vdd=1.8, skew=0.0):
    """Gate lines one slot apart, each 5.5 ns wide with 150 ps rising and 200 ps falling
    10-90 % edges on the true line, the complement its mirror."""
    time = np.arange(50e-9, 188.5e-9, 5e-12)
    period = 10 * SLOT
    table = {"time": time}
    for slot, phase in enumerate(PHASES):
        rise = 60e-9 + slot * SLOT + (skew if phase == "p3s1" else 0.0)
        true = periodic_pulse(time, rise, 5.5e-9, 0.15e-9 / 0.8, 0.2e-9 / 0.8, vdd, period)
        table[f"v({phase})"] = true
        table[f"v({phase}_b)"] = vdd - periodic_pulse(time, rise, 5.5e-9, 0.2e-9 / 0.8, 0.15e-9 / 0.8, vdd, period)
    return table


def pulse_fields(line):
    inside = line[line.index("pulse(") + 6:line.rindex(")")]
    return [float(word) for word in inside.split()]


def test_phase_sources_keep_each_lines_timing():
    lines = model_runs.phase_sources(clock_table(skew=0.3e-9), 1.8)
    assert len(lines) == 2 * len(PHASES)
    by_name = {line.split()[0][1:]: pulse_fields(line) for line in lines}
    low, high, delay, ramp_on, ramp_off, width, period = by_name["p0s0"]
    assert (low, high) == (0.0, 1.8)
    assert period == pytest.approx(62.5e-9)
    assert ramp_on == pytest.approx(0.15e-9 / 0.8, rel=0.02)
    assert ramp_off == pytest.approx(0.2e-9 / 0.8, rel=0.02)
    # half swing is crossed at 60 ns, within the first period, and 5.5 ns later
    assert delay + ramp_on / 2 == pytest.approx(60e-9, abs=2e-12)
    assert width + (ramp_on + ramp_off) / 2 == pytest.approx(5.5e-9, abs=2e-12)
    low, high, delay_b, ramp_on_b, ramp_off_b, _, _ = by_name["p0s0_b"]
    assert (low, high) == (1.8, 0.0)
    assert ramp_on_b == pytest.approx(0.2e-9 / 0.8, rel=0.02)
    # one line late by 0.3 ns keeps its own delay
    skewed = by_name["p3s1"][2] - by_name["p2s1"][2]
    assert skewed == pytest.approx(SLOT + 0.3e-9, abs=2e-12)


def test_phase_sources_without_a_whole_pulse_fail():
    table = clock_table()
    table["v(p2s0)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="p2s0"):
        model_runs.phase_sources(table, 1.8)
