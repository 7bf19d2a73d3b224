#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_swing.py   swing study cases
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import case_runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "swing"))

import swing  # noqa: E402
import window  # noqa: E402

CASES     = ROOT / "tests" / "cases"
SCRATCH   = ROOT / "build" / "tests"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY   = {corner: ROOT / "lib" / f"sutrak_{corner}.lib" for corner in swing.CORNERS}
SLEW_PS   = 6


scratch = case_runner.scratch


def refused(words, function, *arguments):
    return case_runner.refused(window.StudyError, words, function, *arguments)


def log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Delay logs
# ----------------------------------------------------------------------

def good_log(name, edge, delay, single):
    figures = swing.delay_figures(log(name), edge, 250)
    wrong = [f"{key} {figures[key]} not {value}" for key, value in (("delay_ps", delay), ("single_ps", single))
             if not math.isclose(figures[key], value, rel_tol=1e-9)]
    return "; ".join(wrong)


# The good rise log with its lines but the figures' left out
def quiet_no_crossing():
    lines = [line for line in log("swing_log_no_crossing.txt").splitlines()
             if not window.ERROR_LINE.search(line)]
    return swing.delay_figures("\n".join(lines), "rise", 250)


# A made-up log of a rise at Vsw 250 mV with one figure changed
def made(**changes):
    figures = {"delay_ps": 4.5, "single_ps": 4.8, "input_before": -0.25, "input_after": 0.25,
               "output_before": -0.24, "output_after": 0.24} | changes
    return "\n".join(f"figure {name} {value}" for name, value in figures.items()) + "\n"


# Each settled level just inside and just past half the swing
def half_swing():
    problems = []
    for name, inside, past in (("input_before", -0.125, -0.1249), ("input_after", 0.125, 0.1249),
                               ("output_before", -0.125, -0.1249), ("output_after", 0.125, 0.1249)):
        try:
            swing.delay_figures(made(**{name: inside}), "rise", 250)
        except window.StudyError as problem:
            problems.append(f"{name} {inside} refused: {problem}")
        reason = refused("no rise", swing.delay_figures, made(**{name: past}), "rise", 250)
        if reason:
            problems.append(f"{name} {past}: {reason}")
    return "; ".join(problems)


def delay_window():
    problems = []
    for name in ("delay_ps", "single_ps"):
        for inside in (0.001, 99.999):
            try:
                swing.delay_figures(made(**{name: inside}), "rise", 250)
            except window.StudyError as problem:
                problems.append(f"{name} {inside} refused: {problem}")
        for past in (-0.001, 0, 100.001):
            reason = refused("outside the edge's window", swing.delay_figures, made(**{name: past}), "rise", 250)
            if reason:
                problems.append(f"{name} {past}: {reason}")
    return "; ".join(problems)


# Results of one point's delay runs, every settled level at 0.24 V but
# one of the latch's at tt
def delay_results(edge, side, level):
    results = {}
    for topology in swing.SWINGS:
        for corner in swing.CORNERS:
            for each in swing.EDGES:
                sense = 1 if each == "rise" else -1
                figures = {"delay_ps": 4.5, "single_ps": 4.8,
                           "output_before": -sense * 0.24, "output_after": sense * 0.24}
                if (topology, corner, each) == ("latch", "tt", edge):
                    figures[f"output_{side}"] = sense * level * (1 if side == "after" else -1)
                results[(topology, corner, each)] = figures
    return results


# The smallest level sets the swing, whichever edge and side it is on
def smallest_level():
    problems = []
    for edge in swing.EDGES:
        for side in ("before", "after"):
            values = swing.delay_values(delay_results(edge, side, 0.2), 250)
            if values["latch_swing_tt"] != "0.8000" or values["mux_swing_tt"] != "0.9600":
                problems.append(f"0.2 V {side} the {edge} gave {values['latch_swing_tt']} and {values['mux_swing_tt']}")
    return "; ".join(problems)


def delay_run_missing():
    results = delay_results("rise", "after", 0.24)
    del results[("mux", "slow", "fall")]
    return swing.delay_values(results, 250)


# ----------------------------------------------------------------------
# Choice rule
# ----------------------------------------------------------------------

