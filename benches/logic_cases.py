import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from modulophase import measure, model  # noqa: E402

CASES = ROOT / os.environ.get("LOGIC_CASES", "tests/cases")
CLOCK_NS = 50
OFFSET_NS = 4.5  # reference periods never meet a clock edge
LOCK_LIMIT_NS = 1500
SETTLE_NS = 20000
ACQUIRE_TIMEOUT = 40
RESET, CALIBRATE, ACQUIRE, LOCKED, HOLD, FAIL = range(6)
NAMES = ("RESET", "CALIBRATE", "ACQUIRE", "LOCKED", "HOLD", "FAIL")
CTRL, STATUS, CODE0 = 0x00, 0x04, 0x10
OUTPUTS = ("band", "preset", "search", "cp_en", "gear", "line_reset", "flag_clr", "locked", "cal_fail", "code0",
           "code_load", "prdata", "pready", "pslverr")
CONTROLS = ("band", "preset", "search", "cp_en", "gear", "line_reset", "flag_clr")


def parameters(corner, **changes):
    mapping = json.loads((CASES / f"model_{corner}.json").read_text())
    mapping.update(changes)
    mapping["period"] = round(mapping["period"] * 1e12) * 1e-12
    return model.Parameters.from_mapping(mapping)


def record(name, value):
    """A figure for the bench's output, by way of a file that benches/logic.py reads."""
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    figures = json.loads(Path(path).read_text()) if Path(path).exists() else {}
    figures[name] = value
    Path(path).write_text(json.dumps(figures))


def now():
    return get_sim_time("ns")


class Checks:
    def __init__(self, log):
        self.log = log
        self.missed = []

    def expect(self, condition, text):
        if condition:
            self.log.info("ok: %s", text)
        else:
            self.log.error("missed: %s", text)
            self.missed.append(text)

    def close(self):
        assert not self.missed, "; ".join(self.missed)


