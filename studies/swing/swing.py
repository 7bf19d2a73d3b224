#!/usr/bin/env python3
# ----------------------------------------------------------------------
# swing.py   delay and divider figures against the swing
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

STUDY   = Path(__file__).resolve().parent
STUDIES = STUDY.parent
ROOT    = STUDIES.parent
sys.path.insert(0, str(STUDIES))
sys.path.insert(0, str(STUDIES / "window"))

import pair  # noqa: E402
import synth  # noqa: E402
import window  # noqa: E402
from window import StudyError  # noqa: E402

RUNS        = ROOT / "build" / "studies" / "swing"
TABLE       = STUDY / "swing.csv"
CONFIG      = ROOT / "signoff" / "sutrak.toml"
LEVELS      = ROOT / "signoff" / "levels.toml"
LIMITS      = ROOT / "signoff" / "sutrak.limits.toml"
LATCH       = ROOT / "cells" / "sutrak_latch_1.tcl"
MUX         = ROOT / "cells" / "sutrak_mux2_1.tcl"
JOBS        = 3

SWINGS_MV   = (150, 200, 250, 300, 350)
CORNERS     = ("tt", "slow")
EDGES       = ("rise", "fall")

# Delay decks: the 6 ps 20-80 slew of the tables' middle entry as a full
# ramp, the middle load, and the step of the characteriser and mux2_delay
LOAD_FF     = 6
RAMP_PS     = 6 / 0.6
EDGE_PS     = 150
STOP_PS     = 250
SETTLED_PS  = 5
STEP_PS     = 0.5

# Choice rule. The margin is kept inside the bounds of the hold_hot and
# swing rows, and an excursion must reach EXCURSION_SHARE of the swing
# where the divide rule asks for half.
ROW_MARGIN      = 0.05
EXCURSION_SHARE = 0.6
DELAY_BAND      = 0.02

FIGURE_LINE = re.compile(r"^figure\s+(\w+)\s+(\S+)\s*$")
DELAY_NAMES = ("delay_ps", "single_ps", "input_before", "input_after", "output_before", "output_after")

# The hot 2 GHz divide at half the step, on both model sets. The window
# study saw a hot verdict turn at half the step, so the rule asks for both.
HOT_HALF = {"div2_hot_half": "hot", "div2_hot_tt_half": "hot_tt"}
HOT_GHZ  = 2

# Figures judged by the rule
EXCURSIONS = ("excursion_tt_mv", "excursion_slow_mv",
              f"div{pair.GATED}_tt_half_mv", f"div{pair.GATED}_slow_half_mv",
              "div2_hot_mv", "div2_hot_tt_mv", *(f"{run}_mv" for run in HOT_HALF))
STEERS = ("steer_hot", "steer_hot_tt")
SWINGS = {"latch": "swing_latch", "mux": "swing_mux2"}


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

@dataclass
class Point:
    vsw_mv: int
    latch: dict
    mux: dict
    netlists: dict = field(default_factory=dict)

    @property
    def latch_cell(self):
        return f"swing_latch_{self.vsw_mv}"

    @property
    def mux_cell(self):
        return f"swing_mux_{self.vsw_mv}"


# A library description through tclsh, as the synthesiser reads it
def described(path):
    script = (f"set entries [source {path}]\n"
              "foreach key {topology itail_ua swing_mv pt nx} {\n"
              "    if {[dict exists $entries $key]} { puts \"$key [list [dict get $entries $key]]\" }\n"
              "}\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"cannot read {path}: {done.stderr.strip()}")
    entries = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" ")
        entries[key] = value.strip("{}")
    for key in ("topology", "itail_ua", "swing_mv"):
        if key not in entries:
            raise StudyError(f"{path} gives no {key}")
    words = entries.get("nx", "").split()
    if len(words) % 2:
        raise StudyError(f"{path} gives nx as '{entries['nx']}'")
    try:
        entries["itail_ua"] = float(entries["itail_ua"])
        entries["swing_mv"] = float(entries["swing_mv"])
        entries["pt"] = float(entries.get("pt", 1))
        entries["nx"] = {role: int(count) for role, count in zip(words[::2], words[1::2])}
    except ValueError:
        raise StudyError(f"{path} holds a value that is no number") from None
    return entries


