"""qpll_ctrl bench around the loop model"""

import json
import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import cocotb
import numpy as np
from scipy.optimize import brentq

from qpll.model import fit as fitfile
from qpll_harness import (AUTO_RECAL, BAND, CAL_ERROR, CARRY_WEIGHT, CAUSE_BAND_RANGE, CAUSE_GAIN_LOW,
                          CAUSE_GAIN_SIGN, CAUSE_LOCK_TIMEOUT, CAUSE_SEARCH, CLAMPED, CONTROL, COUNT,
                          COUNT_TARGET_ADDR, CYCLE_US, DELTA, ENABLE, GAIN, GAIN_TARGET_ADDR, IDLE, LOCKED,
                          LOST_COUNT, LOST_VINT, MANUAL_BAND, MANUAL_BAND_EN, MANUAL_TRIM, MANUAL_TRIM_EN, RETRIES,
                          SEARCH, SELFTEST, SELFTEST_COUNT, SELFTEST_DONE, SELFTEST_HIGH, SELFTEST_LOW,
                          SELFTEST_PASS, START, STATUS, TRACK, TRIM, Harness, cause_of, progress, retries_of,
                          started)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Fit file of each corner; every case but the corner locks uses the typical one
FIT_FILE = "fit_{corner}.json"

# Addresses that read 0
UNUSED = (14, 15)

# Controller settings, as in qpll_ctrl
COUNT_TARGET = 4096
GAIN_TARGET = 1780
WINDOW_CYCLES = 256
CAL_TRIM = 3
DELTA_MIN = 47
EDGE_MARGIN = 20
LOSS_TOLERANCE = 4
TIMEOUT_WINDOWS = 8
RETRY_LIMIT = 3
SEARCH_REPEATS = 3
SELFTEST_LOW_COUNT = 4094
SELFTEST_HIGH_COUNT = 4098

# The specification's lock time limit from reset
LOCK_LIMIT_US = 40.0
LOCK_LIMIT_CYCLES = math.ceil(LOCK_LIMIT_US / CYCLE_US)
WINDOW_PERIOD_CYCLES = 280

# Longest run to a verdict: every attempt measures in eight windows and then waits out the timeout
ATTEMPTS = 1 + RETRY_LIMIT + SEARCH_REPEATS
VERDICT_LIMIT_CYCLES = 1000 + ATTEMPTS * (8 + TIMEOUT_WINDOWS) * WINDOW_PERIOD_CYCLES

# A shift of the oscillator, after release, that vint cannot follow
RELEASE_SHIFT_HZ = -150e6

# A shift of the oscillator in lock that vint cannot follow, with every band still in the search's range
LOCKED_SHIFT_HZ = -300e6


def fit_path(corner: str) -> Path:
    return CASES / FIT_FILE.format(corner=corner)


def edited_fit(corner: str = "tt", shift_hz: float = 0.0, fine_scale: float = 1.0) -> fitfile.Fit:
    """The corner's fit with every band moved by shift_hz and the fine tuning polynomial scaled."""
    path = fit_path(corner)
    fitfile.load(path)
    data = json.loads(path.read_text())
    oscillator = data["oscillator"]
    oscillator["band_centre_hz"] = [centre + shift_hz for centre in oscillator["band_centre_hz"]]
    oscillator["fine_hz"] = [term * fine_scale for term in oscillator["fine_hz"]]
    return fitfile.parse(data)


def shifted(fit: fitfile.Fit, shift_hz: float) -> fitfile.Fit:
    oscillator = replace(fit.oscillator, band_centre_hz=fit.oscillator.band_centre_hz + shift_hz)
    return replace(fit, oscillator=oscillator)


# qpll architecture, "Frequency monitor": count = f_vco / 2 x 256 / f_ref, here with vint preset to vmid
def window_count(fit: fitfile.Fit, band: int, vfine: float) -> float:
    return float(fit.frequency_hz(band, fit.filter.mid_v, vfine)) * WINDOW_CYCLES / (2 * fit.reference_hz)


def count_span(fit: fitfile.Fit, band: int) -> tuple[float, float]:
    """Least and greatest window count of a band with vint and vfine anywhere in the fit's clamped ranges."""
    oscillator = fit.oscillator
    vint = np.linspace(oscillator.vint_range_v[0] - fitfile.CLAMP_MARGIN_V,
                       oscillator.vint_range_v[1] + fitfile.CLAMP_MARGIN_V, 25)[:, None]
    vfine = np.linspace(oscillator.vfine_range_v[0] - fitfile.CLAMP_MARGIN_V,
                        oscillator.vfine_range_v[1] + fitfile.CLAMP_MARGIN_V, 25)[None, :]
    counts = fit.frequency_hz(band, vint, vfine) * WINDOW_CYCLES / (2 * fit.reference_hz)
    return float(counts.min()), float(counts.max())


def forced_vfine(fit: fitfile.Fit, direction: str) -> float:
    resistance = fit.filter.r_ohm + fit.filter.rest_out_ohm
    sign = 1.0 if direction == "up" else -1.0
    return fit.filter.rest_v + sign * fit.prop_current_a(CAL_TRIM, direction) * resistance


@dataclass
class Expected:
    search_band: int
    lock_band: int
    close: bool
    delta: float
    trim: int | None
    clamped: bool
    out_of_range: bool


