"""Whole-channel benches: the channel with its sequencer in d_cosim.

`channel` runs one frame into the 1 kohm and 1 uF electrode. `comp` runs two
frames back to back, cathodic first and then anodic first, and sweeps the
electrode from 0.5 V to vddh - 0.7 V with a source in each phase. Its ierr_pct
values come in the order of the phases: cathodic and anodic of the first frame,
then anodic and cathodic of the second. Both benches scan every device for
overstress over the whole run.
"""

import sys

import numpy as np

from . import deck, gen, model, netlist, overstress, raw
from .measure import MeasureError, amplitude_error_pct, charge, mismatch_pct

CELLS = 32
PHASE_US = 20
GAP_US = 2
DIS_US = 3
TRIM = 15
TARGET_A = 1e-3
DRIVE_OHMS = "1.2k"
FRAME_START_US = deck.POWER_UP_S * 1e6   # the clock edge that takes trig
IDLE_US = 4.0
IDLE_SLOTS = 3                           # between comp's two frames


# A relative tolerance of 1e-3, not the configuration's 1e-4, and xtrtol=7, which
# undoes the trtol of 1 that the XSPICE bridges impose, cut a frame from about 1,010 s
# to 590 s at tt; against trtol=1 they move qmis_pct by 0.03 points and each phase's
# current by 0.02%, where the rows are held to 1% and 5%. The default gmin of 1e-12 S
# leaked about 3 pA into each P hold gate and took 0.15% off the anodic phase, so gmin
# is lowered as in the pair bench, with rshunt keeping every node defined.
OPTIONS = ".option reltol=1e-3 xtrtol=7 gmin=1e-15 rshunt=1e15"


def slots_us(start=FRAME_START_US):
    """Start of each part of a frame that trig starts at start, in us from t = 0."""
    settle = start + 96
    first = settle + 1
    gap = first + PHASE_US
    second = gap + GAP_US
    tail = second + PHASE_US
    return {"settle": settle, "first": first, "gap": gap, "second": second, "tail": tail,
            "discharge": tail + 1, "end": tail + 1 + DIS_US}


def frame_starts(mode):
    """The clock edges that take trig: one frame, or comp's two."""
    if mode == "channel":
        return [FRAME_START_US]
    return [FRAME_START_US, slots_us()["end"] + IDLE_SLOTS]


def pin_sources(vdd, starts):
    """Pins for each frame; the second frame's pins change in the idle slots before its trig."""
    settings = {"n_cat": (5, CELLS - 1), "n_ano": (5, CELLS - 1), "t_phase": (8, PHASE_US), "t_gap": (8, GAP_US),
                "t_dis": (8, DIS_US), "trim": (5, TRIM), "dis_en": (1, 1)}
    lines = []
    for name, (width, value) in settings.items():
        bits = [f"{name}{i}" for i in range(width)] if width > 1 else [name]
        for i, bit in enumerate(bits):
            lines.append(f"v{bit} s_{bit} 0 {vdd if (value >> i) & 1 else 0}")
            lines.append(f"r{bit} s_{bit} {bit} {DRIVE_OHMS}")

    # cathodic first, then anodic first
    points = ["0 {vdd}"]
    for start in starts[1:]:
        points += [f"{start - 2}u {{vdd}}", f"{start - 1.998}u 0"]
    lines.append(f"vcat_first s_cat_first 0 pwl({' '.join(points)})")
    lines.append(f"rcat_first s_cat_first cat_first {DRIVE_OHMS}")
    return lines