# Each point is the library description with only its swing changed
def sweep_points(swings):
    library = {}
    for name, path in (("latch", LATCH), ("mux", MUX)):
        entries = described(path)
        if entries["topology"] != name:
            raise StudyError(f"{path} is a {entries['topology']}, not a {name}")
        library[name] = entries
    points = []
    for vsw_mv in swings:
        latch, mux = library["latch"], library["mux"]
        points.append(Point(
            vsw_mv,
            synth.description("latch", int(latch["itail_ua"]), vsw_mv, latch["pt"], latch["nx"]),
            synth.description("mux", int(mux["itail_ua"]), vsw_mv, 1, mux["nx"])))
    return points


def library_swing():
    swings = {described(path)["swing_mv"] for path in (LATCH, MUX)}
    if len(swings) != 1:
        raise StudyError(f"the latch and the mux describe different swings ({sorted(swings)})")
    return swings.pop()


# ----------------------------------------------------------------------
# Delay decks
# ----------------------------------------------------------------------

# VBIAS fixture and the B level's offset below VCC, from the signoff
# configuration, so that the decks feed a cell as signoff does
def library_bench():
    try:
        fixture = tomllib.loads(CONFIG.read_text())["library"]["fixture"]
        generated = tomllib.loads(LEVELS.read_text())
        levels = next(cell["levels"] for cell in generated["cell"] if cell["name"] == "sutrak_latch_1")
        high = levels["CLK"][1]
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as problem:
        raise StudyError(f"{CONFIG} and {LEVELS} give no fixture or clock level: {problem}") from None
    match = re.fullmatch(r"\s*vdd\s*-\s*([0-9.]+)\s*", high)
    if not match:
        raise StudyError(f"{CONFIG} gives the clock's high level as '{high}', not vdd less a number")
    return fixture.strip("\n"), float(match[1])


def pwl(points):
    return " ".join(f"{time:g}p {{{value}}}" for time, value in points)


# A pair of sources: balanced to 20 ps, the first state from 30 ps, then
# one edge at EDGE_PS. A held pair has no edge.
def pair_sources(true, complement, high, swing, first, second=None):
    middle = f"{high} - {swing}/2"
    sources = []
    for node, sense in ((true, 1), (complement, 0)):
        def level(state):
            return f"{high} - {swing}*{abs(sense - state)}"

        points = [(0, middle), (20, middle), (30, level(first))]
        if second is not None:
            points += [(EDGE_PS, level(first)), (EDGE_PS + RAMP_PS, level(second))]
        sources.append(f"{'V' + node.lower():<7}{node:<7}0      pwl({pwl(points)})")
    return sources


