#!/usr/bin/env python3
# ----------------------------------------------------------------------
# window.py   hold and toggle window of latch pairs
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import fnmatch
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

STUDY       = Path(__file__).resolve().parent
ROOT        = STUDY.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(STUDY.parent))

import divide  # noqa: E402
import synth  # noqa: E402

RUNS        = ROOT / "build" / "studies" / "window"
TABLE       = STUDY / "window.csv"
KIT_INIT    = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
JOBS        = 4

SWINGS_MV   = (250, 350)
PT_RATIOS   = (1.0, 0.5, 0.6, 0.7)
NX_SWEPT    = range(1, 7)
ITAIL       = 2.5e-3
V_RE        = 0.5
STEER_MIN   = 0.85
PINS        = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBIAS", "VCC", "VEE")

# Corner: HBT, resistor and capacitor sections, VCC, temperature, itail_scale
CORNERS = {
    "hot":    ("wcs", "wcs", "wcs", 3.135, 125, 0.85),
    "hot_tt": ("typ", "typ", "typ", 3.135, 125, 0.85),
    "tt":     ("typ", "typ", "typ", 3.3,   27,  1.0),
    "slow":   ("wcs", "wcs", "wcs", 3.135, 85,  1.0),
}

# Simulation of each point: bench, corner, clock in GHz
SIMULATIONS = {
    "hot":           ("hold",   "hot",    None),
    "hot_tt":        ("hold",   "hot_tt", None),
    "div2_tt":       ("toggle", "tt",     2),
    "div2_slow":     ("toggle", "slow",   2),
    "div2_hot_tt":   ("toggle", "hot_tt", 2),
    "div2_hot_slow": ("toggle", "hot",    2),
    "div50_slow":    ("toggle", "slow",   50),
}

# Column of each hold simulation's steer, and the divides the window needs
STEERS  = {"hot": "steer_hot", "hot_tt": "steer_hot_tt"}
DIVIDES = ("div2_tt", "div2_slow", "div2_hot_tt", "div2_hot_slow", "div50_slow")

HOLD_FIGURES = ("steer_set", "steer", "steer_min")
ERROR_LINE   = re.compile(r"^\s*error|\berror:|aborted|failed!|timestep too small", re.IGNORECASE)
NO_OPERATING = "The operating point could not be simulated successfully"

# Solver options of each attempt at a run. itl1 is raised from 100 because
# one hot operating point of 288 failed every stepping method at the
# default, and gmin from 1e-12 for two at 125 C on typical models. A run
# whose operating point still fails is taken again with the next line,
# since which of about 2,000 runs fail moves with every option tried.
# Each option moves the figures by about 1e-6.
SOLVER = (
    "itl1=500 gmin=1e-10",
    "itl1=500 gmin=1e-9",
    "itl1=500 gmin=1e-10 noopiter",
)
FIGURE_LINE  = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?")
HOLD_WINDOW  = (450e-12, 760e-12)

COLUMNS = ("point", "vsw_mv", "pt", "hold_nx", "clock_nx",
           *(f"{steer}{part}" for steer in STEERS.values() for part in ("", "_min", "_set")),
           *(f"{simulation}{part}" for simulation in DIVIDES
             for part in ("", "_crossings", "_excursion_mv")),
           "window")


class StudyError(Exception):
    pass


@dataclass
class Point:
    name: str
    vsw_mv: int
    pt: float
    hold_nx: int | None
    clock_nx: int | None
    netlist: str = ""

    @property
    def folder(self):
        return RUNS / self.name


def point_name(vsw_mv, pt, hold_nx, clock_nx):
    return f"vsw{vsw_mv}_pt{round(pt * 100):03d}_hold{hold_nx}_clock{clock_nx}"


# ----------------------------------------------------------------------
# Resistor sizes from the synthesiser
# ----------------------------------------------------------------------

ohms_text = synth.ohms_text


def rppd_sizes(resistances):
    try:
        return synth.rppd_sizes(resistances)
    except synth.SynthError as problem:
        raise StudyError(str(problem)) from None


