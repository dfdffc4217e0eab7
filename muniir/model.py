"""Discrete-time model of the charge-rotating kernel: state space, transfer function, folded noise.

The kernel is described as in "Selectivity Versus Noise Trade-Offs in Resistively Driven
Passive Switched-Capacitor Infinite Impulse Response Low-Pass Filters" (Plompen et al.,
IEEE Transactions on Circuits and Systems I, 2025). Section II-B gives the state (every
capacitor voltage) and its evolution over a clock period, Section II-D the transfer
function to the sampled output, Section II-E the noise of the source, the sampling
switches and the charge-sharing switches folded over the clock harmonics, and eq. (22) the
noise figure. We keep the switches' finite resistance and on-time in every slot instead of
the paper's settled charge sharing, so each slot is a continuous-time RC network whose
matrix exponential gives the slot's A matrix, and the ten slots of the cross-swap period
(two journeys of every rotating capacitor) compose into the period's A matrix. The
follower and the ADC's sampling capacitor are states of the same description, and so are
the input nodes between the source's resistors and the sampling gates, and so is the
switched part of each history capacitor, tied to its history node through the mode gate.
"""

import re
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm, solve_discrete_lyapunov

BOLTZMANN = 1.380649e-23
T0 = 290.0
SLOT = 6.25e-9
SOURCE_R = 2.5e3
HISTORY = 3
PAIRS = HISTORY + 2
# the sampling gate's charge is put on its node over this short step after the window
INJECTION_STEP = 1e-15


class ModelError(Exception):
    """Parameters or a netlist that cannot make a model."""


# Switch schedule

@dataclass(frozen=True)
class Switch:
    """One switch closed during a slot's on-time.

    kind is "sample" (rotating capacitor to an input through the source), "share"
    (rotating capacitor to a history capacitor) or "reset" (rotating capacitor to the
    common mode).
    """
    kind: str
    rotating: int
    node: str


def history_nodes(history=HISTORY):
    return [f"ch{j}{half}" for j in range(1, history + 1) for half in "pn"]


def rotating_nodes(pairs=PAIRS):
    return [f"r{cap}{k}" for k in range(pairs) for cap in "ab"]


def rotating_schedule(history=HISTORY, feedback=-1):
    """Closed switches in each slot of the period, for a kernel of the generalized kind.

    Pair k is in stage (t - k) mod (N + 2) in slot t. Stage 0 samples, stages 1 to N share
    with Ch1 to ChN, stage N + 1 is idle, or resets the capacitor when feedback is 0. With
    feedback -1 capacitor A works on the p half in journeys that start in the second half
    of the period and on the n half in the others (the cross-swap), B the other way round;
    with +1 or 0, A stays on the p half and B on the n half.
    """
    if feedback not in (-1, 0, 1):
        raise ModelError(f"feedback factor {feedback} is not -1, 0 or +1")
    pairs = history + 2
    period = 2 * pairs
    slots = []
    for t in range(period):
        closed = []
        for k in range(pairs):
            stage = (t - k) % pairs
            start = (t - stage) % period
            crossed = feedback == -1 and start < pairs
            for cap, own in ((0, "p"), (1, "n")):
                half = own if not crossed else ("n" if own == "p" else "p")
                index = 2 * k + cap
                if stage == 0:
                    closed.append(Switch("sample", index, f"vin{half}"))
                elif stage <= history:
                    closed.append(Switch("share", index, f"ch{stage}{half}"))
                elif feedback == 0:
                    closed.append(Switch("reset", index, "vcm"))
        slots.append(tuple(closed))
    return slots


