from dataclasses import replace

import numpy as np
import pytest

from muniir import model, model_bench
from muniir.measure import MeasureError
from muniir.model_runs import Blocks

BLOCKS = Blocks(r_sample_ohm=70.0, r_share_ohm=140.0, q_inject_c=-2e-14,
                c_rotating_f=(1.8e-12,) * 10, c_history_f=(15e-12, 15.5e-12) * 3,
                c_switched_f=(18e-12,) * 6, r_mode_ohm=30.0,
                mim_w_um=(19.75, 22.21), mim_l_um=(19.75, 22.21), mim_unit_f=(0.79e-12, 1e-12),
                t_on_s=5.6e-9, gap_s=0.65e-9, phase_delay_s=1.5e-9, edge_s=0.33e-9,
                t_sample_s=5.4e-9, sample_injection=0.008, c_input_f=0.35e-12, adc_gain=1.003,
                follower_out_cm_v=1.13,
                follower_gain=0.98, follower_pole_hz=5e6, follower_cin_f=0.1e-12,
                follower_cload_f=64e-12, follower_en_white_v2hz=1e-17,
                follower_flicker_corner_hz=4e4, adc_r_on_ohm=3e3, sample_after_edge_s=4.0e-9,
                sample_after_phase_s=(2.5e-9, 2.52e-9))


def test_design_kernel_takes_each_block_figure_to_its_place():
    kernel = model_bench.design_kernel(BLOCKS, 27.0, model.rotating_schedule())
    assert kernel.temp_k == pytest.approx(300.15)
    assert kernel.c_history[-1] == pytest.approx(15.5e-12 + 0.1e-12)
    assert kernel.c_history[0] == pytest.approx(15e-12)
    assert kernel.c_switched == pytest.approx((18e-12,) * 6)
    assert kernel.r_mode == pytest.approx(30.0)
    assert kernel.c_rotating[0] == pytest.approx(1.8e-12)
    follower = kernel.follower
    # the pole was measured on the whole output node, the ADC's unit included
    assert 1 / (2 * np.pi * follower.r_out * 64e-12) == pytest.approx(5e6)
    assert follower.c_load == pytest.approx(63e-12)
    assert kernel.adc.sample_in_slot == pytest.approx(2.5e-9)
    # the ADC holds on the 22.21 um unit, not on the rotating capacitors' smaller one
    assert kernel.adc.c_hold == pytest.approx(1e-12)
    assert kernel.adc.gain == pytest.approx(1.003)
    assert kernel.t_sample == pytest.approx(5.4e-9)
    assert kernel.sample_injection == pytest.approx(0.008)
    assert kernel.c_input == pytest.approx(0.35e-12)


def test_blocks_without_the_adcs_unit_fail():
    blocks = replace(BLOCKS, mim_w_um=(19.75,), mim_l_um=(19.75,), mim_unit_f=(0.79e-12,))
    with pytest.raises(MeasureError, match="22.21"):
        model_bench.design_kernel(blocks, 27.0, model.rotating_schedule())


@pytest.mark.parametrize("argv", [["model_bench"], ["model_bench", "nothing"]])
def test_unknown_bench_fails(argv):
    assert model_bench.main(argv) == 2


@pytest.mark.parametrize("bench", ["model", "noise"])
def test_missing_environment_fails(monkeypatch, capsys, bench):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench", bench]) == 1
    assert "not set" in capsys.readouterr().err


def test_noise_figures_are_the_band_figure_and_its_parts():
    follower = model.Follower(gain=1.0, r_out=50.0, c_load=60e-12, en_white=1e-17, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), follower=follower, adc=adc)
    figures = model_bench.noise_figures(kernel)
    nf_db, parts = model.band_noise_figure_db(kernel)
    assert figures["nf_db"] == pytest.approx(nf_db, abs=1e-12)
    assert 10 ** (figures["nf_with_adc_db"] / 10) == pytest.approx(sum(parts.values()))
    # the ADC's own kT/C is reported apart, so the row's figure is the lower one
    assert figures["nf_with_adc_db"] > figures["nf_db"] + 1
    assert figures["nf_without_follower_db"] < figures["nf_db"]
    assert figures["nf_adc_1pf_db"] == pytest.approx(figures["nf_with_adc_db"], abs=1e-9)


