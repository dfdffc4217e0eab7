import os
import shutil
import subprocess

from dataclasses import replace

import numpy as np
import pytest

from muniir import model
from muniir.measure import fit_tones

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KERNEL = os.path.join(ROOT, "spice", "kernel.spice")


def single_node(capacitance, conductances, signal_g, noise, duration, samples=2):
    """One capacitor node, split into equal segments with an output sample at each."""
    segment = model.Segment(
        duration=duration / samples,
        matrix=np.array([[-sum(conductances) / capacitance]]),
        signal=np.array([signal_g / capacitance]),
        noise={name: (np.array([[g / capacitance]]), np.array([density]))
               for name, (g, density) in noise.items()},
    )
    return model.PeriodicSystem([segment] * samples, np.array([1.0]), list(range(samples)),
                                [k * duration / samples for k in range(samples)])


# folding

@pytest.mark.parametrize("ratio", [0.05, 0.3, 2.0])
def test_single_pole_sampled_density_is_s0_x_coth_x(ratio):
    fs = 32e6
    fp = ratio * fs
    r, c = 1e3, 1 / (2 * np.pi * fp * 1e3)
    s0 = 4 * model.BOLTZMANN * 300 * r
    system = single_node(c, [1 / r], 1 / r, {"source_r": (1 / r, s0)}, 2 / fs)
    maps, covariances = model.sample_covariances(system, "source_")
    density = model.output_density(system, maps, covariances, [1.0])[0]
    x = np.pi * fp / fs
    assert density == pytest.approx(s0 * x / np.tanh(x), rel=1e-6)


def test_single_pole_density_falls_with_frequency_as_the_folded_sum():
    fs = 32e6
    fp = 0.1 * fs
    r, c = 1e3, 1 / (2 * np.pi * fp * 1e3)
    system = single_node(c, [1 / r], 1 / r, {"source_r": (1 / r, 1.0)}, 2 / fs)
    maps, covariances = model.sample_covariances(system, "source_")
    f = 5e6
    density = model.output_density(system, maps, covariances, [f])[0]
    folded = sum(1 / (1 + ((f - k * fs) / fp) ** 2) for k in range(-4000, 4001))
    assert density == pytest.approx(folded, rel=1e-3)


# noise figure of a resistive network

@pytest.mark.parametrize("rs, rp", [(50.0, 150.0), (150.0, 50.0)])
def test_resistive_attenuator_noise_figure_is_its_loss(rs, rp):
    fs = 32e6
    t0 = model.T0
    # pole 1000 times below the sample rate, so folding adds nothing visible
    c = 1 / (2 * np.pi * (fs / 1000) * (rs * rp / (rs + rp)))
    system = single_node(c, [1 / rs, 1 / rp], 1 / rs,
                         {"source_r": (1 / rs, 4 * model.BOLTZMANN * t0 * rs),
                          "shunt_r": (1 / rp, 4 * model.BOLTZMANN * t0 * rp)}, 2 / fs)
    parts = model.noise_factors(system, [1e3], 4 * model.BOLTZMANN * t0 * rs)
    loss_db = 10 * np.log10((rs + rp) / rp)
    assert model.noise_figure_db(parts)[0] == pytest.approx(loss_db, abs=0.005)
    assert model.noise_figure_db({"source": parts["source"]})[0] == pytest.approx(0, abs=0.005)


def test_adc_part_is_left_out_of_the_noise_figure():
    parts = {"source": np.array([1.0]), "sharing": np.array([1.0]), "adc": np.array([100.0])}
    assert model.noise_figure_db(parts)[0] == pytest.approx(10 * np.log10(2))


# state space against known responses

@pytest.mark.parametrize("cs, ch", [(1e-12, 9e-12), (3e-12, 5e-12)])
def test_reset_kernel_with_one_history_capacitor_is_first_order(cs, ch):
    kernel = model.ideal_kernel(cs, ch, r_switch=0.5, feedback=0, history=1)
    kernel = replace(kernel, r_source=0.5)
    freqs = np.array([0.25e6, 1e6, 2e6, 8e6])
    response = np.abs(model.gain(model.kernel_system(kernel), freqs))
    beta1, beta2 = cs / (cs + ch), ch / (cs + ch)
    expected = beta1 / np.abs(1 - beta2 * np.exp(-2j * np.pi * freqs * model.SLOT))
    assert 20 * np.log10(response) == pytest.approx(20 * np.log10(expected), abs=0.01)


