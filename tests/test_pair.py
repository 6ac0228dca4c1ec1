import math

import numpy as np
import pytest

from runquil import pair
from runquil.measure import MeasureError
from runquil.schedule import times

UNIT = 31.25e-6


def synthetic(currents, q_cat=3.125e-9, q_ano=3.1e-9, dac=31.3e-6, step=20e-9):
    """Waves of a run whose reads, IDAC and phases carry the given values, zero elsewhere."""
    slots = pair.schedule()
    found, end = pair.marks(slots)
    time = np.arange(0, end + step, step)
    dump, into = np.zeros_like(time), np.zeros_like(time)
    nout, elec = np.full_like(time, 2.5), np.full_like(time, 2.5)
    for mark, value in currents.items():
        start, length, _ = found[mark]
        inside = (time >= start) & (time <= start + length)
        if mark.endswith("comp"):
            into[inside] = -value if mark.startswith("n") else value
            elec[inside] = 0.47 if mark.startswith("n") else 4.33
        else:
            dump[inside] = value
    for mark, charge, sign in (("cat", q_cat, -1), ("ano", q_ano, 1)):
        start = found[mark][0]
        inside = (time >= start) & (time < start + pair.PHASE_SLOTS * 1e-6)
        into[inside] = sign * charge / (pair.PHASE_SLOTS * 1e-6)
    idac = np.zeros_like(time)
    for mark in ("p_sample", "t_sample"):
        start, _, window = found[mark]
        idac[(time >= start) & (time <= start + window)] = dac
    waves = {"time": time, "i(vmid)": -dump, "i(vielec)": into, "i(vidac)": idac, "v(nout)": nout, "v(elec)": elec}
    return waves, slots


READS = {"n_mirror": 36e-6, "p_mirror": 30e-6, "n_early": UNIT * (1 + 40e-6),
         "p_early": UNIT * (1 - 20e-6), "n_late": UNIT * (1 + 40e-6) * 0.99, "p_late": UNIT * (1 - 20e-6) * 1.002,
         "n_comp": UNIT * 0.999, "p_comp": UNIT * 1.0005}


def test_figures_of_known_currents():
    found = pair.figures(*synthetic(READS))
    assert "settle_ppm" not in found
    assert found["droop_pct"] == pytest.approx([1.0, 0.2], rel=1e-3)
    assert found["mirror_qmis_pct"] == pytest.approx([100 * 6 / 33], rel=1e-3)
    assert found["qmis_pct"] == pytest.approx([100 * 0.025 / 3.1125], rel=1e-3)
    assert found["q_cat_nc"] == pytest.approx([3.125], rel=1e-3)
    assert found["q_ano_nc"] == pytest.approx([-3.1], rel=1e-3)
    assert found["i_p0_ua"] == found["i_p0_early_ua"] and found["i_n0_ua"] == found["i_n0_early_ua"]
    assert found["i_n0_late_ua"] == pytest.approx([READS["n_late"] * 1e6], rel=1e-6)
    assert found["i_p0_comp_ua"] == pytest.approx([READS["p_comp"] * 1e6], rel=1e-6)
    assert found["i_n0_comp_ua"] == pytest.approx([READS["n_comp"] * 1e6], rel=1e-6)
    assert found["v_n0_comp_v"] == pytest.approx([0.47]) and found["v_p0_comp_v"] == pytest.approx([4.33])
    assert found["i_dac_p0_ua"] == pytest.approx([31.3], rel=1e-6)
    assert found["i_dac_t_ua"] == pytest.approx([31.3], rel=1e-6)


def test_droop_in_either_direction():
    turned = dict(READS, n_late=READS["n_early"] * 1.01, p_late=READS["p_early"] * 0.998,
                  n_early=UNIT * (1 - 40e-6), p_early=UNIT * (1 + 20e-6))
    turned["n_late"] = turned["n_early"] * 1.01
    turned["p_late"] = turned["p_early"] * 0.998
    found = pair.figures(*synthetic(turned))
    assert found["droop_pct"] == pytest.approx([1.0, 0.2], rel=1e-3)


def test_phases_of_the_same_sign_fail():
    with pytest.raises(MeasureError):
        pair.figures(*synthetic(READS, q_ano=-3.1e-9))


@pytest.mark.parametrize("vector", ["i(vidac)", "i(vielec)", "v(elec)"])
def test_missing_vector_fails(vector):
    waves, slots = synthetic(READS)
    del waves[vector]
    with pytest.raises(MeasureError):
        pair.figures(waves, slots)