# qpll architecture, "Logic": band search, gain in b0 and b1, and k = round(GAIN_TARGET / delta N)
def expected_calibration(fit: fitfile.Fit) -> Expected:
    """The calibration's outcome from the fit, with exact counts instead of measured ones."""
    rest = fit.filter.rest_v
    band = 0
    for bit in (8, 4, 2, 1):
        if window_count(fit, band | bit, rest) <= COUNT_TARGET:
            band |= bit
    bands = [band, band + 1] if band < 15 else [band]

    # Centre and gain of each band
    up = {b: window_count(fit, b, forced_vfine(fit, "up")) for b in bands}
    down = {b: window_count(fit, b, forced_vfine(fit, "dn")) for b in bands}
    centre = {b: (up[b] + down[b]) / 2 for b in bands}
    delta = {b: up[b] - down[b] for b in bands}
    error = {b: abs(centre[b] - COUNT_TARGET) for b in bands}
    lock = min(bands, key=error.get)
    close = len(bands) == 2 and abs(error[bands[0]] - error[bands[1]]) < 2

    # Interpolate the gain to the target
    if len(bands) == 2 and centre[bands[0]] != centre[bands[1]]:
        low, high = sorted(bands, key=centre.get)
        target = float(np.clip(COUNT_TARGET, centre[low], centre[high]))
        gain = delta[low] + (delta[high] - delta[low]) * (target - centre[low]) / (centre[high] - centre[low])
    else:
        gain = delta[band]

    out_of_range = ((band == 0 and centre[band] > COUNT_TARGET + EDGE_MARGIN)
                    or (band == 15 and centre[band] < COUNT_TARGET - EDGE_MARGIN))
    trim = None
    clamped = False
    if gain >= DELTA_MIN:
        raw = math.floor(GAIN_TARGET / gain + 0.5)
        trim = min(max(raw, 1), 31)
        clamped = trim != raw
    return Expected(band, lock, close, gain, trim, clamped, out_of_range)


def shift_for_count(corner: str, band: int, wanted: float) -> float:
    """Band shift that puts the band's count at vmid and vrest on wanted."""
    return brentq(lambda shift: window_count(edited_fit(corner, shift), band, edited_fit(corner).filter.rest_v)
                  - wanted, -1e9, 1e9, xtol=1e3)


def scale_for_gain(corner: str, wanted: float) -> float:
    """Fine polynomial scale that gives the interpolated gain wanted."""
    return brentq(lambda scale: expected_calibration(edited_fit(corner, fine_scale=scale)).delta - wanted,
                  0.05, 2.0, xtol=1e-4)


def signed16(value: int) -> int:
    return value - (1 << 16) if value & 0x8000 else value


def record(case: str, **figures) -> None:
    """Append the case's figures for the bench script."""
    path = os.environ.get("QPLL_LOGIC_RESULTS")
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps({"case": case, **figures}) + "\n")


async def locked_as_expected(harness: Harness, expected: Expected, case: str) -> dict:
    """Wait for lock within the limit and check the band, gain and trim against the fit."""
    await harness.until(lambda: harness.signal("locked") or harness.signal("cal_error"),
                        LOCK_LIMIT_CYCLES - (harness.cycle - harness.release_cycle), f"{case}: lock")
    status = await harness.read(STATUS)
    assert not status & CAL_ERROR, f"{case}: calibration failed, cause {cause_of(status)}"
    band = harness.signal("band")
    trim = harness.signal("ptrim")
    delta = signed16(await harness.read(DELTA))
    figures = {"band": band, "trim": trim, "delta_n": delta, "expected_band": expected.lock_band,
               "expected_trim": expected.trim, "expected_delta_n": round(expected.delta, 2),
               "lock_us": round(harness.lock_time_us(), 3)}
    progress(case, f"locked in band {band} (fit {expected.lock_band}), trim {trim} (fit {expected.trim}), "
                   f"delta N {delta} (fit {expected.delta:.1f}) after {figures['lock_us']:.2f} us")
    assert band == expected.lock_band or expected.close, f"{case}: band {band}, fit gives {expected.lock_band}"
    assert abs(delta - expected.delta) <= 3, f"{case}: delta N {delta}, fit gives {expected.delta:.1f}"
    assert abs(trim - expected.trim) <= 1, f"{case}: trim {trim}, fit gives {expected.trim}"
    assert bool(status & CLAMPED) == expected.clamped, f"{case}: clamp flag {bool(status & CLAMPED)}"
    assert figures["lock_us"] <= LOCK_LIMIT_US
    return figures


async def failed_as_expected(harness: Harness, causes: tuple[int, ...], case: str,
                             retries: tuple[int, int] = (RETRY_LIMIT, 0)) -> int:
    """Wait for cal_error after the given recalibrations and search repeats, then hold a while with the pumps
    off and no lock."""
    await harness.until(lambda: harness.signal("cal_error") or harness.signal("locked"), VERDICT_LIMIT_CYCLES,
                        f"{case}: calibration result")
    assert not harness.signal("locked"), f"{case}: locked although the calibration cannot succeed"
    failed_us = harness.error_time_us()
    status = await harness.read(STATUS)
    cause = cause_of(status)
    delta = signed16(await harness.read(DELTA))
    counted = retries_of(await harness.read(RETRIES))
    progress(case, f"cal_error with cause {cause} {failed_us:.2f} us after reset release, delta N register "
                   f"{delta}, {counted[0]} recalibrations and {counted[1]} search repeats")
    assert cause in causes, f"{case}: cause {cause}, expected one of {causes}"
    assert counted == retries, f"{case}: recalibrations and search repeats {counted}, expected {retries}"
    for _ in range(2 * WINDOW_PERIOD_CYCLES):
        await harness.cycles(1)
        held = {name: harness.signal(name) for name in ("locked", "cal_error", "pump_en", "cal_up", "cal_dn",
                                                       "int_preset", "div_rst")}
        assert held == {"locked": 0, "cal_error": 1, "pump_en": 0, "cal_up": 0, "cal_dn": 0, "int_preset": 1,
                        "div_rst": 1}, f"{case}: after the failure {held}"
    return cause


