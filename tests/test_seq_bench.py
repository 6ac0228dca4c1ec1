from pathlib import Path

import pytest

from runquil.seq import MODEL, ROOT, SeqError, figure, run

RTL = (ROOT / "rtl" / "rq_seq.sv").read_text()
KNOWN = """frames = 69
checks = 397559
failures = 3
benches/seq_tb.sv:448: $finish called at 16984501000 (1ps)
"""


def test_figure_reads_the_count():
    assert figure(KNOWN, "failures") == 3
    assert figure(KNOWN, "frames") == 69
    assert figure("samples = 413\nreset_unknown = 0\n", "reset_unknown") == 0


@pytest.mark.parametrize("text", [
    "frames = 69\nchecks = 10\n",
    "timeout after 50001 cycles, 0 failures so far\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 2 of 7\n",
    "failures = 0\nfailures = 0\n",
    "",
])
def test_figure_refuses_a_missing_garbled_or_repeated_line(text):
    with pytest.raises(SeqError):
        figure(text, "failures")


def planted(tmp_path, old, new):
    """A copy of the sequencer with one line changed, for the tests below only."""
    assert RTL.count(old) == 1
    copy = tmp_path / "rq_seq.sv"
    copy.write_text(RTL.replace(old, new))
    return copy


def model():
    path = ROOT / MODEL
    if not path.is_file():
        pytest.fail(f"{path} is missing, so the sequencer's testbench cannot run")
    return path


def test_reset_test_counts_no_unknown_on_the_sequencer(tmp_path):
    text = run("seq_unknown_tb", [ROOT / "rtl" / "rq_seq.sv", ROOT / "benches" / "seq_unknown_tb.sv"], tmp_path)
    assert figure(text, "reset_unknown") == 0


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    copy = planted(tmp_path, "      iso_p_en <= 1'b0;\n      dis      <= 1'b1;\n", "      iso_p_en <= 1'b0;\n")
    text = run("seq_unknown_tb", [copy, ROOT / "benches" / "seq_unknown_tb.sv"], tmp_path)
    assert figure(text, "reset_unknown") >= 6


def test_testbench_passes_the_sequencer(tmp_path):
    text = run("seq_tb", [ROOT / "rtl" / "rq_seq.sv", model(), ROOT / "benches" / "seq_tb.sv"], tmp_path)
    assert figure(text, "failures") == 0
    assert figure(text, "frames") > 60


@pytest.mark.parametrize("old, new", [
    # the second path settles one gap slot late, in the edge that closes the out gate
    ("end else if (count_next == gap_slots - 8'd1) begin", "end else if (count_next == gap_slots) begin"),
    # one cell short in every phase, which only the model's charge and the selects show
    ("if (i <= last) cell_mask[i] = 1'b1;", "if (i < last) cell_mask[i] = 1'b1;"),
    # a trig taken during a frame
    ("end else if (mode == Idle && trig) begin", "end else if (trig) begin"),
])
def test_testbench_fails_a_changed_sequencer(tmp_path, old, new):
    copy = planted(tmp_path, old, new)
    text = run("seq_tb", [copy, model(), ROOT / "benches" / "seq_tb.sv"], tmp_path)
    assert figure(text, "failures") > 0