def test_inverting_kernel_has_complex_poles_and_in_band_loss():
    cs = model.sampling_cap(1.2)
    kernel = model.ideal_kernel(cs, 19 * cs, r_switch=50)
    gains = model.gain_db(kernel, [0.1e6, 5e6])
    # eq. (25): feedback -1 gives the complex pair, and Fig. 10 about 3 dB of in-band loss
    assert -7 < gains[0] < -3
    assert gains[0] - gains[1] > 30


def behavioural_gains(kernel, freqs, settle=4e-6, window=8e-6, steps=60):
    """Slot by slot, in the time domain: sampling by small steps, sharing in closed form."""
    rot = np.zeros(len(kernel.c_rotating))
    hist = {name: 0.0 for name in model.history_nodes()}
    cap_r = np.array(kernel.c_rotating)
    cap_h = dict(zip(model.history_nodes(), kernel.c_history))
    source = kernel.r_source + kernel.r_sample
    period = len(kernel.schedule)

    def emf(t):
        return sum(0.005 * np.sin(2 * np.pi * f * t) for f in freqs)

    times, values = [], []
    slot = 0
    while slot * kernel.slot < settle + window:
        start = slot * kernel.slot
        for switch in kernel.schedule[slot % period]:
            r = switch.rotating
            if switch.kind == "sample":
                side = 1 if switch.node == "vinp" else -1
                tau = source * cap_r[r]
                h = kernel.t_on / steps
                v = rot[r]
                for n in range(steps):
                    t = start + n * h

                    def slope(time, volts):
                        return (side * 0.5 * emf(time) - volts) / tau
                    k1 = slope(t, v)
                    k2 = slope(t + h / 2, v + h / 2 * k1)
                    k3 = slope(t + h / 2, v + h / 2 * k2)
                    k4 = slope(t + h, v + h * k3)
                    v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                rot[r] = v
            elif switch.kind == "share":
                a, b = cap_r[r], cap_h[switch.node]
                final = (a * rot[r] + b * hist[switch.node]) / (a + b)
                decay = np.exp(-kernel.t_on / (kernel.r_share * a * b / (a + b)))
                diff = (rot[r] - hist[switch.node]) * decay
                rot[r] = final + diff * b / (a + b)
                hist[switch.node] = final - diff * a / (a + b)
        if slot % period in kernel.output_slots and start >= settle:
            times.append(start + kernel.slot)
            values.append(hist["ch3p"] - hist["ch3n"])
        slot += 1
    amplitudes, _ = fit_tones(np.array(times), np.array(values), freqs)
    return 20 * np.log10(amplitudes / 0.005)


def test_model_gains_match_an_independent_slot_by_slot_simulation():
    kernel = model.Kernel(c_rotating=(2.1e-12, 2.2e-12) * 5,
                          c_history=(41e-12, 43e-12, 42e-12, 42.5e-12, 42.2e-12, 41.8e-12),
                          r_sample=150.0, r_share=250.0, t_on=5.6e-9, temp_k=300.0)
    freqs = np.array([0.25e6, 1e6, 2e6])
    modelled = model.gain_db(kernel, freqs)
    simulated = behavioural_gains(kernel, freqs)
    assert modelled == pytest.approx(simulated, abs=0.02)
    # a wrong feedback factor is told apart
    straight = replace(kernel, schedule=model.rotating_schedule(feedback=1))
    assert np.max(np.abs(model.gain_db(straight, freqs) - simulated)) > 1.0


