import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

TAPS = 128
BANDS = 4
ARM_TAPS = 40
CLEAR_TAPS = 120
SUPPLY = 1.2
# the plan's acquisition gear, the largest that holds 6.25 MHz at every corner; the typed parameter sets take it,
# where a measured charge table carries its own
DESIGN_GEAR_RATIO = 1.4
SCALARS = (
    "period", "icp_up", "icp_down", "capacitance", "reset_overlap", "static_offset", "window",
    "preset_level", "search_level", "preset_time_constant", "missing_reference_step", "guard_time",
)
GEARS = ("locked", "acquire")
SIGNED = ("static_offset", "memory")
POSITIVE = ("period", "icp_up", "icp_down", "capacitance", "window", "preset_time_constant", "guard_time")


def _number(mapping, name):
    if name not in mapping:
        raise ValueError(f"parameter {name} is missing")
    value = mapping[name]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite")
    if name in POSITIVE and value <= 0:
        raise ValueError(f"parameter {name} must be positive")
    if name not in SIGNED and value < 0:
        raise ValueError(f"parameter {name} must not be negative")
    if name == "gear_ratio" and value < 1:
        raise ValueError("parameter gear_ratio must be 1 or more")
    if name == "memory" and not -1 < value < 1:
        raise ValueError("parameter memory must lie between -1 and 1")
    return value


def _numbers(entries, name, dimensions=1):
    if isinstance(entries, (str, bytes)) or not isinstance(entries, (list, tuple, np.ndarray)):
        raise ValueError(f"{name} is not a list of numbers")
    array = np.asarray(entries, dtype=object)
    if array.ndim != dimensions or any(
        isinstance(entry, (bool, str)) or not isinstance(entry, (int, float, np.integer, np.floating))
        for entry in array.flat
    ):
        raise ValueError(f"{name} is not a {'list' if dimensions == 1 else 'table'} of numbers")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


@dataclass(frozen=True)
class ChargeTable:
    """The pump's net charge into vc of one PFD pair (C) against the 128th edge's error (s, positive late) at
    each held vc, with the gear off (locked) and on (acquire), as the pump bench measures it.

    Between errors it is interpolated straight and beyond the end errors extended on the end segments, whose
    slopes are the DC currents; between vc points straight and held beyond the end ones."""

    vc: np.ndarray
    error: np.ndarray
    locked: np.ndarray
    acquire: np.ndarray

    @classmethod
    def from_mapping(cls, mapping):
        if not isinstance(mapping, dict) or set(mapping) != {"vc", "error", *GEARS}:
            raise ValueError("the charge table must hold exactly vc, error, locked and acquire")
        vc = _numbers(mapping["vc"], "charge table vc")
        error = _numbers(mapping["error"], "charge table error")
        if vc.size < 1 or np.any(np.diff(vc) <= 0) or np.any(vc < 0):
            raise ValueError("charge table vc must rise strictly from zero or above")
        if error.size < 3 or np.any(np.diff(error) <= 0):
            raise ValueError("charge table error must hold three or more strictly rising points")
        rows = {}
        for gear in GEARS:
            charge = _numbers(mapping[gear], f"charge table {gear}", 2)
            if charge.shape != (vc.size, error.size):
                raise ValueError(f"charge table {gear} must hold one row of {error.size} charges per vc")
            if np.any(charge[:, 0] <= 0) or np.any(charge[:, -1] >= 0):
                raise ValueError(f"charge table {gear}: each row must run from positive (early) to negative (late)")
            rows[gear] = charge
        return cls(vc, error, rows["locked"], rows["acquire"])

    @classmethod
    def locked_only(cls, mapping):
        """A table of the LOCKED gear alone (vc, error and locked), for a run whose loop stays in that gear;
        every figure of the acquisition gear then fails."""
        if not isinstance(mapping, dict) or set(mapping) != {"vc", "error", "locked"}:
            raise ValueError("a LOCKED gear table must hold exactly vc, error and locked")
        full = cls.from_mapping(mapping | {"acquire": mapping["locked"]})
        return cls(full.vc, full.error, full.locked, None)

    def to_mapping(self):
        return {"vc": self.vc.tolist(), "error": self.error.tolist(),
                **{gear: getattr(self, gear).tolist() for gear in GEARS if getattr(self, gear) is not None}}

    def _row(self, vc, gear):
        if gear and self.acquire is None:
            raise ValueError("the charge table holds the LOCKED gear alone")
        charge = self.acquire if gear else self.locked
        if self.vc.size == 1:
            return charge[0]
        return np.array([np.interp(vc, self.vc, charge[:, index]) for index in range(self.error.size)])

    def at(self, error, vc, gear=False):
        """Net charge of one pair whose 128th edge is error late (C)."""
        row, points = self._row(vc, gear), self.error
        if error < points[0]:
            return float(row[0] + (error - points[0]) * (row[1] - row[0]) / (points[1] - points[0]))
        if error > points[-1]:
            return float(row[-1] + (error - points[-1]) * (row[-1] - row[-2]) / (points[-1] - points[-2]))
        return float(np.interp(error, points, row))

    def currents(self, vc, gear=False):
        """DC up and down currents (A): the slopes of the end segments."""
        row, points = self._row(vc, gear), self.error
        return (float((row[0] - row[1]) / (points[1] - points[0])),
                float((row[-2] - row[-1]) / (points[-1] - points[-2])))

    def _segment(self, vc, gear):
        row = self._row(vc, gear)
        falling = np.nonzero((row[:-1] > 0) & (row[1:] <= 0))[0]
        if falling.size != 1:
            raise ValueError(f"the pump's charge at {vc:.3f} V crosses zero {falling.size} times, not once")
        return row, int(falling[0])

    def zero(self, vc, gear=False):
        """Error at which a pair leaves no net charge (s)."""
        row, index = self._segment(vc, gear)
        points = self.error
        return float(points[index] + row[index] * (points[index + 1] - points[index]) / (row[index] - row[index + 1]))

    def slope(self, vc, gear=False):
        """-d(charge)/d(error) across the zero (A)."""
        row, index = self._segment(vc, gear)
        points = self.error
        return float((row[index] - row[index + 1]) / (points[index + 1] - points[index]))


