"""Plots and generated tables of the datasheet, from the runs of one sign-off.

The run folder is the one that `signoff run` fills (build/signoff, holding
runquil/spec and rq_narray/spec). The droop curve and the noise estimate come
from their own decks, and the plain mirrors' nominal figure from the pair bench with
nominal devices at each corner's own temperature, which the sign-off does not run;
`make datasheet` runs all three first. Each plot names the run
in its title, and each generated table goes between its markers in
doc/datasheet.md, so the rest of the file is left as written.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import channel, raw, results
from .measure import MeasureError, inl_profile, phase_margin_deg
from .post import STAB_CASES, STAB_CELLS, idac_points, loop_file

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
CORNERS = results.CORNERS
DROOP_LOG = ROOT / "build" / "signoff" / "runquil.sim.droop_curve" / "spec" / "droop_curve" / "tt_temp_85.0" / "run.log"
NOISE_LOG = ROOT / "build" / "signoff" / "runquil.sim.noise" / "spec" / "noise" / "tt" / "run.log"
# the pair bench with nominal devices at each corner's own temperature, one folder a corner
PAIR_NOMINAL = ROOT / "build" / "signoff" / "runquil.sim.pair_nominal"
LIMITS = ROOT / "signoff" / "runquil.limits.toml"
GDS = ROOT / "build" / "layout" / "rq_narray.gds"

EXTRACTED = "schematic with the extracted N array"
CURVE_LINE = re.compile(r"^droop_curve\s+(\S+)\s+(\S+)\s+(\S*)\s*$")
SIDES = {"n": "N cell 0, extracted array", "p": "P cell, schematic"}
STAB_WORDS = {"n": "N booster", "p": "P booster", "lo": "elec 0.5 V", "hi": "elec vddh - 0.7 V"}
FRAME_HOLD_US = 307
KT_C_UV = 1e6 * math.sqrt(1.380649e-23 * 300.15 / 2e-12)


class SheetError(ValueError):
    pass


def marks(name):
    return (f"<!-- {name}: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->",
            f"<!-- end of {name} -->")


# reading runs

def figure(path, name):
    """Every value that a log prints as 'name = number', in order."""
    path = Path(path)
    if not path.exists():
        raise SheetError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split("=")
        if len(words) != 2 or words[0].strip() != name:
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise SheetError(f"{path}: garbled value of {name}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}: {name} is not finite")
        found.append(value)
    if not found:
        raise SheetError(f"{path}: no value of {name}")
    return found


def one(path, name):
    values = figure(path, name)
    if len(values) != 1:
        raise SheetError(f"{path}: {name} printed {len(values)} times, expected once")
    return values[0]


def samples(spec, bench, corner):
    """Run folders of a bench's mismatch samples at one corner, in seed order."""
    found = sorted((spec / bench).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found:
        raise SheetError(f"{spec / bench} holds no sample runs at {corner}")
    return found


def droop_curve(text):
    """{side: (hold times in us, change of held current in %)} from the droop_curve deck's echoes."""
    found = {}
    for line in text.split("\n"):
        match = CURVE_LINE.match(line.strip())
        if not match:
            continue
        try:
            hold, change = float(match[2]), float(match[3])
        except ValueError:
            raise SheetError(f"garbled droop_curve line: {line.strip()!r}") from None
        if not (math.isfinite(hold) and math.isfinite(change)):
            raise SheetError(f"droop_curve line not finite: {line.strip()!r}")
        found.setdefault(match[1], []).append((hold, change))
    if set(found) != set(SIDES):
        raise SheetError(f"droop_curve: expected sides {sorted(SIDES)}, found {sorted(found)}")
    curves = {}
    for side, points in found.items():
        hold = np.array([point[0] for point in points])
        if hold.size < 3 or np.any(np.diff(hold) <= 0):
            raise SheetError(f"droop_curve {side}: needs three or more points at rising hold times")
        curves[side] = (hold, np.array([point[1] for point in points]))
    return curves


def train(path):
    """Pulse numbers and residual electrode voltage (mV) from a model run's train.csv."""
    path = Path(path)
    if not path.exists():
        raise SheetError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise SheetError(f"{path}: a header and two or more pulses expected")
    rows = []
    for line in lines[1:]:
        words = [word for word in re.split(r"[,\s]+", line.strip()) if word]
        try:
            pulse, volts = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SheetError(f"{path}: garbled line {line!r}") from None
        if len(words) != 2 or not math.isfinite(volts):
            raise SheetError(f"{path}: garbled line {line!r}")
        rows.append((pulse, volts))
    pulses = np.array([row[0] for row in rows])
    if np.any(np.diff(pulses) <= 0):
        raise SheetError(f"{path}: pulse numbers must rise")
    return pulses, np.array([row[1] for row in rows])


def gds_size_um(path):
    """Width and height of the top cell's bounding box."""
    path = Path(path)
    if not path.exists():
        raise SheetError(f"{path} is missing: run make layout")
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\nprint(box.width(), box.height())\n")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    done = subprocess.run([python, "-c", script, str(path)], capture_output=True, text=True)
    try:
        width, height = (float(word) for word in done.stdout.split())
    except ValueError:
        raise SheetError(f"reading {path.name} with klayout failed: {done.stderr.strip()[-200:]}") from None
    return width, height


def inl_curves(folders):
    """Codes, currents (A) and INL (LSB) of every idac run, one row a run."""
    currents, inl = [], []
    for folder in folders:
        try:
            points = np.abs(np.asarray(idac_points((folder / "run.log").read_text(errors="replace"))))
            codes, profile = inl_profile(range(32), points)
        except (MeasureError, OSError) as error:
            raise SheetError(f"{folder}: {error}") from None
        currents.append(points)
        inl.append(profile)
    return codes, np.array(currents), np.array(inl)


# plots

def axes(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, panels = plt.subplots(rows, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    return figure_, panels


def save(figure_, title, name):
    """Writes the figure as name under doc/plots, or at name if it is a whole path."""
    figure_.suptitle(title, fontsize=9)
    figure_.tight_layout()
    path = PLOTS / name
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as plt
    plt.close(figure_)
    return path


def draw_frame(csv, title, name):
    """The electrode's current and voltage over a channel run, from its electrode.csv."""
    data = np.loadtxt(csv, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise SheetError(f"{csv}: expected time, current and voltage columns")
    # the file holds the current drawn from the electrode; plot the current into it
    time, current, volts = data[:, 0] * 1e6, -data[:, 1] * 1e3, data[:, 2]
    figure_, (top, bottom) = axes(2)
    top.plot(time, current, lw=0.8)
    top.set_ylabel("into electrode (mA)")
    bottom.plot(time, volts, lw=0.8, color="tab:red")
    bottom.set_ylabel("electrode (V)")
    bottom.set_xlabel("time (us)")
    for panel in (top, bottom):
        panel.grid(alpha=0.3)
    return save(figure_, title, name)


def plot_frame(spec, run):
    return draw_frame(spec / "channel" / "tt" / "electrode.csv",
                      f"One frame at tt, 1 mA and 20 us phases\nchannel bench, {EXTRACTED}, run {run}", "frame_tt.png")


def compliance(waves):
    """Electrode voltage, current error (%) and side inside each of comp's four phases."""
    time, into, volts = waves["time"], waves["i(vielec)"], waves["v(elec)"]
    try:
        edges = channel.phases(waves, 2)
    except MeasureError as error:
        raise SheetError(f"comp: {error}") from None
    traces = []
    for rise, fall in zip(edges[0::2], edges[1::2]):
        inside = (time > rise + 1e-6) & (time < fall - 0.2e-6)
        current = into[inside]
        traces.append((volts[inside], (np.abs(current) - channel.TARGET_A) / channel.TARGET_A * 100,
                       "anodic" if np.median(current) > 0 else "cathodic"))
    return traces


def plot_compliance(spec, run, vddh=5.0):
    traces = compliance(raw.read(spec / "comp" / "tt" / "main.raw"))
    figure_, panel = axes()
    for k, (volts, error, side) in enumerate(traces):
        order = traces[k - k % 2][2] + " first"
        panel.plot(volts, error, lw=1, ls="-" if side == "cathodic" else "--", label=f"{side}, {order}")
    for level in (-1, 1):
        panel.axhline(level, color="k", lw=0.8, ls=":")
    for end in (0.5, vddh - 0.7):
        panel.axvline(end, color="0.5", lw=0.8, ls=":")
    panel.set_xlabel("electrode voltage (V)")
    panel.set_ylabel("|current| - 1 mA (% of 1 mA)")
    panel.set_ylim(-1.2, 1.2)
    panel.grid(alpha=0.3)
    panel.legend(fontsize=8)
    return save(figure_, f"Output current across compliance at tt (limit 1 %)\ncomp bench, {EXTRACTED}, run {run}",
                "compliance_tt.png")


def plot_idac(spec, run):
    codes, currents, inl = inl_curves(samples(spec, "idac", "tt"))
    figure_, (top, bottom) = axes(2)
    for row in currents:
        top.plot(codes, row * 1e6, lw=0.8)
    top.set_ylabel("unit current (uA)")
    for row in inl:
        bottom.plot(codes, row, lw=0.8)
    for level in (-0.5, 0.5):
        bottom.axhline(level, color="k", lw=0.8, ls=":")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("trim code")
    for panel in (top, bottom):
        panel.grid(alpha=0.3)
    return save(figure_, f"Trim IDAC transfer and INL at tt, {len(currents)} mismatch seeds\n"
                         f"idac bench, schematic, run {run}", "idac_tt.png")


def plot_stab(spec, run):
    figure_, (top, bottom) = axes(2)
    colors = dict(zip(STAB_CASES, ["tab:blue", "tab:orange", "tab:green", "tab:red"]))
    for side, end in STAB_CASES:
        for cells in STAB_CELLS:
            try:
                freq, loop = loop_file(spec / "stab" / "tt" / f"stab_{side}_{end}_{cells}.txt")
                margin, _ = phase_margin_deg(freq, loop)
            except MeasureError as error:
                raise SheetError(f"stab/tt: {error}") from None
            style = dict(color=colors[side, end], lw=0.9, ls="-" if cells == 1 else "--")
            top.semilogx(freq, 20 * np.log10(np.abs(loop)), **style,
                         label=f"{STAB_WORDS[side]}, {STAB_WORDS[end]}, {cells} cell{'s' if cells > 1 else ''}: {margin:.1f} deg")
            bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), **style)
    top.axhline(0, color="k", lw=0.8, ls=":")
    bottom.axhline(-180 + 55, color="k", lw=0.8, ls=":")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-40, 100)
    bottom.set_ylim(-270, 10)
    for panel in (top, bottom):
        panel.grid(alpha=0.3)
    top.legend(fontsize=6, ncol=2)
    return save(figure_, f"Booster loop gain and phase at tt, phase margin in the legend (limit 55 deg)\n"
                         f"stab bench, {EXTRACTED}, run {run}", "stab_tt.png")


def pair_mismatch(spec):
    """{corner: (refreshed qmis_pct of each seed, mirror_qmis_pct of each seed)}."""
    found = {}
    for corner in CORNERS:
        folders = samples(spec, "pair", corner)
        found[corner] = ([one(folder / "command.log", "qmis_pct") for folder in folders],
                         [one(folder / "command.log", "mirror_qmis_pct") for folder in folders])
    return found


def corner_temps(limits=LIMITS):
    """{corner: temperature in C} of the sign-off corners."""
    with open(limits, "rb") as handle:
        corners = {corner["name"]: corner["temp"] for corner in tomllib.load(handle).get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise SheetError(f"{limits} has no corner {', '.join(missing)}")
    return {corner: corners[corner] for corner in CORNERS}


def mirror_nominal(folder, limits=LIMITS):
    """{corner: mirror_qmis_pct of the pair bench with nominal devices at the corner's own temperature},
    from the runs that make datasheet leaves in folder/CORNER."""
    return {corner: one(Path(folder) / corner / "spec" / "pair" / f"{corner}_temp_{float(temp):.1f}" / "command.log",
                        "mirror_qmis_pct")
            for corner, temp in corner_temps(limits).items()}


def mirror_added(pair, nominal):
    """{corner: each seed's mirror_qmis_pct less the nominal run's, in points}: what mismatch adds."""
    return {corner: [value - nominal[corner] for value in pair[corner][1]] for corner in CORNERS}


def plot_mirror(found, nominal, run):
    figure_, panel = axes()
    for k, corner in enumerate(CORNERS):
        refreshed, mirrors = found[corner]
        spread = np.linspace(-0.15, 0.15, len(refreshed))
        panel.semilogy(k + spread, refreshed, "o", ms=4, color="tab:blue", label="refreshed" if k == 0 else None)
        panel.semilogy(k + spread, mirrors, "s", ms=4, color="tab:red",
                       label="plain mirrors, copies taken deselected" if k == 0 else None)
        panel.hlines(nominal[corner], k - 0.25, k + 0.25, color="k", lw=1.2,
                     label="plain mirrors, nominal devices: the held gates' shift at select" if k == 0 else None)
    panel.axhline(3, color="k", lw=0.8, ls=":")
    panel.set_xticks(range(len(CORNERS)), CORNERS)
    panel.set_ylabel("charge mismatch at one cell (%)")
    panel.grid(alpha=0.3, which="both")
    panel.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, 0.70), framealpha=0.9)
    return save(figure_, f"One cell pair, refreshed and with plain mirrors, each mismatch seed (limit 3 %)\n"
                         f"pair bench, {EXTRACTED}, run {run}\n"
                         f"nominal bars: the pair bench run by make datasheet, each corner at its own temperature",
                "mirror.png")