def sampled_node_gains(kernel, freqs, settle=3e-6, window=4e-6, steps=10):
    """Slot by slot, with an input node on each side: the input node charges through the
    source all the time, and shares with the rotating capacitor through the gate in the
    sampling window, after which the gate's charge scales the capacitor's voltage. Each
    step is solved exactly for a source that moves linearly across it."""
    from scipy.linalg import expm

    rot = np.zeros(len(kernel.c_rotating))
    hist = {name: 0.0 for name in model.history_nodes()}
    node = {"vinp": 0.0, "vinn": 0.0}
    cap_h = dict(zip(model.history_nodes(), kernel.c_history))
    c_in, c_s, r_s, r_g = kernel.c_input, kernel.c_rotating[0], kernel.r_source, kernel.r_sample
    sample_from = 0.5 * (kernel.t_on - kernel.t_sample)
    spans = [(0.0, sample_from, False), (sample_from, sample_from + kernel.t_sample, True),
             (sample_from + kernel.t_sample, kernel.slot, False)]
    period = len(kernel.schedule)

    def stepper(h, sampling):
        # state: input node, capacitor, source level, source slope
        g = 1 / r_g if sampling else 0.0
        m = np.zeros((4, 4))
        m[0, :3] = [-(1 / r_s + g) / c_in, g / c_in, 1 / (r_s * c_in)]
        m[1, :2] = [g / c_s, -g / c_s]
        m[2, 3] = 1.0
        return expm(m * h)

    steppers = [stepper((end - begin) / steps, sampling) for begin, end, sampling in spans]

    def emf(t):
        return sum(0.005 * np.sin(2 * np.pi * f * t) for f in freqs)

    times, values = [], []
    slot = 0
    while slot * kernel.slot < settle + window:
        start = slot * kernel.slot
        samples = {switch.node: switch.rotating for switch in kernel.schedule[slot % period]
                   if switch.kind == "sample"}
        for (begin, end, sampling), step in zip(spans, steppers):
            h = (end - begin) / steps
            for name, side in (("vinp", 0.5), ("vinn", -0.5)):
                r = samples[name]
                x = np.array([node[name], rot[r]])
                for n in range(steps):
                    t = start + begin + n * h
                    level = side * emf(t)
                    x = (step @ np.array([x[0], x[1], level, (side * emf(t + h) - level) / h]))[:2]
                node[name] = x[0]
                if sampling:
                    rot[r] = x[1] * (1 + kernel.sample_injection)
        for switch in kernel.schedule[slot % period]:
            if switch.kind == "share":
                r = switch.rotating
                a, b = c_s, cap_h[switch.node]
                rot[r] = hist[switch.node] = (a * rot[r] + b * hist[switch.node]) / (a + b)
        if slot % period in kernel.output_slots and start >= settle:
            times.append(start + kernel.slot)
            values.append(hist["ch3p"] - hist["ch3n"])
        slot += 1
    amplitudes, _ = fit_tones(np.array(times), np.array(values), freqs)
    return 20 * np.log10(amplitudes / 0.005)


def test_sampling_window_and_charge_give_the_inverting_kernel_its_dc_gain():
    # settled shares: the capacitor leaves at the history level V, crosses to -V and
    # samples to (1 + e) (Vin (1 - b) - V b), so V / Vin = (1 + e)(1 - b) / (1 + (1 + e) b)
    for t_sample, injection in ((None, 0.0), (5.0e-9, 0.0), (5.0e-9, 0.01), (4.2e-9, -0.02)):
        kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100, t_on=5.6e-9), r_share=1.0,
                         t_sample=t_sample, sample_injection=injection)
        b = np.exp(-(t_sample or 5.6e-9) / ((model.SOURCE_R + 100) * 2e-12))
        expected = (1 + injection) * (1 - b) / (1 + (1 + injection) * b)
        assert abs(model.gain(model.kernel_system(kernel), [1.0])[0]) == pytest.approx(expected, rel=1e-9)


def test_model_with_input_nodes_matches_a_slot_by_slot_simulation():
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100, t_on=5.6e-9), r_share=1e-3,
                     t_sample=5.2e-9, sample_injection=0.01, c_input=0.4e-12)
    freqs = np.array([0.25e6, 1e6, 2e6])
    simulated = sampled_node_gains(kernel, freqs)
    assert model.gain_db(kernel, freqs) == pytest.approx(simulated, abs=1e-3)
    # the input nodes move the gain by far more than that
    assert np.max(np.abs(model.gain_db(replace(kernel, c_input=None), freqs) - simulated)) > 0.03


def test_tiny_input_nodes_give_the_series_source():
    kernel = model.ideal_kernel(2e-12, 40e-12, r_switch=100, t_on=5.6e-9)
    freqs = [0.25e6, 2e6]
    assert model.gain_db(replace(kernel, c_input=1e-17), freqs) == pytest.approx(
        model.gain_db(kernel, freqs), abs=1e-4)


def test_held_gain_scales_signal_and_noise_alike():
    follower = model.Follower(gain=0.98, r_out=400.0, c_load=60e-12, en_white=1e-17, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), follower=follower, adc=adc)
    held = replace(kernel, adc=replace(adc, gain=1.01))
    freqs = [0.25e6, 1e6]
    assert model.gain_db(held, freqs) - model.gain_db(kernel, freqs) == pytest.approx(
        [20 * np.log10(1.01)] * 2, abs=1e-9)
    one = model.kernel_noise_factors(kernel, freqs)
    other = model.kernel_noise_factors(held, freqs)
    for name in one:
        assert other[name] == pytest.approx(one[name], rel=1e-9)