# Delay of one edge, differential crossing to differential crossing, and
# the true output's middle crossing as the characteriser takes it
def delay_deck(title, netlist, cell, topology, vsw_mv, corner, edge, fixture, vbe):
    hbt, res, cap, vdd, temp, scale = window.CORNERS[corner]
    first, second = (0, 1) if edge == "rise" else (1, 0)
    if topology == "latch":
        ports, data, other, output = "D D_N CLK CLK_N Q Q_N VBIAS VCC VEE", ("D", "D_N"), ("CLK", "CLK_N"), ("Q", "Q_N")
        stimulus = (pair_sources(*data, "vdd", "swing", first, second)
                    + pair_sources(*other, "level_b", "swing", 1))
    else:
        ports, data, other, output = "A A_N B B_N S S_N Y Y_N VBIAS VCC VEE", ("A", "A_N"), ("S", "S_N"), ("Y", "Y_N")
        stimulus = (pair_sources(*data, "vdd", "swing", first, second)
                    + pair_sources("B", "B_N", "vdd", "swing", first)
                    + pair_sources(*other, "level_b", "swing", 0))
    true, complement = (node.lower() for node in data)
    out, out_n = (node.lower() for node in output)
    lines = [
        f"{title}, {corner} at {vdd} V, {temp} C",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd         = {vdd}",
        f".param itail_scale = {scale}",
        f".param swing       = {vsw_mv * 1e-3:g}",
        f".param level_b     = {{vdd - {vbe:g}}}",
        f".include {netlist}",
        "",
        f"Xdut   {ports} {cell}",
        f"Cout   {output[0]:<7}VEE    {LOAD_FF}f",
        f"Cout_n {output[1]:<7}VEE    {LOAD_FF}f",
        "Vcc    VCC    0      {vdd}",
        "Vee    VEE    0      0",
        fixture,
        *stimulus,
        "",

        # Settled levels are read 5 ps before the edge and before the stop,
        # and a crossing is the first of its direction after 100 ps
        ".control",
        f"save v({true}) v({complement}) v({out}) v({out_n})",
        f"tran {STEP_PS / 5:g}p {STOP_PS}p 0 {STEP_PS:g}p",
        f"let input  = v({true}) - v({complement})",
        f"let output = v({out}) - v({out_n})",
        f"meas tran input_before  find input  at={EDGE_PS - SETTLED_PS}p",
        f"meas tran input_after   find input  at={STOP_PS - SETTLED_PS}p",
        f"meas tran output_before find output at={EDGE_PS - SETTLED_PS}p",
        f"meas tran output_after  find output at={STOP_PS - SETTLED_PS}p",
        f"meas tran differential trig input val=0 td=100p {edge}=1 targ output val=0 td=100p {edge}=1",
        f"meas tran true_before find v({out}) at={EDGE_PS - SETTLED_PS}p",
        f"meas tran true_after  find v({out}) at={STOP_PS - SETTLED_PS}p",
        "let true_middle = (true_before + true_after) / 2",
        f"meas tran single trig v({true}) val={vdd - vsw_mv * 1e-3 / 2:g} td={EDGE_PS - 20}p {edge}=1 "
        f"targ v({out}) val=$&true_middle td={EDGE_PS - 20}p {edge}=1",
        "let delay_ps  = differential * 1e12",
        "let single_ps = single * 1e12",
    ]
    lines += [f'echo "figure {name} $&{name}"' for name in DELAY_NAMES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Delay logs
# ----------------------------------------------------------------------

# A run's figures, refused unless the input and the output both move the
# named way across the edge and settle at least half the swing away from
# their crossing on either side
def delay_figures(text, edge, vsw_mv, where="the log"):
    errors = window.log_errors(text)
    if errors:
        raise StudyError(f"{where}: ngspice reported '{errors[0]}'")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in DELAY_NAMES:
            continue
        if match[1] in found:
            raise StudyError(f"{where}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{where}: cannot read {match[1]} from '{line.strip()}'")
        found[match[1]] = value
    missing = [name for name in DELAY_NAMES if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)}")

    sense = 1 if edge == "rise" else -1
    half = vsw_mv * 1e-3 / 2
    for signal in ("input", "output"):
        before, after = sense * found[f"{signal}_before"], sense * found[f"{signal}_after"]
        if before > -half or after < half:
            raise StudyError(f"{where}: the {signal} goes from {found[f'{signal}_before']:.4g} to "
                             f"{found[f'{signal}_after']:.4g} V, which is no {edge} over half its swing")
    for name in ("delay_ps", "single_ps"):
        if not 0 < found[name] < STOP_PS - EDGE_PS:
            raise StudyError(f"{where}: {name} is {found[name]:g}, outside the edge's window")
    return found


def delay_log(path, edge, vsw_mv):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no log {path}")
    return delay_figures(path.read_text(), edge, vsw_mv, path)


def run_delay(folder, edge, vsw_mv):
    code, text = window.run_ngspice(folder)
    if code != 0:
        errors = window.log_errors(text)
        raise StudyError(f"ngspice exited {code} in {folder}" + (f": {errors[0]}" if errors else ""))
    return delay_log(folder / "ngspice.log", edge, vsw_mv)


def delay_runs():
    return [(topology, corner, edge) for topology in ("latch", "mux") for corner in CORNERS for edge in EDGES]


def prepare_delays(point, init, fixture, vbe):
    runs = {}
    for topology, corner, edge in delay_runs():
        cell = point.latch_cell if topology == "latch" else point.mux_cell
        folder = RUNS / "delays" / f"vsw{point.vsw_mv}" / f"{topology}_{corner}_{edge}"
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            old.unlink()
        (folder / ".spiceinit").write_text(init)
        (folder / "run.sp").write_text(delay_deck(f"swing {cell} {edge}", point.netlists[topology], cell,
                                                  topology, point.vsw_mv, corner, edge, fixture, vbe))
        runs[(topology, corner, edge)] = folder
    return runs


