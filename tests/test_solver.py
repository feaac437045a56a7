import functools
from pathlib import Path

import numpy as np
import pytest

from rimtrip.solver import SolverError, solve

LADDER_BOTTOM = 0.52
LADDER_SPAN = 0.48
NOISE = 0.5e-3
BOW = 0.3
TAIL_LSB = 3.0


def lsb_volts(bins):
    return LADDER_SPAN / bins


def trip_points(bins=32, seed=7):
    rng = np.random.default_rng(seed)
    error = rng.uniform(-0.3, 0.3, bins - 1)
    return LADDER_BOTTOM + lsb_volts(bins) * (np.arange(1, bins) + error)


def corrected(trip):
    return 1.0 + (len(trip) - 1) * (trip - trip[0]) / (trip[-1] - trip[0])


def alpha_truth(trip, alpha):
    return lsb_volts(len(trip) + 1) * alpha * (len(trip) - 1) / (trip[-1] - trip[0])


def shape(u):
    # cubic in time, with a slope 0.52 times its mean at the start and 1.18 times at the end
    return u + BOW * u * (u - 1.0) * (1.6 - u)


def ramp_codes(bins=32, span=512, ramps=16, alpha=2.0, head=4.0, noise=NOISE,
               timeout=None, seed=1, profile=shape, trip=None):
    # The ramp falls from head LSB above the top tap to TAIL_LSB below the ladder and
    # spends span samples on the ladder. A window opens at the ramp's start with a
    # random sample phase and closes after 8 samples of code 0, as the logic does.
    if trip is None:
        trip = trip_points(bins)
    lsb = lsb_volts(bins)
    rng = np.random.default_rng(seed)
    top = LADDER_BOTTOM + LADDER_SPAN + (head - 1.0) * lsb
    drop = top - (LADDER_BOTTOM - TAIL_LSB * lsb)
    duration = span * drop / LADDER_SPAN
    if timeout is None:
        timeout = 3 * span

    runs = {}
    for kind, shift in (("plain", 0.0), ("shifted", alpha * lsb)):
        runs[kind] = []
        for _ in range(ramps):
            t = rng.uniform(0.0, 1.0) + np.arange(timeout)
            held = top + shift - drop * profile(t / duration)
            held = held[:, None] + noise * rng.standard_normal((timeout, bins - 1))
            code = np.count_nonzero(held > trip, axis=1)
            zeros = np.convolve(code == 0, np.ones(8, dtype=int))[:timeout]
            closed = np.flatnonzero(zeros >= 8)
            runs[kind].append(code[: closed[0] + 1] if closed.size else code)
    return runs["plain"], runs["shifted"]


def histogram(runs, bins=32):
    return np.bincount(np.concatenate(runs), minlength=bins)


@functools.lru_cache(maxsize=None)
def slow_pairs(alpha=2.0, bins=32, noise=NOISE):
    plain, shifted = ramp_codes(bins=bins, alpha=alpha, noise=noise)
    histograms = histogram(plain, bins), histogram(shifted, bins)
    for counts in histograms:
        counts.setflags(write=False)
    return histograms


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# accuracy

@pytest.mark.parametrize("noise", [NOISE, 0.0])
def test_trip_points_at_256_samples_a_code(noise):
    plain, shifted = slow_pairs(noise=noise)
    solution = solve(plain.tolist(), shifted.tolist(), ramps=16, window=1536)
    error = solution.trip_lsb - corrected(trip_points())

    assert len(solution.trip_lsb) == 31
    assert solution.trip_lsb[0] == pytest.approx(1.0)
    assert solution.trip_lsb[-1] == pytest.approx(31.0)
    assert rms(error) < 0.1, f"trip points off by {rms(error):.3f} LSB rms"
    assert np.max(np.abs(error)) < 0.25, f"trip points off by {np.max(np.abs(error)):.3f} LSB worst"
    assert solution.residual_lsb <= solution.residual_bound_lsb