def sequencer(folder, vdd, starts, stop_us):
    """rq_seq in d_cosim with its bridges, its clock until stop_us, reset, trig and pins."""
    vvp = deck.ROOT / "build" / "rtl" / "rq_seq.vvp"
    if not vvp.exists():
        raise MeasureError(f"{vvp} is missing: run make rtl")
    # ngspice lowers the case of sim_args, so the compiled sequencer is linked into the run's folder
    link = folder / "rq_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    bridge = (deck.ROOT / "sim" / "rq_seq_bridge.spice").read_text().replace("$ROOT/build/rtl/rq_seq.vvp", "./rq_seq.vvp")
    (folder / "rq_seq_bridge.spice").write_text(bridge)
    gen.write_clock(folder, stop_us * 1e-6)
    pulses = " ".join(f"{start - 0.3}u 0 {start - 0.298}u {{vdd}} {start + 0.7}u {{vdd}} {start + 0.702}u 0" for start in starts)
    return [
        ".include rq_seq_bridge.spice",
        "* reset and trig through a driver; each trig is taken at the clock edge at its frame's start",
        f"vrst s_rst_n 0 pwl(0 0 {starts[0] - 1.8}u 0 {starts[0] - 1.798}u {{vdd}})",
        f"rrst s_rst_n rst_n {DRIVE_OHMS}",
        f"vtrig s_trig 0 pwl(0 0 {pulses})",
        f"rtrig s_trig trig {DRIVE_OHMS}",
        *pin_sources(vdd, starts),
    ]


def sweep(vddh, starts):
    """A source that ramps elec across compliance in each phase of each frame."""
    low, high = 0.5, vddh - 0.7
    # the source rises with vmid: held at vddh/2 from t = 0, it forward-biased the output
    # stage's junctions while the supplies were still at zero
    points = [(0, 0), (float(deck.RAMP.rstrip("u")), vddh / 2)]
    for phase in [slots_us(frame)[name] for frame in starts for name in ("first", "second")]:
        points += [(phase - 0.5, vddh / 2), (phase - 0.1, low), (phase + PHASE_US, high), (phase + PHASE_US + 0.5, vddh / 2)]
    text = " ".join(f"{when}u {volts:.4g}" for when, volts in points)
    return ["* electrode swept by a source", "vielec elec elec_r 0", f"vsweep elec_r 0 pwl({text})"]


def build(env, mode):
    subcircuits = netlist.read([env["cells"], deck.ROOT / "cells" / "rq_channel.spice"], top="rq_channel")
    devices = netlist.flatten(subcircuits, "rq_channel", "", [])
    starts = frame_starts(mode)
    stop = slots_us(starts[-1])["end"] + IDLE_US
    lines = deck.head(f"* whole channel, {CELLS} cells, {PHASE_US} us phases, {mode}", env["header"], env["cells"], env["vddh"])
    lines.insert(2, OPTIONS)
    lines += ["", *sequencer(env["folder"], env["vdd"], starts, stop), ""]
    lines += deck.electrode() if mode == "channel" else sweep(env["vddh"], starts)
    probes = ["elec", "out_en", "vdd"]
    writes = ["write main.raw i(vielec) i(vdd) i(vddh) " + " ".join(f"v({node})" for node in probes)]
    nodes = sorted({node for device in devices for node in device.nodes if node not in ("0", *probes)})
    writes.append("write nodes.raw " + " ".join(f"v({node})" for node in nodes))
    lines += ["", ".control", "set filetype=binary", f"tran 200n {stop}u", "rusage all", *writes, deck.probe_write("main"), ".endc", ".end"]
    return devices, lines


def phases(waves, frames=1):
    """Times at which out_en closes and opens the output, two phases a frame."""
    time = waves["time"]
    high = waves["v(out_en)"] > 0.5 * float(np.max(waves["v(vdd)"]))
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if edges.size != 4 * frames or high[0]:
        raise MeasureError(f"out_en should close the output twice in each of {frames} frames; it changed {edges.size} times")
    return time[edges]


def overstress_count(waves, nodes, devices):
    voltages = {name[2:-1]: values for name, values in {**nodes, **waves}.items() if name.startswith("v(")}
    if nodes["time"].shape != waves["time"].shape or np.any(nodes["time"] != waves["time"]):
        raise MeasureError("the node and probe files have different time axes")
    return overstress.scan(devices, nodes["time"], voltages)


