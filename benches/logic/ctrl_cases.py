"""Cases of the logic bench: sevtile_ctrl in Icarus, its loops closed around the model's Plant."""

import json
import os
import random
import traceback
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.types import Logic, LogicArray

from sevtile.model import (BIAS_WAIT, CAL_TOLERANCE, DRIFT_FILTER, FB_TIMEOUT, LOCK_CYCLES, PRESET_WAIT, REACQUIRE,
                           RELOCK_CYCLES, SETTLE, Parameters, Plant, calibrate)
from sevtile.model import GATE as WINDOW
from sevtile.model import TRIAL as TRIAL_CYCLES

PERIOD_PS = 16000
PULSE_PS = 1000
TEMP = 27

HOLD_RAMP = 2048

CTRL, RATIO, STATUS, BAND = range(4)
LOCK, BUSY, CAL_FAIL, DRIFT_HI, DRIFT_LO, LOST, ERR = (1 << bit for bit in range(7))

SEARCH_STATE = 4
OUTPUTS = ("en", "pfd_en", "preset", "band", "p", "lock", "rdata")


def parameters():
    return Parameters.from_json(Path(os.environ["SEVTILE_ROOT"]) / "tests/cases/model_tt.json")


def slowed(parameters, factor):
    """The same model with every band's frequency scaled by factor."""
    curves = {temp: {band: (volts, np.asarray(freq) * factor) for band, (volts, freq) in bands.items()}
              for temp, bands in parameters.curves.items()}
    return replace(parameters, curves=curves)


def fitting_bands(model, ratio):
    """Bands that a search by counting may choose: the nearer of the two bracketing bands, or
    both where their distances to the target differ by less than the two counts' quantisation."""
    counts = {band: WINDOW * model.frequency(band, model.vmid, TEMP) / (ratio * model.f_ref) for band in model.bands}
    fast = [band for band in counts if counts[band] > WINDOW]
    slow = [band for band in counts if counts[band] <= WINDOW]
    bracket = ([max(fast)] if fast else []) + ([min(slow)] if slow else [])
    distance = {band: abs(counts[band] - WINDOW) for band in bracket}
    nearest = min(distance.values())
    return {band for band in bracket if distance[band] - nearest < 2}


def band_check(bench, what, band, ratio):
    model_band = calibrate(bench.model, ratio, TEMP)[0]
    fitting = fitting_bands(bench.model, ratio)
    bench.check(what, band in fitting, f"band {band}, fitting {sorted(fitting)}")

    # the model counts over its own window phase, so a near tie can fall either way
    # every search opens at band 8 and never returns to it
    opened = max((index for index, (_, trial, _) in enumerate(bench.counts) if trial == 8), default=0)
    read = {trial: count for _, trial, count in bench.counts[opened:]}
    curve = {trial: round(WINDOW * bench.model.frequency(trial, bench.model.vmid, TEMP) / (ratio * bench.model.f_ref), 2)
             for trial in sorted({band, model_band})}
    bench.check(what.replace("the nearest", "the model's search"), band == model_band,
                f"band {band}, model's search {model_band}, counts read {read}, from the curve {curve}", listed=True)


def level(handle):
    text = str(handle.value)
    if any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