async def selftest_done(harness: Harness, case: str) -> tuple[int, int, int]:
    """Wait for the self-test to finish; its count must be its window's, read exactly. Returns the window's
    index, the count and STATUS."""
    await harness.until(lambda: harness.dut.selftest_done_q.value == 1, 3 * WINDOW_PERIOD_CYCLES,
                        f"{case}: self-test")
    status = await harness.read(STATUS)
    count = await harness.read(SELFTEST_COUNT)
    index = harness.selftest_windows[-1]
    exact, read = harness.windows[index]
    assert status & SELFTEST_DONE, f"{case}: status {status:#06x}"
    assert count == read == exact, f"{case}: self-test count {count}, window read {read}, plant count {exact}"
    return index, count, status


def verdict(status: int) -> str:
    return "pass" if status & SELFTEST_PASS else "fail"


async def selftest_after_lock(harness: Harness, case: str, losses: int = 0) -> dict:
    """The self-test must take the first window after the lock declaration, pass, and leave lock alone."""
    index, count, status = await selftest_done(harness, case)
    lock_window = harness.lock_windows[-1]
    progress(case, f"self-test after lock: count {count}, {verdict(status)}, window {index} "
                   f"(lock declared at the end of window {lock_window - 1})")
    assert index == lock_window, f"{case}: self-test in window {index}, not the first after lock ({lock_window})"
    assert status & SELFTEST_PASS, f"{case}: self-test failed with count {count}"
    assert SELFTEST_LOW_COUNT <= count <= SELFTEST_HIGH_COUNT
    assert status & LOCKED and harness.lock_losses == losses, f"{case}: lock lost around the self-test"
    return {"selftest_count": count, "selftest_pass": int(bool(status & SELFTEST_PASS))}


async def rerun_selftest(harness: Harness, case: str, control: int) -> tuple[int, int, int]:
    """Request a self-test with the control bits given; done and pass clear at once, and the first window that
    starts after the write is the one taken."""
    await harness.write(CONTROL, control | SELFTEST)
    written = harness.cycle
    cleared = await harness.read(STATUS)
    assert not cleared & (SELFTEST_DONE | SELFTEST_PASS), f"{case}: request left status {cleared:#06x}"
    index, count, status = await selftest_done(harness, case)
    starts = harness.window_starts
    assert starts[index] > written, f"{case}: self-test window started at cycle {starts[index]}, before the request"
    assert index == 0 or starts[index - 1] <= written, f"{case}: self-test skipped the window after the request"
    return index, count, status


def corner_case(corner: str):
    async def case(dut):
        name = f"lock_{corner}"
        progress(name, f"calibrating with {fit_path(corner)}")
        fit = edited_fit(corner)
        harness = await started(dut, fit)
        figures = await locked_as_expected(harness, expected_calibration(fit), name)
        figures.update(await selftest_after_lock(harness, name))
        harness.check_windows(name)
        figures["windows"] = len(harness.windows)
        record(name, **figures)

    case.__name__ = case.__qualname__ = f"lock_{corner}"
    return cocotb.test(case)


# Nominal lock at each corner; a missing fit file fails its case
lock_tt = corner_case("tt")
lock_slow = corner_case("slow")
lock_fast = corner_case("fast")


@cocotb.test()
async def band_edge_low(dut):
    """Band 0 runs 12 counts above the target: lock in band 0 without a range error."""
    case = "band_edge_low"
    shift = shift_for_count("tt", 0, COUNT_TARGET + 12)
    progress(case, f"bands moved by {shift / 1e6:+.1f} MHz")
    fit = edited_fit("tt", shift)
    expected = expected_calibration(fit)
    assert expected.lock_band == 0 and not expected.out_of_range
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected, case)
    harness.check_windows(case)
    record(case, shift_mhz=round(shift / 1e6, 3), **figures)


@cocotb.test()
async def band_edge_high(dut):
    """Band 15 runs 12 counts below the target: lock in band 15 without a range error."""
    case = "band_edge_high"
    shift = shift_for_count("tt", 15, COUNT_TARGET - 12)
    progress(case, f"bands moved by {shift / 1e6:+.1f} MHz")
    fit = edited_fit("tt", shift)
    expected = expected_calibration(fit)
    assert expected.lock_band == 15 and not expected.out_of_range
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected, case)
    harness.check_windows(case)
    record(case, shift_mhz=round(shift / 1e6, 3), **figures)


@cocotb.test()
async def between_bands(dut):
    """The target lies about midway between bands 7 and 8."""
    case = "between_bands"
    rest = edited_fit("tt").filter.rest_v
    shift = brentq(lambda s: (window_count(edited_fit("tt", s), 7, rest) + window_count(edited_fit("tt", s), 8, rest))
                   / 2 - COUNT_TARGET - 2, -1e9, 1e9, xtol=1e3)
    fit = edited_fit("tt", shift)
    expected = expected_calibration(fit)
    progress(case, f"bands moved by {shift / 1e6:+.1f} MHz, band 7 at {window_count(fit, 7, rest):.1f} and "
                   f"band 8 at {window_count(fit, 8, rest):.1f} counts")
    assert expected.lock_band in (7, 8)
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected, case)
    harness.check_windows(case)
    record(case, shift_mhz=round(shift / 1e6, 3), **figures)