def test_noise_figures_without_a_follower_fail():
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), adc=adc)
    with pytest.raises(model.ModelError):
        model_bench.noise_figures(kernel)


def test_adc_table_halves_the_samplers_kt_over_c_at_each_step():
    follower = model.Follower(gain=1.0, r_out=50.0, c_load=60e-12, en_white=0, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(2e-12, 40e-12, r_switch=100), follower=follower, adc=adc)
    figures = model_bench.adc_noise_figures(kernel)
    assert list(figures) == ["nf_adc_1pf_db", "nf_adc_2pf_db", "nf_adc_4pf_db", "nf_adc_8pf_db"]
    _, parts = model.band_noise_figure_db(kernel)
    assert figures["nf_adc_1pf_db"] == pytest.approx(10 * np.log10(sum(parts.values())), abs=1e-9)
    others = sum(value for name, value in parts.items() if name != "adc")
    adc_parts = [10 ** (figures[f"nf_adc_{count}pf_db"] / 10) - others for count in (1, 2, 4, 8)]
    assert np.array(adc_parts[:-1]) / np.array(adc_parts[1:]) == pytest.approx([2.0] * 3, rel=0.03)


def test_adc_table_without_an_adc_fails():
    with pytest.raises(model.ModelError):
        model_bench.adc_noise_figures(model.ideal_kernel(2e-12, 40e-12, r_switch=100))


def test_wide_mode_parks_the_switched_parts():
    wide = model_bench.design_kernel(BLOCKS, 27.0, model.rotating_schedule(), mode=0)
    assert wide.r_mode is None
    assert wide.c_switched == pytest.approx((18e-12,) * 6)
    assert model.history_total(wide) == pytest.approx(model.history_total(replace(wide, c_switched=None)))


def test_wide_figures_are_the_2mhz_band_and_tones():
    follower = model.Follower(gain=1.0, r_out=50.0, c_load=60e-12, en_white=1e-17, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(1.4e-12, 12e-12, r_switch=100), follower=follower, adc=adc,
                     c_switched=(14e-12,) * 6)
    figures = model_bench.wide_figures(kernel)
    assert figures["nf_wide_db"] == pytest.approx(model.band_noise_figure_db(kernel, 0.2e6, 2e6)[0], abs=1e-12)
    gains = model.gain_db(kernel, [0.5e6, 10e6])
    assert figures["rejection_wide_db"] == pytest.approx(gains[0] - gains[1], abs=1e-12)
    assert figures["f3db_wide_mhz"] == pytest.approx(model.minus_3db(kernel) / 1e6, abs=1e-9)
    narrow = replace(kernel, r_mode=20.0)
    assert 1.7 < figures["f3db_wide_mhz"] / (model.minus_3db(narrow) / 1e6) < 2.3
    with pytest.raises(model.ModelError):
        model_bench.wide_figures(narrow)


def test_curves_carry_the_mode_gates_part_in_the_1mhz_mode_alone():
    follower = model.Follower(gain=1.0, r_out=50.0, c_load=60e-12, en_white=1e-17, flicker_corner=0)
    adc = model.Adc(c_hold=1e-12, r_on=3e3, sample_in_slot=3e-9, track=15.5e-9)
    kernel = replace(model.ideal_kernel(1.4e-12, 12e-12, r_switch=100), follower=follower, adc=adc,
                     c_switched=(14e-12,) * 6)
    freqs = np.array([0.5e6, 3e6])
    narrow = model_bench.curves(replace(kernel, r_mode=20.0), freqs, 2e6)
    wide = model_bench.curves(kernel, freqs, 2e6)
    mode = 3 + model_bench.CURVE_PARTS.index("mode")
    assert np.isfinite(narrow[0][mode]) and np.isnan(wide[0][mode])
    assert np.isfinite(wide[0][2]) and np.isnan(wide[1][2])
    spot = model.kernel_noise_factors(kernel, [0.5e6])
    assert wide[0][2] == pytest.approx(float(model.noise_figure_db(spot)[0]), abs=1e-9)
