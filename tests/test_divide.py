#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_divide.py   divide rule and latch bench cross-checks
# ----------------------------------------------------------------------

import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import case_runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import divide  # noqa: E402
import toggle  # noqa: E402

SCRATCH   = ROOT / "build" / "tests"
CASES     = ROOT / "tests" / "cases"
CONFIG    = "signoff/sutrak.toml"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RZ_SPEC   = 35e-6
W_OFFSET  = 0.012e-6

# Stated swing of the synthetic waveforms, given to divide.py as the run's
# parameter of CELL
SWING     = 0.25
CELL      = "sutrak_latch_1"


class CannotRun(Exception):
    pass


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------

# A divided output crosses zero midway between clock peaks, and lobe k is
# the half period of the output centred on input period k. amplitudes
# maps a lobe to its own amplitude, and shape(t, out) bends the result.
def synthetic(ghz, amplitudes=None, shape=None, steps=100, cycles=40, clock_ghz=None):
    period = 1e-9 / ghz
    clock_period = 1e-9 / (clock_ghz or ghz)
    rows = []
    for step in range(steps * cycles + 1):
        moment = step * period / steps
        lobe = round(moment / period)
        amplitude = (amplitudes or {}).get(lobe, SWING)
        out = -amplitude * math.cos(math.pi * moment / period)
        if shape:
            out = shape(moment, out)
        clock = 0.4 * math.cos(2 * math.pi * moment / clock_period)
        rows.append((moment, out, clock))
    return rows


def write_waveform(path, rows):
    lines = [" time              out               clock"]
    lines += [f" {moment:.10e} {out:.10e} {clock:.10e}" for moment, out, clock in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def verdict_of(rows, ghz):
    times, outs, clocks = zip(*rows)
    return divide.judge(list(times), list(outs), list(clocks), ghz, SWING)


# A dip of depth V towards and through zero
def runt(centre, width, depth):
    return lambda moment, out: out - math.copysign(depth, out) * math.exp(-((moment - centre) / width) ** 2)


def flip_after(moment_of_flip, width):
    return lambda moment, out: out * -math.tanh((moment - moment_of_flip) / width)


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# swing None leaves the run's parameter out
def run_divide(folder, *options, swing=SWING):
    environment = {name: value for name, value in os.environ.items() if name != divide.swing_variable(CELL)}
    if swing is not None:
        environment[divide.swing_variable(CELL)] = str(swing)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "divide.py"), str(folder), "--cell", CELL, *options],
                          capture_output=True, text=True, timeout=300, env=environment)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stderr.strip()


# ----------------------------------------------------------------------
# Divide rule
# ----------------------------------------------------------------------

def clean_divides():
    verdict = verdict_of(synthetic(10), 10)
    if not verdict.divides:
        return f"a clean divided waveform was refused: {verdict.reason}"
    if verdict.crossings != divide.COUNTED or abs(verdict.smallest - 0.25) > 1e-6:
        return f"counted {verdict.crossings} crossings and {verdict.smallest} V"
    return ""


def runt_fails():
    period = 1e-9 / 10
    verdict = verdict_of(synthetic(10, shape=runt(20 * period, 3e-12, 0.3)), 10)
    if verdict.divides:
        return "a runt through zero was taken as a division"
    return "" if verdict.crossings == divide.COUNTED + 2 else f"counted {verdict.crossings} crossings"


def extra_crossing_fails():
    period = 1e-9 / 10
    verdict = verdict_of(synthetic(10, shape=flip_after(20 * period, 2e-12)), 10)
    if verdict.divides:
        return "an extra zero crossing was taken as a division"
    return "" if verdict.crossings == divide.COUNTED + 1 else f"counted {verdict.crossings} crossings"


def excursion_just_under_fails():
    verdict = verdict_of(synthetic(10, amplitudes={20: 0.1245}), 10)
    if verdict.divides:
        return "an excursion of 124.5 mV passed"
    return "" if abs(verdict.smallest - 0.1245) < 1e-6 else f"smallest excursion {verdict.smallest} V"


def excursion_just_over_passes():
    verdict = verdict_of(synthetic(10, amplitudes={20: 0.1255}), 10)
    return "" if verdict.divides else f"an excursion of 125.5 mV failed: {verdict.reason}"


def stuck_output_fails():
    verdict = verdict_of(synthetic(10, shape=lambda moment, out: 0.2), 10)
    if verdict.divides:
        return "a stuck output was taken as a division"
    return "" if verdict.smallest is None else f"a stuck output has an excursion of {verdict.smallest} V"


def undivided_output_fails():
    verdict = verdict_of(synthetic(20, clock_ghz=10, cycles=80), 10)
    return "a clock-rate output was taken as a division" if verdict.divides else ""


def wrong_clock_fails():
    try:
        verdict_of(synthetic(10, clock_ghz=20), 10)
    except divide.WaveformError:
        return ""
    return "a 20 GHz clock in a 10 GHz file was judged"


def expect_refusal(folder, words, *options, swing=SWING):
    code, figures, message = run_divide(folder, *options, swing=swing)
    if code == 0:
        return "divide.py exited 0"
    if figures:
        return f"divide.py printed {sorted(figures)} although it failed"
    return "" if words in message else f"the message '{message}' does not say '{words}'"


def missing_file_fails():
    folder = scratch("divide_missing")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2))
    return expect_refusal(folder, "missing")


def empty_file_fails():
    folder = scratch("divide_empty")
    (folder / "toggle_2ghz.txt").write_text("")
    return expect_refusal(folder, "empty")


def garbled_file_fails():
    folder = scratch("divide_garbled")
    shutil.copy(CASES / "divide_garbled.txt", folder / "toggle_2ghz.txt")
    return expect_refusal(folder, "cannot read")


def truncated_file_fails():
    folder = scratch("divide_truncated")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2, cycles=25))
    return expect_refusal(folder, "spans")


