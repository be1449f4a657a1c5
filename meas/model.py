"""The real-number model of safpipe6 with its correction logic, run in Icarus on a list of input levels.

Usage: python3 -m meas.model sine [PARAMS [CODES]]   (model.sndr_db, model.sfdr_db, model.enob; the tone's codes
                                                      go to CODES, one a line, for the datasheet's spectrum)
       python3 -m meas.model ramp RECORD [PARAMS]   (model ramp against a transistor ramp record and its flash
                                                      record RECORD_fine.txt)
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
    return run_fine(levels, params, workdir)[0]


def run_fine(levels, params=None, workdir=None):
    """Codes of the model, with MDAC3's residue (V) and the flash's count at each sample's flash strobe."""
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
            table = np.array(rows, float)
        except (OSError, ValueError) as error:
            raise ModelError(f"the model's output is unreadable: {error}") from None
    if table.shape != (len(levels), 5) or np.any(table[:, 0] != np.arange(len(levels))):
        raise ModelError(f"the model wrote {len(table)} rows of {table.shape[-1]} for {len(levels)} levels")
    if not np.all(np.isfinite(table)):
        raise ModelError("the model wrote a value that is not finite")
    if np.any(table[:, 2] != 1):
        raise ModelError("a code was read while VALID was low")
    return table[:, 1].astype(int), table[:, 3], table[:, 4].astype(int)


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


def flash_thresholds(params=None):
    """The flash's seven thresholds in a parameter file, each nominal where the file leaves it out."""
    thresholds = list(linearity.FLASH_NOMINAL)
    if params is not None:
        try:
            lines = [line.split() for line in Path(params).read_text().splitlines() if line.strip()]
            values = {words[0]: float(words[1]) for words in lines}
        except (OSError, IndexError, ValueError) as error:
            raise ModelError(f"{params}: {error}") from None
        thresholds = [values.get(f"f_th{k}", thresholds[k]) for k in range(7)]
    return thresholds


def agreement(inputs, transistor_codes, transistor_flash, params=None):
    """Offset and gain error of the model against the transistors on the same ramp levels, in LSB: from the fine
    output (the codes extended by the flash's input at its strobe), and from the codes alone (coarse).

    transistor_flash is (flash count, flash input in V) of each sample. Both fine outputs take the flash's offset
    from the model's flash thresholds, which come from the flash block at the same corner.
    """
    flash = linearity.flash_offset(flash_thresholds(params))
    count, flash_input = transistor_flash
    offset, gain = linearity.fine_fit(inputs, linearity.fine_output(transistor_codes, count, flash_input, flash))
    coarse_offset, coarse_gain = linearity.line_fit(inputs, transistor_codes)
    model_codes, model_input, model_count = run_fine(inputs, params)
    model_offset, model_gain = linearity.fine_fit(inputs, linearity.fine_output(model_codes, model_count,
                                                                                model_input, flash))
    model_coarse_offset, model_coarse_gain = linearity.line_fit(inputs, model_codes)
    return {"offset_diff_lsb": abs(model_offset - offset), "gain_diff_lsb": abs(model_gain - gain),
            "fine_offset_lsb": offset, "fine_gain_error_lsb": gain,
            "model_fine_offset_lsb": model_offset, "model_fine_gain_error_lsb": model_gain,
            "offset_diff_coarse_lsb": abs(model_coarse_offset - coarse_offset),
            "gain_diff_coarse_lsb": abs(model_coarse_gain - coarse_gain),
            "model_offset_lsb": model_coarse_offset, "model_gain_error_lsb": model_coarse_gain,
            "flash_offset_mv": 1e3 * flash}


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