# A row that qualifies at Vsw 250 mV, every judged figure well clear
def row(vsw_mv=250, delay=4.6, **changes):
    values = {"vsw_mv": vsw_mv, "meets_rows": 1, "steer_hot": "0.9600", "steer_hot_tt": "0.9650",
              "latch_rise_slow_ps": f"{delay:.4f}", "latch_fall_slow_ps": f"{delay - 0.01:.4f}"}
    values |= {column: f"{0.8 * vsw_mv:.1f}" for column in swing.EXCURSIONS}
    values |= {run: 1 for run in swing.HOT_HALF}
    values |= {f"{topology}_swing_{corner}": "0.9700" for topology in swing.SWINGS for corner in swing.CORNERS}
    return values | changes


# Rows of the sweep, with changes by swing
def table(delays, changes=None):
    return [row(vsw_mv, delays[vsw_mv], **(changes or {}).get(vsw_mv, {})) for vsw_mv in swing.SWINGS_MV]


def rule_limits():
    problems = []
    for column in swing.STEERS:
        if swing.shortfall(row(**{column: "0.9000"})):
            problems.append(f"{column} 0.9000 refused")
        if column not in swing.shortfall(row(**{column: "0.8999"})):
            problems.append(f"{column} 0.8999 passed")
    for column in swing.EXCURSIONS:
        if swing.shortfall(row(**{column: "150.0"})):
            problems.append(f"{column} 150.0 mV refused at Vsw 250 mV")
        if column not in swing.shortfall(row(**{column: "149.9"})):
            problems.append(f"{column} 149.9 mV passed at Vsw 250 mV")
        if f"no {column}" not in swing.shortfall(row(**{column: "-"})):
            problems.append(f"{column} absent passed")
    for column in (f"{topology}_swing_{corner}" for topology in swing.SWINGS for corner in swing.CORNERS):
        for inside in ("0.9000", "1.1000"):
            if swing.shortfall(row(**{column: inside})):
                problems.append(f"{column} {inside} refused")
        for past in ("0.8999", "1.1001"):
            if column not in swing.shortfall(row(**{column: past})):
                problems.append(f"{column} {past} passed")
    if "divider rows not met" not in swing.shortfall(row(meets_rows=0)):
        problems.append("a pair that misses a divider row passed")
    for run in swing.HOT_HALF:
        if f"{run} fails" not in swing.shortfall(row(**{run: 0})):
            problems.append(f"{run} failing passed")
    return "; ".join(problems)


# Every other point fails the rule, so only the two named compete
def chosen(delays, qualifying):
    failing = {vsw_mv: {"meets_rows": 0} for vsw_mv in swing.SWINGS_MV if vsw_mv not in qualifying}
    _, picked = swing.choose(table(delays, failing))
    return picked


# Lower swing faster, then higher swing faster, each just inside and
# just past the band
def choose_orders():
    problems = []
    base = 5.0
    for low, high, expected in ((base, base * 1.0201, 200), (base, base * 1.0199, 300),
                                (base * 1.0201, base, 300), (base * 1.0199, base, 300)):
        delays = dict.fromkeys(swing.SWINGS_MV, 9.0) | {200: low, 300: high}
        picked = chosen(delays, (200, 300))
        if picked != expected:
            problems.append(f"200 mV at {low:.4f} ps and 300 mV at {high:.4f} ps chose {picked}, not {expected}")
    return "; ".join(problems)


def choose_skips_failing():
    delays = {150: 4.0, 200: 4.5, 250: 4.6, 300: 4.8, 350: 5.0}
    rows, picked = swing.choose(table(delays, {150: {"steer_hot": "0.8700"}}))
    if picked != 200:
        return f"chose {picked}, not 200, with the fastest point below the steer floor"
    rules = {values["vsw_mv"]: values["rule"] for values in rows}
    if "steer_hot 0.8700 under 0.90" not in rules[150] or rules[200] != "qualifies":
        return f"rules {rules}"
    return "" if [values["chosen"] for values in rows] == [0, 1, 0, 0, 0] else "the chosen column is wrong"


def choose_none():
    delays = dict.fromkeys(swing.SWINGS_MV, 4.6)
    rows, picked = swing.choose(table(delays, {vsw_mv: {"meets_rows": 0} for vsw_mv in swing.SWINGS_MV}))
    if picked is not None or any(values["chosen"] for values in rows):
        return f"chose {picked} with no point qualifying"
    return ""