def no_folder_fails():
    return expect_refusal(SCRATCH / "divide_no_such_folder", "no run folder")


def fmax_picks_first_failure():
    def sweep(failing):
        return [divide.Verdict(ghz, ghz not in failing, 0, None, "") for ghz in divide.POINTS_GHZ]

    expected = {
        ():          (0, 150),
        (2,):        (1, 0),
        (120,):      (0, 118),
        (20, 120):   (1, 18),
        (120, 20):   (1, 18),
        (52, 24, 50): (2, 22),
        (150,):      (0, 148),
    }
    wrong = []
    for failing, (failures, fmax) in expected.items():
        verdicts = sweep(failing)
        if failing == (120, 20):
            verdicts.reverse()
        got = (divide.failures(verdicts), divide.fmax_ghz(verdicts))
        if got != (failures, fmax):
            wrong.append(f"failing {failing} gave {got}, not {(failures, fmax)}")
    return "; ".join(wrong)


def sweep_figures():
    folder = scratch("divide_sweep")
    for ghz in divide.POINTS_GHZ:
        period = 1e-9 / ghz
        shape = None
        if ghz == 6:
            shape = runt(22 * period, 0.02 * period, 0.3)
        elif ghz == 120:
            shape = flip_after(30 * period, 0.02 * period)
        write_waveform(folder / f"toggle_{ghz}ghz.txt", synthetic(ghz, shape=shape))
    code, figures, message = run_divide(folder)
    if code != 0:
        return f"divide.py exited {code}: {message}"
    want = {"failures": "1", "fmax_ghz": "4", "excursion_50ghz_mv": "250.00"}
    return "" if figures == want else f"printed {figures}, not {want}"


def stuck_at_last_gated_prints_no_excursion():
    folder = scratch("divide_stuck_50")
    for ghz in divide.POINTS_GHZ:
        shape = (lambda moment, out: 0.2) if ghz == divide.LAST_GATED else None
        write_waveform(folder / f"toggle_{ghz}ghz.txt", synthetic(ghz, shape=shape))
    code, figures, message = run_divide(folder)
    if code != 0:
        return f"divide.py exited {code}: {message}"
    want = {"failures": "1", "fmax_ghz": "48"}
    return "" if figures == want else f"printed {figures}, not {want}"


# ----------------------------------------------------------------------
# Named points of the hot benches
# ----------------------------------------------------------------------

def judge_points(name, waveforms, points="2"):
    folder = scratch(name)
    for ghz, shape in waveforms.items():
        write_waveform(folder / f"toggle_{ghz}ghz.txt", synthetic(ghz, shape=shape))
    code, figures, message = run_divide(folder, "--points", points)
    if code != 0:
        return None, f"divide.py exited {code}: {message}"
    return figures, ""


def point_clean_divides():
    figures, problem = judge_points("divide_point_clean", {2: None})
    want = {"failures": "0", "excursion_2ghz_mv": "250.00"}
    return problem or ("" if figures == want else f"printed {figures}, not {want}")


def point_runt_fails():
    period = 1e-9 / 2
    figures, problem = judge_points("divide_point_runt", {2: runt(22 * period, 0.02 * period, 0.3)})
    if problem:
        return problem
    if figures.get("failures") != "1":
        return f"a runt through zero at 2 GHz gave {figures}"
    excursion = float(figures.get("excursion_2ghz_mv", "inf"))
    return "" if excursion < 125 else f"the runt's excursion reads {excursion} mV"


# The failing point first and then last, so that the count takes either
def point_failures_counted():
    wrong = []
    for failing, passing in ((2, 4), (4, 2)):
        period = 1e-9 / failing
        waveforms = {failing: runt(22 * period, 0.02 * period, 0.3), passing: None}
        figures, problem = judge_points("divide_point_count", waveforms, "4,2")
        if problem:
            return problem
        if figures.get("failures") != "1" or figures.get(f"excursion_{passing}ghz_mv") != "250.00" \
                or f"excursion_{failing}ghz_mv" not in figures or "fmax_ghz" in figures:
            wrong.append(f"a runt at {failing} GHz printed {figures}")
    return "; ".join(wrong)


def point_stuck_prints_no_excursion():
    figures, problem = judge_points("divide_point_stuck", {2: lambda moment, out: 0.2})
    want = {"failures": "1"}
    return problem or ("" if figures == want else f"printed {figures}, not {want}")


def point_missing_file_fails():
    return expect_refusal(scratch("divide_point_missing"), "missing", "--points", "2")


def point_garbled_file_fails():
    folder = scratch("divide_point_garbled")
    shutil.copy(CASES / "divide_garbled.txt", folder / "toggle_2ghz.txt")
    return expect_refusal(folder, "cannot read", "--points", "2")


def point_outside_list_fails():
    folder = scratch("divide_point_outside")
    for ghz in (2, 4):
        write_waveform(folder / f"toggle_{ghz}ghz.txt", synthetic(ghz))
    return expect_refusal(folder, "outside", "--points", "2")


def point_list_garbled_fails():
    folder = scratch("divide_point_list")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2))
    return expect_refusal(folder, "whole GHz", "--points", "2,x")


# ----------------------------------------------------------------------
# Start phases of the clock
# ----------------------------------------------------------------------

PHASES = (0, 90, 180, 270)


# One 10 GHz point from every phase; shapes maps a phase to its bend and
# amplitudes a phase to its lobe amplitudes
def phase_files(folder, ghz=10, shapes=None, amplitudes=None, phases=PHASES):
    for phase in phases:
        rows = synthetic(ghz, amplitudes=(amplitudes or {}).get(phase), shape=(shapes or {}).get(phase))
        write_waveform(folder / divide.waveform_name(ghz, phase), rows)


def phase_list_text(phases=PHASES):
    return ",".join(str(phase) for phase in phases)


