"""Static figures from a ramp: missing codes, DNL, INL, offset and gain error."""

import numpy as np

LSB = 0.0125
CODES = 64


def missing_codes(codes, low=1, high=62):
    """Codes from low to high that never appear."""
    seen = set(int(code) for code in codes)
    return [code for code in range(low, high + 1) if code not in seen]


def line_fit(inputs, codes, low=1, high=62):
    """Offset and gain error in LSB from a least-squares line of code against input, codes low..high only.

    The ideal converter gives code = 32 + input / LSB - 0.5 on average (its 31-to-32 transition at zero input).
    Offset is the input, in LSB, at which the fitted line reaches that ideal mid-scale value; gain error is the
    fitted slope's departure from one code per LSB, in LSB over the full scale of 64 codes.
    """
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    keep = (codes >= low) & (codes <= high)
    if keep.sum() < 4:
        raise ValueError("fewer than four samples lie between the end codes")
    slope, intercept = np.polyfit(inputs[keep] / LSB, codes[keep], 1)
    offset = (31.5 - intercept) / slope
    gain_error = (slope - 1.0) * CODES
    return offset, gain_error


def profile(inputs, codes, low=1, high=62):
    """Transition codes, DNL and INL in LSB from code transitions on a monotonic ramp (code density would need
    more samples). DNL k is the width of the step from transition k to the next one.

    A transition is placed mid-way between the last input below it and the first input at or above it.
    """
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, int)
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    edges = {}
    for code in range(low, high + 2):
        above = np.nonzero(codes >= code)[0]
        below = np.nonzero(codes < code)[0]
        if len(above) and len(below):
            first_above = above[0]
            last_below = below[below < first_above]
            if len(last_below):
                edges[code] = 0.5 * (inputs[last_below[-1]] + inputs[first_above])
    known = sorted(edges)
    if len(known) < 3:
        raise ValueError("too few code transitions to compute DNL")
    widths = np.diff([edges[code] for code in known]) / np.diff(known) / LSB
    dnl = widths - 1.0
    ideal = (np.array(known) - 32) * LSB
    actual = np.array([edges[code] for code in known])
    fit = np.polyfit(ideal, actual, 1)
    inl = (actual - np.polyval(fit, ideal)) / LSB
    return np.array(known), dnl, inl


def dnl_inl(inputs, codes, low=1, high=62):
    """Worst DNL and INL in LSB (see profile)."""
    _, dnl, inl = profile(inputs, codes, low, high)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))
