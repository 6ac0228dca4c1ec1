"""Bench-driven control lines: slots of set lines turned into PWL sources.

Each slot lists the lines held high for the whole slot and the sampling lines
high for its first half, as the sequencer drives them. Edges follow the slot's
start and middle with the bridges' 2 ns.
"""

import dataclasses

from .gen import analog_lines

EDGE = 2e-9
DRIVE_OHMS = "1.2k"


@dataclasses.dataclass
class Slot:
    high: frozenset = frozenset()
    sample: frozenset = frozenset()
    length: float = 1e-6
    sample_length: float = 0.5e-6
    mark: str = ""


def slot(*high, sample=(), length=1e-6, sample_length=None, mark=""):
    return Slot(frozenset(high), frozenset(sample), length, sample_length if sample_length is not None else length / 2, mark)


def times(slots):
    """Start time of each slot, and the end of the last."""
    found, now = [], 0.0
    for one in slots:
        found.append(now)
        now += one.length
    return found, now


def levels(slots, line):
    """(time, level) corners of one line, level 0 or 1; the first is its level at t = 0."""
    starts, end = times(slots)
    smpb = line.startswith("smpb_n")
    twin = line.replace("smpb_n", "smp_n") if smpb else None
    corners = []
    for start, one in zip(starts, slots):
        if smpb:
            pieces = [(start, 0), (start + one.sample_length, 1)] if twin in one.sample else [(start, 1)]
        elif line in one.sample:
            pieces = [(start, 1), (start + one.sample_length, 0)]
        else:
            pieces = [(start, 1 if line in one.high else 0)]
        for when, level in pieces:
            if not corners:
                corners.append((0.0, level))
            elif level != corners[-1][1]:
                corners.append((when, level))
    return corners, end


def pwl(corners, vdd, end):
    points = [(0.0, corners[0][1] * vdd)]
    for when, level in corners[1:]:
        if when <= points[-1][0]:
            raise ValueError(f"line changes at {when:g} s, before its last edge ends")
        points.append((when, points[-1][1]))
        points.append((when + EDGE, level * vdd))
    points.append((max(end, points[-1][0] + EDGE), points[-1][1]))
    return " ".join(f"{when:.9g} {volts:.6g}" for when, volts in points)


def sources(slots, vdd, held=()):
    """SPICE lines that drive every control line of rq_channel through a driver's resistance.

    Lines in held stay high for the whole run.
    """
    lines = []
    for line in analog_lines():
        corners, end = levels(slots, line)
        if line in held:
            corners = [(0.0, 1)]
        if len(corners) == 1 and corners[0][1] == 0:
            lines.append(f"r{line} {line} 0 {DRIVE_OHMS}")
            continue
        if len(corners) == 1:
            lines.append(f"v{line} s_{line} 0 {corners[0][1] * vdd}")
        else:
            lines.append(f"v{line} s_{line} 0 pwl({pwl(corners, vdd, end)})")
        lines.append(f"r{line} s_{line} {line} {DRIVE_OHMS}")
    return lines
