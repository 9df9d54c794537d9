"""qpll_ctrl cold start around the loop model"""

import json
import math
import os

import cocotb

from qpll.model import fit as fitfile
from qpll_harness import progress, started

CASE = "cold_start"


def variable(name: str) -> str:
    value = os.environ.get(name)
    assert value, f"{CASE}: {name} is not set"
    return value


@cocotb.test()
async def cold_start(dut):
    """From reset to stop_us after its release, with the controller's reset settings."""
    path = variable("QPLL_FIT")
    stop_us = float(variable("QPLL_STOP_US"))
    results = variable("QPLL_COLD_START_RESULTS")
    fit = fitfile.load(path)
    stop_cycles = math.ceil(stop_us * 1e-6 / fit.period_s)
    progress(CASE, f"{fit.corner} fit ({fit.source}) from {path}, {stop_cycles} cycles from reset release")

    # Release reset and run to the stop, noting when locked rises
    harness = await started(dut, fit)
    while harness.released_cycles() < stop_cycles:
        await harness.cycles(1)
    locked = harness.lock_cycle is not None
    lock_us = round(harness.lock_time_us(), 4) if locked else None
    if locked:
        progress(CASE, f"locked {lock_us:.3f} us after reset release in band {harness.signal('band')} at k "
                       f"{harness.signal('ptrim')}")
    else:
        progress(CASE, f"locked never rose within {stop_us:g} us")

    errors = harness.plant.errors_s
    assert errors or not locked, f"{CASE}: the PFD recorded no error with the pumps on"
    figures = {"fit": path, "stop_us": stop_us, "lock_us": lock_us, "band": harness.signal("band"),
               "ptrim": harness.signal("ptrim"), "cal_error": harness.cal_error_seen,
               "locked": bool(harness.signal("locked")), "lock_losses": harness.lock_losses,
               "final_error_ps": errors[-1] * 1e12 if errors else None}
    progress(CASE, f"at {harness.released_cycles() * fit.period_s * 1e6:.3f} us locked {int(figures['locked'])}, "
                   f"{harness.lock_losses} losses of lock, cal_error {'seen' if harness.cal_error_seen else 'never'}"
                   + (f", last PFD error {figures['final_error_ps']:+.2f} ps" if errors else ""))
    with open(results, "w") as stream:
        json.dump(figures, stream, indent=1)
