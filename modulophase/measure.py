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


def _pair_in_windows(references, feedbacks, lows, end):
    """Each reference edge against the one feedback edge in its window, from its low (exclusive) to half a
    period after it, the period being the references' median spacing; windows that end cuts are left out."""
    (references,), (feedbacks,) = _vectors(references), _vectors(feedbacks)
    if references.size < 2 or np.any(np.diff(references) <= 0) or np.any(np.diff(feedbacks) < 0):
        raise ValueError("pairing needs two or more rising reference edges and feedback edges in order")
    half = np.median(np.diff(references)) / 2
    end = np.inf if end is None else end
    paired, errors = [], []
    for low, reference in lows(references, half):
        if reference + half > end:
            break
        inside = feedbacks[(feedbacks > low) & (feedbacks <= reference + half)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} feedback edges against the reference edge at {reference * 1e9:.3f} ns")
        paired.append(reference)
        errors.append(inside[0] - reference)
    if not paired:
        raise ValueError("no reference edge has a whole window before the end")
    return np.array(paired), np.array(errors)


def pair_edges(references, feedbacks, end=None):
    """Each 128th edge against the reference edge of the launch after the one that made it.

    The edge made by launch k falls within half a period of reference k+1, so each reference edge after
    the first owns the window from half a period after the one before it to half a period after itself.
    Feedback edges before the first reference are left out, and so are windows that the run's end cuts.
    Returns the paired reference times and the errors, feedback minus reference.
    """
    return _pair_in_windows(references, feedbacks,
                            lambda edges, half: zip(edges[:-1] + half, edges[1:]), end)


def nearest_pairs(references, feedbacks, end=None):
    """Each reference edge against the one feedback edge within half a period either side of it, the period
    being the references' median spacing; references whose window the end cuts are left out.
    Returns the paired reference times and the errors, feedback minus reference."""
    return _pair_in_windows(references, feedbacks, lambda edges, half: zip(edges - half, edges), end)


def free_spans(starts, free):
    """(start, end) of each stretch of consecutive cycles that are free, given each cycle's start and whether
    it is free; the last stretch runs on without end."""
    if len(starts) != len(free) or any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ValueError("cycle starts must rise, one a cycle")
    spans, begin = [], None
    for start, now in zip(starts, free):
        if now and begin is None:
            begin = start
        if not now and begin is not None:
            spans.append((begin, start))
            begin = None
    if begin is not None:
        spans.append((begin, np.inf))
    return spans


def outside_span(values, low, high):
    """The values that lie below low or above high."""
    return [value for value in values if not low <= value <= high]


def settled_error(errors, periods=8):
    """Mean error and its wander (largest minus smallest) over the last periods paired errors."""
    (errors,) = _vectors(errors)
    if errors.size < periods:
        raise ValueError(f"{errors.size} paired edges, fewer than {periods}")
    last = errors[-periods:]
    return float(np.mean(last)), float(np.max(last) - np.min(last))


def lap_counts(launches, rises, offset):
    """Rises of tap 16 in each period, counted from launch k + offset to launch k+1 + offset.

    With offset = 8 tD both bounds fall half a lap from any tap 16 edge, so a lock a lap long or short
    shows as 9 or 7 in every period.
    """
    (launches,), (rises,) = _vectors(launches), _vectors(rises)
    if launches.size < 2 or np.any(np.diff(launches) <= 0):
        raise ValueError("counting needs two or more rising launch edges")
    if not 0 < offset < np.min(np.diff(launches)):
        raise ValueError("the offset must lie inside a period")
    bounds = launches + offset
    return np.array([np.count_nonzero((rises > low) & (rises <= high)) for low, high in zip(bounds[:-1], bounds[1:])])


def worst_count(counts, expected):
    """The count farthest from the expected one; on a tie, the first of them."""
    (counts,) = _vectors(counts)
    return int(counts[np.argmax(np.abs(counts - expected))])


def _window(time, values, start, stop):
    """Samples inside [start, stop] with both bounds interpolated in."""
    time, values = _vectors(time, values)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return grid, np.interp(grid, time, values)


def charge(time, current, start, stop):
    """Integral of a current over [start, stop], trapezoidal."""
    grid, values = _window(time, current, start, stop)
    return float(np.trapezoid(values, grid))


def window_mean(time, values, start, stop):
    """Time average of values (rows by time) over [start, stop], trapezoidal on the run's own points."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != np.size(time):
        raise ValueError("the values do not follow the time points")
    return np.array([charge(time, column, start, stop) for column in values.T]) / (stop - start)


def supply_power(time, supplies, start, stop):
    """Mean power that the sources deliver over [start, stop]; each supply is (current, volts).

    The current is ngspice's i(source), which flows into the positive terminal, so a source that delivers
    power shows a negative current.
    """
    if not supplies:
        raise ValueError("no supply given")
    energy = sum(-charge(time, current, start, stop) * volts for current, volts in supplies)
    return energy / (stop - start)


def cell_delay(tap_edges, first=3):
    """Cell delay as the slope of a straight fit of tap k's edge against k, over taps first to the last."""
    (tap_edges,) = _vectors(tap_edges)
    taps = np.arange(1, tap_edges.size + 1)
    used = taps >= first
    if np.count_nonzero(used) < 3:
        raise ValueError("a delay fit needs three or more taps")
    if np.any(np.diff(tap_edges[used]) <= 0):
        raise ValueError("tap edges must rise along the line")
    return float(np.polyfit(taps[used], tap_edges[used], 1)[0])


