#!/usr/bin/env python3
# ----------------------------------------------------------------------
# wiring.py   node capacitance of a latch, devices against wiring
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

STUDY    = Path(__file__).resolve().parent
ROOT     = STUDY.parent.parent
RUNS     = ROOT / "build" / "studies" / "wiring"
sys.path.insert(0, str(STUDY.parent))

import pair  # noqa: E402
KIT_INIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"

NETS      = ("Q", "Q_N", "TRACK", "HOLD")
PORTS     = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBIAS", "VCC", "VEE")
FREQUENCY = 1e9
VDD       = 3.3
CLOCK_TOP = 0.87
FIGURE    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
ERROR     = re.compile(r"^\s*error|\berror:|aborted|singular matrix", re.IGNORECASE)


class WiringError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


# The cell's body at the top level, its ports as top-level nodes, so that
# a probe can reach inner nets such as the pairs' emitters
def flat_body(path, cell):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist {path}")
    body, inside, pins = [], False, None
    for line in joined_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if pins is not None:
                raise WiringError(f"{path} holds {cell} twice")
            inside, pins = True, [word.upper() for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("*"):
            body.append(line)
    if pins is None:
        raise WiringError(f"{path} holds no subcircuit {cell}")
    if sorted(pins) != sorted(PORTS):
        raise WiringError(f"{cell} in {path} has pins {' '.join(pins)}, not {' '.join(PORTS)}")
    return body


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", word.lower())
    if not match:
        return None
    try:
        return float(match[1]) * SCALES.get(match[2], 1.0)
    except ValueError:
        return None


# Wiring capacitance on each net as the extraction wrote it, coupling
# capacitors counted whole on both of their nets
def wiring_sums(path, cell):
    sums = {net: 0.0 for net in NETS}
    for line in flat_body(path, cell):
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: cannot read '{line.strip()}'")
        farads = spice_number(words[3])
        if farads is None:
            raise WiringError(f"{path}: cannot read '{line.strip()}'")
        for node in {words[1].upper(), words[2].upper()}:
            if node in sums:
                sums[node] += farads
    return sums


# ----------------------------------------------------------------------
# Small-signal deck
# ----------------------------------------------------------------------

# The latch is transparent with D high, the state of a toggling latch
# halfway through its tracking phase, and one 1 A probe per net and run
def deck(body, net, swing):
    high, low = VDD, VDD - swing
    clock_high = VDD - CLOCK_TOP
    lines = [
        f"wiring probe of {net}",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".option seed=1",
        ".temp 27",
        "",
        *body,
        "",
        f"Vcc    VCC    0      {VDD}",
        "Vee    VEE    0      0",
        "Iref   0      vref   2.5m",
        "XQref  vref   VBIAS  eref   VEE    npn13G2 Nx=1",
        "XRref1 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0",
        "XRref2 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0",
        "XQdrop VCC    VCC    chelp  VEE    npn13G2 Nx=1",
        "XQhelp chelp  vref   VBIAS  VEE    npn13G2 Nx=1",
        "XRhelp VBIAS  VEE    VEE    rppd   w=0.5e-6 l=26e-6 b=0",
        f"Vd     D      0      {high}",
        f"Vdn    D_N    0      {low:.6g}",
        f"Vclk   CLK    0      {clock_high:.6g}",
        f"Vclkn  CLK_N  0      {clock_high - swing:.6g}",
        f"Iprobe 0      {net:<6} dc 0 ac 1",
        "",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let admittance = 1 / v({net.lower()})",
        f"let farads = imag(admittance) / (2 * pi * {FREQUENCY:g})",
        "let femtofarads = farads * 1e15",
        "echo \"capacitance_ff = $&femtofarads\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_INIT
    if not kit.is_file():
        raise WiringError(f"no kit .spiceinit at {kit}")
    return kit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def read_capacitance(text, where):
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise WiringError(f"{where}: ngspice reported '{errors[0]}'")
    found = [match[2] for line in text.splitlines() if (match := FIGURE.match(line)) and match[1] == "capacitance_ff"]
    if len(found) != 1:
        raise WiringError(f"{where}: {len(found)} capacitance figures")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise WiringError(f"{where}: cannot take '{found[0]}' as a capacitance")
    return value


def probe(folder, body, net, swing):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck(body, net, swing))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    text = (folder / "ngspice.log").read_text()
    if done.returncode != 0:
        raise WiringError(f"ngspice exited {done.returncode} in {folder}")
    return read_capacitance(text, folder / "ngspice.log")


# The probe's wiring share against the drawn sum, where no device
# multiplies the wiring by its gain (a high-impedance node)
def agrees(probed_ff, drawn_ff, tolerance=0.05):
    if drawn_ff <= 0:
        raise WiringError(f"no drawn wiring ({drawn_ff:.3f} fF) to compare with")
    return abs(probed_ff / drawn_ff - 1) <= tolerance


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

def share(cell, schematic, extracted, swing):
    sums = wiring_sums(extracted, cell)
    rows = []
    for net in NETS:
        devices = probe(RUNS / cell / f"schematic_{net}", flat_body(schematic, cell), net, swing)
        total = probe(RUNS / cell / f"extracted_{net}", flat_body(extracted, cell), net, swing)
        rows.append({"cell": cell, "net": net, "devices_ff": devices, "total_ff": total,
                     "wiring_ff": total - devices, "drawn_ff": sums[net] * 1e15,
                     "share": (total - devices) / total})
    return rows


# The same sizes as a divider, on the schematic and on the extraction
def speeds(cell, schematic, extracted, swing_mv, jobs):
    pairs = [pair.Pair(f"{cell}_{kind}", netlist, cell, swing_mv, RUNS / cell / f"pair_{kind}")
             for kind, netlist in (("schematic", schematic), ("extracted", extracted))]
    try:
        measured, count, seconds = pair.measure(pairs, jobs, "wiring.py")
    except pair.StudyError as problem:
        raise WiringError(str(problem)) from None
    print(f"wiring.py: {cell} pairs, {count} ngspice runs in {seconds / 60:.1f} min", file=sys.stderr)
    return {kind: measured[f"{cell}_{kind}"] for kind in ("schematic", "extracted")}


def provenance(arguments):
    command = "python3 studies/wiring/wiring.py" + "".join(f" {shlex.quote(word)}" for word in arguments)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise WiringError("git cannot name the commit of this run")
    return f"# made by: {command}, at commit {head.stdout.strip()}"


def stated_swing_mv(cell):
    path = ROOT / "cells" / f"{cell}.tcl"
    if not path.is_file():
        raise WiringError(f"no description {path.relative_to(ROOT)}")
    done = subprocess.run(["tclsh"], input=f"puts [dict get [source {path}] swing_mv]",
                          capture_output=True, text=True)
    try:
        return float(done.stdout.strip())
    except ValueError:
        raise WiringError(f"{path.relative_to(ROOT)} states no swing: {done.stderr.strip()}") from None


def main(arguments):
    parser = argparse.ArgumentParser(description="Node capacitance of a latch, devices against wiring.")
    parser.add_argument("cells", nargs="+", help="library latches, with build/schematic and build/extracted")
    parser.add_argument("--table", type=Path, help="CSV of the node capacitances")
    parser.add_argument("--speeds", type=Path, help="CSV of the pairs' fmax, schematic against extracted")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once for --speeds")
    options = parser.parse_args(arguments)
    rows, fastest = [], []
    try:
        for cell in options.cells:
            swing_mv = stated_swing_mv(cell)
            schematic = ROOT / "build" / "schematic" / f"{cell}.spice"
            extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
            rows += share(cell, schematic, extracted, swing_mv * 1e-3)
            if options.speeds:
                for kind, values in speeds(cell, schematic, extracted, swing_mv, options.jobs).items():
                    fastest.append(f"{cell},{kind},{values['fmax_tt_ghz']},{values['fmax_slow_ghz']},"
                                   f"{values['failures_tt']},{values['failures_slow']}")
        comment = provenance(arguments)
    except WiringError as problem:
        print(f"wiring.py: {problem}", file=sys.stderr)
        return 1
    lines = [comment, "cell,net,devices_ff,wiring_ff,total_ff,share,drawn_wiring_ff"]
    for row in rows:
        lines.append(f"{row['cell']},{row['net']},{row['devices_ff']:.2f},{row['wiring_ff']:.2f},"
                     f"{row['total_ff']:.2f},{row['share']:.3f},{row['drawn_ff']:.2f}")
    text = "\n".join(lines) + "\n"
    if options.table:
        options.table.write_text(text)
    print(text, end="")
    if options.speeds:
        speed_text = "\n".join([comment, "cell,netlist,fmax_tt_ghz,fmax_slow_ghz,failures_tt,failures_slow",
                                *fastest]) + "\n"
        options.speeds.write_text(speed_text)
        print(speed_text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