def netlist_schedule(path):
    """Closed switches in each slot, read from the kernel's schematic netlist.

    Slot t of the ten-slot period is driven by phase p(t mod 5) gated with s0 in slots 0
    to 4 and with s1 in slots 5 to 9, as the clock generator makes them.
    """
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    body = re.search(r"^\.subckt kernel\b(.*?)^\.ends", text, re.S | re.M)
    if not body:
        raise ModelError(f"{path} holds no subcircuit kernel")
    rotating = rotating_nodes()
    history = set(history_nodes())
    by_phase = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) != 8 or fields[7] not in ("sample_tg", "share_tg"):
            continue
        a, b, phase = fields[1], fields[2], fields[3]
        if not re.fullmatch(r"p\ds[01]", phase):
            continue
        if fields[7] == "sample_tg" and a in ("vinp", "vinn") and b in rotating:
            switch = Switch("sample", rotating.index(b), a)
        elif fields[7] == "share_tg" and a in rotating and b in history:
            switch = Switch("share", rotating.index(a), b)
        else:
            raise ModelError(f"{path}: switch not understood: {line.strip()}")
        by_phase.setdefault(phase, []).append(switch)
    phases = [f"p{t % PAIRS}s{0 if t < PAIRS else 1}" for t in range(2 * PAIRS)]
    missing = [phase for phase in phases if phase not in by_phase]
    if missing:
        raise ModelError(f"{path}: no switch on phases {missing}")
    return [tuple(by_phase[phase]) for phase in phases]


def same_schedule(one, other):
    return len(one) == len(other) and all(set(a) == set(b) for a, b in zip(one, other))


# Parameters

@dataclass(frozen=True)
class Follower:
    gain: float
    r_out: float
    c_load: float
    en_white: float           # input-referred, one-sided, V^2/Hz
    flicker_corner: float     # Hz


@dataclass(frozen=True)
class Adc:
    c_hold: float
    r_on: float
    sample_in_slot: float     # after the rise of the slot's phase
    track: float              # switch closed for this long before each sample
    gain: float = 1.0         # held sample over the tracked level, from the switch's charge


@dataclass(frozen=True)
class Kernel:
    c_rotating: tuple
    c_history: tuple
    r_sample: float
    r_share: float
    t_on: float
    temp_k: float
    schedule: list = field(default_factory=rotating_schedule)
    r_source: float = SOURCE_R
    slot: float = SLOT
    follower: Follower = None
    adc: Adc = None
    output_slots: tuple = (PAIRS - 1, 2 * PAIRS - 1)
    # The sampling gates conduct for t_sample, centred in the phase's on-time, and on
    # opening add sample_injection times the node's voltage to it. None takes t_on.
    t_sample: float = None
    sample_injection: float = 0.0
    # capacitance of each input node, between the source's resistor and its gates
    c_input: float = None
    # Switched part of each history capacitor (in history_nodes order) behind its mode
    # gate. r_mode None parks it (the 2 MHz mode), and zero joins it to its history node.
    c_switched: tuple = None
    r_mode: float = None

    @property
    def output_rate(self):
        return 1.0 / (PAIRS * self.slot)


def ideal_kernel(cs, ch, r_switch, temp_k=T0, t_on=SLOT, feedback=-1, history=HISTORY):
    """The generalized kernel alone: equal capacitors, no parasitics, output on the last Ch."""
    pairs = history + 2
    schedule = rotating_schedule(history, feedback)
    return Kernel(c_rotating=(cs,) * (2 * pairs), c_history=(ch,) * (2 * history),
                  r_sample=r_switch, r_share=r_switch, t_on=t_on, temp_k=temp_k,
                  schedule=schedule, output_slots=(pairs - 1, 2 * pairs - 1))


def mode_gates(kernel, count):
    """Whether the switched parts are states of the model, after checking them."""
    if kernel.c_switched is None:
        if kernel.r_mode is not None:
            raise ModelError("a mode gate's resistance without a switched part")
        return False
    if len(kernel.c_switched) != count:
        raise ModelError(f"{len(kernel.c_switched)} switched parts for {count} history capacitors")
    if not all(np.isfinite(kernel.c_switched)) or min(kernel.c_switched) <= 0:
        raise ModelError(f"switched parts of {kernel.c_switched} F")
    if kernel.r_mode is None:
        return False
    if not (np.isfinite(kernel.r_mode) and kernel.r_mode >= 0):
        raise ModelError(f"mode gate of {kernel.r_mode} ohm")
    return True