def plot_droop(curves, run_label):
    figure_, panel = axes()
    for side, (hold, change) in curves.items():
        panel.plot(hold, change, marker="o", ms=4, lw=1, label=SIDES[side])
    panel.axvline(FRAME_HOLD_US, color="0.5", lw=0.8, ls=":")
    panel.text(FRAME_HOLD_US, panel.get_ylim()[1], " 307 us: first refresh to end of\n anodic phase at 100 us phases",
               fontsize=7, va="top")
    panel.set_xlabel("hold time (us)")
    panel.set_ylabel("held current change (% of 31.25 uA)")
    panel.grid(alpha=0.3)
    panel.legend(fontsize=8, loc="lower left")
    return save(figure_, f"Held current against hold time at tt and 85 C (limit 1 % at 307 us)\n{run_label}",
                "droop_85c.png")


def model_trains(spec):
    """{run folder name: (pulses, mV)} of every model run that wrote a train.csv."""
    return {folder.name: train(folder / "train.csv") for folder in sorted((spec / "model").glob("*"))
            if folder.is_dir()}


def plot_residual(trains, run):
    figure_, panel = axes()
    colors = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    labelled = set()
    for name, (pulses, volts) in trains.items():
        corner = run_corner(name)
        label = corner if corner not in labelled else None
        labelled.add(corner)
        panel.plot(pulses, volts, lw=0.7, color=colors.get(corner, "0.4"), label=label)
    panel.set_xlabel("pulse")
    panel.set_ylabel("electrode after the pulse (mV)")
    panel.grid(alpha=0.3)
    panel.legend(fontsize=8)
    return save(figure_, f"Residual electrode voltage over a train without discharge, each corner and seed\n"
                         f"model bench, real-number model, run {run}", "residual.png")


