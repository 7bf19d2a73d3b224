#!/usr/bin/env python3
# ----------------------------------------------------------------------
# synth.py   study cells drawn, netlisted and extracted
# ----------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

STUDIES     = Path(__file__).resolve().parent
ROOT        = STUDIES.parent
SIZES       = STUDIES / "window" / "sizes.tcl"
MAGIC_RC    = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
KLAYOUT     = Path("ihp-sg13g2") / "libs.tech" / "klayout"

PORTS = {
    "latch": "D D_N CLK CLK_N Q Q_N VBIAS VCC VEE",
    "mux":   "A A_N B B_N S S_N Y Y_N VBIAS VCC VEE",
}
ROLES = {
    "latch": ("track", "hold", "clock", "hold_clock", "tail"),
    "mux":   ("data", "select", "tail"),
}


class SynthError(Exception):
    pass


# ----------------------------------------------------------------------
# Library values
# ----------------------------------------------------------------------

def library(keys=("i_pk_ua", "v_re_mv")):
    lines = [f"set values [source {ROOT / 'cells' / 'library.tcl'}]"]
    lines += [f"puts [dict get $values {key}]" for key in keys]
    done = subprocess.run(["tclsh"], input="\n".join(lines), capture_output=True, text=True)
    if done.returncode != 0:
        raise SynthError(f"cells/library.tcl gives no {' or '.join(keys)}: {done.stderr.strip()}")
    values = done.stdout.splitlines()
    try:
        return {key: float(value) for key, value in zip(keys, values, strict=True)}
    except ValueError:
        raise SynthError(f"cells/library.tcl gives '{' '.join(values)}' for {' '.join(keys)}") from None


def default_nx(itail_ua, i_pk_ua):
    return max(1, math.ceil(itail_ua / i_pk_ua))


# ----------------------------------------------------------------------
# Descriptions
# ----------------------------------------------------------------------

# A study cell is described exactly as a library cell, with every role's
# Nx written out so that no default decides a point
def description(topology, itail_ua, swing_mv, pt=1, nx=None):
    if topology not in ROLES:
        raise SynthError(f"no study cell of topology {topology}")
    i_pk_ua = library(("i_pk_ua",))["i_pk_ua"]
    counts = {role: default_nx(itail_ua, i_pk_ua) for role in ROLES[topology]}
    counts.update(nx or {})

    # The clock device under the latching pair follows the clock role
    # unless it is given, as in the synthesiser
    if topology == "latch" and "hold_clock" not in (nx or {}):
        counts["hold_clock"] = counts["clock"]
    unknown = sorted(set(counts) - set(ROLES[topology]))
    if unknown:
        raise SynthError(f"{topology} has no role {', '.join(unknown)}")
    values = {"topology": topology, "itail_ua": itail_ua, "swing_mv": swing_mv}
    if topology == "latch":
        values["pt"] = pt
    values["nx"] = counts
    values["drive"] = 1
    return values


def tcl_text(name, values):
    nx = " ".join(f"{role} {count}" for role, count in values["nx"].items())
    lines = [f"# {name}.tcl   study cell, written by studies/synth.py", "dict create \\"]
    for key, value in values.items():
        shown = f"{{{nx}}}" if key == "nx" else f"{value:g}" if isinstance(value, float) else str(value)
        lines.append(f"    {key:<9} {shown} \\")
    lines[-1] = lines[-1][:-2]
    return "\n".join(lines) + "\n"


def write_descriptions(folder, cells):
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for name, values in cells.items():
        (folder / "cells" / f"{name}.tcl").write_text(tcl_text(name, values))


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / MAGIC_RC).is_file():
        raise SynthError(f"no Magic rc file at {root / MAGIC_RC}; PDK_ROOT must name the kit's root")
    return root


def tool_environment():
    root = kit()
    return os.environ | {"PDK_ROOT": str(root), "PDK": "ihp-sg13g2",
                         "KLAYOUT_PATH": str(root / KLAYOUT), "OMP_NUM_THREADS": "1"}