def choose_without(vsw_mv):
    rows = [values for values in table(dict.fromkeys(swing.SWINGS_MV, 4.6)) if values["vsw_mv"] != vsw_mv]
    return swing.choose(rows)


def choose_doubled():
    rows = table(dict.fromkeys(swing.SWINGS_MV, 4.6))
    return swing.choose(rows + [rows[0]])


# The larger of rise and fall in both orders
def worst_edge():
    problems = []
    for rise, fall in (("5.1000", "5.0000"), ("5.0000", "5.1000")):
        got = swing.latch_worst({"vsw_mv": 250, "latch_rise_slow_ps": rise, "latch_fall_slow_ps": fall})
        if got != 5.1:
            problems.append(f"rise {rise} and fall {fall} gave {got}")
    return "; ".join(problems)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# The committed table read back, judged again by the rule
def committed_table():
    rows = swing.read_table(swing.TABLE)
    judged, picked = swing.choose(rows)
    wrong = [f"Vsw {values['vsw_mv']} mV: {column} '{values[column]}' where the rule gives '{again[column]}'"
             for values, again in zip(rows, judged) for column in ("rule", "chosen")
             if str(values[column]) != str(again[column])]
    if picked is None:
        wrong.append("no swing chosen")
    return "; ".join(wrong)


def table_without_column():
    folder = scratch("swing_table_column")
    lines = swing.TABLE.read_text().splitlines()
    header = lines[1].split(",")
    drop = header.index("steer_hot_tt")
    cut = [lines[0]] + [",".join(word for index, word in enumerate(line.split(",")) if index != drop)
                        for line in lines[1:]]
    (folder / "swing.csv").write_text("\n".join(cut) + "\n")
    return swing.read_table(folder / "swing.csv")


def table_without_run():
    folder = scratch("swing_table_run")
    (folder / "swing.csv").write_text("\n".join(swing.TABLE.read_text().splitlines()[1:]) + "\n")
    return swing.read_table(folder / "swing.csv")


def table_short_row():
    folder = scratch("swing_table_short")
    lines = swing.TABLE.read_text().splitlines()
    lines[3] = ",".join(lines[3].split(",")[:-1])
    (folder / "swing.csv").write_text("\n".join(lines) + "\n")
    return swing.read_table(folder / "swing.csv")


def table_without_point():
    rows = [values for values in swing.read_table(swing.TABLE) if values["vsw_mv"] != "200"]
    return swing.choose(rows)


# ----------------------------------------------------------------------
# Library figures
# ----------------------------------------------------------------------

def library_row():
    vsw_mv = swing.library_swing()
    rows = [values for values in swing.read_table(swing.TABLE) if float(values["vsw_mv"]) == vsw_mv]
    if len(rows) != 1:
        raise window.StudyError(f"{len(rows)} rows of the library's Vsw {vsw_mv:g} mV in {swing.TABLE}")
    return rows[0]


# The latch's Q crossing its own middle, as the characteriser takes it
def latch_reference():
    return {f"latch_q_{edge}_{corner}_ps": swing.liberty_delay(LIBERTY[corner], "sutrak_latch_1", "Q", "D",
                                                               f"cell_{edge}", SLEW_PS, swing.LOAD_FF)
            for corner in swing.CORNERS for edge in swing.EDGES}


def numbers(values, names):
    return {name: swing.number(values, name) for name in names}


def library_latch():
    reference = latch_reference()
    return swing.disagreement(numbers(library_row(), reference), reference)


