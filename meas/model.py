"""The real-number model of safpipe6 with its correction logic, run in Icarus on a list of input levels.

Usage: python3 -m meas.model sine [PARAMS [CODES]]   (model.sndr_db, model.sfdr_db, model.enob; the tone's codes
                                                      go to CODES, one a line, for the datasheet's spectrum)
       python3 -m meas.model ramp RECORD [PARAMS]   (model ramp against a transistor ramp record)
       python3 -m meas.model params DIR SEED   (the model's parameters from the block decks' logs in DIR)
PARAMS is a file of `name value` lines for the model; without it every block is ideal.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import linearity, spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/comparator.sv", "model/sh.sv", "model/mdac.sv", "model/flash.sv", "model/safpipe6_model.sv",
           "rtl/correct.sv", "benches/model_tb.sv"]
FULL_SCALE = 0.4
TONE_COUNT = 1024
TONE_CYCLES = 511


class ModelError(RuntimeError):
    pass


def run(levels, params=None, workdir=None):
    """Codes of the model for one input level a sample, each with VALID high; raises if anything fails."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)):
        raise ModelError("the input levels are empty or not finite")
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        folder = Path(folder)
        (folder / "in.txt").write_text("".join(f"{level:.9e}\n" for level in levels))
        compiled = folder / "model.vvp"
        command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(compiled)]
        command += [str(ROOT / source) for source in SOURCES]
        _call(command)
        command = ["vvp", "-n", str(compiled), f"+input={folder / 'in.txt'}", f"+output={folder / 'out.txt'}"]
        if params is not None:
            if not Path(params).is_file():
                raise ModelError(f"no parameter file {params}")
            command.append(f"+params={Path(params).resolve()}")
        _call(command)
        try:
            rows = [line.split() for line in (folder / "out.txt").read_text().splitlines()]
            table = np.array(rows, int)
        except (OSError, ValueError) as error:
            raise ModelError(f"the model's output is unreadable: {error}") from None
    if table.shape != (len(levels), 3) or np.any(table[:, 0] != np.arange(len(levels))):
        raise ModelError(f"the model wrote {len(table)} codes for {len(levels)} levels")
    if np.any(table[:, 2] != 1):
        raise ModelError("a code was read while VALID was low")
    return table[:, 1]


