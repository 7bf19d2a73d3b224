#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pt.py   PT-ratio study on extracted latch pairs
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import fnmatch
import json
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT  = STUDY.parent.parent
sys.path.insert(0, str(STUDY.parent))

import pair  # noqa: E402
import divide  # noqa: E402
import synth  # noqa: E402
import window  # noqa: E402
from window import StudyError  # noqa: E402

RUNS          = ROOT / "build" / "studies" / "pt"
TABLE         = STUDY / "pt.csv"
LIBRARY_LATCH = ROOT / "cells" / "sutrak_latch_1.tcl"
JOBS          = 3

RATIOS    = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
TAILS_UA  = (2500, 1250)
SWINGS_MV = (250, 350)

COLUMNS = ("point", "itail_ua", "vsw_mv", "pt", "hold_nx", "clock_nx", *pair.FIGURES,
           "fmax_ratio_tt", "fmax_ratio_slow")


@dataclass
class Point:
    name: str
    itail_ua: int
    vsw_mv: int
    pt: float
    hold_nx: int
    clock_nx: int


def point_name(itail_ua, vsw_mv, pt):
    return f"pt_i{itail_ua}_vsw{vsw_mv}_pt{round(pt * 100):03d}"


# ----------------------------------------------------------------------
# Latching and clock pair sizes
# ----------------------------------------------------------------------