# Figures of a bench run by signoff on the library's extracted cells
def signoff_figures(bench, corner, names):
    out = scratch(f"swing_{bench}_{corner}")
    done = subprocess.run(["signoff", "sim", "signoff/sutrak.toml", bench, "--corner", corner,
                           "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (out / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise window.StudyError(f"signoff sim {bench} --corner {corner} exited {done.returncode}")
    return swing.bench_figures(out / "spec" / bench / corner / "run.log", names)


# mux2_delay's A to Y at both corners
def mux_reference():
    reference = {}
    for corner in swing.CORNERS:
        figures = signoff_figures("mux2_delay", corner, ("a_rise_ps", "a_fall_ps"))
        for edge in swing.EDGES:
            reference[f"mux_{edge}_{corner}_ps"] = figures[f"a_{edge}_ps"]
    return reference


MUX_REFERENCE = {}


def cached_mux_reference():
    if not MUX_REFERENCE:
        MUX_REFERENCE.update(mux_reference())
    return MUX_REFERENCE


def library_mux():
    reference = cached_mux_reference()
    return swing.disagreement(numbers(library_row(), reference), reference)


# The swing ratio of latch_dc and mux2_dc. The study reads the smaller of
# four settled levels in a transient, 115 ps after the state is set and
# 95 ps after the edge, where the benches take one DC point, so they are
# held to 3 %.
SWING_TOLERANCE = 0.03


def library_swing_ratio():
    reference = {}
    for topology, bench in (("latch", "latch_dc"), ("mux", "mux2_dc")):
        for corner in swing.CORNERS:
            reference[f"{topology}_swing_{corner}"] = signoff_figures(bench, corner, ("swing_ratio",))["swing_ratio"]
    ours = numbers(library_row(), reference)
    halved = {name: value / 2 for name, value in ours.items()}
    if not swing.disagreement(halved, reference, SWING_TOLERANCE):
        return "swing ratios halved passed"
    return swing.disagreement(ours, reference, SWING_TOLERANCE)


# The study's figures with rise and fall swapped, or every one doubled,
# must be refused
def library_changed(change):
    values = numbers(library_row(), [*latch_reference(), *cached_mux_reference()])
    reference = latch_reference() | cached_mux_reference()
    if change == "swapped":
        changed = {name: values[name.replace("rise", "@").replace("fall", "rise").replace("@", "fall")]
                   for name in values}
        judged = {name: value for name, value in reference.items() if name.startswith("latch_q")}
    else:
        changed = {name: 2 * value for name, value in values.items()}
        judged = reference
    return "" if swing.disagreement(changed, judged) else f"figures {change} passed"


# The current decks on the library's own extracted cells at tt
def library_decks():
    swing.RUNS = scratch("swing_decks")
    point = swing.Point(swing.library_swing(), {}, {})
    point.netlists = {"latch": EXTRACTED / "sutrak_latch_1.spice", "mux": EXTRACTED / "sutrak_mux2_1.spice"}
    missing = [str(path) for path in point.netlists.values() if not path.is_file()]
    if missing:
        return f"no {', '.join(missing)}, which make char writes"
    fixture, vbe = swing.library_bench()
    folders = swing.prepare_delays(point, window.spiceinit(), fixture, vbe)
    ours, reference = {}, {}
    library = latch_reference() | cached_mux_reference()
    for (topology, corner, edge), folder in folders.items():
        if corner != "tt":
            continue
        text = (folder / "run.sp").read_text().replace(point.latch_cell, "sutrak_latch_1")
        (folder / "run.sp").write_text(text.replace(point.mux_cell, "sutrak_mux2_1"))
        figures = swing.run_delay(folder, edge, point.vsw_mv)
        name = f"latch_q_{edge}_tt_ps" if topology == "latch" else f"mux_{edge}_tt_ps"
        ours[name] = figures["single_ps" if topology == "latch" else "delay_ps"]
        reference[name] = library[name]
    return swing.disagreement(ours, reference)


def agreement_limits():
    problems = []
    for sign in (1, -1):
        inside = swing.disagreement({"x": 4 * (1 + sign * 0.0099)}, {"x": 4.0})
        past = swing.disagreement({"x": 4 * (1 + sign * 0.0101)}, {"x": 4.0})
        if inside:
            problems.append(f"{sign * 0.99} % apart refused")
        if not past:
            problems.append(f"{sign * 1.01} % apart passed")
    return "; ".join(problems)


def liberty_case(name, *where):
    return swing.liberty_delay(CASES / name, *where)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

LATCH_Q = ("sutrak_latch_1", "Q", "D", "cell_rise", SLEW_PS, 6)

CASES_RUN = [
    ("swing_log_good", lambda: good_log("swing_log_good.txt", "rise", 4.58586, 4.86361)),
    ("swing_log_fall", lambda: good_log("swing_log_fall.txt", "fall", 4.58538, 4.38663)),
    ("swing_log_missing", lambda: refused("no log", swing.delay_log, SCRATCH / "swing_no_such.log", "rise", 250)),
    ("swing_log_garbled", lambda: refused("cannot read delay_ps", swing.delay_figures,
                                          log("swing_log_garbled.txt"), "rise", 250)),
    ("swing_log_doubled", lambda: refused("printed twice", swing.delay_figures,
                                          log("swing_log_doubled.txt"), "rise", 250)),
    ("swing_log_no_crossing", lambda: refused("ngspice reported", swing.delay_figures,
                                              log("swing_log_no_crossing.txt"), "rise", 250)),
    ("swing_log_no_crossing_quiet", lambda: refused("no delay_ps", quiet_no_crossing)),
    ("swing_log_rise_as_fall", lambda: refused("no fall", swing.delay_figures, log("swing_log_good.txt"), "fall", 250)),
    ("swing_log_fall_as_rise", lambda: refused("no rise", swing.delay_figures, log("swing_log_fall.txt"), "rise", 250)),
    ("swing_log_half_swing", half_swing),
    ("swing_log_delay_window", delay_window),
    ("swing_log_smallest_level", smallest_level),
    ("swing_log_run_missing", lambda: refused("no mux fall run at slow", delay_run_missing)),
    ("swing_hot_missing", lambda: refused("no result of div2_hot_tt_half", swing.hot_values,
                                          {"div2_hot_half": {"divides": 1, "smallest": 0.2}})),
    ("swing_rule_limits", rule_limits),
    ("swing_rule_garbled", lambda: refused("steer_hot as '0.9l00'", swing.shortfall, row(steer_hot="0.9l00"))),
    ("swing_rule_no_rows", lambda: refused("no meets_rows", swing.shortfall,
                                           {key: value for key, value in row().items() if key != "meets_rows"})),
    ("swing_rule_no_hot_half", lambda: refused("no div2_hot_tt_half", swing.shortfall,
                                               {key: value for key, value in row().items()
                                                if key != "div2_hot_tt_half"})),
    ("swing_rule_garbled_flag", lambda: refused("meets_rows as 'yes'", swing.shortfall, row(meets_rows="yes"))),
    ("swing_choose_orders", choose_orders),
    ("swing_choose_skips_failing", choose_skips_failing),
    ("swing_choose_none", choose_none),
    ("swing_choose_point_missing", lambda: refused("no row of Vsw 200 mV", choose_without, 200)),
    ("swing_choose_point_doubled", lambda: refused("appears twice", choose_doubled)),
    ("swing_worst_edge", worst_edge),
    ("swing_table_committed", committed_table),
    ("swing_table_missing", lambda: refused("no table", swing.read_table, SCRATCH / "swing_no_such.csv")),
    ("swing_table_no_column", lambda: refused("no column steer_hot_tt", table_without_column)),
    ("swing_table_no_run", lambda: refused("naming its run", table_without_run)),
    ("swing_table_short_row", lambda: refused("line 4 has", table_short_row)),
    ("swing_table_point_missing", lambda: refused("no row of Vsw 200 mV", table_without_point)),
    ("swing_library_latch", library_latch),
    ("swing_library_mux", library_mux),
    ("swing_library_swing_ratio", library_swing_ratio),
    ("swing_library_swapped", lambda: library_changed("swapped")),
    ("swing_library_doubled", lambda: library_changed("doubled")),
    ("swing_library_decks", library_decks),
    ("swing_agreement_limits", agreement_limits),
    ("swing_liberty_missing", lambda: refused("no Liberty", swing.liberty_delay, CASES / "swing_no_such.lib", *LATCH_Q)),
    ("swing_liberty_no_cell", lambda: refused("0 groups of cell sutrak_latch_1", liberty_case,
                                              "char_mux_arcs.lib", *LATCH_Q)),
    ("swing_liberty_garbled", lambda: refused("not numbers", liberty_case, "swing_garbled.lib", *LATCH_Q)),
    ("swing_liberty_no_entry", lambda: refused("no slew entry at 7", swing.liberty_delay, LIBERTY["tt"],
                                               "sutrak_latch_1", "Q", "D", "cell_rise", 7, 6)),
]


if __name__ == "__main__":
    sys.exit(case_runner.main(__file__, {"all": CASES_RUN}, sys.argv[1:]))