def resistances(vsw_mv, pt):
    load = vsw_mv * 1e-3 / ITAIL
    if pt < 1:
        return [2 * V_RE / ITAIL, pt * load, (1 - pt) * load]
    return [2 * V_RE / ITAIL, load]


# ----------------------------------------------------------------------
# Latch netlists
# ----------------------------------------------------------------------

rppd_line = synth.rppd
npn_line  = synth.npn


# The PT latch's latching pair takes its collectors from the taps P and
# P_N between R_L1 and R_L2. At pt = 1 the taps are the outputs. The
# sweep draws both clock devices alike.
def latch_netlist(vsw_mv, pt, hold_nx, clock_nx, sizes, hold_clock_nx=None):
    emitter_half, *loads = resistances(vsw_mv, pt)
    taps = ("P_N", "P") if pt < 1 else ("Q_N", "Q")
    hold_clock_nx = clock_nx if hold_clock_nx is None else hold_clock_nx
    lines = [
        f"* schematic latch, Vsw {vsw_mv} mV, pt {pt:g}, latching Nx {hold_nx}, clock Nx {clock_nx}"
        + ("" if hold_clock_nx == clock_nx else f" and {hold_clock_nx}"),
        ".subckt window_latch D D_N CLK CLK_N Q Q_N VBIAS VCC VEE",
        npn_line("XQD", "Q_N", "D", "TRACK", 1),
        npn_line("XQDN", "Q", "D_N", "TRACK", 1),
        npn_line("XQL", taps[0], "Q", "HOLD", hold_nx),
        npn_line("XQLN", taps[1], "Q_N", "HOLD", hold_nx),
        npn_line("XQCLK", "TRACK", "CLK", "TAIL", clock_nx),
        npn_line("XQCLKN", "HOLD", "CLK_N", "TAIL", hold_clock_nx),
        npn_line("XQTAIL", "TAIL", "VBIAS", "EMIT", 1),
        rppd_line("XRE", "EMIT", "VEE", emitter_half, sizes),
        rppd_line("XREN", "EMIT", "VEE", emitter_half, sizes),
    ]
    if pt < 1:
        lines += [
            rppd_line("XRL1", "VCC", "P_N", loads[0], sizes),
            rppd_line("XRL2", "P_N", "Q_N", loads[1], sizes),
            rppd_line("XRL1N", "VCC", "P", loads[0], sizes),
            rppd_line("XRL2N", "P", "Q", loads[1], sizes),
        ]
    else:
        lines += [
            rppd_line("XRL", "VCC", "Q_N", loads[0], sizes),
            rppd_line("XRLN", "VCC", "Q", loads[0], sizes),
        ]
    return "\n".join(lines + [".ends", ""])


# A given netlist is kept whole and wrapped, its pins joined by name
def given_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    text = path.read_text()
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append(words[2:])
    if len(found) != 1:
        raise StudyError(f"{path} holds {len(found)} subcircuits named {cell}")
    pins = [pin for pin in found[0] if "=" not in pin]
    upper = [pin.upper() for pin in pins]
    if sorted(upper) != sorted(PINS):
        raise StudyError(f"{cell} in {path} has pins {' '.join(pins)}, not {' '.join(PINS)}")
    wrapper = [
        f"* {cell} from {path.name}, pins joined by name",
        ".subckt window_latch " + " ".join(PINS),
        "Xcell " + " ".join(upper) + f" {cell}",
        ".ends",
    ]
    return text.rstrip("\n") + "\n\n" + "\n".join(wrapper) + "\n"


# ----------------------------------------------------------------------
# Run folders and decks
# ----------------------------------------------------------------------

def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_INIT
    if not kit.is_file():
        raise StudyError(f"no kit .spiceinit at {kit}; PDK_ROOT must name the kit's root")
    return kit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def deck(point, simulation, attempt=0):
    bench, corner, ghz = SIMULATIONS[simulation]
    return bench_deck(f"window {point.name} {simulation}", point.vsw_mv, bench, corner, ghz, attempt)