def launch_window(tap, zero, following, delay, lead=4):
    """One launch's share of tap k: from its time zero to the next launch's, both moved by k - lead delays.

    Lap L of tap k rises about (16(L-1) + k) tD after the time zero, so the bounds fall lead cells ahead of
    this launch's first edge and the next launch's first edge at that tap.
    """
    if not delay > 0 or not following > zero:
        raise ValueError("a launch window needs a positive delay and a later following launch")
    return zero + (tap - lead) * delay, following + (tap - lead) * delay


def launch_tally(tap_rises, zero, following, delay, laps=8):
    """Rises of one launch at each tap (tap 1 first) and their counts, the laps at the last tap, the rises
    beyond laps, and whether every tap rose exactly laps times."""
    edges = []
    for tap, rises in enumerate(tap_rises, start=1):
        (rises,) = _vectors(rises) if len(rises) else (np.array([]),)
        low, high = launch_window(tap, zero, following, delay)
        edges.append(rises[(rises >= low) & (rises < high)])
    if not edges:
        raise ValueError("no tap given")
    counts = [found.size for found in edges]
    return {"edges": edges, "counts": counts, "laps": counts[-1],
            "extra": sum(max(0, count - laps) for count in counts), "whole": all(count == laps for count in counts)}


def level_crossing(x, y, target):
    """x at which y first passes the target, linearly interpolated; nan where it never does."""
    x, y = _vectors(x, y)
    for index in range(x.size - 1):
        low, high = y[index], y[index + 1]
        if (low - target) * (high - target) <= 0 and high != low:
            return float(x[index] + (target - low) * (x[index + 1] - x[index]) / (high - low))
    return float("nan")


def launch_entry(reference, main_rises, skip_rises, gated, gated_skip, reach=2e-9, early=0.2e-9, late=0.3e-9):
    """One reference edge's launch: the first launch_main rise within reach after it, the last launch_skip rise
    before that, and the gated pulses (rise, fall) that entered the ring with it.

    A gated_main pulse belongs to the launch when it rises from early before to late after launch_main, and a
    gated_skip pulse from late before to early after, since skip leads main by a cell. The launch is accepted
    when a gated_main pulse entered, and its time zero is that pulse's rise.
    """
    main_rises = np.asarray(main_rises, dtype=float)
    skip_rises = np.asarray(skip_rises, dtype=float)
    if not reach > 0 or not early >= 0 or not late >= 0:
        raise ValueError("the launch windows must be positive")
    mains = main_rises[(main_rises > reference) & (main_rises < reference + reach)]
    if not mains.size:
        raise ValueError(f"no launch_main edge within {reach * 1e9:.1f} ns after the reference edge at "
                         f"{reference * 1e9:.3f} ns")
    main = mains[0]
    skips = skip_rises[(skip_rises > reference) & (skip_rises < main)]
    entered = [(rise, fall) for rise, fall in gated if main - early < rise < main + late]
    entry = {"launch_main": main, "launch_skip": skips[-1] if skips.size else np.nan,
             "gates": entered + [(rise, fall) for rise, fall in gated_skip if main - late < rise < main + early],
             "accepted": bool(entered)}
    if entered:
        entry["zero"], entry["gated_fall"] = entered[-1]
    return entry


def runts(widths, delay, laps=8):
    """Pulses narrower than half the launched width of laps cell delays; widths are (name, rise, width)."""
    if not delay > 0:
        raise ValueError("a runt threshold needs a positive delay")
    return [pulse for pulse in widths if not pulse[2] >= 0.5 * laps * delay]


def period_edges(zero, following, taps, laps=8):
    """The 129 edges of one period: edge 0 at gated_main, edge n at tap n mod 16 in lap n div 16 + 1, and the
    next gated_main as edge 128, so the wrap is the last of the 128 steps.

    Each tap must rise exactly laps times from 8 tD before its first lap to 8 tD after its last.
    """
    taps = [np.asarray(rises, dtype=float) for rises in taps]
    cells = len(taps)
    if cells == 0 or not following > zero:
        raise ValueError("a period needs taps and a following launch after its own")
    steps = cells * laps
    delay = (following - zero) / steps
    found = {}
    for tap, rises in enumerate(taps, start=1):
        inside = rises[(rises > zero + (tap - cells / 2) * delay) & (rises < zero + (tap + steps - cells / 2) * delay)]
        if inside.size != laps:
            raise ValueError(f"tap {tap} rises {inside.size} times in the period, not {laps}")
        found |= {cells * lap + tap: rise for lap, rise in enumerate(inside)}
    return np.array([zero] + [found[index] for index in range(1, steps)] + [following])


