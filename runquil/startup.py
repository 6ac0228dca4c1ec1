"""Start-up bench: the whole channel powered up in each supply order with reset held low.

Each order is its own transient. The charge that reaches the electrode before
rst_n is released (both directions summed), and the devices that leave their rating at any instant, are
printed for both orders.
"""

import numpy as np

from . import channel, deck, netlist, overstress, raw
from .measure import MeasureError, charge

# start of each supply's ramp, in us
ORDERS = {"vddh_first": {"vddh": 0.0, "vdd": 10.0}, "vdd_first": {"vdd": 0.0, "vddh": 10.0}}
RAMP_US = 2.0
RELEASE_US = 20.0
STOP_US = 22.0

# Lines that are high in reset leave the sequencer at the core supply's level.
# The bridges drive a fixed level, so in this bench those two go through an
# inverter pair on the vdd rail, which is dead while vdd is down.
RESET_HIGH = ("dump_en", "dis")
DRIVER = [
    ".subckt startup_driver in out vdd vss",
    "xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
    "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
    "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ".ends startup_driver",
]


def ramp(start_us, level):
    held = f"{start_us}u 0 " if start_us > 0 else ""
    return f"pwl(0 0 {held}{start_us + RAMP_US}u {level})"


def supplies(order):
    at = ORDERS[order]
    return [
        f"* supplies, {order.replace('_', ' ')}",
        f"vdd vdd 0 {ramp(at['vdd'], '{vdd}')}",
        f"vddh vddh 0 {ramp(at['vddh'], '{vddh}')}",
        f"vmid vmid 0 {ramp(at['vddh'], '{vddh/2}')}",
        "* the reference comes with vddh, so in the first order it meets an unpowered core",
        f"vref_sup ref_sup 0 {ramp(at['vddh'], '{vddh}')}",
        f"iref ref_sup ibias {ramp(at['vddh'], '5u')}",
    ]


def sequencer(folder, vdd):
    """The channel deck's sequencer lines, with reset held until RELEASE_US and no trig."""
    never = [STOP_US + 10]
    lines = [line for line in channel.sequencer(folder, vdd, never, STOP_US) if not line.startswith(("vrst", "vtrig"))]
    lines += [f"vrst s_rst_n 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.002}u {{vdd}})", "vtrig s_trig 0 0"]
    bridge = folder / "rq_seq_bridge.spice"
    text = bridge.read_text()
    for name in RESET_HIGH:
        resistor = f"r{name} b_{name} {name} {channel.DRIVE_OHMS}"
        if resistor not in text:
            raise MeasureError(f"the bridge has no line {resistor!r}")
        text = text.replace(resistor, f"xdrv_{name} b_{name} {name} vdd 0 startup_driver")
    bridge.write_text(text + "\n".join(DRIVER) + "\n")
    return lines


def build(env, order):
    subcircuits = netlist.read([env["cells"], deck.ROOT / "cells" / "rq_channel.spice"], top="rq_channel")
    devices = netlist.flatten(subcircuits, "rq_channel", "", [])
    lines = deck.head(f"* whole channel powered up, {order.replace('_', ' ')}", env["header"], env["cells"],
                      env["vddh"])
    lines = [line for line in lines if not line.startswith(("* supplies", "vdd ", "vddh ", "vmid ", "vref_sup ", "iref "))]
    lines.insert(2, channel.OPTIONS)
    lines += [*supplies(order), "", *sequencer(env["folder"], env["vdd"]), "", *deck.electrode()]
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"} | {"elec", "vdd"})
    lines += ["", ".control", "set filetype=binary", f"tran 100n {STOP_US}u", "rusage all",
              f"write {order}.raw i(vielec) " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    return devices, lines


def figures(waves, devices):
    if "i(vielec)" not in waves or "time" not in waves:
        raise MeasureError("the run lacks the electrode current")
    time = waves["time"]
    into = -waves["i(vielec)"]
    voltages = {name[2:-1]: values for name, values in waves.items() if name.startswith("v(")}
    findings = overstress.scan(devices, time, voltages)
    return {"charge_pc": charge(time, np.abs(into), 0.0, RELEASE_US * 1e-6) * 1e12,
            "overstress": len(findings)}, findings


def main():
    env = deck.environment()
    results = {}
    try:
        for order in ORDERS:
            devices, lines = build(env, order)
            results[order] = figures(deck.simulate(env["folder"], order, lines, env["corner"]), devices)
    except (MeasureError, netlist.NetlistError, overstress.OverstressError, raw.RawError) as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
    for order, (_, findings) in results.items():
        for finding in findings[:20]:
            print(f"overstressed ({order}): {finding.device} {finding.model} {finding.terminals} "
                  f"{finding.volts:.3f} V (rating {finding.rating} V) at {finding.time * 1e6:.3f} us")
    for name in ("charge_pc", "overstress"):
        for order, (found, _) in results.items():
            print(f"{name} = {found[name]:.6g}")
            print(f"{name}_{order} = {found[name]:.6g}")


if __name__ == "__main__":
    main()