def judged_phases(name, ghz=10, **files):
    folder = scratch(name)
    phase_files(folder, ghz, **files)
    code, figures, message = run_divide(folder, "--points", str(ghz), "--phases", phase_list_text())
    table = list(csv.DictReader((folder / "divide.csv").read_text().splitlines())) if code == 0 else []
    return code, figures, message, table


def phases_clean_divide():
    code, figures, message, table = judged_phases("divide_phases_clean")
    want = {"failures": "0", "excursion_10ghz_mv": "250.00"}
    if code != 0 or figures != want:
        return f"exit {code}, printed {figures} {message}, not {want}"
    return "" if table[0]["phase_deg"] in ("0", "90", "180", "270") else f"divide.csv gives {table}"


# A runt from one phase fails the point, whether that phase is the first
# or the last to be judged
def phases_one_fails():
    period = 1e-9 / 10
    wrong = []
    for failing in (0, 270):
        code, figures, message, table = judged_phases(
            f"divide_phases_fails_{failing}", shapes={failing: runt(22 * period, 0.02 * period, 0.3)})
        if code != 0 or figures.get("failures") != "1":
            wrong.append(f"a runt from {failing} deg gave exit {code} and {figures} {message}")
        elif table[0]["phase_deg"] != str(failing) or f"from {failing} deg" not in table[0]["reason"]:
            wrong.append(f"a runt from {failing} deg was reported as {table[0]}")
    return "; ".join(wrong)


# The smallest excursion over the phases, with the smaller lobe in the
# first phase and then in the last
def phases_smallest_taken():
    wrong = []
    for small, large in ((0, 270), (270, 0)):
        amplitudes = {small: {lobe: 0.15 for lobe in range(41)}, large: {lobe: 0.2 for lobe in range(41)}}
        code, figures, message, table = judged_phases(f"divide_phases_smallest_{small}", amplitudes=amplitudes)
        if code != 0 or figures.get("excursion_10ghz_mv") != "150.00" or table[0]["phase_deg"] != str(small):
            wrong.append(f"150 mV from {small} deg and 200 mV from {large} deg gave exit {code}, "
                         f"{figures} {message} {table}")
    return "; ".join(wrong)


def phases_missing_file_fails():
    folder = scratch("divide_phases_missing")
    phase_files(folder, phases=(0, 90, 270))
    return expect_refusal(folder, "missing", "--points", "10", "--phases", phase_list_text())


def phases_outside_list_fails():
    folder = scratch("divide_phases_outside")
    phase_files(folder, phases=(*PHASES, 45))
    return expect_refusal(folder, "toggle_10ghz_45deg.txt", "--points", "10", "--phases", phase_list_text())


def phases_unphased_file_fails():
    folder = scratch("divide_phases_unphased")
    phase_files(folder)
    write_waveform(folder / "toggle_10ghz.txt", synthetic(10))
    return expect_refusal(folder, "toggle_10ghz.txt", "--points", "10", "--phases", phase_list_text())


def phase_list_garbled_fails():
    folder = scratch("divide_phases_list")
    phase_files(folder)
    wrong = []
    for text, words in (("0,x", "whole degrees"), ("0,0", "repeats"), ("0,360", "outside"), ("-90", "outside")):
        reason = expect_refusal(folder, words, "--points", "10", "--phases", text)
        if reason:
            wrong.append(f"'{text}': {reason}")
    return "; ".join(wrong)


def phases_of_two_points_refused():
    verdicts = [divide.Verdict(10, True, 30, 0.2, "", 0), divide.Verdict(12, True, 30, 0.2, "", 90)]
    return case_runner.refused(divide.WaveformError, "one frequency", divide.worst_of, verdicts)


# ----------------------------------------------------------------------
# Stated swing from the run
# ----------------------------------------------------------------------

def swing_missing_fails():
    folder = scratch("divide_swing_missing")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2))
    return expect_refusal(folder, "sets no SIGNOFF_VSW_SUTRAK_LATCH_1", "--points", "2", swing=None)


def swing_garbled_fails():
    folder = scratch("divide_swing_garbled")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2))
    wrong = []
    for text in ("", "0.2x5", "250 mV", "nan", "inf", "0", "-0.25"):
        reason = expect_refusal(folder, "not a swing in V", "--points", "2", swing=text)
        if reason:
            wrong.append(f"'{text}': {reason}")
    return "; ".join(wrong)


# Every lobe at 150 mV divides for a 250 mV swing and fails for 350 mV,
# whose half is 175 mV, in either order of the runs
def swings_give_verdicts():
    folder = scratch("divide_swing_two")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2, amplitudes={lobe: 0.15 for lobe in range(41)}))
    expected = {0.25: "0", 0.35: "1"}
    wrong = []
    for order in ((0.25, 0.35), (0.35, 0.25)):
        for swing in order:
            code, figures, message = run_divide(folder, "--points", "2", swing=swing)
            if code != 0 or figures.get("failures") != expected[swing] or figures.get("excursion_2ghz_mv") != "150.00":
                wrong.append(f"swing {swing} gave exit {code} and {figures} {message}")
    return "; ".join(wrong)


def swing_without_cell_fails():
    folder = scratch("divide_swing_no_cell")
    write_waveform(folder / "toggle_2ghz.txt", synthetic(2))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "divide.py"), str(folder), "--points", "2"],
                          capture_output=True, text=True, timeout=300)
    return "" if done.returncode != 0 and "--cell" in done.stderr else f"exit {done.returncode}: {done.stdout}"


# ----------------------------------------------------------------------
# Sweep runner
# ----------------------------------------------------------------------