@dataclass(frozen=True)
class Curve:
    """128 tD against vc for one band, interpolated linearly and held flat beyond its ends."""

    vc: np.ndarray
    delay: np.ndarray

    @classmethod
    def from_mapping(cls, mapping, band):
        if not isinstance(mapping, dict) or set(mapping) != {"vc", "delay"}:
            raise ValueError(f"band {band} must hold exactly vc and delay")
        arrays = []
        for name in ("vc", "delay"):
            entries = mapping[name]
            if not isinstance(entries, (list, tuple, np.ndarray)) or any(
                isinstance(entry, (bool, str)) or not isinstance(entry, (int, float, np.integer, np.floating))
                for entry in entries
            ):
                raise ValueError(f"band {band} {name} is not a list of numbers")
            arrays.append(np.asarray(entries, dtype=float))
        vc, delay = arrays
        if vc.ndim != 1 or vc.size < 2 or vc.size != delay.size:
            raise ValueError(f"band {band} needs at least two points, vc and delay alike")
        if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(delay))):
            raise ValueError(f"band {band} holds NaN or infinity")
        if np.any(vc < 0) or np.any(np.diff(vc) <= 0):
            raise ValueError(f"band {band} vc must rise strictly from zero or above")
        if np.any(delay <= 0):
            raise ValueError(f"band {band} delay must be positive")
        return cls(vc, delay)

    def to_mapping(self):
        return {"vc": self.vc.tolist(), "delay": self.delay.tolist()}

    def at(self, vc):
        """128 tD at vc (s)."""
        return float(np.interp(vc, self.vc, self.delay))

    def gain(self, vc):
        """K = d(128 tD)/d(vc) at vc (s/V), zero beyond the measured ends."""
        if vc < self.vc[0] or vc > self.vc[-1]:
            return 0.0
        segment = min(max(int(np.searchsorted(self.vc, vc, side="right")) - 1, 0), self.vc.size - 2)
        return float((self.delay[segment + 1] - self.delay[segment]) / (self.vc[segment + 1] - self.vc[segment]))

    def solve(self, delay):
        """vc at which 128 tD equals delay, or None outside the curve."""
        if np.any(np.diff(self.delay) <= 0):
            raise ValueError("the curve must rise to be solved")
        if delay < self.delay[0] or delay > self.delay[-1]:
            return None
        return float(np.interp(delay, self.delay, self.vc))


