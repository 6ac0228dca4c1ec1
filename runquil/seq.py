"""Sequencer bench: the self-checking testbench of rq_seq around the channel model, and the power-up reset test.

Both run in Icarus from source. Each testbench bounds itself by a count of clock cycles and prints its
figure only when it reaches its end, so a run that stops early leaves its figure missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = "model/rq_channel_rnm.sv"

# testbench, its sources and the figure it must print
RUNS = {
    "seq_unknown_tb": (["rtl/rq_seq.sv", "benches/seq_unknown_tb.sv"], "reset_unknown"),
    "seq_tb": (["rtl/rq_seq.sv", MODEL, "benches/seq_tb.sv"], "failures"),
}


class SeqError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N'; a missing, repeated or garbled line raises SeqError."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] != [name, "="]:
            continue
        if len(words) != 3 or not re.fullmatch(r"\d+", words[2]):
            raise SeqError(f"garbled line: {line.strip()}")
        values.append(int(words[2]))
    if not values:
        raise SeqError(f"'{name} = N' is missing")
    if len(values) > 1:
        raise SeqError(f"'{name}' is printed {len(values)} times")
    return values[0]


def run(top, sources, folder):
    """Compiles and runs one testbench in folder; returns what it printed."""
    for source in sources:
        if not source.is_file():
            raise SeqError(f"{source} is missing")
    binary = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise SeqError(f"iverilog failed on {top}:\n{built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SeqError(f"vvp failed on {top} (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m runquil.seq")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for top, (sources, name) in RUNS.items():
            text = run(top, [ROOT / source for source in sources], folder)
            print(text.rstrip())
            figure(text, name)
    except SeqError as error:
        print(f"error: {error}")
        raise SystemExit(1) from None


if __name__ == "__main__":
    main(sys.argv[1:])