@cocotb.test()
async def gain_above_minimum(dut):
    """A fine gain that gives delta N 52 locks with the trim clamped to 31."""
    case = "gain_above_minimum"
    scale = scale_for_gain("tt", DELTA_MIN + 5)
    fit = edited_fit("tt", fine_scale=scale)
    expected = expected_calibration(fit)
    progress(case, f"fine polynomial x {scale:.4f}, delta N {expected.delta:.1f} from the fit")
    assert expected.trim == 31 and expected.clamped
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected, case)
    harness.check_windows(case)
    record(case, fine_scale=round(scale, 4), **figures)


@cocotb.test()
async def gain_below_minimum(dut):
    """A fine gain that gives delta N 42 fails before the division, and again at each recalibration."""
    case = "gain_below_minimum"
    scale = scale_for_gain("tt", DELTA_MIN - 5)
    fit = edited_fit("tt", fine_scale=scale)
    progress(case, f"fine polynomial x {scale:.4f}, delta N {expected_calibration(fit).delta:.1f} from the fit")
    harness = await started(dut, fit)
    await failed_as_expected(harness, (CAUSE_GAIN_LOW,), case)
    harness.check_windows(case)
    record(case, fine_scale=round(scale, 4))


@cocotb.test()
async def gain_zero(dut):
    """No fine gain: delta N reads 0 or one count off it, and every recalibration fails."""
    case = "gain_zero"
    progress(case, "fine polynomial x 0")
    harness = await started(dut, edited_fit("tt", fine_scale=0.0))
    cause = await failed_as_expected(harness, (CAUSE_GAIN_SIGN, CAUSE_GAIN_LOW), case)
    harness.check_windows(case)
    record(case, cause=cause)


@cocotb.test()
async def gain_negative(dut):
    """A fine gain of the wrong sign fails on the sign check, and again at each recalibration."""
    case = "gain_negative"
    progress(case, "fine polynomial x -1")
    harness = await started(dut, edited_fit("tt", fine_scale=-1.0))
    await failed_as_expected(harness, (CAUSE_GAIN_SIGN,), case)
    harness.check_windows(case)
    record(case)


@cocotb.test()
async def out_of_range(dut):
    """Band 0 runs 60 counts above the target, so no band can reach it."""
    case = "out_of_range"
    shift = shift_for_count("tt", 0, COUNT_TARGET + 60)
    progress(case, f"bands moved by {shift / 1e6:+.1f} MHz")
    fit = edited_fit("tt", shift)
    assert expected_calibration(fit).out_of_range
    harness = await started(dut, fit)
    await failed_as_expected(harness, (CAUSE_BAND_RANGE,), case, retries=(0, 0))
    harness.check_windows(case)
    record(case, shift_mhz=round(shift / 1e6, 3))


@cocotb.test()
async def loss_by_count(dut):
    """After lock the oscillator moves 300 MHz up; with the comparator held inside its window, the count alone
    drops lock, and without auto recalibration the controller keeps tracking."""
    case = "loss_by_count"
    fit = edited_fit("tt")
    harness = await started(dut, fit)
    await harness.write(CONTROL, ENABLE)
    figures = await locked_as_expected(harness, expected_calibration(fit), case)

    # Move the oscillator and hold the comparator inside
    harness.hold_window = True
    harness.plant.fit = shifted(fit, 300e6)
    progress(case, "oscillator moved by +300 MHz, comparator held inside its window")
    waited = await harness.until(lambda: not harness.signal("locked"), 2 * WINDOW_PERIOD_CYCLES,
                                 f"{case}: loss of lock")
    status = await harness.read(STATUS)
    count = await harness.read(COUNT)
    progress(case, f"lock dropped {waited * CYCLE_US:.2f} us after the move, last count {count}")
    assert status & LOST_COUNT and not status & LOST_VINT, f"{case}: status {status:#06x}"
    assert abs(count - COUNT_TARGET) >= 4

    # Stay in track past the lock timeout without a recalibration
    for _ in range((TIMEOUT_WINDOWS + 1) * WINDOW_PERIOD_CYCLES):
        await harness.cycles(1)
        assert harness.state() == TRACK and harness.signal("pump_en") and not harness.signal("locked")
    harness.check_windows(case)
    record(case, loss_us=round(waited * CYCLE_US, 3), count=count, lock_us=figures["lock_us"])


@cocotb.test()
async def loss_by_vint(dut):
    """After lock vint is knocked below the window; lock drops at once and auto recalibration locks again."""
    case = "loss_by_vint"
    fit = edited_fit("tt")
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected_calibration(fit), case)

    # Knock vint out of its window
    reports = harness.vint_reports
    harness.plant.vint = fit.window.low_v - 0.05
    progress(case, f"vint set to {harness.plant.vint:.3f} V")
    waited = await harness.until(lambda: not harness.signal("locked"), 10, f"{case}: loss of lock")
    assert harness.vint_reports > reports, f"{case}: the plant never reported vint low"
    status = await harness.read(STATUS)
    assert status & LOST_VINT, f"{case}: status {status:#06x}"

    # Recalibrate and lock again
    await harness.until(lambda: harness.signal("fast_start"), 10, f"{case}: recalibration")
    again = harness.cycle
    await harness.until(lambda: harness.signal("locked"), LOCK_LIMIT_CYCLES, f"{case}: lock after recalibration")
    relock = (harness.cycle - again) * CYCLE_US
    progress(case, f"lock dropped after {waited} cycles, locked again {relock:.2f} us after the restart")
    assert (await harness.read(STATUS)) & LOST_VINT
    harness.check_windows(case)
    record(case, relock_us=round(relock, 3), lock_us=figures["lock_us"])


