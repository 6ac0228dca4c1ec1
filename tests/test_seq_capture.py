import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_settings_are_captured_at_trig(tmp_path):
    binary = tmp_path / "capture.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "seq_capture_tb", "-o", binary, ROOT / "rtl" / "rq_seq.sv",
                    ROOT / "tests" / "cases" / "seq_capture_tb.sv"], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    found = re.search(r"capture frames=(\d+) misses=(\d+)", done.stdout)
    assert found, done.stdout
    assert found[1] == "2"
    assert found[2] == "0", done.stdout
