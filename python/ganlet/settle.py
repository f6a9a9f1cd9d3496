"""Settled value of a decaying record"""

import dataclasses
import itertools
import math
import numbers

import numpy as np

from .coefficients import adaptors, choose_units, reference_ladder

# Fit window of the whole-macro benches, in cycles from the start state, sampled 100 ns before phi1 ends.
# The filter's own poles fit these nine samples. On the held-out records of `make settle-proof` on
# revision d3ba073 every offset record held within 0.52 nA, and the trim-style records with a -6 LSB
# code missed the 2 nA bar by up to 3.7 nA on the continuation over cycles 12 to 31 (Design
# failures, "Trim windows that miss the held-out proof").
FIT_FIRST = 3
FIT_LAST = 11
# One record at every corner runs to this cycle, so that its long fit checks the window.
LONG_LAST = 30

# Each ratio of the realised graph may be off by this much when the poles are checked.
COEFFICIENT_ERROR = 0.03
# The filter's three poles are the modes.
ORDER = 3
# A free fit of the modes needs this many samples for the recursion and the amplitudes.
SHORTEST = 5 * ORDER
# A fit on the filter's own poles leaves the constant and three amplitudes to find.
FEWEST = 2 * (ORDER + 1)
# A mode may also lie this many of its own standard errors from the filter's pole.
SPREAD = 4.0
# Largest rms misfit of the modes and the constant, in amps.
RESIDUAL_AMPS = 1e-9
# Free modes that miss the filter's poles by up to this many times their allowance are loose rather
# than wrong when the filter's own poles fit the record within RESIDUAL_AMPS. A growing mode and
# real modes 1.2 and 1.4 times the allowance off cost clean-clone CI runs their step and trim
# values, on records that the filter's poles fit within 0.1 nA rms (Design failures, "Start
# transients too small for a free fit of their modes" and "Trim fit bent by the register check's
# last write").
LOOSE_SHARE = 3.0
# A record that moves by less than this, in amps, has no mode left to find.
FLAT_AMPS = 0.5e-9
# Against samples that scatter by about 0.1 nA, a record that moves by less than this, in amps,
# leaves its modes too loose to check against the filter's.
LOOSE_AMPS = 100e-9


class SettleError(ValueError):
    pass


@dataclasses.dataclass
class Settled:
    value: float                # the constant the record decays to
    modes: np.ndarray           # z of each decaying mode, per cycle
    amplitudes: np.ndarray      # complex amplitude of each mode at the record's first cycle
    residual: float             # rms misfit over the record
    first: int                  # cycle of the record's first sample
    share: float = math.nan     # free modes' distance from the filter's poles over its allowance; nan if none were fitted
    on_poles: bool = False      # the constant was fitted on the filter's own poles

    def describe(self):
        """The fit's misfit and how near its free modes came to their allowance, for a bench's log."""
        text = f"fit {self.residual * 1e9:.2f} nA rms"
        if self.on_poles:
            text += " on the filter's poles"
        if math.isinf(self.share):
            text += ", a free mode did not decay"
        elif not math.isnan(self.share):
            text += f", free modes at {self.share:.2f} of their allowance"
        elif not self.modes.size:
            text += ", flat record"
        return text

    def predict(self, cycles):
        """The fitted record at these cycles: the constant plus every mode."""
        return self.value + self.transient(cycles)

    def transient(self, cycles):
        """What is left of the decay at these cycles; it adds to whatever is applied later."""
        n = np.asarray(cycles, dtype=float) - self.first
        if not self.modes.size:
            return np.zeros(n.shape)
        return np.real(np.power.outer(self.modes.astype(complex), n).T @ self.amplitudes)


def state_matrix(ratios):
    """x(n+1) = A x(n) of the realised graph with its input at zero."""
    d = 1 + ratios.damping
    s = np.array([ratios.x_s, ratios.x1_s, ratios.x_s])
    return np.array([(np.array([1.0, 0.0, 0.0]) - ratios.s_elem * s) / d,
                     np.array([ratios.x_l1, 1.0, ratios.x_l1]) - ratios.s_l1 * s,
                     (np.array([0.0, 0.0, 1.0]) - ratios.s_elem * s) / d])


def built_ratios():
    gamma = adaptors(reference_ladder())
    return choose_units(gamma)[1].ratios()


def graph_poles(ratios=None):
    """Poles of the realised graph, slowest first."""
    poles = np.linalg.eigvals(state_matrix(ratios or built_ratios()))
    return poles[np.argsort(-np.abs(poles), kind="stable")]


