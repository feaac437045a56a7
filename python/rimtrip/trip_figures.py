"""Figures that compare trip points, histograms and codes: the model bench's and the
converter bench's agreement rows."""

import numpy as np

from rimtrip import bench


def endpoint_corrected(trips_v):
    """Trip points in LSB with trip 1 at 1 and the last trip at its own number."""
    trips = np.asarray(trips_v, dtype=float)
    if trips.ndim != 1 or len(trips) < 3:
        raise ValueError("at least three trip points are needed")
    if not trips[-1] > trips[0]:
        raise ValueError("the last trip point does not lie above the first")
    return 1.0 + (len(trips) - 1) * (trips - trips[0]) / (trips[-1] - trips[0])


def trip_errors(solved_lsb, swept_v):
    """rms and worst error of solved trip points against swept ones, both endpoint-corrected."""
    solved = np.asarray(solved_lsb, dtype=float)
    swept = endpoint_corrected(swept_v)
    if solved.shape != swept.shape:
        raise ValueError(f"{len(solved)} solved trip points against {len(swept)} swept")
    error = solved - swept
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error)))


def crossing_times(histogram, ramps=1):
    """Samples a ramp spends at or above each trip point, from a falling ramp's histogram."""
    counts = np.asarray(histogram, dtype=float)
    return np.cumsum(counts[::-1])[::-1][1:] / ramps


def plain_reading_lsb(histogram, ramps=1):
    """Trip points read from one histogram as if the ramp were straight, endpoint-corrected."""
    times = crossing_times(histogram, ramps)
    if not times[0] > times[-1]:
        raise ValueError("the histogram does not fall through its trip points")
    return 1.0 + (len(times) - 1) * (times[0] - times) / (times[0] - times[-1])


def plain_worst_lsb(histogram, swept_v, ramps=1):
    """Worst error of the straight-ramp reading against the swept trip points."""
    return float(np.max(np.abs(plain_reading_lsb(histogram, ramps) - endpoint_corrected(swept_v))))


def curve_alpha_lsb(plain_v, shifted_v, swept_v):
    """Mean shift of the shifted held-node curve over the plain one inside the span, in the
    endpoint-corrected LSB of the swept trip points, which the solver's alpha uses."""
    swept = np.asarray(swept_v, dtype=float)
    _, shift = bench.shift_figures(plain_v, shifted_v)
    unit = (swept[-1] - swept[0]) / (len(swept) - 1)
    return float(shift * bench.LSB / unit)


def code_differences(model_codes, transistor_codes):
    """Samples where two code sequences differ, and the largest difference."""
    model = np.asarray(model_codes, dtype=int)
    transistors = np.asarray(transistor_codes, dtype=int)
    if model.shape != transistors.shape or model.ndim != 1 or len(model) == 0:
        raise ValueError(f"code sequences of {model.shape} and {transistors.shape} samples")
    difference = np.abs(model - transistors)
    return int(np.count_nonzero(difference)), int(difference.max())


def static_linearity(trips_v):
    """DNL of codes 1 to 30 and INL of trips 1 to 31 in LSB, endpoint-corrected."""
    corrected = endpoint_corrected(trips_v)
    return np.diff(corrected) - 1.0, corrected - np.arange(1, len(corrected) + 1)
