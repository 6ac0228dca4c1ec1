"""The pair bench: IDAC to P_0, T and N_0 through the real output stage, and its
settling deck.

Every experiment of a deck runs in one transient, so its figures come from one
mismatch draw. A read runs the cell's path into the dump, or into the electrode, for two
slots and averages the current over the second half of the second slot.
"""

import re
import sys
from pathlib import Path

from . import deck
from .measure import MeasureError, charge, droop_pct, mismatch_pct
from .netlist import KIT_DEVICE as KIT
from .schedule import slot, sources, times

PHASE_SLOTS = 100
TRIM = 15
GAP_SLOTS = 10
LONG = 4e-6
HOLD_S = 307e-6
COMPLIANCE_LOW = 0.5
COMPLIANCE_HEADROOM = 0.7

# ngspice's default gmin of 1e-12 S leaks about 1 pA from each hold node, which reads
# as 0.1% of droop over the frame; rshunt keeps the operating point defined without it.
# The large maximum step lets the holds and phases, where nothing switches, pass in a
# few steps. The relative tolerance is the whole-channel decks' 1e-3, not the
# configuration's 1e-4: against a run at 1e-5 it moved the held currents by at most
# 0.035%, qmis_pct by 0.026 points and droop_pct by 0.016 points (ff_hot at 85 C, the
# worst of tt, tt with mismatch and ff_hot), and it halves the Newton iterations.
OPTIONS = ".option reltol=1e-3 gmin=1e-15 rshunt=1e15"
MAX_STEP = 5e-6
MEASURED = ["i(vmid)", "i(vielec)", "i(vidac)", "v(nout)", "v(elec)"]

# A settling error is read to a few ppm, a few attocoulombs on a 2 pF hold, and
# ngspice's default chgtol of 10 fC leaves the switches' channel charge out of the
# truncation test: at ss_cold the settling errors then read 537 and 455 ppm against 60
# and 60 in a run at reltol 1e-6 and chgtol 1e-18, and 64 and 75 at chgtol=1e-16. That
# doubles the run, so the settling windows have a short deck of their own.
SETTLE_OPTIONS = ".option gmin=1e-15 rshunt=1e15 chgtol=1e-16"


def p_refresh(cell, also=(), **extra):
    return slot("idac_on", "idac_en", "p_on", f"sel_p{cell}", "iso_p_en",
                sample=(f"smp_p{cell}", *also), **extra)


def n_refresh(cell, also=(), **extra):
    return slot("idac_on", "p_on", "sel_p32", "n_on", f"sel_n{cell}", "iso_n_en",
                sample=(f"smp_n{cell}", *also), **extra)


def path(side):
    return ("n_on", "sel_n0") if side == "n" else ("p_on", "sel_p0")


def read(side, mark, idac=False):
    on = ("idac_on",) if idac else ()
    return [slot(*path(side), "dump_en", *on), slot(*path(side), "dump_en", *on, mark=mark)]


def dump(side, count, mark=""):
    """The path on the dump for count slots, the first one marked; the lines stay the same,
    so nothing switches between them."""
    return [slot(*path(side), "dump_en", mark=mark)] + [slot(*path(side), "dump_en")] * (count - 1)


def compliance(side, mark):
    """The cell into the electrode, which the bench has moved to its end of compliance."""
    return [slot(*path(side), "out_en"), slot(*path(side), "out_en", mark=mark)]


LONG_WINDOW = dict(length=LONG, sample_length=LONG - 0.5e-6)