# tables

def fmt(values, digits=4):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def span(values, digits=3):
    return f"{min(values):.{digits}g} to {max(values):.{digits}g}"


KEY_ROWS = [
    ("charge mismatch, whole channel, 1 mA and 20 us phases", "qmis_channel_20us"),
    ("charge mismatch, model, 1 mA and 100 us phases, 20 seeds", "qmis_model_100us"),
    ("charge mismatch at one cell, with mismatch", "qmis_one_cell"),
    ("output current error, 0.5 V to vddh - 0.7 V", "compliance"),
    ("trim IDAC INL, with mismatch", "idac_inl"),
    ("held-current droop over 307 us at 85 C", "droop_85c"),
    ("booster phase margin", "booster_pm"),
    ("settling error when a sampling switch opens", "settle"),
    ("supply current between pulses", "idle_current"),
]


def key_table(spec, run):
    rows = {row["name"]: row for row in results.config_rows("signoff/runquil.toml")[0]}
    values = results.read_values(spec / "values.csv")
    lines = [f"Run {run}.", "", "| figure | typ (tt) | worst | limit |", "|---|---|---|---|"]
    for words, name in KEY_ROWS:
        row = rows[name]
        found = values.get(name, {})
        typical = f"{results.worst(found['tt'], row):.4g}" if "tt" in found else "not measured"
        worst = "not measured"
        if found:
            corner, value = worst_corner(found, row)
            worst = f"{value:.4g} ({corner})"
        lines.append(f"| {words} | {typical} | {worst} | {results.limit(row)} |")
    return lines