def history_total(kernel):
    """Capacitance of each history capacitor as the mode joins it."""
    total = np.array(kernel.c_history, dtype=float)
    if kernel.c_switched is not None and kernel.r_mode is not None:
        total = total + np.array(kernel.c_switched)
    return total


# State space over one period

@dataclass
class Segment:
    """A stretch of time with fixed switches: dx/dt = M x + b u(t) + N w(t)."""
    duration: float
    matrix: np.ndarray
    signal: np.ndarray
    noise: dict               # contributor -> (injection columns, one-sided densities)


@dataclass
class PeriodicSystem:
    segments: list            # over one period, starting at the first output sample
    output: np.ndarray        # row vector on the state
    samples: list             # index of the segment that starts at each output sample
    sample_times: list        # time of each output sample in the period, from the first

    @property
    def period(self):
        return sum(segment.duration for segment in self.segments)


def kernel_system(kernel, probe=None):
    """The kernel's segments over the period of its schedule, and its output row: the
    held ADC samples, or the differential pair probe (ch3, out, adc) at their instants."""
    pairs = len(kernel.c_rotating) // 2
    history = history_nodes(len(kernel.c_history) // 2)
    n_rot = len(kernel.c_rotating)
    n_hist = len(history)
    names = [f"rot{i}" for i in range(n_rot)] + history
    if kernel.follower:
        names += ["outp", "outn"]
    if kernel.adc:
        names += ["adcp", "adcn"]
    if kernel.c_input is not None:
        names += ["vinp", "vinn"]
    c_history = np.array(kernel.c_history, dtype=float)
    switched = mode_gates(kernel, n_hist)
    if switched and kernel.r_mode == 0:
        c_history = c_history + np.array(kernel.c_switched)
        switched = False
    if switched:
        names += [f"{node}_sw" for node in history]
    index = {name: i for i, name in enumerate(names)}
    size = len(names)

    capacitance = np.zeros(size)
    capacitance[:n_rot] = kernel.c_rotating
    capacitance[n_rot:n_rot + n_hist] = c_history
    if switched:
        capacitance[[index[f"{node}_sw"] for node in history]] = kernel.c_switched
    if kernel.follower:
        capacitance[index["outp"]] = capacitance[index["outn"]] = kernel.follower.c_load
    if kernel.adc:
        capacitance[index["adcp"]] = capacitance[index["adcn"]] = kernel.adc.c_hold
    if kernel.c_input is not None:
        capacitance[index["vinp"]] = capacitance[index["vinn"]] = kernel.c_input
    if np.any(capacitance <= 0):
        raise ModelError("every capacitance must be positive")

    slot, t_on = kernel.slot, kernel.t_on
    if not 0 < t_on <= slot:
        raise ModelError(f"on-time {t_on} s does not fit the slot {slot} s")
    t_sample = t_on if kernel.t_sample is None else kernel.t_sample
    if not 0 < t_sample <= t_on:
        raise ModelError(f"sampling time {t_sample} s does not fit the on-time {t_on} s")
    if not -0.5 < kernel.sample_injection < 0.5:
        raise ModelError(f"sampling gate's charge {kernel.sample_injection} of its node's voltage")
    sample_from = 0.5 * (t_on - t_sample)
    sample_end = sample_from + t_sample
    injecting = kernel.sample_injection != 0
    if injecting and sample_end + INJECTION_STEP > slot:
        raise ModelError("no room in the slot for the sampling gate's charge")
    period = len(kernel.schedule) * slot

    # breakpoints: each slot's on-time, sampling window and gap, each ADC sample and track start
    times = {0.0, period}
    for t in range(len(kernel.schedule)):
        times |= {t * slot, t * slot + t_on, t * slot + sample_from, t * slot + sample_end}
        if injecting:
            times.add(t * slot + sample_end + INJECTION_STEP)
    sample_times = []
    if kernel.adc:
        for t in kernel.output_slots:
            sample = (t * slot + kernel.adc.sample_in_slot) % period
            sample_times.append(sample)
            times |= {sample, (sample - kernel.adc.track) % period}
    else:
        sample_times = [((t + 1) * slot) % period for t in kernel.output_slots]
        times |= set(sample_times)
    edges = sorted(times)
    first = sample_times[0]

    def adc_tracking(middle):
        return any((sample - middle) % period < kernel.adc.track for sample in sample_times)

    thermal = 4 * BOLTZMANN * kernel.temp_k
    segments = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop - start <= 1e-18:
            continue
        middle = 0.5 * (start + stop)
        t = int(middle // slot)
        on = middle - t * slot < t_on
        sampling = sample_from < middle - t * slot < sample_end
        injection = injecting and sample_end < middle - t * slot < sample_end + INJECTION_STEP
        conductance = np.zeros((size, size))
        growth = np.zeros(size)
        signal = np.zeros(size)
        noise = {}

        def inject(name, column, density):
            columns, densities = noise.setdefault(name, ([], []))
            columns.append(column)
            densities.append(density)

        if kernel.c_input is not None:
            g = 1.0 / kernel.r_source
            for node, side in (("vinp", 0.5), ("vinn", -0.5)):
                i = index[node]
                conductance[i, i] += g
                signal[i] += g * side
                column = np.zeros(size)
                column[i] = g
                inject(f"source_{node}", column, 4 * BOLTZMANN * T0 * kernel.r_source)

        for switch in kernel.schedule[t] if injection else ():
            if switch.kind == "sample":
                growth[switch.rotating] += np.log1p(kernel.sample_injection) / INJECTION_STEP

        if on:
            for switch in kernel.schedule[t]:
                r = switch.rotating
                if switch.kind == "sample" and not sampling:
                    continue
                if switch.kind == "sample" and kernel.c_input is not None:
                    i = index[switch.node]
                    g = 1.0 / kernel.r_sample
                    conductance[[r, i], [r, i]] += g
                    conductance[r, i] -= g
                    conductance[i, r] -= g
                    column = np.zeros(size)
                    column[r], column[i] = g, -g
                    inject(f"sampling_{switch.node}", column, thermal * kernel.r_sample)
                elif switch.kind == "sample":
                    g = 1.0 / (kernel.r_source + kernel.r_sample)
                    conductance[r, r] += g
                    side = 0.5 if switch.node == "vinp" else -0.5
                    signal[r] += g * side
                    column = np.zeros(size)
                    column[r] = g
                    inject(f"source_{switch.node}", column, 4 * BOLTZMANN * T0 * kernel.r_source)
                    inject(f"sampling_{switch.node}", column.copy(), thermal * kernel.r_sample)
                elif switch.kind == "share":
                    h = index[switch.node]
                    g = 1.0 / kernel.r_share
                    conductance[[r, h], [r, h]] += g
                    conductance[r, h] -= g
                    conductance[h, r] -= g
                    column = np.zeros(size)
                    column[r], column[h] = -g, g
                    inject(f"sharing_{switch.node}", column, thermal * kernel.r_share)
                elif switch.kind == "reset":
                    g = 1.0 / kernel.r_share
                    conductance[r, r] += g
                    column = np.zeros(size)
                    column[r] = g
                    inject(f"sharing_reset{r}", column, thermal * kernel.r_share)
                else:
                    raise ModelError(f"unknown switch kind {switch.kind!r}")

        if switched:
            g = 1.0 / kernel.r_mode
            for node in history:
                h, part = index[node], index[f"{node}_sw"]
                conductance[[h, part], [h, part]] += g
                conductance[h, part] -= g
                conductance[part, h] -= g
                column = np.zeros(size)
                column[h], column[part] = -g, g
                inject(f"mode_{node}", column, thermal * kernel.r_mode)

        if kernel.follower:
            follower = kernel.follower
            g = 1.0 / follower.r_out
            for half in "pn":
                out, node = index[f"out{half}"], index[f"ch{len(history) // 2}{half}"]
                conductance[out, out] += g
                conductance[out, node] -= follower.gain * g
                column = np.zeros(size)
                column[out] = follower.gain * g
                inject(f"follower_{half}", column, follower.en_white)

        if kernel.adc and adc_tracking(middle):
            g = 1.0 / kernel.adc.r_on
            source = "out" if kernel.follower else f"ch{len(history) // 2}"
            for half in "pn":
                a, b = index[f"adc{half}"], index[f"{source}{half}"]
                conductance[[a, b], [a, b]] += g
                conductance[a, b] -= g
                conductance[b, a] -= g
                column = np.zeros(size)
                column[a], column[b] = g, -g
                inject(f"adc_{half}", column, thermal * kernel.adc.r_on)

        scale = 1.0 / capacitance
        segments.append(Segment(
            duration=stop - start,
            matrix=-scale[:, None] * conductance + np.diag(growth),
            signal=scale * signal,
            noise={name: (scale[:, None] * np.column_stack(columns), np.array(densities))
                   for name, (columns, densities) in noise.items()},
        ))

    # start the period at the first output sample
    starts = np.cumsum([0.0] + [segment.duration for segment in segments[:-1]])
    begin = int(np.argmin(np.abs(starts - first)))
    if abs(starts[begin] - first) > 1e-15:
        raise ModelError("the first output sample is not on a segment edge")
    segments = segments[begin:] + segments[:begin]
    starts = np.cumsum([0.0] + [segment.duration for segment in segments[:-1]])
    offsets = [(sample - first) % period for sample in sample_times]
    samples = [int(np.argmin(np.abs(starts - offset))) for offset in offsets]

    output = np.zeros(size)
    last = "adc" if kernel.adc else ("out" if kernel.follower else f"ch{len(history) // 2}")
    held = kernel.adc.gain if kernel.adc and probe is None else 1.0
    last = probe or last
    if f"{last}p" not in index:
        raise ModelError(f"the model has no node {last}p to probe")
    output[index[f"{last}p"]], output[index[f"{last}n"]] = held, -held
    return PeriodicSystem(segments, output, samples, [first + offset for offset in offsets])


# Transfer function (Section II-D, eq. 12), by the periodic steady state

def transitions(system):
    return [expm(segment.matrix * segment.duration) for segment in system.segments]


def gain(system, freqs, phis=None):
    """Complex gain from a differential input tone to the output samples.

    The state at each sample is the periodic steady state under exp(j w t); its output,
    taken back by exp(-j w t_sample), is the gain seen by that sample, and the gain of the
    tone fitted over all samples is their mean.
    """
    phis = transitions(system) if phis is None else phis
    size = len(system.output)
    result = []
    for f in np.atleast_1d(freqs):
        w = 2j * np.pi * f
        state = np.zeros(size, dtype=complex)
        propagate = np.eye(size, dtype=complex)
        starts = []
        elapsed = 0.0
        for segment, phi in zip(system.segments, phis):
            starts.append((state.copy(), propagate.copy(), elapsed))
            block = np.zeros((size + 1, size + 1), dtype=complex)
            block[:size, :size] = segment.matrix
            block[:size, size] = segment.signal
            block[size, size] = w
            forced = expm(block * segment.duration)[:size, size]
            state = phi @ state + np.exp(w * elapsed) * forced
            propagate = phi @ propagate
            elapsed += segment.duration
        period = elapsed
        initial = np.linalg.solve(np.exp(w * period) * np.eye(size) - propagate, state)
        gains = []
        for sample in system.samples:
            forced, phi, at = starts[sample]
            value = system.output @ (phi @ initial + forced)
            gains.append(value * np.exp(-w * at))
        result.append(np.mean(gains))
    return np.array(result)


# Noise (Section II-E): covariance over the period, then the samples' spectrum

def _noise_step(matrix, injection, densities, duration):
    """Transition and the covariance added over one segment (Van Loan's integral)."""
    size = matrix.shape[0]
    spread = injection @ np.diag(densities / 2) @ injection.T

    # Van Loan's block holds exp(-M t), which overflows for the fast switch time
    # constants, so it is taken over a short step and doubled up to the whole segment.
    halvings = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(axis=1).max() * duration, 1e-30)))) + 1)
    step = duration / 2 ** halvings
    block = np.zeros((2 * size, 2 * size))
    block[:size, :size] = -matrix
    block[:size, size:] = spread
    block[size:, size:] = matrix.T
    exponential = expm(block * step)
    phi = exponential[size:, size:].T
    added = phi @ exponential[:size, size:]
    for _ in range(halvings):
        added = phi @ added @ phi.T + added
        phi = phi @ phi
    return phi, 0.5 * (added + added.T)