def schedule():
    """Every change of the lines costs 100 to 250 timepoints, so each path stays on the dump
    from its read to its next use, and the early reads run with the IDAC off, as the late
    ones do, so that the two reads of a hold differ only by the hold."""
    idle = slot()
    slots = [idle] * int(round(deck.POWER_UP_S / 1e-6))

    # plain mirrors: P_0 copies T's gate, N_0 copies N_1's
    slots += [p_refresh(32, also=("smp_p0",), **LONG_WINDOW), n_refresh(1, also=("smp_n0",), **LONG_WINDOW)]
    slots += read("n", "n_mirror") + read("p", "p_mirror")

    # the frame, one cell a side: P_0 first, then T and N_0 30 us later, as in a frame
    slots += [p_refresh(0, mark="p_sample")] + read("p", "p_early") + dump("p", 29)
    slots += [p_refresh(32, mark="t_sample"), n_refresh(0, mark="n_sample")] + read("n", "n_early") + dump("n", 61)
    slots += [slot("n_on", "sel_n0", "out_en", mark="cat" if k == 0 else "") for k in range(PHASE_SLOTS)]
    # the gap: P_0 on the dump as N_0 leaves the electrode; charge is split at its middle
    slots += dump("p", GAP_SLOTS, mark="gap")
    slots += [slot("p_on", "sel_p0", "out_en", mark="ano" if k == 0 else "") for k in range(PHASE_SLOTS)]
    slots += dump("p", 1, mark="tail") + read("p", "p_late")
    slots += compliance("p", "p_comp")

    # N_0 late read, HOLD_S after its switch opened. P_0 stays on the dump until then and
    # the run ends with the N compliance read, since nothing after these reads is measured.
    starts = times(slots)[0]
    found = {one.mark: start for start, one in zip(starts, slots) if one.mark}
    n_open = found["n_sample"] + 0.5e-6
    wait = int(round((n_open + HOLD_S - 1e-6 - times(slots)[1]) / 1e-6))
    slots += dump("p", max(wait, 1))
    return slots + read("n", "n_late") + compliance("n", "n_comp")


def settle_schedule():
    """P_0 and N_0 sampled in long windows and in the frame's 500 ns, each read at the
    same delay after its switch opens. Each path starts from its clamp, as in a frame:
    P_0 after an idle slot with nout on the dump, N_0 after T's slot."""
    parked = slot("dump_en")
    slots = [slot()] * int(round(deck.POWER_UP_S / 1e-6))
    for window, suffix in ((LONG_WINDOW, "long"), ({}, "short")):
        slots += [parked, p_refresh(0, **window)] + read("p", f"p_{suffix}", idac=True)
        slots += [p_refresh(32, **window), n_refresh(0, **window)] + read("n", f"n_{suffix}", idac=True)
    return slots + [parked]


def marks(slots):
    starts, end = times(slots)
    return {one.mark: (start, one.length, one.sample_length) for start, one in zip(starts, slots) if one.mark}, end


def shift_source(slots, vddh):
    """The electrode's return, stepped so that elec sits near each cell's end of compliance in its read.

    It moves while the out gate is open, in the first slot of the dump read before, and back
    once the path is on the dump again, or stays there if the run ends first.
    """
    found, end = marks(slots)
    points = [(0.0, 0.0)]
    for mark, target in (("p_comp", vddh - COMPLIANCE_HEADROOM), ("n_comp", COMPLIANCE_LOW)):
        start = found[mark][0] - 1e-6
        step = target - vddh / 2
        points += [(start - 1.6e-6, 0.0), (start - 1.5e-6, step), (start + 2.5e-6, step), (start + 2.6e-6, 0.0)]
    points = [(when, volts) for when, volts in points if when < end]
    points.append((end, points[-1][1]))
    text = " ".join(f"{when:.9g} {volts:.6g}" for when, volts in points)
    return ["* electrode: 1 kohm and 1 uF, its return stepped for the compliance reads",
            "vielec elec elec_r 0", "relec elec_r elec_c 1k", "celec elec_c elec_ret 1u",
            f"vshift elec_ret vmid pwl({text})"]


