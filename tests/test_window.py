#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_window.py   hold and toggle window study cases
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import case_runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "window"))

import plot  # noqa: E402
import window  # noqa: E402

CASES       = ROOT / "tests" / "cases"
SCRATCH     = ROOT / "build" / "tests"
SCHEMATIC   = ROOT / "build" / "schematic"
PLOT        = ROOT / "studies" / "window" / "plot.py"
PLOT_PYTHON = "/usr/bin/python3"


scratch = case_runner.scratch


def refused(words, function, *arguments):
    return case_runner.refused(window.StudyError, words, function, *arguments)


# ----------------------------------------------------------------------
# ngspice logs of the held steer
# ----------------------------------------------------------------------

def log(name):
    return (CASES / name).read_text()


def good_log():
    figures = window.hold_figures(log("window_log_good.txt"))
    want = {"steer_set": 0.9292915, "steer": 0.7963648, "steer_min": 0.7883017}
    wrong = [f"{name} {figures.get(name)} not {value}" for name, value in want.items()
             if not math.isclose(figures.get(name, math.nan), value, rel_tol=1e-9)]
    return "; ".join(wrong)


# ----------------------------------------------------------------------
# Window column
# ----------------------------------------------------------------------

# Steers at wcs and typical models, and the divides in window.DIVIDES order
def window_is(steers, divides, expected):
    figures = dict(zip(window.STEERS.values(), steers)) | dict(zip(window.DIVIDES, divides))
    got = window.in_window(figures)
    return "" if got == expected else f"steers {steers} with divides {divides} gave window {got}, not {expected}"


def judged_without(column):
    figures = dict.fromkeys(window.STEERS.values(), 0.95) | dict.fromkeys(window.DIVIDES, 1)
    del figures[column]
    return window.in_window(figures)


def passing_figures():
    figures = {simulation: {"steer": 0.9, "steer_min": 0.9, "steer_set": 0.95} for simulation in window.STEERS}
    for name in window.DIVIDES:
        figures[name] = {"divides": 1, "crossings": 30, "smallest": 0.2, "reason": ""}
    return figures


def table_row(figures):
    return window.row(window.Point("vsw250_pt100_hold1_clock1", 250, 1.0, 1, 1), figures)


def row_without(simulation):
    figures = passing_figures()
    del figures[simulation]
    return table_row(figures)


# The window column of a row in which only the named run fails to divide,
# or in which every run passes
def row_window(failing, expected):
    figures = passing_figures()
    if failing:
        figures[failing] = {"divides": 0, "crossings": 60, "smallest": 0.003,
                            "reason": "60 zero crossings in 30 input cycles"}
    values = table_row(figures)
    got = values["window"]
    if failing and values[failing] != 0:
        return f"{failing} reads {values[failing]} in the row, not 0"
    return "" if got == expected else f"window {got} with {failing or 'no run'} failing, not {expected}"


# ----------------------------------------------------------------------
# Divider waveforms
# ----------------------------------------------------------------------

# A clean divided output of the given amplitude, at 10 GHz
def divided(path, amplitude):
    period = 1e-10
    lines = [" time out clock"]
    for step in range(4001):
        moment = step * period / 100
        out = -amplitude * math.cos(math.pi * moment / period)
        clock = 0.4 * math.cos(2 * math.pi * moment / period)
        lines.append(f" {moment:.10e} {out:.10e} {clock:.10e}")
    path.write_text("\n".join(lines) + "\n")


# 150 mV excursions pass half of a 250 mV swing and fail half of 350 mV
def stated_swing():
    path = scratch("window_swing") / "toggle_10ghz.txt"
    divided(path, 0.150)
    low = window.toggle_figures(path, 10, 0.25)
    high = window.toggle_figures(path, 10, 0.35)
    if low["divides"] != 1 or low["crossings"] != 30:
        return f"at 250 mV: {low}"
    if high["divides"] != 0:
        return "150 mV excursions passed at a stated swing of 350 mV"
    return ""