# Tail current and latching and clock Nx of the library's conventional
# latch. The study draws both clock devices alike, so a latch whose
# hold_clock differs from its clock cannot serve as its reference.
def library_pairs(path=LIBRARY_LATCH):
    script = (f"set entries [source {{{path}}}]\n"
              "puts [dict get $entries itail_ua]\n"
              "puts [dict get $entries nx hold]\n"
              "puts [dict get $entries nx clock]\n"
              "if {[dict exists $entries nx hold_clock]} {puts [dict get $entries nx hold_clock]} "
              "else {puts [dict get $entries nx clock]}\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 4 or not all(word.isdigit() for word in words):
        raise StudyError(f"cannot read itail_ua and the hold and clock nx of {path}: "
                         f"{done.stderr.strip() or ' '.join(words)}")
    itail_ua, hold_nx, clock_nx, hold_clock_nx = (int(word) for word in words)
    if itail_ua < 1 or hold_nx < 1 or clock_nx < 1:
        raise StudyError(f"{path} gives itail_ua {itail_ua}, hold {hold_nx}, clock {clock_nx}")
    if hold_clock_nx != clock_nx:
        raise StudyError(f"{path} gives clock {clock_nx} and hold_clock {hold_clock_nx}, "
                         f"and the study draws both clock devices alike")
    return itail_ua, hold_nx, clock_nx


# Each pair keeps the library latch's current per emitter, rounded up to
# whole emitters. Fractions keep 2500 uA over 3 emitters from rounding to
# a fourth.
def pair_counts(itail_ua, library):
    library_ua, hold_nx, clock_nx = library
    return tuple(max(1, math.ceil(Fraction(itail_ua) * count / library_ua)) for count in (hold_nx, clock_nx))


def sweep_points(patterns, library):
    every = []
    for itail_ua in TAILS_UA:
        hold_nx, clock_nx = pair_counts(itail_ua, library)
        for vsw_mv in SWINGS_MV:
            for pt in RATIOS:
                every.append(Point(point_name(itail_ua, vsw_mv, pt), itail_ua, vsw_mv, pt, hold_nx, clock_nx))
    if not patterns:
        return every

    chosen = [point for point in every if any(fnmatch.fnmatch(point.name, pattern) for pattern in patterns)]
    if not chosen:
        raise StudyError(f"no point matches {' '.join(patterns)}")

    # Every ratio needs the pt-1 point of its current and swing
    groups = {(point.itail_ua, point.vsw_mv) for point in chosen}
    return [point for point in every
            if point in chosen or (point.pt == 1 and (point.itail_ua, point.vsw_mv) in groups)]


def descriptions(points):
    return {point.name: synth.description("latch", point.itail_ua, point.vsw_mv, point.pt,
                                          {"hold": point.hold_nx, "clock": point.clock_nx})
            for point in points}


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# fmax of a point over fmax of the pt-1 point at its current and swing
def ratio(point, measured, points, corner):
    reference = [other for other in points
                 if other.pt == 1 and other.itail_ua == point.itail_ua and other.vsw_mv == point.vsw_mv]
    if len(reference) != 1 or reference[0].name not in measured:
        raise StudyError(f"{point.name} has no measured pt-1 point at {point.itail_ua} uA and {point.vsw_mv} mV")
    if point.name not in measured:
        raise StudyError(f"{point.name} was not measured")
    column = f"fmax_{corner}_ghz"
    conventional = measured[reference[0].name][column]
    if conventional <= 0:
        raise StudyError(f"{reference[0].name} divides at no point at {corner}, so fmax(pt)/fmax(1) "
                         f"has no value at {point.itail_ua} uA and {point.vsw_mv} mV")
    return measured[point.name][column] / conventional


def rows(points, measured):
    table = []
    for point in points:
        values = {"point": point.name, "itail_ua": point.itail_ua, "vsw_mv": point.vsw_mv,
                  "pt": f"{point.pt:g}", "hold_nx": point.hold_nx, "clock_nx": point.clock_nx}
        values |= {figure: measured[point.name][figure] for figure in pair.FIGURES}
        for corner in ("tt", "slow"):
            values[f"fmax_ratio_{corner}"] = f"{ratio(point, measured, points, corner):.3f}"
        table.append(values)
    return table


# ----------------------------------------------------------------------
# Half-step check of the fmax edges
# ----------------------------------------------------------------------

# The last dividing point and the first failing one of each sweep, with
# the verdict that the table gives each
def edge_runs(table):
    runs = []
    for values in table:
        for corner in ("tt", "slow"):
            fmax = int(values[f"fmax_{corner}_ghz"])
            for ghz in (fmax, fmax + 2):
                if ghz in divide.POINTS_GHZ:
                    runs.append((values["point"], int(values["vsw_mv"]), corner, ghz, int(ghz == fmax)))
    return runs


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# made by:"):
        raise StudyError(f"{path} is not a table of this study")
    table = list(csv.DictReader(lines[1:]))
    missing = [column for column in COLUMNS if column not in table[0]]
    if missing:
        raise StudyError(f"{path} has no column {', '.join(missing)}")
    return lines[0], table


def edge_run(run):
    name, vsw_mv, corner, ghz, _ = run
    folder = RUNS / "edges" / name / f"{corner}_{ghz}"
    folder.mkdir(parents=True)
    shutil.copy(STUDY.parent / "window" / "toggle.inc", folder)
    (folder / ".spiceinit").write_text(window.spiceinit())

    def deck(attempt):
        return window.bench_deck(f"pt edge {name} {corner}_{ghz}", vsw_mv, "toggle", corner, ghz, attempt,
                                 pair.HALF_STEP)

    (folder / "run.sp").write_text(deck(0))
    return window.run_bench(folder, deck, "toggle", ghz, vsw_mv)


def check_edges(table_path, jobs, comment):
    made_by, table = read_table(table_path)
    runs = edge_runs(table)
    shutil.rmtree(RUNS / "edges", ignore_errors=True)
    for values in table:
        netlist = RUNS / "cells" / "extracted" / f"{values['point']}.spice"
        folder = RUNS / "edges" / values["point"]
        folder.mkdir(parents=True)
        (folder / "latch.spice").write_text(window.given_netlist(netlist, values["point"]))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(edge_run, runs))

    lines = [f"{comment}, from the table {made_by.removeprefix('# made by: ')}",
             "point,corner,ghz,table_divides,half_step_divides,half_step_mv"]
    disagree = []
    for run, result in zip(runs, results):
        name, _, corner, ghz, expected = run
        smallest = "-" if result["smallest"] is None else f"{result['smallest'] * 1e3:.1f}"
        lines.append(f"{name},{corner},{ghz},{expected},{result['divides']},{smallest}")
        if result["divides"] != expected:
            disagree.append(f"{name} {corner} {ghz} GHz: {result['reason'] or 'divides'}")
    (RUNS / "edges.csv").write_text("\n".join(lines) + "\n")
    return len(runs), disagree


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def child_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main(arguments):
    parser = argparse.ArgumentParser(description="PT-ratio study on extracted latch pairs.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="tool and ngspice runs at once")
    parser.add_argument("--points", nargs="+", default=[], help="point names or patterns")
    parser.add_argument("--table", type=Path, help="CSV to write, or to read with --edges")
    parser.add_argument("--edges", action="store_true",
                        help="rerun each fmax edge of the table at half the step")
    options = parser.parse_args(arguments)

    if options.edges:
        try:
            comment = window.provenance(arguments, "studies/pt/pt.py", TABLE)
            count, disagree = check_edges(options.table or TABLE, options.jobs, comment)
        except (StudyError, OSError) as problem:
            print(f"pt.py: {problem}", file=sys.stderr)
            return 1
        print(f"pt.py: {count - len(disagree)} of {count} edge verdicts hold at half the step; "
              f"wrote {RUNS / 'edges.csv'}")
        for line in disagree:
            print(f"pt.py: {line}")
        return 0

    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        points = sweep_points(options.points, library_pairs())
        table = options.table or (RUNS / "partial.csv" if options.points else TABLE)
        comment = window.provenance(arguments, "studies/pt/pt.py", TABLE)

        started, cpu = time.monotonic(), child_seconds()
        netlists = synth.build(RUNS / "cells", descriptions(points), options.jobs)
        drawn = time.monotonic() - started, child_seconds() - cpu

        pairs = [pair.Pair(point.name, netlists[point.name], point.name, point.vsw_mv, RUNS / "runs" / point.name)
                 for point in points]
        cpu = child_seconds()
        measured, count, seconds = pair.measure(pairs, options.jobs, "pt.py")
        simulated = seconds, child_seconds() - cpu

        # Figures are kept before the ratios, which can refuse a group
        (RUNS / "measured.json").write_text(json.dumps(measured, indent=1) + "\n")
        table_rows = rows(points, measured)
    except (StudyError, synth.SynthError) as problem:
        print(f"pt.py: {problem}", file=sys.stderr)
        return 1

    window.write_table(table, comment, table_rows, COLUMNS)
    print(f"pt.py: {len(points)} points drawn and extracted in {drawn[0] / 60:.1f} min "
          f"({drawn[1] / 60:.1f} CPU-min), {options.jobs} at once")
    print(f"pt.py: {count} ngspice runs in {simulated[0] / 60:.1f} min ({simulated[1] / 60:.1f} CPU-min), "
          f"{options.jobs} at once on a machine with {os.cpu_count()} cores; wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
