"""Figures from what a deck left in its run folder ($SIGNOFF_DIR)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, inl_lsb, phase_margin_deg

IDAC_LINE = re.compile(r"^idac_code\s+(\S+)\s+(\S+)\s*$")
STAB_CASES = [(side, end) for side in ("n", "p") for end in ("lo", "hi")]
STAB_CELLS = (1, 32)


def idac_points(text):
    """The 32 (code, current) pairs that the idac deck echoes, each code once."""
    found = {}
    for line in text.split("\n"):
        match = IDAC_LINE.match(line.strip())
        if not match:
            continue
        try:
            code, current = int(match[1]), float(match[2])
        except ValueError:
            raise MeasureError(f"garbled line: {line.strip()!r}") from None
        if code in found:
            raise MeasureError(f"code {code} appears twice")
        found[code] = current
    if sorted(found) != list(range(32)):
        raise MeasureError(f"expected codes 0 to 31, found {len(found)}: {sorted(found)[:5]}...")
    return [found[code] for code in range(32)]


def idac(folder):
    currents = idac_points((folder / "run.log").read_text(errors="replace"))
    # sink current: the DAC draws from iout, printed as the source's current
    currents = np.abs(np.asarray(currents))
    print(f"inl_lsb = {inl_lsb(range(32), currents):.6g}")
    print(f"idac_fs_ua = {currents[15] * 1e6:.6g}")


def loop_file(path):
    """Frequency and complex return ratio from a wrdata file (frequency, real, imaginary)."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or not re.match(r"[-+0-9.]", words[0]):
            continue
        if len(words) != 3:
            raise MeasureError(f"{path.name}: expected frequency, real and imaginary, got {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path.name}: garbled line {line!r}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path.name}: too few points")
    data = np.asarray(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def stab(folder):
    for side, end in STAB_CASES:
        margins = {}
        for cells in STAB_CELLS:
            freq, loop = loop_file(folder / f"stab_{side}_{end}_{cells}.txt")
            margins[cells], crossing = phase_margin_deg(freq, loop)
            print(f"pm_{side}_{end}_{cells}cell_deg = {margins[cells]:.4g}")
            print(f"fu_{side}_{end}_{cells}cell_mhz = {crossing / 1e6:.4g}")
        print(f"pm_deg = {min(margins.values()):.4g}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("idac", "stab"):
        raise SystemExit("usage: python3 -m runquil.post idac|stab")
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        {"idac": idac, "stab": stab}[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}")
        raise SystemExit(1) from None


if __name__ == "__main__":
    main(sys.argv[1:])