# Points that toggle.sweep runs one at a time above the gated ones, and
# its figures, for a fake point verdict that fails at the given GHz
def fake_sweep(failing, points=tuple(divide.POINTS_GHZ)):
    one_at_a_time = []

    def verdict(ghz):
        return divide.Verdict(ghz, ghz not in failing, 30, 0.2, "")

    def judge_point(ghz):
        one_at_a_time.append(ghz)
        return verdict(ghz)

    verdicts = toggle.sweep(list(points), lambda ghzs: [verdict(ghz) for ghz in ghzs], judge_point)
    return one_at_a_time, [verdict.ghz for verdict in verdicts], divide.failures(verdicts), divide.fmax_ghz(verdicts)


def sweep_stops_after_first_failure():
    expected = {
        ():        ([*range(52, 151, 2)], 150, 0, 150),
        (56,):     ([52, 54, 56], 56, 0, 54),
        (56, 52):  ([52], 52, 0, 50),
        (20,):     ([], 50, 1, 18),
        (50,):     ([], 50, 1, 48),
        (150,):    ([*range(52, 151, 2)], 150, 0, 148),
    }
    wrong = []
    for failing, (above, last, failures, fmax) in expected.items():
        one_at_a_time, swept, *figures = fake_sweep(failing)
        got = (one_at_a_time, swept[-1], *figures)
        if got != (above, last, failures, fmax) or swept != [*range(2, last + 1, 2)]:
            wrong.append(f"failing {failing}: ran {one_at_a_time} above 50 GHz, swept to {swept[-1]}, "
                         f"figures {figures}")
    return "; ".join(wrong)


def sweep_to_last_gated_runs_no_more():
    one_at_a_time, swept, failures, _ = fake_sweep((), points=range(2, divide.LAST_GATED + 1, 2))
    return "" if not one_at_a_time and swept[-1] == divide.LAST_GATED and failures == 0 else \
        f"ran {one_at_a_time} above {divide.LAST_GATED} GHz and swept to {swept[-1]}"


BENCH_DECKS = ("latch_toggle", "ptlatch_toggle", "latch_toggle_efclock")


# Each bench's deck takes the run's frequency, phase, step and waveform name
def decks_take_settings():
    wrong = []
    for bench in BENCH_DECKS:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        try:
            deck = toggle.point_deck(text, "/h/header.spice", "/h/cells.spice", 46, 270, steps=200)
        except toggle.RunError as problem:
            wrong.append(f"{bench}: {problem}")
            continue
        for line in (".include /h/header.spice", ".include /h/cells.spice", ".param frequency = 46e9",
                     ".param phase = 270", "let step   = period / 200", "wrdata toggle_46ghz_270deg.txt out clock"):
            if not re.search(rf"(?m)^{re.escape(line)}$", deck):
                wrong.append(f"{bench}: no line '{line}'")
    return "; ".join(wrong)


def deck_without_setting_refused():
    text = (ROOT / "benches" / "latch_toggle.sp").read_text()
    wrong = []
    cases = {
        "phase":     re.sub(r"(?m)^\.param phase .*$", "", text),
        "frequency": text.replace(".param frequency", ".param frequency = 1e9\n.param frequency"),
        "waveform":  text.replace("wrdata toggle.txt", "wrdata other.txt"),
        "title":     "\n" + text,
    }
    for name, broken in cases.items():
        reason = case_runner.refused(toggle.RunError, name, toggle.point_deck, broken, "h", "n", 2, 0)
        if reason:
            wrong.append(f"{name}: {reason}")
    return "; ".join(wrong)


# toggle.py run as signoff runs it, with the fake ngspice first on PATH
def run_toggle(name, *options, deck="benches/latch_toggle.sp", header=True, fake=None):
    folder = scratch(name)
    tools = scratch(f"{name}_tools")
    ngspice = tools / "ngspice"
    ngspice.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    ngspice.chmod(0o755)
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "FAKE_"))}
    environment |= {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
                    "SIGNOFF_NETLIST": str(folder / "cells.spice"), divide.swing_variable(CELL): str(SWING)}
    if header:
        environment["SIGNOFF_HEADER"] = str(folder / "header.spice")
    environment |= fake or {}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "toggle.py"), deck, "--cell", CELL, *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=600, env=environment)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stderr.strip(), folder


def toggle_sweep_figures():
    wrong = []
    for stuck, want, last in (("56", {"failures": "0", "fmax_ghz": "54", "excursion_50ghz_mv": "250.00"}, 56),
                              ("20", {"failures": "1", "fmax_ghz": "18", "excursion_50ghz_mv": "250.00"}, 50)):
        code, figures, message, folder = run_toggle(f"toggle_sweep_{stuck}", "--jobs", "8",
                                                    fake={"FAKE_STUCK_GHZ": stuck, "FAKE_STUCK_PHASES": "180"})
        waveforms = sorted(path.name for path in folder.glob("toggle_*.txt"))
        expected = sorted(divide.waveform_name(ghz, phase) for ghz in range(2, last + 1, 2) for phase in PHASES)
        if code != 0 or figures != want or waveforms != expected:
            wrong.append(f"stuck at {stuck} GHz from 180 deg: exit {code}, {figures} {message}, "
                         f"{len(waveforms)} waveforms up to {waveforms[-1] if waveforms else 'none'}")
    return "; ".join(wrong)


# A sweep that ends at the highest gated point reads no fmax
def toggle_highest_50():
    code, figures, message, folder = run_toggle("toggle_highest_50", "--highest", "50", "--jobs", "8")
    want = {"failures": "0", "excursion_50ghz_mv": "250.00"}
    waveforms = len(list(folder.glob("toggle_*.txt")))
    if code != 0 or figures != want or waveforms != 25 * len(PHASES):
        return f"exit {code}, printed {figures} {message} with {waveforms} waveforms, not {want}"
    return ""