@pytest.mark.parametrize("c_hold", [1e-12, 2e-12])
def test_adc_sampler_holds_kt_over_c(c_hold):
    # a stiff follower, so each half holds kT/C of its own capacitor, sample by sample
    follower = model.Follower(gain=1.0, r_out=1.0, c_load=60e-12, en_white=0, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=300, sample_in_slot=3e-9, track=15.6e-9)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), follower=follower, adc=adc)
    sized = model.sized_adc(kernel, c_hold)
    assert sized.adc.r_on * sized.adc.c_hold == pytest.approx(300 * 1e-12)
    density = model.noise(model.kernel_system(sized), [0.3e6])["adc"][0]
    expected = 2 * (2 * model.BOLTZMANN * kernel.temp_k / c_hold) / kernel.output_rate
    assert density == pytest.approx(expected, rel=0.015)


def test_doubling_the_adc_capacitor_halves_its_noise():
    follower = model.Follower(gain=1.0, r_out=1.0, c_load=60e-12, en_white=0, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=300, sample_in_slot=3e-9, track=15.6e-9)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), follower=follower, adc=adc)
    small, large = (model.noise(model.kernel_system(model.sized_adc(kernel, c)), [0.3e6])["adc"][0]
                    for c in (2e-12, 4e-12))
    assert small / large == pytest.approx(2.0, rel=0.01)


def test_probes_read_each_stage_at_the_adc_instants():
    follower = model.Follower(gain=0.9, r_out=1 / 2e-3, c_load=60e-12, en_white=0, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=300, sample_in_slot=3e-9, track=15.6e-9, gain=1.01)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), follower=follower, adc=adc)
    freqs = [0.1e6, 1e6]
    held = model.gain_db(kernel, freqs)
    assert model.gain_db(kernel, freqs, "adc") == pytest.approx(held - 20 * np.log10(1.01), abs=1e-9)
    # the follower's gain of 0.9 lies between ch3 and its output
    assert model.gain_db(kernel, [0.1e6], "out")[0] - model.gain_db(kernel, [0.1e6], "ch3")[0] == pytest.approx(
        20 * np.log10(0.9), abs=0.02)
    with pytest.raises(model.ModelError):
        model.gain_db(kernel, freqs, "vin")


def test_follower_and_adc_scale_the_gain_and_add_their_pole():
    kernel = model.ideal_kernel(2e-12, 40e-12, r_switch=100)
    follower = model.Follower(gain=0.9, r_out=1 / 2e-3, c_load=60e-12, en_white=0, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=300, sample_in_slot=3e-9, track=15.6e-9)
    bare = model.gain_db(kernel, [0.1e6, 2e6])
    loaded = model.gain_db(replace(kernel, follower=follower, adc=adc), [0.1e6, 2e6])
    assert loaded[0] - bare[0] == pytest.approx(20 * np.log10(0.9), abs=0.02)
    pole = 1 / (2 * np.pi * 500 * 61e-12)
    assert loaded[1] - bare[1] - (loaded[0] - bare[0]) == pytest.approx(
        -10 * np.log10(1 + (2e6 / pole) ** 2), abs=0.15)


# schedule against the netlist

def test_netlist_schedule_is_the_cross_swap():
    assert model.same_schedule(model.netlist_schedule(KERNEL), model.rotating_schedule())
    assert not model.same_schedule(model.netlist_schedule(KERNEL), model.rotating_schedule(feedback=1))


