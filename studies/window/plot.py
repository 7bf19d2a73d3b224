#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py   map of the hold and toggle window
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from window import DIVIDES, STEER_MIN, STEERS, StudyError, in_window  # noqa: E402

STEER_COLUMNS = tuple(STEERS.values())
NEEDED  = ("vsw_mv", "pt", "hold_nx", "clock_nx", *STEER_COLUMNS, *DIVIDES, "window")

INSIDE  = "#cfe8c8"
PASS    = "#2f5f8a"
EDGE    = "#999999"
TITLE   = "Hold and toggle window, schematic latch pairs at the unit tail"

# Marker of each figure: column, label, meaning, place in the cell. The
# top row holds the hot point, lower case at typical models.
MARKERS = (
    ("steer_hot",     "H", "hot steer, wcs",     0, 0),
    ("steer_hot_tt",  "h", "hot steer, typical", 1, 0),
    ("div2_hot_slow", "D", "2 GHz hot, wcs",     2, 0),
    ("div2_hot_tt",   "d", "2 GHz hot, typical", 3, 0),
    ("div2_tt",       "T", "2 GHz tt",           0, 1),
    ("div2_slow",     "S", "2 GHz slow",         1, 1),
    ("div50_slow",    "F", "50 GHz slow",        2, 1),
)