# A toggle run takes steps per input period; the studies of PT ratio and
# swing repeat their highest gated point at twice the count
def bench_deck(title, vsw_mv, bench, corner, ghz, attempt=0, steps=100):
    hbt, res, cap, vdd, temp, scale = CORNERS[corner]
    lines = [
        f"{title}, {corner} at {vdd} V, {temp} C",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        ".option seed=1",
        f".option {SOLVER[attempt]}",
        f".temp {temp}",
        f".param vdd         = {vdd}",
        f".param itail_scale = {scale}",
        f".param swing       = {vsw_mv * 1e-3:g}",
    ]
    if ghz:
        lines.append(f".param frequency   = {ghz}e9")
    lines += ["", ".include ../latch.spice", f".include {bench}.inc", ""]

    # The steer is taken from vectors after the run. As a B source it
    # overflowed during gmin stepping and printed errors on good runs.
    # Each meas leaves a scalar of its own name, so the waveform must not
    # be called steer.
    if not ghz:
        lines += [
            ".control",
            "save v(q) v(q_n) v(vcc)",
            "tran 1p 800p 0 1p",
            "let held = (v(q) - v(q_n)) / (2*v(vcc) - v(q) - v(q_n))",
            "meas tran steer_set find held at=440p",
            "meas tran steer     find held at=760p",
            f"meas tran steer_min min  held from={HOLD_WINDOW[0]:g} to={HOLD_WINDOW[1]:g}",
            ".endc",
            "",
        ]

    # One transient of 10 settling and 30 counted cycles
    else:
        step = 1e-9 / ghz / steps
        cycles = divide.SETTLE + divide.COUNTED
        lines += [
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(qs) v(qs_n) v(clk) v(clk_n)",
            f"tran {step:.6g} {cycles * steps * step:.6g} 0 {step:.6g}",
            "let out   = v(qs) - v(qs_n)",
            "let clock = v(clk) - v(clk_n)",
            f"wrdata toggle_{ghz}ghz.txt out clock",
            ".endc",
            "",
        ]
    return "\n".join(lines + [".end", ""])


def prepare(point, init):
    if point.folder.exists():
        shutil.rmtree(point.folder)
    point.folder.mkdir(parents=True)
    (point.folder / "latch.spice").write_text(point.netlist)
    for simulation, (bench, _, _) in SIMULATIONS.items():
        folder = point.folder / simulation
        folder.mkdir()
        (folder / ".spiceinit").write_text(init)
        shutil.copy(STUDY / f"{bench}.inc", folder)
        (folder / "run.sp").write_text(deck(point, simulation))


# ----------------------------------------------------------------------
# ngspice runs and their figures
# ----------------------------------------------------------------------

def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def hold_figures(text, where="the log"):
    errors = log_errors(text)
    if errors:
        raise StudyError(f"{where}: ngspice reported '{errors[0]}'")
    found = {}
    found_at = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in HOLD_FIGURES:
            if match[1] in found:
                raise StudyError(f"{where}: {match[1]} is printed twice")
            try:
                value = float(match[2])
                moment = float(match[3]) if match[3] else None
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise StudyError(f"{where}: cannot read {match[1]} from '{line.strip()}'")
            found[match[1]] = value
            if match[1] == "steer_min":
                found_at = moment
    missing = [name for name in HOLD_FIGURES if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)}")

    # A minimum taken outside its window means the meas read some other
    # vector. It reads samples only, so a steer still falling at the
    # window's end is folded in.
    start, stop = HOLD_WINDOW
    if found_at is None or not start - 1e-13 <= found_at <= stop + 1e-13:
        raise StudyError(f"{where}: steer_min is not taken between {start * 1e12:g} and {stop * 1e12:g} ps")
    found["steer_min"] = min(found["steer_min"], found["steer"])
    return found