@dataclass(frozen=True)
class Parameters:
    """The loop's figures in SI units; bands holds one Curve of 128 tD against vc per band.

    static_offset is the 128th edge's error at which a PFD pair leaves zero net charge (pump bench),
    reset_overlap the time both pump currents run together, window the detector's early/late window.
    charge is the pump's measured ChargeTable in both gears, or in the LOCKED gear alone; without one the pump is the straight form
    below on icp_up, icp_down and reset_overlap, and gear_ratio is the factor on both currents while the
    controller's gear output is high (a typed parameter set gives it; a measured table carries its own).
    guard_time is the UP pulse length at which the PFD's up guard trips (pump bench, missing reference);
    a set built without it serves the formulas but not the Loop.
    start_share holds, for each of the first pairs after a preset in order, the share of its table charge
    that the pump gives, as a cold start's first ACQUIRE pairs measure it; empty takes the table alone.
    memory is the line's memory of the prior error m: a launch's 128 tD is the band's curve at vc plus m times
    the 128th edge of the launch before against this launch's reference edge (positive late), as line decks of
    launches one period apart measure it; 0 leaves the line a curve of vc alone.
    """

    period: float
    bands: tuple
    icp_up: float
    icp_down: float
    capacitance: float
    reset_overlap: float
    static_offset: float
    window: float
    preset_level: float
    search_level: float
    preset_time_constant: float
    missing_reference_step: float
    guard_time: float = None
    gear_ratio: float = None
    charge: ChargeTable = None
    source: str = ""
    memory: float = 0.0
    start_share: tuple = ()

    @classmethod
    def from_mapping(cls, mapping):
        """Parameters from a plain mapping (as in tests/cases/model_*.json); ValueError on a bad entry."""
        if not isinstance(mapping, dict):
            raise ValueError("parameters must be a mapping")
        unknown = set(mapping) - set(SCALARS) - {"bands", "source", "gear_ratio", "charge", "memory", "start_share"}
        if unknown:
            raise ValueError(f"unknown parameters {sorted(unknown)}")
        values = {name: _number(mapping, name) for name in SCALARS}
        if "bands" not in mapping:
            raise ValueError("parameter bands is missing")
        bands = mapping["bands"]
        if not isinstance(bands, (list, tuple)) or len(bands) != BANDS:
            raise ValueError(f"bands must hold {BANDS} curves")
        source = mapping.get("source", "")
        if not isinstance(source, str):
            raise ValueError("source must be text")
        if ("charge" in mapping) == ("gear_ratio" in mapping):
            raise ValueError("give either a measured charge table or a gear_ratio, not both or neither")
        if "charge" in mapping:
            values["charge"] = ChargeTable.from_mapping(mapping["charge"])
        else:
            values["gear_ratio"] = _number(mapping, "gear_ratio")
        if "memory" in mapping:
            values["memory"] = _number(mapping, "memory")
        if "start_share" in mapping:
            values["start_share"] = tuple(_numbers(mapping["start_share"], "start_share").tolist())
        curves = tuple(Curve.from_mapping(band, index) for index, band in enumerate(bands))
        return cls(bands=curves, source=source, **values)

    def to_mapping(self):
        mapping = {name: getattr(self, name) for name in SCALARS if getattr(self, name) is not None}
        mapping["bands"] = [curve.to_mapping() for curve in self.bands]
        if self.charge is None:
            mapping["gear_ratio"] = self.gear_ratio
        else:
            mapping["charge"] = self.charge.to_mapping()
        if self.source:
            mapping["source"] = self.source
        if self.memory:
            mapping["memory"] = self.memory
        if self.start_share:
            mapping["start_share"] = list(self.start_share)
        return mapping

    def delay(self, vc, band, prior=0.0):
        """128 tD (s) of a launch whose prior error (the 128th edge before it against its reference) is prior."""
        return self.bands[band].at(vc) + self.memory * prior

    def steady_error(self, vc, band, period):
        """The error that launches period apart settle to at a held vc: e = 128 tD(vc, band, e) - period."""
        return (self.bands[band].at(vc) - period) / (1 - self.memory)

    def gain(self, vc, band):
        """K = d(128 tD)/d(vc) (s/V)."""
        return self.bands[band].gain(vc)

    def pump_skew(self):
        """Shift of the 128th edge at the PFD that puts the straight-form pump's zero net charge at
        static_offset."""
        up, down, overlap = self.icp_up, self.icp_down, self.reset_overlap
        balance = (up - down) * overlap / down if up >= down else (up - down) * overlap / up
        return balance - self.static_offset

    def gear_factor(self, gear, vc=None):
        """g: the factor on the pump's DC current with the gear on, 1 with it off; a measured table's is the
        ratio of its up currents at vc."""
        if not gear:
            return 1.0
        if self.charge is None:
            return self.gear_ratio
        return self.charge.currents(vc, True)[0] / self.charge.currents(vc, False)[0]

    def currents(self, gear=False, vc=None):
        """DC up and down currents (A) in the gear."""
        if self.charge is None:
            factor = self.gear_factor(gear)
            return factor * self.icp_up, factor * self.icp_down
        return self.charge.currents(vc, gear)

    def pump_charge(self, error, gear=False, vc=None):
        """Net charge into vc of one PFD pair whose 128th edge is error late (C): the measured table at vc, or
        the straight form g (icp_up (max(-e', 0) + overlap) - icp_down (max(e', 0) + overlap)), e' = error +
        pump_skew()."""
        if self.charge is not None:
            return self.charge.at(error, vc, gear)
        seen = error + self.pump_skew()
        return self.gear_factor(gear) * (
            self.icp_up * (max(-seen, 0.0) + self.reset_overlap)
            - self.icp_down * (max(seen, 0.0) + self.reset_overlap)
        )

    def pump_zero(self, vc=None, gear=False):
        """Error at which a pair leaves no net charge (s)."""
        return self.static_offset if self.charge is None else self.charge.zero(vc, gear)

    def pump_slope(self, gear=False, vc=None):
        """-d(charge)/d(error) at the zero of the pump charge (A) in the gear."""
        if self.charge is None:
            return self.gear_factor(gear) * min(self.icp_up, self.icp_down)
        return self.charge.slope(vc, gear)


@dataclass
class Flags:
    early: bool = False
    late: bool = False
    ref_seen: bool = False
    fb_seen: bool = False