def sample_covariances(system, contributor, phis=None):
    """State covariance at each output sample in the periodic steady state, for one
    contributor (every noise source whose name starts with it)."""
    phis = transitions(system) if phis is None else phis
    size = len(system.output)
    added = []
    for segment, phi in zip(system.segments, phis):
        parts = [(columns, densities) for name, (columns, densities) in segment.noise.items()
                 if name.startswith(contributor)]
        total = np.zeros((size, size))
        for columns, densities in parts:
            total += _noise_step(segment.matrix, columns, densities, segment.duration)[1]
        added.append(total)

    # maps and covariance between consecutive samples
    bounds = list(system.samples) + [len(system.segments)]
    maps, gains = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        phi, cov = np.eye(size), np.zeros((size, size))
        for k in range(first, last):
            phi, cov = phis[k] @ phi, phis[k] @ cov @ phis[k].T + added[k]
        maps.append(phi)
        gains.append(cov)
    if system.samples[0] != 0:
        raise ModelError("the period must start at an output sample")

    whole, accumulated = np.eye(size), np.zeros((size, size))
    for phi, cov in zip(maps, gains):
        whole, accumulated = phi @ whole, phi @ accumulated @ phi.T + cov
    covariances = [solve_discrete_lyapunov(whole, accumulated)]
    for phi, cov in zip(maps[:-1], gains[:-1]):
        covariances.append(phi @ covariances[-1] @ phi.T + cov)
    return maps, covariances


