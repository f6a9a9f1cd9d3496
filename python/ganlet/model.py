"""Ganlet behavioural model"""

import dataclasses
import math
import numbers
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import simpson

from .coefficients import CLOCK_HZ, adaptors, choose_units, reference_ladder
from .step import MeasurementError, RECORD, figures

# copy terms of the realised graph, each with its own ratio error
TERMS = ("damping_c0", "damping_c2", "u_elem", "u_s", "u_l1", "x0_s", "x0_l1", "x2_s", "x2_l1", "x1_s",
         "s_c0", "s_c2", "s_l1", "s_y", "x2_y")
# the coefficient script's name for the built ratio of each term
BUILT = {"damping_c0": "damping", "damping_c2": "damping", "u_elem": "u_elem", "u_s": "u_s", "u_l1": "u_l1",
         "x0_s": "x_s", "x0_l1": "x_l1", "x2_s": "x_s", "x2_l1": "x_l1", "x1_s": "x1_s",
         "s_c0": "s_elem", "s_c2": "s_elem", "s_l1": "s_l1", "s_y": "s_y", "x2_y": "x2_y"}
DELAYS = ("c0", "l1", "c2", "hold")
# blocks with a measured span: the delays and the output hold, S1's sum diode, P0's input diode and the pin
SPANS = DELAYS + ("sum", "input", "output")
# the block whose span bounds each state: delay inputs, current into y, S, the input and iout
STATES = {"x0": "c0", "x1": "l1", "x2": "c2", "y": "hold", "S": "sum", "u": "input", "iout": "output"}
NODES = ("u0", "u1", "u2", "y")
# where each cell's sampled noise enters: a delay's sampling and holding transfers, the output
# hold's two transfers, the held output cell's channel noise as the ADC samples it, and the noise
# of the S sum's and the input's diodes
NOISE = ("c0_sample", "c0_hold", "l1_sample", "l1_hold", "c2_sample", "c2_hold", "out_sample", "out_hold", "out_drive",
         "s_node", "input")

FULL_SCALE = 4e-6
THD_LIMIT_DBC = -45.0
SETTLE_CYCLES = 400
HARMONICS = range(2, 10)
# Coherent record: 10 kHz makes 100 samples a period, so 1000 samples hold 10 whole periods.
THD_PERIODS = 10


class ModelError(ValueError):
    pass


def _zeros(names):
    return lambda: {name: 0.0 for name in names}


@dataclass
class Parameters:
    """Everything the model knows about one corner.

    ratio_error: fraction off each term's built ratio. gain, pedestal (A), a2 (1/A), a3 (1/A^2): the
    transfer of each two-cell delay and of the output hold. span: the largest signal current (A) that each
    block of SPANS takes in its working range, zero for one that is out of it with no signal.
    node_offset: error current (A) at each update node and at y.
    noise: rms current (A) that each position adds per sample. source: the run behind each group.
    """
    ratio_error: dict = field(default_factory=_zeros(TERMS))
    gain: dict = field(default_factory=lambda: {name: 1.0 for name in DELAYS})
    pedestal: dict = field(default_factory=_zeros(DELAYS))
    a2: dict = field(default_factory=_zeros(DELAYS))
    a3: dict = field(default_factory=_zeros(DELAYS))
    span: dict = field(default_factory=lambda: {name: FULL_SCALE for name in SPANS})
    node_offset: dict = field(default_factory=_zeros(NODES))
    noise: dict = field(default_factory=_zeros(NOISE))
    source: dict = field(default_factory=lambda: {"all": "ideal: built unit ratios, unity delays, no noise"})

    def with_values(self, **groups):
        """A copy with some entries of some groups replaced, e.g. with_values(a3={"hold": 1e9})."""
        changed = {}
        for group, values in groups.items():
            if group not in _GROUPS and group != "source":
                raise ModelError(f"the model has no parameter group {group!r}")
            if not isinstance(values, dict):
                raise ModelError(f"{group} must be a dict, not {type(values).__name__}")
            changed[group] = {**getattr(self, group), **values}
        return dataclasses.replace(self, **changed)