def test_straight_cross_swap_patch_reads_as_feedback_plus_one(tmp_path):
    shutil.copytree(os.path.join(ROOT, "spice"), tmp_path / "spice")
    patch = os.path.join(ROOT, "tests", "faults", "straight_cross_swap.patch")
    subprocess.run(["patch", "-s", "-p1", "-i", patch], cwd=tmp_path, check=True)
    schedule = model.netlist_schedule(str(tmp_path / "spice" / "kernel.spice"))
    assert model.same_schedule(schedule, model.rotating_schedule(feedback=1))


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.netlist_schedule(str(tmp_path / "none.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt kernel a b\nXs1 vinp ra0 p0s1 p0s1_b vdd vss sample_tg\n"
                       "Xs2 vinp nowhere p1s1 p1s1_b vdd vss sample_tg\n.ends\n")
    with pytest.raises(model.ModelError):
        model.netlist_schedule(str(garbled))
    with pytest.raises(model.ModelError):
        model.netlist_schedule(os.path.join(ROOT, "tests", "cases", "garbled_tones.dat"))


def test_bad_parameters_fail():
    with pytest.raises(model.ModelError):
        model.kernel_system(model.ideal_kernel(2e-12, -1e-12, 100))
    with pytest.raises(model.ModelError):
        model.kernel_system(model.ideal_kernel(2e-12, 40e-12, 100, t_on=7e-9))
    with pytest.raises(model.ModelError):
        model.rotating_schedule(feedback=2)
    kernel = model.ideal_kernel(2e-12, 40e-12, 100, t_on=5.6e-9)
    for bad in ({"t_sample": 5.7e-9}, {"t_sample": 0.0}, {"sample_injection": 0.6},
                {"c_input": 0.0}, {"c_input": -0.3e-12}):
        with pytest.raises(model.ModelError):
            model.kernel_system(replace(kernel, **bad))
    with pytest.raises(model.ModelError):
        model.sized_adc(kernel, 2e-12)


# history in two parts behind the mode gates

FIXED, SWITCHED = 15e-12, 18e-12


def split_kernel(r_mode, fixed=FIXED, switched=SWITCHED):
    follower = model.Follower(gain=0.98, r_out=500.0, c_load=60e-12, en_white=1e-17, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(1.4e-12, fixed, r_switch=100, t_on=5.6e-9),
                     follower=follower, adc=adc, c_input=0.3e-12)
    return replace(kernel, c_switched=(switched,) * 6, r_mode=r_mode)


def summed_kernel():
    return replace(split_kernel(None, fixed=FIXED + SWITCHED), c_switched=None)


def test_split_history_with_a_shorted_gate_is_one_capacitor():
    freqs = [0.25e6, 1e6, 2e6, 5e6]
    assert model.gain_db(split_kernel(0.0), freqs) == pytest.approx(model.gain_db(summed_kernel(), freqs),
                                                                    abs=1e-9)
    # the same limit taken by the gate's own state, not by joining the nodes
    assert model.gain_db(split_kernel(1e-3), freqs) == pytest.approx(model.gain_db(summed_kernel(), freqs),
                                                                     abs=1e-4)
    split = model.kernel_noise_factors(split_kernel(0.0), [0.3e6, 0.9e6])
    summed = model.kernel_noise_factors(summed_kernel(), [0.3e6, 0.9e6])
    assert split.keys() == summed.keys()
    for name in summed:
        assert split[name] == pytest.approx(summed[name], rel=1e-9)


def test_split_history_through_a_tiny_gate_has_the_summed_noise():
    freqs = [0.3e6, 0.9e6]
    summed = model.kernel_noise_factors(summed_kernel(), freqs)
    split = model.kernel_noise_factors(split_kernel(1e-3), freqs)
    assert model.noise_figure_db(split) == pytest.approx(model.noise_figure_db(summed), abs=0.002)
    assert np.all(split["mode"] < 1e-3 * split["source"])


def test_settled_split_adds_little_noise_and_its_gate_makes_some():
    # 35 ohm on 18 pF settles in 0.6 ns of a 6.25 ns slot
    freqs = [0.3e6, 0.9e6]
    summed = model.kernel_noise_factors(summed_kernel(), freqs)
    split = model.kernel_noise_factors(split_kernel(35.0), freqs)
    assert model.noise_figure_db(split) == pytest.approx(model.noise_figure_db(summed), abs=0.02)
    assert "mode" not in summed
    # The sharing switches' part falls by what the gate carries, so the total holds only
    # with the gate's own noise counted.
    assert np.all(split["mode"] > 0.5 * (summed["sharing"] - split["sharing"]))
    without = {name: value for name, value in split.items() if name != "mode"}
    assert model.noise_figure_db(without)[1] < model.noise_figure_db(summed)[1] - 0.05


def test_parked_switched_part_leaves_the_fixed_parts_bandwidth():
    parked = split_kernel(None)
    fixed = replace(parked, c_switched=None)
    assert model.minus_3db(parked) == pytest.approx(model.minus_3db(fixed), abs=20.0)
    assert "mode" not in model.kernel_noise_factors(parked, [0.5e6])
    # and the joined history brings the bandwidth down to about half
    ratio = model.minus_3db(split_kernel(35.0)) / model.minus_3db(parked)
    assert 0.4 < ratio < 0.6


def test_tuned_split_history_scales_both_parts():
    tuned = model.tune_history(split_kernel(35.0), 1e6)
    assert model.minus_3db(tuned) == pytest.approx(1e6, rel=0.002)
    assert tuned.c_switched[0] / tuned.c_history[0] == pytest.approx(SWITCHED / FIXED)


@pytest.mark.parametrize("bad", [{"c_switched": (SWITCHED,) * 5}, {"c_switched": (-SWITCHED,) * 6},
                                 {"c_switched": (float("nan"),) * 6}, {"r_mode": -1.0},
                                 {"r_mode": float("inf")}, {"c_switched": None}])
def test_bad_switched_parts_fail(bad):
    with pytest.raises(model.ModelError):
        model.kernel_system(replace(split_kernel(35.0), **bad))
