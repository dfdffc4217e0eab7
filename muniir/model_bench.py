"""Command benches of the kernel's model: `model` at each corner, `sweep` at the reference conditions.

    python3 -m muniir.model_bench model    block runs, the model, and its agreement with a tone run
    python3 -m muniir.model_bench noise    block runs and the noise figure alone, without the tone run
    python3 -m muniir.model_bench sweep    noise figure against Zeq/Rs, and the optimum
"""

import csv
import os
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import minimize_scalar

from muniir import model
from muniir.measure import MeasureError
from muniir.model_runs import ADC_MIM

KERNEL_NETLIST = "spice/kernel.spice"
AGREEMENT = {"250k": 250e3, "1m": 1e6, "2m": 2e6}
AGREEMENT_WIDE = {"500k": 500e3, "2m": 2e6, "4m": 4e6}
# noise-figure bands and rejection tones of the 1 MHz and 2 MHz modes
NF_BAND = (0.1e6, 1e6)
NF_BAND_WIDE = (0.2e6, 2e6)
REJECTION = (250e3, 5e6)
REJECTION_WIDE = (500e3, 10e6)
# the harness's track pulse: high for 15.425 ns between 100 ps edges, through the
# clock driver, so the switch is closed for about 15.5 ns of each 31.25 ns
ADC_TRACK = 15.525e-9
# parts of the noise factor in the curves; the mode gates' is absent in the 2 MHz mode
CURVE_PARTS = ("source", "sampling", "sharing", "follower", "mode")
CURVE_FREQS = np.concatenate([np.linspace(50e3, 2e6, 40), np.linspace(2.25e6, 8e6, 24)])
SWEEP_RATIOS = np.round(np.arange(0.6, 4.01, 0.2), 2)
# the reference paper's conditions: switch resistance 0.02 Rs, spot noise figure well
# below the band edge, every device at 290 K, no gap between slots, Ch re-tuned for 1 MHz
REFERENCE_SWITCH = 0.02 * model.SOURCE_R
REFERENCE_SPOT = 0.1e6
BANDWIDTH = 1e6
ZEQ_BOUNDS = (1.0, 3.0)
# ADC samplers for the integrator's table, in units of the harness's 1 pF sampler
ADC_UNITS = (1, 2, 4, 8)


def design_kernel(blocks, temp_c, schedule, mode=1):
    """The kernel as built, from the block runs at one corner and sample, in the 1 MHz
    mode (mode 1, the switched parts joined through their gates) or the 2 MHz mode."""
    history = list(blocks.c_history_f)
    # the followers' gates load ch3p and ch3n
    history[-2] += blocks.follower_cin_f
    history[-1] += blocks.follower_cin_f
    follower_c = blocks.follower_cload_f
    adc_c = blocks.mim_unit(ADC_MIM)
    follower = model.Follower(
        gain=blocks.follower_gain,
        r_out=1 / (2 * np.pi * blocks.follower_pole_hz * follower_c),
        c_load=follower_c - adc_c,
        en_white=blocks.follower_en_white_v2hz,
        flicker_corner=blocks.follower_flicker_corner_hz,
    )
    adc = model.Adc(c_hold=adc_c, r_on=blocks.adc_r_on_ohm,
                    sample_in_slot=blocks.sample_after_edge_s - blocks.phase_delay_s,
                    track=ADC_TRACK, gain=blocks.adc_gain)
    return model.Kernel(
        c_rotating=tuple(blocks.c_rotating_f), c_history=tuple(history),
        r_sample=blocks.r_sample_ohm, r_share=blocks.r_share_ohm, t_on=blocks.t_on_s,
        temp_k=temp_c + 273.15, schedule=schedule, follower=follower, adc=adc,
        t_sample=blocks.t_sample_s, sample_injection=blocks.sample_injection,
        c_input=blocks.c_input_f, c_switched=tuple(blocks.c_switched_f),
        r_mode=blocks.r_mode_ohm if mode else None)