def pole_tolerance(ratios=None, error=COEFFICIENT_ERROR):
    """For each pole, how far it moves when one ratio is off by error either way, added up over every ratio."""
    ratios = ratios or built_ratios()
    poles = graph_poles(ratios)
    moved = np.zeros(len(poles))
    for field in dataclasses.fields(ratios):
        shifts = []
        for factor in (1 + error, 1 - error):
            changed = dataclasses.replace(ratios, **{field.name: getattr(ratios, field.name) * factor})
            shifted = np.linalg.eigvals(state_matrix(changed))
            shifts.append([np.abs(shifted - pole).min() for pole in poles])
        moved += np.max(shifts, axis=0)
    return moved


def _record(samples):
    if isinstance(samples, (str, bytes)) or samples is None:
        raise SettleError(f"the record is not a list of numbers: {samples!r}")
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettleError(f"the record is not a list of numbers: {error}") from None
    if record.ndim != 1:
        raise SettleError(f"the record must be one sample a cycle, not of shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SettleError("the record holds a sample that is not a finite number")
    return record


def _matched(found, spread, poles, tolerance):
    """The worst distance of the best pairing of found modes with the filter's poles, over what is allowed."""
    best = None
    for order in itertools.permutations(range(len(found))):
        share = max(abs(found[i] - pole) / (allowed + SPREAD * spread[i])
                    for i, pole, allowed in zip(order, poles, tolerance))
        best = share if best is None else min(best, share)
    return best


def settle(samples, first=0, poles=None, tolerance=None, residual_limit=RESIDUAL_AMPS):
    """Settled value of a record, one sample a cycle from cycle first, that decays with the filter's poles.

    A record of fewer than SHORTEST samples is fitted on the filter's poles alone, because a free fit of
    its modes is too loose to check them; `make settle-proof` covers such windows.
    """
    record = _record(samples)
    if isinstance(first, bool) or not isinstance(first, numbers.Integral):
        raise SettleError(f"the first cycle must be a whole number, not {first!r}")
    if len(record) < FEWEST:
        raise SettleError(f"{len(record)} samples are too few for {ORDER} modes and a constant (at least {FEWEST})")
    poles = graph_poles() if poles is None else np.asarray(poles, dtype=complex)
    tolerance = pole_tolerance() if tolerance is None else np.broadcast_to(np.asarray(tolerance, dtype=float), poles.shape)

    # keep a record that no longer moves as it is
    if np.ptp(record) <= FLAT_AMPS:
        return Settled(float(record.mean()), np.zeros(0, complex), np.zeros(0, complex), float(record.std()), int(first))

    # the record fitted on the filter's own poles, which leaves only the constant and the amplitudes to find
    weights, fitted = _fit(record, poles)
    residual = float(np.sqrt(np.mean((record - fitted) ** 2)))
    on_poles = Settled(float(weights[0].real), poles.astype(complex), weights[1:], residual, int(first), on_poles=True)

    # Take that fit for a record of a few tens of nA, or one too short for a free fit. Against samples
    # that scatter by about 0.1 nA the free modes of either are loose, and one found near 1 once
    # moved the constant by 100 nA.
    small = np.ptp(record) <= LOOSE_AMPS
    short = len(record) < SHORTEST
    if (small or short) and residual <= residual_limit:
        return on_poles
    if short:
        raise SettleError(f"the filter's poles miss the record by {residual * 1e9:.3g} nA rms, and {len(record)} samples "
                          f"are too few for a free fit of the modes (at least {SHORTEST})")

    modes, spread = _free_modes(record, poles, tolerance)

    # check that they are the filter's and that they decay
    problem = None
    if np.any(np.abs(modes) >= 1):
        if residual <= residual_limit:
            return dataclasses.replace(on_poles, share=math.inf)
        problem = f"a mode does not decay: |z| = {np.abs(modes).max():.4f}"
    elif (share := _matched(modes, spread, poles, tolerance)) > 1:
        if share <= LOOSE_SHARE and residual <= residual_limit:
            return dataclasses.replace(on_poles, share=float(share))
        found = ", ".join(f"{z.real:.4f}{z.imag:+.4f}j" for z in modes)
        problem = f"the record decays with a wrong pole ({found}; {share:.1f} times the tolerance from the filter's)"

    if problem:
        raise SettleError(f"{problem}, and the filter's poles miss the record by {residual * 1e9:.3g} nA rms")

    # fit y(n) = c + sum of a_k z_k^n
    weights, fitted = _fit(record, modes)
    residual = float(np.sqrt(np.mean((record - fitted) ** 2)))
    if residual > residual_limit:
        raise SettleError(f"the modes and the constant miss the record by {residual * 1e9:.3g} nA rms")
    return Settled(float(weights[0].real), modes, weights[1:], residual, int(first), float(share))


def _free_modes(record, poles, tolerance):
    """Modes that fit the record freely, with their standard errors, started where they have the filter's shape."""
    # guess the modes from a recursion of the differences, d(n) = b1 d(n-1) + ... + bp d(n-p)
    d = np.diff(record)
    p = len(poles)
    earlier = np.column_stack([d[p - j:len(d) - j] for j in range(1, p + 1)])
    b = np.linalg.lstsq(earlier, d[p:], rcond=None)[0]
    guess = np.roots(np.concatenate([[1.0], -b]))

    # refine them on the record itself, from the guess if it has the filter's shape, else from the filter's poles
    shaped = len(guess) == p and np.sum(np.abs(guess.imag) > 1e-12) == np.sum(np.abs(poles.imag) > 1e-12)
    modes, spread = _refine(record, guess if shaped and np.all(np.abs(guess) < 1) else poles)

    # A guess from a small, shallow record can lead the refinement astray, so start it again from
    # the filter's poles. The caller judges whichever start is kept.
    if np.any(np.abs(modes) >= 1) or _matched(modes, spread, poles, tolerance) > 1:
        modes, spread = _refine(record, poles)
    return modes, spread


def free_fit(samples, first=0, poles=None, tolerance=None):
    """The record fitted with free modes and a constant, whatever its modes' distance from the filter's poles.

    It serves a long record that checks a short window: the constant is kept even where the modes miss the
    filter's poles, and share says by how much they miss. A record of fewer than SHORTEST samples, or one with
    a mode that does not decay, fails.
    """
    record = _record(samples)
    if isinstance(first, bool) or not isinstance(first, numbers.Integral):
        raise SettleError(f"the first cycle must be a whole number, not {first!r}")
    if len(record) < SHORTEST:
        raise SettleError(f"{len(record)} samples are too few for a free fit of the modes (at least {SHORTEST})")
    if np.ptp(record) <= FLAT_AMPS:
        raise SettleError("the record does not move, so it has no modes to fit")
    poles = graph_poles() if poles is None else np.asarray(poles, dtype=complex)
    tolerance = pole_tolerance() if tolerance is None else np.broadcast_to(np.asarray(tolerance, dtype=float), poles.shape)
    modes, spread = _free_modes(record, poles, tolerance)
    if np.any(np.abs(modes) >= 1):
        raise SettleError(f"a mode does not decay: |z| = {np.abs(modes).max():.4f}")
    weights, fitted = _fit(record, modes)
    residual = float(np.sqrt(np.mean((record - fitted) ** 2)))
    return Settled(float(weights[0].real), modes, weights[1:], residual, int(first), float(_matched(modes, spread, poles, tolerance)))


def _fit(record, modes):
    """Constant and amplitudes by least squares for given modes, and the fitted record."""
    n = np.arange(len(record))
    basis = np.column_stack([np.ones(len(record)), np.power.outer(np.asarray(modes, complex), n).T])
    weights = np.linalg.lstsq(basis, record.astype(complex), rcond=None)[0]
    return weights, np.real(basis @ weights)


def _pack(modes):
    """Real parameters of the modes: each pair as its upper z's real and imaginary parts, each real z as itself."""
    modes = np.asarray(modes, complex)
    upper = modes[modes.imag > 1e-12]
    real = modes[np.abs(modes.imag) <= 1e-12].real
    return np.concatenate([upper.real, upper.imag, real]), len(upper)


def _unpack(params, pairs):
    upper = params[:pairs] + 1j * params[pairs:2 * pairs]
    return np.concatenate([upper, upper.conj(), params[2 * pairs:].astype(complex)])


def _refine(record, start, rounds=60):
    """Modes that minimise the misfit of the record, by damped Gauss-Newton steps from start, with their standard errors."""
    params, pairs = _pack(start)
    scale = np.ptp(record)

    def misfit(values):
        return (record - _fit(record, _unpack(values, pairs))[1]) / scale

    def jacobian(values, error):
        return np.column_stack([(misfit(values + 1e-7 * unit) - error) / 1e-7 for unit in np.eye(len(values))])

    damping = 1e-3
    error = misfit(params)
    for _ in range(rounds):
        slopes = jacobian(params, error)
        normal = slopes.T @ slopes
        gradient = slopes.T @ error
        while damping < 1e8:
            trial = params - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial_error = misfit(trial)
            if trial_error @ trial_error < error @ error:
                params, error, damping = trial, trial_error, damping / 3
                break
            damping *= 4

    # standard errors from the misfit left over
    slopes = jacobian(params, error)
    freedom = max(len(record) - 2 * len(params) - 1, 1)
    variance = np.diag(np.linalg.pinv(slopes.T @ slopes)) * (error @ error) / freedom
    deviation = np.sqrt(np.maximum(variance, 0))
    spread = np.concatenate([np.hypot(deviation[:pairs], deviation[pairs:2 * pairs])] * 2 + [deviation[2 * pairs:]])
    return _unpack(params, pairs), spread