class Loop:
    """The DLL period by period: line, PFD with arming and up guard, pump, loop_cap, lock detector.

    Period k holds the events from half a period before its reference edge k to half a period after.
    e_k = 128 tD(vc_k-1, band) - T - (phase step) is the 128th edge of launch k-1 against reference edge k,
    positive when the 128th edge is late. UP (set by the 128th edge) raises vc and lengthens the delay,
    DN (set by the reference) lowers it; both run reset_overlap past the later edge. The PFD sees the
    128th edge shifted by pump_skew(), so a pair leaves zero charge at e = static_offset:
        Q_k = g (icp_up (max(-e', 0) + overlap) - icp_down (max(e', 0) + overlap)),  e' = e_k + skew
        vc_k = vc_k-1 + Q_k / C, then level + (vc_k - level) exp(-T / tau) under preset or search.
    g is gear_ratio while the controller's gear is high and 1 otherwise. With a measured charge table a
    completed pair's charge is the table's Q(e_k, vc) in the gear instead, and an open pulse runs on the
    table's DC currents until its pair completes. The n-th completed pair after a preset takes
    start_share[n] of that charge.
    Linearised, e_k+1 = (1 - beta) e_k with beta = K q / C, q the pump's slope at its zero, and with the
    line's memory m e_k+1 = (1 - beta + m) e_k - m e_k-1.
    A launch is refused while the line still holds the last one (120 tD > T, when the lap counter's
    launched flag clears); the PFD is armed 40 tD after an accepted launch (c = 2), takes one 128th edge
    and one reference edge, and is held reset while cp_en is low or line_reset is high. An UP pulse
    longer than guard_time moves vc by g missing_reference_step in all and holds the pump off until cp_en
    rises again; guard_trips counts these trips. The detector pairs the nearest edges within half a period.
    A launch made with vc under dies_below (None: every launch lives) arms the PFD and dies in the line,
    so its 128th edge never comes.
    A launch's 128 tD takes the line's memory times the pair the detector saw in its period; the first
    period's launch takes prior_error when it has no pair, and any other launch without a pair takes none.
    After each period, error is 128 tD - T for the launch just made, paired_error the pair the
    detector saw in the period (nan if none).
    """

    def __init__(self, parameters, vc=0.0, band=0, pump_sign=1, dies_below=None, prior_error=math.nan):
        if parameters.guard_time is None:
            raise ValueError("the loop needs the measured up guard time (guard_time)")
        self.parameters = parameters
        self.pump_sign = pump_sign
        self.dies_below = dies_below
        self.vc = float(vc)
        self.band = _band(band)
        self.index = 0
        self.phase = 0.0
        self.window_end = -parameters.period / 2
        self.edges = []
        self.busy_until = -math.inf
        self.arms = []
        self.armed = False
        self.up_since = None
        self.down_since = None
        self.up_charge = 0.0
        self.pair_charge = 0.0
        self.edge_times = {}
        self.accrued = -math.inf
        self.guard = False
        self.guard_trips = 0
        self.cp_en = False
        self.gear = False
        self.first = None
        self.paired_error = math.nan
        self.prior_error = float(prior_error)
        self.start_pairs = len(parameters.start_share)
        self.error = parameters.delay(self.vc, self.band) - parameters.period

    def period(self, band, preset, search, cp_en, line_reset, reference=True, feedback=True, phase_step=0.0,
               gear=False):
        """Run one reference period; returns the lock detector's flags for it."""
        parameters = self.parameters
        period = parameters.period
        preset, search, cp_en, line_reset = bool(preset), bool(search), bool(cp_en), bool(line_reset)
        self.gear = bool(gear)
        if preset and search:
            raise ValueError("preset and search are high together")
        if not math.isfinite(phase_step) or abs(phase_step) >= period / 2:
            raise ValueError("a phase step must be finite and under half a period")
        self.band = _band(band)
        self.phase += phase_step
        reference_time = self.index * period + self.phase
        end = reference_time + period / 2
        charge = 0.0
        if cp_en and not self.cp_en:
            self.guard = False
        self.cp_en = cp_en
        if not cp_en or line_reset:
            self._reset_pfd()
            self.arms.clear()
        if line_reset:
            self.edges.clear()
            self.busy_until = -math.inf
        events = [(time, "arm") for time in self.arms if time < end]
        self.arms = [time for time in self.arms if time >= end]
        for time in [time for time in self.edges if time < end]:
            self.edges.remove(time)
            if feedback:
                events.append((time, "fb"))
        if reference:
            events.append((reference_time, "ref"))
        events.sort()
        flags = Flags(ref_seen=reference, fb_seen=any(kind == "fb" for _, kind in events))
        self.paired_error = math.nan
        for time, kind in events:
            charge += self._guard_until(time)
            charge += self._pfd(time, kind)
            self._detector(time, kind, flags)
        charge += self._guard_until(end)
        charge += self._accrue(end)
        if self.first is not None and end - self.first[1] > period / 2:
            self.first = None
        self.vc += self.pump_sign * charge / parameters.capacitance
        if preset:
            self.start_pairs = 0
        if preset or search:
            level = parameters.preset_level if preset else parameters.search_level
            self.vc = level + (self.vc - level) * math.exp(-period / parameters.preset_time_constant)
        self.vc = min(max(self.vc, 0.0), SUPPLY)
        prior = self.paired_error if math.isfinite(self.paired_error) else (
            self.prior_error if self.index == 0 and math.isfinite(self.prior_error) else 0.0)
        if reference and not line_reset and reference_time >= self.busy_until:
            delay = parameters.delay(self.vc, self.band, prior)
            if self.dies_below is None or self.vc >= self.dies_below:
                self.edges.append(reference_time + delay)
            self.busy_until = reference_time + delay * CLEAR_TAPS / TAPS
            arm = reference_time + delay * ARM_TAPS / TAPS
            if cp_en and not self.guard:
                if arm < end:
                    self.armed = True
                else:
                    self.arms.append(arm)
        self.error = parameters.delay(self.vc, self.band, prior) - period
        self.window_end = end
        self.index += 1
        return flags

    def _held(self):
        return not self.cp_en or self.guard

    def _reset_pfd(self):
        self.armed = False
        self.up_since = None
        self.down_since = None
        self.up_charge = 0.0
        self.pair_charge = 0.0
        self.edge_times = {}

    def _accrue(self, time):
        up, down = self.parameters.currents(self.gear, self.vc)
        charge = 0.0
        if self.up_since is not None:
            span = time - max(self.up_since, self.accrued)
            charge += up * max(span, 0.0)
            self.up_charge += up * max(span, 0.0)
        if self.down_since is not None:
            charge -= down * max(time - max(self.down_since, self.accrued), 0.0)
        self.accrued = max(self.accrued, time)
        self.pair_charge += charge
        return charge

    def _guard_until(self, time):
        if self.up_since is None or self.down_since is not None:
            return 0.0
        trip = self.up_since + self.parameters.guard_time
        if time < trip:
            return 0.0
        charge = self._accrue(trip)
        parameters = self.parameters
        charge += (parameters.gear_factor(self.gear, self.vc) * parameters.missing_reference_step
                   * parameters.capacitance - self.up_charge)
        self._reset_pfd()
        self.arms.clear()
        self.guard = True
        self.guard_trips += 1
        return charge

    def _pfd(self, time, kind):
        if self._held():
            return 0.0
        if kind == "arm":
            self.armed = True
            return 0.0
        if not self.armed:
            return 0.0
        charge = 0.0
        parameters = self.parameters
        skew = parameters.pump_skew() if parameters.charge is None else 0.0
        if kind == "fb" and self.up_since is None:
            charge += self._accrue(time)
            self.up_since = time + max(skew, 0.0)
            self.up_charge = 0.0
            self.edge_times[kind] = time
        if kind == "ref" and self.down_since is None:
            charge += self._accrue(time)
            self.down_since = time + max(-skew, 0.0)
            self.edge_times[kind] = time
        if self.up_since is not None and self.down_since is not None:
            charge += self._accrue(max(self.up_since, self.down_since) + parameters.reset_overlap)
            if parameters.charge is not None:
                # a measured pair's charge replaces what its DC currents accrued
                error = self.edge_times["fb"] - self.edge_times["ref"]
                share = 1.0
                if self.start_pairs < len(parameters.start_share):
                    share = parameters.start_share[self.start_pairs]
                    self.start_pairs += 1
                charge += share * parameters.pump_charge(error, self.gear, self.vc) - self.pair_charge
            self._reset_pfd()
        return charge

    def _detector(self, time, kind, flags):
        if kind == "arm":
            return
        if self.first is not None and time - self.first[1] > self.parameters.period / 2:
            self.first = None
        if self.first is None:
            self.first = (kind, time)
            return
        if self.first[0] == kind:
            return
        error = time - self.first[1] if kind == "fb" else self.first[1] - time
        self.paired_error = error
        flags.early |= error < -self.parameters.window
        flags.late |= error > self.parameters.window
        self.first = None


