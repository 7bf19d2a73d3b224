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
# Half-step verdicts, judged by each bench's own post command
# ----------------------------------------------------------------------

# Two folders of one 50 GHz waveform each, where the 20th lobe of the
# first and the second run has the given amplitude in V (None: clean)
def steps_of(name, bench, coarse_lobe, fine_lobe):
    ghz = divide.LAST_GATED
    folders = []
    for step, lobe in (("coarse", coarse_lobe), ("fine", fine_lobe)):
        folder = scratch(f"divide_steps_{name}_{step}")
        amplitudes = None if lobe is None else {20: lobe}
        write_waveform(folder / f"toggle_{ghz}ghz.txt", synthetic(ghz, amplitudes=amplitudes))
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
    write_waveform(folders[0] / f"toggle_{divide.LAST_GATED}ghz.txt", synthetic(divide.LAST_GATED))
    return expect_cannot_run(lambda: steps_agree("latch_toggle", *folders, divide.LAST_GATED), "failed on")


def steps_garbled_waveform():
    folders = [scratch(f"divide_steps_garbled_{step}") for step in ("coarse", "fine")]
    write_waveform(folders[0] / f"toggle_{divide.LAST_GATED}ghz.txt", synthetic(divide.LAST_GATED))
    shutil.copy(CASES / "divide_garbled.txt", folders[1] / f"toggle_{divide.LAST_GATED}ghz.txt")
    return expect_cannot_run(lambda: steps_agree("latch_toggle", *folders, divide.LAST_GATED), "failed on")


# ----------------------------------------------------------------------
# Cross-checks against the kit and a second run
# ----------------------------------------------------------------------

# Each bench and corner is simulated once, into a folder of its own,
# since signoff sim empties its folder first
SIMULATED = {}


def simulate(bench, corner="tt"):
    if (bench, corner) in SIMULATED:
        return SIMULATED[bench, corner]
    started = time.time()
    out = ROOT / "build" / "signoff" / f"sutrak.sim.{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    folder = out / "spec" / bench / corner
    log = folder / "run.log"
    if not log.is_file() or log.stat().st_mtime < started:
        raise CannotRun(f"signoff sim {bench} at {corner} wrote no run.log: "
                        f"{done.stdout.strip()} {done.stderr.strip()}")
    SIMULATED[bench, corner] = folder, done
    return folder, done


# The toggle runs take minutes each with the demo block's load, so they
# start together ahead of the cases that read them
def simulate_together(runs):
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for future in [pool.submit(simulate, bench, corner) for bench, corner in runs]:
            future.result()
    return ""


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


# Rerun the top of the lowest dividing band at half the step, from
# signoff's own deck. The excursion there moved by 3 to 5 % between 1/100,
# 1/200 and 1/400 of a period (latch, tt), so 10 % is allowed.
def toggle_at_half_step(bench, cell):
    folder, _ = simulate(bench)
    table = folder / "divide.csv"
    if not table.is_file():
        raise CannotRun(f"{bench} wrote no divide.csv")
    verdicts = {}
    for line in table.read_text().split("\n")[1:]:
        if line:
            ghz, divides = line.split(",")[:2]
            verdicts[int(ghz)] = divides == "1"
    dividing = [ghz for ghz in sorted(verdicts) if verdicts[ghz]]
    if not dividing:
        return f"{bench} divides at no point, so there is no edge to check"
    edge = dividing[0]
    while verdicts.get(edge + 2):
        edge += 2

    rerun = at_half_step(folder, bench, edge, f"divide_half_step_{bench}")
    coarse = divide.judge(*divide.read_waveform(folder / f"toggle_{edge}ghz.txt"), edge, stated_swing(cell))
    fine = divide.judge(*divide.read_waveform(rerun / f"toggle_{edge}ghz.txt"), edge, stated_swing(cell))
    if not fine.divides:
        return f"{edge} GHz divides at 1/100 of a period and fails at 1/200: {fine.reason}"
    if abs(fine.smallest / coarse.smallest - 1) > 0.10:
        return (f"{edge} GHz smallest excursion {coarse.smallest * 1e3:.1f} mV at 1/100 and "
                f"{fine.smallest * 1e3:.1f} mV at 1/200 of a period")
    shift = phase_shift(folder, rerun, edge)
    if shift > 0.02:
        return f"{edge} GHz output edges moved by {shift:.3f} of an input period"
    return ""


# One point of signoff's deck of a bench again, at 1/200 of a period
def at_half_step(folder, bench, ghz, name):
    rerun = scratch(name)
    deck = (folder / "run.sp").read_text()
    changes = [(r"(?m)^let ghz = 2$", f"let ghz = {ghz}"),
               (r"(?m)^while ghz le 150$", f"while ghz le {ghz}"),
               (r"(?m)^let step   = period / 100$", "let step   = period / 200")]
    for pattern, replacement in changes:
        deck, count = re.subn(pattern, replacement, deck)
        if count != 1:
            raise CannotRun(f"the deck of {bench} has {count} lines like '{pattern}'")
    (rerun / "run.sp").write_text(deck)
    shutil.copy(folder / "cells.spice", rerun / "cells.spice")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2",
                                "SPICE_USERINIT_DIR": str(folder.parents[2] / "spice")}
    with open(rerun / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rerun, stdout=log, stderr=subprocess.STDOUT,
                              env=environment, timeout=1800)
    text = (rerun / "run.log").read_text()
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|Timestep too small|aborted", text):
        raise CannotRun(f"ngspice failed in {rerun}")
    return rerun


