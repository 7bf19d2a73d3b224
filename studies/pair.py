#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pair.py   divider figures of an extracted latch pair
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDIES / "window"))
sys.path.insert(0, str(STUDIES.parent / "benches"))

import divide  # noqa: E402
import window  # noqa: E402
from window import StudyError  # noqa: E402

HALF_STEP = 2 * 100
GATED     = divide.LAST_GATED


# Runs of one latch pair: bench, corner, clock in GHz, steps per period.
# Every point runs the same list, so a study's run count is fixed.
def pair_runs():
    runs = {}
    for corner in ("tt", "slow"):
        for ghz in divide.POINTS_GHZ:
            runs[f"{corner}_{ghz}"] = ("toggle", corner, ghz, 100)
        runs[f"{corner}_{GATED}_half"] = ("toggle", corner, GATED, HALF_STEP)
    runs["hot_2"]    = ("toggle", "hot", 2, 100)
    runs["hot_tt_2"] = ("toggle", "hot_tt", 2, 100)
    runs["hold_hot"]    = ("hold", "hot", None, 100)
    runs["hold_hot_tt"] = ("hold", "hot_tt", None, 100)
    return runs


RUNS = pair_runs()


class Pair:
    def __init__(self, name, netlist, cell, vsw_mv, folder):
        self.name = name
        self.netlist = netlist
        self.cell = cell
        self.vsw_mv = vsw_mv
        self.folder = Path(folder)

    def deck(self, run, attempt=0):
        bench, corner, ghz, steps = RUNS[run]
        return window.bench_deck(f"pair {self.name} {run}", self.vsw_mv, bench, corner, ghz, attempt, steps)


def prepare(pair, init):
    if pair.folder.exists():
        shutil.rmtree(pair.folder)
    pair.folder.mkdir(parents=True)
    (pair.folder / "latch.spice").write_text(window.given_netlist(pair.netlist, pair.cell))
    for run, (bench, _, _, _) in RUNS.items():
        folder = pair.folder / run
        folder.mkdir()
        (folder / ".spiceinit").write_text(init)
        shutil.copy(STUDIES / "window" / f"{bench}.inc", folder)
        (folder / "run.sp").write_text(pair.deck(run))


def simulate(pair, run):
    bench, _, ghz, _ = RUNS[run]
    return window.run_bench(pair.folder / run, lambda attempt: pair.deck(run, attempt), bench, ghz, pair.vsw_mv)


# ----------------------------------------------------------------------
# Figures of one pair
# ----------------------------------------------------------------------

def fmax(results, corner):
    highest = 0
    for ghz in divide.POINTS_GHZ:
        if not results[f"{corner}_{ghz}"]["divides"]:
            break
        highest = ghz
    return highest


def failures(results, corner):
    return sum(1 for ghz in divide.POINTS_GHZ
               if ghz <= GATED and not results[f"{corner}_{ghz}"]["divides"])


# Smallest excursion over the gated points that divide; a point that
# fails has its own reason and is counted in failures
def smallest_mv(results, corner):
    found = [results[f"{corner}_{ghz}"]["smallest"] for ghz in divide.POINTS_GHZ
             if ghz <= GATED and results[f"{corner}_{ghz}"]["divides"]]
    return min(found) * 1e3 if found else None


def millivolts(value):
    return "-" if value is None else f"{value * 1e3:.1f}"


def figures(results):
    missing = [run for run in RUNS if run not in results]
    if missing:
        raise StudyError(f"no result of {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    values = {}
    for corner in ("tt", "slow"):
        values[f"fmax_{corner}_ghz"] = fmax(results, corner)
        values[f"failures_{corner}"] = failures(results, corner)
        smallest = smallest_mv(results, corner)
        values[f"excursion_{corner}_mv"] = "-" if smallest is None else f"{smallest:.1f}"
        gated, half = results[f"{corner}_{GATED}"], results[f"{corner}_{GATED}_half"]
        values[f"div{GATED}_{corner}"] = int(gated["divides"])
        values[f"div{GATED}_{corner}_mv"] = millivolts(gated["smallest"])
        values[f"div{GATED}_{corner}_half"] = int(half["divides"])
        values[f"div{GATED}_{corner}_half_mv"] = millivolts(half["smallest"])
    for corner in ("hot", "hot_tt"):
        toggled, held = results[f"{corner}_2"], results[f"hold_{corner}"]
        values[f"div2_{corner}"] = int(toggled["divides"])
        values[f"div2_{corner}_mv"] = millivolts(toggled["smallest"])
        values[f"steer_{corner}"] = f"{held['steer']:.4f}"
    return values


# A pair meets the divider rows when both sweeps divide at every gated
# point, the gated top divides at half the step too, and both hot points
# divide and hold
def meets_rows(values):
    held = all(float(values[f"steer_{corner}"]) >= window.STEER_MIN for corner in ("hot", "hot_tt"))
    divided = all(values[f"failures_{corner}"] == 0 and values[f"div{GATED}_{corner}_half"] == 1
                  for corner in ("tt", "slow"))
    hot = all(values[f"div2_{corner}"] == 1 for corner in ("hot", "hot_tt"))
    return int(held and divided and hot)


FIGURES = tuple(
    [f"{part}_{corner}{unit}" for corner in ("tt", "slow")
     for part, unit in (("fmax", "_ghz"), ("failures", ""), ("excursion", "_mv"))]
    + [f"div{GATED}_{corner}{tail}" for corner in ("tt", "slow") for tail in ("", "_mv", "_half", "_half_mv")]
    + [f"{part}_{corner}{unit}" for corner in ("hot", "hot_tt")
       for part, unit in (("div2", ""), ("div2", "_mv"), ("steer", ""))]
    + ["meets_rows"])


# ----------------------------------------------------------------------
# Runs of many pairs
# ----------------------------------------------------------------------

def measure(pairs, jobs, label):
    init = window.spiceinit()
    for pair in pairs:
        prepare(pair, init)
    results, seconds = window.run_all(pairs, list(RUNS), simulate, jobs, label, 200)
    measured = {}
    for pair in pairs:
        values = figures(results[pair.name])
        values["meets_rows"] = meets_rows(values)
        measured[pair.name] = values
    return measured, len(pairs) * len(RUNS), seconds