class Bench:
    """The RTL, the model stepped every reference period, and the lock detector's sticky flags."""

    def __init__(self, dut, parameters=None, vc=0.0, shadow=False, dies_below=None):
        self.dut = dut
        self.checks = Checks(dut._log)
        self.parameters = parameters
        self.loop = model.Loop(parameters, vc=vc, dies_below=dies_below) if parameters else None
        self.reference = True
        self.feedback = True
        self.step = 0.0
        self.sticky = {"early": False, "late": False, "ref_seen": False, "fb_seen": False}
        self.trace = []
        self.states = []
        self.unknown = 0
        self.model_error = None
        self.release = None
        self.shadow = shadow
        self.compared = 0
        self.clocked = []
        self.mismatches = []

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("early", "late", "ref_seen", "fb_seen", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
        cocotb.start_soon(self._watch())
        if self.loop:
            cocotb.start_soon(self._periods())
        if self.shadow:
            cocotb.start_soon(self._shadow())
        for _ in range(4):
            await RisingEdge(dut.clk)
        await Timer(5, unit="ns")
        dut.rst_n.value = 1
        self.release = now()

    def state(self):
        return int(self.dut.state.value)

    async def _watch(self):
        while True:
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ns")
            for name in OUTPUTS:
                if not getattr(self.dut, name).value.is_resolvable:
                    self.unknown += 1
            state = self.state()
            self.clocked.append((state, *(int(getattr(self.dut, name).value) for name in ("cp_en", "preset", "gear",
                                                                                          "line_reset"))))
            if not self.states or self.states[-1][1] != state:
                self.states.append((now(), state))

    async def _periods(self):
        dut = self.dut
        # whole picoseconds, since a period in nanoseconds may not be one in floating point
        period = round(self.parameters.period * 1e12)
        await Timer(OFFSET_NS, unit="ns")
        while True:
            controls = {name: int(getattr(dut, name).value) for name in CONTROLS}
            try:
                flags = self.loop.period(band=controls["band"], preset=controls["preset"], search=controls["search"],
                                         cp_en=controls["cp_en"], line_reset=controls["line_reset"],
                                         reference=self.reference, feedback=self.feedback, phase_step=self.step,
                                         gear=controls["gear"])
            except ValueError as error:
                self.model_error = str(error)
                dut._log.error("model: %s", error)
                return
            self.step = 0.0
            for name in self.sticky:
                self.sticky[name] = False if controls["flag_clr"] else self.sticky[name] or getattr(flags, name)
                getattr(dut, name).value = int(self.sticky[name])
            self.trace.append({"time": now(), "vc": self.loop.vc, "error": self.loop.error, "state": self.state(),
                               "flags": flags, **controls})
            await Timer(period, unit="ps")

    async def _shadow(self):
        """model.Controller clocked beside the RTL with the same flags; its outputs must agree every cycle."""
        dut = self.dut
        controller = model.Controller()
        names = ("band", "preset", "search", "cp_en", "gear", "line_reset", "flag_clr", "locked", "cal_fail")
        while True:
            await RisingEdge(dut.clk)
            if self.release is None:
                continue
            flags = [bool(int(getattr(dut, name).value)) for name in ("early", "late", "ref_seen", "fb_seen")]
            enable, restart = None, False
            if (int(dut.psel.value) and int(dut.penable.value) and int(dut.pwrite.value)
                    and int(dut.paddr.value) == CTRL):
                data = int(dut.pwdata.value)
                enable, restart = bool(data & 1), bool(data & 2)
            outputs = controller.clock(*flags, enable=enable, restart=restart)
            await Timer(1, unit="ns")
            rtl = {name: int(getattr(dut, name).value) for name in names}
            rtl["state"] = self.state()
            shadow = {name: int(getattr(outputs, name)) for name in rtl}
            self.compared += 1
            if rtl != shadow:
                self.mismatches.append((now(), {name: (rtl[name], shadow[name]) for name in rtl
                                                if rtl[name] != shadow[name]}))

    async def until(self, condition, limit_ns):
        """Waits for condition on clock edges; returns the time it took, or None."""
        start = now()
        while now() - start < limit_ns:
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ns")
            if condition():
                return now() - start
        return None

    async def drop_reference(self, duration_ns):
        """No reference edge for this long, then the reference again."""
        self.reference = False
        await Timer(duration_ns, unit="ns")
        self.reference = True

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")

    async def apb(self, address, data=None):
        """One APB transfer; returns (prdata, pslverr, pready) of its access phase."""
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        dut.penable.value = 1
        await Timer(20, unit="ns")
        result = (int(dut.prdata.value), int(dut.pslverr.value), int(dut.pready.value))
        await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return result

    def visits(self, state, since=0.0):
        return sum(1 for time, entered in self.states if entered == state and time >= since)

    def locked_error(self):
        return abs(self.loop.error)

    def entries(self):
        """ACQUIRE entries from LOCKED or HOLD without a preset: cp_en in the entry cycle and the next."""
        rows = self.clocked
        return [(rows[index][1], rows[index + 1][1]) for index in range(1, len(rows) - 1)
                if rows[index][0] == ACQUIRE and rows[index - 1][0] in (LOCKED, HOLD) and not rows[index][2]]

    def acquire_spells(self):
        """Lengths in cycles of the runs of clock edges in ACQUIRE, and the relaunches (line_reset) in each."""
        return measure.state_runs([row[0] for row in self.clocked], [row[4] for row in self.clocked], ACQUIRE)

    def finish(self):
        entries = self.entries()
        self.checks.expect(all(entry == (0, 1) for entry in entries),
                           f"cp_en low for exactly one cycle at each ACQUIRE entry from LOCKED or HOLD {entries}")
        wrong = sum(1 for state, _, _, gear, _ in self.clocked if gear != (state == ACQUIRE))
        self.checks.expect(wrong == 0, f"gear high in ACQUIRE and low in every other state ({wrong} cycles differ)")
        unset = sum(1 for state, _, preset, _, line_reset in self.clocked
                    if state == ACQUIRE and line_reset and not preset)
        self.checks.expect(unset == 0, f"every relaunch presets vc ({unset} line_reset cycles in ACQUIRE without)")
        longest = max((length for length, _ in self.acquire_spells()), default=0)
        self.checks.expect(longest <= ACQUIRE_TIMEOUT,
                           f"at most {ACQUIRE_TIMEOUT} cycles in ACQUIRE from each entry (longest {longest})")
        self.checks.expect(self.model_error is None, f"the model ran every period ({self.model_error})")
        self.checks.expect(self.unknown == 0, f"outputs known at every clock ({self.unknown} unknown)")
        self.checks.expect(all(not (row["preset"] and row["search"]) for row in self.trace),
                           "preset and search never high together")
        self.checks.close()

    async def lock(self, limit_ns=SETTLE_NS):
        await self.start()
        took = await self.until(lambda: self.state() == LOCKED, limit_ns)
        if took is None:
            self.checks.expect(False, f"LOCKED within {limit_ns / 1000:.1f} us of release")
            self.finish()
        await self.cycles(20)
        return now() - self.release


def expected_band(parameters):
    """The slowest band whose 128th edge is early beyond the window at the search level."""
    chosen = None
    for band in range(4):
        if parameters.delay(parameters.search_level, band) - parameters.period < -parameters.window:
            chosen = band
    return chosen


async def cold_start(dut, corner):
    parameters_ = parameters(corner)
    bench = Bench(dut, parameters_)
    await bench.start()
    took = await bench.until(lambda: bench.state() in (LOCKED, FAIL), SETTLE_NS)
    checks = bench.checks
    final = NAMES[bench.state()]
    band = expected_band(parameters_)
    if band is None:
        fastest = parameters_.delay(parameters_.search_level, 0)
        checks.expect(False, f"{corner}: a band fits; band 0 at the search level gives {fastest * 1e9:.3f} ns "
                      f"against T = {parameters_.period * 1e9:.3f} ns, so the line cannot lock")
        checks.expect(final == "FAIL", f"{corner}: the logic ends in cal_fail as it must ({final})")
        bench.finish()
    if bench.state() != LOCKED:
        took = None
    checks.expect(took is not None, f"{corner}: reaches LOCKED ({final} after {now() - bench.release:.0f} ns)")
    checks.expect(took is not None and took <= LOCK_LIMIT_NS,
                  f"{corner}: LOCKED within {LOCK_LIMIT_NS} ns of release (took {took} ns)")
    checks.expect(int(dut.band.value) == band, f"{corner}: band {int(dut.band.value)} chosen, {band} expected")
    checks.expect(bench.visits(CALIBRATE) == 1, f"{corner}: one calibration ({bench.visits(CALIBRATE)})")
    if took is None:
        bench.finish()
    record(f"lock_time_{corner}_ns", took)
    checks.expect(bench.locked_error() < parameters_.window,
                  f"{corner}: model error {bench.loop.error * 1e12:.1f} ps inside the window at LOCKED")
    phases = {NAMES[state]: time - bench.release for time, state in bench.states}
    dut._log.info("%s: LOCKED after %s ns, band %d, vc %.3f V, error %.1f ps; entries %s", corner, took,
                  int(dut.band.value), bench.loop.vc, bench.loop.error * 1e12, phases)
    await bench.cycles(40)
    checks.expect(bench.state() == LOCKED and bench.visits(ACQUIRE) == 1, f"{corner}: stays LOCKED for 2 us")
    bench.finish()


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start(dut, "ff")


@cocotb.test()
async def reference_too_fast(dut):
    base = parameters("tt")
    period = 0.9 * base.bands[0].delay.min()
    bench = Bench(dut, parameters("tt", period=period))
    period = bench.parameters.period
    error = base.delay(base.search_level, 0) - period
    dut._log.info("band 0 at the search level is %.2f ns late against T = %.3f ns", error * 1e9, period * 1e9)
    await bench.start()
    took = await bench.until(lambda: bench.state() == FAIL, 10000)
    checks = bench.checks
    checks.expect(error < period / 2, f"band 0 late by {error * 1e9:.2f} ns, under T/2, so the flags hold")
    checks.expect(took is not None, f"T = {period * 1e9:.3f} ns, under band 0's fastest: FAIL reached ({took} ns)")
    checks.expect(int(dut.cal_fail.value) == 1, "cal_fail output high")
    checks.expect(bench.visits(ACQUIRE) == 0, "no band chosen, ACQUIRE never entered")
    bands = [row["band"] for row in bench.trace if row["search"]]
    order = [band for index, band in enumerate(bands) if index == 0 or bands[index - 1] != band]
    checks.expect(order == [2, 1, 0], f"trials 2, 1, 0 ({order})")
    read, error, _ = await bench.apb(STATUS)
    checks.expect(not error and read & 0x8 and (read >> 8) & 7 == FAIL, f"STATUS shows cal_fail and FAIL ({read:#x})")
    checks.expect(int(dut.cp_en.value) == 0 and int(dut.preset.value) == 1, "FAIL holds cp_en low and preset high")
    bench.finish()


@cocotb.test()
async def reference_too_slow(dut):
    base = parameters("tt")
    slowest = max(curve.delay.max() for curve in base.bands)
    aliased = 2 * min(base.delay(base.search_level, band) for band in (2, 3))
    bench = Bench(dut, parameters("tt", period=(slowest + aliased) / 2))
    period = bench.parameters.period
    checks = bench.checks
    checks.expect(slowest < period - base.window and period < aliased,
                  f"T = {period * 1e9:.3f} ns: over band 3's slowest {slowest * 1e9:.3f} ns, and the trials' error "
                  f"under T/2")
    await bench.start()
    took = await bench.until(lambda: bench.state() == FAIL, 30000)
    checks.expect(took is not None, f"T = {period * 1e9:.3f} ns, over band 3's slowest: FAIL reached ({took} ns)")
    checks.expect(int(dut.cal_fail.value) == 1, "cal_fail output high")
    checks.expect(bench.visits(CALIBRATE) == 3 and bench.visits(ACQUIRE) == 3,
                  f"three calibrations and acquisitions ({bench.visits(CALIBRATE)}, {bench.visits(ACQUIRE)})")
    checks.expect(bench.visits(LOCKED) == 0, "never LOCKED")
    checks.expect(int(dut.band.value) == 3, f"band 3 chosen ({int(dut.band.value)})")
    bench.finish()


def search_period(base, chosen):
    """A reference period that puts band chosen early beyond the window at the search level and the next band
    not; None for a period at which band 0 is late there by more than the window."""
    delays = [base.delay(base.search_level, band) for band in range(4)]
    if chosen is None:
        return delays[0] - 2 * base.window - 60e-12
    slower = delays[chosen + 1] if chosen < 3 else 2 * delays[3] - delays[2]
    return (delays[chosen] + slower) / 2 + base.window


async def band_search(dut, chosen):
    """The binary search on the tt set with the reference period moved so that band chosen is the one to pick:
    three trials back to back (band 2, band 1, then band 3 or 0), the choice, and ACQUIRE or cal_fail ten
    cycles after the CALIBRATE entry; model.Controller must agree with the RTL in every cycle."""
    base = parameters("tt")
    bench = Bench(dut, parameters("tt", period=search_period(base, chosen)), shadow=True)
    period = bench.parameters.period
    checks = bench.checks
    await bench.start()
    entered = await bench.until(lambda: bench.state() == CALIBRATE, 1000)
    start = now()
    ended = await bench.until(lambda: bench.state() in (ACQUIRE, FAIL), 2000)
    took = now() - start
    searched = [row["band"] for row in bench.trace if row["search"]]
    order = [band for index, band in enumerate(searched) if index == 0 or searched[index - 1] != band]
    early = [band for band in range(4) if base.delay(base.search_level, band) - period < -base.window]
    expected = early[-1] if early else None
    checks.expect(entered is not None and ended is not None, f"T = {period * 1e9:.3f} ns: CALIBRATE, then "
                  f"{NAMES[bench.state()]}")
    checks.expect(expected == chosen, f"T = {period * 1e9:.3f} ns puts band {chosen} last among the early bands "
                  f"({early})")
    checks.expect(order == [2, 1, 3 if chosen in (2, 3) else 0], f"trials 2, 1, then {3 if chosen in (2, 3) else 0} "
                  f"({order})")
    checks.expect(abs(took - 10 * CLOCK_NS) < 1, f"search and preset take 10 cycles from the CALIBRATE entry "
                  f"({took:.0f} ns)")
    if chosen is None:
        checks.expect(bench.state() == FAIL and int(dut.cal_fail.value) == 1, "every band late: cal_fail")
        await bench.cycles(20)
        read, _, _ = await bench.apb(STATUS)
        checks.expect(read & 0x8 and (read >> 8) & 7 == FAIL, f"STATUS shows cal_fail and FAIL ({read:#x})")
        checks.expect(bench.visits(ACQUIRE) == 0 and not any(row["cp_en"] for row in bench.trace),
                      "no ACQUIRE, the pump never on")
    else:
        checks.expect(int(dut.band.value) == chosen, f"band {int(dut.band.value)} chosen, {chosen} expected")
        locked = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
        await bench.cycles(20)
        checks.expect(locked is not None and bench.state() == LOCKED and bench.visits(CALIBRATE) == 1,
                      f"band {chosen}: LOCKED after one search ({NAMES[bench.state()]})")
    moved = [row for previous, row in zip(bench.trace, bench.trace[1:])
             if row["band"] != previous["band"] and not (row["line_reset"] or previous["line_reset"])]
    checks.expect(not moved, f"the band moves only next to line_reset ({len(moved)} periods differ)")
    checks.expect(not bench.mismatches, f"model.Controller agrees with the RTL in all {bench.compared} cycles "
                  f"({len(bench.mismatches)} differ, first {bench.mismatches[:3]})")
    bench.finish()


@cocotb.test()
async def band_search_picks_band_0(dut):
    await band_search(dut, 0)


@cocotb.test()
async def band_search_picks_band_1(dut):
    await band_search(dut, 1)


@cocotb.test()
async def band_search_picks_band_2(dut):
    await band_search(dut, 2)


@cocotb.test()
async def band_search_picks_band_3(dut):
    await band_search(dut, 3)


@cocotb.test()
async def band_search_refuses_late_everywhere(dut):
    await band_search(dut, None)


@cocotb.test()
async def missing_reference_edge(dut):
    bench = Bench(dut, parameters("tt"))
    await bench.lock()
    band, mark = int(dut.band.value), now()
    await bench.drop_reference(bench.parameters.period * 1e9)
    jump = max(abs(row["vc"] - bench.trace[-3]["vc"]) for row in bench.trace[-2:])
    await bench.cycles(5)
    took = await bench.until(lambda: bench.state() == LOCKED and abs(bench.loop.error) < bench.parameters.window,
                             SETTLE_NS)
    await bench.cycles(40)
    checks = bench.checks
    checks.expect(took is not None and bench.state() == LOCKED, f"LOCKED again ({took} ns)")
    checks.expect(bench.visits(CALIBRATE, mark) == 0 and int(dut.band.value) == band, "no recalibration, same band")
    checks.expect(bench.visits(HOLD, mark) == 0, "no HOLD for one edge")
    checks.expect(bench.locked_error() < bench.parameters.window,
                  f"model error {bench.loop.error * 1e12:.1f} ps inside the window")
    dut._log.info("vc jump %.1f mV, states %s", jump * 1e3,
                  [(time, NAMES[state]) for time, state in bench.states if time >= mark])
    bench.finish()


@cocotb.test()
async def missing_edge_in_acquire(dut):
    """One reference edge lost while ACQUIRE pumps, 3, 6 and 9 cycles after its entry: the UP guard holds the
    PFD until cp_en rises again, so the logic must rearm it before the time-out."""
    bench = Bench(dut, parameters("tt"))
    checks = bench.checks
    await bench.start()
    for delay in (3, 6, 9):
        if delay != 3:
            await bench.apb(CTRL, 0x3)
        entered = await bench.until(lambda: bench.state() == ACQUIRE, SETTLE_NS)
        band, mark = int(dut.band.value), now()
        await bench.cycles(delay)
        checks.expect(bench.state() == ACQUIRE, f"still in ACQUIRE {delay} cycles after its entry")
        await bench.drop_reference(bench.parameters.period * 1e9)
        took = await bench.until(lambda: bench.state() in (LOCKED, CALIBRATE, FAIL), SETTLE_NS)
        checks.expect(entered is not None, "ACQUIRE entered")
        checks.expect(took is not None and bench.state() == LOCKED,
                      f"edge lost {delay} cycles into ACQUIRE: LOCKED without a time-out ({NAMES[bench.state()]} "
                      f"{took} ns after the edge)")
        checks.expect(bench.visits(CALIBRATE, mark) == 0 and int(dut.band.value) == band,
                      f"edge lost {delay} cycles into ACQUIRE: no recalibration, same band")
        await bench.cycles(20)
    bench.finish()


@cocotb.test()
async def reference_lost(dut):
    bench = Bench(dut, parameters("tt"))
    await bench.lock()
    band, mark = int(dut.band.value), now()
    bench.reference = False
    await Timer(1000, unit="ns")
    held = [row["vc"] for row in bench.trace if row["state"] == HOLD]
    bench.reference = True
    took = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    checks = bench.checks
    checks.expect(bench.visits(HOLD, mark) == 1, "HOLD entered")
    checks.expect(len(held) > 1 and max(held) - min(held) < 1e-6,
                  f"vc held in HOLD ({(max(held) - min(held)) * 1e3 if held else math.nan:.3f} mV)")
    checks.expect(took is not None, f"LOCKED again after the reference returns ({took} ns)")
    checks.expect(bench.visits(CALIBRATE, mark) == 0 and int(dut.band.value) == band, "no recalibration, same band")
    read, _, _ = await bench.apb(STATUS)
    checks.expect(read & 0x4, f"loss_of_ref set ({read:#x})")
    checks.expect(bench.locked_error() < bench.parameters.window,
                  f"model error {bench.loop.error * 1e12:.1f} ps inside the window")
    bench.finish()


@cocotb.test()
async def phase_step(dut):
    bench = Bench(dut, parameters("tt"))
    await bench.lock()
    band, mark = int(dut.band.value), now()
    step = 0.45 * bench.parameters.period
    bench.step = step
    lost = await bench.until(lambda: bench.state() != LOCKED, 5000)
    took = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    flagged = sum(1 for row in bench.trace if row["time"] >= mark and (row["flags"].early or row["flags"].late))
    checks = bench.checks
    checks.expect(lost is not None and bench.visits(ACQUIRE, mark) == 1,
                  f"a step of {step * 1e9:.1f} ns gives loss_of_lock and ACQUIRE ({flagged} periods flagged)")
    read, _, _ = await bench.apb(STATUS)
    checks.expect(read & 0x2, f"loss_of_lock set ({read:#x})")
    checks.expect(took is not None and bench.state() == LOCKED, "LOCKED at the end")
    checks.expect(bench.visits(CALIBRATE, mark) == 0 and int(dut.band.value) == band, "no recalibration, same band")
    bench.finish()


@cocotb.test()
async def feedback_lost(dut):
    bench = Bench(dut, parameters("tt"))
    await bench.lock()
    band, mark = int(dut.band.value), now()
    bench.feedback = False
    took = await bench.until(lambda: int(dut.line_reset.value) == 1, 2000)
    relaunch = [int(getattr(dut, name).value) for name in ("preset", "cp_en", "search", "gear")]
    await Timer(bench.parameters.period * 1e9, unit="ns")
    bench.feedback = True
    relock = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    checks = bench.checks
    checks.expect(took is not None, f"line_reset after the feedback is lost ({took} ns)")
    checks.expect(relaunch == [1, 0, 0, 1],
                  f"preset and gear high, cp_en and search low with the line_reset ({relaunch})")
    preset = [row["vc"] for row in bench.trace if row["time"] >= mark and row["preset"]]
    level = bench.parameters.preset_level
    checks.expect(preset and abs(preset[-1] - level) < 0.005,
                  f"the relaunch presets vc to {level:.2f} V ({preset[-1] if preset else math.nan:.3f} V at its end)")
    checks.expect(bench.visits(ACQUIRE, mark) >= 1, "ACQUIRE entered")
    checks.expect(relock is not None, f"LOCKED again ({relock} ns)")
    checks.expect(bench.visits(CALIBRATE, mark) == 0 and int(dut.band.value) == band, "no recalibration, same band")
    checks.expect(bench.locked_error() < bench.parameters.window,
                  f"model error {bench.loop.error * 1e12:.1f} ps inside the window")
    bench.finish()


@cocotb.test()
async def late_restart(dut):
    """The reference leaves, the held vc drifts to a late line, and the PFD must pair the right edges on return.

    The model holds vc exactly in HOLD, so the drift is set by hand: vc is moved to a line 1.1, 1.3 and 1.6
    periods long and to the top of the band while the logic is in HOLD."""
    parameters_ = parameters("tt")
    bench = Bench(dut, parameters_)
    await bench.lock()
    band, mark = int(dut.band.value), now()
    checks = bench.checks
    curve = parameters_.bands[band]
    for factor in (1.1, 1.3, 1.6, None):
        bench.reference = False
        hold = await bench.until(lambda: bench.state() == HOLD, 2000)
        late = curve.solve(parameters_.period * factor) if factor else None
        late = float(curve.vc[-1]) if late is None else late
        bench.loop.vc = late
        bench.reference = True
        await bench.until(lambda: int(dut.cp_en.value) == 1, 2000)
        start = len(bench.trace)
        entered = now()
        took = await bench.until(lambda: bench.state() in (LOCKED, CALIBRATE), SETTLE_NS)
        pumping = bench.trace[start:start + 60]
        errors = [row["error"] for row in pumping]
        rising = [row for previous, row in zip(pumping, pumping[1:])
                  if row["error"] > parameters_.window and row["vc"] > previous["vc"] + 1e-6]
        late_ns = errors[0] * 1e9 if errors else math.nan
        checks.expect(hold is not None, f"HOLD entered (line {late_ns:.2f} ns late)")
        checks.expect(errors and errors[0] > 0.05 * parameters_.period, f"line late at the restart ({late_ns:.2f} ns)")
        checks.expect(not rising, f"{late_ns:.2f} ns late: vc never rises while the line is late "
                      f"({len(rising)} periods)")
        checks.expect(took is not None and bench.state() == LOCKED,
                      f"{late_ns:.2f} ns late: LOCKED again, no time-out ({NAMES[bench.state()]} after "
                      f"{now() - entered:.0f} ns)")
        if bench.state() != LOCKED:
            break
    checks.expect(bench.visits(CALIBRATE, mark) == 0, "no recalibration")
    bench.finish()


@cocotb.test()
async def ctrl_restart(dut):
    bench = Bench(dut, parameters("tt"))
    await bench.lock()
    mark = now()
    await bench.apb(CTRL, 0x3)
    checks = bench.checks
    checks.expect(bench.state() == CALIBRATE and int(dut.search.value) == 1, "restart enters CALIBRATE")
    read, _, _ = await bench.apb(CTRL)
    checks.expect(read == 0x1, f"CTRL reads enable 1, restart 0 ({read:#x})")
    took = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    checks.expect(took is not None and bench.visits(CALIBRATE, mark) == 1, f"LOCKED after the restart ({took} ns)")
    await bench.apb(CTRL, 0x0)
    await bench.cycles(2)
    outputs = [int(getattr(dut, name).value) for name in ("preset", "line_reset", "cp_en", "band", "search")]
    checks.expect(bench.state() == RESET and outputs == [1, 1, 0, 0, 0], f"enable 0 gives RESET outputs ({outputs})")
    await bench.cycles(20)
    checks.expect(bench.state() == RESET, "RESET held while enable is 0")
    await bench.apb(CTRL, 0x1)
    took = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    checks.expect(took is not None and bench.visits(CALIBRATE, mark) == 2, f"enable 1 locks again ({took} ns)")
    bench.finish()


@cocotb.test()
async def registers(dut):
    """Register map, driven with the flags alone."""
    bench = Bench(dut)
    checks = bench.checks
    await bench.start()
    await bench.cycles(3)
    read, error, _ = await bench.apb(STATUS)
    checks.expect(not error and (read >> 8) & 7 == CALIBRATE and (read >> 4) & 3 == 2,
                  f"STATUS: CALIBRATE on band 2 ({read:#x})")
    read, error, ready = await bench.apb(CTRL)
    checks.expect(read == 1 and not error and ready, f"CTRL reads 1 after reset ({read:#x})")
    generator = random.Random(5)
    values = [generator.randrange(1 << 32) for _ in range(8)]
    load = int(dut.code_load.value)
    for index, value in enumerate(values):
        _, error, _ = await bench.apb(CODE0 + 4 * index, value)
        checks.expect(not error, f"CODE{index} write")
    checks.expect(int(dut.code_load.value) == 1 - load, "code_load toggled once by eight code writes")
    for index, value in enumerate(values):
        read, error, _ = await bench.apb(CODE0 + 4 * index)
        checks.expect(read == value & 0x7F and not error, f"CODE{index} reads {read:#x}, {value & 0x7F:#x} written")
    checks.expect(int(dut.code0.value) == values[0] & 0x7F, "code0 output follows CODE0")
    await bench.apb(CODE0, values[0])
    checks.expect(int(dut.code_load.value) == load, "code_load toggled by a write of the same value")
    await bench.apb(CODE0 + 4, 0x15)
    await bench.apb(CODE0)
    checks.expect(int(dut.code_load.value) == load, "code_load kept by CODE1 writes and reads")
    for address in (0x08, 0x0C, 0x30, 0x3C, 0x01, 0x06, 0x13):
        read, error, ready = await bench.apb(address)
        checks.expect(read == 0 and error == 1 and ready == 1, f"read of {address:#04x}: prdata 0, pslverr ({read:#x}, "
                      f"{error})")
        read, error, ready = await bench.apb(address, 0xFFFFFFFF)
        checks.expect(error == 1 and ready == 1, f"write of {address:#04x}: pslverr")
    read, _, _ = await bench.apb(CTRL)
    checks.expect(read == 1, "unmapped writes change nothing")

    # sticky bits: lock on clean flags, lose lock, lose the reference
    async def settle(state, limit):
        return await bench.until(lambda: bench.state() == state, limit)

    dut.early.value, dut.late.value, dut.ref_seen.value, dut.fb_seen.value = 1, 0, 1, 1
    await bench.apb(CTRL, 0x3)
    took = await settle(ACQUIRE, 2000)
    checks.expect(took is not None and int(dut.band.value) == 3, f"early flags choose band 3 ({took} ns)")
    dut.early.value = 0
    took = await settle(LOCKED, 2000)
    checks.expect(took is not None, f"clean flags lock ({took} ns)")
    dut.early.value = 1
    took = await settle(ACQUIRE, 2000)
    read, _, _ = await bench.apb(STATUS)
    checks.expect(took is not None and read & 0x2, f"early flags give loss_of_lock ({read:#x})")
    dut.early.value = 0
    dut.ref_seen.value = 0
    took = await settle(HOLD, 2000)
    read, _, _ = await bench.apb(STATUS)
    checks.expect(took is not None and read & 0x6 == 0x6 and (read >> 8) & 7 == HOLD,
                  f"ref_seen low gives HOLD and loss_of_ref ({read:#x})")
    await bench.apb(STATUS, 0x7F9)
    read, _, _ = await bench.apb(STATUS)
    checks.expect(read & 0x6 == 0x6, f"writing 0 to bits 1 and 2 keeps them ({read:#x})")
    await bench.apb(STATUS, 0x2)
    read, _, _ = await bench.apb(STATUS)
    checks.expect(read & 0x6 == 0x4, f"write 1 clears loss_of_lock alone ({read:#x})")
    await bench.apb(STATUS, 0x4)
    read, _, _ = await bench.apb(STATUS)
    checks.expect(read & 0x6 == 0, f"write 1 clears loss_of_ref ({read:#x})")
    dut.ref_seen.value = 1
    took = await settle(LOCKED, 3000)
    read, _, _ = await bench.apb(STATUS)
    checks.expect(took is not None and read & 0x1 and (read >> 8) & 7 == LOCKED and (read >> 4) & 3 == 3,
                  f"STATUS: locked, band 3, LOCKED ({read:#x})")
    bench.finish()


@cocotb.test()
async def controller_agreement(dut):
    """model.Controller against the RTL, cycle by cycle, through lock, a lost edge, a lost reference and CTRL."""
    bench = Bench(dut, parameters("tt"), shadow=True)
    await bench.lock()
    await bench.drop_reference(bench.parameters.period * 1e9)
    await bench.cycles(60)
    await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    await bench.drop_reference(1000)
    await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    await bench.apb(CTRL, 0x3)
    await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    await bench.apb(CTRL, 0x0)
    await bench.cycles(10)
    await bench.apb(CTRL, 0x1)
    await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    await bench.cycles(10)
    first = bench.mismatches[:3]
    bench.checks.expect(not bench.mismatches, f"model.Controller agrees with the RTL in all {bench.compared} cycles "
                        f"({len(bench.mismatches)} differ, first {first})")
    bench.finish()


@cocotb.test()
async def feedback_lost_for_good(dut):
    """The line stops returning its 128th edge while LOCKED: the relaunches must stop at the time-out, and the
    band search, which then sees no edge at all, must end in cal_fail."""
    bench = Bench(dut, parameters("tt"))
    await bench.lock()
    mark = now()
    bench.feedback = False
    took = await bench.until(lambda: bench.state() == FAIL, 5000)
    spells = bench.acquire_spells()[1:]
    checks = bench.checks
    checks.expect(took is not None, f"cal_fail within 5 us of the loss ({NAMES[bench.state()]} after "
                  f"{now() - mark:.0f} ns)")
    checks.expect(len(spells) == 1 and spells[0][1] >= 2,
                  f"one ACQUIRE stay after the loss, with relaunches in it (cycles, relaunches: {spells})")
    checks.expect(bench.visits(CALIBRATE, mark) == 1 and bench.visits(LOCKED, mark) == 0,
                  f"one new search, no LOCKED ({bench.visits(CALIBRATE, mark)} searches)")
    read, _, _ = await bench.apb(STATUS)
    checks.expect(read & 0x8 and (read >> 8) & 7 == FAIL, f"STATUS shows cal_fail and FAIL ({read:#x})")
    await bench.cycles(40)
    checks.expect(bench.state() == FAIL and not any(row["line_reset"] for row in bench.trace[-200:]),
                  "FAIL holds: no more relaunches")
    if took is not None:
        record("feedback_lost_to_cal_fail_ns", took)
    bench.finish()


@cocotb.test()
async def launch_dies_in_acquire(dut):
    """A line whose pulse dies when launched under 0.35 V: the band search at the search level sees every edge,
    but ACQUIRE starts from the preset level, each launch arms the PFD and dies, DN runs vc to the fast end, and
    every relaunch presets vc back under 0.35 V. Three time-outs must give cal_fail."""
    parameters_ = parameters("tt")
    level = (parameters_.preset_level + parameters_.search_level) / 2
    bench = Bench(dut, parameters_, dies_below=level)
    await bench.start()
    took = await bench.until(lambda: bench.state() == FAIL, 15000)
    spells = bench.acquire_spells()
    checks = bench.checks
    checks.expect(took is not None, f"cal_fail within 15 us of release ({NAMES[bench.state()]} after "
                  f"{now() - bench.release:.0f} ns)")
    checks.expect(bench.visits(CALIBRATE) == 3 and len(spells) == 3 and bench.visits(LOCKED) == 0,
                  f"three searches and three ACQUIRE stays, never LOCKED ({bench.visits(CALIBRATE)} searches, "
                  f"ACQUIRE cycles and relaunches {spells})")
    checks.expect(all(length == ACQUIRE_TIMEOUT and relaunches >= 3 for length, relaunches in spells),
                  f"each ACQUIRE stay relaunches and ends at its time-out, {ACQUIRE_TIMEOUT} cycles ({spells})")
    dead = [row["vc"] for row in bench.trace if row["state"] == ACQUIRE and row["cp_en"]]
    checks.expect(dead and max(dead) < level, f"vc under {level:.2f} V while pumping in ACQUIRE "
                  f"({max(dead) if dead else math.nan:.3f} V at most)")
    if took is not None:
        record("dying_launch_to_cal_fail_ns", took)
    bench.finish()


@cocotb.test()
async def timeout_across_relaunches(dut):
    """The feedback is lost 5 cycles after the ACQUIRE entry of a cold start and returns 25 cycles later: the
    time-out still counts from the entry, so ACQUIRE ends 40 cycles after it and the second search locks."""
    bench = Bench(dut, parameters("tt"))
    await bench.start()
    entered = await bench.until(lambda: bench.state() == ACQUIRE, SETTLE_NS)
    entry, band = now(), int(dut.band.value)
    await bench.cycles(4)
    bench.feedback = False
    await bench.cycles(25)
    bench.feedback = True
    left = await bench.until(lambda: bench.state() != ACQUIRE, 5000)
    checks = bench.checks
    checks.expect(entered is not None and bench.state() == CALIBRATE,
                  f"ACQUIRE ends in a new search ({NAMES[bench.state()]})")
    checks.expect(left is not None and abs(now() - entry - ACQUIRE_TIMEOUT * CLOCK_NS) < 1,
                  f"ACQUIRE left {ACQUIRE_TIMEOUT} cycles after its entry ({now() - entry:.0f} ns)")
    took = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    spells = bench.acquire_spells()
    checks.expect(spells and spells[0][1] >= 2, f"relaunches in the first ACQUIRE stay ({spells})")
    checks.expect(took is not None and int(dut.band.value) == band and bench.visits(CALIBRATE) == 2,
                  f"LOCKED after the second search on band {band} ({took} ns, band {int(dut.band.value)})")
    await bench.cycles(20)
    bench.finish()


async def acquisition(dut, ratio, name):
    parameters_ = parameters("tt", gear_ratio=ratio)
    bench = Bench(dut, parameters_)
    await bench.start()
    took = await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    await bench.cycles(40)
    checks = bench.checks
    pumping = [row for row in bench.trace if row["cp_en"]]
    acquiring = [row["gear"] for row in pumping if row["state"] == ACQUIRE]
    holding = [row["gear"] for row in pumping if row["state"] == LOCKED]
    checks.expect(acquiring and all(acquiring), f"gear on in every ACQUIRE period with the pump on "
                  f"({sum(acquiring)} of {len(acquiring)})")
    checks.expect(holding and not any(holding), f"gear off in every LOCKED period ({sum(holding)} of "
                  f"{len(holding)} on)")
    checks.expect(took is not None and took <= LOCK_LIMIT_NS and bench.state() == LOCKED,
                  f"gear ratio {ratio}: LOCKED within {LOCK_LIMIT_NS} ns and held ({took} ns)")
    locked = [abs(row["error"]) for row in bench.trace if row["state"] == LOCKED]
    checks.expect(locked and max(locked[-40:]) < parameters_.window,
                  f"gear ratio {ratio}: model error inside the window in the LOCKED gear "
                  f"({max(locked[-40:]) * 1e12 if locked else math.nan:.1f} ps at most over the last 40 periods)")
    time = np.array([row["time"] for row in bench.trace])
    error = np.array([row["error"] for row in bench.trace])
    settled = model.settled_at(time, error, parameters_.window) - bench.release
    # each pumping period's vc step against the ungeared charge of the pair before it
    steps = [(row["vc"] - previous["vc"]) * parameters_.capacitance / parameters_.pump_charge(previous["error"])
             for previous, row in zip(bench.trace, bench.trace[1:])
             if row["state"] == ACQUIRE and row["cp_en"] and previous["cp_en"] and not row["preset"]
             and abs(previous["error"]) > 2 * parameters_.window]
    factor = float(np.median(steps)) if steps else math.nan
    checks.expect(len(steps) >= 4 and abs(factor - ratio) < 0.01 * ratio,
                  f"gear ratio {ratio}: ACQUIRE's vc steps are {factor:.3f} times the ungeared pump charge "
                  f"(median of {len(steps)} periods, {min(steps, default=math.nan):.3f} to "
                  f"{max(steps, default=math.nan):.3f})")
    checks.expect(bench.visits(CALIBRATE) == 1 and bench.visits(ACQUIRE) == 1, "one search, one acquisition")
    dut._log.info("gear ratio %.1f: LOCKED after %s ns, error inside %.0f ps from %.0f ns", ratio, took,
                  parameters_.window * 1e12, settled)
    if took is not None:
        record(f"lock_time_gear_{name}_ns", took)
        record(f"settled_gear_{name}_ns", settled)
    bench.finish()


@cocotb.test()
async def acquisition_gear_on(dut):
    """Cold start at tt with the plan's gear ratio (the parameter set's), gear on in ACQUIRE, off in LOCKED."""
    await acquisition(dut, parameters("tt").gear_ratio, "on")


@cocotb.test()
async def acquisition_gear_off(dut):
    """Cold start at tt with a gear ratio of 1, as the pump is built today."""
    await acquisition(dut, 1.0, "off")


@cocotb.test()
async def controller_agreement_relaunch(dut):
    """model.Controller against the RTL through relaunches, a time-out, cal_fail and a CTRL restart."""
    bench = Bench(dut, parameters("tt"), shadow=True)
    await bench.lock()
    bench.feedback = False
    await bench.until(lambda: bench.state() == FAIL, 10000)
    await bench.cycles(10)
    bench.feedback = True
    await bench.apb(CTRL, 0x3)
    await bench.until(lambda: bench.state() == ACQUIRE, SETTLE_NS)
    await bench.cycles(6)
    bench.feedback = False
    await bench.cycles(20)
    bench.feedback = True
    await bench.until(lambda: bench.state() == LOCKED, SETTLE_NS)
    await bench.cycles(10)
    first = bench.mismatches[:3]
    checks = bench.checks
    checks.expect(bench.state() == LOCKED and bench.visits(FAIL) == 1, f"cal_fail, then LOCKED after the restart "
                  f"({NAMES[bench.state()]})")
    checks.expect(not bench.mismatches, f"model.Controller agrees with the RTL in all {bench.compared} cycles "
                  f"({len(bench.mismatches)} differ, first {first})")
    bench.finish()