def _band(band):
    if isinstance(band, (bool, str)) or (isinstance(band, float) and not band.is_integer()):
        raise ValueError(f"band must be 0 to {BANDS - 1}")
    value = int(band)
    if not 0 <= value < BANDS:
        raise ValueError(f"band must be 0 to {BANDS - 1}")
    return value


CYCLE = 50e-9
RESET_SYNC_CYCLES = 2
PRESET_CYCLES = 2
SEARCH_CYCLES = 2
OBSERVE_CYCLES = 1
SYNC_STAGES = 2
LOCK_COUNT = 4
ACQUIRE_TIMEOUT = 40
RESTARTS = 3
LOSS_WINDOW = 4
LOSS_COUNT = 2
REF_LOST_CYCLES = 1
REARM_SAMPLES = 3
TRIAL_CYCLES = OBSERVE_CYCLES + 1
FIRST_RESULT = TRIAL_CYCLES - 1 + SYNC_STAGES
SECOND_RESULT = FIRST_RESULT + TRIAL_CYCLES
THIRD_RESULT = SYNC_STAGES - 1
SLOTS = OBSERVE_CYCLES + 1
SAMPLE_SLOT = (OBSERVE_CYCLES + SYNC_STAGES) % SLOTS
RESET, CALIBRATE, ACQUIRE, LOCKED, HOLD, FAIL = range(6)
STATE_NAMES = ("RESET", "CALIBRATE", "ACQUIRE", "LOCKED", "HOLD", "FAIL")
RUN, SEARCH, PRESET = range(3)


@dataclass
class Outputs:
    state: int = RESET
    band: int = 0
    preset: bool = True
    search: bool = False
    cp_en: bool = False
    gear: bool = False
    line_reset: bool = True
    flag_clr: bool = True
    locked: bool = False
    cal_fail: bool = False


