#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_pt.py   study cells, latch pair figures and PT-ratio study cases
# ----------------------------------------------------------------------

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import case_runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT / "studies" / "pt"))
sys.path.insert(0, str(ROOT / "studies" / "swing"))

import pair  # noqa: E402
import pt  # noqa: E402
import swing  # noqa: E402
import synth  # noqa: E402
import window  # noqa: E402
from window import StudyError  # noqa: E402

CASES       = ROOT / "tests" / "cases"
SCRATCH     = ROOT / "build" / "tests"
SCHEMATIC   = ROOT / "build" / "schematic"
EXTRACTED   = ROOT / "build" / "extracted"
PLOT        = ROOT / "studies" / "pt" / "plot.py"
PLOT_PYTHON = "/usr/bin/python3"
LIBRARY     = (2500, 3, 4)


def load_plot():
    spec = importlib.util.spec_from_file_location("pt_plot", PLOT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot = load_plot()


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# Why calling function(*arguments) did not raise an error of the given
# kind naming words
def refused(words, function, *arguments, kind=StudyError):
    try:
        result = function(*arguments)
    except kind as problem:
        return "" if words in str(problem) else f"the message '{problem}' does not say '{words}'"
    return f"no error, returned {str(result)[:80]}"


def differences(got, want):
    return "; ".join(f"{key} is {got.get(key)!r}, not {value!r}" for key, value in want.items()
                     if got.get(key) != value)


# ----------------------------------------------------------------------
# Study cell descriptions
# ----------------------------------------------------------------------

def default_counts():
    got = [synth.default_nx(current, 2500) for current in (1250, 2500, 2501, 5000)]
    return "" if got == [1, 1, 2, 2] else f"Nx {got} for 1250, 2500, 2501 and 5000 uA, not [1, 1, 2, 2]"


# Every role is written out, with the defaults where nx leaves one open
def described_latch():
    values = synth.description("latch", 1250, 350, 0.6, {"hold": 2, "clock": 2})
    want = {"topology": "latch", "itail_ua": 1250, "swing_mv": 350, "pt": 0.6,
            "nx": {"track": 1, "hold": 2, "clock": 2, "hold_clock": 2, "tail": 1}, "drive": 1}
    return differences(values, want)


# The Tcl text must read back as the same description
def tcl_round_trip():
    values = synth.description("latch", 1250, 250, 0.7, {"hold": 2, "clock": 2})
    folder = scratch("pt_tcl")
    synth.write_descriptions(folder, {"pt_round": values})
    script = (f"set entries [source {folder / 'cells' / 'pt_round.tcl'}]\n"
              "foreach key {topology itail_ua swing_mv pt drive} {puts \"$key [dict get $entries $key]\"}\n"
              "dict for {role count} [dict get $entries nx] {puts \"nx_$role $count\"}\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        return f"tclsh could not read it: {done.stderr.strip()}"
    got = dict(line.split() for line in done.stdout.splitlines())
    want = {"topology": "latch", "itail_ua": "1250", "swing_mv": "250", "pt": "0.7", "drive": "1",
            "nx_track": "1", "nx_hold": "2", "nx_clock": "2", "nx_hold_clock": "2", "nx_tail": "1"}
    return differences(got, want)


# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------

def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = words[1:]
    return found


def latch_schematic(pt_ratio, swing_mv=250, itail_ua=2500):
    values = synth.description("latch", itail_ua, swing_mv, pt_ratio, {"hold": 3, "clock": 4})
    v_re_mv = synth.library(("v_re_mv",))["v_re_mv"]
    ohms = synth.resistances(values, v_re_mv)
    return ohms, devices(synth.schematic("pt_cell", values, synth.rppd_sizes(ohms), v_re_mv))


# The latching pair's collectors sit on the taps P_N and P between R_L1
# and R_L2 for any pt below 1
def taps(pt_ratio):
    ohms, found = latch_schematic(pt_ratio)
    load = 0.25 / 2.5e-3
    want = [400, pt_ratio * load, (1 - pt_ratio) * load]
    if len(ohms) != 3 or any(not math.isclose(got, value, rel_tol=1e-9) for got, value in zip(ohms, want)):
        return f"resistances {ohms}, not {want}"
    wrong = []
    for name, nodes in (("XQL", ["P_N", "Q", "HOLD"]), ("XQLN", ["P", "Q_N", "HOLD"]),
                        ("XRL1", ["VCC", "P_N"]), ("XRL2", ["P_N", "Q_N"]),
                        ("XRL1N", ["VCC", "P"]), ("XRL2N", ["P", "Q"])):
        if found.get(name, [])[:len(nodes)] != nodes:
            wrong.append(f"{name} on {found.get(name)}")
    if "XRL" in found or "XRLN" in found:
        wrong.append("a single load resistor beside the split ones")
    return "; ".join(wrong)


def no_taps():
    ohms, found = latch_schematic(1)
    wrong = [] if len(ohms) == 2 else [f"resistances {ohms}"]
    for name, nodes in (("XQL", ["Q_N", "Q", "HOLD"]), ("XQLN", ["Q", "Q_N", "HOLD"]),
                        ("XRL", ["VCC", "Q_N"]), ("XRLN", ["VCC", "Q"])):
        if found.get(name, [])[:len(nodes)] != nodes:
            wrong.append(f"{name} on {found.get(name)}")
    tapped = sorted(name for name, nodes in found.items() if "P" in nodes or "P_N" in nodes)
    if tapped:
        wrong.append(f"{', '.join(tapped)} on a tap")
    return "; ".join(wrong)


def emitter_counts():
    _, found = latch_schematic(0.7)
    got = {name: found[name][-1] for name in ("XQD", "XQL", "XQCLK", "XQCLKN", "XQTAIL")}
    return differences(got, {"XQD": "Nx=1", "XQL": "Nx=3", "XQCLK": "Nx=4", "XQCLKN": "Nx=4", "XQTAIL": "Nx=1"})


# A clock device under the latching pair of its own count
def unequal_clocks():
    values = synth.description("latch", 2500, 250, 1, {"hold": 2, "clock": 1, "hold_clock": 3})
    v_re_mv = synth.library(("v_re_mv",))["v_re_mv"]
    ohms = synth.resistances(values, v_re_mv)
    found = devices(synth.schematic("pt_cell", values, synth.rppd_sizes(ohms), v_re_mv))
    got = {name: (found[name][1], found[name][-1]) for name in ("XQCLK", "XQCLKN")}
    return differences(got, {"XQCLK": ("CLK", "Nx=1"), "XQCLKN": ("CLK_N", "Nx=3")})


# ----------------------------------------------------------------------
# Layout and extraction
# ----------------------------------------------------------------------

# A schematic and a config without a layout must stop signoff extract
def extract_without_layout():
    folder = scratch("pt_no_layout")
    cells = {"pt_no_layout": synth.description("latch", 2500, 250, 1, {"hold": 3, "clock": 4})}
    synth.write_descriptions(folder, cells)
    synth.write_schematics(folder, cells)
    reason = refused("layout of pt_no_layout", synth.extract, folder, cells, 1, kind=synth.SynthError)
    if reason:
        return reason
    return "an extracted netlist was left" if (folder / "extracted" / "pt_no_layout.spice").exists() else ""


# The library latch's own description, drawn and extracted as a study
# cell, must give the library's extracted netlist byte for byte
def library_latch():
    reference = EXTRACTED / "sutrak_latch_1.spice"
    if not reference.is_file():
        raise RuntimeError(f"no {reference}, which make char writes")
    entries = swing.described(ROOT / "cells" / "sutrak_latch_1.tcl")
    values = synth.description(entries["topology"], entries["itail_ua"], entries["swing_mv"], entries["pt"],
                               entries["nx"])
    netlists = synth.build(scratch("pt_synth_latch"), {"sutrak_latch_1": values}, 1)
    same = netlists["sutrak_latch_1"].read_bytes() == reference.read_bytes()
    return "" if same else f"{netlists['sutrak_latch_1']} differs from {reference}"


# ----------------------------------------------------------------------
# Pair figures
# ----------------------------------------------------------------------

def passing():
    results = {}
    for run, (bench, _, _, _) in pair.RUNS.items():
        if bench == "hold":
            results[run] = {"steer": 0.95, "steer_min": 0.94, "steer_set": 0.97, "attempt": 0}
        else:
            results[run] = {"divides": 1, "crossings": 30, "smallest": 0.2, "reason": "", "attempt": 0}
    return results


def failing(smallest=0.01):
    return {"divides": 0, "crossings": 45, "smallest": smallest, "reason": "45 zero crossings in 30 input cycles",
            "attempt": 0}


# Figures of the passing results with the named runs failing and the
# named steers and excursions changed
def figures_with(fails=(), steers=None, smallest=None):
    results = passing()
    for run in fails:
        results[run] = failing()
    for run, steer in (steers or {}).items():
        results[run]["steer"] = steer
    for run, value in (smallest or {}).items():
        results[run]["smallest"] = value
    values = pair.figures(results)
    values["meets_rows"] = pair.meets_rows(values)
    return values


def run_list():
    count = len(pair.RUNS)
    toggles = [run for run, (bench, _, _, _) in pair.RUNS.items() if bench == "toggle"]
    halves = sorted(run for run, (_, _, _, steps) in pair.RUNS.items() if steps != 100)
    if count != 156 or len(toggles) != 154:
        return f"{count} runs with {len(toggles)} toggles, not 156 and 154"
    return "" if halves == ["slow_50_half", "tt_50_half"] else f"runs at another step: {halves}"


# The half-step run takes one hundredth of the step of a 100 GHz period
def deck_steps():
    latch = pair.Pair("deck", SCHEMATIC / "sutrak_latch_1.spice", "sutrak_latch_1", 250, SCRATCH / "pt_deck")
    full, half = latch.deck("tt_50"), latch.deck("tt_50_half")
    hot, typical = latch.deck("hot_2"), latch.deck("hold_hot_tt")
    wrong = []
    if "tran 2e-13 8e-10 0 2e-13" not in full:
        wrong.append("the 50 GHz deck does not step 0.2 ps over 40 periods")
    if "tran 1e-13 8e-10 0 1e-13" not in half:
        wrong.append("the half-step deck does not step 0.1 ps over 40 periods")
    if ".temp 125" not in hot or "itail_scale = 0.85" not in hot or "hbt_wcs" not in hot:
        wrong.append("hot_2 is not at 125 C, wcs and itail_scale 0.85")
    if "hbt_typ" not in typical or ".temp 125" not in typical or "meas tran steer " not in typical:
        wrong.append("hold_hot_tt is not the held steer at 125 C on typical models")
    return "; ".join(wrong)


def fmax_all():
    values = figures_with()
    want = {"fmax_tt_ghz": 150, "fmax_slow_ghz": 150, "failures_tt": 0, "failures_slow": 0, "meets_rows": 1}
    return differences(values, want)


# A failure past the gated range ends fmax without a row failing, and a
# later point that divides again does not count
def fmax_middle():
    values = figures_with(fails=("tt_70",))
    return differences(values, {"fmax_tt_ghz": 68, "fmax_slow_ghz": 150, "failures_tt": 0, "meets_rows": 1})


def fmax_start():
    values = figures_with(fails=("slow_2",))
    return differences(values, {"fmax_slow_ghz": 0, "fmax_tt_ghz": 150, "failures_slow": 1, "meets_rows": 0})


def fmax_each_corner(first, second):
    values = figures_with(fails=(f"tt_{first}", f"slow_{second}"))
    return differences(values, {"fmax_tt_ghz": first - 2, "fmax_slow_ghz": second - 2})


def failures_gated(ghz, count, fmax, meets):
    values = figures_with(fails=(f"tt_{ghz}",))
    return differences(values, {"failures_tt": count, "fmax_tt_ghz": fmax, "meets_rows": meets})


# The smaller of two dividing excursions, wherever it lies; a failing
# point and one past the gated range are left out
def excursion(first, second):
    values = figures_with(fails=("tt_20",), smallest={"tt_10": first, "tt_30": second, "tt_60": 0.1})
    return differences(values, {"excursion_tt_mv": f"{min(first, second) * 1e3:.1f}", "failures_tt": 1})


def excursion_none():
    results = passing()
    for ghz in range(2, 51, 2):
        results[f"slow_{ghz}"] = failing()
    values = pair.figures(results)
    return differences(values, {"excursion_slow_mv": "-", "failures_slow": 25, "fmax_slow_ghz": 0})


def steer(run, value, meets):
    values = figures_with(steers={run: value})
    column = "steer_hot" if run == "hold_hot" else "steer_hot_tt"
    return differences(values, {column: f"{value:.4f}", "meets_rows": meets})


def half_step(corner):
    values = figures_with(fails=(f"{corner}_50_half",))
    return differences(values, {f"div50_{corner}": 1, f"div50_{corner}_half": 0, f"failures_{corner}": 0,
                                "meets_rows": 0})


def hot(run):
    values = figures_with(fails=(run,))
    column = "div2_hot" if run == "hot_2" else "div2_hot_tt"
    return differences(values, {column: 0, "meets_rows": 0})


def missing_run(run):
    results = passing()
    del results[run]
    return refused(f"no result of {run}", pair.figures, results)


# ----------------------------------------------------------------------
# Pair runs on stand-in ngspice output
# ----------------------------------------------------------------------

def divided(path, ghz, amplitude):
    period = 1e-9 / ghz
    lines = [" time out clock"]
    for step in range(4001):
        moment = step * period / 100
        out = -amplitude * math.cos(math.pi * moment / period)
        clock = 0.4 * math.cos(2 * math.pi * moment / period)
        lines.append(f" {moment:.10e} {out:.10e} {clock:.10e}")
    path.write_text("\n".join(lines) + "\n")


# One run of a prepared pair with ngspice replaced by a stand-in that
# writes the given log and waveform
def stand_in(name, run, log, waveform=None):
    latch = pair.Pair(name, SCHEMATIC / "sutrak_latch_1.spice", "sutrak_latch_1", 250, scratch(f"pt_{name}"))
    pair.prepare(latch, "")
    _, _, ghz, _ = pair.RUNS[run]

    def fake(folder):
        (folder / "ngspice.log").write_text(log)
        if waveform == "garbled":
            shutil.copy(CASES / "divide_garbled.txt", folder / f"toggle_{ghz}ghz.txt")
        elif waveform:
            divided(folder / f"toggle_{ghz}ghz.txt", ghz, waveform)
        return 0, log

    real = window.run_ngspice
    window.run_ngspice = fake
    try:
        return pair.simulate(latch, run)
    finally:
        window.run_ngspice = real


def stand_in_divides():
    result = stand_in("divides", "slow_2", "clean run\n", 0.15)
    return differences(result, {"divides": 1, "crossings": 30, "attempt": 0})


def stand_in_runt():
    result = stand_in("runt", "slow_2", "clean run\n", 0.12)
    return differences(result, {"divides": 0, "crossings": 30})


def stand_in_steer():
    result = stand_in("steer", "hold_hot", (CASES / "window_log_good.txt").read_text())
    return "" if math.isclose(result.get("steer", math.nan), 0.7963648, rel_tol=1e-9) else f"got {result}"


def stand_in_refused(words, run, log, waveform=None):
    return refused(words, stand_in, f"refused_{run}", run, log, waveform)


# Every run of a measure passes through simulate, replaced here
def measured_with(broken=None):
    latch = pair.Pair("measured", SCHEMATIC / "sutrak_latch_1.spice", "sutrak_latch_1", 250,
                      SCRATCH / "pt_measure")
    results = passing()

    def fake(_, run):
        if run == broken:
            raise StudyError("stand-in failure")
        return results[run]

    real = pair.simulate
    pair.simulate = fake
    try:
        return pair.measure([latch], 2, "test_pt.py")
    finally:
        pair.simulate = real


def measure_passes():
    measured, count, _ = measured_with()
    if count != 156:
        return f"{count} runs, not 156"
    return differences(measured["measured"], {"meets_rows": 1, "fmax_tt_ghz": 150})


# ----------------------------------------------------------------------
# Study points and ratios
# ----------------------------------------------------------------------

def counts():
    got = [pt.pair_counts(current, LIBRARY) for current in (2500, 1250, 1251, 2501)]
    want = [(3, 4), (2, 2), (2, 3), (4, 5)]
    return "" if got == want else f"hold and clock Nx {got} for 2500, 1250, 1251 and 2501 uA, not {want}"


def library_sizes():
    got = pt.library_pairs(CASES / "pt_latch_sizes.tcl")
    return "" if got == LIBRARY else f"read {got}, not {LIBRARY}"


def sweep():
    points = pt.sweep_points([], LIBRARY)
    names = [point.name for point in points]
    wrong = [] if len(set(names)) == 24 else [f"{len(set(names))} distinct points, not 24"]
    sizes = {(point.itail_ua, point.hold_nx, point.clock_nx) for point in points}
    if sizes != {(2500, 3, 4), (1250, 2, 2)}:
        wrong.append(f"sizes {sorted(sizes)}")
    if "pt_i1250_vsw350_pt050" not in names or "pt_i2500_vsw250_pt100" not in names:
        wrong.append(f"names such as {names[:2]}")
    return "; ".join(wrong)


# A subset brings the pt-1 point of its current and swing along
def subset():
    names = [point.name for point in pt.sweep_points(["pt_i1250_vsw350_pt05*"], LIBRARY)]
    want = ["pt_i1250_vsw350_pt050", "pt_i1250_vsw350_pt100"]
    return "" if names == want else f"points {names}, not {want}"


def study_descriptions():
    points = pt.sweep_points(["pt_i1250_vsw250_pt060"], LIBRARY)
    values = pt.descriptions(points)["pt_i1250_vsw250_pt060"]
    return differences(values, {"itail_ua": 1250, "swing_mv": 250, "pt": 0.6,
                                "nx": {"track": 1, "hold": 2, "clock": 2, "hold_clock": 2, "tail": 1}})


def group(conventional, other, reference=True):
    points = [pt.Point("slow_point", 1250, 250, 0.6, 2, 2)]
    measured = {"slow_point": dict(zip(("fmax_tt_ghz", "fmax_slow_ghz"), other))}
    if reference:
        points.append(pt.Point("reference", 1250, 250, 1.0, 2, 2))
        measured["reference"] = dict(zip(("fmax_tt_ghz", "fmax_slow_ghz"), conventional))
    return points, measured


def ratio_value():
    points, measured = group((68, 54), (54, 60))
    got = [round(pt.ratio(points[0], measured, points, corner), 6) for corner in ("tt", "slow")]
    want = [round(54 / 68, 6), round(60 / 54, 6)]
    return "" if got == want else f"ratios {got}, not {want}"


def ratio_refused(words, conventional, other, reference=True):
    points, measured = group(conventional, other, reference)
    return refused(words, pt.ratio, points[0], measured, points, "tt")


# Another current or swing is no reference
def ratio_other_group():
    points, measured = group((68, 54), (54, 60))
    points[1] = pt.Point("reference", 2500, 250, 1.0, 3, 4)
    return refused("no measured pt-1 point", pt.ratio, points[0], measured, points, "slow")


def table_rows():
    points, measured = group((68, 54), (34, 27))
    for name in measured:
        measured[name] |= {figure: 0 for figure in pair.FIGURES if figure not in measured[name]}
    rows = pt.rows(points, measured)
    missing = [column for column in pt.COLUMNS if column not in rows[0]]
    if missing:
        return f"no {', '.join(missing)}"
    return differences(rows[0], {"fmax_ratio_tt": "0.500", "fmax_ratio_slow": "0.500", "pt": "0.6"})


# The half-step check takes the last dividing and the first failing
# point, and only one where the sweep fails at once or never fails
def edges():
    table = [{"point": "low", "vsw_mv": "250", "fmax_tt_ghz": "0", "fmax_slow_ghz": "150"},
             {"point": "mid", "vsw_mv": "350", "fmax_tt_ghz": "68", "fmax_slow_ghz": "54"}]
    got = pt.edge_runs(table)
    want = [("low", 250, "tt", 2, 0), ("low", 250, "slow", 150, 1),
            ("mid", 350, "tt", 68, 1), ("mid", 350, "tt", 70, 0),
            ("mid", 350, "slow", 54, 1), ("mid", 350, "slow", 56, 0)]
    return "" if got == want else f"runs {got}"


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def draw_table(name):
    output = scratch(f"pt_plot_{name}") / "pt.svg"
    done = subprocess.run([PLOT_PYTHON, str(PLOT), str(CASES / f"pt_table_{name}.csv"), str(output)],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, output, done.stderr.strip()


def plot_good():
    code, output, message = draw_table("good")
    if code != 0:
        return f"plot.py exited {code}: {message}"
    text = output.read_text()
    return "" if "<svg" in text and "test table" in text else "no SVG naming its run"


def plot_curves():
    _, rows = plot.read_table(CASES / "pt_table_good.csv")
    found = plot.curves(rows)
    keys = list(found)
    if keys != [(2500, 250), (1250, 350)]:
        return f"curves {keys}"
    ratios = [values["pt"] for values in found[1250, 350]]
    return "" if ratios == [0.5, 0.6, 1.0] else f"pt {ratios} at 1250 uA"


def plot_refused(name, words):
    code, output, message = draw_table(name)
    if code == 0:
        return "plot.py exited 0"
    if output.exists():
        return "plot.py left an SVG although it failed"
    return "" if words in message else f"the message '{message}' does not say '{words}'"


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

GOOD_LOG = "clean run\n"

CASES_RUN = [
    ("synth_default_nx", default_counts),
    ("synth_description", described_latch),
    ("synth_tcl_round_trip", tcl_round_trip),
    ("synth_unknown_topology", lambda: refused("no study cell of topology divider", synth.description,
                                               "divider", 2500, 250, kind=synth.SynthError)),
    ("synth_unknown_role", lambda: refused("latch has no role select", synth.description,
                                           "latch", 2500, 250, 1, {"select": 2}, kind=synth.SynthError)),
    ("synth_mux_latch_role", lambda: refused("mux has no role hold", synth.description,
                                             "mux", 2500, 250, 1, {"hold": 2}, kind=synth.SynthError)),
    ("synth_taps_pt_060", lambda: taps(0.6)),
    ("synth_taps_pt_099", lambda: taps(0.99)),
    ("synth_no_taps_pt_1", no_taps),
    ("synth_emitter_counts", emitter_counts),
    ("synth_unequal_clocks", unequal_clocks),
    ("synth_extract_no_layout", extract_without_layout),
    ("synth_library_latch", library_latch),
    ("pair_run_list", run_list),
    ("pair_deck_steps", deck_steps),
    ("pair_fmax_all", fmax_all),
    ("pair_fmax_middle", fmax_middle),
    ("pair_fmax_start", fmax_start),
    ("pair_fmax_tt_lower", lambda: fmax_each_corner(40, 60)),
    ("pair_fmax_slow_lower", lambda: fmax_each_corner(60, 40)),
    ("pair_failures_at_50", lambda: failures_gated(50, 1, 48, 0)),
    ("pair_failures_past_50", lambda: failures_gated(52, 0, 50, 1)),
    ("pair_excursion_first_lower", lambda: excursion(0.150, 0.180)),
    ("pair_excursion_second_lower", lambda: excursion(0.180, 0.150)),
    ("pair_excursion_none", excursion_none),
    ("pair_steer_hot_under", lambda: steer("hold_hot", 0.8499, 0)),
    ("pair_steer_hot_at_limit", lambda: steer("hold_hot", 0.85, 1)),
    ("pair_steer_hot_tt_under", lambda: steer("hold_hot_tt", 0.8499, 0)),
    ("pair_steer_hot_tt_at_limit", lambda: steer("hold_hot_tt", 0.85, 1)),
    ("pair_half_step_tt", lambda: half_step("tt")),
    ("pair_half_step_slow", lambda: half_step("slow")),
    ("pair_hot_wcs_fails", lambda: hot("hot_2")),
    ("pair_hot_typical_fails", lambda: hot("hot_tt_2")),
    ("pair_missing_half", lambda: missing_run("slow_50_half")),
    ("pair_missing_hold", lambda: missing_run("hold_hot_tt")),
    ("pair_missing_sweep", lambda: missing_run("tt_150")),
    ("pair_run_divides", stand_in_divides),
    ("pair_run_runt", stand_in_runt),
    ("pair_run_steer", stand_in_steer),
    ("pair_run_waveform_missing", lambda: stand_in_refused("missing", "tt_2", GOOD_LOG)),
    ("pair_run_waveform_garbled", lambda: stand_in_refused("cannot read", "tt_2", GOOD_LOG, "garbled")),
    ("pair_run_log_error", lambda: stand_in_refused("ngspice reported", "tt_2",
                                                    (CASES / "window_log_error.txt").read_text(), 0.15)),
    ("pair_run_log_garbled", lambda: stand_in_refused("cannot read steer", "hold_hot",
                                                      (CASES / "window_log_garbled.txt").read_text())),
    ("pair_run_log_missing", lambda: stand_in_refused("no steer_min", "hold_hot_tt",
                                                      (CASES / "window_log_missing.txt").read_text())),
    ("pair_measure_passes", measure_passes),
    ("pair_measure_run_fails", lambda: refused("1 of 156 runs failed", measured_with, "hot_tt_2")),
    ("pt_pair_counts", counts),
    ("pt_library_sizes", library_sizes),
    ("pt_library_no_clock", lambda: refused("cannot read", pt.library_pairs, CASES / "pt_latch_no_clock.tcl")),
    ("pt_library_unequal_clocks", lambda: refused("draws both clock devices alike", pt.library_pairs,
                                                  CASES / "pt_latch_unequal_clocks.tcl")),
    ("pt_sweep", sweep),
    ("pt_subset", subset),
    ("pt_subset_none", lambda: refused("no point matches", pt.sweep_points, ["pt_i1000_*"], LIBRARY)),
    ("pt_descriptions", study_descriptions),
    ("pt_ratio_value", ratio_value),
    ("pt_ratio_fmax1_zero", lambda: ratio_refused("divides at no point", (0, 54), (54, 60))),
    ("pt_ratio_no_reference", lambda: ratio_refused("no measured pt-1 point", (68, 54), (54, 60), False)),
    ("pt_ratio_other_group", ratio_other_group),
    ("pt_rows", table_rows),
    ("pt_edges", edges),
    ("pt_edges_no_column", lambda: refused("no column fmax_ratio_slow", pt.read_table,
                                           CASES / "pt_table_no_ratio.csv")),
    ("pt_edges_no_run", lambda: refused("not a table of this study", pt.read_table,
                                        CASES / "pt_table_no_run.csv")),
    ("pt_plot_good", plot_good),
    ("pt_plot_curves", plot_curves),
    ("pt_plot_no_column", lambda: plot_refused("no_ratio", "no column fmax_ratio_slow")),
    ("pt_plot_mismatch", lambda: plot_refused("mismatch", "line 4: fmax_ratio_tt is 0.9")),
    ("pt_plot_meets", lambda: plot_refused("meets", "line 3: meets_rows is 1, but its figures say otherwise")),
    ("pt_plot_no_reference", lambda: plot_refused("no_reference", "no measured pt-1 point")),
    ("pt_plot_garbled", lambda: plot_refused("garbled", "fmax_tt_ghz is '6O'")),
    ("pt_plot_no_run", lambda: plot_refused("no_run", "made by")),
]


if __name__ == "__main__":
    sys.exit(case_runner.main(__file__, {"all": CASES_RUN}, sys.argv[1:]))
