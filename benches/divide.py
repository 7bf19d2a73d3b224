#!/usr/bin/env python3
# ----------------------------------------------------------------------
# divide.py   divide-by-2 verdicts of the toggle and hot benches
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

POINTS_GHZ    = range(2, 151, 2)
SETTLE        = 10
COUNTED       = 30
LAST_GATED    = 50
PATTERN       = re.compile(r"toggle_(\d+)ghz(?:_(\d+)deg)?\.txt")
CELL          = re.compile(r"[a-z][a-z0-9_]*")


class WaveformError(Exception):
    pass


class SwingError(Exception):
    pass


@dataclass
class Verdict:
    ghz: int
    divides: bool
    crossings: int
    smallest: float | None
    reason: str
    phase: int | None = None


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

# A bench that runs each point from several start phases of the clock
# names each waveform by its phase in degrees as well
def waveform_name(ghz, phase=None):
    return f"toggle_{ghz}ghz.txt" if phase is None else f"toggle_{ghz}ghz_{phase}deg.txt"


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing {path}")
    lines = path.read_text().split("\n")
    if not lines[0].strip():
        raise WaveformError(f"{path} is empty")
    if lines[0].split() != ["time", "out", "clock"]:
        raise WaveformError(f"{path}: the header is not 'time out clock'")

    times, outs, clocks = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path} line {number}: cannot read '{line.strip()}'")
        if times and row[0] <= times[-1]:
            raise WaveformError(f"{path} line {number}: time does not increase")
        times.append(row[0])
        outs.append(row[1])
        clocks.append(row[2])
    if len(times) < 2:
        raise WaveformError(f"{path} holds no waveform")
    return times, outs, clocks


# ----------------------------------------------------------------------
# Stated swing
# ----------------------------------------------------------------------

# signoff gives each corner parameter to a post script as SIGNOFF_<NAME>,
# and signoff/levels.toml sets vsw_<cell> from the cell's description
def swing_variable(cell):
    return f"SIGNOFF_VSW_{cell.upper()}"


def stated_swing(cell, environment=None):
    environment = os.environ if environment is None else environment
    if not CELL.fullmatch(cell or ""):
        raise SwingError(f"'{cell}' is not a cell name")
    variable = swing_variable(cell)
    if variable not in environment:
        raise SwingError(f"the run sets no {variable}, the stated swing of {cell}")
    text = environment[variable]
    try:
        swing = float(text)
    except ValueError:
        swing = math.nan
    if not math.isfinite(swing) or swing <= 0:
        raise SwingError(f"{variable} is '{text}', not a swing in V")
    return swing


# ----------------------------------------------------------------------
# Zero crossings and the divide rule
# ----------------------------------------------------------------------

# Each crossing is (index of the first sample past it, interpolated time)
def crossings(times, values, rising_only=False):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] > 0, values[index] > 0
        if before == after or (rising_only and before):
            continue
        share = values[index - 1] / (values[index - 1] - values[index])
        found.append((index, times[index - 1] + share * (times[index] - times[index - 1])))
    return found


def judge(times, outs, clocks, ghz, swing):
    period = 1e-9 / ghz
    end_of_run = (SETTLE + COUNTED) * period
    if times[0] > period / 100 or times[-1] < end_of_run - period / 100:
        raise WaveformError(f"the {ghz} GHz waveform spans {times[0]:.4g} to {times[-1]:.4g} s, "
                            f"not the {SETTLE + COUNTED} input periods of the run")

    # Move the counted window back by half a period when a crossing sits
    # near its start, so that numerical jitter cannot move a crossing in
    # or out of the count.
    found = crossings(times, outs)
    start = SETTLE * period
    if any(abs(time - start) < period / 4 for _, time in found):
        start -= period / 2
    stop = start + COUNTED * period
    counted = [(index, time) for index, time in found if start <= time < stop]

    # The clock must show the point's own frequency
    cycles = len([time for _, time in crossings(times, clocks, rising_only=True) if start <= time < stop])
    if abs(cycles - COUNTED) > 1:
        raise WaveformError(f"the clock of the {ghz} GHz waveform has {cycles} cycles in "
                            f"{COUNTED} input periods")

    # Peak of every excursion between two neighbouring crossings
    smallest, where = None, None
    for (first, time), (last, _) in zip(counted, counted[1:]):
        peak = max(abs(value) for value in outs[first:last])
        if smallest is None or peak < smallest:
            smallest, where = peak, time

    reason = ""
    gaps = [later - earlier for (_, earlier), (_, later) in zip(counted, counted[1:])]
    if len(counted) != COUNTED:
        reason = f"{len(counted)} zero crossings in {COUNTED} input cycles"
    elif any(gap < period / 2 or gap > 1.5 * period for gap in gaps):
        odd = next(gap for gap in gaps if gap < period / 2 or gap > 1.5 * period)
        reason = f"a gap of {odd / period:.2f} input periods between zero crossings"
    elif smallest < swing / 2:
        reason = (f"an excursion of {smallest * 1e3:.1f} mV after {where * 1e12:.1f} ps, "
                  f"under half the stated swing")
    return Verdict(ghz, not reason, len(counted), smallest, reason)


