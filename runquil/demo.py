"""The whole channel at typical: prints its figures and plots one frame."""

import os
import re
import subprocess
from pathlib import Path

from .datasheet import draw_frame

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "runquil.sim.channel" / "spec" / "channel" / "tt"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "runquil" / "spec" / "channel" / "tt"
PLOT = ROOT / "build" / "demo" / "channel_tt.png"
TITLE = "One frame at tt: 96 refresh slots, then 1 mA for 20 us each way (schematic, extracted N array)"
POLL_S = 15
POLLS = 600
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")


def last_analysis_s(log):
    """ngspice's analysis time from a finished run's log, or None."""
    try:
        found = ANALYSIS.findall(log.read_text(errors="replace"))
    except OSError:
        return None
    return float(found[-1]) if found else None


def ngspice_cpu_s(folder):
    """CPU seconds of the ngspice process working in folder, or None while there is none."""
    ticks = os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if Path(os.readlink(entry / "cwd")).resolve() != folder.resolve():
                continue
            if not (entry / "cmdline").read_bytes().split(b"\0")[0].endswith(b"ngspice"):
                continue
            # utime and stime follow the command name, which may hold spaces
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        return (int(fields[11]) + int(fields[12])) / ticks
    return None


def progress(cpu, expected):
    if cpu is None:
        return "building the netlist"
    if expected:
        return f"simulating the frame: {cpu:.0f} s of CPU, about {min(99, 100 * cpu / expected):.0f}% of the last run's {expected:.0f} s"
    return f"simulating the frame: {cpu:.0f} s of CPU"


def main():
    csv = RUN / "electrode.csv"
    expected = last_analysis_s(RUN / "main.log") or last_analysis_s(SIGNOFF_RUN / "main.log")
    csv.unlink(missing_ok=True)
    # ngspice's own progress lines are off in the sign-off's start-up file, so the
    # run's CPU time is shown against the last run's instead
    run = subprocess.Popen(["signoff", "sim", "signoff/runquil.toml", "channel", "--corner", "tt"], cwd=ROOT)
    for _ in range(POLLS):
        try:
            run.wait(timeout=POLL_S)
            break
        except subprocess.TimeoutExpired:
            print(progress(ngspice_cpu_s(RUN), expected), flush=True)
    done = run.wait()
    if not csv.exists():
        raise SystemExit("the channel run failed; see " + str(RUN))
    if done != 0:
        print("note: a row is missed at tt; the figures above say which")
    draw_frame(csv, TITLE, PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