def delay_columns():
    columns = []
    for corner in CORNERS:
        columns += [f"latch_{edge}_{corner}_ps" for edge in EDGES]
        columns += [f"latch_q_{edge}_{corner}_ps" for edge in EDGES]
        columns += [f"mux_{edge}_{corner}_ps" for edge in EDGES]
        columns += [f"{topology}_swing_{corner}" for topology in SWINGS]
    return columns


# Table columns of one point's delay runs. The swing is the smallest
# settled output of the four levels that the two edges read, over Vsw.
def delay_values(results, vsw_mv):
    values = {}
    for corner in CORNERS:
        settled = {topology: [] for topology in SWINGS}
        for edge in EDGES:
            latch, mux = results.get(("latch", corner, edge)), results.get(("mux", corner, edge))
            if latch is None or mux is None:
                raise StudyError(f"no {'latch' if latch is None else 'mux'} {edge} run at {corner}")
            values[f"latch_{edge}_{corner}_ps"] = f"{latch['delay_ps']:.4f}"
            values[f"latch_q_{edge}_{corner}_ps"] = f"{latch['single_ps']:.4f}"
            values[f"mux_{edge}_{corner}_ps"] = f"{mux['delay_ps']:.4f}"
            for topology, figures in (("latch", latch), ("mux", mux)):
                settled[topology] += [abs(figures["output_before"]), abs(figures["output_after"])]
        for topology, levels in settled.items():
            values[f"{topology}_swing_{corner}"] = f"{min(levels) / (vsw_mv * 1e-3):.4f}"
    return {column: values[column] for column in delay_columns()}


# ----------------------------------------------------------------------
# Hot divide at half the step
# ----------------------------------------------------------------------

def hot_deck(vsw_mv, run, attempt=0):
    return window.bench_deck(f"swing vsw{vsw_mv} {run}", vsw_mv, "toggle", HOT_HALF[run], HOT_GHZ,
                             attempt, pair.HALF_STEP)


def prepare_hot(point, init):
    base = RUNS / "hot_half" / f"vsw{point.vsw_mv}"
    base.mkdir(parents=True, exist_ok=True)
    (base / "latch.spice").write_text(window.given_netlist(point.netlists["latch"], point.latch_cell))
    runs = {}
    for run in HOT_HALF:
        folder = base / run
        folder.mkdir(exist_ok=True)
        for old in folder.iterdir():
            old.unlink()
        (folder / ".spiceinit").write_text(init)
        (folder / "toggle.inc").write_text((STUDIES / "window" / "toggle.inc").read_text())
        (folder / "run.sp").write_text(hot_deck(point.vsw_mv, run))
        runs[run] = folder
    return runs


def run_hot(folder, vsw_mv, run):
    return window.run_bench(folder, lambda attempt: hot_deck(vsw_mv, run, attempt), "toggle", HOT_GHZ, vsw_mv)


def hot_values(results):
    values = {}
    for run in HOT_HALF:
        if run not in results:
            raise StudyError(f"no result of {run}")
        values[run] = int(results[run]["divides"])
        values[f"{run}_mv"] = pair.millivolts(results[run]["smallest"])
    return values


HOT_COLUMNS = tuple(column for run in HOT_HALF for column in (run, f"{run}_mv"))


# ----------------------------------------------------------------------
# Swing rows
# ----------------------------------------------------------------------

