#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_wiring.py   node capacitance split cases
# ----------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import case_runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "wiring"))

import wiring  # noqa: E402

CASES   = ROOT / "tests" / "cases"
SCRATCH = ROOT / "build" / "tests"
LATCH   = "sutrak_latch_1"


def refused(words, function, *arguments):
    return case_runner.refused(wiring.WiringError, words, function, *arguments)


# ----------------------------------------------------------------------
# Drawn wiring
# ----------------------------------------------------------------------

# A coupling capacitor counts on both of its nets, whichever is named first
def sums_good():
    sums = wiring.wiring_sums(CASES / "wiring_latch.spice", "wiring_latch")
    want = {"Q": 3.5e-15, "Q_N": 2.0e-15, "TRACK": 0.5e-15, "HOLD": 0.325e-15}
    wrong = [f"{net} {sums[net]:.4g} not {value:.4g}" for net, value in want.items()
             if not math.isclose(sums[net], value, rel_tol=1e-9)]
    return "; ".join(wrong)


# ----------------------------------------------------------------------
# Probe logs
# ----------------------------------------------------------------------

def log_good():
    value = wiring.read_capacitance((CASES / "wiring_log_good.txt").read_text(), "good")
    return "" if math.isclose(value, 25.19) else f"read {value} fF, not 25.19"


def log_refused(name, words):
    return refused(words, wiring.read_capacitance, (CASES / f"wiring_log_{name}.txt").read_text(), name)


# ----------------------------------------------------------------------
# Second calculation
# ----------------------------------------------------------------------

# The off side's emitter node carries no gain, so the probe's difference
# between the extracted and the schematic latch must be the drawn sum
def hold_probe():
    extracted = ROOT / "build" / "extracted" / f"{LATCH}.spice"
    schematic = ROOT / "build" / "schematic" / f"{LATCH}.spice"
    folder = SCRATCH / "wiring_hold"
    shutil.rmtree(folder, ignore_errors=True)
    devices = wiring.probe(folder / "schematic", wiring.flat_body(schematic, LATCH), "HOLD", 0.25)
    total = wiring.probe(folder / "extracted", wiring.flat_body(extracted, LATCH), "HOLD", 0.25)
    drawn = wiring.wiring_sums(extracted, LATCH)["HOLD"] * 1e15
    if not wiring.agrees(total - devices, drawn):
        return f"the probe gives {total - devices:.2f} fF of wiring on HOLD, the extraction {drawn:.2f} fF"
    for factor in (2, 0.5):
        if wiring.agrees(factor * (total - devices), drawn):
            return f"{factor} times the probed wiring agreed with the drawn {drawn:.2f} fF"
    if wiring.agrees(devices - total, drawn):
        return "the wiring with its sense swapped agreed"
    return ""


def agrees_edges():
    problems = []
    if not wiring.agrees(10.49, 10.0) or not wiring.agrees(9.51, 10.0):
        problems.append("just inside 5 % was refused")
    if wiring.agrees(10.51, 10.0) or wiring.agrees(9.49, 10.0):
        problems.append("just past 5 % was accepted")
    return "; ".join(problems) + refused("no drawn wiring", wiring.agrees, 1.0, 0.0)


CASES_RUN = [
    ("wiring_sums_good", sums_good),
    ("wiring_sums_garbled", lambda: refused("cannot read", wiring.wiring_sums,
                                            CASES / "wiring_latch_garbled.spice", "wiring_latch")),
    ("wiring_sums_pins", lambda: refused("has pins", wiring.wiring_sums,
                                         CASES / "wiring_latch_pins.spice", "wiring_latch")),
    ("wiring_sums_no_cell", lambda: refused("no subcircuit", wiring.wiring_sums,
                                            CASES / "wiring_latch.spice", "other_latch")),
    ("wiring_sums_no_file", lambda: refused("no netlist", wiring.wiring_sums,
                                            CASES / "wiring_missing.spice", "wiring_latch")),
    ("wiring_log_good", log_good),
    ("wiring_log_twice", lambda: log_refused("twice", "2 capacitance figures")),
    ("wiring_log_negative", lambda: log_refused("negative", "as a capacitance")),
    ("wiring_log_garbled", lambda: log_refused("garbled", "as a capacitance")),
    ("wiring_log_error", lambda: log_refused("error", "ngspice reported")),
    ("wiring_agrees_edges", agrees_edges),
    ("wiring_hold_probe", hold_probe),
]


if __name__ == "__main__":
    sys.exit(case_runner.main(__file__, {"all": CASES_RUN}, sys.argv[1:]))
