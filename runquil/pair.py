"""The pair bench: IDAC to P_0, T and N_0 through the real output stage.

One transient holds every experiment, so every figure comes from one mismatch
draw: plain mirrors first (P_0 and N_0 copied, not refreshed), then a refresh
with sampling windows seven times longer, then a whole frame of one cell a side
at 100 us phases with early and late reads of the held currents. A read runs
the cell's path into the dump for two slots and averages the dump current in
the second half of the second slot.
"""

import numpy as np

from . import deck
from .measure import MeasureError, charge, droop_pct, mismatch_pct
from .schedule import slot, sources, times

PHASE_SLOTS = 100
TRIM = 15
GAP_SLOTS = 10
LONG = 4e-6


def p_refresh(cell, also=(), **extra):
    return slot("idac_on", "idac_en", "p_on", f"sel_p{cell}", "iso_p_en",
                sample=(f"smp_p{cell}", *also), **extra)


def n_refresh(cell, also=(), **extra):
    return slot("idac_on", "p_on", "sel_p32", "n_on", f"sel_n{cell}", "iso_n_en",
                sample=(f"smp_n{cell}", *also), **extra)


def read(side, mark, idac=True):
    path = ("n_on", "sel_n0") if side == "n" else ("p_on", "sel_p0")
    on = ("idac_on",) if idac else ()
    return [slot(*path, "dump_en", *on), slot(*path, "dump_en", *on, mark=mark)]


def schedule():
    idle = slot()
    waiting = slot("idac_on")
    slots = [idle] * int(round(deck.POWER_UP_S / 1e-6))

    # plain mirrors: P_0 copies T's gate, N_0 copies N_1's
    slots += [p_refresh(32, also=("smp_p0",)) for _ in range(3)]
    slots += [n_refresh(1, also=("smp_n0",)) for _ in range(3)]
    slots += read("n", "n_mirror") + read("p", "p_mirror")

    # long sampling windows, reads at the same delay after the switch opens
    long = dict(length=LONG, sample_length=LONG - 0.5e-6)
    slots += [p_refresh(0, **long)] + read("p", "p_long")
    slots += [p_refresh(32, **long), n_refresh(0, **long)] + read("n", "n_long")

    # the frame, one cell a side
    slots += [p_refresh(0, mark="frame")] + read("p", "p_early") + [waiting] * 29
    slots += [p_refresh(32), n_refresh(0)] + read("n", "n_early") + [waiting] * 60
    slots += [slot("n_on", "sel_n0", "dump_en")]
    slots += [slot("n_on", "sel_n0", "out_en", mark="cat" if k == 0 else "") for k in range(PHASE_SLOTS)]
    slots += [slot("n_on", "sel_n0", "dump_en", mark="gap")] + [slot("dump_en")] * (GAP_SLOTS - 2)
    slots += [slot("p_on", "sel_p0", "dump_en")]
    slots += [slot("p_on", "sel_p0", "out_en", mark="ano" if k == 0 else "") for k in range(PHASE_SLOTS)]
    slots += [slot("p_on", "sel_p0", "dump_en", mark="tail")] + read("p", "p_late", idac=False)

    # N_0 late read, 307 us after its switch opened
    frame_start = times(slots)[0][[one.mark for one in slots].index("frame")]
    n_open = frame_start + 33e-6 + 0.5e-6
    now = times(slots)[1]
    wait = int(round((n_open + 307e-6 - 1e-6 - now) / 1e-6))
    slots += [idle] * max(wait, 0) + read("n", "n_late", idac=False) + [idle]
    return slots


def cut_top(folder):
    """The channel with its P array cut down: P_0 and T keep their shifters, the
    other 31 cells are cores whose vddh-level controls are held off."""
    kept, skipping = [], False
    for line in (deck.ROOT / "cells" / "rq_channel.spice").read_text().split("\n"):
        if line.startswith("xparr "):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    kept += ["* P array cut down for the pair bench",
             "xpc0 xp sbus_p sel_p0 smp_p0 vdd vddh 0 rq_pcell",
             "xpc32 xp sbus_p sel_p32 smp_p32 vdd vddh 0 rq_pcell",
             *(f"xpc{cell} xp sbus_p vddh vddh 0 vddh 0 rq_pcore" for cell in range(1, 32)),
             "cpa_xp xp 0 250f", "cpa_sbus sbus_p 0 200f", ""]
    path = folder / "pair_top.spice"
    path.write_text("\n".join(kept))
    return path


def marks(slots):
    starts, end = times(slots)
    return {one.mark: (start, one.length) for start, one in zip(starts, slots) if one.mark}, end


def average(time, values, start, stop):
    return charge(time, values, start, stop) / (stop - start)


def figures(waves, slots):
    found, end = marks(slots)
    time = waves["time"]
    dump = waves.get("i(vmid)", waves.get("vmid#branch"))
    into = waves.get("i(vielec)", waves.get("vielec#branch"))
    if dump is None or into is None:
        raise MeasureError("the run lacks the dump or electrode current")

    def held(mark):
        start, length = found[mark]
        return abs(average(time, dump, start + length / 2 + 50e-9, start + length - 20e-9))

    currents = {mark: held(mark) for mark in ("n_mirror", "p_mirror", "n_long", "p_long", "n_early", "p_early",
                                                "n_late", "p_late")}
    middle = found["gap"][0] + GAP_SLOTS * 1e-6 / 2
    q_cat = charge(time, -into, found["cat"][0] - 0.5e-6, middle)
    q_ano = charge(time, -into, middle, found["tail"][0] + 0.5e-6)
    out = {
        "qmis_pct": [mismatch_pct(q_cat, q_ano)],
        "droop_pct": [droop_pct(currents["n_early"], currents["n_late"]), droop_pct(currents["p_early"], currents["p_late"])],
        "settle_ppm": [1e6 * abs(currents["p_early"] - currents["p_long"]) / currents["p_long"],
                       1e6 * abs(currents["n_early"] - currents["n_long"]) / currents["n_long"]],
        "mirror_qmis_pct": [100 * abs(currents["n_mirror"] - currents["p_mirror"])
                            / (0.5 * (currents["n_mirror"] + currents["p_mirror"]))],
        "q_cat_nc": [q_cat * 1e9], "q_ano_nc": [q_ano * 1e9],
        "i_n0_ua": [currents["n_early"] * 1e6], "i_p0_ua": [currents["p_early"] * 1e6],
    }
    return out


def main():
    env = deck.environment()
    slots = schedule()
    end = times(slots)[1]
    lines = deck.head("* pair bench: P_0, T and N_0 through the output stage", env["header"], env["cells"], env["vddh"],
                      top=cut_top(env["folder"]))
    # ngspice's default gmin of 1e-12 S leaks about 1 pA from each hold node, which reads
    # as 0.1% of droop over the frame; rshunt keeps the operating point defined without it.
    lines.insert(2, ".option gmin=1e-15 rshunt=1e15")
    lines += ["", "* control lines from the bench", *sources(slots, env["vdd"], held=[f"trim_q{bit}" for bit in range(5) if TRIM >> bit & 1]), "", *deck.electrode(), "",
              ".control", "set filetype=binary", f"tran 200n {end:.9g}", "rusage all", "write pair.raw i(vmid) i(vielec)", deck.probe_write("pair"), ".endc", ".end"]
    try:
        waves = deck.simulate(env["folder"], "pair", lines, env["corner"])
        found = figures(waves, slots)
    except MeasureError as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
