"""The model bench: its cut of the calibrate-and-hold deck, the parameters taken from it, and the model's frames."""

import json
import math
import re
import subprocess
import sys

from . import deck, measure, pair
from .measure import MeasureError, mismatch_pct
from .pair import compliance, dump, marks, n_refresh, p_refresh, read, slot

VVP = deck.ROOT / "build" / "rtl" / "model_frame.vvp"

FRAME = {"n_cat": 31, "n_ano": 31, "t_phase": 100, "t_gap": pair.GAP_SLOTS, "t_dis": 3,
         "dis_en": 1, "cat_first": 1, "trim": pair.TRIM}
TRAIN = {**FRAME, "t_dis": 0, "dis_en": 0}
TRAIN_PULSES = 1000

PARAMETERS = ("e_p", "e_t", "e_n", "k_p", "k_n", "g_p", "g_n")

# reads of the deck that the extraction uses, named as the pair bench prints them
READS = ("i_dac_p0_ua", "i_dac_t_ua", "i_p0_early_ua", "i_p0_late_ua", "i_n0_early_ua", "i_n0_late_ua",
         "i_t_late_ua", "i_p0_comp_ua", "i_n0_comp_ua", "v_p0_dump_v", "v_n0_dump_v", "v_t_dump_v",
         "v_p0_comp_v", "v_n0_comp_v")

# a compliance read closer than this to its dump read gives no output conductance
LEAST_SWING_V = 0.5