@pytest.mark.parametrize("alpha", [2.0, 4.0])
def test_alpha(alpha):
    plain, shifted = slow_pairs(alpha)
    solution = solve(plain, shifted, ramps=16)
    truth = alpha_truth(trip_points(), alpha)
    error = solution.alpha_lsb / truth - 1.0

    assert solution.alpha_lsb > 0, f"alpha sign wrong: {solution.alpha_lsb:.3f} LSB against {truth:.3f}"
    assert abs(error) < 0.05, f"alpha off by {error:+.1%}: {solution.alpha_lsb:.3f} LSB against {truth:.3f}"
    assert rms(solution.trip_lsb - corrected(trip_points())) < 0.1


def test_linear_reading_misplaces_trip_points():
    plain, shifted = slow_pairs()
    t_plain = np.cumsum(plain[::-1])[::-1][1:] / 16
    linear = 1.0 + 30.0 * (t_plain[0] - t_plain) / (t_plain[0] - t_plain[-1])
    truth = corrected(trip_points())
    solved = solve(plain, shifted, ramps=16).trip_lsb

    assert np.max(np.abs(linear - truth)) >= 0.5
    assert np.max(np.abs(solved - truth)) < 0.2 * np.max(np.abs(linear - truth))


# order rule

CASES = Path(__file__).resolve().parent / "cases"


def recorded_profile(process):
    """Shape of the design's own slow ramp at a corner, as a fraction of its drop against
    time as a fraction of the record, continued at its last slope."""
    held = np.loadtxt(CASES / f"slow_ramp_{process}.txt")
    fraction = (held[0] - held) / (held[0] - held[-1])
    record = np.linspace(0.0, 1.0, len(held))
    last_slope = (fraction[-1] - fraction[-2]) * (len(held) - 1)

    def profile(u):
        beyond = np.clip(u - 1.0, 0.0, None)
        return np.interp(u, record, fraction) + last_slope * beyond

    return profile


@pytest.mark.parametrize("process", [
    "tt",
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the rule stops at order 3 (residual within the quantization rms), 0.023 LSB "
        "rms against 0.009 at order 5, mean of three seeds"))),
    pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the rule stops at order 3, 0.025 LSB rms against 0.015 at order 5, mean "
        "of three seeds")))])
def test_order_rule_on_the_design_ramp(process):
    # mean over three noise seeds, because one seed moves either figure by 0.003 LSB
    truth = corrected(trip_points())
    automatic, fifth, orders = [], [], []
    for seed in (1, 2, 3):
        plain, shifted = (histogram(runs) for runs in ramp_codes(profile=recorded_profile(process), seed=seed))
        solution = solve(plain, shifted, ramps=16)
        orders.append(solution.order)
        automatic.append(rms(solution.trip_lsb - truth))
        fifth.append(rms(solve(plain, shifted, ramps=16, order=5).trip_lsb - truth))

    assert max(automatic) < 0.05
    assert np.mean(automatic) <= np.mean(fifth), (
        f"orders {orders} give {np.mean(automatic):.4f} LSB rms, order 5 {np.mean(fifth):.4f}")


def wiggle(u):
    # monotonic, with a bow and one and a half periods of ripple
    return u + 0.25 * np.sin(3.0 * np.pi * u) / (3.0 * np.pi)


def test_order_rule_on_a_bowed_long_record():
    bins = 128
    trip = trip_points(bins)
    plain, shifted = (histogram(runs, bins) for runs in ramp_codes(bins=bins, span=16 * bins, profile=wiggle,
                                                                      trip=trip))
    solution = solve(plain, shifted, ramps=16)

    assert solution.order > 5
    assert rms(solution.trip_lsb - corrected(trip)) < 0.1
    assert solution.residual_lsb <= solution.residual_bound_lsb / np.sqrt(3.0)
    with pytest.raises(SolverError, match="above its bound"):
        solve(plain, shifted, ramps=16, order=5)