class Controller:
    """dll_ctrl's sequence (Revision 2 as built in rtl/dll_ctrl.sv), one call of clock() per 20 MHz edge.

    clock() takes the lock detector's sticky flags as they stand at the edge; they pass SYNC_STAGES flops,
    so a decision uses the flags of two edges before. rst_n is released before the first edge and passes a
    RESET_SYNC_CYCLES flop chain, so RESET is left at the third edge. Steps within a state: SEARCH (the
    search level for SEARCH_CYCLES at CALIBRATE entry), RUN, PRESET (the preset level and line_reset for
    PRESET_CYCLES, after the band search and after a lost feedback edge).
    A band trial is TRIAL_CYCLES long: band, line_reset and flag_clr in its first cycle, flags gathering in
    the next. The binary search runs its trials back to back without waiting for their flags to pass the
    synchronisers: band 2 in RUN cycles 0 and 1, band 1 in cycles 2 and 3, then band 3 if band 2's flags
    (at the edge that ends cycle FIRST_RESULT) were early and not late, else band 0. Band 1's flags (the
    edge that ends cycle SECOND_RESULT) pick band 1 over band 0, and the preset starts at that edge. The
    third trial's flags (the edge that ends preset cycle THIRD_RESULT) then pick band 3 or 2, or band 0 or
    FAIL, while line_reset holds the line empty. So every search takes 3 TRIAL_CYCLES and a preset.
    cp_en is high from the ACQUIRE entry after a preset and one cycle after any other ACQUIRE entry. In
    ACQUIRE, LOCKED and HOLD flag_clr comes every SLOTS cycles from the ACQUIRE entry, and a sample is taken
    every SLOTS cycles from the edge that ends entry + OBSERVE_CYCLES + SYNC_STAGES.
    REARM_SAMPLES early or late samples in a row in ACQUIRE drop cp_en for one cycle (the PFD's up guard).
    The time-out counts ACQUIRE_TIMEOUT cycles from the entry to ACQUIRE; a relaunch inside ACQUIRE does not
    restart it. gear is high from each entry to ACQUIRE until LOCKED.
    """

    def __init__(self):
        self.reset_chain = 0
        self.outputs = Outputs()
        self.state = RESET
        self.step = RUN
        self.timer = 0
        self.acquire_time = 0
        self.slot = 0
        self.primed = False
        self.clean = 0
        self.streak = 0
        self.history = []
        self.ref_low = 0
        self.restarts = 0
        self.band = 0
        self.enable = True
        self.loss_of_lock = False
        self.loss_of_ref = False
        self.chains = {name: [False] * SYNC_STAGES for name in ("early", "late", "ref_seen", "fb_seen")}

    def clock(self, early, late, ref_seen, fb_seen, enable=None, restart=False):
        """One rising edge of clk; returns the outputs for the cycle that follows."""
        if self.reset_chain < RESET_SYNC_CYCLES:
            self.reset_chain += 1
            return self.outputs
        early_s, late_s, ref_s, fb_s = (self.chains[name][-1] for name in ("early", "late", "ref_seen", "fb_seen"))
        for name, value in (("early", early), ("late", late), ("ref_seen", ref_seen), ("fb_seen", fb_seen)):
            self.chains[name] = [bool(value)] + self.chains[name][:-1]
        enable = self.enable if enable is None else bool(enable)
        state, step, band = self.state, self.step, self.band
        state_next, step_next, band_next = state, step, band
        timer = self.timer + 1
        acquire_time = self.acquire_time + 1
        slot = (self.slot + 1) % SLOTS
        primed = self.primed or self.slot == SLOTS - 1
        clean, streak, history, ref_low, restarts = self.clean, self.streak, self.history, self.ref_low, self.restarts
        sample = self.primed and self.slot == SAMPLE_SLOT
        enter_calibrate = enter_acquire = enter_locked = relaunch = lost = ref_lost = rearm = False
        if state == RESET:
            enter_calibrate = True
        elif state == CALIBRATE:
            if step == SEARCH:
                if self.timer == SEARCH_CYCLES - 1:
                    step_next, timer = RUN, 0
            elif step == PRESET:
                # the third trial's flags arrive while the line is held empty for the preset
                if self.timer == THIRD_RESULT and band == 3:
                    band_next = 3 if early_s else 2
                elif self.timer == THIRD_RESULT and band == 0 and not early_s:
                    state_next, step_next = FAIL, RUN
                enter_acquire = state_next != FAIL and self.timer == PRESET_CYCLES - 1
            elif self.timer == TRIAL_CYCLES - 1:
                band_next = 1
            elif self.timer == FIRST_RESULT:
                band_next = 3 if early_s and not late_s else 0
            elif self.timer == SECOND_RESULT:
                step_next, timer = PRESET, 0
                if band == 0 and early_s:
                    band_next = 1
        elif state in (ACQUIRE, LOCKED):
            if step == PRESET:
                enter_acquire = self.timer == PRESET_CYCLES - 1
            else:
                if sample:
                    ref_low = 0 if ref_s else self.ref_low + 1
                    ref_lost = ref_low >= REF_LOST_CYCLES
                    history = (self.history + [early_s or late_s])[-LOSS_WINDOW:]
                    clean = 0 if early_s or late_s or not ref_s else self.clean + 1
                    if ref_lost:
                        state_next = HOLD
                    elif ref_s and not fb_s:
                        relaunch = True
                    elif state == ACQUIRE:
                        if clean == LOCK_COUNT:
                            enter_locked = True
                        elif early_s or late_s:
                            rearm = self.streak == REARM_SAMPLES - 1
                            streak = 0 if rearm else self.streak + 1
                        elif ref_s:
                            streak = 0
                    else:
                        lost = sum(history) >= LOSS_COUNT
                enter_acquire = lost
                if relaunch:
                    state_next, step_next, timer = ACQUIRE, PRESET, 0
            if state == ACQUIRE and not (ref_lost or enter_locked) and self.acquire_time == ACQUIRE_TIMEOUT - 1:
                if self.restarts == RESTARTS - 1:
                    state_next, step_next = FAIL, RUN
                else:
                    restarts = self.restarts + 1
                    enter_calibrate = True
        elif state == HOLD:
            if sample and ref_s:
                ref_low = 0
                enter_acquire = True
        if restart:
            restarts = 0
            enter_calibrate = True
        if enter_calibrate:
            state_next, step_next, timer, band_next, ref_low = CALIBRATE, SEARCH, 0, 2, 0
        elif enter_acquire:
            state_next, step_next, timer, slot, primed, clean, streak = ACQUIRE, RUN, 0, 0, False, 0, 0
        elif enter_locked:
            state_next, history, restarts = LOCKED, [], 0
        if not enable:
            state_next, step_next, timer, band_next, restarts, ref_low = RESET, RUN, 0, 0, 0, 0
        observing = (state_next == ACQUIRE and step_next == RUN) or state_next in (LOCKED, HOLD)
        if not observing:
            slot, primed = 0, False
        if state_next == ACQUIRE and state != ACQUIRE:
            acquire_time = 0
        self.loss_of_ref |= state != HOLD and state_next == HOLD
        self.loss_of_lock |= lost
        self.state, self.step, self.band, self.timer, self.slot, self.primed = (
            state_next, step_next, band_next, timer, slot, primed)
        self.acquire_time = acquire_time
        self.clean, self.streak, self.history, self.ref_low, self.restarts = clean, streak, history, ref_low, restarts
        self.enable = enable
        self.outputs = Outputs(
            state=state_next,
            band=band_next,
            preset=state_next in (RESET, FAIL) or step_next == PRESET,
            search=state_next == CALIBRATE and step_next != PRESET,
            cp_en=state_next == LOCKED
            or (state_next == ACQUIRE and step_next == RUN and (timer != 0 or step == PRESET) and not rearm),
            gear=state_next == ACQUIRE,
            line_reset=state_next == RESET or step_next == PRESET
            or (state_next == CALIBRATE and step_next == RUN and timer % TRIAL_CYCLES == 0),
            flag_clr=state_next == RESET or (state_next == CALIBRATE and step_next == RUN and timer % TRIAL_CYCLES == 0)
            or (observing and slot == 0),
            locked=state_next == LOCKED,
            cal_fail=state_next == FAIL,
        )
        return self.outputs