def _stage(name, level, residue, decision, reference, window, settled):
    """An MDAC's parameters from its residues at the window and, for one level, once settled.

    The model's residue is ((1 + Cs/Cf) x - d (Cs/Cf) VREF) / (1 + loop_gain_inv) (1 - settle) + offset. The
    fit gives the stage gain a and DAC step b at the window. settle is the last level's shortfall at the window
    against its settled residue; with VREF the references as simulated at the reads, b / a gives Cs/Cf, and a the
    finite-gain term. An error of the DAC levels against VREF lands in Cs/Cf and loop_gain_inv, not in a or b.
    """
    gain, step, offset = _residue_fit(level, residue, decision)
    if abs(settled - offset) < 0.1:
        raise ModelError(f"{name}: the settled residue {settled:.4g} V is too small to measure settling on")
    settle = 1 - (window - offset) / (settled - offset)
    cs_cf = step / (gain * reference - step)
    loop_gain_inv = (1 + cs_cf) * (1 - settle) / gain - 1
    if not (0.25 < cs_cf < 4 and -0.05 < settle < 0.5 and -0.05 < loop_gain_inv < 0.5):
        raise ModelError(f"{name}: Cs/Cf {cs_cf:.4g}, settling {settle:.4g} or 1/(A beta) {loop_gain_inv:.4g} is "
                         "not that of a working stage")
    return {f"{name}_cs_cf": cs_cf, f"{name}_loop_gain_inv": loop_gain_inv, f"{name}_settle": settle,
            f"{name}_offset": offset, f"{name}_vrefp": 0.6 + reference / 2, f"{name}_vrefn": 0.6 - reference / 2}


def parameters(folder, seed):
    """Model parameters from the logs of the block decks (benches/model_*.sp) in `folder`."""
    folder = Path(folder)
    sh = _points(folder / "model_sh.log", "sh_point", 9)
    level, held, residue1, decision1, vref, _ = sh.T
    params = {}
    # S/H: held = offset + gain x + bow2 x^2 + bow3 x^3
    bow3, bow2, gain, offset = np.polyfit(level, held, 3)
    params.update(sh_gain=gain, sh_offset=offset, sh_bow2=bow2, sh_bow3=bow3)
    # MDAC1 on the held value, MDAC2 on its deck's source and MDAC3 on MDAC2's residue, each with the references
    # from refgen at its reads
    settled = _points(folder / "model_sh.log", "sh_settled", 1)[0, 0]
    params.update(_stage("m1", held, residue1, decision1, np.mean(vref), residue1[-1], settled))
    mdac = _points(folder / "model_mdac.log", "mdac_point", 9)
    settled = _points(folder / "model_mdac.log", "mdac_settled", 1)[0]
    params.update(_stage("m2", mdac[:, 0], mdac[:, 1], mdac[:, 2], np.mean(mdac[:, 3]), mdac[-1, 1], settled[0]))
    params.update(_stage("m3", mdac[:, 4], mdac[:, 5], mdac[:, 6], np.mean(mdac[:, 7]), mdac[-1, 5], settled[1]))
    flash_log = (folder / "model_flash.log").read_text(errors="replace") if (folder / "model_flash.log").is_file() else ""
    if "flash_outside" in flash_log:
        raise ModelError("a flash or stage comparator's threshold lies outside its staircase")
    # stage comparators, each from its own StrongARM at the sample: upper then lower, stages 1 to 3
    stage = _points(folder / "model_flash.log", "stage_point", 6)
    if not np.array_equal(stage[:, 0], np.arange(7, 13)):
        raise ModelError("the stage comparators' thresholds are not in order 7 to 12")
    for k, name in enumerate(("m1", "m2", "m3")):
        params.update({f"{name}_th_hi": stage[2 * k, 1], f"{name}_th_lo": stage[2 * k + 1, 1]})
    flash = _points(folder / "model_flash.log", "flash_point", 7)
    if not np.array_equal(flash[:, 0], np.arange(7)):
        raise ModelError("the flash thresholds are not in order 0 to 6")
    params.update({f"f_th{k}": flash[k, 1] for k in range(7)})
    # noise from .noise, in V rms at each stage's input: what the S/H's capacitors store in p1; the hold noise
    # that MDAC1 samples with MDAC1's amplify-phase noise that MDAC2 samples, referred back by MDAC1's gain
    params["sh_noise"] = _points(folder / "model_noise_p1.log", "noise_point", 1)[0, 0]
    hold = _points(folder / "model_noise_p2.log", "noise_point", 1)[0, 0]
    amplify = _points(folder / "model_noise_p3.log", "noise_point", 1)[0, 0]
    params["m1_noise"] = float(np.hypot(hold, amplify / (1 + params["m1_cs_cf"])))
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
            inputs, found, count, flash_input = post.ramp_fine(record)
            figures = agreement(inputs, found, (count, flash_input), arguments[2] if len(arguments) > 2 else None)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