def test_single_fast_pair():
    plain, shifted = ramp_codes(span=128, ramps=1)
    solution = solve(histogram(plain), histogram(shifted), ramps=1, window=384)
    truth = alpha_truth(trip_points(), 2.0)

    # one pair at 4 samples a code has no dither from repeated ramps
    assert rms(solution.trip_lsb - corrected(trip_points())) < 0.4
    assert abs(solution.alpha_lsb / truth - 1.0) < 0.2
    assert solution.ramps == 1
    assert np.all(solution.t_shifted > solution.t_plain)


@pytest.mark.parametrize("bins", [16, 64])
def test_other_lengths(bins):
    plain, shifted = slow_pairs(2.0, bins)
    solution = solve(plain, shifted, ramps=16)
    error = solution.trip_lsb - corrected(trip_points(bins))

    assert len(solution.trip_lsb) == bins - 1
    assert rms(error) < 0.1, f"trip points off by {rms(error):.3f} LSB rms"
    assert abs(solution.alpha_lsb / alpha_truth(trip_points(bins), 2.0) - 1.0) < 0.05


def test_solution_fields():
    plain, shifted = slow_pairs()
    solution = solve(plain, shifted, ramps=(16, 16))

    # the synthetic ramp is a cubic, so the order rule stops at 3
    assert solution.order == 3
    assert solve(plain, shifted, ramps=16, order=5).order == 5
    assert len(solution.t_plain) == len(solution.t_shifted) == 31
    assert solution.t_plain[0] == pytest.approx(plain[1:].sum() / 16)
    assert np.all(np.diff(solution.t_plain) < 0)
    assert np.allclose(solution.ramp_lsb(solution.t_plain), solution.trip_lsb, atol=0.05)
    assert np.allclose(solution.ramp_lsb(solution.t_shifted) + solution.alpha_lsb,
                       solution.trip_lsb, atol=0.05)


# refusals

def test_swapped_histograms():
    plain, shifted = slow_pairs()
    with pytest.raises(SolverError, match="t2 not above t1"):
        solve(shifted, plain, ramps=16)


def test_truncated_histogram():
    # too slow a ramp for the time-out, so no window reaches code 0
    plain, shifted = ramp_codes(span=1400, timeout=1536)
    assert histogram(shifted)[0] == 0
    with pytest.raises(SolverError, match="thin end bin: bin 0"):
        solve(histogram(plain), histogram(shifted), ramps=16, window=1536)


def test_window_closed_near_trip_one():
    _, shifted = ramp_codes()
    timeout = min(len(run) for run in shifted) - 7
    plain, shifted = ramp_codes(timeout=timeout)
    with pytest.raises(SolverError, match="thin end bin: bin 0 of the shifted"):
        solve(histogram(plain), histogram(shifted), ramps=16)


def test_window_opened_near_trip_31():
    head = 1.0 + (trip_points()[-1] - LADDER_BOTTOM - LADDER_SPAN) / lsb_volts(32) + 0.03
    plain, shifted = ramp_codes(head=head)
    with pytest.raises(SolverError, match="thin end bin: bin 31 of the plain"):
        solve(histogram(plain), histogram(shifted), ramps=16)


@pytest.mark.parametrize("kind", ["plain", "shifted"])
@pytest.mark.parametrize("end", [0, 31])
def test_thin_end_bin_limit(kind, end):
    plain, shifted = (h.copy() for h in slow_pairs())
    edited = plain if kind == "plain" else shifted
    edited[end] = 31
    with pytest.raises(SolverError, match=f"thin end bin: bin {end} of the {kind}"):
        solve(plain, shifted, ramps=16)


def test_thin_end_bin_boundary_accepted():
    plain, shifted = (h.copy() for h in slow_pairs())
    plain[0] = shifted[0] = 32
    solve(plain, shifted, ramps=16)