LOCK_BAND = 31e-12


@dataclass
class Record:
    time: np.ndarray
    error: np.ndarray
    vc: np.ndarray
    state: np.ndarray
    band: np.ndarray
    guard_trips: int = 0


@dataclass
class LockTime:
    time: float
    band: object
    locked_at: float
    cal_fail: bool
    guard_trips: int = 0


def cold_start(parameters, duration=4e-6, pump_sign=1, until_state=None):
    """Controller and loop from rst_n release with vc at 0 V; one row per reference period."""
    loop = Loop(parameters, vc=0.0, band=0, pump_sign=pump_sign)
    controller = Controller()
    outputs = controller.outputs
    sticky = Flags()
    rows = []
    periods = int(round(duration / parameters.period))
    cycle = 0
    for index in range(periods):
        time = index * parameters.period
        while time >= (cycle + 1) * CYCLE * (1 - 1e-12):
            outputs = controller.clock(sticky.early, sticky.late, sticky.ref_seen, sticky.fb_seen)
            cycle += 1
            if outputs.flag_clr:
                sticky = Flags()
        flags = loop.period(outputs.band, outputs.preset, outputs.search, outputs.cp_en, outputs.line_reset,
                            gear=outputs.gear)
        if outputs.flag_clr:
            sticky = Flags()
        else:
            sticky = Flags(sticky.early or flags.early, sticky.late or flags.late,
                           sticky.ref_seen or flags.ref_seen, sticky.fb_seen or flags.fb_seen)
        rows.append((time, loop.paired_error, loop.vc, outputs.state, outputs.band))
        if until_state is not None and outputs.state in until_state:
            break
    columns = list(zip(*rows)) if rows else [[]] * 5
    return Record(*(np.asarray(column) for column in columns), guard_trips=loop.guard_trips)


def early_controls(duration):
    """dll_ctrl's outputs for each cycle from rst_n release, as (start, Outputs), with its lock detector
    flagging early at every edge and both edges seen: the sequence it drives while a cold start's 128th edge
    is early. Up to the ACQUIRE entry the steps' timing does not hang on the flags."""
    controller = Controller()
    rows = []
    for cycle in range(int(round(duration / CYCLE))):
        rows.append((cycle * CYCLE, controller.outputs))
        controller.clock(True, False, True, True)
    return rows


def settled_at(time, error, limit=LOCK_BAND):
    """Time of the last entry into |error| <= limit after which the error stays inside, or inf."""
    inside = np.abs(np.nan_to_num(np.asarray(error, dtype=float), nan=np.inf)) <= limit
    if inside.size == 0 or not inside[-1]:
        return math.inf
    outside = np.nonzero(~inside)[0]
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def lock_time(parameters, duration=4e-6, pump_sign=1):
    """Cold start with the controller: time from rst_n release until the 128th edge stays within 31 ps
    of the reference (inf if it does not by the end of the run), the band chosen (None on cal_fail), the
    time LOCKED is first entered (inf if never), whether the run ended in cal_fail and the up guard's trips."""
    record = cold_start(parameters, duration, pump_sign)
    locked = np.nonzero(record.state == LOCKED)[0]
    chosen = record.band[np.isin(record.state, (ACQUIRE, LOCKED, HOLD))]
    cal_fail = bool(record.state.size and record.state[-1] == FAIL)
    return LockTime(
        time=settled_at(record.time, record.error),
        band=None if cal_fail or not chosen.size else int(chosen[-1]),
        locked_at=float(record.time[locked[0]]) if locked.size else math.inf,
        cal_fail=cal_fail,
        guard_trips=record.guard_trips,
    )


def chosen_band(parameters):
    """The band that the controller's band search picks, or None on cal_fail."""
    record = cold_start(parameters, duration=2e-6, until_state=(ACQUIRE, FAIL))
    if record.state.size == 0 or record.state[-1] != ACQUIRE:
        return None
    return int(record.band[-1])


LOCK_POINT_PASSES = 3


def _settling_at(parameters, error):
    """The curve's 128 tD at which launches one period apart settle to error, with the line's memory."""
    return parameters.period + error - parameters.memory * error


def lock_point(parameters, band, gear=False):
    """vc at which launches one period apart settle with 128 tD - T at the pump's zero in band (the zero at that
    vc, for a measured table)."""
    curve = parameters.bands[band]
    vc = curve.solve(_settling_at(parameters, parameters.pump_zero(parameters.search_level, gear)))
    for _ in range(LOCK_POINT_PASSES if parameters.charge is not None else 0):
        vc = None if vc is None else curve.solve(_settling_at(parameters, parameters.pump_zero(vc, gear)))
    if vc is None:
        raise ValueError(f"band {band} does not reach the lock point")
    return vc


