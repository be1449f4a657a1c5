"""Writes the synthetic records in this folder (run from the project root: python3 tests/cases/make_cases.py).

Each record imitates what a bench writes: wrdata columns with a single time scale, and a side file of
`name value` lines. The converter in them is ideal unless a case says otherwise.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD, PERIOD, LSB = 1.2, 100e-9, 0.0125
BITS = ["d5", "d4", "d3", "d2", "d1", "d0"]


def ideal(volts, offset=0.0):
    return int(np.clip(np.floor(32 + (volts - offset) / LSB), 0, 63))


def record(name, inputs, convert, cycles_after=4, valid_at=None, columns=("vinp", "vinn"), pins=False):
    """CLK rises at k*PERIOD and falls half a period later; sample k is taken at the falling edge of cycle
    k + 1 and its code appears at D on the rising edge 2.5 cycles later. With pins, the macro's pins follow the
    sources exactly (a converter that draws no charge)."""
    count = len(inputs) + cycles_after + 2
    rows, edge = [], 0.2e-9
    codes = {}
    for k, volts in enumerate(inputs):
        codes[k + 4] = convert(k, volts)  # sampled at (k + 1.5) periods, shown from (k + 4) periods
    for cycle in range(count):
        start = cycle * PERIOD
        code = codes.get(cycle, codes.get(max((c for c in codes if c <= cycle), default=-1), 0))
        points = [(0, 0.0), (edge, VDD), (PERIOD / 2, VDD), (PERIOD / 2 + edge, 0.0), (PERIOD - edge, 0.0)]
        if valid_at is not None and edge < valid_at - start - edge < valid_at - start < PERIOD / 2:
            # VALID rises within the clock-high half: give its edge rows of its own
            points[2:2] = [(valid_at - start - edge, VDD), (valid_at - start, VDD)]
        for offset, clk in points:
            time = start + offset
            sample = min(max(time / PERIOD - 1.5, 0), len(inputs) - 1)
            volts = np.interp(sample, np.arange(len(inputs)), inputs)
            bits = [VDD * ((code >> (5 - i)) & 1) for i in range(6)]
            if offset == 0 and cycle in codes:  # D changes on the rising edge
                previous = codes.get(cycle - 1, code)
                bits = [VDD * ((previous >> (5 - i)) & 1) for i in range(6)]
            valid = VDD if valid_at is not None and time >= valid_at else 0.0
            rows.append([time, clk, 0.6 + volts / 2, 0.6 - volts / 2, valid, *bits]
                        + ([0.6 + volts / 2, 0.6 - volts / 2] if pins else []))
    header = ["time", "clk", *columns, "valid", *BITS, *(["pinp", "pinn"] if pins else [])]
    lines = [" ".join(f"{name:>15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


def kickback(name, inputs, input_cap, resistance=1e3, column_cap=1e-12):
    """A converter whose pins present input_cap to the column: in each period the pin moves from the last sample
    to the next over 1 to 6 ns after the rising CLK edge, and the source drives the charge of both the pin's
    capacitor and the converter through the resistance as a triangle of current over the same 5 ns."""
    rows = []
    levels = np.concatenate([[0.0], inputs]) / 2
    for cycle in range(1, len(levels)):
        start = cycle * PERIOD
        step = levels[cycle] - levels[cycle - 1]
        peak = 2 * (input_cap + column_cap) * step / 5e-9
        for offset, clk, moved, current in [(0, 0.0, 0, 0), (0.2e-9, VDD, 0, 0), (1e-9, VDD, 0, 0),
                                            (3.5e-9, VDD, 0.5, peak), (6e-9, VDD, 1, 0), (PERIOD / 2, VDD, 1, 0),
                                            (PERIOD / 2 + 0.2e-9, 0.0, 1, 0), (PERIOD - 0.2e-9, 0.0, 1, 0)]:
            half = levels[cycle - 1] + moved * step
            drop = resistance * current
            rows.append([start + offset, clk, 0.6 + half + drop, 0.6 - half - drop, 0.6 + half, 0.6 - half])
    header = ["time", "clk", "vinp", "vinn", "pinp", "pinn"]
    lines = [" ".join(f"{name:>15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")
    parameters(name, vdd=VDD, first=2 * PERIOD, rsource=resistance, csource=column_cap)


def pipeline(volts):
    """(code, flash count, MDAC3's residue) of an ideal pipeline: three 1.5-bit stages, then the flash."""
    residue, weights = volts, 0
    for weight in (16, 8, 4):
        decision = int(residue > 0.1) + int(residue > -0.1)
        residue = 2 * residue - (decision - 1) * 0.4
        weights += weight * decision
    count = int(np.sum(residue > -0.3 + 0.1 * np.arange(7)))
    return weights + count, count, residue


def flash_record(name, inputs, convert, cycles_after=4):
    """The flash record of a ramp (NAME_fine.txt): CLK as in record(); the flash strobe (cmpb) rises 1 ns after
    the falling edge two cycles after sampling and stays high 5 ns; MDAC3's residue for the sample is on r3p - r3n
    from the rising edge before the strobe, and the flash's decisions f0..f6 from 2 ns after the strobe."""
    count, edge = len(inputs) + cycles_after + 2, 0.2e-9
    header = ["time", "clk", "xdut.cmpb", "xdut.r3p", "xdut.r3n", *[f"f{k}" for k in range(7)]]
    rows = []
    for cycle in range(count):
        start = cycle * PERIOD
        sample = cycle - 3  # sampled at (sample + 1.5) periods, strobed at (sample + 3.5) periods
        residue = convert(inputs[sample])[2] if 0 <= sample < len(inputs) else 0.0
        flash = convert(inputs[sample])[1] if 0 <= sample < len(inputs) else 0
        before = convert(inputs[sample - 1])[1] if 0 <= sample - 1 < len(inputs) else 0
        half = PERIOD / 2
        points = [(0, 0.0, 0.0, before), (edge, VDD, 0.0, before), (half, VDD, 0.0, before),
                  (half + edge, 0.0, 0.0, before), (half + 1e-9, 0.0, 0.0, before),
                  (half + 1e-9 + edge, 0.0, VDD, before), (half + 3e-9, 0.0, VDD, before),
                  (half + 3e-9 + edge, 0.0, VDD, flash), (half + 6e-9, 0.0, VDD, flash),
                  (half + 6e-9 + edge, 0.0, 0.0, flash), (PERIOD - edge, 0.0, 0.0, flash)]
        for offset, clk, strobe, decided in points:
            bits = [VDD * (k < decided) for k in range(7)]
            # the residue moves to this sample's in the first 0.2 ns of the cycle
            r3 = residue if offset > 0 else (convert(inputs[sample - 1])[2] if 0 <= sample - 1 < len(inputs) else 0.0)
            rows.append([start + offset, clk, strobe, 0.6 + r3 / 2, 0.6 - r3 / 2, *bits])
    lines = [" ".join(f"{name:>15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / f"{name}_fine.txt").write_text("\n".join(lines) + "\n")


def parameters(name, **values):
    (HERE / f"{name}.par").write_text("".join(f"{key} {value:.9g}\n" for key, value in values.items()))


def main():
    first = 1.5 * PERIOD

    ramp = -0.4 + LSB / 4 + np.arange(128) * LSB / 2
    record("ramp_ideal", ramp, lambda k, v: ideal(v))
    parameters("ramp_ideal", vdd=VDD, first=first, count=128)
    record("ramp_missing_33", ramp, lambda k, v: 34 if ideal(v) == 33 else ideal(v))
    parameters("ramp_missing_33", vdd=VDD, first=first, count=128)
    record("ramp_offset_gain", ramp, lambda k, v: int(np.clip(np.floor(32 + 1.05 * (v - 0.00625) / LSB), 0, 63)))
    parameters("ramp_offset_gain", vdd=VDD, first=first, count=128)

    # offset +0.3 LSB and gain error -0.6 LSB, seen by a pipeline that is ideal after its input
    def fine_converter(volts):
        return pipeline((1 - 0.6 / 64) * (volts - 0.3 * LSB))
    record("fine_offset_gain", ramp, lambda k, v: fine_converter(v)[0])
    flash_record("fine_offset_gain", ramp, fine_converter)
    parameters("fine_offset_gain", vdd=VDD, first=first, count=128)

    sweep = -LSB + np.arange(40) * 2 * LSB / 39
    record("offset_plus_5mv", sweep, lambda k, v: ideal(v, 0.005))
    parameters("offset_plus_5mv", vdd=VDD, first=first, count=40)
    record("offset_minus_5mv", sweep, lambda k, v: ideal(v, -0.005))
    parameters("offset_minus_5mv", vdd=VDD, first=first, count=40)

    tone = 0.39 * np.sin(2 * np.pi * 61 * np.arange(128) / 128)
    record("sine_ideal", tone, lambda k, v: ideal(v), pins=True)
    parameters("sine_ideal", vdd=VDD, first=first, count=128, cycles=61, rsource=1e3, csource=1e-12)
    kickback("kickback_400ff", tone, 400e-15)

    # Power-down released at 100 ns; codes arrive on rising edges from 400 ns. The last code outside
    # +-1 LSB of final arrives at 800 ns and the next good one at 900 ns. VALID rises at 650 ns, so two
    # codes outside +-1 LSB are shown as valid.
    dc = np.full(12, 0.27)
    wrong = {0: 31, 1: 31, 2: 45, 3: 50, 4: 51}
    record("wakeup_late_code", dc, lambda k, v: wrong.get(k, ideal(v)), valid_at=650e-9)
    parameters("wakeup_late_code", vdd=VDD, release=100e-9, settle=20e-9, vin=0.27)
    record("wakeup_stuck", dc, lambda k, v: 31, valid_at=650e-9)
    parameters("wakeup_stuck", vdd=VDD, release=100e-9, settle=20e-9, vin=0.27)
    # VALID rises 3 ns after the edge that brings the last code outside +-1 LSB (800 ns); that code is read
    # 20 ns after its edge, with VALID already high, so it is presented as valid
    record("wakeup_valid_after_edge", dc, lambda k, v: wrong.get(k, ideal(v)), valid_at=803e-9)
    parameters("wakeup_valid_after_edge", vdd=VDD, release=100e-9, settle=20e-9, vin=0.27)

    levels = np.linspace(-0.4, 0.4, 9)
    bow = {4: 0.002}
    record("sh_bow_2mv", levels, lambda k, v: 0, columns=("vinp", "vinn"))
    text = (HERE / "sh_bow_2mv.txt").read_text().splitlines()
    header = text[0].split() + ["outp", "outn"]
    rows = []
    for line in text[1:]:
        values = [float(word) for word in line.split()]
        time = values[0]
        held = min(max(int(time / PERIOD - 1.5), 0), len(levels) - 1)
        out = levels[held] + bow.get(held, 0.0)
        rows.append(values + [0.6 + out / 2, 0.6 - out / 2])
    lines = [" ".join(f"{name:>15}" for name in header)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / "sh_bow_2mv.txt").write_text("\n".join(lines) + "\n")
    parameters("sh_bow_2mv", vdd=VDD, first=first, count=9, hold=40e-9)

    (HERE / "garbled.txt").write_text(" time clk vinp\n 0 0 0.6\n 1e-9 abc 0.6\n")
    (HERE / "empty.txt").write_text("")


if __name__ == "__main__":
    main()
