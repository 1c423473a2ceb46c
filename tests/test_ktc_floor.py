# ----------------------------------------------------------------------------
# test_ktc_floor.py   tests of the noise benches' kT/C floor
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

import fit

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "ktc_floor.py"

sys.path.insert(0, str(ROOT / "benches"))

import ktc_floor  # noqa: E402

UNITS = ["x36", "x41", "x9", "x15", "x5", "x11", "x28", "x37"]


def listing(values):
    names = " ".join(f"c.xsampler.{name}.c1" for name in values)
    numbers = " ".join(f"{value:.6e}" for value in values.values())
    return f"""
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
 Capacitor: Fixed capacitor
     device   c.xsampler.cw24 {names}
      model   C
capacitance   4.43e-14 {numbers}
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
vsample_uv = 4.0e+01
vamplify_uv = 1.0e+02
"""


@pytest.fixture(scope="module")
def netlist():
    return (CASES / "sampler_extracted.spice").read_text()


def test_floor_takes_the_devices_alone(netlist):
    # 1 pF units, 4 pF a side at 358.15 K: sqrt(k T (2 / 4 pF)) = 49.723 uV,
    # where the 177 fF of overlap on each side would give 48.66 uV
    floor, total = ktc_floor.noise_figures(netlist, listing(dict.fromkeys(UNITS, 1e-12)))
    assert floor == pytest.approx(49.723, rel=1e-4)
    assert total == pytest.approx(math.hypot(49.723, 100.0), rel=1e-5)


def test_floor_of_unequal_sides(netlist):
    # p side 4 pF, n side 2 pF: sqrt(k T (1/4 pF + 1/2 pF)) = 60.899 uV
    values = dict.fromkeys(UNITS[:4], 1e-12) | dict.fromkeys(UNITS[4:], 0.5e-12)
    floor, _ = ktc_floor.noise_figures(netlist, listing(values))
    assert floor == pytest.approx(60.899, rel=1e-4)


def test_sampled_part_above_the_floor(netlist):
    log = listing(dict.fromkeys(UNITS, 1e-12)).replace("vsample_uv = 4.0e+01", "vsample_uv = 6.0e+01")
    _, total = ktc_floor.noise_figures(netlist, log)
    assert total == pytest.approx(math.hypot(60.0, 100.0), rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("c.xsampler.x41.c1 ", ""),              "does not match its names"),
    (lambda log: log.replace("c.xsampler.x41.c1", "c.xsampler.x42.c1"), "MIM device x41"),
    (lambda log: log.replace("TEMP = 85.000000", "TEMP = 27.000000", 1), "2 analysis temperatures"),
    (lambda log: log.replace("vamplify_uv = 1.0e+02", ""),            "no value of vamplify_uv"),
    (lambda log: log + "vsample_uv = 41\n",                           "vsample_uv was printed 2 times"),
])
def test_garbled_log_fails(netlist, change, message):
    with pytest.raises(fit.FitError, match=message):
        ktc_floor.noise_figures(netlist, change(listing(dict.fromkeys(UNITS, 1e-12))))


def test_script_prints_figures(tmp_path, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "run.log").write_text(listing(dict.fromkeys(UNITS, 1e-12)))
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert fit.read_values(done.stdout, "vsample_ktc_uv") == pytest.approx([49.723], rel=1e-4)
    assert len(fit.read_values(done.stdout, "vn_uv")) == 1


def test_script_fails_without_log(tmp_path, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "run.log" in done.stderr and "vn_uv" not in done.stdout