def number(found, name):
    values = found.get(name)
    if values is None:
        raise MeasureError(f"the deck gave no {name}")
    if isinstance(values, (list, tuple)):
        if len(values) != 1:
            raise MeasureError(f"{name} should be one value, not {len(values)}")
        values = values[0]
    try:
        value = float(values)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {values!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def t_read(mark):
    """T's path on the dump for two slots, as pair.read does for P_0 and N_0."""
    return [slot("p_on", "sel_p32", "dump_en"), slot("p_on", "sel_p32", "dump_en", mark=mark)]


def schedule():
    """The pair deck's refresh of P_0, T and N_0 and its reads, without the plain mirrors and the
    two phases, which the model does not read.

    Each hold is read early and again HOLD_S after its switch opened, each late read is followed
    by its compliance read, and T's held current is read last.
    """
    slots = [slot()] * int(round(deck.POWER_UP_S / 1e-6))
    slots += [p_refresh(0, mark="p_sample")] + read("p", "p_early") + dump("p", 29)
    slots += [p_refresh(32, mark="t_sample"), n_refresh(0, mark="n_sample")] + read("n", "n_early")

    def wait(opened_mark):
        found, end = marks(slots)
        start, _, window = found[opened_mark]
        return max(int(round((start + window + pair.HOLD_S - 1e-6 - end) / 1e-6)), 1)

    slots += dump("n", wait("p_sample"))
    slots += read("p", "p_late") + compliance("p", "p_comp")
    slots += dump("p", wait("n_sample"))
    return slots + read("n", "n_late") + compliance("n", "n_comp") + t_read("t_late")


def reads(waves, slots):
    """The currents and voltages of the model's deck, in the pair bench's units."""
    _, _, _, second_half, sampled = pair.readers(waves, slots)
    ua = 1e6
    held = {mark: abs(second_half(mark, "dump")) * ua for mark in ("p_early", "p_late", "n_early", "n_late", "t_late")}
    return {
        "i_dac_p0_ua": [sampled("p_sample") * ua], "i_dac_t_ua": [sampled("t_sample") * ua],
        "i_p0_early_ua": [held["p_early"]], "i_p0_late_ua": [held["p_late"]],
        "i_n0_early_ua": [held["n_early"]], "i_n0_late_ua": [held["n_late"]], "i_t_late_ua": [held["t_late"]],
        "v_p0_dump_v": [second_half("p_late", "nout")], "v_n0_dump_v": [second_half("n_late", "nout")],
        "v_t_dump_v": [second_half("t_late", "nout")],
        "i_p0_comp_ua": [abs(second_half("p_comp", "into")) * ua], "v_p0_comp_v": [second_half("p_comp", "elec")],
        "i_n0_comp_ua": [abs(second_half("n_comp", "into")) * ua], "v_n0_comp_v": [second_half("n_comp", "elec")],
    }


def run_deck(env, name="model"):
    slots = schedule()
    return reads(deck.simulate(env["folder"], name, pair.lines(env, slots, name), env["corner"]), slots)


def instants():
    """Instants of the deck's reads and switch openings, in s from the start of the run.

    A read averages the second half of its slot, from 50 ns after the middle to 20 ns
    before the end, so it stands for the middle of that window.
    """
    found, _ = marks(schedule())

    def read_at(mark):
        start, length, _ = found[mark]
        return start + 0.75 * length + 15e-9

    def opened(mark):
        start, _, window = found[mark]
        return start + window

    return {
        "p_open": opened("p_sample"), "t_open": opened("t_sample"), "n_open": opened("n_sample"),
        **{mark: read_at(mark) for mark in ("p_early", "p_late", "p_comp", "n_early", "n_late", "n_comp", "t_late")},
    }


def droop_rate(early, late, t_early, t_late):
    """k of a hold read twice, with I = I0 (1 - k t) and t from the switch's opening (1/s)."""
    if early <= 0 or late <= 0 or t_late <= t_early:
        raise MeasureError("droop needs two positive reads in order of time")
    return (early - late) / (early * t_late - late * t_early)


def conductance(dump, comp, v_dump, v_comp, vmid, droop, t_dump, t_comp):
    """g of a cell read on the dump and then into the electrode, with I = I0 (1 + g (v - vmid)),
    after taking out the droop between the two reads (relative per volt)."""
    if dump <= 0 or comp <= 0:
        raise MeasureError("output conductance needs two positive currents")
    if abs(v_comp - v_dump) < LEAST_SWING_V:
        raise MeasureError(f"the compliance read is only {abs(v_comp - v_dump):.3g} V from the dump")
    ratio = comp * (1 - droop * t_dump) / (dump * (1 - droop * t_comp))
    return (ratio - 1) / ((v_comp - vmid) - ratio * (v_dump - vmid))


def extract(found, vddh):
    """The model's parameters from one run of the pair deck.

    Each held current is taken back to the instant its switch opened and to the
    electrode at vmid, and compared with what the cell sampled: the IDAC's current
    for P_0 and T, T's current for N_0. T is read once, at the end of the run, and
    droops as a P cell does. Its error enters the model as one term common to every
    N cell, and N_0's error is the part of the transfer that T's read leaves.
    """
    value = {name: number(found, name) for name in READS}
    for name in READS:
        if name.startswith("i_") and value[name] <= 0:
            raise MeasureError(f"{name} is {value[name]:g}, not a positive current")
    ua = 1e-6
    vmid = vddh / 2
    when = instants()
    t = {mark: when[mark] - when[f"{mark[0]}_open"] for mark in
         ("p_early", "p_late", "p_comp", "n_early", "n_late", "n_comp", "t_late")}

    k_p = droop_rate(value["i_p0_early_ua"], value["i_p0_late_ua"], t["p_early"], t["p_late"])
    k_n = droop_rate(value["i_n0_early_ua"], value["i_n0_late_ua"], t["n_early"], t["n_late"])
    g_p = conductance(value["i_p0_late_ua"], value["i_p0_comp_ua"], value["v_p0_dump_v"], value["v_p0_comp_v"],
                      vmid, k_p, t["p_late"], t["p_comp"])
    g_n = conductance(value["i_n0_late_ua"], value["i_n0_comp_ua"], value["v_n0_dump_v"], value["v_n0_comp_v"],
                      vmid, k_n, t["n_late"], t["n_comp"])

    def opened(current, k, hold, g, v_dump):
        return current * ua / ((1 - k * hold) * (1 + g * (v_dump - vmid)))

    p0 = opened(value["i_p0_early_ua"], k_p, t["p_early"], g_p, value["v_p0_dump_v"])
    t0 = opened(value["i_t_late_ua"], k_p, t["t_late"], g_p, value["v_t_dump_v"])
    n0 = opened(value["i_n0_early_ua"], k_n, t["n_early"], g_n, value["v_n0_dump_v"])
    delivered_by_t = t0 * (1 - k_p * (when["n_open"] - when["t_open"]))
    return {
        "e_p": p0 / (value["i_dac_p0_ua"] * ua) - 1,
        "e_t": t0 / (value["i_dac_t_ua"] * ua) - 1,
        "e_n": n0 / delivered_by_t - 1,
        "k_p": k_p, "k_n": k_n, "g_p": g_p, "g_n": g_n,
    }


def arguments(params, pins, frames):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasureError(f"the model lacks {', '.join(missing)}")
    words = [f"+{name}={params[name]:.12e}" for name in PARAMETERS]
    if "r_dis" in params:
        words.append(f"+r_dis={params['r_dis']:.12e}")
    return words + [f"+{name}={int(level)}" for name, level in pins.items()] + [f"+frames={int(frames)}"]


LINE = re.compile(r"^(q_cat|q_ano|v_elec) = (\S+)$")
PULSE = re.compile(r"^pulse (\d+) v_elec_mv = (\S+)$")


def parse(text, frames):
    """q_cat, q_ano and v_elec (C and V) and the electrode after each pulse (mV) from the bench's output."""
    found, train = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.lower().startswith(("error", "fatal")):
            raise MeasureError(f"the model bench stopped: {line}")
        match = LINE.match(line)
        pulse = PULSE.match(line)
        try:
            if match:
                found[match.group(1)] = float(match.group(2))
            elif pulse:
                train.append((int(pulse.group(1)), float(pulse.group(2))))
        except ValueError:
            raise MeasureError(f"the model bench printed a garbled line: {line!r}") from None
    missing = [name for name in ("q_cat", "q_ano", "v_elec") if name not in found]
    if missing:
        raise MeasureError(f"the model bench printed no {', '.join(missing)}")
    if [number for number, _ in train] != list(range(1, frames + 1)):
        raise MeasureError(f"the model bench reported {len(train)} pulses, not {frames} in order")
    if not all(math.isfinite(value) for value in [*found.values(), *(mv for _, mv in train)]):
        raise MeasureError("the model bench printed a value that is not finite")
    if found["q_cat"] <= 0 or found["q_ano"] <= 0:
        raise MeasureError("the model delivered no charge in a phase")
    return {**found, "train": train}


def simulate(params, pins, frames=1, vvp=VVP):
    if not vvp.exists():
        raise MeasureError(f"{vvp} is missing: run make rtl")
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments(params, pins, frames)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"the model bench failed (exit {done.returncode}): {done.stderr.strip()[:200]}")
    return parse(done.stdout, frames)