def run_logged(command, folder, log, environment):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    if done.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-5:]
        raise SynthError(f"{command[0]} failed in {folder} (see {log}): " + " | ".join(tail))


# The synthesiser writes under build/ of the folder it starts in, so each
# study keeps its devices and cells apart from the library's
def draw(folder, names, jobs):
    environment = tool_environment()
    magic = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit() / MAGIC_RC), str(ROOT / "sutrak" / "sutrak.tcl")]
    paths = " ".join(str(folder / "cells" / f"{name}.tcl") for name in names)
    devices = folder / "build" / "devices"
    devices.mkdir(parents=True, exist_ok=True)
    (devices / "tmp").mkdir(exist_ok=True)

    run_logged(magic, folder, "devices.log", environment | {"SUTRAK_STEP": "devices", "SUTRAK_CELLS": paths})
    run_logged(["klayout", "-zz", "-r", str(ROOT / "sutrak" / "devices.py"), "-rd", "folder=build/devices"],
               folder, "klayout.log", environment | {"TMPDIR": str(devices / "tmp")})
    run_logged(magic, folder, "mags.log", environment | {"SUTRAK_STEP": "mags", "SUTRAK_CELLS": paths})

    def one(name):
        run_logged(magic, folder, f"{name}.log",
                   environment | {"SUTRAK_STEP": "cell", "SUTRAK_CELLS": str(folder / "cells" / f"{name}.tcl")})

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(one, name) for name in names]:
            future.result()
    missing = [name for name in names if not (folder / "build" / "mag" / f"{name}.mag").is_file()]
    if missing:
        raise SynthError(f"no layout of {', '.join(missing)}")


# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------

def ohms_text(ohms):
    return f"{ohms:.6g}"


# rppd width and length as the synthesiser sizes them
def rppd_sizes(resistances):
    asked = sorted({ohms_text(ohms) for ohms in resistances}, key=float)
    done = subprocess.run(["tclsh", str(SIZES), *asked], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SynthError(f"sizes.tcl failed: {done.stderr.strip()}")
    sizes = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) != 4:
            raise SynthError(f"sizes.tcl printed '{line}'")
        sizes[words[0]] = (words[1], words[2])
    missing = [ohms for ohms in asked if ohms not in sizes]
    if missing:
        raise SynthError(f"sizes.tcl gave no size for {', '.join(missing)} ohm")
    return sizes


# Emitter halves, then the load, or R_L1 and R_L2 of a PT latch
def resistances(values, v_re_mv):
    itail = values["itail_ua"] * 1e-6
    load = values["swing_mv"] * 1e-3 / itail
    emitter_half = 2 * v_re_mv * 1e-3 / itail
    pt = values.get("pt", 1)
    if pt < 1:
        return [emitter_half, pt * load, (1 - pt) * load]
    return [emitter_half, load]


def npn(name, collector, base, emitter, nx):
    return f"{name:<7}{collector:<7}{base:<7}{emitter:<7}VEE    npn13G2 Nx={nx}"


def rppd(name, first, second, ohms, sizes):
    width, length = sizes[ohms_text(ohms)]
    return f"{name:<7}{first:<7}{second:<7}VEE    rppd    w={width}e-6 l={length}e-6 b=0"