def output_density(system, maps, covariances, freqs):
    """One-sided density of the output samples, V^2/Hz, averaged over the sample phases.

    The samples' autocorrelation, averaged over the phases of the period, is summed as a
    geometric series of the period's map, so every clock harmonic is folded in.
    """
    count = len(maps)
    t_out = sum(segment.duration for segment in system.segments) / count
    c = system.output
    size = len(c)
    density = []
    for f in np.atleast_1d(freqs):
        z = np.exp(2j * np.pi * f * t_out)
        total = 0.0
        for m in range(count):
            steps = [maps[(m + r) % count] for r in range(count)]
            whole = np.eye(size)
            partial = np.zeros((size, size), dtype=complex)
            for r, phi in enumerate(steps, start=1):
                whole = phi @ whole
                partial += z ** (-r) * whole
            series = partial @ np.linalg.inv(np.eye(size) - z ** (-count) * whole)
            lag0 = c @ covariances[m] @ c
            total += lag0 + 2 * np.real(c @ series @ covariances[m] @ c)
        density.append(2 * t_out * total / count)
    return np.array(density)


def noise(system, freqs):
    """Output density of each contributor (the first word of its sources' names)."""
    phis = transitions(system)
    present = sorted({name.split("_")[0] for segment in system.segments for name in segment.noise})
    result = {}
    for name in present:
        maps, covariances = sample_covariances(system, name + "_", phis)
        result[name] = output_density(system, maps, covariances, freqs)
    return result