def gate_delay(outputs, launches):
    """Mean delay from each launch rise to the first gate output rise after it."""
    outputs, launches = np.asarray(outputs, dtype=float), np.asarray(launches, dtype=float)
    delays = []
    for output in outputs:
        earlier = launches[launches < output]
        if earlier.size:
            delays.append(output - earlier[-1])
    if not delays:
        raise ValueError("no gate output follows a launch")
    return float(np.mean(delays))


def lap_fit_edge(zero, tap16_rises, laps=8):
    """Lap laps of tap 16 against the time zero from a straight fit of the rises present against their lap,
    for a launch that died before lap laps; three or more laps needed."""
    rises = np.asarray(tap16_rises, dtype=float)
    rises = rises[rises > zero]
    if rises.size < 3 or np.any(np.diff(rises) <= 0):
        raise ValueError(f"a lap fit needs three or more ordered tap 16 rises, not {rises.size}")
    slope, offset = np.polyfit(np.arange(1, rises.size + 1), rises, 1)
    return float(offset + slope * laps - zero)


def lap_edge(zero, tap16_rises, laps=8):
    """Time of the laps-th tap 16 rise after the time zero (128 tD for 8 laps); ValueError if the pulse
    did not make every lap."""
    rises = np.asarray(tap16_rises, dtype=float)
    rises = rises[rises > zero]
    if rises.size < laps:
        raise ValueError(f"the launch made {rises.size} laps at tap 16, not {laps}")
    if np.any(np.diff(rises) <= 0):
        raise ValueError("tap 16 rises must be in order")
    return float(rises[laps - 1] - zero)


def settling_time_constant(time, signal, start, stop, level):
    """Time from start until the signal first comes within 1/e of its step from the level it settles to."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the step lies outside the run")
    initial = float(np.interp(start, time, signal))
    if initial == level:
        raise ValueError("the signal makes no step")
    inside = (time > start) & (time <= stop)
    reached = np.nonzero(np.abs(signal[inside] - level) <= abs(initial - level) / np.e)[0]
    if not reached.size:
        raise ValueError("the signal does not settle inside the window")
    return float(time[inside][reached[0]] - start)


def step_capacitance(time, current, voltage, start, stop):
    """Charge delivered over [start, stop] beyond the current still flowing at stop, over the voltage change."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    rest = float(np.interp(stop, time, current))
    delivered = charge(time, current - rest, start, stop)
    change = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    if not abs(change) > 0:
        raise ValueError("the voltage does not change")
    value = delivered / change
    if not value > 0:
        raise ValueError("the charge and the voltage change disagree in sign")
    return value


def flag_threshold(offsets, flags):
    """Offset magnitude between the largest that leaves a flag clear and the smallest that sets it.

    The flag must be clear at every offset below the threshold and set at every one above."""
    offsets = np.abs(np.asarray(offsets, dtype=float))
    flags = np.asarray(flags, dtype=bool)
    if offsets.size != flags.size or offsets.size < 2:
        raise ValueError("a threshold needs two or more offsets, each with a flag")
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("offsets repeat")
    if not flags[-1] or flags[0]:
        raise ValueError("the offsets do not bracket the flag's threshold")
    change = np.nonzero(flags[1:] != flags[:-1])[0]
    if change.size != 1:
        raise ValueError("the flag changes more than once over the offsets")
    return float(0.5 * (offsets[change[0]] + offsets[change[0] + 1]))


def search_band(delays, period, window, whole=None, bands=4):
    """The band that the binary search keeps: the slowest band whose 128th edge at the search level comes
    earlier than the reference by more than the window; a band whose launch died before lap 8 gives no
    128th edge and so is never early. None when no band is early."""
    delays = np.asarray(delays, dtype=float)
    whole = np.ones(delays.size, dtype=bool) if whole is None else np.asarray(whole, dtype=bool)
    if delays.size != bands or whole.size != bands or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError(f"the search needs {bands} positive delays, each with its lap flag")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the bands must slow down with their number")
    early = np.nonzero((delays - period < -window) & whole)[0]
    return int(early[-1]) if early.size else None


def secant(points, target, low, high):
    """vc at which the straight line through the two points nearest the target reaches it, held inside
    low to high; points are (vc, 128 tD)."""
    ordered = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if len(ordered) < 2:
        raise ValueError("a secant needs two points")
    (vc_a, delay_a), (vc_b, delay_b) = ordered
    if vc_a == vc_b or delay_a == delay_b:
        raise ValueError("the two points do not define a slope")
    vc = vc_a + (target - delay_a) * (vc_b - vc_a) / (delay_b - delay_a)
    return float(min(max(vc, low), high))


def bracket(points, target):
    """The neighbouring pair of (vc, 128 tD) points, sorted by vc, whose delays straddle the target; None if
    no pair does. The delays must rise with vc."""
    ordered = sorted(points)
    delays = np.array([delay for _, delay in ordered])
    if len(ordered) < 2 or np.any(np.diff(delays) <= 0):
        raise ValueError("a bracket needs two or more points whose delay rises with vc")
    for low, high in zip(ordered, ordered[1:]):
        if low[1] <= target <= high[1]:
            return low, high
    return None