def worst_corner(found, row):
    """The corner that holds a row's worst value, and the value; the first such corner on a tie."""
    value = results.worst([value for corner in CORNERS for value in found.get(corner, [])], row)
    return next(corner for corner in CORNERS if value in found.get(corner, [])), value


def open_lines(reports, run):
    """The spec items that the sign-off did not pass in a run, in the words of its report."""
    unmet = []
    for path, prefix in reports:
        path = Path(path)
        if not path.exists():
            raise SheetError(f"{path} is missing")
        try:
            spec = json.loads(path.read_text())["checks"]["spec"]
            items = [(item["name"], item["status"], item["text"]) for item in spec["items"]]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise SheetError(f"{path}: no spec items ({error})") from None
        unmet += [f"  - {prefix}{name}: {text}" for name, status, text in items if status != "pass"]
    if not unmet:
        return [f"- Every row of run {run} was met."]
    return [f"- Rows that run {run} did not meet, as its sign-off reports them:", *unmet]


def corner_table(spec, narray, pair, nominal):
    lines = ["| figure | bench | tt | ss_cold | ff_hot | netlist |", "|---|---|---|---|---|---|"]

    def row(name, bench, cells, netlist=EXTRACTED):
        lines.append(f"| {name} | {bench} | {' | '.join(cells)} | {netlist} |")

    logs = {corner: spec / "channel" / corner / "command.log" for corner in CORNERS}
    row("cathodic, anodic mean current (mA)", "channel",
        [fmt([abs(one(log, "i_cat_ma")), abs(one(log, "i_ano_ma"))], 5) for log in logs.values()])
    row("charge mismatch, 1 mA, 20 us (%)", "channel", [fmt([one(log, "qmis_pct")]) for log in logs.values()])
    row("supply current between pulses (uA)", "channel", [fmt([one(log, "idle_ua")], 3) for log in logs.values()])
    row("current error across compliance: cathodic, anodic (cathodic first), anodic, cathodic (anodic first) (%)",
        "comp", [fmt(figure(spec / "comp" / corner / "command.log", "ierr_pct"), 3) for corner in CORNERS])
    for side in ("n", "p"):
        row(f"{STAB_WORDS[side]} phase margin, lowest of both ends and 1 or 32 cells (deg)", "stab",
            [fmt([min(one(spec / "stab" / corner / "post.log", f"pm_{side}_{end}_{cells}cell_deg")
                      for end in ("lo", "hi") for cells in STAB_CELLS)], 3) for corner in CORNERS])
    idac = {corner: inl_curves(samples(spec, "idac", corner)) for corner in CORNERS}
    row("IDAC INL, worst code of the worst seed (LSB)", "idac",
        [fmt([np.max(np.abs(idac[corner][2]))], 3) for corner in CORNERS], "schematic")
    row("IDAC current at code 15, range over seeds (uA)", "idac",
        [span(idac[corner][1][:, 15] * 1e6, 4) for corner in CORNERS], "schematic")
    row("one cell pair, refreshed, range over seeds (%)", "pair", [span(pair[corner][0]) for corner in CORNERS])
    row("one cell pair, plain mirrors with their copies taken deselected, range over seeds (%)", "pair",
        [span(pair[corner][1]) for corner in CORNERS])
    row("the same with nominal devices, run by make datasheet: the held gates' shift at select (%)", "pair",
        [fmt([nominal[corner]]) for corner in CORNERS])
    added = mirror_added(pair, nominal)
    row("the same, each seed less the nominal run: the plain mirrors' mismatch (points)", "pair",
        [f"{min(added[corner]):+.2f} to {max(added[corner]):+.2f}" for corner in CORNERS])
    row("droop over 307 us at 85 C: N_0, P_0 (%)", "pair",
        [fmt(figure(spec / "pair" / f"{corner}_temp_85" / "command.log", "droop_pct"), 3) for corner in CORNERS])
    row("droop over 307 us at 85 C: cells 0, 16, 31 (%)", "narray",
        [fmt(figure(narray / "narray" / f"{corner}_temp_85" / "run.log", "droop_pct"), 4) for corner in CORNERS],
        "extracted N array alone")
    row("settling error when the switch opens: P_0, N_0 (ppm)", "settle",
        [fmt(figure(spec / "settle" / corner / "command.log", "settle_ppm"), 3) for corner in CORNERS])
    row("charge at power-up: vddh first, vdd first (pC)", "startup",
        [fmt(figure(spec / "startup" / corner / "command.log", "charge_pc"), 3) for corner in CORNERS])
    return lines


