from dataclasses import replace

import numpy as np
import pytest

from muniir import model, model_bench
from muniir.measure import MeasureError
from muniir.model_runs import Blocks

BLOCKS = Blocks(r_sample_ohm=70.0, r_share_ohm=140.0, q_inject_c=-2e-14,
                c_rotating_f=(1.8e-12,) * 10, c_history_f=(33e-12, 33.5e-12) * 3,
                mim_w_um=(19.75, 22.21), mim_l_um=(19.75, 22.21), mim_unit_f=(0.79e-12, 1e-12),
                t_on_s=5.6e-9, gap_s=0.65e-9, phase_delay_s=1.5e-9, edge_s=0.33e-9,
                follower_gain=0.98, follower_pole_hz=5e6, follower_cin_f=0.1e-12,
                follower_cload_f=64e-12, follower_en_white_v2hz=1e-17,
                follower_flicker_corner_hz=4e4, adc_r_on_ohm=3e3, sample_after_edge_s=4.0e-9)


def test_design_kernel_takes_each_block_figure_to_its_place():
    kernel = model_bench.design_kernel(BLOCKS, 27.0, model.rotating_schedule())
    assert kernel.temp_k == pytest.approx(300.15)
    assert kernel.c_history[-1] == pytest.approx(33.5e-12 + 0.1e-12)
    assert kernel.c_history[0] == pytest.approx(33e-12)
    assert kernel.c_rotating[0] == pytest.approx(1.8e-12)
    follower = kernel.follower
    # the pole was measured on the whole output node, the ADC's unit included
    assert 1 / (2 * np.pi * follower.r_out * 64e-12) == pytest.approx(5e6)
    assert follower.c_load == pytest.approx(63e-12)
    assert kernel.adc.sample_in_slot == pytest.approx(2.5e-9)
    # the ADC holds on the 22.21 um unit, not on the rotating capacitors' smaller one
    assert kernel.adc.c_hold == pytest.approx(1e-12)


def test_blocks_without_the_adcs_unit_fail():
    blocks = replace(BLOCKS, mim_w_um=(19.75,), mim_l_um=(19.75,), mim_unit_f=(0.79e-12,))
    with pytest.raises(MeasureError, match="22.21"):
        model_bench.design_kernel(blocks, 27.0, model.rotating_schedule())


@pytest.mark.parametrize("argv", [["model_bench"], ["model_bench", "nothing"]])
def test_unknown_bench_fails(argv):
    assert model_bench.main(argv) == 2


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench", "model"]) == 1
    assert "not set" in capsys.readouterr().err
