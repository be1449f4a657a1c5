"""Charge that the converter draws from the column at each sample, and the input capacitance that it presents."""

import numpy as np

from .wave import RecordError, at, crossings


def charges(time, clk, source, pin, resistance, capacitance, vdd):
    """Charge into the pin over each clock period, from one rising CLK edge to the next.

    The column is `resistance` from the source to the pin with `capacitance` on the pin, so the pin takes
    (source - pin)/R less C dv(pin)/dt. Returns the charges and the pin's change between the sampling instants
    (falling CLK edges) that bound each period's sample.
    """
    rises = crossings(time, clk, 0.5 * vdd, rising=True)
    falls = crossings(time, clk, 0.5 * vdd, rising=False)
    if len(rises) < 3:
        raise RecordError("the record holds fewer than three rising CLK edges")
    current = (source - pin) / resistance
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    through_r = np.diff(at(time, cumulative, rises))
    into_c = capacitance * np.diff(at(time, pin, rises))
    taken = through_r - into_c
    # the sample taken in the period from rises[k] ends at the first fall after it
    after = np.searchsorted(falls, rises[:-1])
    if np.any(after >= len(falls)) or np.any(falls[np.minimum(after, len(falls) - 1)] > rises[1:]):
        raise RecordError("a clock period holds no falling edge")
    ends = falls[after]
    held = at(time, pin, ends)
    return taken[1:], np.diff(held)


def figures(time, clk, sources, pins, resistance, capacitance, vdd, first):
    """Largest and rms charge per sample over both pins from `first` on (fC), and the capacitance (fF) that a
    straight line of charge against the pin's step between samples gives."""
    taken, steps = [], []
    for source, pin in zip(sources, pins):
        charge, step = charges(time, clk, source, pin, resistance, capacitance, vdd)
        rises = crossings(time, clk, 0.5 * vdd, rising=True)[1:-1]
        keep = rises >= first
        taken.append(charge[keep])
        steps.append(step[keep])
    taken, steps = np.concatenate(taken), np.concatenate(steps)
    if len(taken) < 4 or np.ptp(steps) < 1e-3:
        raise RecordError("too few samples, or too little input movement, to fit an input capacitance")
    slope, _ = np.polyfit(steps, taken, 1)
    return {"kickback_max_fc": 1e15 * np.max(np.abs(taken)), "kickback_rms_fc": 1e15 * np.sqrt(np.mean(taken ** 2)),
            "input_cap_ff": 1e15 * slope}
