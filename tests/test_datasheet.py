import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from runquil import datasheet, results
from runquil.measure import MeasureError, inl_profile

CASES = Path(__file__).resolve().parent / "cases"


def test_figure_reads_every_value_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ierr_pct = 0.21\nnote: x = y z\nierr_pct = 0.3\nqmis_pct   =  -1.5e-2\n")
    assert datasheet.figure(log, "ierr_pct") == [0.21, 0.3]
    assert datasheet.one(log, "qmis_pct") == -0.015


@pytest.mark.parametrize("text", ["qmis_pct = \n", "qmis_pct = abc\n", "qmis_pct = nan\n", "other = 1\n"])
def test_figure_garbled_or_absent_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.figure(log, "qmis_pct")


def test_figure_of_a_missing_log_or_a_repeat_fails(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.figure(tmp_path / "none.log", "qmis_pct")
    log = tmp_path / "command.log"
    log.write_text("idle_ua = 72\nidle_ua = 73\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.one(log, "idle_ua")


CURVE = """droop_curve n 1.1 0
droop_curve p 2.4 0
droop_curve n 25.1 -0.02
droop_curve p 25.4 0.001
droop_curve n 308.1 -0.2256
droop_curve p 309.4 0.0024
"""


def test_droop_curve_keeps_each_side_and_sign():
    curves = datasheet.droop_curve("Total analysis time (seconds) = 16\n" + CURVE)
    hold, change = curves["n"]
    assert hold.tolist() == [1.1, 25.1, 308.1]
    assert change.tolist() == [0, -0.02, -0.2256]
    assert curves["p"][1][-1] == 0.0024


@pytest.mark.parametrize("text", [
    CURVE.replace("-0.2256", ""),                  # a failed meas echoes nothing
    CURVE.replace("droop_curve p", "droop_curve q"),
    "\n".join(line for line in CURVE.split("\n") if " p " not in line),
    CURVE.replace("308.1", "20.1"),
    "",
])
def test_droop_curve_garbled_or_incomplete_fails(text):
    with pytest.raises(datasheet.SheetError):
        datasheet.droop_curve(text)


def test_train_takes_spaces_as_well_as_commas(tmp_path):
    path = tmp_path / "train.csv"
    path.write_text("pulse v_elec_mv\n1 0.5\n2   -0.25\n")
    pulses, volts = datasheet.train(path)
    assert pulses.tolist() == [1, 2] and volts.tolist() == [0.5, -0.25]


def test_train_reads_the_hand_made_model_file():
    pulses, volts = datasheet.train(CASES / "model_train.csv")
    assert pulses.tolist() == [1, 2, 3, 4, 5]
    assert volts[-1] == pytest.approx(0.058)
    lines = datasheet.residual_lines({"tt_sample_1": (pulses, volts), "tt_sample_2": (pulses, -volts),
                                      "ff_hot_sample_1": (pulses, 2 * volts)}, "X")
    assert lines[-2:] == ["| tt | 2 | 5 | -0.058 to 0.058 |", "| ff_hot | 1 | 5 | 0.116 to 0.116 |"]


@pytest.mark.parametrize("text", ["pulse,v_elec_mv\n1,0.1\n", "pulse,v_elec_mv\n1,0.1\n2,abc\n",
                                  "pulse,v_elec_mv\n2,0.1\n1,0.2\n", "pulse,v_elec_mv\n1,0.1,3\n2,0.2\n",
                                  "pulse,v_elec_mv\n1,0.1\n2,inf\n"])
def test_train_garbled_fails(tmp_path, text):
    path = tmp_path / "train.csv"
    path.write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.train(path)


def test_model_runs_absent_say_so_and_missing_train_fails(tmp_path):
    assert datasheet.model_trains(tmp_path) == {}
    assert "holds no model runs" in datasheet.residual_lines({}, "X")[0]
    (tmp_path / "model" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(datasheet.SheetError):
        datasheet.model_trains(tmp_path)


def test_residual_plot_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "PLOTS", tmp_path)
    path = datasheet.plot_residual({"tt_sample_1": datasheet.train(CASES / "model_train.csv")}, "X")
    assert path.exists() and 0 < path.stat().st_size < 80_000


def test_inl_profile_has_the_sign_of_the_error_in_either_order():
    codes = np.arange(32)
    currents = 23.75e-6 + 0.5e-6 * codes
    currents[10] += 0.1e-6
    found_codes, inl = inl_profile(codes, currents)
    assert inl[10] == pytest.approx(0.2, rel=1e-9) and abs(inl[11]) < 1e-9
    order = codes[::-1]
    found_codes, reversed_inl = inl_profile(order, currents[order])
    assert found_codes.tolist() == codes.tolist() and reversed_inl == pytest.approx(inl)
    with pytest.raises(MeasureError):
        inl_profile(codes, np.ones(32))


def comp_waves(levels, step=1e-8):
    """Two frames of comp: current into the electrode in each 20 us phase, elec swept 0.5 to 4.3 V."""
    time = np.arange(0, 125e-6, step)
    out_en, into, volts = np.zeros(time.size), np.zeros(time.size), np.full(time.size, 2.5)
    for k, level in enumerate(levels):
        start = 5e-6 + 30e-6 * k
        inside = (time >= start) & (time < start + 20e-6)
        out_en[inside] = 1.8
        into[inside] = level
        volts[inside] = 0.5 + 3.8 * (time[inside] - start) / 20e-6
    return {"time": time, "v(out_en)": out_en, "v(vdd)": np.full(time.size, 1.8), "i(vielec)": into,
            "v(elec)": volts}


def test_compliance_names_each_side_and_its_error():
    traces = datasheet.compliance(comp_waves([-0.99e-3, 1.02e-3, 0.995e-3, -1.003e-3]))
    assert [side for _, _, side in traces] == ["cathodic", "anodic", "anodic", "cathodic"]
    assert [float(np.median(error)) for _, error, _ in traces] == pytest.approx([-1.0, 2.0, -0.5, 0.3], abs=1e-6)
    volts = traces[0][0]
    assert 0.5 < volts[0] < 0.8 and 4.0 < volts[-1] < 4.3


def test_compliance_with_a_phase_missing_fails():
    with pytest.raises(datasheet.SheetError):
        datasheet.compliance(comp_waves([-1e-3, 1e-3, 1e-3]))


def test_worst_corner_in_either_order():
    row = {"name": "a", "max": 1}
    assert datasheet.worst_corner({"tt": [0.1, 0.3], "ff_hot": [0.2]}, row) == ("tt", 0.3)
    assert datasheet.worst_corner({"ff_hot": [0.2], "tt": [0.3, 0.1]}, row) == ("tt", 0.3)
    low = {"name": "b", "min": 55}
    assert datasheet.worst_corner({"tt": [59.0], "ff_hot": [56.8]}, low) == ("ff_hot", 56.8)
    assert datasheet.worst_corner({"ff_hot": [60.0], "tt": [56.8]}, low) == ("tt", 56.8)


NOISE = """gm_over_i = 12
sampled_uv = 50
sampled_ppm = 600
delivered_na = 20
delivered_ppm = 640
density_1k_pa = 200
density_100k_pa = 30
"""


def test_noise_table_scales_to_32_cells(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(NOISE)
    lines = datasheet.noise_table(log)
    assert lines[4].endswith("(45.5 uV) | 1.1 |")
    assert f"| {600 / math.sqrt(32):.3g} ppm rms |" in lines[6]
    assert f"| {640 / math.sqrt(32):.3g} ppm rms |" in lines[8]
    log.write_text(NOISE.replace("delivered_na = 20\n", ""))
    with pytest.raises(datasheet.SheetError):
        datasheet.noise_table(log)


def test_gds_size_of_a_known_box(tmp_path):
    gds = tmp_path / "box.gds"
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\ntop = layout.create_cell('top')\n"
              "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 20000))\nlayout.write(sys.argv[1])\n")
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "-c", script, str(gds)], check=True)
    assert datasheet.gds_size_um(gds) == (10.0, 20.0)
    with pytest.raises(datasheet.SheetError):
        datasheet.gds_size_um(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(datasheet.SheetError):
        datasheet.gds_size_um(tmp_path / "bad.gds")


def test_generate_without_a_run_fails(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.generate(tmp_path, "X", sheet=tmp_path / "sheet.md")


def test_model_figures_are_labelled_as_the_model(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "m"\nfigure = "model.qmis_pct"\nmax = 1\n'
                                          '[[spec]]\nname = "a"\nfigure = "channel.agree_pp"\nmax = 0.3\n'
                                          '[[spec]]\nname = "c"\nfigure = "channel.qmis_pct"\nmax = 1\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[bench]]\nname = "model"\ncommand = "x"\ncell = ["rq_narray"]\n'
                                          '[[bench]]\nname = "channel"\ncommand = "y"\ncell = ["rq_narray"]\n')
    (tmp_path / "values.csv").write_text("row,where,value\nm,tt sample 1,0.2\nc,tt,0.1\n")
    lines = results.table([(tmp_path / "config.toml", tmp_path / "values.csv", None, "")])
    assert lines[2].endswith("| real-number model |")
    assert lines[3].endswith("| model against the schematic, extracted N array |")
    assert lines[4].endswith("| schematic, extracted N array |")


def test_demo_reads_the_last_analysis_time_and_shows_cpu(tmp_path):
    from runquil import demo
    log = tmp_path / "main.log"
    log.write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 537.417\n")
    assert demo.last_analysis_s(log) == 537.417
    assert demo.last_analysis_s(tmp_path / "none.log") is None
    assert demo.progress(None, 537) == "building the netlist"
    assert "about 20% of the last run's 500 s" in demo.progress(100, 500)
    assert "about 99%" in demo.progress(800, 500)


def test_demo_finds_the_simulator_working_in_the_run_folder(tmp_path):
    from runquil import demo
    assert demo.ngspice_cpu_s(tmp_path) is None
    process = subprocess.Popen(["bash", "-c", "exec -a ngspice sleep 5"], cwd=tmp_path)
    try:
        for _ in range(50):
            cpu = demo.ngspice_cpu_s(tmp_path)
            if cpu is not None:
                break
            subprocess.run(["sleep", "0.1"])
        assert cpu is not None and 0 <= cpu < 5
    finally:
        process.kill()
        process.wait()


def test_open_lines_give_the_items_that_the_report_did_not_pass(tmp_path):
    report = {"checks": {"spec": {"items": [
        {"name": "low", "status": "pass", "text": "60 deg (at least 55) at tt"},
        {"name": "high", "status": "fail", "text": "1.5 (at most 1) at ss_cold sample 2"}]}}}
    (tmp_path / "a.json").write_text(json.dumps(report))
    clean = {"checks": {"spec": {"items": [{"name": "droop", "status": "pass", "text": "0.2 % (at most 1)"}]}}}
    (tmp_path / "b.json").write_text(json.dumps(clean))
    found = datasheet.open_lines([(tmp_path / "a.json", ""), (tmp_path / "b.json", "rq_narray: ")], "X")
    assert found == ["- Rows that run X did not meet, as its sign-off reports them:",
                     "  - high: 1.5 (at most 1) at ss_cold sample 2"]
    assert datasheet.open_lines([(tmp_path / "b.json", "")], "X") == ["- Every row of run X was met."]


def test_open_lines_fail_on_a_missing_or_garbled_report(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.open_lines([(tmp_path / "none.json", "")], "X")
    (tmp_path / "bad.json").write_text('{"checks": {}}')
    with pytest.raises(datasheet.SheetError):
        datasheet.open_lines([(tmp_path / "bad.json", "")], "X")



LIMITS = 'kind = "models"\n' + "".join(
    f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.8\ntemp = {temp}\n'
    for name, temp in (("tt", 27), ("ss_cold", 0), ("ff_hot", 85)))


def test_mirror_nominal_reads_each_corner_at_its_own_temperature(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    for corner, folder, value in (("tt", "tt_temp_27.0", 16.7), ("ss_cold", "ss_cold_temp_0.0", 16.1),
                                  ("ff_hot", "ff_hot_temp_85.0", 16.5)):
        run = tmp_path / corner / "spec" / "pair" / folder
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"qmis_pct = 0.02\nmirror_qmis_pct = {value}\n")
    nominal = datasheet.mirror_nominal(tmp_path, limits)
    assert nominal == {"tt": 16.7, "ss_cold": 16.1, "ff_hot": 16.5}
    pair = {"tt": ([0.01, 0.02], [14.2, 17.5]), "ss_cold": ([0.01], [16.1]), "ff_hot": ([0.1], [17.0])}
    added = datasheet.mirror_added(pair, nominal)
    assert added["tt"] == pytest.approx([-2.5, 0.8]) and added["ss_cold"] == [0.0]
    assert added["ff_hot"] == pytest.approx([0.5])


def test_mirror_nominal_at_another_temperature_or_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    for corner in ("tt", "ss_cold", "ff_hot"):
        run = tmp_path / corner / "spec" / "pair" / f"{corner}_temp_85.0"
        run.mkdir(parents=True)
        (run / "command.log").write_text("mirror_qmis_pct = 16\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.mirror_nominal(tmp_path, limits)
    limits.write_text(LIMITS.replace('name = "ss_cold"', 'name = "ss"'))
    with pytest.raises(datasheet.SheetError):
        datasheet.mirror_nominal(tmp_path, limits)
