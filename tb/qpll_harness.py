"""qpll_ctrl harness around the loop model"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from qpll.model import fit as fitfile
from qpll.model.plant import CONTROLS, Plant

PERIOD_PS = 6666
CYCLE_US = PERIOD_PS * 1e-6
RESET_CYCLES = 4

# Register map
CONTROL, MANUAL_BAND, MANUAL_TRIM, COUNT_TARGET_ADDR, GAIN_TARGET_ADDR, SELFTEST_LOW = range(6)
STATUS, BAND, TRIM, COUNT, DELTA, SELFTEST_COUNT, RETRIES, SELFTEST_HIGH = range(6, 14)
ENABLE, START, AUTO_RECAL, MANUAL_BAND_EN, MANUAL_TRIM_EN, SELFTEST = (1 << bit for bit in range(6))
LOCKED, CAL_ERROR, CLAMPED, LOST_COUNT, LOST_VINT, SELFTEST_DONE, SELFTEST_PASS = (1 << bit for bit in range(7))

# Controller states and failure causes
IDLE, BIAS_FAST, BIAS_SETTLE, SEARCH, GAIN, CHECK = range(6)
TRACK, FAIL = 10, 11
CAUSE_GAIN_SIGN, CAUSE_GAIN_LOW, CAUSE_BAND_RANGE, CAUSE_LOCK_TIMEOUT, CAUSE_SEARCH = range(1, 6)
CARRY_BIT = 64
CARRY_WEIGHT = 128


def cause_of(status: int) -> int:
    return status >> 12 & 7


def retries_of(value: int) -> tuple[int, int]:
    """Recalibrations and search repeats from the RETRIES register."""
    return value & 15, value >> 4 & 15


def progress(case: str, text: str) -> None:
    print(f"{case}: {text}", flush=True)


class Harness:
    """Steps the plant once a reference cycle from the controller's outputs and drives its inputs back."""

    def __init__(self, dut, fit: fitfile.Fit):
        self.dut = dut
        self.plant = Plant(fit, start="reset")
        self.controls = [(name, getattr(dut, name)) for name in CONTROLS]
        self.cycle = 0
        self.release_cycle = None
        self.lock_cycle = None
        self.error_cycle = None
        self.was_locked = 0
        self.lock_losses = 0
        self.cal_error_seen = False
        self.hold_window = False
        self.stuck_high = False
        self.vint_reports = 0
        self.windows: list[tuple[int, int]] = []
        self.window_starts: list[int] = []
        self.selftest_windows: list[int] = []
        self.lock_windows: list[int] = []
        self.start_cycle = None
        self.clear_was_high = False
        self.garbles: list[list] = []
        self.garbled: list[int] = []
        self.garble_armed = False
        self.garble_holding = False
        self.gate_was_open = False
        self.carry_driven = 0

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_wr.value = 0
        dut.reg_rd.value = 0
        dut.mon_cnt.value = 0
        dut.vint_low.value = 0
        dut.vint_high.value = 0
        Clock(dut.clk, PERIOD_PS, unit="ps").start()
        cocotb.start_soon(self.drive())
        await self.cycles(RESET_CYCLES)
        dut.rst_n.value = 1
        self.release_cycle = self.cycle

        # The register block answers once the reset synchroniser has let go
        await self.cycles(RESET_CYCLES)

    async def drive(self):
        dut = self.dut
        done = dut.u_monitor.done_q
        read = dut.u_monitor.count_q
        while True:
            await RisingEdge(dut.clk)
            await Timer(1, unit="ns")
            self.cycle += 1

            # Note where each window starts, from the rising edge of mon_clr
            clear = int(dut.mon_clr.value)
            if clear and not self.clear_was_high:
                self.start_cycle = self.cycle
            self.clear_was_high = clear

            # Compare each finished window with the plant's own count, and note the self-test windows
            if int(done.value):
                if int(dut.selftest_active_q.value):
                    self.selftest_windows.append(len(self.windows))
                self.windows.append((self.plant.count, int(read.value)))
                self.window_starts.append(self.start_cycle)

            # Pick the windows to garble as their gate opens
            gate_open = int(dut.mon_en.value)
            if gate_open and not self.gate_was_open:
                self.garble_armed = self.take_garble()
            self.gate_was_open = gate_open

            # Follow lock and calibration failures
            locked = int(dut.locked.value)
            if self.lock_cycle is None and locked:
                self.lock_cycle = self.cycle
            if locked and not self.was_locked:
                self.lock_windows.append(len(self.windows))
            if self.was_locked and not locked:
                self.lock_losses += 1
            self.was_locked = locked
            if int(dut.cal_error.value):
                self.cal_error_seen = True
                if self.error_cycle is None:
                    self.error_cycle = self.cycle

            # Step the plant and drive what it returns
            out = self.plant.step({name: int(handle.value) for name, handle in self.controls})
            if out["vint_low"] or out["vint_high"]:
                self.vint_reports += 1
            if self.hold_window:
                out["vint_low"] = out["vint_high"] = 0
            if self.stuck_high:
                out["vint_high"] = 1
            out["mon_cnt"] = self.garbled_count(out["mon_cnt"])
            dut.mon_cnt.value = out["mon_cnt"]
            dut.vint_low.value = out["vint_low"]
            dut.vint_high.value = out["vint_high"]

    def garble(self, predicate, times: int = 1):
        """Lose one carry in the next windows whose gate opens while predicate() holds."""
        self.garbles.append([predicate, times])

    def take_garble(self) -> bool:
        for entry in self.garbles:
            predicate, times = entry
            if times and predicate():
                entry[1] -= 1
                return True
        return False

    def garbled_count(self, count: int) -> int:
        """Hold cnt6 high across one of its falling edges, so that the window reads one carry low."""
        carry = count & CARRY_BIT
        if self.garble_armed and self.carry_driven and not carry:
            self.garble_armed = False
            self.garble_holding = True
            self.garbled.append(len(self.windows))
        if self.garble_holding:
            if carry:
                self.garble_holding = False
            else:
                count |= CARRY_BIT
        self.carry_driven = count & CARRY_BIT
        return count

    async def cycles(self, count: int):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await Timer(2, unit="ns")

    async def until(self, predicate, limit: int, what: str) -> int:
        for waited in range(limit):
            await RisingEdge(self.dut.clk)
            await Timer(2, unit="ns")
            if predicate():
                return waited
        raise AssertionError(f"{what}: not within {limit} cycles ({limit * CYCLE_US:.1f} us)")

    async def write(self, address: int, value: int):
        dut = self.dut
        await self.cycles(1)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_wr.value = 1
        await self.cycles(1)
        dut.reg_wr.value = 0

    async def read(self, address: int) -> int:
        dut = self.dut
        await self.cycles(1)
        dut.reg_addr.value = address
        dut.reg_rd.value = 1
        await self.cycles(1)
        dut.reg_rd.value = 0
        return int(dut.reg_rdata.value)

    def signal(self, name: str) -> int:
        return int(getattr(self.dut, name).value)

    def state(self) -> int:
        return int(self.dut.state_q.value)

    def released_cycles(self) -> int:
        return self.cycle - self.release_cycle

    def lock_time_us(self) -> float:
        """Reset release to the rising edge of locked, on the plant's reference period."""
        return (self.lock_cycle - self.release_cycle) * self.plant.period_s * 1e6

    def error_time_us(self) -> float:
        """Reset release to the rising edge of cal_error."""
        return (self.error_cycle - self.release_cycle) * self.plant.period_s * 1e6

    def check_windows(self, case: str, garbles: int = 0):
        """Every window's decoded count must equal the plant's exact count, one carry less where garbled."""
        assert self.windows, f"{case}: no monitor window finished"
        assert len(self.garbled) == garbles, f"{case}: {len(self.garbled)} windows garbled, not {garbles}"
        wanted = [exact - CARRY_WEIGHT * (index in self.garbled) for index, (exact, _) in enumerate(self.windows)]
        wrong = [(exact, read) for (exact, read), want in zip(self.windows, wanted) if read != want]
        assert not wrong, (f"{case}: {len(wrong)} of {len(self.windows)} windows misread, "
                           f"first exact {wrong[0][0]} read {wrong[0][1]}")


async def started(dut, fit: fitfile.Fit) -> Harness:
    harness = Harness(dut, fit)
    await harness.start()
    return harness