def garbled_waveform():
    path = scratch("window_garbled") / "toggle_2ghz.txt"
    shutil.copy(CASES / "divide_garbled.txt", path)
    return refused("cannot read", window.toggle_figures, path, 2, 0.25)


# ----------------------------------------------------------------------
# Latch netlists
# ----------------------------------------------------------------------

def devices(text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text)
    if not body:
        raise window.StudyError(f"no subcircuit {cell}")
    found = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=")
                if key.lower() != "m":
                    values[key.lower()] = float(value)
        found[words[0].upper()] = (nodes, values)
    return found


# Swing and PT ratio of a cell description, read by tclsh
def described(cell):
    script = f"set entries [source cells/{cell}.tcl]; puts [dict get $entries swing_mv]; puts [dict get $entries pt]"
    done = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, timeout=60)
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2:
        raise window.StudyError(f"cannot read cells/{cell}.tcl: {done.stderr.strip()}")
    return int(words[0]), float(words[1])


# The generated latch must equal the xschem netlist at the description's
# swing and PT ratio and the schematic's latching and clock Nx (each clock
# device its own), but for the m=1 that xschem writes
def same_as_schematic(cell):
    path = SCHEMATIC / f"{cell}.spice"
    if not path.is_file():
        return f"no {path}, which make schematics writes"
    vsw_mv, pt = described(cell)
    theirs = devices(path.read_text(), cell)
    if any(name not in theirs for name in ("XQL", "XQCLK", "XQCLKN")):
        return f"{path} has no XQL, XQCLK or XQCLKN"
    hold_nx, clock_nx, hold_clock_nx = (int(theirs[name][1].get("nx", 0)) for name in ("XQL", "XQCLK", "XQCLKN"))
    sizes = window.rppd_sizes(window.resistances(vsw_mv, pt))
    ours = devices(window.latch_netlist(vsw_mv, pt, hold_nx, clock_nx, sizes, hold_clock_nx), "window_latch")
    if sorted(ours) != sorted(theirs):
        return f"devices {sorted(ours)} against {sorted(theirs)}"
    wrong = []
    for name, (nodes, values) in theirs.items():
        our_nodes, our_values = ours[name]
        if [node.upper() for node in nodes] != [node.upper() for node in our_nodes]:
            wrong.append(f"{name} on {our_nodes}, not {nodes}")
        elif our_values.keys() != values.keys() or any(
                not math.isclose(our_values[key], values[key], rel_tol=1e-9) for key in values):
            wrong.append(f"{name} with {our_values}, not {values}")
    return "; ".join(wrong)


def wrapped():
    text = window.given_netlist(SCHEMATIC / "sutrak_latch_1.spice", "sutrak_latch_1")
    line = "Xcell D D_N CLK CLK_N Q Q_N VBIAS VCC VEE sutrak_latch_1"
    return "" if line in text and ".subckt window_latch" in text else "no wrapper around sutrak_latch_1"


# ----------------------------------------------------------------------
# A real ngspice run that must fail
# ----------------------------------------------------------------------

# A latch on a model that the kit does not have, run in a scratch folder
def ngspice_error():
    window.RUNS = scratch("window_ngspice")
    netlist = (SCHEMATIC / "sutrak_latch_1.spice").read_text()
    netlist = netlist.replace("sutrak_latch_1", "window_latch").replace("npn13G2", "npn_unknown")
    point = window.Point("broken", 250, 1.0, 1, 1, netlist)
    window.prepare(point, window.spiceinit())
    return refused("ngspice", window.simulate, point, "hot")


# ----------------------------------------------------------------------
# Operating point retries
# ----------------------------------------------------------------------

