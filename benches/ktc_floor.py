# ----------------------------------------------------------------------------
# ktc_floor.py   analytic kT/C floor and total of the noise benches
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402


def simulated_kelvin(log):
    """The one temperature at which the run's analyses were done."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(found) != 1:
        raise fit.FitError(f"the log gives {len(found)} analysis temperatures, not one")
    return found.pop() + 273.15


def side_capacitance(sampler, values, side):
    """Sum of the MIM devices of one side as simulated, without what lies beside them."""
    devices, _ = fit.sampler_units(sampler, side)
    return sum(fit.group_capacitance(devices, dict.fromkeys(devices, 0.0), values).values())


def noise_figures(netlist, log):
    """vsample_ktc_uv and vn_uv from the simulated netlist and the deck's log."""
    sampler = fit.subcircuit(netlist, "bg_sampler")
    values = fit.listed_capacitors(log)
    kt = fit.BOLTZMANN * simulated_kelvin(log)
    floor = 1e6 * math.sqrt(kt * sum(1 / side_capacitance(sampler, values, side) for side in fit.SIDES))

    printed = {}
    for name in ("vsample_uv", "vamplify_uv"):
        found = fit.read_values(log, name)
        if len(found) != 1:
            raise fit.FitError(f"{name} was printed {len(found)} times")
        printed[name] = found[0]
    sampled = max(printed["vsample_uv"], floor)
    return floor, math.hypot(sampled, printed["vamplify_uv"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise fit.FitError("SIGNOFF_DIR is not set") from None
    try:
        netlist = (folder / "cells.spice").read_text()
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise fit.FitError(f"{error.filename}: {error.strerror}") from None
    floor, total = noise_figures(netlist, log)
    print(f"vsample_ktc_uv = {floor:.10g}")
    print(f"vn_uv = {total:.10g}")


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        print(f"kT/C floor: {error}", file=sys.stderr)
        sys.exit(1)
