"""The whole-channel bench: one frame of the channel with its sequencer.

Runs from signoff as a command bench. It writes the deck into $SIGNOFF_DIR,
runs ngspice there, and prints the figures.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import netlist, overstress, raw
from .measure import MeasureError, amplitude_error_pct, charge, mismatch_pct

ROOT = Path(__file__).resolve().parent.parent

# frame settings
CELLS = 32
PHASE_US = 20
GAP_US = 5
DIS_US = 10
TRIM = 15
TARGET_A = 1e-3
TRIG_US = 2.0
IDLE_AFTER_US = 6.0
DRIVE_OHMS = "1.2k"


def frame_end_us(phase_us=PHASE_US, gap_us=GAP_US, dis_us=DIS_US):
    # trig is taken at the edge after TRIG_US; 96 refresh, settle, phases, gap, tail, discharge
    return TRIG_US + 1 + 96 + 1 + 2 * phase_us + gap_us + 1 + dis_us


def pin_sources(settings, vdd):
    """DC sources for the sequencer's pins, each through a driver's resistance."""
    lines = []
    for name, (width, value) in settings.items():
        bits = [f"{name}{i}" for i in range(width)] if width > 1 else [name]
        for i, bit in enumerate(bits):
            level = vdd if (value >> i) & 1 else 0
            lines.append(f"v{bit} s_{bit} 0 {level}")
            lines.append(f"r{bit} s_{bit} {bit} {DRIVE_OHMS}")
    return lines


def deck(folder, header, cells, vdd, vddh, phase_us=PHASE_US, cells_on=CELLS, save_all_devices=True):
    settings = {
        "n_cat": (5, cells_on - 1), "n_ano": (5, cells_on - 1), "t_phase": (8, phase_us), "t_gap": (8, GAP_US),
        "t_dis": (8, DIS_US), "trim": (5, TRIM), "dis_en": (1, 1), "cat_first": (1, 1),
    }
    stop = frame_end_us(phase_us) + IDLE_AFTER_US
    bridge = (ROOT / "sim" / "rq_seq_bridge.spice").read_text()
    vvp = ROOT / "build" / "rtl" / "rq_seq.vvp"
    if not vvp.exists():
        raise MeasureError(f"{vvp} is missing: run make rtl")
    link = folder / "rq_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    bridge = bridge.replace("$ROOT/build/rtl/rq_seq.vvp", "./rq_seq.vvp")
    (folder / "rq_seq_bridge.spice").write_text(bridge)

    from .gen import analog_lines, pin_names
    top_ports = ["elec", "vmid", "ibias", *analog_lines(), "vdd", "vddh", "0"]
    lines = [
        f"* whole channel, {cells_on} cells, {phase_us} us phases",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'cells' / 'rq_channel.spice'}",
        ".include rq_seq_bridge.spice",
        f".param vddh={vddh}",
        "",
        "* supplies; the reference current comes from its own supply",
        "vdd vdd 0 {vdd}",
        "vddh vddh 0 {vddh}",
        "vmid vmid 0 {vddh/2}",
        "vref_sup ref_sup 0 {vddh}",
        "iref ref_sup ibias 5u",
        "",
        "* clock, reset and trig through a driver",
        "vclk s_clk 0 pulse(0 {vdd} 0 2n 2n 498n 1u)",
        f"rclk s_clk clk {DRIVE_OHMS}",
        "cclk clk 0 5f",
        f"vrst s_rst_n 0 pwl(0 0 1.5u 0 1.502u {{vdd}})",
        f"rrst s_rst_n rst_n {DRIVE_OHMS}",
        f"vtrig s_trig 0 pwl(0 0 {TRIG_US}u 0 {TRIG_US + 0.002}u {{vdd}} {TRIG_US + 1}u {{vdd}} {TRIG_US + 1.002}u 0)",
        f"rtrig s_trig trig {DRIVE_OHMS}",
        *pin_sources(settings, vdd),
        "",
        "* sequencer and channel",
        "xseq " + " ".join(pin_names() + analog_lines() + ["vdd"]) + " rq_seq_bridge",
        "xchan " + " ".join(top_ports[:-1] + ["0"]) + " rq_channel",
        "",
        "* electrode: 1 kohm and 1 uF to vmid",
        "vielec elec elec_r 0",
        "relec elec_r elec_c 1k",
        "celec elec_c vmid 1u",
        "",
        f".tran 10n {stop}u",
    ]
    return lines, stop


def saved_nodes(devices):
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
    return nodes


def run(folder, header, cells, vdd, vddh, temp, corner):
    subcircuits = netlist.read([cells, ROOT / "cells" / "rq_channel.spice"])
    from .gen import analog_lines
    ports = ["elec", "vmid", "ibias", *analog_lines(), "vdd", "vddh", "0"]
    devices = netlist.flatten(subcircuits, "rq_channel", "xchan", ports)
    lines, stop = deck(folder, header, cells, vdd, vddh)
    nodes = saved_nodes(devices)
    probes = ["elec", "out_en", "vdd", "vddh"]
    lines += [".control", "set filetype=binary", "run",
              "write channel.raw time i(vielec) i(vdd) i(vddh) " + " ".join(f"v({n})" for n in probes),
              "write nodes.raw " + " ".join(f"v({n})" for n in nodes if n not in probes) if nodes else "",
              ".endc", ".end", ""]
    (folder / "channel.sp").write_text("\n".join(lines))
    with open(folder / "channel.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "channel.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Error" in text and "Timestep too small" in text:
        raise MeasureError(f"ngspice failed at {corner}; see {folder / 'channel.log'}")
    waves = raw.read(folder / "channel.raw")
    return devices, waves, raw.read(folder / "nodes.raw")


def figures(waves, nodes_raw=None, devices=None, phase_us=PHASE_US):
    time = waves["time"].real if np.iscomplexobj(waves["time"]) else waves["time"]
    current = -waves["i(vielec)"]  # into the electrode
    out_en = waves["v(out_en)"]
    vdd = float(np.max(waves["v(vdd)"]))
    high = out_en > vdd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if edges.size != 4:
        raise MeasureError(f"out_en should close the output twice in a frame, it changed {edges.size} times")
    rise1, fall1, rise2, fall2 = time[edges]
    middle = 0.5 * (fall1 + rise2)
    q_first = charge(time, current, rise1 - 0.5e-6, middle)
    q_second = charge(time, current, middle, min(fall2 + 0.5e-6, time[-1]))
    found = {
        "q_cat_nc": q_first * 1e9, "q_ano_nc": q_second * 1e9,
        "i_cat_ma": q_first / (fall1 - rise1) * 1e3, "i_ano_ma": q_second / (fall2 - rise2) * 1e3,
        "amp_err_pct": amplitude_error_pct([q_first / (fall1 - rise1), q_second / (fall2 - rise2)], TARGET_A),
        "qmis_pct": mismatch_pct(q_first, q_second),
    }
    idle = (time > time[-1] - 3e-6)
    supply = np.abs(waves["i(vdd)"]) + np.abs(waves["i(vddh)"])
    found["idle_ua"] = float(np.mean(supply[idle])) * 1e6
    if nodes_raw is not None and devices is not None:
        voltages = {name[2:-1]: values for name, values in nodes_raw.items() if name.startswith("v(")}
        voltages.update({name[2:-1]: values for name, values in waves.items() if name.startswith("v(")})
        findings = overstress.scan(devices, nodes_raw["time"], voltages)
        found["overstress"] = len(findings)
        found["_findings"] = findings
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vddh = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"])
        temp, corner = os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: this bench runs under signoff")
    try:
        devices, waves, nodes_raw = run(folder, header, cells, vdd, vddh, temp, corner)
        found = figures(waves, nodes_raw, devices)
    except (MeasureError, netlist.NetlistError, overstress.OverstressError, raw.RawError) as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
    for finding in found.pop("_findings", [])[:20]:
        print(f"overstressed: {finding.device} ({finding.model}) {finding.terminals} {finding.volts:.3f} V "
              f"against {finding.rating} V at {finding.time * 1e6:.3f} us")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    keep = (waves["time"] > 0)
    step = max(1, int(keep.sum() // 4000))
    np.savetxt(folder / "electrode.csv", np.column_stack([waves["time"][keep][::step], -waves["i(vielec)"][keep][::step],
                                                          waves["v(elec)"][keep][::step]]),
               delimiter=",", header="time_s,i_elec_a,v_elec_v", comments="")


if __name__ == "__main__":
    main()
