"""Stimulus-error identification as in "A Histogram Based AM-BIST Algorithm for ADC
Characterization Using Imprecise Stimulus", section 2, solved as a least-squares fit
of the ramp as a polynomial in time.
"""

import numbers
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import legendre
from scipy import linalg


class SolverError(ValueError):
    pass


@dataclass(frozen=True)
class Solution:
    trip_lsb: np.ndarray
    alpha_lsb: float
    residual_lsb: float
    residual_bound_lsb: float
    t_plain: np.ndarray
    t_shifted: np.ndarray
    order: int
    ramps: int
    coefficients: np.ndarray
    time_span: tuple

    def ramp_lsb(self, t):
        """Fitted plain ramp in endpoint-corrected LSB at t samples into a window."""
        low, high = self.time_span
        s = 2.0 * (np.asarray(t, dtype=float) - low) / (high - low) - 1.0
        return legendre.legval(s, self.coefficients)


def _counts(values, name):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise SolverError(f"{name} histogram is not a list of counts") from error
    if array.ndim != 1 or array.dtype.kind not in "iuf":
        raise SolverError(f"{name} histogram is not a list of counts")
    if not np.all(np.isfinite(array)):
        raise SolverError(f"{name} histogram holds a count that is not finite")
    if np.any(array < 0):
        raise SolverError(f"{name} histogram holds a negative count")
    if np.any(array != np.round(array)):
        raise SolverError(f"{name} histogram holds a count that is not an integer")
    return array.astype(float)


def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _ramp_count(ramps):
    if _whole(ramps):
        pair = (ramps, ramps)
    elif isinstance(ramps, (tuple, list)) and len(ramps) == 2 and all(_whole(r) for r in ramps):
        pair = tuple(ramps)
    else:
        raise SolverError(f"ramps must be a positive integer or a pair of them, not {ramps!r}")
    if min(pair) < 1:
        raise SolverError(f"ramps must be positive, not {ramps!r}")
    if pair[0] != pair[1]:
        raise SolverError(f"unequal ramp counts: {pair[0]} plain against {pair[1]} shifted")
    return int(pair[0])


@dataclass(frozen=True)
class _Fit:
    full: np.ndarray
    residual_rms: float
    bound_rms: float


def _fit(t_plain, t_shifted, scaled, order, time_scale):
    """Least-squares ramp of one order through the crossing times, alpha as the unit."""
    def basis(t):
        return legendre.legvander(scaled(t), order)[:, 1:]

    design = basis(t_plain) - basis(t_shifted)
    coefficients, _, rank, _ = linalg.lstsq(design, np.ones(len(t_plain)))
    if rank < order:
        raise SolverError(f"ramp fit of order {order} is singular on these crossing times")
    full = np.concatenate(([0.0], coefficients))
    derivative = legendre.legder(full)
    residual = design @ coefficients - 1.0

    # Each crossing time is off by at most half a sample a ramp, so each equation is off
    # by at most half a sample of ramp travel at both crossings. The fit's residual is a
    # projection of those errors, so its rms cannot exceed theirs.
    bound = 0.5 * time_scale * (np.abs(legendre.legval(scaled(t_plain), derivative)) +
                                np.abs(legendre.legval(scaled(t_shifted), derivative)))
    return _Fit(full, float(np.sqrt(np.mean(residual ** 2))),
                float(np.sqrt(np.mean(bound ** 2))))