@cocotb.test()
async def registers(dut):
    """Reset values, writes, reserved values, read-only and unused addresses, a manual lock and the self-test."""
    case = "registers"
    fit = edited_fit("tt")
    harness = await started(dut, fit)
    await harness.write(CONTROL, 0)
    await harness.until(lambda: harness.state() == IDLE and harness.signal("pd"), 5, f"{case}: power-down")

    # Check the reset values
    values = [await harness.read(address) for address in range(16)]
    defaults = {CONTROL: 0, MANUAL_BAND: 8, MANUAL_TRIM: 20, COUNT_TARGET_ADDR: 4096, GAIN_TARGET_ADDR: GAIN_TARGET,
                SELFTEST_LOW: SELFTEST_LOW_COUNT, SELFTEST_HIGH: SELFTEST_HIGH_COUNT, RETRIES: 0}
    for address, value in defaults.items():
        assert values[address] == value, f"{case}: address {address} reads {values[address]:#x}, not {value:#x}"
    assert values[UNUSED[0]:] == [0, 0], f"{case}: unused addresses read {values[UNUSED[0]:]}"

    # Write each register, then try reserved values
    writes = [(MANUAL_BAND, 11, [16, 0x8003]), (MANUAL_TRIM, 7, [0, 32, 0x100]),
              (COUNT_TARGET_ADDR, 4000, [0, 0x4000]), (GAIN_TARGET_ADDR, 1000, [0]),
              (SELFTEST_LOW, 4000, [0x4000, 0x8000 | 4096]), (SELFTEST_HIGH, 4200, [0xC000]),
              (CONTROL, AUTO_RECAL, [0x40 | ENABLE, 0x8000 | ENABLE])]
    for address, value, reserved in writes:
        await harness.write(address, value)
        assert await harness.read(address) == value, f"{case}: address {address} does not keep {value}"
        for wrong in reserved:
            await harness.write(address, wrong)
            read = await harness.read(address)
            assert read == value, f"{case}: reserved value {wrong:#x} changed address {address} to {read:#x}"
    assert harness.state() == IDLE, f"{case}: a reserved control value started the controller"

    # Read-only and unused addresses ignore writes
    before = [await harness.read(address) for address in range(16)]
    for address in [*range(STATUS, SELFTEST_HIGH), *UNUSED]:
        await harness.write(address, 0xFFFF)
    after = [await harness.read(address) for address in range(16)]
    assert after == before, f"{case}: writes to read-only or unused addresses changed {before} to {after}"
    assert after[RETRIES] == 0 and after[UNUSED[0]:] == [0, 0]
    progress(case, "reset values, writes, reserved values and read-only addresses as expected")

    # Lock on manual band and trim
    expected = expected_calibration(fit)
    for address, value in ((MANUAL_BAND, expected.lock_band), (MANUAL_TRIM, 20), (COUNT_TARGET_ADDR, 4096),
                           (GAIN_TARGET_ADDR, GAIN_TARGET), (SELFTEST_LOW, SELFTEST_LOW_COUNT),
                           (SELFTEST_HIGH, SELFTEST_HIGH_COUNT)):
        await harness.write(address, value)
    manual = ENABLE | MANUAL_BAND_EN | MANUAL_TRIM_EN
    await harness.write(CONTROL, manual | START)
    start = harness.cycle
    await harness.until(lambda: harness.signal("locked"), LOCK_LIMIT_CYCLES, f"{case}: manual lock")
    manual_us = (harness.cycle - start) * CYCLE_US
    assert harness.signal("band") == expected.lock_band and harness.signal("ptrim") == 20
    assert await harness.read(BAND) == expected.lock_band and await harness.read(TRIM) == 20

    # Rerun the self-test in lock
    _, count, status = await rerun_selftest(harness, case, manual)
    progress(case, f"manual lock in band {expected.lock_band} at trim 20 after {manual_us:.2f} us, "
                   f"self-test count {count}, status {status:#06x}")
    assert status & SELFTEST_PASS and SELFTEST_LOW_COUNT <= count <= SELFTEST_HIGH_COUNT
    harness.check_windows(case)
    record(case, manual_lock_us=round(manual_us, 3), selftest_count=count)


@cocotb.test()
async def monitor_decoding(dut):
    """Forced gain windows in bands 0, 3, 9 and 15 give residuals above and below 64, all read exactly."""
    case = "monitor_decoding"
    harness = await started(dut, edited_fit("tt"))
    for band in (0, 3, 9, 15):
        before = len(harness.windows)
        await harness.write(MANUAL_BAND, band)
        await harness.write(CONTROL, ENABLE | START | MANUAL_BAND_EN)
        await harness.until(lambda: len(harness.windows) >= before + 2, 2000 + 2 * WINDOW_PERIOD_CYCLES,
                            f"{case}: windows in band {band}")
    harness.check_windows(case)
    residuals = [read % CARRY_WEIGHT for _, read in harness.windows]
    high = sum(residual >= 64 for residual in residuals)
    low = len(residuals) - high
    progress(case, f"{len(residuals)} windows read exactly, {high} with a residual of 64 or more, {low} below, "
                   f"counts {', '.join(str(read) for _, read in harness.windows)}")
    assert high >= 2 and low >= 2, f"{case}: residuals {residuals} do not cover both sides of 64"
    record(case, windows=len(residuals), residuals_high=high, residuals_low=low)