def flicker_density(kernel, freqs):
    """Baseband output density of both followers' flicker noise; its folded images are
    negligible next to the white part."""
    follower = kernel.follower
    if not follower or follower.flicker_corner <= 0:
        return np.zeros(len(np.atleast_1d(freqs)))
    freqs = np.atleast_1d(freqs)
    pole = 1.0 / (2 * np.pi * follower.r_out * follower.c_load)
    shaped = follower.gain ** 2 / (1 + (freqs / pole) ** 2)
    return 2 * follower.en_white * follower.flicker_corner / freqs * shaped


# Noise figure (eq. 22): total output noise over the source's, referred through the gain

def noise_factors(system, freqs, source_density, baseband=None):
    """Parts of the noise factor by contributor.

    source_density is the one-sided density of the source's own EMF noise; baseband adds
    densities at the output that are not folded (flicker).
    """
    freqs = np.atleast_1d(freqs)
    reference = np.abs(gain(system, freqs)) ** 2 * source_density
    densities = noise(system, freqs)
    for name, density in (baseband or {}).items():
        densities[name] = densities.get(name, 0) + density
    return {name: density / reference for name, density in densities.items()}


def noise_figure_db(parts):
    """Noise figure from the parts of the noise factor, the ADC's part left out."""
    return 10 * np.log10(sum(value for name, value in parts.items() if name != "adc"))


