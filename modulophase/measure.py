import numpy as np


def _vectors(*arrays):
    found = [np.asarray(array, dtype=float) for array in arrays]
    for array in found:
        if array.ndim != 1 or array.size == 0:
            raise ValueError("a vector must be one-dimensional and not empty")
        if not np.all(np.isfinite(array)):
            raise ValueError("a vector holds NaN or infinity")
    if any(array.size != found[0].size for array in found):
        raise ValueError("vectors of different lengths")
    return found


def differential(p, n):
    p, n = _vectors(p, n)
    return p - n


def crossings(time, signal, level=0.0, direction=+1):
    """Times at which the signal passes the level, linearly interpolated; direction +1 rising, -1 falling."""
    if direction not in (+1, -1):
        raise ValueError("direction is +1 or -1")
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    above = (signal - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = signal[index] - level, signal[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def pulses(time, signal, level=0.0):
    """(rise, fall) of every whole high pulse; one cut by either end of the run is left out."""
    rises, falls = crossings(time, signal, level, +1), crossings(time, signal, level, -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def dnl_inl(edges):
    """Largest DNL and INL magnitudes in LSB over the steps between edges, endpoint fit."""
    (edges,) = _vectors(edges)
    if edges.size < 3:
        raise ValueError("DNL and INL need at least two steps")
    steps = np.diff(edges)
    if np.any(steps <= 0):
        raise ValueError("edges must rise strictly")
    lsb = (edges[-1] - edges[0]) / steps.size
    dnl = steps / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(edges.size)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def zero_offset(offsets, charges):
    """The offset of zero net charge, interpolated between the two points that bracket it."""
    offsets, charges = _vectors(offsets, charges)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("offsets repeat")
    if np.any(charges == 0):
        return float(offsets[np.nonzero(charges == 0)[0][0]])
    change = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if change.size != 1:
        raise ValueError(f"the charge changes sign {change.size} times, not once")
    low, high = change[0], change[0] + 1
    return float(offsets[low] - charges[low] * (offsets[high] - offsets[low]) / (charges[high] - charges[low]))


def worst(values):
    """The value of largest magnitude, as a magnitude."""
    (values,) = _vectors(values)
    return float(np.max(np.abs(values)))


def paired_errors(reference_edges, feedback_edges):
    """feedback minus reference for each reference edge, against the feedback edge nearest to it."""
    reference_edges, feedback_edges = _vectors(reference_edges), _vectors(feedback_edges)
    (reference_edges,), (feedback_edges,) = reference_edges, feedback_edges
    nearest = np.abs(feedback_edges[None, :] - reference_edges[:, None]).argmin(axis=1)
    return feedback_edges[nearest] - reference_edges


def settled_error(reference_edges, feedback_edges, periods=8):
    """Mean error and its wander (largest minus smallest) over the last periods reference edges."""
    errors = paired_errors(reference_edges, feedback_edges)
    if errors.size < periods:
        raise ValueError(f"{errors.size} paired edges, fewer than {periods}")
    last = errors[-periods:]
    return float(np.mean(last)), float(np.max(last) - np.min(last))
