import subprocess
from pathlib import Path

import pytest

from runquil.gen import PINS, clock_text, write_clock

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "rq_seq.vvp"

# (line, time in us, expected level) for a frame taken at the edge at 6 us
EXPECTED = [
    ("sel_p0", 6.3, 1), ("smp_p0", 6.3, 1), ("smp_p0", 6.8, 0), ("sel_p1", 7.3, 1), ("sel_p0", 7.3, 0),
    ("sel_p32", 38.3, 1), ("smp_p32", 38.3, 1), ("idac_en", 38.3, 1),
    ("sel_n0", 39.3, 1), ("smp_n0", 39.3, 1), ("smpb_n0", 39.3, 0), ("smp_n0", 39.8, 0), ("smpb_n0", 39.8, 1),
    ("iso_n_en", 39.3, 1), ("idac_en", 39.3, 0), ("sel_p32", 39.3, 1), ("n_on", 39.3, 1),
    ("sel_n1", 41.3, 1), ("trim_q0", 10.0, 1), ("trim_q4", 10.0, 0),
]


SOURCES = ["vrst rst_n 0 pwl(0 0 4.2u 0 4.202u 1.8)",
           "vtrig trig 0 pwl(0 0 5.7u 0 5.702u 1.8 6.7u 1.8 6.702u 0)"]


def run_bridge(tmp_path, title, lines):
    """The sequencer through its bridges, clocked and triggered at 6 us; returns every 'name = number' printed."""
    if not VVP.exists():
        pytest.fail(f"{VVP} is missing: run make rtl")
    (tmp_path / "rq_seq.vvp").symlink_to(VVP)
    bridge = (ROOT / "sim" / "rq_seq_bridge.spice").read_text().replace("$ROOT/build/rtl/rq_seq.vvp", "./rq_seq.vvp")
    (tmp_path / "bridge.spice").write_text(bridge)
    write_clock(tmp_path, 50e-6)
    deck = [title, ".param vdd=1.8", ".include bridge.spice", *SOURCES, *lines, ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                pass
    return found, done.stdout


def test_bridge_order_matches_the_frame(tmp_path):
    levels = {"n_cat": 3, "n_ano": 3, "t_phase": 5, "t_gap": 2, "t_dis": 2, "trim": 15, "dis_en": 1, "cat_first": 1}
    deck = []
    for pin in PINS[3:]:
        name = pin.rstrip("0123456789")
        bit = int(pin[len(name):]) if pin[len(name):] else 0
        deck.append(f"v{pin} {pin} 0 {1.8 if levels[name] >> bit & 1 else 0}")
    deck += [f"rl_{line} {line} 0 100k" for line in sorted({line for line, _, _ in EXPECTED})]
    deck += [".control", "tran 50n 44u"]
    deck += [f"meas tran c{k} find v({line}) at={time}u" for k, (line, time, _) in enumerate(EXPECTED)]
    deck += [".endc"]
    printed, out = run_bridge(tmp_path, "bridge order", deck)
    found = {int(name[1:]): value for name, value in printed.items() if name[0] == "c" and name[1:].isdigit()}
    assert len(found) == len(EXPECTED), out[-2000:]
    wrong = [(EXPECTED[k], found[k]) for k in range(len(EXPECTED)) if abs(found[k] - 1.8 * EXPECTED[k][2]) > 0.3]
    assert not wrong


def test_line_edges_start_where_the_clock_edge_ends(tmp_path):
    deck = [f"v{pin} {pin} 0 0" for pin in PINS[3:]]
    deck += ["rl_sel sel_p0 0 100k", "rl_smp smp_p0 0 100k", ".control", "tran 50n 8u",
             "meas tran rise find time when v(sel_p0)=0.9 rise=1", "meas tran fall find time when v(smp_p0)=0.9 fall=1",
             ".endc"]
    printed, out = run_bridge(tmp_path, "line edges", deck)
    assert "rise" in printed and "fall" in printed, out[-2000:]

    # each 2 ns line edge starts at 2 ns past its clock edge, so it crosses mid-rail at 3 ns
    assert printed["rise"] == pytest.approx(6.003e-6, abs=0.2e-9)
    assert printed["fall"] == pytest.approx(6.503e-6, abs=0.2e-9)


def test_clock_edges_fall_where_the_lines_expect_them():
    rows = [line.split() for line in clock_text(2e-6).split("\n") if line and not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    states = [row[1] for row in rows]
    assert times[:4] == pytest.approx([0, 1.5e-9, 0.5015e-6, 1.0015e-6], abs=1e-15)
    assert states[:4] == ["0s", "1s", "0s", "1s"]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the clock runs a period past the stop, so a run never outlasts it
    assert times[-1] > 3e-6