def toggle_named_points():
    code, figures, message, _ = run_toggle("toggle_named", "--points", "50", "--steps", "200",
                                           fake={"FAKE_STUCK_GHZ": "50", "FAKE_STUCK_PHASES": "0"})
    want = {"failures": "1"}
    return "" if code == 0 and figures == want else f"exit {code}, printed {figures} {message}, not {want}"


# Named points above the gated ones are all run and counted, even past a
# failing one
def toggle_named_points_all_run():
    code, figures, message, folder = run_toggle("toggle_named_all", "--points", "52,54,56",
                                                fake={"FAKE_STUCK_GHZ": "52,56"})
    want = {"failures": "2", "excursion_54ghz_mv": "250.00"}
    waveforms = len(list(folder.glob("toggle_*.txt")))
    if code != 0 or figures != want or waveforms != 3 * len(PHASES):
        return f"exit {code}, printed {figures} {message} with {waveforms} waveforms, not {want}"
    return ""


def expect_toggle_refusal(name, words, *options, **settings):
    code, figures, message, _ = run_toggle(name, *options, **settings)
    if code == 0 or figures:
        return f"toggle.py exited {code} and printed {sorted(figures)}"
    return "" if words in message else f"the message '{message}' does not say '{words}'"


ENDED_RUNS = [
    ("toggle_ngspice_exit", {"FAKE_EXIT": "1"}, "exit 1"),
    ("toggle_ngspice_timestep", {"FAKE_SAY": "doAnalyses: TRAN:  Timestep too small; time = 6.4e-12"},
     "Timestep too small"),
    ("toggle_ngspice_aborted", {"FAKE_SAY": "tran simulation(s) aborted"}, "aborted"),
    ("toggle_ngspice_error", {"FAKE_SAY": "Error: unknown subckt: sutrak_latch_1"}, "Error"),
]


def toggle_failed_runs_refused():
    wrong = []
    for name, fake, words in ENDED_RUNS:
        reason = expect_toggle_refusal(name, words, "--points", "2", fake=fake)
        if reason:
            wrong.append(f"{name}: {reason}")
    return "; ".join(wrong)


def toggle_inputs_refused():
    wrong = []
    for name, words, options, settings in (
            ("toggle_no_header", "SIGNOFF_HEADER", ("--points", "2"), {"header": False}),
            ("toggle_no_deck", "no deck", ("--points", "2"), {"deck": "benches/no_such_deck.sp"}),
            ("toggle_highest_49", "--highest", ("--highest", "49"), {}),
            ("toggle_jobs_0", "--jobs", ("--jobs", "0"), {}),
            ("toggle_phases_garbled", "whole degrees", ("--phases", "0,x"), {})):
        reason = expect_toggle_refusal(name, words, *options, **settings)
        if reason:
            wrong.append(f"{name}: {reason}")
    return "; ".join(wrong)


# ----------------------------------------------------------------------
# Half-step verdicts, judged as each divider bench judges its runs
# ----------------------------------------------------------------------

# Four files of one 50 GHz point in each of two folders, where the 20th
# lobe from 90 deg has the given amplitude in V in the first and the
# second run (None: clean)
def steps_of(name, bench, coarse_lobe, fine_lobe):
    ghz = divide.LAST_GATED
    folders = []
    for step, lobe in (("coarse", coarse_lobe), ("fine", fine_lobe)):
        folder = scratch(f"divide_steps_{name}_{step}")
        phase_files(folder, ghz, amplitudes=None if lobe is None else {90: {20: lobe}})
        folders.append(folder)
    return steps_agree(bench, *folders, ghz)


def expect_steps_fail(name, bench, coarse_lobe, fine_lobe, words):
    reason = steps_of(name, bench, coarse_lobe, fine_lobe)
    if not reason:
        return "the two steps were taken as agreeing"
    return "" if words in reason else f"the reason '{reason}' does not say '{words}'"


def expect_cannot_run(action, words):
    try:
        action()
    except CannotRun as problem:
        return "" if words in str(problem) else f"the refusal '{problem}' does not say '{words}'"
    return "the check ran"


def steps_missing_waveform():
    folders = [scratch(f"divide_steps_missing_{step}") for step in ("coarse", "fine")]
    phase_files(folders[0], divide.LAST_GATED)
    return expect_cannot_run(lambda: steps_agree("latch_toggle", *folders, divide.LAST_GATED), "failed on")


def steps_garbled_waveform():
    folders = [scratch(f"divide_steps_garbled_{step}") for step in ("coarse", "fine")]
    for folder in folders:
        phase_files(folder, divide.LAST_GATED)
    shutil.copy(CASES / "divide_garbled.txt", folders[1] / divide.waveform_name(divide.LAST_GATED, 180))
    return expect_cannot_run(lambda: steps_agree("latch_toggle", *folders, divide.LAST_GATED), "failed on")


# The command and cells of a divider bench in the signoff configuration
def bench_entry(bench):
    with open(ROOT / CONFIG, "rb") as handle:
        benches = [entry for entry in tomllib.load(handle).get("bench", []) if entry.get("name") == bench]
    if len(benches) != 1 or "command" not in benches[0] or "cell" not in benches[0]:
        raise CannotRun(f"{CONFIG} has {len(benches)} benches named {bench}, or no command and cells for it")
    return benches[0]


def option_of(command, option, default=None):
    if option in command[:-1]:
        return command[command.index(option) + 1]
    if default is None:
        raise CannotRun(f"the command {' '.join(command)} names no {option}")
    return default


