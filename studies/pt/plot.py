#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py   fmax(pt)/fmax(1) of the PT-ratio study
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pair  # noqa: E402
import pt  # noqa: E402
from pt import StudyError  # noqa: E402

NEEDED  = ("point", "itail_ua", "vsw_mv", "pt", "hold_nx", "clock_nx", *pair.FIGURES,
           "fmax_ratio_tt", "fmax_ratio_slow")
INTEGER = ("itail_ua", "vsw_mv", "hold_nx", "clock_nx",
           *(figure for figure in pair.FIGURES if figure.startswith(("fmax", "failures", "div", "meets"))
             and not figure.endswith("_mv")))
FLOATS  = ("pt", "steer_hot", "steer_hot_tt", "fmax_ratio_tt", "fmax_ratio_slow")
CORNERS = {"tt": "tt, 27 °C, 3.3 V", "slow": "slow, 85 °C, 3.135 V"}

# Colour of each tail current, line style of each swing
COLOURS = {2500: "#2f5f8a", 1250: "#c0504d"}
STYLES  = {250: "-", 350: "--"}

# Largest difference between a ratio as printed and as recomputed
ROUNDING = 5e-4


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def number(text, column, line):
    if column not in INTEGER + FLOATS:
        return text
    kind = int if column in INTEGER else float
    try:
        value = kind(text)
    except ValueError:
        raise StudyError(f"line {line}: {column} is '{text}'") from None
    if column.startswith(("div", "meets")) and value not in (0, 1):
        raise StudyError(f"line {line}: {column} is {value}, not 0 or 1")
    return value


# meets_rows and the ratios are recomputed from their figures, so a table
# edited by hand or cut to a subset of its points is refused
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

    rows = []
    for line, text in enumerate(lines[2:], start=3):
        words = text.split(",")
        if len(words) != len(header):
            raise StudyError(f"line {line} has {len(words)} fields, the header {len(header)}")
        field = dict(zip(header, words))
        values = {"point": field["point"], "line": line}
        values |= {column: number(field[column], column, line) for column in NEEDED if column != "point"}
        if pair.meets_rows(values) != values["meets_rows"]:
            raise StudyError(f"line {line}: meets_rows is {values['meets_rows']}, but its figures say otherwise")
        rows.append(values)

    points = [pt.Point(values["point"], values["itail_ua"], values["vsw_mv"], values["pt"],
                       values["hold_nx"], values["clock_nx"]) for values in rows]
    if len({point.name for point in points}) != len(points):
        raise StudyError(f"{path} names a point twice")
    measured = {values["point"]: values for values in rows}
    for point, values in zip(points, rows):
        for corner in CORNERS:
            expected = pt.ratio(point, measured, points, corner)
            if abs(values[f"fmax_ratio_{corner}"] - expected) > ROUNDING:
                raise StudyError(f"line {values['line']}: fmax_ratio_{corner} is "
                                 f"{values[f'fmax_ratio_{corner}']:g}, but its fmax columns give {expected:.3f}")
    return lines[0][1:].strip(), rows


# One curve per tail current and swing, in rising pt
def curves(rows):
    found = {}
    for values in rows:
        found.setdefault((values["itail_ua"], values["vsw_mv"]), []).append(values)
    return {key: sorted(found[key], key=lambda values: values["pt"])
            for key in sorted(found, key=lambda key: (-key[0], key[1]))}


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw(run, rows, output):
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.fonttype"] = "none"
    matplotlib.rcParams["svg.hashsalt"] = "sutrak"
    import matplotlib.pyplot as pyplot
    from matplotlib.lines import Line2D

    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(11, 5), sharey=True)
    for place, (corner, title) in zip(axes, CORNERS.items()):
        for (itail_ua, vsw_mv), points in curves(rows).items():
            colour = COLOURS.get(itail_ua, "black")
            ratios = [values["pt"] for values in points]
            conventional = next(values for values in points if values["pt"] == 1)[f"fmax_{corner}_ghz"]
            place.plot(ratios, [values[f"fmax_ratio_{corner}"] for values in points], STYLES.get(vsw_mv, ":"),
                       color=colour, linewidth=1.2,
                       label=f"{itail_ua / 1000:g} mA, {vsw_mv} mV (fmax(1) {conventional} GHz)")
            for values in points:
                place.plot(values["pt"], values[f"fmax_ratio_{corner}"], "o", color=colour, markersize=6,
                           markerfacecolor=colour if values["meets_rows"] else "white",
                           zorder=4 if values["meets_rows"] else 3)
        place.axhline(1, color="#999999", linewidth=0.8)
        place.set_title(title, fontsize=11)
        place.set_xlabel("PT ratio R_L1/(R_L1 + R_L2)")
        place.grid(True, color="#dddddd", linewidth=0.6)
        place.legend(fontsize=8, loc="lower right")
    axes[0].set_ylabel("fmax(pt) / fmax(1)")

    marker = [Line2D([], [], marker="o", color="black", linestyle="", label="meets every divider row"),
              Line2D([], [], marker="o", color="black", markerfacecolor="white", linestyle="",
                     label="misses a row")]
    figure.legend(handles=marker, loc="lower center", ncol=2, fontsize=8, frameon=False,
                  bbox_to_anchor=(0.5, 0.04))
    figure.text(0.5, 0.01, run, ha="center", fontsize=7)
    figure.suptitle("Highest dividing frequency against PT ratio, extracted latch pairs", fontsize=12,
                    fontweight="bold")
    figure.tight_layout(rect=(0, 0.08, 1, 0.96))
    figure.savefig(output, metadata={"Date": None} if str(output).endswith(".svg") else None)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py TABLE.csv OUTPUT.svg", file=sys.stderr)
        return 2
    output = Path(arguments[1])
    try:
        run, rows = read_table(arguments[0])
        draw(run, rows, output)
    except (StudyError, ImportError) as problem:
        output.unlink(missing_ok=True)
        print(f"plot.py: {problem}", file=sys.stderr)
        return 1
    print(f"plot.py: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