_GROUPS = {"ratio_error": TERMS, "gain": DELAYS, "pedestal": DELAYS, "a2": DELAYS, "a3": DELAYS, "span": SPANS,
           "node_offset": NODES, "noise": NOISE}


def ideal():
    return Parameters()


def checked(parameters):
    """The parameters, or a ModelError naming the first missing, unknown or unusable entry."""
    if not isinstance(parameters, Parameters):
        raise ModelError(f"expected Parameters, got {type(parameters).__name__}")
    for group, names in _GROUPS.items():
        values = getattr(parameters, group)
        if not isinstance(values, dict):
            raise ModelError(f"{group} must be a dict, not {type(values).__name__}")
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing:
            raise ModelError(f"{group} lacks {', '.join(missing)}")
        if unknown:
            raise ModelError(f"{group} has unknown entries {', '.join(map(str, unknown))}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ModelError(f"{group}[{name}] is not a finite number: {value!r}")
    for name in DELAYS:
        if not 0.5 < parameters.gain[name] < 1.5:
            raise ModelError(f"gain[{name}] of {parameters.gain[name]} is no working delay")
    for name in SPANS:
        if parameters.span[name] < 0:
            raise ModelError(f"span[{name}] must not be negative")
    for name in TERMS:
        if abs(parameters.ratio_error[name]) >= 0.5:
            raise ModelError(f"ratio_error[{name}] of {parameters.ratio_error[name]} is not a copy error")
    if any(value < 0 for value in parameters.noise.values()):
        raise ModelError("a noise entry is negative")
    if not isinstance(parameters.source, dict) or not all(isinstance(text, str) for text in parameters.source.values()):
        raise ModelError("source must map each group to the name of its run")
    return parameters


def coefficients(parameters):
    """Each term's built ratio times (1 + its ratio error)."""
    built = choose_units(adaptors(reference_ladder()))[1].ratios()
    return {term: getattr(built, BUILT[term]) * (1 + parameters.ratio_error[term]) for term in TERMS}


class _Graph:
    """One corner's realised graph, ready to run cycle by cycle."""

    def __init__(self, parameters, linear=False):
        checked(parameters)
        self.c = coefficients(parameters)
        self.p = parameters
        order = (1,) if linear else (0, 1, 2, 3)
        self.delay = {name: self._transfer(name, order) for name in DELAYS}
        self.offset = {name: 0.0 if linear else parameters.node_offset[name] for name in NODES}

    def _transfer(self, name, order):
        terms = {0: self.p.pedestal[name], 1: self.p.gain[name], 2: self.p.a2[name], 3: self.p.a3[name]}
        used = [(power, terms[power]) for power in order if terms[power]]
        return lambda i: sum(value * i ** power for power, value in used)

    def cycle(self, state, u, noise=None):
        """(next state, iout during this cycle, sampled inputs of C0, L1, C2 and the hold, and S) for the
        state (x0, x1, x2, held output), the input u and the noise currents injected at their positions."""
        c, d, e = self.c, self.delay, self.offset
        n = noise or {}
        x0, x1, x2, held = state
        u += n.get("input", 0)

        # S1 sum
        s = c["x0_s"] * x0 + c["x2_s"] * x2 + c["u_s"] * u + c["x1_s"] * x1
        s += n.get("s_node", 0)

        # sampled values; the damping copies sit on the sampling cells' gates
        a0 = (x0 + c["u_elem"] * u - c["s_c0"] * s + e["u0"] + n.get("c0_sample", 0)) / (1 + c["damping_c0"])
        a1 = (x1 + c["x0_l1"] * x0 + c["x2_l1"] * x2 + c["u_l1"] * u - c["s_l1"] * s + e["u1"]
              + n.get("l1_sample", 0))
        a2 = (x2 - c["s_c2"] * s + e["u2"] + n.get("c2_sample", 0)) / (1 + c["damping_c2"])
        y = c["x2_y"] * x2 - c["s_y"] * s + e["y"]

        # delays and output hold
        # The graph inverts at DC, and the hold takes the current into node y, which is -y.
        out = held + n.get("out_drive", 0)
        x0 = d["c0"](a0) + n.get("c0_hold", 0)
        x1 = d["l1"](a1) + n.get("l1_hold", 0)
        x2 = d["c2"](a2) + n.get("c2_hold", 0)
        held = d["hold"](-y + n.get("out_sample", 0)) + n.get("out_hold", 0)
        return (x0, x1, x2, held), out, (a0, a1, a2, -y, s)


def _run(graph, inputs, state=(0.0, 0.0, 0.0, 0.0), noise=None):
    outputs = np.empty(len(inputs))
    sampled = np.empty((len(inputs), 5))
    for index, u in enumerate(inputs):
        injected = {position: values[index] for position, values in noise.items()} if noise else None
        state, outputs[index], sampled[index] = graph.cycle(state, float(u), injected)
    return outputs, sampled, state


def _inputs(samples):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the input samples are not numbers: {error}") from None
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise ModelError("the input must be a non-empty row of finite currents")
    return values


def respond(parameters, input_samples, injected=None):
    """iout per cycle (A, positive out of the pin) for iin per cycle (A, positive into the pin), from rest.

    An input sample enters the updates of its own cycle and reaches iout one cycle later, through the output hold.
    injected maps noise positions to a current per cycle (A) added where that cell sits.
    """
    inputs = _inputs(input_samples)
    noise = None
    if injected is not None:
        if not isinstance(injected, dict) or any(position not in NOISE for position in injected):
            raise ModelError(f"injected currents must be keyed by the positions {', '.join(NOISE)}")
        noise = {position: _inputs(values) for position, values in injected.items()}
        if any(len(values) != len(inputs) for values in noise.values()):
            raise ModelError("every injected row must be as long as the input")
    outputs, _, _ = _run(_Graph(parameters), inputs, noise=noise)
    return outputs


def _settled_state(graph, cycles=SETTLE_CYCLES):
    _, _, state = _run(graph, np.zeros(cycles))
    return state


def offset(parameters):
    """Settled iout with the input at zero (A)."""
    graph = _Graph(parameters)
    state = _settled_state(graph)
    before, _, state = _run(graph, np.zeros(2), state)
    if abs(before[1] - before[0]) > 1e-12:
        raise ModelError(f"the graph has not settled after {SETTLE_CYCLES} cycles")
    return float(before[1])


def step_figures(parameters, step=2e-6, before=8):
    """(f3db_khz, dc_gain_db, atten_200k_db) of a step applied to the settled graph, as the step bench reads them."""
    graph = _Graph(parameters)
    state = _settled_state(graph)
    inputs = np.concatenate([np.zeros(before), np.full(RECORD, float(step))])
    outputs, _, _ = _run(graph, inputs, state)
    try:
        return figures(outputs, step, before)
    except MeasurementError as error:
        raise ModelError(f"the model's step response: {error}") from None


def _sine(amplitude, hz, cycles):
    if not (isinstance(amplitude, numbers.Real) and math.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"the amplitude must be a positive current, not {amplitude!r}")
    periods = hz * cycles / CLOCK_HZ
    if not (0 < hz < CLOCK_HZ / 2 / max(HARMONICS)) or abs(periods - round(periods)) > 1e-9:
        raise ModelError(f"{hz} Hz does not fit a whole number of periods into {cycles} samples below Nyquist")
    return amplitude * np.sin(2 * np.pi * hz / CLOCK_HZ * np.arange(SETTLE_CYCLES + cycles)), round(periods)


def _sine_run(parameters, amplitude, hz):
    cycles = round(THD_PERIODS * CLOCK_HZ / hz)
    inputs, periods = _sine(amplitude, hz, cycles)
    outputs, sampled, _ = _run(_Graph(parameters), inputs)
    return outputs[SETTLE_CYCLES:], sampled[SETTLE_CYCLES:], periods


def thd_dbc(parameters, amplitude=2e-6, hz=10e3):
    """THD of iout (dBc), harmonics 2 to 9, for a coherent sine of this peak amplitude."""
    outputs, _, periods = _sine_run(parameters, amplitude, hz)
    spectrum = np.abs(np.fft.rfft(outputs)) ** 2
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise ModelError("the output holds no fundamental")
    harmonics = sum(spectrum[order * periods] for order in HARMONICS)
    return 10 * math.log10(max(harmonics, 1e-300) / fundamental)


def transfer_to_output(parameters, position, hz):
    """Complex gain from a white per-sample current at a noise position to iout, at these frequencies."""
    if position not in NOISE:
        raise ModelError(f"no noise position {position!r}")
    graph = _Graph(parameters, linear=True)
    zero = (0.0, 0.0, 0.0, 0.0)

    # state-space form of the linear graph
    a = np.column_stack([graph.cycle(tuple(np.eye(4)[j]), 0.0)[0] for j in range(4)])
    b = np.array(graph.cycle(zero, 0.0, {position: 1.0})[0])
    c = np.array([graph.cycle(tuple(np.eye(4)[j]), 0.0)[1] for j in range(4)])
    d = graph.cycle(zero, 0.0, {position: 1.0})[1]
    z = np.exp(2j * np.pi * np.atleast_1d(hz) / CLOCK_HZ)
    return np.array([c @ np.linalg.solve(point * np.eye(4) - a, b) + d for point in z])


def merged_noise(sources):
    """{position: rms current a sample} of independent sources, each {position: rms current a sample}."""
    if not isinstance(sources, dict) or not sources:
        raise ModelError("the noise sources must be a non-empty dict of {position: current}")
    squares = {position: 0.0 for position in NOISE}
    for source, positions in sources.items():
        if not isinstance(positions, dict):
            raise ModelError(f"noise source {source!r} must map positions to currents")
        for position, sigma in positions.items():
            if position not in NOISE:
                raise ModelError(f"noise source {source!r} has no position {position!r}")
            if isinstance(sigma, bool) or not isinstance(sigma, numbers.Real) or not math.isfinite(sigma) or sigma < 0:
                raise ModelError(f"noise source {source!r} at {position} is not a current: {sigma!r}")
            squares[position] += sigma ** 2
    return {position: math.sqrt(square) for position, square in squares.items()}


def noise_shares(parameters, sources, band_hz=50e3):
    """(total, {source: in-band rms}) of iout (A) for independent sources, each {position: rms current a
    sample}. The sources add in power, so the total is the root sum of squares of the shares."""
    checked(parameters)
    merged_noise(sources)
    shares = {source: noise_rms(dataclasses.replace(parameters, noise=merged_noise({source: positions})), band_hz)
              for source, positions in sources.items()}
    total = noise_rms(dataclasses.replace(parameters, noise=merged_noise(sources)), band_hz)
    return total, shares


def correlated_noise_rms(parameters, frequencies, terms, band_hz=50e3, points=501):
    """In-band iout noise (A rms) of one continuous noise x(t) that several positions sample.

    terms maps positions to [(a, k)]: the position takes a(f) x(t - k T/2) at each cycle's sampling edge,
    with a(f) an amplitude density (A/sqrt(Hz)) on frequencies, signed, and taken as a[0] below the first
    frequency and zero above the last. Every alias of the band is summed with its own phase, so a noise
    that two positions sample half a cycle apart cancels where its transfers allow.
    """
    checked(parameters)
    if not 0 < band_hz <= CLOCK_HZ / 2:
        raise ModelError(f"the band must lie between 0 and {CLOCK_HZ / 2:g} Hz")
    try:
        scale = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the frequencies are not numbers") from None
    if scale.ndim != 1 or scale.size < 2 or not np.all(np.isfinite(scale)) or scale[0] <= 0 or np.any(np.diff(scale) <= 0):
        raise ModelError("the frequencies must be a rising row of positive numbers")
    if not isinstance(terms, dict) or not terms:
        raise ModelError("the terms must map positions to (density, delay) pairs")

    hz = np.linspace(0, band_hz, points)
    aliases = np.arange(-math.ceil(scale[-1] / CLOCK_HZ) - 1, math.ceil(scale[-1] / CLOCK_HZ) + 2)
    grid = hz[:, None] + aliases[None, :] * CLOCK_HZ
    where = np.log(np.maximum(np.abs(grid), scale[0]))
    total = np.zeros(grid.shape, complex)
    for position, pairs in terms.items():
        if position not in NOISE:
            raise ModelError(f"no noise position {position!r}")
        inner = np.zeros(grid.shape, complex)
        for amplitude, delay in pairs:
            values = np.asarray(amplitude, dtype=float)
            if values.shape != scale.shape or not np.all(np.isfinite(values)):
                raise ModelError(f"a density at {position} is not a finite row on the frequencies")
            if delay not in (0, 1, 2):
                raise ModelError(f"a delay at {position} must be 0, 1 or 2 half cycles, not {delay!r}")
            inner += np.interp(where, np.log(scale), values, right=0.0) * np.exp(-1j * np.pi * grid * delay / CLOCK_HZ)
        total += transfer_to_output(parameters, position, hz)[:, None] * inner
    return math.sqrt(simpson((np.abs(total) ** 2).sum(axis=1), x=hz))


def _unit_rms(parameters, position, band_hz):
    """In-band iout noise (A rms) of 1 A a sample, white, at this position alone."""
    return noise_rms(dataclasses.replace(parameters, noise={**_zeros(NOISE)(), position: 1.0}), band_hz)


def white_equivalent(parameters, rms, position="out_hold", band_hz=50e3):
    """The white current a sample at position that gives rms (A) of in-band iout noise."""
    unit = _unit_rms(parameters, position, band_hz)
    if not unit > 0 or not math.isfinite(rms) or rms < 0:
        raise ModelError(f"no white current at {position} gives {rms!r} A")
    return rms / unit


def noise_rms(parameters, band_hz=50e3, points=2001):
    """In-band iout noise (A rms): each position's per-sample noise, white up to half the clock, through its
    transfer to iout, integrated from 0 to band_hz."""
    checked(parameters)
    if not 0 < band_hz <= CLOCK_HZ / 2:
        raise ModelError(f"the band must lie between 0 and {CLOCK_HZ / 2:g} Hz")
    hz = np.linspace(0, band_hz, points)
    total = 0.0
    for position, sigma in parameters.noise.items():
        if sigma:
            # one-sided density of a white sequence: 2 sigma^2 / fs
            density = 2 * sigma ** 2 / CLOCK_HZ * np.abs(transfer_to_output(parameters, position, hz)) ** 2
            total += simpson(density, x=hz)
    return math.sqrt(total)


def _count(samples, what):
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < 1:
        raise ModelError(f"{what} must be a whole number of at least 1, not {samples!r}")
    return int(samples)


def mean_noise_ratio(parameters, samples, band_hz=50e3, cycles=SETTLE_CYCLES):
    """{position: rms of the mean of `samples` consecutive iout samples / in-band rms}, for white per-sample
    noise at each position alone.

    The mean is the output sequence through a boxcar of `samples`, so its variance is sigma^2 sum_k g[k]^2 with
    g the position's impulse response to iout convolved with that boxcar. The filter's lowpass correlates
    neighbouring samples, so a short mean removes little of the in-band noise.
    """
    samples = _count(samples, "the number of samples")
    graph = _Graph(parameters, linear=True)
    pulse = np.zeros(cycles)
    pulse[0] = 1.0
    ratios = {}
    for position in NOISE:
        impulse, _, _ = _run(graph, np.zeros(cycles), noise={position: pulse})
        mean = np.convolve(impulse, np.full(samples, 1.0 / samples))
        unit = _unit_rms(parameters, position, band_hz)
        ratios[position] = math.sqrt(float(np.sum(mean ** 2))) / unit
    return ratios


def start_cycles(parameters, settled=0.99e-6, within=1e-9, cycles=SETTLE_CYCLES):
    """{node: cycles after release from which iout stays within `within` (A) of its settled value} for the
    graph started from rest with an error current at that node alone, scaled so that iout settles at `settled`.

    Cycle 0 is the first after the release; the delays and the output hold start at zero.
    """
    if not (math.isfinite(settled) and settled != 0 and math.isfinite(within) and within > 0):
        raise ModelError(f"need a settled offset and a positive bound, not {settled!r} and {within!r}")
    graph = _Graph(parameters, linear=True)
    found = {}
    for node in NODES:
        graph.offset = {name: 1.0 if name == node else 0.0 for name in NODES}
        outputs, _, _ = _run(graph, np.zeros(cycles))
        if abs(outputs[-1] - outputs[-2]) > 1e-9 * abs(outputs[-1]) or outputs[-1] == 0:
            raise ModelError(f"an error at {node} has not settled at iout after {cycles} cycles")
        residual = np.abs(outputs - outputs[-1]) * abs(settled / outputs[-1])
        outside = np.nonzero(residual > within)[0]
        found[node] = int(outside[-1]) + 1 if outside.size else 0
    return found


def sampled_peaks(parameters, amplitude, hz=10e3):
    """Largest |input| of each delay and of the output hold over a settled sine, in DELAYS order."""
    _, sampled, _ = _sine_run(parameters, amplitude, hz)
    return np.abs(sampled[:, :4]).max(axis=0)


def state_peaks(parameters, amplitude, hz=10e3):
    """{state: largest magnitude} over a settled sine of this peak amplitude, for every state of STATES."""
    outputs, sampled, _ = _sine_run(parameters, amplitude, hz)
    peaks = np.abs(sampled).max(axis=0)
    return {"x0": peaks[0], "x1": peaks[1], "x2": peaks[2], "y": peaks[3], "S": peaks[4], "u": amplitude,
            "iout": float(np.abs(outputs).max())}


def span_limit(parameters, hz=10e3):
    """(amplitude, state): the input amplitude at which the first state reaches its block's span, and that state.

    The amplitude is found on the small-signal peaks and then corrected on the peaks of a run at it, so the
    distortion and offsets of the parameters count.
    """
    ratios = state_limits(parameters, hz)
    state = min(ratios, key=ratios.get)
    amplitude = ratios[state]
    for _ in range(3):
        if not amplitude > 0:
            return 0.0, state
        peaks = state_peaks(parameters, amplitude, hz)
        used = {name: peaks[name] / parameters.span[block] if parameters.span[block] > 0 else math.inf
                for name, block in STATES.items()}
        state = max(used, key=used.get)
        amplitude /= used[state]
    return amplitude, state


def state_limits(parameters, hz=10e3):
    """{state: input amplitude (A) at which it reaches its block's span}, from the small-signal peaks."""
    checked(parameters)
    unit = state_peaks(parameters, 1e-6, hz)
    return {state: parameters.span[block] / (unit[state] / 1e-6) for state, block in STATES.items() if unit[state] > 0}


def search_reach(parameters, hz=10e3, least=FULL_SCALE):
    """{state: largest magnitude (A)} that the largest-signal search, or a sine of the least amplitude, drives
    each state to, from its small-signal peak."""
    top, _ = span_limit(parameters, hz)
    unit = state_peaks(parameters, 1e-6, hz)
    return {state: max(top, least) * peak / 1e-6 for state, peak in unit.items()}


def largest_signal(parameters, hz=10e3, limit_dbc=THD_LIMIT_DBC):
    """(peak amplitude, state): the largest input at which THD stays at or below limit_dbc, searched up to the
    amplitude at which the first state reaches its block's span. state names that state when its span, not
    the THD, ends the search, and is None otherwise."""
    top, state = span_limit(parameters, hz)
    if top == 0 or thd_dbc(parameters, top, hz) <= limit_dbc:
        return top, state
    low, high = top * 1e-3, top
    if thd_dbc(parameters, low, hz) > limit_dbc:
        raise ModelError(f"THD exceeds {limit_dbc} dBc even at {low * 1e9:.1f} nA")
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if thd_dbc(parameters, middle, hz) <= limit_dbc else (low, middle)
    return low, None


def dynamic_range_db(parameters):
    """Largest signal at -45 dBc (rms) over the in-band noise, in dB; see largest_signal for its search range."""
    amplitude, state = largest_signal(parameters)
    if not amplitude > 0:
        raise ModelError(f"there is no largest signal: {state} is out of its block's working range with no signal")
    noise = noise_rms(parameters)
    if not noise > 0:
        raise ModelError("the parameters carry no noise, so the dynamic range is unbounded")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise)