def test_short_or_garbled_run_fails():
    waves, slots = synthetic(READS)
    short = {name: values[: values.size // 2] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        pair.figures(short, slots)
    waves["i(vmid)"][waves["time"].size // 3] = math.nan
    with pytest.raises(MeasureError):
        pair.figures(waves, slots)


def test_schedule_holds_n0_for_the_frame():
    found, end = pair.marks(pair.schedule())
    opened = found["n_sample"][0] + found["n_sample"][2]
    read = found["n_late"][0] + found["n_late"][1] / 2
    assert read - opened == pytest.approx(pair.HOLD_S, abs=1e-6)
    assert found["p_sample"][2] == pytest.approx(0.5e-6)
    assert found["ano"][0] - found["cat"][0] == pytest.approx((pair.PHASE_SLOTS + pair.GAP_SLOTS) * 1e-6)
    assert end == pytest.approx(found["n_comp"][0] + found["n_comp"][1])


def test_electrode_return_moves_only_around_the_compliance_reads():
    slots = pair.schedule()
    found, end = pair.marks(slots)
    line = pair.shift_source(slots, 5.0)[-1]
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))

    def level(when):
        return float(np.interp(when, *zip(*points)))

    assert level(found["p_comp"][0] + 0.75e-6) == pytest.approx(5.0 - 0.7 - 2.5)
    assert level(found["n_comp"][0] + 0.75e-6) == pytest.approx(0.5 - 2.5)
    for mark in ("n_mirror", "p_early", "n_early", "cat", "ano", "tail"):
        start, length, _ = found[mark]
        assert level(start) == 0 and level(start + length) == 0
    assert level(found["p_comp"][0] + 3e-6) == 0 and level(found["n_late"][0] - 1.5e-6) == 0
    assert level(end) == pytest.approx(0.5 - 2.5)


CORE = """.subckt rq_pcore xp sbus sel_low smp_low smp_high vddh vss
xmem drain gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 $ memory
+ ad=34.8 as=34.8 pd=240.58 ps=240.58
xhold gate vddh sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cgate gate vss 3f
.ends rq_pcore
"""


def test_idle_cores_scale_every_element(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE + CORE.replace("cgate gate vss 3f", "cgate gate vss 9f"))
    lines = pair.idle_cores(tmp_path / "cells.spice", 31)
    assert lines[0] == ".subckt pair_idle_cores xp sbus sel_low smp_low smp_high vddh vss"
    assert lines[-1] == ".ends pair_idle_cores" and len(lines) == 5
    assert all(line.endswith(" m=31") for line in lines[1:-1])
    assert "ad=34.8" in lines[1] and "$" not in lines[1]
    assert lines[3] == "cgate gate vss 3f m=31"


@pytest.mark.parametrize("text", ["* nothing here\n", CORE.replace("sky130_fd_pr__cap_mim_m3_1", "rq_other")])
def test_idle_cores_without_a_kit_core_fail(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError):
        pair.idle_cores(tmp_path / "cells.spice", 31)


def test_cut_top_brings_the_idac_current_out(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    text = pair.cut_top(tmp_path, tmp_path / "cells.spice").read_text()
    assert "vidac nout idac_out 0" in text
    assert "xidac idac_out " in text and "xparr " not in text
    assert sum(line.startswith("xpc") for line in text.split("\n")) == 3
    assert "xpc1 xp sbus_p vddh vddh 0 vddh 0 pair_idle_cores" in text


def settle_waves(currents, step=20e-9):
    slots = pair.settle_schedule()
    found, end = pair.marks(slots)
    time = np.arange(0, end + step, step)
    dump = np.zeros_like(time)
    for mark, value in currents.items():
        start, length, _ = found[mark]
        dump[(time >= start) & (time <= start + length)] = value
    return {"time": time, "i(vmid)": -dump}, slots


def test_settle_of_known_currents_in_either_direction():
    for sign in (1, -1):
        currents = {"p_long": UNIT, "n_long": UNIT, "p_short": UNIT * (1 + sign * 20e-6),
                    "n_short": UNIT * (1 - sign * 40e-6)}
        found = pair.settle_figures(*settle_waves(currents))
        assert found["settle_ppm"] == pytest.approx([20, 40], rel=1e-3)
        assert found["i_p0_long_ua"] == pytest.approx([UNIT * 1e6], rel=1e-6)


def test_settle_windows_and_their_reads():
    slots = pair.settle_schedule()
    found, _ = pair.marks(slots)
    for side in "pn":
        long_start, long_length, _ = found[f"{side}_long"]
        short_start, short_length, _ = found[f"{side}_short"]
        assert long_length == short_length == pytest.approx(1e-6)
    windows = sorted(one.sample_length for one in slots if one.sample)
    assert windows == pytest.approx([0.5e-6] * 3 + [3.5e-6] * 3)


def test_settle_without_the_dump_current_fails():
    waves, slots = settle_waves({"p_long": UNIT, "n_long": UNIT, "p_short": UNIT, "n_short": UNIT})
    del waves["i(vmid)"]
    with pytest.raises(MeasureError):
        pair.settle_figures(waves, slots)
    waves, slots = settle_waves({"p_long": UNIT, "n_long": UNIT, "p_short": UNIT, "n_short": UNIT})
    waves["i(vmid)"][5] = math.nan
    with pytest.raises(MeasureError):
        pair.settle_figures(waves, slots)