def once_a_period(rises, start, stop, period):
    """The rises from a quarter period before start to a quarter after stop, which must come once a period
    (each spacing within an eighth of the period of it); ValueError otherwise."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises > start - period / 4) & (rises < stop + period / 4)]
    if inside.size < 2 or np.any(np.abs(np.diff(inside) - period) > period / 8):
        raise ValueError(f"rises at {np.round(inside * 1e9, 3).tolist()} ns do not come once a period")
    return inside


def high_at(time, signal, instant, threshold):
    """Whether the signal, interpolated at the instant, is above the threshold."""
    time, signal = _vectors(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise ValueError("the instant lies outside the run")
    return bool(np.interp(instant, time, signal) > threshold)


def hold_margin(cases, period):
    """The worst margin of a band held over temperature: each case is (label, 128 tD at the low end of vc's
    range, 128 tD at the high end); the band holds lock where the period lies between the two. Returns the
    smallest of period - low and high - period over the cases, with its case's label."""
    worst_case = None
    for case in cases:
        if len(case) != 3:
            raise ValueError(f"a hold case is (label, low end delay, high end delay), not {case!r}")
        label, low, high = case
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= low:
            raise ValueError(f"{label}: the delays {low!r}, {high!r} must be positive and rise with vc")
        margin = min(period - low, high - period)
        if worst_case is None or margin < worst_case[0]:
            worst_case = (float(margin), label)
    if worst_case is None:
        raise ValueError("no hold case")
    return worst_case


def restart_pairs(launches, references, feedbacks, ups, downs, period, reach=1e-9):
    """The phase detector's pairs after a restart, against the pairing the loop needs.

    Each feedback edge (a 128th edge) belongs to the last accepted launch before it, and must be paired with
    the reference edge that follows the launch's own (the reference edge nearest the launch). The pair ends
    when the later of the two has arrived: one up and one down pulse (rise, fall) must fall within reach
    after it. Returns per feedback edge the expected net down time (feedback minus that reference) and the
    measured one (down width minus up width); feedback edges before the first launch are left out."""
    (launches,), (references,), (feedbacks,) = _vectors(launches), _vectors(references), _vectors(feedbacks)
    for name, edges in (("launch", launches), ("reference", references), ("feedback", feedbacks)):
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges must rise strictly")
    expected, measured = [], []
    for feedback in feedbacks[feedbacks > launches[0]]:
        launch = launches[launches < feedback][-1]
        own = int(np.argmin(np.abs(references - launch)))
        if abs(references[own] - launch) > period / 4:
            raise ValueError(f"no reference edge within a quarter period of the launch at {launch * 1e9:.3f} ns")
        if own + 1 >= references.size:
            raise ValueError(f"no reference edge follows the launch at {launch * 1e9:.3f} ns")
        reference = references[own + 1]
        later = max(feedback, reference)
        found = []
        for kind, pulses_ in (("up", ups), ("down", downs)):
            ending = [(rise, fall) for rise, fall in pulses_ if later <= fall <= later + reach]
            if len(ending) != 1:
                raise ValueError(f"{len(ending)} {kind} pulses end after the pair at {later * 1e9:.3f} ns")
            found.append(ending[0][1] - ending[0][0])
        expected.append(feedback - reference)
        measured.append(found[1] - found[0])
    if not expected:
        raise ValueError("no feedback edge after the first launch")
    return np.array(expected), np.array(measured)


def correction_share(errors, step):
    """The first period's correction as a share of the step: (errors[0] - errors[1]) / step, where step is the
    signed change that the step made to the first error, so a correction toward lock is positive."""
    (errors,) = _vectors(errors)
    if errors.size < 2:
        raise ValueError("a correction needs two or more errors")
    if not np.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and not zero")
    return float((errors[0] - errors[1]) / step)


def step_difference(measured, modelled, step, aligned=True):
    """Largest difference between two step responses as a share of the step's size; returns the share and the
    period where it falls (the first of equal ones). aligned takes each response from its own first error,
    so that a constant offset between them drops out."""
    measured, modelled = _vectors(measured, modelled)
    if measured.size < 2:
        raise ValueError("a comparison needs two or more periods")
    if not np.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and not zero")
    difference = np.abs(measured - modelled)
    if aligned:
        difference = np.abs((measured - measured[0]) - (modelled - modelled[0]))
    index = int(np.argmax(difference))
    return float(difference[index] / abs(step)), index


def edge_shape(time, signal, start, stop):
    """Low and high level of a signal over [start, stop] and the 20 to 80 % time of its first rise there."""
    time, signal = _window(time, signal, start, stop)
    low, high = float(np.min(signal)), float(np.max(signal))
    if not high > low:
        raise ValueError("the signal does not move inside the window")
    lower = crossings(time, signal, low + 0.2 * (high - low), +1)
    if not lower.size:
        raise ValueError("no rising edge inside the window")
    upper = crossings(time, signal, low + 0.8 * (high - low), +1)
    upper = upper[upper > lower[0]]
    if not upper.size:
        raise ValueError("the first rise does not reach 80 % inside the window")
    return low, high, float(upper[0] - lower[0])