# Bounds of the swing rows of the latch and the mux
def swing_bounds():
    try:
        specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
        return {topology: (float(specs[row]["min"]), float(specs[row]["max"])) for topology, row in SWINGS.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as problem:
        raise StudyError(f"{LIMITS} gives no bounds of {' and '.join(SWINGS.values())}: {problem}") from None


# ----------------------------------------------------------------------
# Choice rule
# ----------------------------------------------------------------------

# Worst latch D to Q at slow, the figure the rule ranks by
def latch_worst(values):
    return max(number(values, f"latch_{edge}_slow_ps") for edge in EDGES)


def number(values, column):
    if column not in values:
        raise StudyError(f"Vsw {values.get('vsw_mv', '?')} mV has no {column}")
    try:
        value = float(values[column])
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise StudyError(f"Vsw {values.get('vsw_mv', '?')} mV gives {column} as '{values[column]}'")
    return value


def flag(values, column):
    if column not in values:
        raise StudyError(f"Vsw {values.get('vsw_mv', '?')} mV has no {column}")
    if str(values[column]) not in ("0", "1"):
        raise StudyError(f"Vsw {values.get('vsw_mv', '?')} mV gives {column} as '{values[column]}'")
    return int(values[column])


# Why a point does not qualify, or "". A point qualifies when its latch
# pair meets every divider row and divides at the hot point at half the
# step too, both hot steers and every swing ratio stay ROW_MARGIN inside
# their rows' bounds, and every judged excursion reaches EXCURSION_SHARE
# of the stated swing.
def shortfall(values, bounds=None):
    bounds = bounds or swing_bounds()
    reasons = []
    if flag(values, "meets_rows") != 1:
        reasons.append("divider rows not met")
    for run in HOT_HALF:
        if flag(values, run) != 1:
            reasons.append(f"{run} fails")
    floor = window.STEER_MIN + ROW_MARGIN
    for column in STEERS:
        steer = number(values, column)
        if round(steer, 4) < round(floor, 4):
            reasons.append(f"{column} {steer:.4f} under {floor:.2f}")
    vsw_mv = number(values, "vsw_mv")
    for column in EXCURSIONS:
        if values.get(column) == "-":
            reasons.append(f"no {column}")
            continue
        excursion = number(values, column)
        if excursion < EXCURSION_SHARE * vsw_mv:
            reasons.append(f"{column} {excursion:.1f} under {EXCURSION_SHARE * vsw_mv:.1f}")
    for topology, (low, high) in bounds.items():
        low, high = round(low + ROW_MARGIN, 4), round(high - ROW_MARGIN, 4)
        for corner in CORNERS:
            column = f"{topology}_swing_{corner}"
            ratio = number(values, column)
            if not low <= round(ratio, 4) <= high:
                reasons.append(f"{column} {ratio:.4f} outside {low:g} to {high:g}")
    return "; ".join(reasons)


# The qualifying swing with the lowest worst latch D to Q at slow. Any
# swing within DELAY_BAND of that delay counts as equally fast, and the
# largest of those is taken for its hold and noise margin.
def choose(rows):
    by_swing = {}
    for values in rows:
        vsw_mv = int(number(values, "vsw_mv"))
        if vsw_mv in by_swing:
            raise StudyError(f"Vsw {vsw_mv} mV appears twice in the table")
        by_swing[vsw_mv] = values
    missing = [vsw_mv for vsw_mv in SWINGS_MV if vsw_mv not in by_swing]
    if missing:
        raise StudyError(f"the table has no row of Vsw {', '.join(map(str, missing))} mV")
    extra = sorted(set(by_swing) - set(SWINGS_MV))
    if extra:
        raise StudyError(f"the table has rows of Vsw {', '.join(map(str, extra))} mV outside the sweep")

    bounds = swing_bounds()
    judged = {vsw_mv: shortfall(values, bounds) for vsw_mv, values in by_swing.items()}
    worst = {vsw_mv: latch_worst(values) for vsw_mv, values in by_swing.items()}
    qualifying = [vsw_mv for vsw_mv in SWINGS_MV if not judged[vsw_mv]]
    chosen = None
    if qualifying:
        fastest = min(worst[vsw_mv] for vsw_mv in qualifying)
        chosen = max(vsw_mv for vsw_mv in qualifying if worst[vsw_mv] <= fastest * (1 + DELAY_BAND))
    decided = []
    for vsw_mv in SWINGS_MV:
        values = dict(by_swing[vsw_mv])
        values["latch_worst_slow_ps"] = f"{worst[vsw_mv]:.4f}"
        values["rule"] = judged[vsw_mv] or "qualifies"
        values["chosen"] = int(vsw_mv == chosen)
        decided.append(values)
    return decided, chosen


COLUMNS = ("vsw_mv", *delay_columns(), *pair.FIGURES, *HOT_COLUMNS, "latch_worst_slow_ps", "rule", "chosen")


# ----------------------------------------------------------------------
# Library figures
# ----------------------------------------------------------------------

LIBRARY_TOLERANCE = 0.01
BENCH_LINE        = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


# Bodies of every group whose header matches, braces counted
def groups(text, header, where):
    bodies = []
    for match in re.finditer(header + r"\s*\{", text):
        depth = 1
        for index in range(match.end(), len(text)):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            if depth == 0:
                bodies.append(text[match.end():index])
                break
        else:
            raise StudyError(f"{where}: a group opened by '{match[0].strip()}' is never closed")
    return bodies


def one_group(text, header, where, name):
    bodies = groups(text, header, where)
    if len(bodies) != 1:
        raise StudyError(f"{where}: {len(bodies)} groups of {name}, not 1")
    return bodies[0]


def liberty_numbers(body, key, where):
    match = re.search(key + r"\s*\(\s*((?:\"[^\"]*\"\s*,?\s*)+)\)\s*;", body)
    if not match:
        raise StudyError(f"{where}: no {key}")
    rows = []
    for quoted in re.findall(r'"([^"]*)"', match[1]):
        try:
            row = [float(word) for word in quoted.split(",")]
        except ValueError:
            raise StudyError(f"{where}: {key} holds '{quoted}', not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise StudyError(f"{where}: {key} holds '{quoted}'")
        rows.append(row)
    return rows


def entry(axis, value, where, name):
    found = [index for index, step in enumerate(axis) if math.isclose(step, value, rel_tol=1e-9)]
    if not found:
        raise StudyError(f"{where}: no {name} entry at {value:g} among {axis}")
    return found[0]


# One entry of a delay table of the Liberty: cell, output pin, related
# pin, cell_rise or cell_fall, at a slew in ps and a load in fF
def liberty_delay(path, cell, pin, related, table, slew_ps, load_ff):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no Liberty {path}")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S).replace("\\\n", " ")
    where = f"{path.name} {cell} {pin} from {related} {table}"
    body = one_group(text, rf"\bcell\s*\(\s*{cell}\s*\)", where, f"cell {cell}")
    body = one_group(body, rf"\bpin\s*\(\s*{pin}\s*\)", where, f"pin {pin}")
    timings = [timing for timing in groups(body, r"\btiming\s*\(\s*\)", where)
               if re.search(rf'related_pin\s*:\s*"{related}"\s*;', timing)]
    if len(timings) != 1:
        raise StudyError(f"{where}: {len(timings)} timing groups related to {related}, not 1")
    match = re.search(rf"\b{table}\s*\(\s*(\w+)\s*\)\s*\{{", timings[0])
    if not match:
        raise StudyError(f"{where}: no {table} table")
    values = liberty_numbers(one_group(timings[0], rf"\b{table}\s*\(\s*{match[1]}\s*\)", where, table),
                             "values", where)
    template = one_group(text, rf"\blu_table_template\s*\(\s*{match[1]}\s*\)", where, f"template {match[1]}")
    slews, loads = (liberty_numbers(template, key, where)[0] for key in ("index_1", "index_2"))
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise StudyError(f"{where}: the values are not {len(slews)} by {len(loads)}")
    return values[entry(slews, slew_ps, where, "slew")][entry(loads, load_ff, where, "load")]


# A figure printed by a bench as 'name = value'
def bench_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no log {path}")
    text = path.read_text()
    errors = window.log_errors(text)
    if errors:
        raise StudyError(f"{path}: ngspice reported '{errors[0]}'")
    found = {}
    for line in text.splitlines():
        match = BENCH_LINE.match(line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
            if not math.isfinite(found[match[1]]):
                raise StudyError(f"{path}: cannot read {match[1]} from '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return found


# Why the study's figures and the library's differ by more than the
# tolerance, or ""; both are dicts of the same names
def disagreement(ours, theirs, tolerance=LIBRARY_TOLERANCE):
    problems = []
    for name in theirs:
        if name not in ours:
            raise StudyError(f"no {name} to compare")
        apart = abs(ours[name] - theirs[name]) / abs(theirs[name])
        if apart > tolerance:
            problems.append(f"{name} {ours[name]:.4f} against {theirs[name]:.4f} ({apart:.2%} apart)")
    return "; ".join(problems)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Delay runs and the hot runs at half the step, one pool
def measure_own(points, jobs, init):
    fixture, vbe = library_bench()
    tasks = {}
    for point in points:
        for (topology, corner, edge), folder in prepare_delays(point, init, fixture, vbe).items():
            tasks[(point.vsw_mv, topology, corner, edge)] = (run_delay, folder, edge, point.vsw_mv)
        for run, folder in prepare_hot(point, init).items():
            tasks[(point.vsw_mv, run)] = (run_hot, folder, point.vsw_mv, run)
    results = {point.vsw_mv: {} for point in points}
    problems = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(*task): key for key, task in tasks.items()}
        for future in concurrent.futures.as_completed(running):
            key = running[future]
            try:
                results[key[0]][key[1:] if len(key) > 2 else key[1]] = future.result()
            except StudyError as problem:
                problems.append(f"Vsw {key[0]} mV {' '.join(key[1:])}: {problem}")
    if problems:
        raise StudyError(f"{len(problems)} of {len(tasks)} runs failed:\n  " + "\n  ".join(problems))
    return results, len(tasks)


def draw(points, jobs):
    cells = {}
    for point in points:
        cells[point.latch_cell] = point.latch
        cells[point.mux_cell] = point.mux
    extracted = synth.build(RUNS, cells, jobs)
    for point in points:
        point.netlists = {"latch": extracted[point.latch_cell], "mux": extracted[point.mux_cell]}


def measure(points, jobs):
    init = window.spiceinit()
    own, own_count = measure_own(points, jobs, init)
    pairs = [pair.Pair(f"vsw{point.vsw_mv}", point.netlists["latch"], point.latch_cell, point.vsw_mv,
                       RUNS / "pairs" / f"vsw{point.vsw_mv}") for point in points]
    divided, pair_count, _ = pair.measure(pairs, jobs, "swing.py")
    rows = []
    for point in points:
        values = {"vsw_mv": point.vsw_mv} | delay_values(own[point.vsw_mv], point.vsw_mv)
        values |= {column: divided[f"vsw{point.vsw_mv}"][column] for column in pair.FIGURES}
        values |= hot_values(own[point.vsw_mv])
        rows.append(values)
    return rows, own_count, pair_count


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# Rows of a written table, refused when a column is missing or a row is short
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# made by: "):
        raise StudyError(f"{path} does not start with the line naming its run")
    header = lines[1].split(",")
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise StudyError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        words = line.split(",")
        if len(words) != len(header):
            raise StudyError(f"{path} line {line_number} has {len(words)} fields, not {len(header)}")
        rows.append(dict(zip(header, words)))
    return rows


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="Delay and divider figures against the swing.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="tool runs at once")
    parser.add_argument("--swings", type=int, nargs="+", help="a subset of the swept Vsw in mV")
    parser.add_argument("--table", type=Path, help="CSV to write")
    options = parser.parse_args(arguments)

    started, cpu = time.monotonic(), children_seconds()
    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        swings = options.swings or list(SWINGS_MV)
        unknown = [vsw_mv for vsw_mv in swings if vsw_mv not in SWINGS_MV]
        if unknown:
            raise StudyError(f"Vsw {unknown} mV is not a point of the sweep {list(SWINGS_MV)}")
        table = (options.table or (RUNS / "partial.csv" if options.swings else TABLE)).resolve()
        comment = window.provenance(arguments, "studies/swing/swing.py", table)
        points = sweep_points(swings)
        draw(points, options.jobs)
        rows, own_count, pair_count = measure(points, options.jobs)
        chosen = None
        if options.swings:
            for values in rows:
                values |= {"latch_worst_slow_ps": f"{latch_worst(values):.4f}",
                           "rule": shortfall(values) or "qualifies", "chosen": "-"}
        else:
            rows, chosen = choose(rows)
    except (StudyError, synth.SynthError) as problem:
        print(f"swing.py: {problem}", file=sys.stderr)
        return 1

    window.write_table(table, comment, rows, COLUMNS)
    wall, cpu = time.monotonic() - started, children_seconds() - cpu
    print(f"swing.py: {len(points)} points, {len(points) * 2} cells drawn and extracted, "
          f"{own_count + pair_count} ngspice runs ({own_count} delay and hot half-step, {pair_count} latch pair), "
          f"{options.jobs} at once on {os.cpu_count()} cores; wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min; "
          f"wrote {table}")
    if not options.swings:
        print(f"swing.py: chosen Vsw {chosen} mV" if chosen else "swing.py: no swing meets the rule")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