# Marker size and places within a unit cell
MARK      = 0.19
MARK_LEFT = 0.07
MARK_STEP = 0.22
MARK_ROWS = (0.40, 0.14)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def number(text, kind, column, line):
    try:
        value = kind(text)
    except ValueError:
        raise StudyError(f"line {line}: {column} is '{text}'") from None
    if kind is int and column in DIVIDES + ("window",) and value not in (0, 1):
        raise StudyError(f"line {line}: {column} is {value}, not 0 or 1")
    return value


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no table {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# made by:"):
        raise StudyError(f"{path} does not begin with the '# made by:' line of its run")
    if len(lines) < 3:
        raise StudyError(f"{path} holds no point")
    header = lines[1].split(",")
    missing = [column for column in NEEDED if column not in header]
    if missing:
        raise StudyError(f"{path} has no column {', '.join(missing)}")

    points = {}
    for line, text in enumerate(lines[2:], start=3):
        words = text.split(",")
        if len(words) != len(header):
            raise StudyError(f"line {line} has {len(words)} fields, the header {len(header)}")
        field = dict(zip(header, words))
        point = {
            "vsw_mv": number(field["vsw_mv"], int, "vsw_mv", line),
            "pt": number(field["pt"], float, "pt", line),
            "hold_nx": number(field["hold_nx"], int, "hold_nx", line),
            "clock_nx": number(field["clock_nx"], int, "clock_nx", line),
            "window": number(field["window"], int, "window", line),
        }
        for column in STEER_COLUMNS:
            point[column] = number(field[column], float, column, line)
        for column in DIVIDES:
            point[column] = number(field[column], int, column, line)
        if in_window(point) != point["window"]:
            raise StudyError(f"line {line}: window is {point['window']}, but its figures say otherwise")
        key = (point["vsw_mv"], point["pt"], point["hold_nx"], point["clock_nx"])
        if key in points:
            raise StudyError(f"line {line} repeats the point {key}")
        points[key] = point
    return lines[0][1:].strip(), points


# ----------------------------------------------------------------------
# Panels
# ----------------------------------------------------------------------

def passes(point, column):
    if column in STEER_COLUMNS:
        return round(point[column], 4) >= STEER_MIN
    return point[column] == 1


# Shading, the smaller steer and the markers of one point
def cell(point):
    weakest = min(point[column] for column in STEER_COLUMNS)
    marks = [(label, passes(point, column), place, row) for column, label, _, place, row in MARKERS]
    return {"inside": bool(point["window"]), "steer": f"{weakest:.3f}", "marks": marks}


# One panel per swing and PT ratio, rows in swing order and the highest
# ratio first, each a grid of cells keyed by latching and clock Nx
def panels(points):
    swings = sorted({key[0] for key in points})
    ratios = sorted({key[1] for key in points}, reverse=True)
    holds = sorted({key[2] for key in points})
    clocks = sorted({key[3] for key in points})
    found = []
    for vsw_mv in swings:
        row = []
        for pt in ratios:
            cells = {}
            for hold_nx in holds:
                for clock_nx in clocks:
                    point = points.get((vsw_mv, pt, hold_nx, clock_nx))
                    if point is None:
                        raise StudyError(f"no point at Vsw {vsw_mv} mV, pt {pt:g}, hold Nx {hold_nx}, "
                                         f"clock Nx {clock_nx}")
                    cells[hold_nx, clock_nx] = cell(point)
            row.append({"vsw_mv": vsw_mv, "pt": pt, "holds": holds, "clocks": clocks, "cells": cells})
        found.append(row)
    return found


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw_panel(axes, panel, patches):
    holds, clocks = panel["holds"], panel["clocks"]
    for (hold_nx, clock_nx), shown in panel["cells"].items():
        x, y = clocks.index(clock_nx), holds.index(hold_nx)
        axes.add_patch(patches.Rectangle((x, y), 1, 1, facecolor=INSIDE if shown["inside"] else "white",
                                         edgecolor=EDGE, linewidth=0.6))
        axes.text(x + 0.5, y + 0.8, shown["steer"], ha="center", va="center", fontsize=8)
        for label, passed, place, row in shown["marks"]:
            left, bottom = x + MARK_LEFT + place * MARK_STEP, y + MARK_ROWS[row]
            axes.add_patch(patches.Rectangle((left, bottom), MARK, MARK, facecolor=PASS if passed else "white",
                                             edgecolor=PASS, linewidth=0.8))
            axes.text(left + MARK / 2, bottom + MARK / 2, label, ha="center", va="center", fontsize=6,
                      fontweight="bold", color="white" if passed else "#555555")

    axes.set_xlim(0, len(clocks))
    axes.set_ylim(0, len(holds))
    axes.set_aspect("equal")
    axes.set_xticks([index + 0.5 for index in range(len(clocks))], [str(nx) for nx in clocks])
    axes.set_yticks([index + 0.5 for index in range(len(holds))], [str(nx) for nx in holds])
    axes.tick_params(length=0, labelsize=8)
    axes.set_xlabel("clock pair Nx", fontsize=8)
    axes.set_ylabel("latching pair Nx", fontsize=8)
    axes.set_title(f"Vsw {panel['vsw_mv']} mV, pt {panel['pt']:g}", fontsize=10, fontweight="bold")


def draw(run, points, output):
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.fonttype"] = "none"
    matplotlib.rcParams["svg.hashsalt"] = "sutrak"
    import matplotlib.patches as patches
    import matplotlib.pyplot as pyplot

    grid = panels(points)
    rows, columns = len(grid), len(grid[0])
    figure, axes = pyplot.subplots(rows, columns, figsize=(3.4 * columns, 4.0 * rows + 1.2), squeeze=False)
    for row, panels_of_swing in enumerate(grid):
        for column, panel in enumerate(panels_of_swing):
            draw_panel(axes[row][column], panel, patches)

    # Legend and the run
    handles = [patches.Patch(facecolor=INSIDE, edgecolor=EDGE, label="inside the window")]
    handles += [patches.Patch(facecolor=PASS, label=f"{label}  {meaning}") for _, label, meaning, _, _ in MARKERS]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8, frameon=False,
                  bbox_to_anchor=(0.5, 0.045))
    figure.text(0.5, 0.025, f"Filled marker: passes. Number: the smaller held steer at 125 C, 3.135 V, "
                f"itail_scale 0.85, wcs or typical (the window needs {STEER_MIN} at both and all five divides).",
                ha="center", fontsize=8)
    figure.text(0.5, 0.005, run, ha="center", fontsize=7)
    figure.suptitle(TITLE, fontsize=13, fontweight="bold")
    figure.tight_layout(rect=(0, 0.08, 1, 0.97))
    figure.savefig(output, metadata={"Date": None} if str(output).endswith(".svg") else None)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py TABLE.csv OUTPUT.svg", file=sys.stderr)
        return 2
    output = Path(arguments[1])
    try:
        run, points = read_table(arguments[0])
        draw(run, points, output)
    except (StudyError, ImportError) as problem:
        output.unlink(missing_ok=True)
        print(f"plot.py: {problem}", file=sys.stderr)
        return 1
    print(f"plot.py: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
