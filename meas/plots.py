"""Plots of the newest typical-corner records under a folder: the ramp (codes against input with DNL and INL), the
sine's spectrum, the model's spectrum (typical corner, first mismatch sample), the offset histogram over the
mismatch samples and the wake-up. Every plot named (all five by default) must find its records.

Usage: python3 -m meas.plots SEARCH_FOLDER OUTPUT_FOLDER [ramp|sine|model|offset|wakeup ...]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import codes, datasheet, linearity
from .post import parameters
from .wave import read


def newest(folder, name):
    """The newest record of that name at the typical corner (a folder named typ), where a run has corners."""
    found = sorted(Path(folder).rglob(f"{name}.txt"), key=lambda path: path.stat().st_mtime)
    typical = [path for path in found if "typ" in path.parts]
    if not found:
        raise FileNotFoundError(f"no {name}.txt under {folder}")
    return (typical or found)[-1]


def spectrum_plot(found, title, path):
    """The spectrum of a record of codes at 10 MS/s, in dB below its largest bin, DC left out."""
    power = np.abs(np.fft.rfft(found - np.mean(found))) ** 2
    power[0] = 0
    decibels = 10 * np.log10(np.maximum(power, 1e-12) / power.max())
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.stem(np.arange(len(power)) / len(found) * 10.0, decibels, bottom=-100)
    axes.set(xlabel="frequency (MHz)", ylabel="dBc", ylim=(-90, 5), title=title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def samples(path):
    par = parameters(path.with_suffix(".par"))
    record = read(path, ["clk", "vinp", "vinn", *codes.BITS])
    return codes.samples(record, par["vdd"], par["first"], int(par["count"])), par


def ramp_plot(search, output):
    (inputs, found), _ = samples(newest(search, "ramp"))
    figure, (axes, errors) = plt.subplots(1, 2, figsize=(10, 4), dpi=100)
    axes.step(1e3 * inputs, found, where="mid", label="transistors")
    axes.plot(1e3 * inputs, np.clip(np.floor(32 + inputs / 0.0125), 0, 63), ":", label="ideal")
    axes.set(xlabel="differential input (mV)", ylabel="output code", title="Ramp at the typical corner")
    axes.legend()
    axes.grid(alpha=0.3)
    known, dnl, inl = linearity.profile(inputs, found)
    errors.step(known[:-1], dnl, where="post", label="DNL")
    errors.plot(known, inl, "o-", markersize=3, label="INL")
    errors.set(xlabel="code", ylabel="LSB", ylim=(-1, 1), title="DNL and INL (0.5 LSB ramp steps)")
    errors.legend()
    errors.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "ramp.png")
    return output / "ramp.png"


def sine_plot(search, output):
    (_, found), par = samples(newest(search, "sine"))
    spectrum_plot(found, f"Coherent sine, {int(par['cycles'])} cycles in {len(found)} samples",
                  output / "sine_spectrum.png")
    return output / "sine_spectrum.png"


def model_plot(search, output):
    kept = sorted(Path(search).rglob("typ_sample_1/model_codes.txt"))
    if not kept:
        raise FileNotFoundError(f"no typ_sample_1/model_codes.txt under {search}")
    found = np.loadtxt(kept[-1], dtype=int)
    spectrum_plot(found, f"Model, typ sample 1: {len(found)}-sample coherent tone", output / "model_spectrum.png")
    return output / "model_spectrum.png"


def offset_plot(search, output):
    # each sample's printed offset_mv, read as the datasheet's table reads it; every sample must print one
    samples = [run for run in (Path(search) / "spec" / "offset").glob("*_sample_*") if run.is_dir()]
    offsets = {corner: values for (bench, name, corner), values in datasheet.figures(search).samples.items()
               if (bench, name) == ("offset", "offset_mv")}
    if not samples or sum(len(values) for values in offsets.values()) != len(samples):
        raise ValueError(f"{len(samples)} offset samples under {search} print "
                         f"{sum(len(values) for values in offsets.values())} offset figures, not one each")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    # the ramp's 0.64 mV steps, across the row's +-6 mV and one step more on each side
    axes.hist([offsets[c] for c in sorted(offsets)], bins=0.64 * np.arange(-11, 12) - 0.32, label=sorted(offsets))
    axes.axvline(-6, color="gray", linewidth=0.8)
    axes.axvline(6, color="gray", linewidth=0.8)
    axes.set(xlabel="offset (mV)", ylabel="samples",
             title=f"Offset, {sum(len(v) for v in offsets.values())} mismatch samples")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "offset_histogram.png")
    return output / "offset_histogram.png"


def wakeup_plot(search, output):
    # the first wake-up: the code and VALID after the release
    record = newest(search, "wakeup")
    par = parameters(record.parent / "wakeup_zero.par")
    data = read(record, ["time", "valid", *codes.BITS])
    code = sum((data[bit] > par["vdd"] / 2).astype(int) << (5 - k) for k, bit in enumerate(codes.BITS))
    keep = data["time"] <= par["end"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(1e9 * (data["time"][keep] - par["release"]), code[keep], label="D")
    axes.plot(1e9 * (data["time"][keep] - par["release"]), 63 * (data["valid"][keep] > par["vdd"] / 2), ":",
              label="VALID")
    axes.axhline(32 + par["vin"] / 0.0125, color="gray", linewidth=0.8, label="ideal code")
    axes.set(xlabel="time after PD release (ns)", ylabel="code", title=f"Wake-up from all-zero ({record.parent.name})")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "wakeup.png")
    return output / "wakeup.png"


PLOTS = {"ramp": ramp_plot, "sine": sine_plot, "model": model_plot, "offset": offset_plot, "wakeup": wakeup_plot}


def main(argv):
    if len(argv) < 3 or any(name not in PLOTS for name in argv[3:]):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    search, output = Path(argv[1]), Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    try:
        wrote = [PLOTS[name](search, output) for name in (argv[3:] or PLOTS)]
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("wrote " + ", ".join(str(path) for path in wrote))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