# The post command of a bench in the signoff configuration, which carries
# the bench's stated swing
def post_command(bench):
    with open(ROOT / CONFIG, "rb") as handle:
        benches = [entry for entry in tomllib.load(handle).get("bench", []) if entry.get("name") == bench]
    if len(benches) != 1 or "post" not in benches[0]:
        raise CannotRun(f"{CONFIG} has {len(benches)} benches named {bench}, or no post command for it")
    return shlex.split(benches[0]["post"])


# Verdict, smallest excursion in mV (None without one) and printed
# reason of one point, judged by the bench's own post command in a folder
# that holds that point's waveform alone
def judged_by_post(bench, folder, ghz):
    command = post_command(bench)
    if "--cell" not in command[:-1]:
        raise CannotRun(f"the post command of {bench} names no --cell")
    cell = command[command.index("--cell") + 1]
    environment = os.environ | {"SIGNOFF_DIR": str(folder), divide.swing_variable(cell): str(stated_swing(cell))}
    done = subprocess.run([*command, str(folder), "--points", str(ghz)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=environment)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode != 0 or figures.get("failures") not in ("0", "1"):
        raise CannotRun(f"the post command of {bench} failed on {folder}: {done.stderr.strip()}")
    said = re.search(rf"(?m)^\s*{ghz} GHz (.*)$", done.stdout)
    excursion = figures.get(f"excursion_{ghz}ghz_mv")
    return figures["failures"] == "0", None if excursion is None else float(excursion), said and said[1]


# The highest gated point of a bench again at half the step, from
# signoff's own deck
def last_gated_at_half_step(bench, corner):
    ghz = divide.LAST_GATED
    folder, _ = simulate(bench, corner)
    waveform = folder / f"toggle_{ghz}ghz.txt"
    if not waveform.is_file():
        raise CannotRun(f"signoff sim {bench} at {corner} wrote no {waveform.name}")
    coarse_folder = scratch(f"divide_{bench}_{ghz}ghz_{corner}_coarse")
    shutil.copy(waveform, coarse_folder)
    coarse = judged_by_post(bench, coarse_folder, ghz)
    signoff_own = signoff_verdict(folder, ghz)
    if signoff_own[0] != coarse[0] or (coarse[1] is not None and abs(signoff_own[1] - coarse[1]) > 0.01):
        return f"signoff's divide.csv gives {signoff_own} at {ghz} GHz, the post command {coarse[:2]}"
    rerun = at_half_step(folder, bench, ghz, f"divide_{bench}_{ghz}ghz_{corner}_fine")
    return steps_agree(bench, coarse_folder, rerun, ghz)


# The verdict of one point at 1/100 and 1/200 of a period must be the
# same, and the point must divide at both. The smallest excursions of
# both runs go side by side into excursions.txt of the second folder.
def steps_agree(bench, coarse_folder, fine_folder, ghz):
    coarse = judged_by_post(bench, coarse_folder, ghz)
    fine = judged_by_post(bench, fine_folder, ghz)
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


# Verdict and smallest excursion in mV of one point in signoff's divide.csv
def signoff_verdict(folder, ghz):
    table = folder / "divide.csv"
    if not table.is_file():
        raise CannotRun(f"signoff wrote no {table}")
    for row in csv.DictReader(table.read_text().splitlines()):
        if row["ghz"] == str(ghz):
            excursion = row["smallest_excursion_mv"]
            return row["divides"] == "1", float(excursion) if excursion else None
    raise CannotRun(f"{table} has no row for {ghz} GHz")


# Largest difference of the output's crossing times between two runs
def phase_shift(first, second, ghz):
    period = 1e-9 / ghz
    found = []
    for folder in (first, second):
        times, outs, _ = divide.read_waveform(folder / f"toggle_{ghz}ghz.txt")
        start = divide.SETTLE * period
        found.append([time for _, time in divide.crossings(times, outs) if time >= start])
    pairs = list(zip(*found))
    if not pairs or len(found[0]) != len(found[1]):
        return math.inf
    return max(abs(one - other) for one, other in pairs) / period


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
    ("divide_steps_no_bench", lambda: expect_cannot_run(lambda: post_command("no_such_bench"), "no_such_bench")),
]

CROSS = [
    ("toggle_runs", lambda: simulate_together([(bench, corner) for bench in ("latch_toggle", "ptlatch_toggle")
                                               for corner in ("tt", "slow")])),
    ("toggle_runs_no_bench", lambda: expect_cannot_run(lambda: simulate_together([("no_such_bench", "tt")]),
                                                       "no_such_bench")),
    ("latch_swing_by_hand", lambda: swing_by_hand("latch_dc", "sutrak_latch_1")),
    ("ptlatch_swing_by_hand", lambda: swing_by_hand("ptlatch_dc", "sutrak_ptlatch_1")),
    ("latch_tail_by_hand", lambda: tail_by_hand("latch_dc")),
    ("ptlatch_tail_by_hand", lambda: tail_by_hand("ptlatch_dc")),
    ("latch_toggle_half_step", lambda: toggle_at_half_step("latch_toggle", "sutrak_latch_1")),
]
for bench in ("latch_toggle", "ptlatch_toggle"):
    for corner in ("tt", "slow"):
        CROSS.append((f"{bench}_{divide.LAST_GATED}ghz_half_step_{corner}",
                      lambda bench=bench, corner=corner: last_gated_at_half_step(bench, corner)))


if __name__ == "__main__":
    sys.exit(case_runner.main(__file__, {"rule": RULE, "cross": CROSS}, sys.argv[1:]))