def lap_event_delay(tap16_falls, events, lap):
    """Time from the trailing edge of tap 16 in this lap (1 for the first) to the first event after it."""
    falls, events = np.asarray(tap16_falls, dtype=float), np.asarray(events, dtype=float)
    if not 1 <= lap <= falls.size:
        raise ValueError(f"lap {lap} has no trailing edge among {falls.size}")
    if np.any(np.diff(falls) <= 0):
        raise ValueError("tap 16 falls must be in order")
    later = events[events > falls[lap - 1]]
    if not later.size:
        raise ValueError(f"no event follows the trailing edge of lap {lap}")
    return float(later[0] - falls[lap - 1])


def in_cell_delays(start, instants, delay128):
    """Instants after start counted in cell delays, tD = 128 tD / 128."""
    (instants,) = _vectors(np.atleast_1d(instants))
    if not delay128 > 0:
        raise ValueError("128 tD must be positive")
    return (instants - start) / (delay128 / 128)


def delay_fit(vcs, delays):
    """128 tD against vc: a least-squares polynomial (highest power first) through the measured points,
    quadratic from three points on, straight through two. Delays must rise with vc."""
    vcs, delays = _vectors(vcs, delays)
    order = np.argsort(vcs)
    vcs, delays = vcs[order], delays[order]
    if vcs.size < 2 or np.any(np.diff(vcs) <= 0):
        raise ValueError("a delay fit needs two or more points at distinct vc")
    if np.any(np.diff(delays) <= 0) or np.any(delays <= 0):
        raise ValueError("the delays must be positive and rise with vc")
    coefficients = np.polyfit(vcs, delays, min(2, vcs.size - 1))
    if np.any(np.polyval(np.polyder(coefficients), np.linspace(vcs[0], vcs[-1], 101)) <= 0):
        raise ValueError("the fitted delay does not rise over the measured vc")
    return coefficients


