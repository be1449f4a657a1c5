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


FLASH_LSB = 0.1
FLASH_NOMINAL = -0.3 + FLASH_LSB * np.arange(7)


def flash_offset(thresholds):
    """The flash's offset in V: its seven thresholds' mean departure from their nominal -0.3 V to +0.3 V."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (7,) or not np.all(np.isfinite(thresholds)):
        raise ValueError("the flash needs seven finite thresholds")
    return float(np.mean(thresholds - FLASH_NOMINAL))


def fine_output(codes, flash_count, flash_input, offset):
    """Codes extended below the LSB by the flash's input: 16 d1 + 8 d2 + 4 d3 (the code less the flash's count)
    plus the flash input in flash LSBs, less the flash's offset, plus 3.5, the flash count's mean over an LSB.

    A flash LSB (0.1 V at MDAC3's output) is one LSB at the input, so an ideal converter gives 31.5 + input / LSB,
    the line that line_fit takes as ideal, and the stages' redundancy does not enter.
    """
    codes, flash_count, flash_input = (np.asarray(a, float) for a in (codes, flash_count, flash_input))
    if not (codes.shape == flash_count.shape == flash_input.shape) or codes.ndim != 1:
        raise ValueError("codes, flash counts and flash inputs differ in length")
    if np.any((flash_count < 0) | (flash_count > 7)) or not np.all(np.isfinite(flash_input)):
        raise ValueError("a flash count lies outside 0 to 7 or a flash input is not finite")
    return codes - flash_count + (flash_input - offset) / FLASH_LSB + 3.5


def fine_fit(inputs, fine):
    """Offset and gain error in LSB, as line_fit gives them, from a line through the fine output at the inputs
    whose ideal codes lie within 1 to 62 (the same levels for every converter on the same ramp)."""
    inputs, fine = np.asarray(inputs, float) / LSB, np.asarray(fine, float)
    keep = (inputs >= -31) & (inputs < 31)
    if keep.sum() < 4 or inputs.shape != fine.shape:
        raise ValueError("fewer than four fine samples lie between the end codes")
    slope, intercept = np.polyfit(inputs[keep], fine[keep], 1)
    return (31.5 - intercept) / slope, (slope - 1.0) * CODES