def kernel_noise_factors(kernel, freqs):
    """The kernel's parts of the noise factor against 5 kohm differential.

    The source is two 2.5 kohm resistors at 290 K and every other device is at the
    kernel's temperature. The ADC's kT/C is its own part, reported beside the figure.
    """
    baseband = {"follower": flicker_density(kernel, freqs)} if kernel.follower else None
    return noise_factors(kernel_system(kernel), freqs,
                         4 * BOLTZMANN * T0 * 2 * kernel.r_source, baseband)


def band_noise_figure_db(kernel, low=0.1e6, high=1.0e6, points=10):
    """Noise figure over the band: the noise factor averaged on an even grid, in dB."""
    freqs = np.linspace(low, high, points)
    parts = kernel_noise_factors(kernel, freqs)
    mean = {name: float(np.mean(value)) for name, value in parts.items()}
    return noise_figure_db(mean), mean


def sized_adc(kernel, c_hold):
    """The same kernel with another ADC sampling capacitor, its switch scaled to keep the
    tracking time constant."""
    adc = kernel.adc
    if adc is None or c_hold <= 0:
        raise ModelError(f"no ADC sampler of {c_hold} F for this kernel")
    return replace(kernel, adc=replace(adc, c_hold=c_hold, r_on=adc.r_on * adc.c_hold / c_hold))


# Bandwidth and the equivalent impedance (Section III, eq. 23)

def gain_db(kernel, freqs, probe=None):
    return 20 * np.log10(np.abs(gain(kernel_system(kernel, probe), freqs)))


def minus_3db(kernel, low=1e3, high=15e6):
    """-3 dB frequency against the gain at low; high if the gain has not fallen by then."""
    from scipy.optimize import brentq

    system = kernel_system(kernel)
    phis = transitions(system)
    reference = np.abs(gain(system, [low], phis))[0]

    def excess(f):
        return 20 * np.log10(np.abs(gain(system, [f], phis))[0] / reference) + 3.0

    if excess(high) > 0:
        return high
    return brentq(excess, low, high, xtol=10.0)


def zeq_over_rs(cs, r_source=SOURCE_R, pairs=PAIRS, output_rate=1 / (PAIRS * SLOT)):
    return 1.0 / (pairs * output_rate * cs * r_source)


def sampling_cap(ratio, r_source=SOURCE_R, pairs=PAIRS, output_rate=1 / (PAIRS * SLOT)):
    return 1.0 / (pairs * output_rate * ratio * r_source)


def tune_history(kernel, f3db, low_factor=2.0, high_factor=60.0):
    """The same kernel with every history capacitor scaled for a given -3 dB frequency.

    Both parts of a split history are scaled alike, and ratio is the mean of their sum
    in the kernel's mode over the mean rotating capacitor.
    """
    from scipy.optimize import brentq

    cs = float(np.mean(kernel.c_rotating))
    base = np.array(kernel.c_history)
    switched = None if kernel.c_switched is None else np.array(kernel.c_switched)
    total = float(np.mean(history_total(kernel)))

    def scaled(ratio):
        scale = ratio * cs / total
        parts = {"c_history": tuple(base * scale)}
        if switched is not None:
            parts["c_switched"] = tuple(switched * scale)
        return replace(kernel, **parts)

    def error(ratio):
        return minus_3db(scaled(ratio)) - f3db

    ratio = brentq(error, low_factor, high_factor, xtol=1e-3)
    return scaled(ratio)