# Written from the description, never from the layout, as the library's
# schematics are drawn apart from it
def schematic(name, values, sizes, v_re_mv):
    nx = values["nx"]
    emitter_half, *loads = resistances(values, v_re_mv)
    head = [f"* {name}, schematic written by studies/synth.py from its description",
            f".subckt {name} {PORTS[values['topology']]}"]
    tail = [npn("XQTAIL", "TAIL", "VBIAS", "EMIT", nx["tail"]),
            rppd("XRE", "EMIT", "VEE", emitter_half, sizes),
            rppd("XREN", "EMIT", "VEE", emitter_half, sizes)]

    if values["topology"] == "mux":
        body = [npn("XQA", "Y_N", "A", "APAIR", nx["data"]),
                npn("XQAN", "Y", "A_N", "APAIR", nx["data"]),
                npn("XQB", "Y_N", "B", "BPAIR", nx["data"]),
                npn("XQBN", "Y", "B_N", "BPAIR", nx["data"]),
                npn("XQSN", "APAIR", "S_N", "TAIL", nx["select"]),
                npn("XQS", "BPAIR", "S", "TAIL", nx["select"]),
                rppd("XRL", "VCC", "Y_N", loads[0], sizes),
                rppd("XRLN", "VCC", "Y", loads[0], sizes)]
        return "\n".join(head + body + tail + [".ends", ""])

    # The PT latch's latching pair takes its collectors from the taps
    # between R_L1 and R_L2
    pt = values["pt"]
    taps = ("P_N", "P") if pt < 1 else ("Q_N", "Q")
    body = [npn("XQD", "Q_N", "D", "TRACK", nx["track"]),
            npn("XQDN", "Q", "D_N", "TRACK", nx["track"]),
            npn("XQL", taps[0], "Q", "HOLD", nx["hold"]),
            npn("XQLN", taps[1], "Q_N", "HOLD", nx["hold"]),
            npn("XQCLK", "TRACK", "CLK", "TAIL", nx["clock"]),
            npn("XQCLKN", "HOLD", "CLK_N", "TAIL", nx["hold_clock"])]
    if pt < 1:
        body += [rppd("XRL1", "VCC", "P_N", loads[0], sizes),
                 rppd("XRL2", "P_N", "Q_N", loads[1], sizes),
                 rppd("XRL1N", "VCC", "P", loads[0], sizes),
                 rppd("XRL2N", "P", "Q", loads[1], sizes)]
    else:
        body += [rppd("XRL", "VCC", "Q_N", loads[0], sizes),
                 rppd("XRLN", "VCC", "Q", loads[0], sizes)]
    return "\n".join(head + body + tail + [".ends", ""])


def write_schematics(folder, cells):
    v_re_mv = library(("v_re_mv",))["v_re_mv"]
    sizes = rppd_sizes([ohms for values in cells.values() for ohms in resistances(values, v_re_mv)])
    (folder / "schematic").mkdir(parents=True, exist_ok=True)
    for name, values in cells.items():
        (folder / "schematic" / f"{name}.spice").write_text(schematic(name, values, sizes, v_re_mv))


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

def relative(path):
    return Path(os.path.relpath(path, ROOT))


# signoff extract matches each layout against its schematic before it
# writes the netlist, so a point that is drawn wrong cannot be simulated
def extract(folder, cells, jobs):
    here = relative(folder)
    lines = [f"# extract.toml   study cells of {here}, written by studies/synth.py",
             'kind = "cells"', 'kit  = "ihp-sg13g2"', "", "[library]",
             "cells     = [" + ", ".join(f'"{name}"' for name in cells) + "]",
             f'layout    = "{here}/build/mag/{{cell}}.mag"',
             f'mag_path  = ["{here}/build/mag"]',
             f'schematic = "{here}/schematic/{{cell}}.spice"', ""]
    for name, values in cells.items():
        lines += ["[[cell]]", f'name  = "{name}"', f'ports = "{PORTS[values["topology"]]}"', ""]
    config = folder / "extract.toml"
    config.write_text("\n".join(lines))

    done = subprocess.run(["signoff", "extract", str(relative(config)), "-j", str(jobs),
                           "--out", str(here / "signoff"), "--to", str(here / "extracted")],
                          cwd=ROOT, capture_output=True, text=True, env=tool_environment())
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    missing = [name for name in cells if not (folder / "extracted" / f"{name}.spice").is_file()]
    if done.returncode != 0 or missing:
        problem = re.findall(r"(?m)^(?:FAIL|ERROR).*$", done.stdout + done.stderr)
        raise SynthError(f"signoff extract failed in {here} for {', '.join(missing) or 'some cell'}: "
                         + " | ".join(problem[:3]))
    return {name: folder / "extracted" / f"{name}.spice" for name in cells}


def build(folder, cells, jobs):
    folder = Path(folder).resolve()
    write_descriptions(folder, cells)
    write_schematics(folder, cells)
    draw(folder, list(cells), jobs)
    return extract(folder, cells, jobs)
