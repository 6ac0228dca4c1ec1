"""Pieces shared by the command benches' decks, and running ngspice on them."""

import os
import subprocess
from pathlib import Path

from . import raw
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# A deck starts from a power-up: the operating point with every supply at zero is
# trivial, where the full channel's fails gmin and source stepping.
RAMP = "2u"
POWER_UP_S = 6e-6


def environment():
    """The run's folder, header, netlist and corner, as signoff hands them to a command bench."""
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "cells": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddh": float(os.environ["SIGNOFF_VDDH"]), "corner": os.environ["SIGNOFF_CORNER"],
        }
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: this bench runs under signoff") from None


def head(title, header, cells, vddh, top=None):
    return [
        title,
        f".include {header}",
        f".include {cells}",
        f".param vddh={vddh}",
        f".include {top or ROOT / 'cells' / 'rq_channel.spice'}",
        "",
        "* supplies ramp up from zero, the reference current from its own supply",
        f"vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"vddh vddh 0 pwl(0 0 {RAMP} {{vddh}})",
        f"vmid vmid 0 pwl(0 0 {RAMP} {{vddh/2}})",
        f"vref_sup ref_sup 0 pwl(0 0 {RAMP} {{vddh}})",
        f"iref ref_sup ibias pwl(0 0 {RAMP} 5u)",
        "",
    ]


# internal nodes written beside each run's figures, for reading a failed run
PROBES = ["nout", "xn", "xp", "gn", "gp", "sbus_n", "sbus_p", "vrefn", "vrefp"]


def probe_write(name):
    return f"write {name}_probes.raw " + " ".join(f"v({node})" for node in PROBES) + " v(elec)"


def electrode():
    return [
        "* electrode: 1 kohm and 1 uF to vmid",
        "vielec elec elec_r 0",
        "relec elec_r elec_c 1k",
        "celec elec_c vmid 1u",
    ]


def simulate(folder, name, lines, corner):
    """Run ngspice on the deck in the run's folder and return {vector: array} of NAME.raw."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))
           or "aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed at {corner} ({bad[0].strip() if bad else 'exit ' + str(done.returncode)}); "
                           f"see {folder / (name + '.log')}")
    path = folder / f"{name}.raw"
    if not path.exists():
        raise MeasureError(f"ngspice wrote no {path.name}; see {folder / (name + '.log')}")
    return raw.read(path)
