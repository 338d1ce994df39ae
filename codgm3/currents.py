"""Bias currents of the whole amplifier, read from the end of a short transient."""

import numpy as np

from codgm3 import measure

# Last share of the transient that must be flat, and how flat
TAIL_SHARE = 0.25
FLAT = 1e-3


def subcircuit(text, cell):
    """Instance lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in text.replace("\n+", " ").splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside and keyword[0] == "x":
            lines.append(words)
    raise measure.MeasurementError(f"no .subckt {cell} in the netlist")


def transistors(text, cell, kind, gate, channel):
    """Names and models of a cell's transistors of this kind (nfet, pfet) whose gate is on gate and one of
    whose channel ends is on channel.

    The extraction may swap drain and source and merge or split fingers, so transistors are found by
    their nets, not by their names.
    """
    found = []
    for words in subcircuit(text, cell):
        if len(words) < 6 or f"__{kind.lower()}_" not in words[5].lower():
            continue
        drain, node, source = (word.lower() for word in words[1:4])
        if node == gate.lower() and channel.lower() in (drain, source):
            found.append((words[0].lower(), words[5].lower()))
    if not found:
        raise measure.MeasurementError(f"no {kind} in {cell} with its gate on {gate} and a channel end on {channel}")
    return found


def probe(path, model):
    """ngspice vector of a kit transistor's drain current at an instance path such as xdut.xbalun.xmcs."""
    return f"@m.{path}.m{model}[id]"


def settled(values, name="current"):
    """Final value of a trace whose last quarter is flat; a trace still moving raises."""
    values = np.asarray(values, dtype=float)
    if values.size < 8 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{name}: no usable trace")
    final = values[-1]
    tail = values[int(values.size * (1 - TAIL_SHARE)):]
    if final == 0 or np.max(np.abs(tail - final)) > FLAT * abs(final):
        raise measure.MeasurementError(f"{name}: not settled at the end of the transient")
    return float(final)


def in_lsb(current, nominal, code):
    """A current at an auxiliary code in LSBs of that code's nominal current (nominal over code)."""
    if code < 1:
        raise measure.MeasurementError("the auxiliary current has no LSB at code 0")
    if nominal <= 0:
        raise measure.MeasurementError("nominal auxiliary current is not positive")
    return abs(current) * code / nominal