# Verdict, smallest excursion in mV (None without one) and printed reason
# of one point, judged by divide.py with the cell and phases of the bench
def judged_by_bench(bench, folder, ghz):
    command = shlex.split(bench_entry(bench)["command"])
    cell = option_of(command, "--cell")
    phases = option_of(command, "--phases", ",".join(str(phase) for phase in toggle.PHASES))
    environment = os.environ | {divide.swing_variable(cell): str(stated_swing(cell))}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "divide.py"), str(folder), "--cell", cell,
                           "--points", str(ghz), "--phases", phases],
                          cwd=ROOT, capture_output=True, text=True, timeout=300, env=environment)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode != 0 or figures.get("failures") not in ("0", "1"):
        raise CannotRun(f"divide.py failed on {folder}: {done.stderr.strip()}")
    said = re.search(rf"(?m)^\s*{ghz} GHz (.*)$", done.stdout)
    excursion = figures.get(f"excursion_{ghz}ghz_mv")
    return figures["failures"] == "0", None if excursion is None else float(excursion), said and said[1]


# The verdict of one point at 1/100 and 1/200 of a period must be the
# same, and the point must divide at both. The smallest excursions of
# both runs go side by side into excursions.txt of the second folder.
def steps_agree(bench, coarse_folder, fine_folder, ghz):
    coarse = judged_by_bench(bench, coarse_folder, ghz)
    fine = judged_by_bench(bench, fine_folder, ghz)
    lines = ["step,divides,smallest_excursion_mv"]
    for share, (divides, excursion, _) in (("1/100", coarse), ("1/200", fine)):
        lines.append(f"{share},{int(divides)},{'' if excursion is None else f'{excursion:.2f}'}")
    (Path(fine_folder) / "excursions.txt").write_text("\n".join(lines) + "\n")

    def shown(excursion):
        return "none" if excursion is None else f"{excursion:.2f} mV"
    side_by_side = (f"smallest excursion {shown(coarse[1])} at 1/100 and {shown(fine[1])} at 1/200 "
                    f"of a period")
    print(f"{bench}, {ghz} GHz in {Path(fine_folder).name}: {side_by_side}", flush=True)
    if coarse[0] != fine[0]:
        return f"the verdicts at {ghz} GHz differ ({side_by_side}; {coarse[2] or fine[2]})"
    if not coarse[0]:
        return f"{ghz} GHz does not divide at either step ({side_by_side}; {coarse[2]})"
    return ""


# ----------------------------------------------------------------------
# Cross-checks against the kit and a second run
# ----------------------------------------------------------------------

DIVIDERS   = ("latch_toggle", "ptlatch_toggle", "latch_toggle_efclock")
POINT_RUNS = SCRATCH / "divide_points.toml"
FINE_STEPS = 200


def point_bench(bench, ghz, steps=toggle.STEPS):
    return f"{bench}_at_{ghz}" + ("" if steps == toggle.STEPS else f"_step_{steps}")


# Each divider bench's own command at one point and step, as benches of a
# configuration that includes the project's, so that signoff gives each
# run its corner and extracted cells
def write_point_runs():
    lines = ["# divide_points.toml   divider benches at single points, written by tests/test_divide.py",
             f'include = ["{CONFIG}"]', ""]
    for bench in DIVIDERS:
        entry = bench_entry(bench)
        cells = ", ".join(f'"{cell}"' for cell in entry["cell"])
        for ghz in divide.POINTS_GHZ:
            for steps in (toggle.STEPS, FINE_STEPS):
                extra = f" --points {ghz}" + ("" if steps == toggle.STEPS else f" --steps {steps}")
                lines += ["[[bench]]", f'name    = "{point_bench(bench, ghz, steps)}"',
                          f'command = "{entry["command"]}{extra}"', f"cell    = [{cells}]", ""]
    POINT_RUNS.parent.mkdir(parents=True, exist_ok=True)
    POINT_RUNS.write_text("\n".join(lines))


# Each bench and corner is simulated once, into a folder of its own,
# since signoff sim empties its folder first
SIMULATED = {}


def simulate(bench, corner="tt", config=CONFIG):
    if (bench, corner) in SIMULATED:
        return SIMULATED[bench, corner]
    if config == POINT_RUNS and not POINT_RUNS.is_file():
        write_point_runs()
    started = time.time()
    out = ROOT / "build" / "signoff" / f"sutrak.sim.{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", str(Path(config).relative_to(ROOT) if Path(config).is_absolute()
                                                 else config), bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    folder = out / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "command.log")]
    if not any(log.is_file() and log.stat().st_mtime >= started for log in logs):
        raise CannotRun(f"signoff sim {bench} at {corner} wrote no log: "
                        f"{done.stdout.strip()} {done.stderr.strip()}")
    SIMULATED[bench, corner] = folder, done
    return folder, done


def simulate_point(bench, ghz, corner, steps=toggle.STEPS):
    folder, done = simulate(point_bench(bench, ghz, steps), corner, POINT_RUNS)
    if not (folder / "divide.csv").is_file():
        raise CannotRun(f"{bench} at {ghz} GHz, {corner}, 1/{steps} of a period, judged nothing: "
                        f"{done.stdout.strip()[-300:]} {done.stderr.strip()[-300:]}")
    return folder


# The single-point runs take a minute or more each, so they start
# together ahead of the cases that read them
def simulate_together(runs):
    write_point_runs()
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for future in [pool.submit(simulate_point, *run) for run in runs]:
            future.result()
    return ""


LAST_GATED_RUNS = [(bench, divide.LAST_GATED, corner, steps) for bench in DIVIDERS for corner in ("tt", "slow")
                   for steps in (toggle.STEPS, FINE_STEPS)]


# The highest gated point of a divider bench at 1/100 and 1/200 of a period
def last_gated_at_half_step(bench, corner):
    ghz = divide.LAST_GATED
    return steps_agree(bench, simulate_point(bench, ghz, corner),
                       simulate_point(bench, ghz, corner, FINE_STEPS), ghz)


