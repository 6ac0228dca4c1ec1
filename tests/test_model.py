import math

import pytest

from runquil import model
from runquil.measure import MeasureError

UNIT = 31.25
VDDH = 5.0

KNOWN = {"e_p": 3e-3, "e_t": -2e-3, "e_n": 1e-3, "k_p": 2.0, "k_n": 7.0, "g_p": -1e-4, "g_n": 2e-4}


def deck_figures(params, dac_p=31.248, dac_t=31.246, v_dump=(2.5025, 2.4975, 2.5025), v_comp=(4.33, 0.47)):
    """What the pair deck would read from cells that follow the model's equations exactly."""
    when = model.instants()
    vmid = VDDH / 2

    def current(opened, k, at, g, volts):
        return opened * (1 - k * (when[at] - when[f"{at[0]}_open"])) * (1 + g * (volts - vmid))

    p0 = dac_p * (1 + params["e_p"])
    t0 = dac_t * (1 + params["e_t"])
    n0 = t0 * (1 - params["k_p"] * (when["n_open"] - when["t_open"])) * (1 + params["e_n"])
    p = dict(k=params["k_p"], g=params["g_p"])
    n = dict(k=params["k_n"], g=params["g_n"])
    found = {
        "i_dac_p0_ua": dac_p, "i_dac_t_ua": dac_t,
        "i_p0_early_ua": current(p0, at="p_early", volts=v_dump[0], **p),
        "i_p0_late_ua": current(p0, at="p_late", volts=v_dump[0], **p),
        "i_p0_comp_ua": current(p0, at="p_comp", volts=v_comp[0], **p),
        "i_n0_early_ua": current(n0, at="n_early", volts=v_dump[1], **n),
        "i_n0_late_ua": current(n0, at="n_late", volts=v_dump[1], **n),
        "i_n0_comp_ua": current(n0, at="n_comp", volts=v_comp[1], **n),
        "i_t_late_ua": current(t0, at="t_late", volts=v_dump[2], **p),
        "v_p0_dump_v": v_dump[0], "v_n0_dump_v": v_dump[1], "v_t_dump_v": v_dump[2],
        "v_p0_comp_v": v_comp[0], "v_n0_comp_v": v_comp[1],
    }
    return {name: [value] for name, value in found.items()}


def plain_figures():
    """Cells with no droop and no output conductance, every error on N_0."""
    found = deck_figures(dict.fromkeys(KNOWN, 0.0), dac_p=UNIT, dac_t=UNIT, v_dump=(2.5, 2.5, 2.5))
    return found


def test_extraction_gives_back_the_parameters():
    params = model.extract(deck_figures(KNOWN), VDDH)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6), name


def test_reads_of_plain_numbers():
    found = plain_figures()
    found["i_p0_early_ua"] = [UNIT * 1.01]
    found["i_p0_late_ua"] = [UNIT * 1.01]
    found["i_p0_comp_ua"] = [UNIT * 1.01 * 0.999]
    found["i_n0_early_ua"] = [UNIT * 0.998]
    found["i_n0_late_ua"] = [UNIT * 0.998 * 0.99]
    found["i_n0_comp_ua"] = [UNIT * 0.998 * 0.99 * 0.999]
    params = model.extract(found, VDDH)
    when = model.instants()
    assert params["e_p"] == pytest.approx(0.01, rel=1e-9)
    assert params["e_t"] == pytest.approx(0.0, abs=1e-12)
    assert params["k_p"] == pytest.approx(0.0, abs=1e-9)
    hold = when["n_late"] - when["n_early"]
    assert hold == pytest.approx(306e-6, abs=1.5e-6)
    # N_0's early read comes 2.3 us after its switch opened, when it had lost 2.3/306 of 1%
    early = when["n_early"] - when["n_open"]
    assert early == pytest.approx(2.265e-6, abs=0.05e-6)
    assert params["e_n"] == pytest.approx(0.998 / (1 - 0.01 * early / hold) - 1, rel=1e-3)
    assert params["k_n"] == pytest.approx(0.01 / hold, rel=2e-2)
    # 0.1% less at 1.83 V above vmid on the P side and at 2.03 V below it on the N side, where
    # the compliance read comes 2 us after the late one and droop accounts for part of it
    assert when["n_comp"] - when["n_late"] == pytest.approx(2e-6)
    assert params["g_p"] == pytest.approx(-0.001 / 1.83, rel=1e-3)
    assert params["g_n"] == pytest.approx((0.001 - 0.01 * 2e-6 / hold) / 2.03, rel=1e-3)


def test_t_and_n0_errors_split_either_way():
    for e_t, e_n in ((4e-3, -1e-3), (-1e-3, 4e-3)):
        params = model.extract(deck_figures({**KNOWN, "e_t": e_t, "e_n": e_n}), VDDH)
        assert params["e_t"] == pytest.approx(e_t, rel=1e-6)
        assert params["e_n"] == pytest.approx(e_n, rel=1e-6)