def noise_table(log):
    names = ["gm_over_i", "sampled_uv", "sampled_ppm", "delivered_na", "delivered_ppm", "density_1k_pa",
             "density_100k_pa"]
    value = {name: one(log, name) for name in names}
    cell = value["sampled_ppm"]
    return [
        "| estimate (noise bench run by make datasheet, tt, 27 C, schematic N cell, nominal devices) | value |",
        "|---|---|",
        f"| gm/I of the memory device, from a 1 % step of the sampled current | {value['gm_over_i']:.3g} 1/V |",
        f"| noise on the hold node while sampling, 1 Hz to 10 GHz | {value['sampled_uv']:.3g} uV rms |",
        f"| the same against kT/C on 2 pF at 27 C ({KT_C_UV:.3g} uV) | {value['sampled_uv'] / KT_C_UV:.3g} |",
        f"| held current error it leaves at the switch's opening, one cell | {cell:.3g} ppm rms |",
        f"| the same for 32 cells, independent samples | {cell / math.sqrt(32):.3g} ppm rms |",
        f"| delivered current noise of one cell, 1 kHz to 1 MHz | {value['delivered_na']:.3g} nA rms "
        f"({value['delivered_ppm']:.3g} ppm of 31.25 uA) |",
        f"| the same for 32 cells at 1 mA, independent cells | {value['delivered_ppm'] / math.sqrt(32):.3g} ppm rms |",
        f"| delivered current noise density of one cell at 1 kHz and 100 kHz | {value['density_1k_pa']:.3g} and "
        f"{value['density_100k_pa']:.3g} pA/rtHz |",
    ]


