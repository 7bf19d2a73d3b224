#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py   SVG map of the hold and toggle window
# ----------------------------------------------------------------------

import sys
from pathlib import Path
from xml.sax.saxutils import escape

sys.path.insert(0, str(Path(__file__).resolve().parent))

from window import DIVIDES, STEER_MIN, STEERS, StudyError, in_window  # noqa: E402

STEER_COLUMNS = tuple(STEERS.values())
NEEDED  = ("vsw_mv", "pt", "hold_nx", "clock_nx", *STEER_COLUMNS, *DIVIDES, "window")

CELL    = 64
MARGIN  = 56
GAP     = 40
TITLE   = 28
FONT    = "font-family='Helvetica, Arial, sans-serif'"
INSIDE  = "#cfe8c8"
PASS    = "#2f5f8a"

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
# Drawing
# ----------------------------------------------------------------------

def text(x, y, words, size=12, anchor="middle", weight="normal", fill="black"):
    return (f"<text x='{x:.1f}' y='{y:.1f}' {FONT} font-size='{size}' text-anchor='{anchor}' "
            f"font-weight='{weight}' fill='{fill}'>{escape(str(words))}</text>")


def passes(point, column):
    if column in STEER_COLUMNS:
        return round(point[column], 4) >= STEER_MIN
    return point[column] == 1


def marks(x, y, point):
    shapes = []
    for column_name, label, _, column, row in MARKERS:
        ok = passes(point, column_name)
        left = x + 5 + column * 14
        top = y + 22 + row * 16
        fill = PASS if ok else "white"
        colour = "white" if ok else "#555555"
        shapes.append(f"<rect x='{left}' y='{top}' width='12' height='12' fill='{fill}' "
                      f"stroke='{PASS}' stroke-width='1'/>")
        shapes.append(text(left + 6, top + 10, label, 9, weight="bold", fill=colour))
    return shapes


def panel(x, y, vsw_mv, pt, holds, clocks, points):
    shapes = [text(x + CELL * len(clocks) / 2, y - 10, f"Vsw {vsw_mv} mV, pt {pt:g}", 13, weight="bold")]
    for row, hold_nx in enumerate(reversed(holds)):
        for column, clock_nx in enumerate(clocks):
            point = points.get((vsw_mv, pt, hold_nx, clock_nx))
            if point is None:
                raise StudyError(f"no point at Vsw {vsw_mv} mV, pt {pt:g}, hold Nx {hold_nx}, clock Nx {clock_nx}")
            left, top = x + column * CELL, y + row * CELL
            fill = INSIDE if point["window"] else "white"
            shapes.append(f"<rect x='{left}' y='{top}' width='{CELL}' height='{CELL}' fill='{fill}' "
                          f"stroke='#999999' stroke-width='0.6'/>")
            weakest = min(point[column] for column in STEER_COLUMNS)
            shapes.append(text(left + CELL / 2, top + 14, f"{weakest:.3f}", 10))
            shapes += marks(left, top, point)

    # Axes
    for column, clock_nx in enumerate(clocks):
        shapes.append(text(x + (column + 0.5) * CELL, y + len(holds) * CELL + 14, clock_nx, 11))
    for row, hold_nx in enumerate(reversed(holds)):
        shapes.append(text(x - 8, y + (row + 0.5) * CELL + 4, hold_nx, 11, "end"))
    shapes.append(text(x + CELL * len(clocks) / 2, y + len(holds) * CELL + 30, "clock pair Nx", 11))
    shapes.append(f"<text x='{x - 26}' y='{y + CELL * len(holds) / 2}' {FONT} font-size='11' "
                  f"text-anchor='middle' transform='rotate(-90 {x - 26} {y + CELL * len(holds) / 2})'>"
                  f"latching pair Nx</text>")
    return shapes


def draw(run, points):
    swings = sorted({key[0] for key in points})
    ratios = sorted({key[1] for key in points}, reverse=True)
    holds = sorted({key[2] for key in points})
    clocks = sorted({key[3] for key in points})

    width_of_panel = CELL * len(clocks)
    height_of_panel = CELL * len(holds)
    width = MARGIN + len(ratios) * (width_of_panel + MARGIN) + GAP
    top = TITLE + 30
    height = top + len(swings) * (height_of_panel + TITLE + GAP + 20) + 50

    shapes = [text(MARGIN - 20, 24, "Hold and toggle window, schematic latch pairs at the unit tail", 15,
                   "start", "bold")]
    for row, vsw_mv in enumerate(swings):
        for column, pt in enumerate(ratios):
            x = MARGIN + column * (width_of_panel + MARGIN)
            y = top + row * (height_of_panel + TITLE + GAP + 20)
            shapes += panel(x, y, vsw_mv, pt, holds, clocks, points)

    # Legend and the run
    legend = height - 56
    shapes.append(f"<rect x='{MARGIN}' y='{legend - 11}' width='16' height='12' fill='{INSIDE}' "
                  f"stroke='#999999' stroke-width='0.6'/>")
    shapes.append(text(MARGIN + 22, legend, "inside the window", 11, "start"))
    for index, (_, label, meaning, _, _) in enumerate(MARKERS):
        left = MARGIN + 150 + index * 150
        shapes.append(f"<rect x='{left}' y='{legend - 11}' width='16' height='12' fill='{PASS}'/>")
        shapes.append(text(left + 8, legend - 1, label, 9, weight="bold", fill="white"))
        shapes.append(text(left + 22, legend, meaning, 11, "start"))
    shapes.append(text(MARGIN, legend + 20, f"Filled marker: passes. Number: the smaller held steer at 125 C, "
                       f"3.135 V, itail_scale 0.85, wcs or typical (the window needs {STEER_MIN} at both "
                       f"and all five divides).", 11, "start"))
    shapes.append(text(MARGIN, legend + 40, run, 10, "start"))

    return "\n".join([f"<svg xmlns='http://www.w3.org/2000/svg' width='{width}' height='{height}' "
                      f"viewBox='0 0 {width} {height}'>",
                      f"<rect width='{width}' height='{height}' fill='white'/>", *shapes, "</svg>", ""])


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py TABLE.csv OUTPUT.svg", file=sys.stderr)
        return 2
    try:
        run, points = read_table(arguments[0])
        picture = draw(run, points)
    except StudyError as problem:
        print(f"plot.py: {problem}", file=sys.stderr)
        return 1
    Path(arguments[1]).write_text(picture)
    print(f"plot.py: wrote {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