def channel_figures(waves, nodes=None, devices=None):
    time = waves["time"]
    into = -waves["i(vielec)"]
    rise1, fall1, rise2, fall2 = phases(waves)
    middle = 0.5 * (fall1 + rise2)
    q_first = charge(time, into, rise1 - 0.5e-6, middle)
    q_second = charge(time, into, middle, fall2 + 0.5e-6)
    means = [q_first / (fall1 - rise1), q_second / (fall2 - rise2)]
    found = {
        "amp_err_pct": amplitude_error_pct(means, TARGET_A),
        "qmis_pct": mismatch_pct(q_first, q_second),
        "i_cat_ma": means[0] * 1e3, "i_ano_ma": means[1] * 1e3,
        "q_cat_nc": q_first * 1e9, "q_ano_nc": q_second * 1e9,
    }
    supply = np.abs(waves["i(vdd)"]) + np.abs(waves["i(vddh)"])
    found["idle_ua"] = charge(time, supply, time[-1] - 3e-6, time[-1]) / 3e-6 * 1e6
    findings = []
    if nodes is not None:
        findings = overstress_count(waves, nodes, devices)
        found["overstress"] = len(findings)
    return found, findings


def comp_figures(waves, frames=2, nodes=None, devices=None):
    """ierr_pct of every phase in the order of the run, and the overstress count."""
    time = waves["time"]
    into = -waves["i(vielec)"]
    found = {"ierr_pct": []}
    for rise, fall in zip(*[iter(phases(waves, frames))] * 2):
        inside = (time > rise + 1e-6) & (time < fall - 0.2e-6)
        if inside.sum() < 10:
            raise MeasureError("too few points inside a phase")
        found["ierr_pct"].append(float(np.max(np.abs(np.abs(into[inside]) - TARGET_A))) / TARGET_A * 100)
    findings = []
    if nodes is not None:
        findings = overstress_count(waves, nodes, devices)
        found["overstress"] = len(findings)
    return found, findings


def main(argv):
    mode = argv[0] if argv else "channel"
    if mode not in ("channel", "comp"):
        raise SystemExit("usage: python3 -m runquil.channel [channel|comp]")
    env = deck.environment()
    try:
        devices, lines = build(env, mode)
        waves = deck.simulate(env["folder"], "main", lines, env["corner"])
        nodes = raw.read(env["folder"] / "nodes.raw")
        if mode == "channel":
            found, findings = channel_figures(waves, nodes, devices)
            # the model at the frame's own pins, its parameters from the pair deck at this corner
            pins = {"n_cat": CELLS - 1, "n_ano": CELLS - 1, "t_phase": PHASE_US, "t_gap": GAP_US,
                    "t_dis": DIS_US, "dis_en": 1, "cat_first": 1, "trim": TRIM}
            agree, modelled, measured = model.agreement(env, pins, found["q_cat_nc"], found["q_ano_nc"])
            found.update(agree_pp=agree, model_qmis_signed_pct=modelled, qmis_signed_pct=measured)
        else:
            found, findings = comp_figures(waves, len(frame_starts(mode)), nodes, devices)
    except (MeasureError, netlist.NetlistError, overstress.OverstressError, raw.RawError) as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
    for finding in findings[:20]:
        print(f"overstressed: {finding.device} {finding.model} {finding.terminals} {finding.volts:.3f} V "
              f"(rating {finding.rating} V) at {finding.time * 1e6:.3f} us for {finding.duration * 1e9:.1f} ns")
    for name, value in found.items():
        for one in (value if isinstance(value, list) else [value]):
            print(f"{name} = {one:.6g}")
    if mode == "channel":
        keep = np.arange(0, waves["time"].size, max(1, waves["time"].size // 5000))
        np.savetxt(env["folder"] / "electrode.csv",
                   np.column_stack([waves["time"][keep], -waves["i(vielec)"][keep], waves["v(elec)"][keep]]),
                   delimiter=",", header="time_s,i_elec_a,v_elec_v", comments="")


if __name__ == "__main__":
    main(sys.argv[1:])