@pytest.mark.parametrize("name", ["i_t_late_ua", "v_n0_comp_v", "i_dac_p0_ua"])
def test_missing_figure_fails(name):
    found = deck_figures(KNOWN)
    del found[name]
    with pytest.raises(MeasureError, match=name):
        model.extract(found, VDDH)


@pytest.mark.parametrize("value", [["31.2x"], [float("nan")], [31.2, 31.3], [], [-31.2], None])
def test_garbled_figure_fails(value):
    found = deck_figures(KNOWN)
    found["i_p0_early_ua"] = value
    with pytest.raises(MeasureError):
        model.extract(found, VDDH)


def test_compliance_read_at_the_dump_fails():
    found = deck_figures(KNOWN)
    found["v_n0_comp_v"] = [2.4]
    with pytest.raises(MeasureError, match="compliance"):
        model.extract(found, VDDH)


def run(frames=1, **params):
    full = {**dict.fromkeys(model.PARAMETERS, 0.0), **params}
    return model.simulate(full, {**model.FRAME, "t_phase": 20, "t_gap": 2}, frames)


def test_ideal_model_delivers_the_nominal_charge():
    result = run()
    assert result["q_cat"] == pytest.approx(32 * 31.25e-6 * 20e-6, rel=1e-9)
    assert result["q_ano"] == pytest.approx(32 * 31.25e-6 * 20e-6, rel=1e-9)
    assert abs(result["v_elec"]) < 1e-9


def test_unit_current_follows_trim():
    full = dict.fromkeys(model.PARAMETERS, 0.0)
    result = model.simulate(full, {**model.FRAME, "t_phase": 20, "t_gap": 2, "trim": 0, "n_cat": 0})
    assert result["q_cat"] == pytest.approx(23.75e-6 * 20e-6, rel=1e-9)
    assert result["q_ano"] == pytest.approx(32 * 23.75e-6 * 20e-6, rel=1e-9)


@pytest.mark.parametrize("params, signed", [
    ({"e_p": 5e-3}, -0.4988),
    ({"e_n": 5e-3}, 0.4988),
    ({"e_t": 5e-3}, 0.4988),
    ({"e_t": 5e-3, "e_p": 5e-3}, 0.0),
])
def test_signed_mismatch_of_known_errors(params, signed):
    result = run(**params)
    assert model.signed_mismatch_pct(result["q_cat"], result["q_ano"]) == pytest.approx(signed, abs=1e-3)


def test_droop_takes_from_the_cathodic_phase():
    result = run(k_n=10.0)
    # the N cells hold from slots 33 to 95 and deliver from slot 97 to 117
    held = [(97 + 10) - (33.5 + 2 * cell) for cell in range(32)]
    expected = 1 - 10.0 * sum(held) / 32 * 1e-6
    assert result["q_cat"] / result["q_ano"] == pytest.approx(expected, rel=2e-4)


def test_output_conductance_acts_on_the_electrode_voltage():
    # the cathodic phase pulls elec about 1 V below vmid, so a positive g_n cuts it
    result = run(g_n=1e-2)
    ratio = result["q_cat"] / result["q_ano"]
    assert 1 - 1.2e-2 < ratio < 1 - 0.9e-2


def test_train_leaves_the_charge_on_the_electrode():
    full = {**dict.fromkeys(model.PARAMETERS, 0.0), "e_p": 1e-3}
    result = model.simulate(full, {**model.TRAIN, "t_phase": 20, "t_gap": 2}, 5)
    steps = [millivolts for _, millivolts in result["train"]]
    # each pulse leaves 0.1% of 20 nC on 1 uF
    assert steps == pytest.approx([0.02 * k for k in range(1, 6)], rel=1e-3)
    assert result["v_elec"] * 1e3 == pytest.approx(steps[-1], rel=1e-9)
    full["e_p"], full["e_n"] = 0.0, 1e-3
    result = model.simulate(full, {**model.TRAIN, "t_phase": 20, "t_gap": 2}, 5)
    assert result["v_elec"] == pytest.approx(-0.1e-3, rel=1e-3)


OUTPUT = "pulse 1 v_elec_mv = 0.5\npulse 2 v_elec_mv = 1.0\nq_cat = 1e-07\nq_ano = 1.01e-07\nv_elec = 0.001\n"


def test_parse_of_known_output():
    found = model.parse(OUTPUT, 2)
    assert found["q_cat"] == 1e-7 and found["q_ano"] == 1.01e-7 and found["v_elec"] == 0.001
    assert found["train"] == [(1, 0.5), (2, 1.0)]


