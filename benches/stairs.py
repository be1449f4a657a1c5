"""Writes the flash block deck's input staircase (benches/model_flash.sp) to standard output.

One staircase across the whole flash range serves all seven comparators, which are strobed together at every
level: level 0 (-0.4 V) leaves every comparator low; then LEVELS levels STEP apart from FIRST, each applied about
4 ns before its strobe (strobes every 10 ns from 1 ns), as a PWL on the differential level node `lvl`.
Usage: python3 benches/stairs.py > lines   (then paste them under the deck's comment that names this script)
"""
import sys

FIRST, STEP, LEVELS = -0.356, 0.008, 90   # -0.356 V to +0.356 V: every threshold +-56 mV around its nominal


def points():
    yield 0.0, -0.400
    yield 7e-9, -0.400
    for j in range(LEVELS):
        level = FIRST + STEP * j
        yield 10e-9 * j + 7.2e-9, level
        if j < LEVELS - 1:
            yield 10e-9 * (j + 1) + 7e-9, level


def main():
    pairs = [f"{t * 1e9:.1f}n {v:+.3f}" for t, v in points()]
    lines = ["vlvl lvl 0 pwl"]
    for i in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[i:i + 8]))
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
