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
                          COUNT_TARGET_ADDR, CYCLE_US, DELTA, ENABLE, GAIN, GAIN_TARGET_ADDR, IDLE, LOST_COUNT,
                          LOST_VINT, MANUAL_BAND, MANUAL_BAND_EN, MANUAL_TRIM, MANUAL_TRIM_EN, RETRIES, SEARCH,
                          SELFTEST, SELFTEST_COUNT, SELFTEST_PASS, SELFTEST_WINDOW, START, STATUS, TRACK, TRIM,
                          Harness, cause_of, progress, retries_of, started)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Fit file of each corner; every case but the corner locks uses the typical one
FIT_FILE = "fit_{corner}.json"

# Controller settings, as in qpll_ctrl
COUNT_TARGET = 4096
GAIN_TARGET = 1780
WINDOW_CYCLES = 256
CAL_TRIM = 3
DELTA_MIN = 47
EDGE_MARGIN = 20
TIMEOUT_WINDOWS = 8
RETRY_LIMIT = 3
SEARCH_REPEATS = 3

# The specification's lock time limit from reset
LOCK_LIMIT_US = 40.0
LOCK_LIMIT_CYCLES = math.ceil(LOCK_LIMIT_US / CYCLE_US)
WINDOW_PERIOD_CYCLES = 280

# Longest run to a verdict: every attempt measures in eight windows and then waits out the timeout
ATTEMPTS = 1 + RETRY_LIMIT + SEARCH_REPEATS
VERDICT_LIMIT_CYCLES = 1000 + ATTEMPTS * (8 + TIMEOUT_WINDOWS) * WINDOW_PERIOD_CYCLES

# A shift of the oscillator, after release, that vint cannot follow
RELEASE_SHIFT_HZ = -150e6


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


def corner_case(corner: str):
    async def case(dut):
        name = f"lock_{corner}"
        progress(name, f"calibrating with {fit_path(corner)}")
        fit = edited_fit(corner)
        harness = await started(dut, fit)
        figures = await locked_as_expected(harness, expected_calibration(fit), name)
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
                SELFTEST_WINDOW: 4}
    for address, value in defaults.items():
        assert values[address] == value, f"{case}: address {address} reads {values[address]:#x}, not {value:#x}"
    assert values[RETRIES:] == [0, 0, 0, 0], f"{case}: retries and unused addresses read {values[RETRIES:]}"

    # Write each register, then try reserved values
    writes = [(MANUAL_BAND, 11, [16, 0x8003]), (MANUAL_TRIM, 7, [0, 32, 0x100]),
              (COUNT_TARGET_ADDR, 4000, [0, 0x4000]), (GAIN_TARGET_ADDR, 1000, [0]),
              (SELFTEST_WINDOW, 9, [256]), (CONTROL, AUTO_RECAL, [0x40 | ENABLE, 0x8000 | ENABLE])]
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
    for address in range(STATUS, 16):
        await harness.write(address, 0xFFFF)
    after = [await harness.read(address) for address in range(16)]
    assert after == before, f"{case}: writes to read-only or unused addresses changed {before} to {after}"
    assert after[RETRIES:] == [0, 0, 0, 0]
    progress(case, "reset values, writes, reserved values and read-only addresses as expected")

    # Lock on manual band and trim
    expected = expected_calibration(fit)
    for address, value in ((MANUAL_BAND, expected.lock_band), (MANUAL_TRIM, 20), (COUNT_TARGET_ADDR, 4096),
                           (GAIN_TARGET_ADDR, GAIN_TARGET), (SELFTEST_WINDOW, 4)):
        await harness.write(address, value)
    manual = ENABLE | MANUAL_BAND_EN | MANUAL_TRIM_EN
    await harness.write(CONTROL, manual | START)
    start = harness.cycle
    await harness.until(lambda: harness.signal("locked"), LOCK_LIMIT_CYCLES, f"{case}: manual lock")
    manual_us = (harness.cycle - start) * CYCLE_US
    assert harness.signal("band") == expected.lock_band and harness.signal("ptrim") == 20
    assert await harness.read(BAND) == expected.lock_band and await harness.read(TRIM) == 20

    # Self-test in lock
    await harness.write(CONTROL, manual | SELFTEST)
    await harness.until(lambda: harness.dut.selftest_done_q.value == 1, 2 * WINDOW_PERIOD_CYCLES,
                        f"{case}: self-test")
    status = await harness.read(STATUS)
    count = await harness.read(SELFTEST_COUNT)
    progress(case, f"manual lock in band {expected.lock_band} at trim 20 after {manual_us:.2f} us, "
                   f"self-test count {count}, status {status:#06x}")
    assert status & SELFTEST_PASS and abs(count - COUNT_TARGET) <= 4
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