def idle_cores(cells, count):
    """rq_pcore as one subcircuit whose every element stands for count copies.

    The multiplier sits on the kit devices, not on an instance of rq_pcore: the
    netlist that signoff writes defines rq_pcore twice (once for itself, once
    under rq_pcell), and ngspice then mis-reads the instances after an
    m=31 on rq_pcore ("Too few parameters for subcircuit type rq_booster_n").
    """
    body, ports, inside = [], None, False
    lines = []
    for line in Path(cells).read_text().split("\n"):
        line = re.sub(r"\s[$;].*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "rq_pcore" and ports is None:
            ports, inside = words[2:], True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside:
            master = [word for word in words if "=" not in word][-1]
            if words[0][0].lower() == "x" and not KIT.fullmatch(master):
                raise MeasureError(f"rq_pcore holds {words[0]}, which is not a kit device")
            body.append(" ".join(words) + f" m={count}")
    if not body:
        raise MeasureError(f"{cells} defines no rq_pcore")
    return [f".subckt pair_idle_cores {' '.join(ports)}", *body, ".ends pair_idle_cores"]


def cut_top(folder, cells):
    """The channel with its P array cut down and the IDAC's current brought out.

    P_0 and T keep their shifters. The other 31 cells are one core whose every
    device is 31 in parallel, its vddh-level controls held off: they share one
    mismatch draw, which no figure reads, and the run costs a quarter less. A
    zero-volt source in series with the IDAC's output reads the current that
    the cells sample.
    """
    kept, skipping = [], False
    for line in (deck.ROOT / "cells" / "rq_channel.spice").read_text().split("\n"):
        if line.startswith("xparr "):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.startswith("xidac nout "):
            line = line.replace("xidac nout ", "xidac idac_out ", 1)
            kept.append("vidac nout idac_out 0")
        kept.append(line)
    if "vidac nout idac_out 0" not in kept:
        raise MeasureError("the channel's top level has no IDAC on nout")
    kept += ["* P array cut down for the pair bench",
             "xpc0 xp sbus_p sel_p0 smp_p0 vdd vddh 0 rq_pcell",
             "xpc32 xp sbus_p sel_p32 smp_p32 vdd vddh 0 rq_pcell",
             *idle_cores(cells, 31),
             "xpc1 xp sbus_p vddh vddh 0 vddh 0 pair_idle_cores",
             "cpa_xp xp 0 250f", "cpa_sbus sbus_p 0 200f", ""]
    path = folder / "pair_top.spice"
    path.write_text("\n".join(kept))
    return path


def average(time, values, start, stop):
    return charge(time, values, start, stop) / (stop - start)


def readers(waves, slots):
    """The schedule's marks, the run's time and waves by role, and the two ways a deck is read:
    a wave averaged over the second half of a marked slot, and the IDAC's current over the
    last 100 ns before a marked sampling switch opens."""
    found, end = marks(slots)
    time = waves.get("time")
    need = {"dump": "i(vmid)", "into": "i(vielec)", "dac": "i(vidac)", "nout": "v(nout)", "elec": "v(elec)"}
    missing = [name for name in need.values() if name not in waves]
    if time is None or missing:
        raise MeasureError(f"the run lacks {', '.join(missing) or 'time'}")
    if time[-1] < end - 1e-9:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the schedule's end at {end:g} s")
    waves = {key: waves[name] for key, name in need.items()}

    def second_half(mark, wave):
        start, length, _ = found[mark]
        return average(time, waves[wave], start + length / 2 + 50e-9, start + length - 20e-9)

    def sampled(mark):
        start, _, window = found[mark]
        return abs(average(time, waves["dac"], start + window - 120e-9, start + window - 20e-9))

    return found, time, waves, second_half, sampled


def figures(waves, slots):
    """Figures of one run, each a list: the judged ones and the currents that a model extracts from."""
    found, time, waves, second_half, sampled = readers(waves, slots)
    held = {mark: abs(second_half(mark, "dump")) for mark in
            ("n_mirror", "p_mirror", "n_early", "p_early", "n_late", "p_late")}
    comp = {mark: abs(second_half(mark, "into")) for mark in ("p_comp", "n_comp")}
    middle = found["gap"][0] + GAP_SLOTS * 1e-6 / 2
    q_cat = charge(time, -waves["into"], found["cat"][0] - 0.5e-6, middle)
    q_ano = charge(time, -waves["into"], middle, found["tail"][0] + 0.5e-6)
    ua = 1e6
    return {
        "qmis_pct": [mismatch_pct(q_cat, q_ano)],
        "droop_pct": [droop_pct(held["n_early"], held["n_late"]), droop_pct(held["p_early"], held["p_late"])],
        "mirror_qmis_pct": [100 * abs(held["n_mirror"] - held["p_mirror"])
                            / (0.5 * (held["n_mirror"] + held["p_mirror"]))],
        "q_cat_nc": [q_cat * 1e9], "q_ano_nc": [q_ano * 1e9],
        "i_n0_ua": [held["n_early"] * ua], "i_p0_ua": [held["p_early"] * ua],
        "i_dac_p0_ua": [sampled("p_sample") * ua], "i_dac_t_ua": [sampled("t_sample") * ua],
        "i_p0_early_ua": [held["p_early"] * ua], "i_p0_late_ua": [held["p_late"] * ua],
        "i_n0_early_ua": [held["n_early"] * ua], "i_n0_late_ua": [held["n_late"] * ua],
        "v_p0_dump_v": [second_half("p_late", "nout")], "v_n0_dump_v": [second_half("n_late", "nout")],
        "i_p0_comp_ua": [comp["p_comp"] * ua], "v_p0_comp_v": [second_half("p_comp", "elec")],
        "i_n0_comp_ua": [comp["n_comp"] * ua], "v_n0_comp_v": [second_half("n_comp", "elec")],
    }


def settle_figures(waves, slots):
    """Settling error of P_0 and of N_0 in the frame's window, against a window seven times longer."""
    found, end = marks(slots)
    time, dump = waves.get("time"), waves.get("i(vmid)")
    if time is None or dump is None:
        raise MeasureError("the run lacks the dump current")
    if time[-1] < end - 1e-9:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the schedule's end at {end:g} s")

    def held(mark):
        start, length, _ = found[mark]
        return abs(average(time, dump, start + length / 2 + 50e-9, start + length - 20e-9))

    currents = {mark: held(mark) for mark in ("p_long", "p_short", "n_long", "n_short")}
    return {
        "settle_ppm": [1e6 * abs(currents[f"{side}_short"] - currents[f"{side}_long"]) / currents[f"{side}_long"]
                       for side in "pn"],
        "i_p0_long_ua": [currents["p_long"] * 1e6], "i_n0_long_ua": [currents["n_long"] * 1e6],
    }


def lines(env, slots, name="pair", options=OPTIONS, electrode=None):
    end = times(slots)[1]
    text = deck.head(f"* {name} bench: P_0, T and N_0 through the output stage", env["header"], env["cells"],
                     env["vddh"], top=cut_top(env["folder"], env["cells"]))
    text.insert(2, options)
    held = [f"trim_q{bit}" for bit in range(5) if TRIM >> bit & 1]
    text += ["", "* control lines from the bench", *sources(slots, env["vdd"], held=held), "",
             *(electrode if electrode is not None else shift_source(slots, env["vddh"])), "",
             ".control", "set filetype=binary", f"tran 200n {end:.9g} 0 {MAX_STEP:g}", "rusage all",
             f"write {name}.raw {' '.join(MEASURED)}", deck.probe_write(name), ".endc", ".end"]
    return text


def run(env, name="pair"):
    """Run the deck in env's folder and return its figures; another bench may call it."""
    slots = schedule()
    waves = deck.simulate(env["folder"], name, lines(env, slots, name), env["corner"])
    return figures(waves, slots)


def run_settle(env, name="settle"):
    slots = settle_schedule()
    text = lines(env, slots, name, SETTLE_OPTIONS, deck.electrode())
    return settle_figures(deck.simulate(env["folder"], name, text, env["corner"]), slots)


def main(argv):
    if argv not in ([], ["settle"]):
        raise SystemExit("usage: python3 -m runquil.pair [settle]")
    env = deck.environment()
    try:
        found = run_settle(env) if argv else run(env)
    except MeasureError as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