def search_step(harness: Harness, trial_bit: int):
    return lambda: harness.state() == SEARCH and int(harness.dut.step_q.value) == trial_bit


def gain_window(harness: Harness, neighbour: int, direction: str):
    return lambda: (harness.state() == GAIN and int(harness.dut.on_neighbour_q.value) == neighbour
                    and harness.signal(f"cal_{direction}"))


def first_track_window(harness: Harness):
    return lambda: harness.state() == TRACK and int(harness.dut.release_windows_q.value) == 0


async def garbled_lock(dut, case: str, where: str, chooser, repeats: int):
    """Lose one carry in the chosen window at tt; the controller must still lock as the fit gives, within the
    lock time limit, after the given number of search repeats."""
    fit = edited_fit("tt")
    harness = await started(dut, fit)
    harness.garble(chooser(harness))
    progress(case, f"one carry lost in {where}")
    figures = await locked_as_expected(harness, expected_calibration(fit), case)
    recalibrations, searches = retries_of(await harness.read(RETRIES))
    progress(case, f"{searches} search repeats and {recalibrations} recalibrations before the lock")
    assert (recalibrations, searches) == (0, repeats), f"{case}: {recalibrations} recalibrations, {searches} repeats"
    harness.check_windows(case, garbles=1)
    record(case, search_repeats=searches, recalibrations=recalibrations, **figures)


@cocotb.test()
async def garbled_search_start(dut):
    """The first search window, band 8, reads one carry low, so the search ends on band 8: the centre measured in
    band 8 disagrees with its search count and the search is repeated."""
    await garbled_lock(dut, "garbled_search_start", "the first search window", lambda h: search_step(h, 8), 1)


@cocotb.test()
async def garbled_search_step(dut):
    """The third search window reads one carry low, below the band kept before it: the search is repeated at once."""
    await garbled_lock(dut, "garbled_search_step", "the third search window", lambda h: search_step(h, 2), 1)


@cocotb.test()
async def garbled_gain_search_band(dut):
    """The forced-up window in the search band reads one carry low: its centre disagrees with the search."""
    await garbled_lock(dut, "garbled_gain_search_band", "the search band's forced-up window",
                       lambda h: gain_window(h, 0, "up"), 1)


@cocotb.test()
async def garbled_gain_neighbour(dut):
    """The forced-down window in the neighbour band reads one carry low: its centre disagrees with the search."""
    await garbled_lock(dut, "garbled_gain_neighbour", "the neighbour band's forced-down window",
                       lambda h: gain_window(h, 1, "dn"), 1)


@cocotb.test()
async def garbled_track(dut):
    """The first window after release reads one carry low and lock follows a window later; a window read one carry
    low in lock drops lock by its count, and auto recalibration locks again."""
    case = "garbled_track"
    fit = edited_fit("tt")
    expected = expected_calibration(fit)
    harness = await started(dut, fit)
    harness.garble(first_track_window(harness))
    progress(case, "one carry lost in the first window after release")
    figures = await locked_as_expected(harness, expected, case)
    assert (await harness.read(RETRIES)) == 0, f"{case}: a retry before the lock"

    # Garble a window in lock
    harness.garble(lambda: harness.state() == TRACK and harness.signal("locked"))
    progress(case, "one carry lost in a window in lock")
    waited = await harness.until(lambda: not harness.signal("locked"), 2 * WINDOW_PERIOD_CYCLES,
                                 f"{case}: loss of lock")
    assert (await harness.read(STATUS)) & LOST_COUNT, f"{case}: lock dropped, but not by the count"
    again = harness.cycle
    await harness.until(lambda: harness.signal("locked"), LOCK_LIMIT_CYCLES, f"{case}: lock after recalibration")
    relock = (harness.cycle - again) * CYCLE_US
    band, trim = harness.signal("band"), harness.signal("ptrim")
    progress(case, f"lock dropped {waited * CYCLE_US:.2f} us after the garble, locked again {relock:.2f} us later "
                   f"in band {band} at trim {trim}")
    assert band == expected.lock_band and abs(trim - expected.trim) <= 1
    harness.check_windows(case, garbles=2)
    record(case, relock_us=round(relock, 3), **figures)


@cocotb.test()
async def lock_timeout(dut):
    """The comparator reports vint high through every window, so no window is good: each release times out after
    eight windows, and the third recalibration ends in cal_error with the timeout cause."""
    case = "lock_timeout"
    harness = await started(dut, edited_fit("tt"))
    harness.stuck_high = True
    progress(case, "vint_high held at 1")
    await failed_as_expected(harness, (CAUSE_LOCK_TIMEOUT,), case)
    harness.check_windows(case)
    record(case, failed_us=round(harness.error_time_us(), 3))