def toggle_figures(path, ghz, swing):
    try:
        verdict = divide.judge(*divide.read_waveform(path), ghz, swing)
    except divide.WaveformError as problem:
        raise StudyError(str(problem)) from None
    return {"divides": int(verdict.divides), "crossings": verdict.crossings,
            "smallest": verdict.smallest, "reason": verdict.reason}


def run_ngspice(folder):
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    return done.returncode, log.read_text()


# The figures of one run, with the attempt that gave them. The log of a
# failed attempt is kept beside the deck as ngspice_N.log.
def simulate(point, simulation):
    bench, _, ghz = SIMULATIONS[simulation]
    return run_bench(point.folder / simulation, lambda attempt: deck(point, simulation, attempt),
                     bench, ghz, point.vsw_mv)


def run_bench(folder, make_deck, bench, ghz, vsw_mv):
    log = folder / "ngspice.log"
    for attempt in range(len(SOLVER)):
        if attempt:
            log.rename(folder / f"ngspice_{attempt}.log")
            (folder / "run.sp").write_text(make_deck(attempt))
        code, text = run_ngspice(folder)
        if NO_OPERATING not in text:
            break
    else:
        raise StudyError(f"no operating point in {folder} with any of {len(SOLVER)} solver settings")
    if code != 0:
        raise StudyError(f"ngspice exited {code} in {folder}")

    if bench == "hold":
        figures = hold_figures(text, log)
    else:
        errors = log_errors(text)
        if errors:
            raise StudyError(f"{log}: ngspice reported '{errors[0]}'")
        figures = toggle_figures(folder / f"toggle_{ghz}ghz.txt", ghz, vsw_mv * 1e-3)
    figures["attempt"] = attempt
    return figures


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# The window is judged on each steer as the table gives it. A missing
# figure raises, so that it cannot pass by default.
def in_window(figures):
    missing = [column for column in (*STEERS.values(), *DIVIDES) if column not in figures]
    if missing:
        raise StudyError(f"no {', '.join(missing)} to judge the window by")
    held = all(round(figures[column], 4) >= STEER_MIN for column in STEERS.values())
    return int(held and all(figures[column] == 1 for column in DIVIDES))


def row(point, figures):
    missing = [simulation for simulation in SIMULATIONS if simulation not in figures]
    if missing:
        raise StudyError(f"{point.name} has no result of {', '.join(missing)}")
    values = {
        "point": point.name, "vsw_mv": point.vsw_mv, "pt": f"{point.pt:g}",
        "hold_nx": "" if point.hold_nx is None else point.hold_nx,
        "clock_nx": "" if point.clock_nx is None else point.clock_nx,
    }
    judged = {}
    for simulation, column in STEERS.items():
        held = figures[simulation]
        values[column] = f"{held['steer']:.4f}"
        values[f"{column}_min"] = f"{held['steer_min']:.4f}"
        values[f"{column}_set"] = f"{held['steer_set']:.4f}"
        judged[column] = held["steer"]
    for simulation in DIVIDES:
        result = figures[simulation]
        values[simulation] = result["divides"]
        values[f"{simulation}_crossings"] = result["crossings"]
        smallest = result["smallest"]
        values[f"{simulation}_excursion_mv"] = "-" if smallest is None else f"{smallest * 1e3:.1f}"
        judged[simulation] = result["divides"]
    values["window"] = in_window(judged)
    return values


def provenance(arguments, script="studies/window/window.py", table=TABLE):
    command = f"python3 {script}" + "".join(f" {shlex.quote(word)}" for word in arguments)
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0 or changes.returncode != 0:
        raise StudyError("git cannot name the commit of this run")
    changed = [line[3:] for line in changes.stdout.splitlines() if (ROOT / line[3:]) != Path(table).resolve()]
    commit = head.stdout.strip() + (" with uncommitted changes" if changed else "")
    return f"# made by: {command}, at commit {commit}"