def loop_gain(parameters, band=None, gear=False):
    """beta = K q / C per period at the lock point; q is the pump's slope at its zero there (pump_slope) in
    the gear. The line's memory is left out."""
    band = chosen_band(parameters) if band is None else band
    if band is None:
        raise ValueError("no band fits")
    vc = lock_point(parameters, band, gear)
    return parameters.gain(vc, band) * parameters.pump_slope(gear, vc) / parameters.capacitance


def response(beta, frequency, period):
    """|H| of H(z) = beta z^-1 / (1 - (1 - beta) z^-1) at z = exp(j 2 pi f T)."""
    z = np.exp(1j * 2 * np.pi * np.asarray(frequency, dtype=float) * period)
    return np.abs(beta / z / (1 - (1 - beta) / z))


def corner_frequency(beta, period):
    """-3 dB frequency of H(z) on the unit circle, found numerically (Hz); inf if none below Nyquist."""
    if not 0 < beta < 2:
        raise ValueError("beta must lie between 0 and 2 for a stable loop")
    nyquist = 0.5 / period
    gap = lambda frequency: response(beta, frequency, period) - 1 / math.sqrt(2)
    if gap(nyquist) >= 0:
        return math.inf
    return float(brentq(gap, 0.0, nyquist, xtol=1e-9, rtol=1e-12))


def bandwidth(parameters, band=None, gear=False):
    """-3 dB frequency (Hz) of the closed loop's phase transfer, linearised at the lock point of the
    chosen band: beta = K Icp / C per period and H(z) = beta z^-1 / (1 - (1 - beta) z^-1), which is the
    transfer of the model's own difference equation e_k+1 = (1 - beta) e_k, evaluated on the unit circle."""
    return corner_frequency(loop_gain(parameters, band, gear), parameters.period)


def step_response(parameters, step, periods, band=None, kind="delay", gear=False):
    """Error of the 128th edge (s) over periods, from lock, pump on (in the acquisition gear with gear).

    kind "delay": the line starts step off its lock point (vc moved as the loop bench's preset error),
    so errors[0] = static_offset + step. kind "phase": the reference phase steps by step in period 0.
    With the line's memory the start is where launches one period apart settle, so errors[0] is the same.
    """
    band = chosen_band(parameters) if band is None else band
    if band is None:
        raise ValueError("no band fits")
    zero, shift = parameters.pump_zero(lock_point(parameters, band, gear), gear), step if kind == "delay" else 0.0
    start = zero + shift
    if kind not in ("delay", "phase"):
        raise ValueError("kind is delay or phase")
    vc = parameters.bands[band].solve(parameters.period + zero + shift - parameters.memory * start)
    if vc is None:
        raise ValueError("the step leaves the band")
    loop = Loop(parameters, vc=vc, band=band, prior_error=start)
    loop.cp_en = True
    loop.period(band, False, False, True, False, gear=gear)
    errors = []
    for index in range(periods):
        loop.period(band, False, False, True, False, phase_step=step if kind == "phase" and index == 0 else 0.0,
                    gear=gear)
        errors.append(loop.paired_error)
    return np.asarray(errors)


def period_step(parameters, band, step, periods, vc=None, gear=False):
    """Error of the 128th edge (s) over periods after the reference period steps from T to T + step, from vc
    (the lock point when None) with the pump on:
        e_k = 128 tD(vc_k, band) + m e_k-1 - (T + step)
        vc_k+1 = vc_k + Q(e_k) / C
    where Q is the PFD pair's net charge (pump_charge at vc_k, in the acquisition gear with gear) and m the
    line's memory; e_-1 is the error that launches T apart settle to at the start vc (steady_error). From the
    lock point e_0 = the pump's zero - step."""
    band = _band(band)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError("periods must be a whole number of one or more")
    if not math.isfinite(step) or abs(step) >= parameters.period / 2:
        raise ValueError("a period step must be finite and under half a period")
    vc = lock_point(parameters, band, gear) if vc is None else float(vc)
    if not math.isfinite(vc) or not 0 <= vc <= SUPPLY:
        raise ValueError("the start vc must lie between the rails")
    errors = []
    error = parameters.steady_error(vc, band, parameters.period)
    for _ in range(periods):
        error = parameters.delay(vc, band, error) - (parameters.period + step)
        errors.append(error)
        vc = min(max(vc + parameters.pump_charge(error, gear, vc) / parameters.capacitance, 0.0), SUPPLY)
    return np.asarray(errors)


def period_steps(parameters, band, steps, vc=None, gear=False):
    """period_step with the reference period of period k at T + steps[k], from vc (the lock point when
    None); a constant list gives period_step's errors, the line's memory included."""
    band = _band(band)
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size < 1:
        raise ValueError("steps must be a list of one or more")
    if not np.all(np.isfinite(steps)) or np.any(np.abs(steps) >= parameters.period / 2):
        raise ValueError("each period step must be finite and under half a period")
    vc = lock_point(parameters, band) if vc is None else float(vc)
    if not math.isfinite(vc) or not 0 <= vc <= SUPPLY:
        raise ValueError("the start vc must lie between the rails")
    errors = []
    error = parameters.steady_error(vc, band, parameters.period)
    for step in steps:
        error = parameters.delay(vc, band, error) - (parameters.period + step)
        errors.append(error)
        vc = min(max(vc + parameters.pump_charge(error, gear) / parameters.capacitance, 0.0), SUPPLY)
    return np.asarray(errors)