@cocotb.test()
async def timeout_retry_locks(dut):
    """The oscillator moves 150 MHz down at the first release, beyond vint's reach: the release times out, and
    the recalibration finds the new band and locks."""
    case = "timeout_retry_locks"
    fit = edited_fit("tt")
    moved = shifted(fit, RELEASE_SHIFT_HZ)
    expected = expected_calibration(moved)
    harness = await started(dut, fit)
    await harness.until(lambda: harness.signal("pump_en"), LOCK_LIMIT_CYCLES, f"{case}: release")
    released = harness.cycle
    harness.plant.fit = moved
    progress(case, f"released in band {harness.signal('band')}, oscillator moved by {RELEASE_SHIFT_HZ / 1e6:+.0f} MHz")
    await harness.until(lambda: harness.signal("locked") or harness.signal("cal_error"), VERDICT_LIMIT_CYCLES,
                        f"{case}: lock after the timeout")
    status = await harness.read(STATUS)
    assert not status & CAL_ERROR, f"{case}: calibration failed, cause {cause_of(status)}"
    recalibrations, searches = retries_of(await harness.read(RETRIES))
    band, trim = harness.signal("band"), harness.signal("ptrim")
    delta = signed16(await harness.read(DELTA))
    relock = (harness.lock_cycle - released) * CYCLE_US
    progress(case, f"locked {relock:.2f} us after the first release, {harness.lock_time_us():.2f} us after reset "
                   f"release, in band {band} (fit {expected.lock_band}), trim {trim} (fit {expected.trim}), delta N "
                   f"{delta} (fit {expected.delta:.1f}), {recalibrations} recalibrations")
    assert (recalibrations, searches) == (1, 0), f"{case}: {recalibrations} recalibrations, {searches} repeats"
    assert band == expected.lock_band or expected.close, f"{case}: band {band}, fit gives {expected.lock_band}"
    assert abs(delta - expected.delta) <= 3 and abs(trim - expected.trim) <= 1
    harness.check_windows(case)
    record(case, band=band, trim=trim, delta_n=delta, lock_us=round(harness.lock_time_us(), 3),
           relock_us=round(relock, 3), recalibrations=recalibrations)


@cocotb.test()
async def search_repeats_exhausted(dut):
    """The third window of every search reads one carry low: the fourth rejected search ends in cal_error with
    the search cause."""
    case = "search_repeats_exhausted"
    harness = await started(dut, edited_fit("tt"))
    harness.garble(search_step(harness, 2), times=SEARCH_REPEATS + 1)
    progress(case, "one carry lost in the third window of every search")
    await failed_as_expected(harness, (CAUSE_SEARCH,), case, retries=(0, SEARCH_REPEATS))
    harness.check_windows(case, garbles=SEARCH_REPEATS + 1)
    record(case, failed_us=round(harness.error_time_us(), 3))


@cocotb.test()
async def selftest_rerun(dut):
    """Two reruns by register write in lock each take the first window that starts after the write and pass; a
    request during the band search is answered by the self-test after lock, not by a window in acquisition."""
    case = "selftest_rerun"
    fit = edited_fit("tt")
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected_calibration(fit), case)
    figures.update(await selftest_after_lock(harness, case))

    # Rerun twice in lock
    counts = []
    for run in (1, 2):
        index, count, status = await rerun_selftest(harness, case, ENABLE | AUTO_RECAL)
        progress(case, f"rerun {run}: count {count}, {verdict(status)}, window {index}")
        assert status & SELFTEST_PASS and status & LOCKED, f"{case}: rerun {run} status {status:#06x}"
        counts.append(count)

    # Restart, and request the self-test during the search
    await harness.write(CONTROL, ENABLE | AUTO_RECAL | START)
    await harness.until(lambda: harness.state() == SEARCH, LOCK_LIMIT_CYCLES, f"{case}: search after the restart")
    await harness.write(CONTROL, ENABLE | AUTO_RECAL | SELFTEST)
    status = await harness.read(STATUS)
    assert not status & (SELFTEST_DONE | SELFTEST_PASS), f"{case}: request in the search left {status:#06x}"
    await harness.until(lambda: harness.signal("locked"), LOCK_LIMIT_CYCLES, f"{case}: lock after the restart")
    assert harness.dut.selftest_done_q.value == 0, f"{case}: a self-test finished before the lock"
    again = await selftest_after_lock(harness, case, losses=1)
    harness.check_windows(case)
    record(case, rerun_counts=counts, restart_selftest_count=again["selftest_count"], **figures)


@cocotb.test()
async def selftest_window_outside(dut):
    """With the pass window moved above and then below the lock count, reruns fail while the loop stays locked;
    with the reset values written back, a rerun passes."""
    case = "selftest_window_outside"
    fit = edited_fit("tt")
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected_calibration(fit), case)
    figures.update(await selftest_after_lock(harness, case))

    # Move the pass window off the lock count, then back
    results = []
    for low, high, passes in ((4100, 4200, False), (3900, 4090, False),
                              (SELFTEST_LOW_COUNT, SELFTEST_HIGH_COUNT, True)):
        await harness.write(SELFTEST_LOW, low)
        await harness.write(SELFTEST_HIGH, high)
        index, count, status = await rerun_selftest(harness, case, ENABLE | AUTO_RECAL)
        progress(case, f"pass window {low} to {high}: count {count}, {verdict(status)}, window {index}")
        assert bool(status & SELFTEST_PASS) == passes, f"{case}: window {low} to {high}, status {status:#06x}"
        assert status & LOCKED and harness.lock_losses == 0, f"{case}: lock lost in the self-test"
        assert abs(count - COUNT_TARGET) < LOSS_TOLERANCE
        results.append({"low": low, "high": high, "count": count, "pass": int(passes)})
    harness.check_windows(case)
    record(case, reruns=results, **figures)