# A point run from several start phases divides only if it divides from
# every one. It reports the first failing phase in the bench's order, or
# where all divide the phase of the smallest excursion, and the smallest
# excursion over all phases, none where a phase has none.
def worst_of(verdicts):
    if not verdicts or len({verdict.ghz for verdict in verdicts}) != 1:
        raise WaveformError("a point's start phases must be judged at one frequency")
    failing = [verdict for verdict in verdicts if not verdict.divides]
    excursions = [verdict.smallest for verdict in verdicts]
    smallest = None if None in excursions else min(excursions)
    if failing:
        shown = failing[0]
        reason = "; ".join(f"from {verdict.phase} deg, {verdict.reason}" for verdict in failing)
    else:
        shown = min(verdicts, key=lambda verdict: verdict.smallest)
        reason = ""
    return Verdict(shown.ghz, not failing, shown.crossings, smallest, reason, shown.phase)


# ----------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------

def failures(verdicts):
    return sum(1 for verdict in verdicts if verdict.ghz <= LAST_GATED and not verdict.divides)


def fmax_ghz(verdicts):
    highest = 0
    for verdict in sorted(verdicts, key=lambda verdict: verdict.ghz):
        if not verdict.divides:
            break
        highest = verdict.ghz
    return highest


def judge_folder(folder, swing, points=POINTS_GHZ, phases=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise WaveformError(f"no run folder {folder}")
    expected = {waveform_name(ghz, phase) for ghz in points for phase in (phases or [None])}
    unexpected = sorted(path.name for path in folder.iterdir()
                        if PATTERN.fullmatch(path.name) and path.name not in expected)
    if unexpected:
        raise WaveformError(f"waveforms outside the sweep or its start phases: {' '.join(unexpected)}")
    return [judge_point(folder, swing, ghz, phases) for ghz in points]


def judge_point(folder, swing, ghz, phases=None):
    judged = []
    for phase in phases or [None]:
        times, outs, clocks = read_waveform(Path(folder) / waveform_name(ghz, phase))
        verdict = judge(times, outs, clocks, ghz, swing)
        verdict.phase = phase
        judged.append(verdict)
    return judged[0] if phases is None else worst_of(judged)


def write_table(folder, verdicts):
    lines = ["ghz,divides,crossings,smallest_excursion_mv,phase_deg,reason"]
    for verdict in verdicts:
        smallest = "" if verdict.smallest is None else f"{verdict.smallest * 1e3:.2f}"
        phase = "" if verdict.phase is None else verdict.phase
        lines.append(f"{verdict.ghz},{int(verdict.divides)},{verdict.crossings},{smallest},{phase},"
                     f"\"{verdict.reason}\"")
    (Path(folder) / "divide.csv").write_text("\n".join(lines) + "\n")


def point_list(text):
    try:
        points = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of whole GHz") from None
    if points[0] <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' holds a point at or below 0 GHz")
    return points


# Start phases in whole degrees, in the order the bench runs them
def phase_list(text):
    try:
        phases = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of whole degrees") from None
    if len(set(phases)) != len(phases) or not all(0 <= phase < 360 for phase in phases):
        raise argparse.ArgumentTypeError(f"'{text}' repeats a phase or holds one outside 0 to 359 degrees")
    return phases


# An excursion needs two crossings, so a stuck output has none to print
def print_excursion(verdict):
    if verdict.smallest is None:
        print(f"{verdict.ghz} GHz has fewer than two zero crossings, so no smallest excursion")
    else:
        print(f"excursion_{verdict.ghz}ghz_mv = {verdict.smallest * 1e3:.2f}")


# Named points are all gated, and a sweep of a few has no fmax. A sweep
# reads fmax only where it reaches past the highest gated point.
def report(cell, swing, phases, verdicts, named=False, reads_fmax=True):
    print(f"stated swing of {cell}: {swing * 1e3:g} mV")
    if phases:
        print(f"start phases of the clock: {' '.join(str(phase) for phase in phases)} deg")
    for verdict in verdicts:
        said = "divides" if verdict.divides else f"does not divide: {verdict.reason}"
        print(f"{verdict.ghz:3d} GHz {said}")

    if named:
        print(f"failures = {sum(1 for verdict in verdicts if not verdict.divides)}")
        for verdict in verdicts:
            print_excursion(verdict)
        return

    print(f"failures = {failures(verdicts)}")
    if reads_fmax:
        print(f"fmax_ghz = {fmax_ghz(verdicts)}")
    print_excursion(next(verdict for verdict in verdicts if verdict.ghz == LAST_GATED))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Judge the toggle waveforms of one run folder.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", required=True, help="cell whose stated swing the run gives")
    parser.add_argument("--points", type=point_list,
                        help="judge only these GHz, with commas between them, and count every one")
    parser.add_argument("--phases", type=phase_list,
                        help="start phases of the clock in degrees, with commas between them; "
                             "a point divides only if it divides from each")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("divide.py: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        swing = stated_swing(options.cell)
        verdicts = judge_folder(options.folder, swing, options.points or POINTS_GHZ, options.phases)
    except (SwingError, WaveformError) as problem:
        print(f"divide.py: {problem}", file=sys.stderr)
        return 1
    write_table(options.folder, verdicts)
    report(options.cell, swing, options.phases, verdicts, named=bool(options.points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