def write_table(path, comment, rows, columns=COLUMNS):
    lines = [comment, ",".join(columns)]
    lines += [",".join(str(values[column]) for column in columns) for values in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def sweep_points(patterns):
    points = []
    for vsw_mv in SWINGS_MV:
        for pt in PT_RATIOS:
            for hold_nx in NX_SWEPT:
                for clock_nx in NX_SWEPT:
                    name = point_name(vsw_mv, pt, hold_nx, clock_nx)
                    if not patterns or any(fnmatch.fnmatch(name, pattern) for pattern in patterns):
                        points.append(Point(name, vsw_mv, pt, hold_nx, clock_nx))
    if not points:
        raise StudyError(f"no point matches {' '.join(patterns)}")
    sizes = rppd_sizes([ohms for point in points for ohms in resistances(point.vsw_mv, point.pt)])
    for point in points:
        point.netlist = latch_netlist(point.vsw_mv, point.pt, point.hold_nx, point.clock_nx, sizes)
    return points


def run(points, jobs):
    init = spiceinit()
    for point in points:
        prepare(point, init)
    figures, seconds = run_all(points, list(SIMULATIONS), simulate, jobs, "window.py", 40)
    return [row(point, figures[point.name]) for point in points], seconds


# Every run of every point, each a task of the pool. The figures come back
# by point name and run, and any failed run fails the whole sweep.
def run_all(points, runs, simulate_one, jobs, label, every):
    tasks = [(point, name) for point in points for name in runs]
    figures = {point.name: {} for point in points}
    problems = []
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(simulate_one, point, name): (point, name) for point, name in tasks}
        for count, future in enumerate(concurrent.futures.as_completed(running), start=1):
            point, name = running[future]
            try:
                figures[point.name][name] = future.result()
            except StudyError as problem:
                problems.append(f"{point.name} {name}: {problem}")
            if count % every == 0 or count == len(tasks):
                minutes = (time.monotonic() - started) / 60
                print(f"{label}: {count} of {len(tasks)} runs in {minutes:.1f} min", file=sys.stderr, flush=True)
    if problems:
        raise StudyError(f"{len(problems)} of {len(tasks)} runs failed:\n  " + "\n  ".join(problems[:20]))
    for point in points:
        for name, result in sorted(figures[point.name].items()):
            if result["attempt"]:
                print(f"{label}: {point.name} {name} found its operating point only with "
                      f"'{SOLVER[result['attempt']]}'", file=sys.stderr)
    return figures, time.monotonic() - started


def main(arguments):
    parser = argparse.ArgumentParser(description="Hold and toggle window of latch pairs.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--points", nargs="+", default=[], help="point names or patterns of the sweep")
    parser.add_argument("--netlist", help="a latch netlist to take instead of the sweep")
    parser.add_argument("--cell", help="the latch subcircuit in --netlist")
    parser.add_argument("--swing-mv", type=int, help="stated swing of the given latch")
    parser.add_argument("--pt", type=float, help="PT ratio of the given latch")
    parser.add_argument("--table", type=Path, help="CSV to write")
    options = parser.parse_args(arguments)

    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        if options.netlist:
            if not options.cell or options.swing_mv is None or options.pt is None:
                raise StudyError("--netlist needs --cell, --swing-mv and --pt")
            if options.points:
                raise StudyError("--points selects sweep points, not a given netlist")
            points = [Point(options.cell, options.swing_mv, options.pt, None, None,
                            given_netlist(options.netlist, options.cell))]
            table = options.table or RUNS / options.cell / "window.csv"
        else:
            points = sweep_points(options.points)
            table = options.table or (RUNS / "partial.csv" if options.points else TABLE)
        comment = provenance(arguments)
        rows, seconds = run(points, options.jobs)
    except StudyError as problem:
        print(f"window.py: {problem}", file=sys.stderr)
        return 1

    write_table(table, comment, rows)
    print(f"window.py: {len(points)} points, {len(points) * len(SIMULATIONS)} ngspice runs, "
          f"{options.jobs} at once, {seconds / 60:.1f} min; wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