def droop_table(curves):
    lines = ["| read | N cell 0: hold (us) | change (%) | P cell: hold (us) | change (%) |", "|---|---|---|---|---|"]
    (n_hold, n_change), (p_hold, p_change) = curves["n"], curves["p"]
    for k in range(min(n_hold.size, p_hold.size)):
        lines.append(f"| {k + 1} | {n_hold[k]:.4g} | {n_change[k]:+.4f} | {p_hold[k]:.4g} | {p_change[k]:+.4f} |")
    return lines


def run_corner(name):
    return next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), None)


def residual_lines(trains, run):
    if not trains:
        return [f"Run {run} holds no model runs, so the residual curve is not drawn."]
    lines = ["![Residual electrode voltage](plots/residual.png)", "",
             "| corner | model runs | pulses | residual after the last pulse, range over the runs (mV) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        found = [(pulses[-1], volts[-1]) for name, (pulses, volts) in trains.items() if run_corner(name) == corner]
        if found:
            last = [value for _, value in found]
            lines.append(f"| {corner} | {len(found)} | {min(count for count, _ in found)} | "
                         f"{min(last):.4g} to {max(last):.4g} |")
    return lines


def generate(run, name, droop_log=DROOP_LOG, noise_log=NOISE_LOG, gds=GDS, sheet=SHEET, pair_nominal=PAIR_NOMINAL):
    run = Path(run)
    spec, narray = run / "runquil" / "spec", run / "rq_narray" / "spec"
    for folder in (spec, narray):
        if not folder.is_dir():
            raise SheetError(f"{folder} is missing: the run folder must hold a sign-off's runquil and rq_narray runs")
    if not Path(droop_log).exists():
        raise SheetError(f"{droop_log} is missing: run the droop_curve bench (make datasheet does)")
    curves = droop_curve(Path(droop_log).read_text(errors="replace"))
    pair, nominal = pair_mismatch(spec), mirror_nominal(pair_nominal)
    trains = model_trains(spec)

    plot_frame(spec, name)
    plot_compliance(spec, name)
    plot_idac(spec, name)
    plot_stab(spec, name)
    plot_mirror(pair, nominal, name)
    plot_droop(curves, "droop_curve bench run by make datasheet, N cell on the extracted array, P cell schematic, nominal")
    if trains:
        plot_residual(trains, name)
    else:
        (PLOTS / "residual.png").unlink(missing_ok=True)

    width, height = gds_size_um(gds)
    blocks = {
        "key": key_table(spec, name),
        "run": [f"Run {name}."],
        "results": results.table([("signoff/runquil.toml", spec / "values.csv", None, ""),
                                  ("signoff/rq_narray.toml", narray / "values.csv", "extracted N array alone",
                                   "rq_narray: ")]),
        "figures": corner_table(spec, narray, pair, nominal),
        "droop": ["droop_curve bench run by make datasheet beside run " + name + ".", "", *droop_table(curves)],
        "noise": noise_table(noise_log),
        "area": ["| block | width | height | area |", "|---|---|---|---|",
                 f"| drawn N array (32 cells and two dummies) | {width:.4g} um | {height:.4g} um | "
                 f"{width * height / 1e6:.4f} mm2 |"],
        "residual": residual_lines(trains, name),
        "open": open_lines([(run / "runquil" / "report.json", ""), (run / "rq_narray" / "report.json", "rq_narray: ")],
                           name),
    }
    for block, lines in blocks.items():
        results.write(sheet, lines, *marks(block))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m runquil.datasheet")
    parser.add_argument("run", help="folder of a sign-off's runs (build/signoff)")
    parser.add_argument("name", help="the run's name, as the datasheet gives it")
    parser.add_argument("--droop", default=DROOP_LOG, help="run.log of the droop_curve bench")
    parser.add_argument("--noise", default=NOISE_LOG, help="run.log of the noise bench")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--pair-nominal", default=PAIR_NOMINAL,
                        help="folder of the pair bench's nominal runs, one sub-folder a corner")
    args = parser.parse_args(argv)
    if not args.name.strip():
        raise SystemExit("error: the run needs a name")
    try:
        generate(args.run, args.name, args.droop, args.noise, args.gds, pair_nominal=args.pair_nominal)
    except (SheetError, results.ResultsError, raw.RawError, OSError, KeyError) as error:
        raise SystemExit(f"error: {error}") from None
    print(f"wrote {SHEET.relative_to(ROOT)} and its plots in {PLOTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