def vc_for_delay(coefficients, target, low, high):
    """vc inside [low, high] at which the fitted 128 tD reaches the target, by bisection."""
    coefficients = np.asarray(coefficients, dtype=float)
    if not low < high:
        raise ValueError("the vc range is empty")
    below, above = np.polyval(coefficients, low) - target, np.polyval(coefficients, high) - target
    if below > 0 or above < 0:
        raise ValueError(f"the fitted delay does not reach {target * 1e9:.4f} ns over {low:.3f} to {high:.3f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.polyval(coefficients, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def settling(errors, periods=8):
    """Wander (largest minus smallest) of the last periods paired errors, and the last period's change."""
    (errors,) = _vectors(errors)
    if periods < 2 or errors.size < periods:
        raise ValueError(f"{errors.size} paired edges, fewer than {max(periods, 2)}")
    last = errors[-periods:]
    return float(np.max(last) - np.min(last)), float(errors[-1] - errors[-2])


def time_points(time, start, stop):
    """Time points of a run from start up to stop, and how many that is a second of simulated time."""
    (time,) = _vectors(time)
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time points must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    count = int(np.count_nonzero((time >= start) & (time < stop)))
    return count, count / (stop - start)


def state_runs(states, marks, state):
    """Each unbroken run of clock edges in one state: its length and how many of its edges are marked."""
    if len(states) != len(marks):
        raise ValueError(f"{len(states)} states against {len(marks)} marks")
    runs, previous = [], None
    for current, mark in zip(states, marks):
        if mark not in (0, 1, False, True):
            raise ValueError(f"mark {mark!r} is not 0 or 1")
        if current == state:
            if previous != state:
                runs.append([0, 0])
            runs[-1][0] += 1
            runs[-1][1] += int(mark)
        previous = current
    return [tuple(run) for run in runs]


def pair_charge(time, held_current, reference, error, period):
    """Net charge into vc of one PFD pair over one period centred on the pair.

    held_current is ngspice's i(source) of the source that holds vc, which flows into its positive terminal on
    vc, so it is the current that the pump delivers into vc: a positive charge raises vc. The pair spans the
    reference edge and the 128th edge, error later; the window runs half a period either side of its middle.
    """
    if not np.isfinite(error) or not 0 <= abs(error) < period:
        raise ValueError(f"error {error} is not inside one period {period}")
    middle = reference + error / 2
    return charge(time, held_current, middle - period / 2, middle + period / 2)


def charge_slope(errors, charges, span=60e-12, least=4):
    """The error of zero net charge and the slope of charge against error there (C/s, negative for a pump that
    answers a late 128th edge with DN), from a straight least-squares fit of the points within span of it."""
    errors, charges = _vectors(errors, charges)
    zero = zero_offset(errors, charges)
    near = np.abs(errors - zero) <= span
    if np.count_nonzero(near) < least:
        raise ValueError(f"{np.count_nonzero(near)} points within {span:.3g} s of the zero at {zero:.4g} s, "
                         f"fewer than {least}")
    slope, _ = np.polyfit(errors[near], charges[near], 1)
    return zero, float(slope)


def gear_ratio(with_gear, without_gear):
    """The gear's gain: the charge slope with gear over the slope without; both must have one sign."""
    with_gear, without_gear = float(with_gear), float(without_gear)
    if not (np.isfinite(with_gear) and np.isfinite(without_gear)):
        raise ValueError("a slope is NaN or infinite")
    if with_gear == 0 or without_gear == 0 or np.sign(with_gear) != np.sign(without_gear):
        raise ValueError(f"slopes {with_gear:.4g} and {without_gear:.4g} are zero or of opposite signs")
    return with_gear / without_gear


def pair_slope(errors, charges, early=-25e-12, late=25e-12):
    """The charge a pair at the late error less that at the early one, over their span (C/s): the slope at the
    pump's zero from two of the table's own points, which must each appear exactly once."""
    errors, charges = _vectors(errors, charges)
    if not early < late:
        raise ValueError(f"errors {early:.4g} and {late:.4g} are not in order")
    picked = []
    for error in (early, late):
        where = np.nonzero(np.abs(errors - error) < 1e-15)[0]
        if where.size != 1:
            raise ValueError(f"the table holds the error {error:.4g} s {where.size} times, not once")
        picked.append(charges[where[0]])
    return float((picked[1] - picked[0]) / (late - early))


def least_and_most(values):
    """The smallest and the largest of the values."""
    (values,) = _vectors(values)
    return float(np.min(values)), float(np.max(values))


def search_step(band, early, late=False):
    """One band trial of the controller's search (modulophase.model.Controller): the band tried next and
    whether the search has ended there; band 2 first, then 3 when it is early and not late, else 1, and 0
    after a band 1 that is not early. The band is None where the search ends in cal_fail."""
    if isinstance(band, bool) or band not in (0, 1, 2, 3):
        raise ValueError(f"band {band} is not 0 to 3")
    if band == 2:
        return (3 if early and not late else 1), False
    if band == 3:
        return (3 if early else 2), True
    if band == 1:
        return (1, True) if early else (0, False)
    return (0 if early else None), True


def code_dnl_inl(tap_edges, following, laps=8):
    """DNL and INL in LSB over the 128 steps of one launch's tap edges in code order (tap 1 to tap 16 in lap
    1, then lap 2, and so on) on to the next launch's first tap 1 edge, the wrap step included, endpoint
    fit; returns them and the wrap step."""
    if len(tap_edges) < 2 or any(len(edges) != laps for edges in tap_edges):
        raise ValueError(f"each tap needs exactly {laps} edges")
    ordered = [edges[lap] for lap in range(laps) for edges in tap_edges] + [following]
    ordered = np.asarray(ordered, dtype=float)
    if not np.all(np.isfinite(ordered)):
        raise ValueError("edges must be finite")
    dnl, inl = dnl_inl(ordered)
    return dnl, inl, float(ordered[-1] - ordered[-2])


def straddle(points, target):
    """vc where 128 tD reaches the target between two (vc, 128 tD) points either side of it, and the gain
    d(128 tD)/d(vc) between them; the first point must lie below the target and the second above."""
    (low_vc, low), (high_vc, high) = points
    if not high_vc > low_vc:
        raise ValueError("the second point must lie at the higher vc")
    if not low <= target <= high or high == low:
        raise ValueError(f"128 tD {low * 1e9:.4f} and {high * 1e9:.4f} ns do not straddle {target * 1e9:.4f} ns")
    gain = (high - low) / (high_vc - low_vc)
    return low_vc + (target - low) / gain, gain


def band_trial(trials, period, window):
    """The controller's binary band search on the trials made so far, {band: (128 tD at the search level,
    whether the launch made every lap)}: band 2 first, then band 3 if band 2 was early and band 1 if not,
    then band 0 if band 1 was not early. A band is early when its 128th edge comes earlier than the period
    by more than the window, and a launch that died before lap 8 is never early. Returns (band, True) for
    the band kept, (band, False) for the band to try next, and (None, True) when no band is early."""
    if not (np.isfinite(period) and period > 0 and np.isfinite(window) and window > 0):
        raise ValueError("the search needs a positive period and window")
    if not set(trials) <= {0, 1, 2, 3}:
        raise ValueError(f"bands {sorted(trials)} are not 0 to 3")
    early = {}
    for band, (delay, whole) in trials.items():
        if not (np.isfinite(delay) and delay > 0):
            raise ValueError(f"band {band}: 128 tD {delay} is not a positive number")
        early[band] = bool(whole) and delay - period < -window
    order = [2, 3] if early.get(2) else [2, 1, 0]
    if set(trials) - set(order) or [band for band in order if band in trials] != order[:len(trials)]:
        raise ValueError(f"bands {sorted(trials)} are not the trials of a binary search")
    if 2 not in early:
        return 2, False
    if early[2]:
        return (3, False) if 3 not in early else (3 if early[3] else 2, True)
    for band in (1, 0):
        if band not in early:
            return band, False
        if early[band]:
            return band, True
    return None, True


def code_edges(zero, following, taps, laps=8):
    """The selector's codes over one period, wrap included: code n is the edge n LSB after the launch at zero,
    so codes 1 to 127 are tap k in lap L (n = 16 (L - 1) + k) of that launch, its tap 16 in lap 8 is the
    next code 0 (its 128th edge) and the following launch's tap 1 in lap 1 closes the period as code 1.
    Returns those 129 edges; the step from the next-to-last to the last is the step from code 0 to code 1.

    taps holds each tap's rises; each must rise laps times from 8 tD before its first lap to 8 tD before its
    lap after lap 8, and tap 1 once within 8 tD of the following launch's first lap."""
    taps = [np.asarray(rises, dtype=float) for rises in taps]
    cells = len(taps)
    if cells < 2 or not np.isfinite(zero) or not np.isfinite(following) or not following > zero:
        raise ValueError("codes need two or more taps and a following launch after its own")
    if any(rises.ndim != 1 or not np.all(np.isfinite(rises)) for rises in taps):
        raise ValueError("each tap's rises must be a list of numbers")
    steps = cells * laps
    delay = (following - zero) / steps
    found = {}
    for tap, rises in enumerate(taps, start=1):
        inside = np.sort(rises[(rises > zero + (tap - cells / 2) * delay)
                               & (rises < zero + (tap + steps - cells / 2) * delay)])
        if inside.size != laps:
            raise ValueError(f"tap {tap} rises {inside.size} times in the launch, not {laps}")
        found |= {cells * lap + tap: rise for lap, rise in enumerate(inside)}
    first = taps[0]
    following_first = first[(first > following + (1 - cells / 2) * delay) & (first < following + (1 + cells / 2) * delay)]
    if following_first.size != 1:
        raise ValueError(f"tap 1 rises {following_first.size} times at the following launch's first lap, not once")
    edges = np.array([found[index] for index in range(1, steps + 1)] + [following_first[0]])
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the codes' edges do not rise in order")
    return edges


def offset_split(edge128, launch, feedbacks, references, reach=1e-9):
    """The 128th edge's offset s against the next launch (both at the line) and the two paths to the PFD:
    the feedback path from the 128th edge to the first feedback rise after it, the reference path from the
    launch to the first reference rise after it. The PFD sees s plus the difference of the two paths."""
    (feedbacks,), (references,) = _vectors(feedbacks), _vectors(references)
    if not (np.isfinite(edge128) and np.isfinite(launch) and reach > 0):
        raise ValueError("the edges must be numbers and the reach positive")
    paths = []
    for start, ends, name in ((edge128, feedbacks, "feedback"), (launch, references, "reference")):
        after = ends[(ends > start) & (ends <= start + reach)]
        if not after.size:
            raise ValueError(f"no {name} rise within {reach * 1e12:.0f} ps after {start * 1e9:.4f} ns")
        paths.append(float(np.min(after) - start))
    offset = float(edge128 - launch)
    return {"offset": offset, "feedback_path": paths[0], "reference_path": paths[1],
            "path_difference": paths[0] - paths[1], "pfd_error": offset + paths[0] - paths[1]}


def first_near(instants, anchor, before, after):
    """The first instant inside (anchor - before, anchor + after)."""
    (instants,) = _vectors(instants)
    if before < 0 or after <= 0:
        raise ValueError("the window must reach past its anchor")
    inside = instants[(instants > anchor - before) & (instants < anchor + after)]
    if not inside.size:
        raise ValueError(f"no instant within {before:g} before to {after:g} after {anchor:g}")
    return float(inside[0])


def odd_even_difference(errors):
    """Even periods' error less odd periods', counted from the first given, with a straight trend taken out.

    Fits error = a + b k + h (-1)^k by least squares and returns 2 h, so a pure alternation of +d and -d gives
    2 d and a drift alone gives zero."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 4:
        raise ValueError(f"the odd-even difference needs at least four periods' errors, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not a finite number")
    index = np.arange(len(errors))
    basis = np.column_stack([np.ones(len(errors)), index, (-1.0) ** index])
    coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
    return float(2 * coefficients[2])


def period_step(rises, instant):
    """How much longer the first interval of rises that ends after instant is than the median interval of those
    that end before it: the step of a reference whose period changes there."""
    (rises,) = _vectors(rises)
    if np.any(np.diff(rises) <= 0):
        raise ValueError("rises must rise strictly")
    intervals, ends = np.diff(rises), rises[1:]
    before, after = intervals[ends <= instant], intervals[ends > instant]
    if before.size < 2 or not after.size:
        raise ValueError(f"{before.size} intervals before the step and {after.size} after it; two and one needed")
    return float(after[0] - np.median(before))


def periods_to_fraction(errors, step, fraction=0.1):
    """Periods from the step's first error (errors[0]) until every later error lies within fraction of the step;
    None if the last error is still outside."""
    (errors,) = _vectors(errors)
    if not (np.isfinite(step) and step != 0 and 0 < fraction < 1):
        raise ValueError(f"step {step} and fraction {fraction}: the step must be finite and not zero, the fraction "
                         "between 0 and 1")
    outside = np.nonzero(np.abs(errors) > fraction * abs(step))[0]
    if not outside.size:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


def part_minutes(time, bounds, minutes):
    """A run's minutes shared among the windows between successive bounds by the time points in each;
    points before the first bound or after the last belong to no window and must not exist."""
    time, bounds = np.asarray(time, dtype=float), np.asarray(bounds, dtype=float)
    if time.ndim != 1 or time.size == 0 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("the time points must be finite and in order")
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("the windows need two or more rising bounds")
    if time[0] < bounds[0] or time[-1] > bounds[-1]:
        raise ValueError("a time point lies outside the windows")
    if not np.isfinite(minutes) or minutes < 0:
        raise ValueError("the minutes must be finite and not negative")
    counts = np.histogram(time, bins=bounds)[0]
    return minutes * counts / time.size


def inside_curve(delays, curve_delays):
    """Whether every 128 tD that the model's periods pass through lies strictly between the measured curve's
    least and greatest, where its straight interpolation holds (it is held flat beyond its ends)."""
    delays, curve_delays = np.asarray(delays, dtype=float), np.asarray(curve_delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or curve_delays.ndim != 1 or curve_delays.size < 2:
        raise ValueError("the check needs one or more delays and a curve of two or more points")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(curve_delays))):
        raise ValueError("a delay is not a finite number")
    return bool(np.all(delays > curve_delays.min()) and np.all(delays < curve_delays.max()))


def prior_errors(zeros, edges128):
    """Each launch's prior error: the 128th edge of the launch before it less its own time zero, positive when
    that edge comes late, paired by pair_edges. zeros are the launches' time zeros and edges128 their 128th edges
    against them (s). Returns the index of each paired launch and its prior error; the first launch has none."""
    zeros, edges128 = _vectors(zeros, edges128)
    if np.any(edges128 <= 0):
        raise ValueError("a 128th edge must come after its own launch")
    paired, errors = pair_edges(zeros, zeros + edges128)
    indices = np.searchsorted(zeros, paired)
    if np.any(zeros[indices] != paired):
        raise ValueError("a paired reference is not a launch's time zero")
    return indices, errors


def memory_fit(priors, delays, earlier=None, carried=None, least_spread=10e-12):
    """Least-squares fit of each launch's 128 tD against its prior error e_k (paired as prior_errors):
        128 tD_k = D0 + m e_k  (+ m2 e_k-1 with earlier, the prior error of the launch before)
                               (+ c (128 tD_k-1 - D0) with carried, the 128 tD of the launch before)
    so D0 is 128 tD with the last 128th edge on the launch, where it has settled. Returns D0, m, m2 and c (None
    where not fitted), the residuals and their root mean square and largest magnitude (s). Each term must
    spread by least_spread."""
    given = [term for term in (earlier, carried) if term is not None]
    found = _vectors(priors, delays, *given)
    priors, delays = found[0], found[1]
    terms = [np.ones(priors.size), priors] + found[2:]
    if priors.size < len(terms) + 1:
        raise ValueError(f"{priors.size} launches fit {len(terms)} terms with none to spare")
    for term in terms[1:]:
        if np.ptp(term) < least_spread:
            raise ValueError(f"a term spreads by {np.ptp(term) * 1e12:.2f} ps, under {least_spread * 1e12:.1f} ps")
    basis = np.column_stack(terms)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, delays, rcond=None)
    if rank < len(terms):
        raise ValueError("the terms are not independent")
    residuals = delays - basis @ coefficients
    named = dict(zip(["constant", "memory"] + (["second"] if earlier is not None else [])
                     + (["carry"] if carried is not None else []), coefficients))
    carry = named.get("carry")
    if carry is not None and not abs(1 - carry) > 1e-9:
        raise ValueError("a carry of 1 leaves no settled 128 tD")
    delay0 = named["constant"] / (1 - carry) if carry is not None else named["constant"]
    return {"delay0": float(delay0), "memory": float(named["memory"]),
            "second": None if earlier is None else float(named["second"]),
            "carry": None if carry is None else float(carry), "residuals": residuals,
            "rms": float(np.sqrt(np.mean(residuals ** 2))), "worst": float(np.max(np.abs(residuals)))}


def inside_span(spans, start, stop):
    """Whether start to stop lies inside one of the (begin, end) spans."""
    if not start <= stop:
        raise ValueError("a stretch must end after it starts")
    for begin, end in spans:
        if not begin < end:
            raise ValueError("a span must end after it begins")
        if begin <= start and stop <= end:
            return True
    return False


def far_lead(errors, least):
    """How many of the first errors lie least or further from zero, up to the first that does not."""
    for count, error in enumerate(errors):
        if not np.isfinite(error):
            raise ValueError("an error is not a number")
        if abs(error) < least:
            return count
    return len(errors)


def nearest_value(instants, values, instant):
    """The value at the instant nearest instant, which must lie within the instants' span."""
    instants, values = _vectors(instants, values)
    if instants.size == 0 or not instants[0] <= instant <= instants[-1]:
        raise ValueError(f"{instant:.4g} s lies outside the instants")
    return float(values[int(np.argmin(np.abs(instants - instant)))])


def charge_shares(measured, expected):
    """Each measured charge as a share of the expected charge for the same pair."""
    measured, expected = _vectors(measured, expected)
    if measured.size == 0:
        raise ValueError("no charges to compare")
    if np.any(expected == 0):
        raise ValueError("an expected charge of zero has no share")
    return (measured / expected).tolist()