def test_shifted_short_of_one_ramp():
    plain, shifted = ramp_codes()
    with pytest.raises(SolverError, match="t2 not above t1"):
        solve(histogram(plain), histogram(shifted[:15]), ramps=16)
    with pytest.raises(SolverError, match="unequal ramp counts"):
        solve(histogram(plain), histogram(shifted[:15]), ramps=(16, 15))


@pytest.mark.xfail(strict=True, reason="listed miss in signoff/pending: at a 4 LSB shift the free ramp "
                   "shape absorbs a missing shifted ramp and alpha comes out near 2.1")
def test_shifted_short_of_one_ramp_at_4_lsb():
    plain, shifted = ramp_codes(alpha=4.0)
    with pytest.raises(SolverError):
        solve(histogram(plain), histogram(shifted[:15]), ramps=16)


def test_read_while_busy():
    plain, shifted = ramp_codes()
    partial = histogram(shifted[:9] + [shifted[9][:300]])
    with pytest.raises(SolverError, match="t2 not above t1"):
        solve(histogram(plain), partial, ramps=16)

    both = histogram(plain[:8] + [plain[8][:400]]), histogram(shifted[:8])
    with pytest.raises(SolverError, match="t2 not above t1"):
        solve(*both, ramps=16)


@pytest.mark.parametrize("kind", ["plain", "shifted"])
def test_corrupted_bin_with_window(kind):
    plain, shifted = (h.copy() for h in slow_pairs())
    (plain if kind == "plain" else shifted)[12] = 65535
    with pytest.raises(SolverError, match=f"bin 12 of the {kind} histogram holds 65535"):
        solve(plain, shifted, ramps=16, window=1536)


def test_corrupted_bin_without_window():
    plain, shifted = (h.copy() for h in slow_pairs())
    shifted[10] = 65535
    with pytest.raises(SolverError, match="fitted ramp does not fall"):
        solve(plain, shifted, ramps=16)


@pytest.mark.parametrize("kind", ["plain", "shifted"])
def test_flipped_bit_fails_residual(kind):
    plain, shifted = (h.copy() for h in slow_pairs())
    (plain if kind == "plain" else shifted)[15] += 256
    with pytest.raises(SolverError, match="fit residual .* above its bound"):
        solve(plain, shifted, ramps=16)


@pytest.mark.parametrize(
    "plain, shifted, ramps, message",
    [
        ([10] * 32, [10] * 31, 1, "lengths differ"),
        ([10] * 24, [10] * 24, 1, "not a power of two"),
        ([10] * 2, [10] * 2, 1, "not a power of two"),
        ([10] * 31 + [-1], [10] * 32, 1, "negative"),
        ([10] * 32, [10] * 31 + [float("nan")], 1, "not finite"),
        ([10] * 32, [10] * 31 + [float("inf")], 1, "not finite"),
        ([10.5] * 32, [10] * 32, 1, "not an integer"),
        (["10"] * 32, [10] * 32, 1, "not a list of counts"),
        ([[10] * 32], [[10] * 32], 1, "not a list of counts"),
        (None, [10] * 32, 1, "not a list of counts"),
        ([10] * 32, [10] * 32, 0, "positive"),
        ([10] * 32, [10] * 32, -16, "positive"),
        ([10] * 32, [10] * 32, 1.0, "positive integer"),
        ([10] * 32, [10] * 32, True, "positive integer"),
        ([10] * 32, [10] * 32, (16,), "positive integer"),
        ([10] * 32, [10] * 32, (0, 0), "positive"),
    ],
)
def test_garbled_inputs(plain, shifted, ramps, message):
    with pytest.raises(SolverError, match=message):
        solve(plain, shifted, ramps=ramps)


@pytest.mark.parametrize("window, order", [(0, None), (1536.0, None), (None, 0), (None, 30), (None, 2.5)])
def test_garbled_options(window, order):
    plain, shifted = slow_pairs()
    with pytest.raises(SolverError, match="window|order"):
        solve(plain, shifted, ramps=16, window=window, order=order)


def test_refusal_is_value_error():
    assert issubclass(SolverError, ValueError)