@pytest.mark.parametrize("text", [
    OUTPUT.replace("q_ano = 1.01e-07\n", ""),
    OUTPUT.replace("v_elec = 0.001", "v_elec = 1.0.1"),
    OUTPUT.replace("pulse 2 v_elec_mv = 1.0\n", ""),
    OUTPUT + "error: frame 3 did not end within 1200 slots\n",
    OUTPUT.replace("q_cat = 1e-07", "q_cat = nan"),
    OUTPUT.replace("q_cat = 1e-07", "q_cat = 0"),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(MeasureError):
        model.parse(text, 2)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(MeasureError, match="make rtl"):
        model.simulate(dict.fromkeys(model.PARAMETERS, 0.0), model.FRAME, vvp=tmp_path / "none.vvp")


def test_missing_parameter_fails():
    with pytest.raises(MeasureError, match="g_n"):
        model.arguments({name: 0.0 for name in model.PARAMETERS if name != "g_n"}, model.FRAME, 1)


def test_signed_mismatch_in_both_orders():
    assert model.signed_mismatch_pct(101.0, 99.0) == pytest.approx(2.0)
    assert model.signed_mismatch_pct(99.0, 101.0) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        model.signed_mismatch_pct(0.0, 0.0)
    assert math.isfinite(model.signed_mismatch_pct(1.0, 1.0))


def test_schedule_reads_each_hold_over_the_frame():
    when = model.instants()
    for side in "pn":
        assert when[f"{side}_late"] - when[f"{side}_open"] == pytest.approx(307.265e-6, abs=1e-9)
        assert when[f"{side}_comp"] - when[f"{side}_late"] == pytest.approx(2e-6)
    assert when["n_open"] - when["t_open"] == pytest.approx(1e-6)
    last = model.schedule()[-1]
    assert last.mark == "t_late" and {"p_on", "sel_p32", "dump_en"} == set(last.high)
    assert "mirror" not in " ".join(one.mark for one in model.schedule())


def synthetic_waves(values, step=20e-9):
    """Waves of the model's deck carrying the given reads, zero or 2.5 V elsewhere."""
    import numpy as np

    slots = model.schedule()
    found, end = model.marks(slots)
    time = np.arange(0, end + step, step)
    dump, into, idac = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    nout, elec = np.full_like(time, 2.5), np.full_like(time, 2.5)
    for mark, value in values.items():
        start, length, window = found[mark]
        inside = (time >= start) & (time <= start + length)
        if mark.endswith("sample"):
            idac[(time >= start) & (time <= start + window)] = value
        elif mark.endswith("comp"):
            into[inside] = -value if mark.startswith("n") else value
            elec[inside] = 0.47 if mark.startswith("n") else 4.33
        else:
            dump[inside] = value
            nout[inside] = 2.51 if mark.startswith("t") else 2.5
    return {"time": time, "i(vmid)": -dump, "i(vielec)": into, "i(vidac)": idac, "v(nout)": nout, "v(elec)": elec}, slots


WAVE_VALUES = {"p_sample": 31.3e-6, "t_sample": 31.2e-6, "p_early": 31.0e-6, "p_late": 31.1e-6, "n_early": 30.9e-6,
               "n_late": 30.5e-6, "t_late": 31.15e-6, "p_comp": 30.8e-6, "n_comp": 30.7e-6}


def test_reads_of_known_waves():
    found = model.reads(*synthetic_waves(WAVE_VALUES))
    for name, mark in (("i_dac_p0_ua", "p_sample"), ("i_dac_t_ua", "t_sample"), ("i_p0_early_ua", "p_early"),
                       ("i_p0_late_ua", "p_late"), ("i_n0_early_ua", "n_early"), ("i_n0_late_ua", "n_late"),
                       ("i_t_late_ua", "t_late"), ("i_p0_comp_ua", "p_comp"), ("i_n0_comp_ua", "n_comp")):
        assert found[name] == pytest.approx([WAVE_VALUES[mark] * 1e6], rel=1e-6), name
    assert found["v_t_dump_v"] == pytest.approx([2.51]) and found["v_p0_dump_v"] == pytest.approx([2.5])
    assert found["v_n0_comp_v"] == pytest.approx([0.47]) and found["v_p0_comp_v"] == pytest.approx([4.33])
    model.extract(found, VDDH)


@pytest.mark.parametrize("vector", ["i(vmid)", "i(vidac)", "v(elec)", "time"])
def test_reads_without_a_vector_fail(vector):
    waves, slots = synthetic_waves(WAVE_VALUES)
    del waves[vector]
    with pytest.raises(MeasureError):
        model.reads(waves, slots)


def test_reads_of_a_short_run_fail():
    waves, slots = synthetic_waves(WAVE_VALUES)
    keep = waves["time"] < waves["time"][-1] - 5e-6
    with pytest.raises(MeasureError, match="stops"):
        model.reads({name: values[keep] for name, values in waves.items()}, slots)