def signed_mismatch_pct(q_cat, q_ano):
    """Cathodic minus anodic charge over their mean, in percent; both given as magnitudes."""
    return measure.signed_mismatch_pct(-q_cat, q_ano)


def agreement(env, pins, q_cat, q_ano, name="model"):
    """The model at the channel's pins, its parameters from the model's deck in the same run folder
    and corner, against the channel's own signed mismatch; returns agree_pp and the two mismatches."""
    params = extract(run_deck(env, name), env["vddh"])
    result = simulate(params, pins)
    model = signed_mismatch_pct(result["q_cat"], result["q_ano"])
    channel = signed_mismatch_pct(abs(q_cat), abs(q_ano))
    (env["folder"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return abs(model - channel), model, channel


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m runquil.model")
    env = deck.environment()
    try:
        params = extract(run_deck(env), env["vddh"])
        frame = simulate(params, FRAME)
        train = simulate(params, TRAIN, TRAIN_PULSES)
    except MeasureError as error:
        print(f"error: {error}")
        raise SystemExit(1) from None

    (env["folder"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    with open(env["folder"] / "train.csv", "w") as table:
        table.write("pulse,v_elec_mv\n")
        for pulse, millivolts in train["train"]:
            table.write(f"{pulse},{millivolts:.6g}\n")

    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    print(f"q_cat_nc = {frame['q_cat'] * 1e9:.8g}")
    print(f"q_ano_nc = {frame['q_ano'] * 1e9:.8g}")
    print(f"qmis_signed_pct = {signed_mismatch_pct(frame['q_cat'], frame['q_ano']):.6g}")
    print(f"qmis_pct = {mismatch_pct(-frame['q_cat'], frame['q_ano']):.6g}")
    print(f"vres_mv = {train['v_elec'] * 1e3:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