class Bench:
    def __init__(self, dut, name, model=None, seed=1):
        self.dut = dut
        self.name = name
        self.model = model if model is not None else parameters()
        self.plant = Plant(self.model, TEMP)
        self.rng = random.Random(seed)
        self.history = []
        self.counts = []
        self.checks = []
        self.fb_rule = None
        self.hi_force = None
        self.lo_force = None
        self.writes = []
        self.read_address = STATUS

    def check(self, what, passed, detail="", listed=False):
        self.checks.append({"check": what, "passed": bool(passed), "detail": str(detail), "listed": listed})

    def sample(self):
        values = {name: level(getattr(self.dut, name)) for name in OUTPUTS}
        values["state"] = level(self.dut.state)
        values["timer"] = level(self.dut.timer)
        return values

    # one reference cycle, REF high for the first half
    async def cycle(self):
        dut = self.dut
        dut.refclk.value = 1
        await Timer(1, unit="ps")
        now = self.sample()
        self.history.append(now)

        ratio = (now["p"] or 0) + 8
        step = self.plant.step(bool(now["en"]), bool(now["pfd_en"]), bool(now["preset"]), now["band"] or 0, ratio)
        edges = [edge * 1e12 for edge in step.fb_edges]
        if self.fb_rule is not None:
            edges = self.fb_rule(self, edges)
        for index, edge in enumerate(edges):
            gap = edges[index + 1] - edge if index + 1 < len(edges) else 2 * PULSE_PS
            cocotb.start_soon(self.pulse(max(1, round(edge) - 1), max(1, min(PULSE_PS, round(gap / 2)))))
        dut.hi.value = int(step.hi if self.hi_force is None else self.hi_force)
        dut.lo.value = int(step.lo if self.lo_force is None else self.lo_force)

        await Timer(PERIOD_PS // 2 - 1, unit="ps")
        dut.refclk.value = 0
        if self.writes:
            address, data = self.writes.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.write.value = 1
        else:
            dut.addr.value = self.read_address
            dut.write.value = 0
        await Timer(PERIOD_PS // 2 - 1, unit="ps")

        # the count that the search decides on, just ahead of the deciding edge
        if now["state"] == SEARCH_STATE and now["timer"] == TRIAL_CYCLES - 1:
            self.counts.append((len(self.history) - 1, now["band"], level(dut.count)))
        await Timer(1, unit="ps")

    async def pulse(self, delay, width):
        await Timer(delay, unit="ps")
        self.dut.fb.value = 1
        await Timer(width, unit="ps")
        self.dut.fb.value = 0

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, predicate, limit):
        """Cycles until predicate holds on a sample; the index of that sample, or None."""
        for _ in range(limit):
            await self.cycle()
            if predicate(self.history[-1]):
                return len(self.history) - 1
        return None

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.cycle()

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.refclk.value = 0
        dut.fb.value = 0
        dut.hi.value = 0
        dut.lo.value = 0
        dut.write.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        await Timer(PERIOD_PS // 2, unit="ps")
        await self.run(3)
        dut.rst_n.value = 1
        await self.run(2)

    def status(self, index=-1):
        """STATUS as read over the bus; the read data lag the sample by one cycle."""
        return self.history[index]["rdata"] or 0

    def first(self, predicate, start=0):
        for index in range(start, len(self.history)):
            if predicate(self.history[index]):
                return index
        return None

    async def lock_at(self, ratio):
        await self.write(RATIO, ratio)
        await self.write(CTRL, 3)
        started = len(self.history) - 1
        locked = await self.run_until(lambda s: s["lock"] == 1, 1500)
        self.check(f"locks at N = {ratio}", locked is not None,
                   f"after {locked - started} cycles" if locked is not None else "no LOCK in 1500 cycles")
        return started, locked

    def result(self):
        return {"case": self.name, "checks": self.checks, "complete": True}


def record(result):
    with open(os.environ["LOGIC_RESULTS"], "a") as stream:
        stream.write(json.dumps(result) + "\n")


def case(function):
    """A cocotb test that records its checks, and records a crash as a failed check."""
    async def wrapper(dut):
        bench = Bench(dut, function.__name__)
        try:
            await function(bench)
            record(bench.result())
        except Exception:
            bench.check("bench ran to its end", False, traceback.format_exc(limit=3).strip().splitlines()[-1])
            record(bench.result())
        failed = [check["check"] for check in bench.checks if not check["passed"] and not check["listed"]]
        assert not failed, failed
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


def rises(history, key, start=0):
    return [index for index in range(max(1, start), len(history))
            if history[index][key] == 1 and history[index - 1][key] == 0]


# reset with every input unknown
@case
async def reset_outputs(bench):
    dut = bench.dut
    dut.rst_n.value = 0
    dut.refclk.value = 0
    for name in ("fb", "hi", "lo", "write"):
        getattr(dut, name).value = Logic("X")
    dut.addr.value = LogicArray("XX")
    dut.wdata.value = LogicArray("XXXXXXXX")
    await Timer(1000, unit="ps")
    unknown = [name for name in OUTPUTS if level(getattr(dut, name)) is None]

    # held in reset under a running REF
    for _ in range(4):
        dut.refclk.value = 1
        await Timer(PERIOD_PS // 2, unit="ps")
        dut.refclk.value = 0
        await Timer(PERIOD_PS // 2, unit="ps")
        unknown += [name for name in OUTPUTS if level(getattr(dut, name)) is None]

    # released with known inputs, then a start-up
    await bench.reset()
    await bench.write(RATIO, 12)
    await bench.write(CTRL, 3)
    await bench.run(400)
    unknown += [name for sample in bench.history for name in OUTPUTS if sample[name] is None]
    names = sorted(set(unknown))
    bench.check("every output known after reset", not names, ", ".join(names) or "none unknown")
    bench.unknown = len(unknown)
    bench.check("reset values", bench.history[0]["en"] == 0 and bench.history[0]["pfd_en"] == 0
                and bench.history[0]["preset"] == 1 and bench.history[0]["lock"] == 0,
                {key: bench.history[0][key] for key in ("en", "pfd_en", "preset", "lock")})
    record({"case": "unknown_outputs", "unknown_outputs": len(unknown), "names": names})


async def startup(bench, ratio):
    await bench.reset()
    started, locked = await bench.lock_at(ratio)
    history = bench.history
    failed = calibrate(bench.model, ratio, TEMP)[2]

    en_rise = rises(history, "en", started)
    first_trial = bench.first(lambda s: s["state"] == SEARCH_STATE, started)
    bench.check("search begins after the bias and preset waits",
                en_rise and first_trial is not None and first_trial - en_rise[0] == BIAS_WAIT + PRESET_WAIT,
                f"{None if first_trial is None or not en_rise else first_trial - en_rise[0]} cycles, "
                f"expected {BIAS_WAIT + PRESET_WAIT}")
    open_loop = [sample for sample in history[started:first_trial] if sample["pfd_en"] != 0 or sample["preset"] != 1]
    bench.check("PFD_EN low and PRESET high before the search", first_trial is not None and not open_loop)
    if locked is None:
        return
    band_check(bench, "band is the nearest", history[locked]["band"], ratio)
    pfd_rise = rises(history, "pfd_en", started)
    bench.check("LOCK after settling and the lock count",
                pfd_rise and locked - pfd_rise[0] == SETTLE + LOCK_CYCLES,
                f"{locked - pfd_rise[0] if pfd_rise else None} cycles after PFD_EN, expected {SETTLE + LOCK_CYCLES}")
    bench.check("P is N - 8", history[locked]["p"] == ratio - 8, history[locked]["p"])
    await bench.run(300)
    held = [sample for sample in history[locked:] if sample["lock"] != 1]
    bench.check("LOCK holds for 300 cycles", not held, f"{len(held)} cycles low")
    flags = bench.status() & (BUSY | CAL_FAIL | DRIFT_HI | DRIFT_LO | LOST | ERR)
    bench.check("no flag but LOCK in STATUS", bench.status() & LOCK and not flags, f"STATUS {bench.status():#04x}")
    bench.check("calibration by counting in the model succeeds", not failed)
    return locked


@case
async def startup_n15(bench):
    await startup(bench, 15)


@case
async def startup_n8(bench):
    await startup(bench, 8)


@case
async def cold_start(bench):
    # C1 and VCTRL from 0 V pick the band of a start from VMID
    bench.plant = Plant(bench.model, TEMP, vctrl=0.0)
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is not None:
        band_check(bench, "band is the nearest, as from VMID", bench.history[locked]["band"], 15)


@case
async def ratio_change(bench):
    await bench.reset()
    await bench.lock_at(15)
    await bench.run(100)
    await bench.write(RATIO, 8)
    await bench.write(CTRL, 3)
    started = len(bench.history) - 1
    locked = await bench.run_until(lambda s: s["lock"] == 1, 1500)
    bench.check("relocks at N = 8", locked is not None)
    if locked is None:
        return
    cycles = locked - started
    bench.relock_us = cycles * PERIOD_PS * 1e-6
    bench.check("relock time", cycles <= 1000, f"{cycles} cycles, {bench.relock_us:.2f} us")
    band_check(bench, "band is the nearest for N = 8", bench.history[locked]["band"], 8)
    changed = bench.first(lambda s: s["p"] == 0, started)
    before = bench.history[changed - 1]
    bench.check("P changes only with PFD_EN and LOCK low", before["pfd_en"] == 0 and before["lock"] == 0,
                f"cycle {changed - started} after START")


@case
async def calibration_fails(bench):
    # band 0 brought to 0.8 of the slowest count that calibration still accepts
    target = 15 * bench.model.f_ref * (WINDOW - CAL_TOLERANCE) / WINDOW
    bench.model = slowed(bench.model, 0.8 * target / bench.model.frequency(0, bench.model.vmid, TEMP))
    bench.plant = Plant(bench.model, TEMP)
    expected_band, expected_count, expected_fail = calibrate(bench.model, 15, TEMP)
    await bench.reset()
    await bench.write(RATIO, 15)
    await bench.write(CTRL, 3)
    started = len(bench.history) - 1
    failed = await bench.run_until(lambda s: s["rdata"] is not None and s["rdata"] & CAL_FAIL, 800)
    bench.check("CAL_FAIL within the search", failed is not None,
                f"after {failed - started} cycles" if failed is not None else "not in 800 cycles")
    bench.check("the model's search fails too", expected_fail, f"model count {expected_count}")
    await bench.run(300)
    bench.check("best band kept", bench.history[-1]["band"] == expected_band,
                f"band {bench.history[-1]['band']}, model {expected_band}")
    closed = [sample for sample in bench.history[started:] if sample["pfd_en"] or not sample["preset"] or sample["lock"]]
    bench.check("loop never closed", not closed, f"{len(closed)} cycles closed or locked")
    bench.check("BUSY low after the failure", not bench.status() & BUSY, f"STATUS {bench.status():#04x}")


@case
async def stuck_fb(bench):
    bench.fb_rule = lambda bench, edges: []
    await bench.reset()
    await bench.write(RATIO, 15)
    await bench.write(CTRL, 3)
    started = len(bench.history) - 1
    failed = await bench.run_until(lambda s: s["rdata"] is not None and s["rdata"] & CAL_FAIL, 800)
    bench.check("CAL_FAIL in bounded time with FB stuck", failed is not None,
                f"after {failed - started} cycles" if failed is not None else "not in 800 cycles")
    bench.check("every trial reads zero", bench.counts and all(count == 0 for _, _, count in bench.counts),
                [count for _, _, count in bench.counts])


def fixed_source(offset, phase):
    """FB at f_ref (1 + offset) from its own oscillator, whatever the loop does."""
    state = {"phase": phase}

    def rule(bench, edges):
        rate = 1 + offset
        start = state["phase"]
        times = []
        edge = np.floor(start) + 1
        while edge <= start + rate:
            times.append((edge - start) / rate * PERIOD_PS)
            edge += 1
        state["phase"] = start + rate
        return times
    return rule


async def off_target(bench, percent):
    bench.fb_rule = fixed_source(percent / 100, bench.rng.random())
    await bench.reset()
    await bench.write(RATIO, 12)
    await bench.write(CTRL, 3)
    started = len(bench.history) - 1
    closed = await bench.run_until(lambda s: s["pfd_en"] == 1, 800)
    bench.check("search ends and closes the loop", closed is not None)
    expected = WINDOW * (1 + percent / 100)
    counts = [count for _, _, count in bench.counts]
    bench.check(f"every count within 1 of {expected:.2f}",
                counts and all(count is not None and abs(count - expected) <= 1 for count in counts), counts)
    if closed is None:
        return
    await bench.run(SETTLE + 400)
    lock_cycles = [index for index in range(closed, len(bench.history)) if bench.history[index]["lock"]]
    if percent == 0:
        bench.check("LOCK high and held", bench.history[-1]["lock"] == 1 and not bench.status() & LOST,
                    f"{len(lock_cycles)} cycles locked, STATUS {bench.status():#04x}")
    elif abs(percent) < 2:
        # a steady error e is caught within about 2 / e cycles
        bench.check("LOCK low at the end, with LOST", bench.history[-1]["lock"] == 0 and bench.status() & LOST,
                    f"{len(lock_cycles)} cycles locked, STATUS {bench.status():#04x}")
        bench.check("LOCK dropped within 2 / e cycles of its rise",
                    len(lock_cycles) <= 2 / (abs(percent) / 100) - LOCK_CYCLES + 4, f"{len(lock_cycles)} cycles locked")
        dropped = bench.first(lambda s: s["lock"] == 0, lock_cycles[-1]) if lock_cycles else None
        reopened = await bench.run_until(lambda s: s["preset"] == 1, REACQUIRE + 100)
        bench.check("reacquires when LOCK is not back in time",
                    dropped is not None and reopened is not None and REACQUIRE <= reopened - dropped <= REACQUIRE + 2,
                    f"{None if dropped is None or reopened is None else reopened - dropped} cycles after the drop, "
                    f"expected {REACQUIRE}")
    else:
        bench.check("LOCK never high", not lock_cycles, f"{len(lock_cycles)} cycles locked")


@case
async def fb_minus_6(bench):
    await off_target(bench, -6)


@case
async def fb_minus_1(bench):
    await off_target(bench, -1)


@case
async def fb_on_target(bench):
    await off_target(bench, 0)


@case
async def fb_plus_1(bench):
    await off_target(bench, 1)


@case
async def fb_plus_6(bench):
    await off_target(bench, 6)


def retuned(plant, parameters):
    """A plant in the same state whose ring follows other tuning curves."""
    other = Plant(parameters, plant.temp, plant.ratio, plant.band)
    vars(other).update({key: value for key, value in vars(plant).items() if key not in ("parameters", "_tables", "_last")})
    return other


@case
async def held_off_2_5(bench):
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is None:
        return
    await bench.run(100)

    # the ring slows over a ramp until VCTRL at the top of its range leaves it 2.5 % short, as a loop pinned by drift
    model = bench.model
    band = bench.history[-1]["band"]
    final = 0.975 * 15 * model.f_ref / model.frequency(band, model.vdd, TEMP)
    ramp_start = len(bench.history)
    cycles = []

    def rule(bench, edges):
        cycles.append((len(edges), bench.plant.vctrl))
        share = min(len(cycles) / HOLD_RAMP, 1.0)
        bench.plant = retuned(bench.plant, slowed(model, 1 + (final - 1) * share))
        return edges
    bench.fb_rule = rule
    reopened = await bench.run_until(lambda s: s["preset"] == 1, HOLD_RAMP + 2 * REACQUIRE)
    bench.fb_rule = None
    bench.check("reacquisition starts", reopened is not None)
    if reopened is None:
        return

    # the hold itself, over the last relock count before the reacquisition
    last = cycles[-RELOCK_CYCLES - 1:-1]
    edges = sum(count for count, _ in last)
    pinned = next((index for index, (_, vctrl) in enumerate(cycles) if vctrl >= model.vdd - 0.01), None)
    bench.check("ring held 2.5 % slow at the top of VCTRL", abs(edges - 0.975 * RELOCK_CYCLES) <= 2
                and min(vctrl for _, vctrl in last) >= model.vdd - 0.01,
                f"{edges} FB edges in {RELOCK_CYCLES} cycles, VCTRL from {min(vctrl for _, vctrl in last):.3f} V, "
                f"at the top {pinned} cycles into the ramp")

    dropped = bench.first(lambda s: s["lock"] == 0, ramp_start)
    bench.check("LOCK drops with LOST", dropped is not None and bench.status(reopened) & LOST,
                f"{None if dropped is None else dropped - ramp_start} cycles into the ramp, "
                f"STATUS {bench.status(reopened):#04x}")
    if dropped is None:
        return
    bench.check("LOCK held until VCTRL reaches the top", pinned is not None and dropped - ramp_start >= pinned,
                f"dropped {dropped - ramp_start} cycles into the ramp, top at {pinned}")
    bench.check("DRIFT_HI set on the way up", bench.status(dropped) & DRIFT_HI, f"STATUS {bench.status(dropped):#04x}")
    back = [index for index in range(dropped, reopened) if bench.history[index]["lock"]]
    bench.check("LOCK low while held", not back, f"{len(back)} cycles locked")
    bench.check("reacquires when LOCK is not back in time", REACQUIRE <= reopened - dropped <= REACQUIRE + 2,
                f"{reopened - dropped} cycles after the drop, expected {REACQUIRE}")


@case
async def fb_stops_after_lock(bench):
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is None:
        return
    await bench.run(50)

    # the divider stops, and runs again once PRESET pulls VCTRL back to VMID
    stopped = len(bench.history)

    def rule(bench, edges):
        return edges if any(sample["preset"] for sample in bench.history[stopped:]) else []
    bench.fb_rule = rule
    await bench.run(10)
    # two missing edges, two synchroniser cycles and the output register
    dropped = bench.first(lambda s: s["lock"] == 0, stopped)
    bench.check("LOCK drops within 5 cycles", dropped is not None and dropped - stopped <= 5,
                None if dropped is None else dropped - stopped)
    reopened = bench.first(lambda s: s["preset"] == 1, stopped)
    bench.check("reacquisition starts within the FB timeout", reopened is not None and reopened - stopped <= FB_TIMEOUT + 3,
                None if reopened is None else reopened - stopped)
    relocked = await bench.run_until(lambda s: s["lock"] == 1, 1500)
    bench.check("relocks by itself", relocked is not None,
                f"after {relocked - stopped} cycles" if relocked is not None else "not in 1500 cycles")
    bench.check("LOST set", bench.status() & LOST, f"STATUS {bench.status():#04x}")
    band_check(bench, "band is the nearest", bench.history[-1]["band"], 15)


@case
async def start_clears_cal_fail(bench):
    bench.fb_rule = lambda bench, edges: []
    await bench.reset()
    await bench.write(RATIO, 15)
    await bench.write(CTRL, 3)
    failed = await bench.run_until(lambda s: s["rdata"] is not None and s["rdata"] & CAL_FAIL, 800)
    bench.check("first calibration fails", failed is not None)

    bench.fb_rule = None
    await bench.write(RATIO, 12)
    await bench.write(CTRL, 3)
    await bench.run(2)
    bench.check("accepted START clears CAL_FAIL", not bench.status() & CAL_FAIL, f"STATUS {bench.status():#04x}")
    locked = await bench.run_until(lambda s: s["lock"] == 1, 1500)
    bench.check("LOCK follows the present run", locked is not None)


@case
async def active_ratio(bench):
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is None:
        return

    # a write while locked reaches nothing
    await bench.write(RATIO, 10)
    written = len(bench.history)
    await bench.run(300)
    moved = [sample for sample in bench.history[written:] if sample["p"] != 7 or sample["lock"] != 1]
    bench.check("RATIO write while locked leaves P and LOCK", not moved, f"{len(moved)} cycles changed")

    # START loads it, after PFD_EN and LOCK are low
    await bench.write(CTRL, 3)
    accepted = len(bench.history) - 1
    changed = await bench.run_until(lambda s: s["p"] == 2, 50)
    before = bench.history[changed - 1] if changed is not None else None
    bench.check("P follows START with PFD_EN and LOCK low", before is not None and before["pfd_en"] == 0 and before["lock"] == 0,
                None if changed is None else f"{changed - accepted} cycles after START")

    # a write during the search reaches neither P nor the search
    await bench.run(100)
    await bench.write(RATIO, 13)
    busy_write = len(bench.history)
    locked = await bench.run_until(lambda s: s["lock"] == 1, 1500)
    moved = [sample for sample in bench.history[busy_write:] if sample["p"] != 2]
    bench.check("RATIO write while BUSY leaves P", not moved and locked is not None, f"{len(moved)} cycles changed")
    if locked is not None:
        band_check(bench, "band is the nearest for N = 10", bench.history[locked]["band"], 10)


@case
async def power_off_and_on(bench):
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is None:
        return
    await bench.run(50)
    before = bench.history[-1]

    # EN cleared while locked
    await bench.write(CTRL, 0)
    await bench.run(3)
    now = bench.history[-1]
    bench.check("EN clear stops the loop", now["en"] == 0 and now["pfd_en"] == 0 and now["preset"] == 1
                and now["lock"] == 0, {key: now[key] for key in ("en", "pfd_en", "preset", "lock")})
    bench.check("band and P kept, no LOST, BUSY low", now["band"] == before["band"] and now["p"] == before["p"]
                and not bench.status() & (LOST | BUSY), f"band {now['band']}, P {now['p']}, STATUS {bench.status():#04x}")

    # EN alone, then START inside the bias wait
    await bench.write(CTRL, 1)
    powered = len(bench.history) - 1
    await bench.run(10)
    await bench.write(CTRL, 3)
    first_trial = await bench.run_until(lambda s: s["state"] == SEARCH_STATE, 300)
    en_rise = rises(bench.history, "en", powered)
    bench.check("START in the bias wait keeps the bias wait",
                en_rise and first_trial is not None and first_trial - en_rise[0] == BIAS_WAIT + PRESET_WAIT,
                f"{None if first_trial is None or not en_rise else first_trial - en_rise[0]} cycles from EN, "
                f"expected {BIAS_WAIT + PRESET_WAIT}")
    locked = await bench.run_until(lambda s: s["lock"] == 1, 1500)
    bench.check("relocks", locked is not None)


@case
async def ratio_refused(bench):
    await bench.reset()
    await bench.write(RATIO, 11)
    for value in (7, 0, 16, 0x8b):
        await bench.write(RATIO, value)
        await bench.run(2)
        bench.check(f"RATIO {value} refused with ERR", bench.status() & ERR, f"STATUS {bench.status():#04x}")
        await bench.write(STATUS, ERR)
        await bench.run(2)
        bench.check("ERR cleared by writing 1", not bench.status() & ERR, f"STATUS {bench.status():#04x}")
    bench.read_address = RATIO
    await bench.run(3)
    bench.check("RATIO unchanged", bench.history[-1]["rdata"] == 11, bench.history[-1]["rdata"])
    bench.check("P unchanged", bench.history[-1]["p"] == 0, bench.history[-1]["p"])


@case
async def slip_rezeroes(bench):
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is None:
        return
    await bench.run(100)
    band = bench.history[-1]["band"]

    # two FB edges missing, as in a slip of two cycles
    skipped = {"left": 2}

    def rule(bench, edges):
        kept = edges[skipped["left"]:]
        skipped["left"] -= len(edges) - len(kept)
        return kept
    bench.fb_rule = rule
    slipped = len(bench.history)
    await bench.run(10)
    bench.fb_rule = None
    dropped = bench.first(lambda s: s["lock"] == 0, slipped)
    bench.check("LOCK drops", dropped is not None)
    if dropped is None:
        return
    await bench.run(RELOCK_CYCLES + 100)
    back = bench.first(lambda s: s["lock"] == 1, dropped)
    bench.check("LOCK returns after the relock count", back is not None and back - dropped == RELOCK_CYCLES,
                f"{None if back is None else back - dropped} cycles, expected {RELOCK_CYCLES}")
    bench.check("LOST set", bench.status() & LOST, f"STATUS {bench.status():#04x}")
    reopened = [sample for sample in bench.history[slipped:] if sample["preset"]]
    bench.check("no reacquisition, band kept", not reopened and bench.history[-1]["band"] == band,
                f"{len(reopened)} preset cycles, band {bench.history[-1]['band']} against {band}")


@case
async def slip_every_four_windows(bench):
    await bench.reset()
    started, locked = await bench.lock_at(15)
    if locked is None:
        return
    await bench.run(100)
    band = bench.history[-1]["band"]

    # one FB edge removed every four lock windows, a steady slip of one cycle in 256
    interval = 4 * LOCK_CYCLES
    first = len(bench.history)
    slips = []

    def rule(bench, edges):
        due = (len(bench.history) - 1 - first) // interval >= len(slips)
        if due and edges:
            slips.append(len(bench.history) - 1)
            return edges[1:]
        return edges
    bench.fb_rule = rule
    reopened = await bench.run_until(lambda s: s["preset"] == 1, 2 * interval + REACQUIRE + 100)
    bench.fb_rule = None

    dropped = bench.first(lambda s: s["lock"] == 0, first)
    bench.check("LOCK drops within 2 / e cycles of the first slip", dropped is not None and dropped - first <= 2 * interval + 6,
                f"{None if dropped is None else dropped - first} cycles, {len(slips)} slips")
    if dropped is None or reopened is None:
        bench.check("reacquisition starts", False, "no drop" if dropped is None else "PRESET never rose")
        return
    back = [index for index in range(dropped, reopened) if bench.history[index]["lock"]]
    bench.check("LOCK low while slipping", not back, f"{len(back)} cycles locked, {len(slips)} slips")
    bench.check("LOST set", bench.status(reopened) & LOST, f"STATUS {bench.status(reopened):#04x}")
    bench.check("reacquires when LOCK is not back in time", REACQUIRE <= reopened - dropped <= REACQUIRE + 2,
                f"{reopened - dropped} cycles after the drop, expected {REACQUIRE}, band {band} until then")


@case
async def drift_gating(bench):
    # cold start with VCTRL below VLO until the preset, and HI glitching in the search
    bench.lo_force = True
    await bench.reset()
    await bench.write(RATIO, 15)
    await bench.write(CTRL, 3)
    await bench.run_until(lambda s: s["state"] == SEARCH_STATE, 200)
    bench.lo_force = None
    bench.hi_force = True
    await bench.run(100)
    bench.hi_force = None
    locked = await bench.run_until(lambda s: s["lock"] == 1, 1500)
    bench.check("locks", locked is not None)
    bench.check("no drift flag before LOCK", not bench.status() & (DRIFT_HI | DRIFT_LO), f"STATUS {bench.status():#04x}")
    if locked is None:
        return

    # filtered while locked
    for name, flag in (("hi", DRIFT_HI), ("lo", DRIFT_LO)):
        force = "hi_force" if name == "hi" else "lo_force"
        setattr(bench, force, True)
        await bench.run(DRIFT_FILTER - 1)
        setattr(bench, force, None)
        await bench.run(5)
        bench.check(f"{name.upper()} for {DRIFT_FILTER - 1} cycles sets nothing", not bench.status() & flag,
                    f"STATUS {bench.status():#04x}")
        setattr(bench, force, True)
        await bench.run(DRIFT_FILTER)
        setattr(bench, force, None)
        await bench.run(5)
        bench.check(f"{name.upper()} for {DRIFT_FILTER} cycles sets its flag", bench.status() & flag,
                    f"STATUS {bench.status():#04x}")
    await bench.write(STATUS, DRIFT_HI | DRIFT_LO)
    await bench.run(2)
    bench.check("flags cleared by writing 1", not bench.status() & (DRIFT_HI | DRIFT_LO), f"STATUS {bench.status():#04x}")

    # a clear that lands on the edge where the flag sets leaves it set
    for name, flag in (("hi", DRIFT_HI), ("lo", DRIFT_LO)):
        force = f"{name}_force"
        setattr(bench, force, True)
        seen = None
        for cycles in range(1, 3 * DRIFT_FILTER):
            await bench.cycle()
            if level(getattr(bench.dut, f"drift_{name}")) == 1:
                seen = cycles
                break
        setattr(bench, force, None)
        await bench.run(5)
        await bench.write(STATUS, flag)
        await bench.run(5)
        if seen is None:
            bench.check(f"DRIFT_{name.upper()} set as its clear is written", False, "the flag never rose")
            continue
        setattr(bench, force, True)
        for cycles in range(1, seen + 1):
            if cycles == seen - 1:
                bench.writes.append((STATUS, flag))
            await bench.cycle()
        setattr(bench, force, None)
        await bench.run(5)
        bench.check(f"DRIFT_{name.upper()} set as its clear is written", bench.status() & flag,
                    f"flag set {seen} cycles into {name.upper()}, STATUS {bench.status():#04x}")
        await bench.write(STATUS, flag)
        await bench.run(2)

    # LOCK low again: a new START, with HI high through the search
    bench.hi_force = True
    await bench.write(CTRL, 3)
    await bench.run(200)
    bench.hi_force = None
    bench.check("HI with LOCK low sets nothing", not bench.status() & DRIFT_HI, f"STATUS {bench.status():#04x}")