# The top of the latch pair's dividing band at tt, found upwards from the
# highest gated point four points at a time, again at half the step. The
# excursion there moved by 3 to 5 % between 1/100, 1/200 and 1/400 of a
# period (latch, tt), so 10 % is allowed.
def toggle_at_half_step(bench, corner="tt", together=4):
    write_point_runs()
    edge, above = None, [ghz for ghz in divide.POINTS_GHZ if ghz >= divide.LAST_GATED]
    for first in range(0, len(above), together):
        chunk = above[first:first + together]
        with ThreadPoolExecutor(max_workers=len(chunk)) as pool:
            folders = list(pool.map(lambda ghz: simulate_point(bench, ghz, corner), chunk))
        failed = False
        for ghz, folder in zip(chunk, folders):
            if not judged_by_bench(bench, folder, ghz)[0]:
                failed = True
                break
            edge = ghz
        if failed:
            break
    if edge is None:
        return f"{bench} does not divide at {divide.LAST_GATED} GHz at {corner}, so there is no edge above it"
    coarse_folder = simulate_point(bench, edge, corner)
    fine_folder = simulate_point(bench, edge, corner, FINE_STEPS)
    coarse = judged_by_bench(bench, coarse_folder, edge)
    fine = judged_by_bench(bench, fine_folder, edge)
    print(f"{bench}, top of the dividing band at {corner}: {edge} GHz, smallest excursion {coarse[1]} mV "
          f"at 1/100 and {fine[1]} mV at 1/200 of a period", flush=True)
    if not fine[0]:
        return f"{edge} GHz divides at 1/100 of a period and fails at 1/200: {fine[2]}"
    if abs(fine[1] / coarse[1] - 1) > 0.10:
        return f"{edge} GHz smallest excursion {coarse[1]:.1f} mV at 1/100 and {fine[1]:.1f} mV at 1/200 of a period"
    shift = phase_shift(coarse_folder, fine_folder, edge)
    if shift > 0.02:
        return f"{edge} GHz output edges moved by {shift:.3f} of an input period"
    return ""


# Largest difference of the output's crossing times between two runs,
# over the start phases
def phase_shift(first, second, ghz):
    period = 1e-9 / ghz
    largest = 0.0
    for phase in toggle.PHASES:
        found = []
        for folder in (first, second):
            times, outs, _ = divide.read_waveform(folder / divide.waveform_name(ghz, phase))
            start = divide.SETTLE * period
            found.append([time for _, time in divide.crossings(times, outs) if time >= start])
        pairs = list(zip(*found))
        if not pairs or len(found[0]) != len(found[1]):
            return math.inf
        largest = max(largest, max(abs(one - other) for one, other in pairs) / period)
    return largest


# ----------------------------------------------------------------------
# Kit cross-checks of the DC benches
# ----------------------------------------------------------------------

def figures_of(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", Path(log).read_text()):
        found[name] = float(value)
    return found


def rsh_rppd():
    library = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    section = re.search(r"(?ims)^\.lib res_typ\s*$(.*?)^\.endl", library.read_text())
    value = section and re.search(r"rsh_rppd\s*=\s*([\d.eE+-]+)", section[1])
    if not value:
        raise CannotRun(f"no rsh_rppd in the res_typ section of {library}")
    return float(value[1])


def metres(word):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}.get(word[-1].lower(), 1)
    return float(word[:-1] if scale != 1 else word) * scale


# rppd with b = 0: sheet resistance over the effective width, plus both
# heads, for each resistor of the netlist that signoff simulated. The kit's
# subcircuit widens w by 6 nm and its r3_cmc model (xw) by 6 nm more.
def resistors(netlist):
    if not netlist.is_file():
        raise CannotRun(f"missing {netlist}")
    sheet = rsh_rppd()
    found = []
    for first, second, length, width in re.findall(
            r"(?im)^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+l=(\S+)\s+w=(\S+)", netlist.read_text()):
        length, width = metres(length), metres(width)
        ohms = sheet * length / (width + W_OFFSET) + 2 * RZ_SPEC / width
        found.append((first.lower(), second.lower(), ohms))
    if not found:
        raise CannotRun(f"no rppd in {netlist}")
    return found


def load_ohms(netlist, output):
    found = resistors(netlist)
    chain, node, used = 0.0, output.lower(), set()
    while node != "vcc":
        step = [(index, entry) for index, entry in enumerate(found)
                if index not in used and node in entry[:2]]
        if len(step) != 1:
            raise CannotRun(f"{netlist}: {len(step)} resistors continue the load from {node}")
        index, (first, second, ohms) = step[0]
        used.add(index)
        chain += ohms
        node = second if first == node else first
    return chain


def emitter_ohms(netlist):
    legs = [ohms for first, second, ohms in resistors(netlist) if {first, second} == {"emit", "vee"}]
    if not legs:
        raise CannotRun(f"{netlist}: no emitter resistor")
    return 1 / sum(1 / ohms for ohms in legs)


def within(name, measured, expected, low, high):
    ratio = measured / expected
    if low <= ratio <= high:
        return ""
    return f"{name} {measured:.4g} against {expected:.4g} by hand (ratio {ratio:.3f}, allowed {low} to {high})"


# Stated swing of a cell in V, from the swing_mv line of its description
def stated_swing(cell):
    path = ROOT / "cells" / f"{cell}.tcl"
    found = re.findall(r"(?m)^\s*swing_mv\s+(\d+)", path.read_text()) if path.is_file() else []
    if len(found) != 1:
        raise CannotRun(f"{path} gives {len(found)} swing_mv lines")
    return int(found[0]) * 1e-3


def swing_by_hand(bench, cell):
    folder, _ = simulate(bench)
    figures = figures_of(folder / "run.log")
    for name in ("swing_ratio", "itail_ma"):
        if name not in figures:
            raise CannotRun(f"{bench} printed no {name}")
    loads = [load_ohms(folder / "cells.spice", output) for output in ("q", "q_n")]
    if abs(loads[0] - loads[1]) > 1e-6 * loads[0]:
        return f"the loads differ: {loads[0]:.3f} and {loads[1]:.3f} ohm"

    # A one-emitter pair leaves a few percent on its off side
    swing = figures["swing_ratio"] * stated_swing(cell)
    return within("swing", swing, figures["itail_ma"] * 1e-3 * loads[0], 0.90, 1.03)