# Runs a hold point with ngspice replaced by the given logs, one a call
# and the last repeated. Returns the figures or the error, the decks'
# option lines in call order and the folder.
def retried(name, logs):
    window.RUNS = scratch(f"window_retry_{name}")
    point = window.Point("retry", 250, 1.0, 1, 1, "* no latch\n")
    window.prepare(point, "")
    folder = point.folder / "hot"
    options = []

    def fake(where):
        text = (where / "run.sp").read_text()
        options.append(next(line for line in text.splitlines() if line.startswith(".option itl1")))
        code, body = logs[min(len(options), len(logs)) - 1]
        (where / "ngspice.log").write_text(body)
        return code, body

    real = window.run_ngspice
    window.run_ngspice = fake
    try:
        outcome = window.simulate(point, "hot")
    except window.StudyError as problem:
        outcome = problem
    finally:
        window.run_ngspice = real
    return outcome, options, folder


def retry_second():
    outcome, options, folder = retried("second", [(1, log("window_log_no_operating.txt")),
                                                  (0, log("window_log_good.txt"))])
    if not isinstance(outcome, dict):
        return f"refused: {outcome}"
    if outcome["attempt"] != 1 or not math.isclose(outcome["steer"], 0.7963648, rel_tol=1e-9):
        return f"attempt {outcome['attempt']} with steer {outcome['steer']}"
    if options != [f".option {setting}" for setting in window.SOLVER[:2]]:
        return f"decks ran with {options}"
    return "" if (folder / "ngspice_1.log").is_file() else "the failed attempt's log was not kept"


def retry_exhausted():
    outcome, options, _ = retried("exhausted", [(1, log("window_log_no_operating.txt"))])
    if not isinstance(outcome, window.StudyError) or "no operating point" not in str(outcome):
        return f"not refused for want of an operating point: {outcome}"
    return "" if len(options) == len(window.SOLVER) else f"{len(options)} attempts, not {len(window.SOLVER)}"