def adc_noise_figures(kernel, units=ADC_UNITS):
    """Noise figure with ADC samplers of 1, 2, 4 and 8 units, each with its own kT/C, in dB."""
    if kernel.adc is None:
        raise model.ModelError("the kernel has no ADC sampler")
    figures = {}
    for count in units:
        _, parts = model.band_noise_figure_db(model.sized_adc(kernel, count * kernel.adc.c_hold))
        if "adc" not in parts:
            raise model.ModelError("the model has no ADC noise")
        figures[f"nf_adc_{count}pf_db"] = 10 * np.log10(sum(parts.values()))
    return figures


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def nf_sweep(make_kernel, ratios, freqs):
    """Noise figure (noise factor averaged over freqs) at each Zeq/Rs, Ch re-tuned."""
    figures = []
    for ratio in ratios:
        kernel = model.tune_history(make_kernel(model.sampling_cap(ratio)), BANDWIDTH)
        parts = model.kernel_noise_factors(kernel, freqs)
        figures.append(float(model.noise_figure_db({name: np.mean(value) for name, value in parts.items()})))
    return np.array(figures)


def reference_kernel(cs):
    return model.ideal_kernel(cs, 19 * cs, REFERENCE_SWITCH)


def reference_optimum():
    """Zeq/Rs at the least spot noise figure, with the reference paper's conditions."""
    def figure(ratio):
        return nf_sweep(reference_kernel, [ratio], [REFERENCE_SPOT])[0]

    found = minimize_scalar(figure, bounds=ZEQ_BOUNDS, method="bounded", options={"xatol": 0.005})
    if not found.success or min(abs(found.x - bound) for bound in ZEQ_BOUNDS) < 0.02:
        raise model.ModelError(f"no noise-figure minimum inside Zeq/Rs {ZEQ_BOUNDS}")
    return found.x, found.fun


def noise_figures(kernel):
    """The band-averaged noise figure, a model estimate, with its parts and the ADC table."""
    nf_db, parts = model.band_noise_figure_db(kernel, *NF_BAND)
    figures = {"nf_db": nf_db}
    names = ["source", "sampling", "sharing", "follower", "adc"]
    if kernel.r_mode:
        names.append("mode")
    for name in names:
        if name not in parts:
            raise model.ModelError(f"the model has no {name} noise")
        figures[f"nf_part_{name}_db"] = 10 * np.log10(parts[name])
    figures["nf_without_follower_db"] = model.noise_figure_db(
        {name: value for name, value in parts.items() if name != "follower"})
    figures["nf_with_adc_db"] = 10 * np.log10(sum(parts.values()))
    figures.update(adc_noise_figures(kernel))
    figures["zeq_over_rs"] = model.zeq_over_rs(float(np.mean(kernel.c_rotating)))
    return figures


def wide_figures(kernel):
    """Noise figure, bandwidth and rejection of the kernel in the 2 MHz mode."""
    if kernel.c_switched is None or kernel.r_mode is not None:
        raise model.ModelError("the 2 MHz mode needs its switched parts parked")
    rejection = model.gain_db(kernel, REJECTION_WIDE)
    return {"nf_wide_db": model.band_noise_figure_db(kernel, *NF_BAND_WIDE)[0],
            "f3db_wide_mhz": model.minus_3db(kernel) / 1e6,
            "rejection_wide_db": rejection[0] - rejection[1]}


def noise_bench(env):
    from muniir import model_runs

    blocks = model_runs.block_parameters(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                         float(env["SIGNOFF_VDD"]), env["SIGNOFF_DIR"])
    temp_c = float(env["SIGNOFF_TEMP"])
    schedule = model.netlist_schedule(KERNEL_NETLIST)
    figures = noise_figures(design_kernel(blocks, temp_c, schedule))
    wide = design_kernel(blocks, temp_c, schedule, mode=0)
    figures["nf_wide_db"] = model.band_noise_figure_db(wide, *NF_BAND_WIDE)[0]
    return figures


def agreement(kernel, tones, points, label=""):
    """Model against the transistors at each tone, and at ch3 and the followers' outputs."""
    figures = {}
    freqs = np.array(list(points.values()))
    for (name, f), gain_db in zip(points.items(), model.gain_db(kernel, freqs)):
        if f not in tones.gains:
            raise MeasureError(f"the tone run gave no gain at {f:g} Hz")
        transistor_db = 20 * np.log10(abs(tones.gains[f]))
        figures[f"gain_{label}{name}_db"] = gain_db
        figures[f"tran_{label}{name}_db"] = transistor_db
        figures[f"err_{label}{name}_db"] = abs(gain_db - transistor_db)
    for probe, found in tones.probes.items():
        for (name, f), gain_db in zip(points.items(), model.gain_db(kernel, freqs, probe)):
            figures[f"diff_{probe}_{label}{name}_db"] = gain_db - 20 * np.log10(abs(found[f]))
    return figures