def tail_by_hand(bench):
    folder, _ = simulate(bench)
    figures = figures_of(folder / "run.log")
    for name in ("itail_ma", "vbias_v", "vbe_tail_v"):
        if name not in figures:
            raise CannotRun(f"{bench} printed no {name}")

    # The emitter resistor carries the base current too
    emitter_current = (figures["vbias_v"] - figures["vbe_tail_v"]) / emitter_ohms(folder / "cells.spice")
    return within("tail current", figures["itail_ma"] * 1e-3, emitter_current, 0.95, 1.01)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

RULE = [
    ("divide_clean", clean_divides),
    ("divide_runt", runt_fails),
    ("divide_extra_crossing", extra_crossing_fails),
    ("divide_excursion_under", excursion_just_under_fails),
    ("divide_excursion_over", excursion_just_over_passes),
    ("divide_stuck", stuck_output_fails),
    ("divide_undivided", undivided_output_fails),
    ("divide_wrong_clock", wrong_clock_fails),
    ("divide_missing_file", missing_file_fails),
    ("divide_empty_file", empty_file_fails),
    ("divide_garbled_file", garbled_file_fails),
    ("divide_truncated_file", truncated_file_fails),
    ("divide_no_folder", no_folder_fails),
    ("divide_fmax", fmax_picks_first_failure),
    ("divide_sweep", sweep_figures),
    ("divide_stuck_at_50", stuck_at_last_gated_prints_no_excursion),
    ("divide_point_clean", point_clean_divides),
    ("divide_point_runt", point_runt_fails),
    ("divide_point_count", point_failures_counted),
    ("divide_point_stuck", point_stuck_prints_no_excursion),
    ("divide_point_missing_file", point_missing_file_fails),
    ("divide_point_garbled_file", point_garbled_file_fails),
    ("divide_point_outside", point_outside_list_fails),
    ("divide_point_garbled_list", point_list_garbled_fails),
    ("divide_phases_clean", phases_clean_divide),
    ("divide_phases_one_fails", phases_one_fails),
    ("divide_phases_smallest", phases_smallest_taken),
    ("divide_phases_missing_file", phases_missing_file_fails),
    ("divide_phases_outside", phases_outside_list_fails),
    ("divide_phases_unphased_file", phases_unphased_file_fails),
    ("divide_phases_garbled_list", phase_list_garbled_fails),
    ("divide_phases_two_points", phases_of_two_points_refused),
    ("divide_swing_missing", swing_missing_fails),
    ("divide_swing_garbled", swing_garbled_fails),
    ("divide_swing_two", swings_give_verdicts),
    ("divide_swing_no_cell", swing_without_cell_fails),
    ("divide_steps_agree", lambda: steps_of("agree", "latch_toggle", None, None)),
    ("divide_steps_fine_fails", lambda: expect_steps_fail("fine", "latch_toggle", None, 0.1245, "differ")),
    ("divide_steps_coarse_fails", lambda: expect_steps_fail("coarse", "latch_toggle", 0.1245, None, "differ")),
    ("divide_steps_both_fail", lambda: expect_steps_fail("both", "latch_toggle", 0.1245, 0.1245, "either step")),
    ("divide_steps_pt_under", lambda: expect_steps_fail("pt_under", "ptlatch_toggle", 0.1745, 0.1745, "either step")),
    ("divide_steps_pt_over", lambda: steps_of("pt_over", "ptlatch_toggle", 0.1755, 0.1755)),
    ("divide_steps_missing", steps_missing_waveform),
    ("divide_steps_garbled", steps_garbled_waveform),
    ("divide_steps_no_bench", lambda: expect_cannot_run(lambda: bench_entry("no_such_bench"), "no_such_bench")),
    ("toggle_sweep_stops", sweep_stops_after_first_failure),
    ("toggle_sweep_to_50", sweep_to_last_gated_runs_no_more),
    ("toggle_decks", decks_take_settings),
    ("toggle_deck_settings_refused", deck_without_setting_refused),
    ("toggle_sweep_figures", toggle_sweep_figures),
    ("toggle_highest_50", toggle_highest_50),
    ("toggle_named_points", toggle_named_points),
    ("toggle_named_points_all_run", toggle_named_points_all_run),
    ("toggle_failed_runs", toggle_failed_runs_refused),
    ("toggle_inputs_refused", toggle_inputs_refused),
]

CROSS = [
    ("toggle_runs", lambda: simulate_together(LAST_GATED_RUNS)),
    ("toggle_runs_no_bench", lambda: expect_cannot_run(
        lambda: simulate_together([("no_such_bench", divide.LAST_GATED, "tt")]), "no_such_bench")),
    ("latch_swing_by_hand", lambda: swing_by_hand("latch_dc", "sutrak_latch_1")),
    ("ptlatch_swing_by_hand", lambda: swing_by_hand("ptlatch_dc", "sutrak_ptlatch_1")),
    ("latch_tail_by_hand", lambda: tail_by_hand("latch_dc")),
    ("ptlatch_tail_by_hand", lambda: tail_by_hand("ptlatch_dc")),
    ("latch_toggle_half_step", lambda: toggle_at_half_step("latch_toggle")),
]
for bench in DIVIDERS:
    for corner in ("tt", "slow"):
        CROSS.append((f"{bench}_{divide.LAST_GATED}ghz_half_step_{corner}",
                      lambda bench=bench, corner=corner: last_gated_at_half_step(bench, corner)))


if __name__ == "__main__":
    sys.exit(case_runner.main(__file__, {"rule": RULE, "cross": CROSS}, sys.argv[1:]))
