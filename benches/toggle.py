#!/usr/bin/env python3
# ----------------------------------------------------------------------
# toggle.py   divider sweep over frequency and clock start phase
# ----------------------------------------------------------------------

# signoff runs this as the command of a divider bench. The bench's deck
# holds one point; each frequency of the sweep is run from every start
# phase of the clock as an ngspice run of its own, one thread each, and
# benches/divide.py judges the waveforms. Every point up to the highest
# gated one is run. Above it the sweep goes on one point at a time while
# every point divides, since no figure reads a point past the first one
# that does not.

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import divide  # noqa: E402

PHASES     = (0, 90, 180, 270)
STEPS      = 100
RUN_LIMIT  = 1800
FAILED_RUN = re.compile(r"(?mi)^(error|.*timestep too small|.*simulation\(s\) aborted)")

# Lines of the deck that each run sets, each of which the deck must hold once
SETTINGS = {
    "frequency": re.compile(r"(?m)^\.param frequency\s*=.*$"),
    "phase":     re.compile(r"(?m)^\.param phase\s*=.*$"),
    "step":      re.compile(r"(?m)^let step\s*=\s*period / 100$"),
    "waveform":  re.compile(r"(?m)^wrdata toggle\.txt (.*)$"),
}


class RunError(Exception):
    pass


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# One run's deck: the deck's title, signoff's header and netlist, and the
# rest of the deck with the run's frequency, phase, step and waveform name
def point_deck(deck_text, header, netlist, ghz, phase, steps=STEPS):
    title, _, body = deck_text.partition("\n")
    if not title.startswith("*"):
        raise RunError("the deck does not start with a title line")
    values = {
        "frequency": f".param frequency = {ghz}e9",
        "phase":     f".param phase = {phase}",
        "step":      f"let step   = period / {steps}",
        "waveform":  f"wrdata {divide.waveform_name(ghz, phase)} \\1",
    }
    for name, pattern in SETTINGS.items():
        body, count = pattern.subn(values[name], body)
        if count != 1:
            raise RunError(f"the deck has {count} lines that set the {name}, not one")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def run_point(folder, deck_text, header, netlist, ghz, phase, steps=STEPS):
    stem = divide.waveform_name(ghz, phase)[:-len(".txt")]
    (folder / f"{stem}.sp").write_text(point_deck(deck_text, header, netlist, ghz, phase, steps))
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        with open(folder / f"{stem}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=environment, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{stem}.sp ran past {RUN_LIMIT} s") from None
    failed = FAILED_RUN.search((folder / f"{stem}.log").read_text())
    if done.returncode != 0 or failed:
        said = failed[0].strip() if failed else f"exit {done.returncode}"
        raise RunError(f"ngspice failed on {stem}.sp: {said}")


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

# judge_point(ghz) runs one point from every phase and gives its verdict;
# run_gated(points) does so for many points at once
def sweep(points, run_gated, judge_point):
    gated = [ghz for ghz in points if ghz <= divide.LAST_GATED]
    verdicts = run_gated(gated)
    for ghz in [ghz for ghz in points if ghz > divide.LAST_GATED]:
        if not all(verdict.divides for verdict in verdicts):
            break
        verdicts.append(judge_point(ghz))
    return verdicts


# Named points are all run; a sweep stops above the gated points as
# sweep() does
def run_sweep(folder, deck_text, header, netlist, swing, points, phases, jobs, steps=STEPS, named=False):
    def run_many(ghzs):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_point, folder, deck_text, header, netlist, ghz, phase, steps)
                       for ghz in ghzs for phase in phases]
            for future in futures:
                future.result()
        return [divide.judge_point(folder, swing, ghz, phases) for ghz in ghzs]

    # Judged once more from the folder, which must hold the runs' waveforms
    # and no others
    swept = run_many(points) if named else sweep(points, run_many, lambda ghz: run_many([ghz])[0])
    return divide.judge_folder(folder, swing, [verdict.ghz for verdict in swept], phases)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; signoff runs this bench")
    if not Path(value).is_file():
        raise RunError(f"{name} names {value}, which is missing")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run a divider bench over its sweep and judge it.")
    parser.add_argument("deck", help="the bench's one-point deck")
    parser.add_argument("--cell", required=True, help="cell whose stated swing the run gives")
    parser.add_argument("--points", type=divide.point_list,
                        help="judge only these GHz, with commas between them, and count every one")
    parser.add_argument("--highest", type=int, default=divide.POINTS_GHZ[-1],
                        help="top of the sweep from 2 GHz in 2 GHz steps (default 150)")
    parser.add_argument("--phases", type=divide.phase_list, default=list(PHASES),
                        help="start phases of the clock in degrees (default 0,90,180,270)")
    parser.add_argument("--jobs", type=int, default=len(PHASES), help="ngspice runs at once")
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps per input period")
    options = parser.parse_args(arguments)
    if options.jobs < 1 or options.steps < 1:
        parser.error("--jobs and --steps take whole numbers from 1")
    if options.highest not in divide.POINTS_GHZ or options.highest < divide.LAST_GATED:
        parser.error(f"--highest takes a point of the sweep from {divide.LAST_GATED} GHz")

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise RunError("SIGNOFF_DIR does not name a folder; signoff runs this bench")
        header = environment_file("SIGNOFF_HEADER")
        netlist = environment_file("SIGNOFF_NETLIST")
        deck = Path(options.deck)
        if not deck.is_file():
            raise RunError(f"no deck {deck}")
        swing = divide.stated_swing(options.cell)
        points = options.points or [ghz for ghz in divide.POINTS_GHZ if ghz <= options.highest]
        verdicts = run_sweep(folder, deck.read_text(), header, netlist, swing, points, options.phases,
                             options.jobs, options.steps, named=bool(options.points))
    except (RunError, divide.SwingError, divide.WaveformError) as problem:
        print(f"toggle.py: {problem}", file=sys.stderr)
        return 1
    divide.write_table(folder, verdicts)
    divide.report(options.cell, swing, options.phases, verdicts, named=bool(options.points),
                  reads_fmax=options.highest > divide.LAST_GATED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
