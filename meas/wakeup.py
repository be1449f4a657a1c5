"""Wake-up time from power-down release, and the checks that keep it honest."""

import numpy as np


def wakeup(arrivals, codes, valid_rise, release, expected, tolerance=1, settle=0.0):
    """(wakeup_s, final_error, early_valid_codes) for codes arriving at D after the power-down release.

    arrivals: the time each code appears at D; codes: the codes; valid_rise: VALID's rising time (None if it
    never rose); release: the PD release time; expected: the code the settled converter gives for the input;
    settle: how long after its arrival a code is read.
    The wake-up ends at the arrival of the first code after the last one that lies outside +-tolerance of the
    final code, or at VALID's rise if that is later. final_error is |last code - expected|, so a converter that
    never starts (its last code far from the input's code) shows. early_valid_codes counts codes presented
    while VALID is high that lie outside +-tolerance of the final code. A code counts as presented under VALID
    when VALID has risen by its read instant: VALID rises a few ns after the edge that brings its first code.
    """
    arrivals, codes = np.asarray(arrivals, float), np.asarray(codes, int)
    if len(codes) < 2 or len(arrivals) != len(codes):
        raise ValueError("need two or more codes, each with its arrival time")
    if np.any(np.diff(arrivals) <= 0) or arrivals[0] < release:
        raise ValueError("arrival times must rise and follow the release")
    if valid_rise is None:
        raise ValueError("VALID never rose")
    final = codes[-1]
    bad = np.nonzero(np.abs(codes - final) > tolerance)[0]
    if len(bad) and bad[-1] == len(codes) - 1:
        raise ValueError("the last code lies outside the tolerance of itself")
    settled = arrivals[bad[-1] + 1] if len(bad) else arrivals[0]
    end = max(settled, valid_rise)
    shown = arrivals + settle >= valid_rise
    early = int(np.sum(np.abs(codes[shown] - final) > tolerance))
    return end - release, abs(int(final) - int(expected)), early


def ideal_code(volts, lsb=0.0125):
    """The code of an ideal converter (31-to-32 transition at zero), clipped to 0..63."""
    return int(np.clip(np.floor(32 + volts / lsb), 0, 63))