def solve(unshifted, shifted, ramps=1, window=None, order=None):
    plain_bins = _counts(unshifted, "plain")
    shifted_bins = _counts(shifted, "shifted")

    bins = len(plain_bins)
    if len(shifted_bins) != bins:
        raise SolverError(f"histogram lengths differ: {bins} plain against {len(shifted_bins)} shifted")
    if bins < 4 or bins & (bins - 1):
        raise SolverError(f"histogram length {bins} is not a power of two of at least 4")

    ramps = _ramp_count(ramps)

    # order=None raises the order from 3 until the residual is within the rms of uniform
    # quantization, up to a third of the trip points so that a 2 LSB shift still pins every term
    highest = max(1, (bins - 1) // 3)
    if order is None:
        orders = list(range(min(3, highest), highest + 1))
    elif not _whole(order) or not 1 <= order <= bins - 3:
        raise SolverError(f"order must be an integer from 1 to {bins - 3}, not {order!r}")
    else:
        orders = [order]

    # range checks
    if window is not None:
        if not _whole(window) or window < 1:
            raise SolverError(f"window must be a positive integer, not {window!r}")
        limit = ramps * window
        for name, counts in (("plain", plain_bins), ("shifted", shifted_bins)):
            over = np.flatnonzero(counts > limit)
            if over.size:
                raise SolverError(
                    f"bin {over[0]} of the {name} histogram holds {counts[over[0]]:.0f}, "
                    f"above {ramps} ramps times a window of {window}")

    # a window that opens or closes within noise of an end trip biases that trip
    for name, counts in (("plain", plain_bins), ("shifted", shifted_bins)):
        for end in (0, bins - 1):
            if counts[end] < 2 * ramps:
                raise SolverError(
                    f"thin end bin: bin {end} of the {name} histogram holds {counts[end]:.0f}, "
                    f"fewer than 2 samples a ramp (window truncated or opened late)")

    # crossing times in samples a ramp, with no half-sample correction because the
    # polynomial absorbs a constant offset in time
    t_plain = np.cumsum(plain_bins[::-1])[::-1][1:] / ramps
    t_shifted = np.cumsum(shifted_bins[::-1])[::-1][1:] / ramps

    late = t_shifted <= t_plain
    if np.any(late):
        k = int(np.flatnonzero(late)[0]) + 1
        raise SolverError(
            f"t2 not above t1 at trip {k} ({t_shifted[k - 1]:.2f} against {t_plain[k - 1]:.2f} "
            f"samples): histograms swapped or shift negative")

    # fit with alpha as the unit
    low, high = t_plain.min(), t_shifted.max()

    def scaled(t):
        return 2.0 * (t - low) / (high - low) - 1.0

    for order in orders:
        fit = _fit(t_plain, t_shifted, scaled, order, 2.0 / (high - low))
        # the worst-case bound over the square root of 3 is the rms of uniform quantization
        if fit.residual_rms <= fit.bound_rms / np.sqrt(3.0):
            break
    full, residual_rms, bound_rms = fit.full, fit.residual_rms, fit.bound_rms

    def level(t):
        return legendre.legval(scaled(t), full)

    def slope(t):
        return legendre.legval(scaled(t), legendre.legder(full)) * 2.0 / (high - low)

    # a polynomial can bridge a gap left by one corrupted bin by rising inside it
    grid = np.linspace(low, high, 16 * bins)
    rising = grid[slope(grid) >= 0.0]
    if rising.size:
        raise SolverError(
            f"fitted ramp does not fall at {rising[0]:.1f} samples, inside the span "
            f"of {low:.1f} to {high:.1f} samples")

    # trip points and endpoint correction
    plain_level = level(t_plain)
    shifted_level = level(t_shifted)
    trip = 0.5 * (plain_level + shifted_level + 1.0)
    gain = (bins - 2) / (trip[-1] - trip[0])
    trip_lsb = 1.0 + gain * (trip - trip[0])
    alpha_lsb = gain * np.mean(plain_level - shifted_level)

    if residual_rms > bound_rms:
        raise SolverError(
            f"fit residual {residual_rms * gain:.4f} LSB rms above its bound of "
            f"{bound_rms * gain:.4f} LSB from sample quantization")

    ramp = gain * full
    ramp[0] += 1.0 - gain * trip[0]

    for array in (trip_lsb, t_plain, t_shifted, ramp):
        array.setflags(write=False)

    return Solution(
        trip_lsb=trip_lsb,
        alpha_lsb=float(alpha_lsb),
        residual_lsb=residual_rms * float(gain),
        residual_bound_lsb=bound_rms * float(gain),
        t_plain=t_plain,
        t_shifted=t_shifted,
        order=int(order),
        ramps=ramps,
        coefficients=ramp,
        time_span=(float(low), float(high)),
    )