def unreachable_band(fit: fitfile.Fit, lock_band: int) -> int:
    """The band nearest the lock band whose count stays outside the pass window by more than the loss tolerance
    wherever vint and vfine lie. With vint at its rail a static phase error keeps the proportional pump on, so
    vfine alone carries a band two steps away to the target."""
    for band in sorted(range(16), key=lambda band: (abs(band - lock_band), -band)):
        least, greatest = count_span(fit, band)
        if least > SELFTEST_HIGH_COUNT + LOSS_TOLERANCE or greatest < SELFTEST_LOW_COUNT - LOSS_TOLERANCE:
            return band
    raise AssertionError("every band can reach the target")


@cocotb.test()
async def selftest_band_off(dut):
    """The manual band register forces the nearest band that vint and vfine cannot bring to the target: the loop
    never locks, and a self-test requested in track fails with the band's own count."""
    case = "selftest_band_off"
    fit = edited_fit("tt")
    expected = expected_calibration(fit)
    band = unreachable_band(fit, expected.lock_band)
    least, greatest = count_span(fit, band)
    progress(case, f"band {band} forced, {band - expected.lock_band:+d} from the lock band {expected.lock_band}, "
                   f"counting {least:.1f} to {greatest:.1f} over vint's and vfine's ranges")
    harness = await started(dut, fit)
    await harness.write(MANUAL_BAND, band)
    await harness.write(MANUAL_TRIM, expected.trim)
    manual = ENABLE | AUTO_RECAL | MANUAL_BAND_EN | MANUAL_TRIM_EN
    await harness.write(CONTROL, manual | START)

    # Request the self-test once the first window in track has finished
    await harness.until(lambda: harness.state() == TRACK, LOCK_LIMIT_CYCLES, f"{case}: release")
    released = len(harness.windows)
    await harness.until(lambda: len(harness.windows) > released, 2 * WINDOW_PERIOD_CYCLES, f"{case}: first window")
    index, count, status = await rerun_selftest(harness, case, manual)
    progress(case, f"self-test in track: count {count}, {verdict(status)}, window {index}, locked {status & LOCKED}")
    assert not status & SELFTEST_PASS, f"{case}: self-test passed in band {band} with count {count}"
    assert abs(count - COUNT_TARGET) > LOSS_TOLERANCE, f"{case}: count {count} near the target"
    assert harness.lock_cycle is None, f"{case}: locked in band {band}"
    harness.check_windows(case)
    record(case, band=band, lock_band=expected.lock_band, selftest_count=count, selftest_pass=0)


@cocotb.test()
async def selftest_off_target(dut):
    """The oscillator moves 300 MHz down as a rerun's window starts, with the comparator held inside its window:
    the self-test fails, lock drops by the count at the end of that same window, the result holds through the
    recalibration, and the self-test after the new lock passes."""
    case = "selftest_off_target"
    fit = edited_fit("tt")
    moved = shifted(fit, LOCKED_SHIFT_HZ)
    harness = await started(dut, fit)
    figures = await locked_as_expected(harness, expected_calibration(fit), case)
    figures.update(await selftest_after_lock(harness, case))

    # Move the oscillator as the rerun's window starts
    await harness.write(CONTROL, ENABLE | AUTO_RECAL | SELFTEST)
    await harness.until(lambda: harness.dut.selftest_active_q.value == 1, 2 * WINDOW_PERIOD_CYCLES,
                        f"{case}: rerun window")
    harness.hold_window = True
    harness.plant.fit = moved
    progress(case, f"oscillator moved by {LOCKED_SHIFT_HZ / 1e6:+.0f} MHz, comparator held inside its window")
    await harness.until(lambda: harness.dut.selftest_done_q.value == 1, 2 * WINDOW_PERIOD_CYCLES,
                        f"{case}: self-test")
    dropped = not harness.signal("locked")
    harness.hold_window = False
    status = await harness.read(STATUS)
    count = await harness.read(SELFTEST_COUNT)
    index = harness.selftest_windows[-1]
    progress(case, f"self-test count {count}, {verdict(status)}, lock dropped with it: {dropped}")
    assert count == harness.windows[index][0], f"{case}: count {count}, plant {harness.windows[index][0]}"
    assert not status & SELFTEST_PASS and status & SELFTEST_DONE, f"{case}: status {status:#06x}"
    assert dropped and status & LOST_COUNT, f"{case}: lock not dropped by the self-test window's count"
    assert abs(count - COUNT_TARGET) >= LOSS_TOLERANCE

    # Hold the result through the recalibration, and pass the self-test after the new lock
    await harness.until(lambda: harness.state() == GAIN, LOCK_LIMIT_CYCLES, f"{case}: recalibration")
    held = await harness.read(STATUS)
    assert held & SELFTEST_DONE and not held & SELFTEST_PASS, f"{case}: result lost in the recalibration"
    assert await harness.read(SELFTEST_COUNT) == count
    await harness.until(lambda: harness.signal("locked"), LOCK_LIMIT_CYCLES, f"{case}: lock after recalibration")
    again = await selftest_after_lock(harness, case, losses=1)
    harness.check_windows(case)
    record(case, failed_count=count, relock_band=harness.signal("band"),
           relock_selftest_count=again["selftest_count"], **figures)