def _call(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{command[0]} failed: {error}") from None
    # a message of $fatal or an error counts even where the status is zero
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "error" in result.stderr.lower():
        raise ModelError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")


def tone(count=TONE_COUNT, cycles=TONE_CYCLES, dbfs=-0.5):
    """A coherent sine, `cycles` periods in `count` samples, at dbfs below full scale."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def sine_figures(params=None, record=None):
    found = run(tone(), params)
    if record is not None:
        Path(record).write_text("".join(f"{code}\n" for code in found))
    sndr, sfdr, enob = spectrum.figures(found, TONE_CYCLES)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": enob}


def agreement(inputs, transistor_codes, params=None):
    """Offset and gain error of the model against the transistors on the same ramp levels, in LSB."""
    offset, gain = linearity.line_fit(inputs, transistor_codes)
    model_offset, model_gain = linearity.line_fit(inputs, run(inputs, params))
    return {"offset_diff_lsb": abs(model_offset - offset), "gain_diff_lsb": abs(model_gain - gain),
            "model_offset_lsb": model_offset, "model_gain_error_lsb": model_gain}


def _points(log, tag, count):
    """The `tag v1 v2 ...` lines of a block deck's log, as rows of floats; exactly `count` of them."""
    try:
        lines = [line.split()[1:] for line in Path(log).read_text(errors="replace").splitlines()
                 if line.startswith(tag + " ")]
        rows = np.array(lines, float)
    except (OSError, ValueError) as error:
        raise ModelError(f"{log}: {error}") from None
    if len(rows) != count or not np.all(np.isfinite(rows)):
        raise ModelError(f"{log}: {len(rows)} readable {tag} lines, {count} expected")
    return rows


def _residue_fit(level, residue, decision):
    """Stage gain a, DAC step b and offset c of residue = a level - b decision + c, least squares."""
    decision = np.rint(decision)
    if set(decision) != {-1.0, 0.0, 1.0}:
        raise ModelError(f"the stage's decisions {sorted(set(decision))} do not cover all three DAC states")
    matrix = np.column_stack([level, -decision, np.ones_like(level)])
    (gain, step, offset), *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    return gain, step, offset


def parameters(folder, seed):
    """Model parameters from the logs of the block decks (benches/model_*.sp) in `folder`."""
    folder = Path(folder)
    sh = _points(folder / "model_sh.log", "sh_point", 9)
    level, held, residue1, decision1, vref, threshold = sh.T
    params = {}
    # S/H: held = offset + gain x + bow2 x^2 + bow3 x^3
    bow3, bow2, gain, offset = np.polyfit(level, held, 3)
    params.update(sh_gain=gain, sh_offset=offset, sh_bow2=bow2, sh_bow3=bow3)
    # MDAC1 on the held value: residue = (1 + Cs/Cf) x - d (Cs/Cf) VREF + offset; finite gain and settling at
    # the window are in the fitted gain and step
    gain, step, offset = _residue_fit(held, residue1, decision1)
    reference = step / (gain - 1)
    params.update(m1_cs_cf=gain - 1, m1_offset=offset, m1_vrefp=0.6 + reference / 2, m1_vrefn=0.6 - reference / 2)
    # MDAC2, with ideal 0.4 V references in its deck: the step scales with the converter's own VREFP - VREFN
    mdac = _points(folder / "model_mdac.log", "mdac_point", 6)
    gain, step, offset = _residue_fit(mdac[:, 0], mdac[:, 1], mdac[:, 2])
    reference = step / (gain - 1) * np.mean(vref) / 0.4
    for stage in ("m2", "m3"):
        params.update({f"{stage}_cs_cf": gain - 1, f"{stage}_offset": offset,
                       f"{stage}_vrefp": 0.6 + reference / 2, f"{stage}_vrefn": 0.6 - reference / 2})
    # stage comparators: T65 - T55 as simulated
    for stage in ("m1", "m2", "m3"):
        params.update({f"{stage}_th_hi": np.mean(threshold), f"{stage}_th_lo": -np.mean(threshold)})
    flash = _points(folder / "model_flash.log", "flash_point", 7)
    if "flash_outside" in (folder / "model_flash.log").read_text(errors="replace"):
        raise ModelError("a flash threshold lies outside its staircase")
    if not np.array_equal(flash[:, 0], np.arange(7)):
        raise ModelError("the flash thresholds are not in order 0 to 6")
    params.update({f"f_th{k}": flash[k, 1] for k in range(7)})
    # noise from .noise, in V rms: what the S/H's capacitors store in p1, and the hold noise that MDAC1 samples
    params["sh_noise"] = _points(folder / "model_noise_p1.log", "noise_point", 1)[0, 0]
    params["m1_noise"] = _points(folder / "model_noise_p2.log", "noise_point", 1)[0, 0]
    params["seed"] = int(seed)
    return params


def main(arguments):
    if not arguments or arguments[0] not in ("sine", "ramp", "params"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if arguments[0] == "params":
            for name, value in parameters(arguments[1], arguments[2]).items():
                print(f"{name} {value:.9g}")
            return 0
        if arguments[0] == "sine":
            figures = sine_figures(*arguments[1:3])
        else:
            from . import post
            record = Path(arguments[1])
            par = post.parameters(record.with_suffix(".par"))
            inputs, found = post.codes.samples(post.read(record, ["time", "clk", "vinp", "vinn"] + post.codes.BITS), par["vdd"], par["first"], int(par["count"]))
            figures = agreement(inputs, found, arguments[2] if len(arguments) > 2 else None)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