# Another failure is not retried
def retry_other_error():
    outcome, options, _ = retried("other", [(1, log("window_log_error.txt"))])
    if not isinstance(outcome, window.StudyError) or "ngspice exited 1" not in str(outcome):
        return f"not refused as a failed run: {outcome}"
    return "" if len(options) == 1 else f"{len(options)} attempts, not 1"


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def draw_table(name):
    output = scratch(f"window_plot_{name}") / "window.svg"
    done = subprocess.run([PLOT_PYTHON, str(PLOT), str(CASES / f"window_table_{name}.csv"), str(output)],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, output, done.stderr.strip()


def plot_good():
    code, output, message = draw_table("good")
    if code != 0:
        return f"plot.py exited {code}: {message}"
    text = output.read_text()
    if "<svg" not in text or "test table" not in text:
        return "no SVG naming its run"
    _, points = plot.read_table(CASES / "window_table_good.csv")
    inside = [key for key, shown in plot.panels(points)[0][0]["cells"].items() if shown["inside"]]
    return "" if inside == [(1, 2)] else f"cells {inside} marked inside the window, not (1, 2)"


# Each cell shows the smaller steer: wcs at hold 1 clock 2, typical at
# hold 2 clock 2
def plot_weaker_steer():
    _, points = plot.read_table(CASES / "window_table_good.csv")
    cells = plot.panels(points)[0][0]["cells"]
    shown = [cells[key]["steer"] for key in ((1, 2), (2, 2))]
    if shown != ["0.851", "0.910"]:
        return f"the cells show {shown}, not 0.851 and 0.910"
    code, output, message = draw_table("good")
    if code != 0:
        return f"plot.py exited {code}: {message}"
    text = output.read_text()
    drawn = [number for number in ("0.851", "0.900", "0.910", "0.930") if f">{number}</text>" in text]
    return "" if drawn == ["0.851", "0.910"] else f"the SVG shows {drawn}, not 0.851 and 0.910"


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

CASES_RUN = [
    ("window_log_good", good_log),
    ("window_log_missing", lambda: refused("no steer_min", window.hold_figures, log("window_log_missing.txt"))),
    ("window_log_garbled", lambda: refused("cannot read steer", window.hold_figures, log("window_log_garbled.txt"))),
    ("window_log_error", lambda: refused("ngspice reported", window.hold_figures, log("window_log_error.txt"))),
    ("window_log_outside", lambda: refused("not taken between", window.hold_figures, log("window_log_outside.txt"))),
    ("window_steer_under", lambda: window_is((0.849, 0.95), [1, 1, 1, 1, 1], 0)),
    ("window_steer_over", lambda: window_is((0.851, 0.95), [1, 1, 1, 1, 1], 1)),
    ("window_steer_at_limit", lambda: window_is((0.85, 0.95), [1, 1, 1, 1, 1], 1)),
    ("window_steer_tt_under", lambda: window_is((0.95, 0.849), [1, 1, 1, 1, 1], 0)),
    ("window_steer_tt_at_limit", lambda: window_is((0.95, 0.85), [1, 1, 1, 1, 1], 1)),
    ("window_divide_fails", lambda: window_is((0.95, 0.95), [1, 1, 1, 1, 0], 0)),
    ("window_judged_missing", lambda: refused("no div2_hot_tt", judged_without, "div2_hot_tt")),
    ("window_row_passes", lambda: row_window(None, 1)),
    ("window_row_hot_tt_fails", lambda: row_window("div2_hot_tt", 0)),
    ("window_row_hot_slow_fails", lambda: row_window("div2_hot_slow", 0)),
    ("window_row_missing", lambda: refused("div50_slow", row_without, "div50_slow")),
    ("window_row_missing_hot_tt", lambda: refused("no result of div2_hot_tt", row_without, "div2_hot_tt")),
    ("window_row_missing_hot_slow", lambda: refused("no result of div2_hot_slow", row_without, "div2_hot_slow")),
    ("window_row_missing_steer_tt", lambda: refused("no result of hot_tt", row_without, "hot_tt")),
    ("window_waveform_missing", lambda: refused("missing", window.toggle_figures,
                                                SCRATCH / "window_no_such" / "toggle_2ghz.txt", 2, 0.25)),
    ("window_waveform_garbled", garbled_waveform),
    ("window_stated_swing", stated_swing),
    ("window_schematic_latch", lambda: same_as_schematic("sutrak_latch_1")),
    ("window_schematic_ptlatch", lambda: same_as_schematic("sutrak_ptlatch_1")),
    ("window_given_wrapped", wrapped),
    ("window_given_missing", lambda: refused("no netlist", window.given_netlist,
                                             CASES / "window_no_such.spice", "sutrak_latch_1")),
    ("window_given_no_cell", lambda: refused("0 subcircuits named", window.given_netlist,
                                             SCHEMATIC / "sutrak_latch_1.spice", "sutrak_mux2_1")),
    ("window_given_pins", lambda: refused("not D D_N", window.given_netlist,
                                          CASES / "window_latch_no_vbias.spice", "sutrak_latch_1")),
    ("window_ngspice_error", ngspice_error),
    ("window_retry_second", retry_second),
    ("window_retry_exhausted", retry_exhausted),
    ("window_retry_other_error", retry_other_error),
    ("window_plot_good", plot_good),
    ("window_plot_weaker_steer", plot_weaker_steer),
    ("window_plot_no_column", lambda: plot_refused("no_window", "no column window")),
    ("window_plot_no_hot", lambda: plot_refused("no_hot", "no column div2_hot_tt")),
    ("window_plot_garbled", lambda: plot_refused("garbled", "steer_hot is '0.85l0'")),
    ("window_plot_mismatch", lambda: plot_refused("mismatch", "window is 1")),
    ("window_plot_mismatch_hot", lambda: plot_refused("mismatch_hot", "line 4: window is 1")),
    ("window_plot_no_run", lambda: plot_refused("no_run", "made by")),
]


if __name__ == "__main__":
    sys.exit(case_runner.main(__file__, {"all": CASES_RUN}, sys.argv[1:]))