def curves(kernel, freqs, nf_top):
    """Rows of gain and spot noise figure with its parts, the figure up to nf_top."""
    gains = model.gain_db(kernel, freqs)
    nf_freqs = freqs[freqs <= nf_top]
    spot = model.kernel_noise_factors(kernel, nf_freqs)
    rows = []
    for k, f in enumerate(freqs):
        if f <= nf_top:
            values = [model.noise_figure_db({n: v[k] for n, v in spot.items()})]
            values += [10 * np.log10(spot[n][k]) if n in spot else np.nan for n in CURVE_PARTS]
        else:
            values = [np.nan] * (1 + len(CURVE_PARTS))
        rows.append([f, gains[k], *values])
    return rows


def model_bench(env):
    from muniir import model_runs

    folder = env["SIGNOFF_DIR"]
    temp_c = float(env["SIGNOFF_TEMP"])
    schedule = model.netlist_schedule(KERNEL_NETLIST)
    blocks = model_runs.block_parameters(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                         float(env["SIGNOFF_VDD"]), folder)
    tones = model_runs.tone_run(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                float(env["SIGNOFF_VDD"]), folder)
    tones_wide = model_runs.tone_run(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                     float(env["SIGNOFF_VDD"]), folder, mode=0)
    kernel = design_kernel(blocks, temp_c, schedule)
    wide = design_kernel(blocks, temp_c, schedule, mode=0)

    # agreement with the transistors in each mode
    figures = agreement(kernel, tones, AGREEMENT)
    figures.update(agreement(wide, tones_wide, AGREEMENT_WIDE, "wide_"))

    figures.update(noise_figures(kernel))
    figures["f3db_mhz"] = model.minus_3db(kernel) / 1e6
    rejection = model.gain_db(kernel, REJECTION)
    figures["rejection_db"] = rejection[0] - rejection[1]
    figures.update(wide_figures(wide))

    # curves for the datasheet, the 2 MHz mode's at twice the frequencies
    header = ["freq_hz", "gain_db", "nf_db"] + [f"nf_{name}_db" for name in CURVE_PARTS]
    write_csv(os.path.join(folder, "model_curves.csv"), header, curves(kernel, CURVE_FREQS, 2e6))
    write_csv(os.path.join(folder, "model_curves_wide.csv"), header, curves(wide, 2 * CURVE_FREQS, 4e6))

    # the same sweep at this design's own conditions, band-averaged
    def own_conditions(cs):
        scale = cs / float(np.mean(kernel.c_rotating))
        return replace(kernel, c_rotating=tuple(np.array(kernel.c_rotating) * scale))

    # A point whose Ch cannot bring the bandwidth to 1 MHz (a follower whose own pole
    # sits below it) is left out of the curve and counted.
    band = np.linspace(0.1e6, 1e6, 10)
    reached = []
    for ratio in SWEEP_RATIOS:
        try:
            reached.append((ratio, nf_sweep(own_conditions, [ratio], band)[0]))
        except ValueError:
            continue
    write_csv(os.path.join(folder, "sweep_design.csv"), ["zeq_over_rs", "nf_design_db"], reached)
    figures["sweep_design_missed"] = len(SWEEP_RATIOS) - len(reached)

    for name, value in blocks.__dict__.items():
        if isinstance(value, (tuple, list)):
            for k, item in enumerate(value):
                figures[f"{name}_{k}"] = item
        else:
            figures[name] = value
    return figures


def sweep_bench(env):
    folder = env["SIGNOFF_DIR"]
    optimum, least = reference_optimum()
    figures = {"zeq_opt": optimum, "nf_min_db": least}
    curve = nf_sweep(reference_kernel, SWEEP_RATIOS, [REFERENCE_SPOT])
    write_csv(os.path.join(folder, "sweep.csv"), ["zeq_over_rs", "nf_ref_db"], zip(SWEEP_RATIOS, curve))
    return figures


CORNER_ENV = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
BENCHES = {"model": (model_bench, CORNER_ENV),
           "noise": (noise_bench, CORNER_ENV),
           "sweep": (sweep_bench, ("SIGNOFF_DIR",))}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m muniir.model_bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench, needed = BENCHES[argv[1]]
    try:
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        figures = bench(os.environ)
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise MeasureError(f"figures that are not finite: {bad}")
    except (MeasureError, model.ModelError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
