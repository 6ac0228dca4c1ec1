"""Counts devices that leave their voltage rating at any instant of a run.

Ratings follow the kit's device names: thin-oxide 1.8 V devices are held to
the core's highest supply of 1.98 V, rounded to 2.0 V, across any two
terminals; g5v0d10v5 devices to 5.5 V from the gate to any terminal and
10.5 V across drain, source and body. A reading counts as a violation once it
passes the rating by more than 2%, which leaves room for edge ringing of a few
tens of millivolts but not for a wrong bias.
"""

import dataclasses
import re

import numpy as np

MARGIN = 1.02
THIN = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$", re.I)

# (terminal pair, rating in volts), terminals in the kit's order d g s b
THIN_PAIRS = [((a, b), 2.0) for a in range(4) for b in range(a + 1, 4)]
THICK_PAIRS = [((1, 0), 5.5), ((1, 2), 5.5), ((1, 3), 5.5), ((0, 2), 10.5), ((0, 3), 10.5), ((2, 3), 10.5)]


class OverstressError(ValueError):
    pass


@dataclasses.dataclass
class Finding:
    device: str
    model: str
    terminals: str
    volts: float
    rating: float
    time: float


def ratings(model):
    if THIN.match(model):
        return THIN_PAIRS
    if THICK.match(model):
        return THICK_PAIRS
    return None


def scan(devices, time, voltages):
    """Findings for every MOS device whose terminal voltages pass a rating.

    voltages maps flat node names to waveforms on time; node "0" is ground.
    A device on a node with no waveform can't be judged, so that is an error.
    """
    time = np.asarray(time, dtype=float)
    names = "dgsb"
    findings, judged = [], 0
    for device in devices:
        pairs = ratings(device.model)
        if pairs is None:
            continue
        waves = []
        for node in device.nodes:
            if node == "0":
                waves.append(np.zeros_like(time))
            elif node in voltages:
                waves.append(np.asarray(voltages[node], dtype=float))
            else:
                raise OverstressError(f"{device.path}: no waveform for node {node}")
        if any(wave.shape != time.shape or not np.all(np.isfinite(wave)) for wave in waves):
            raise OverstressError(f"{device.path}: a waveform is garbled")
        judged += 1
        worst = None
        for (a, b), rating in pairs:
            span = np.abs(waves[a] - waves[b])
            k = int(np.argmax(span))
            if span[k] > rating * MARGIN and (worst is None or span[k] / rating > worst.volts / worst.rating):
                worst = Finding(device.path, device.model, names[a] + names[b], float(span[k]), rating, float(time[k]))
        if worst:
            findings.append(worst)
    if judged == 0:
        raise OverstressError("no MOS device was judged")
    return findings
