"""Figures from a bench's record, printed as `name = number` lines for the sign-off tool.

Usage: python3 -m meas.post BENCH [RECORD]. The bench's timing comes from side files of `name value` lines
written by the deck: RECORD's own .par, or, without a record, every $SIGNOFF_DIR/BENCH.par and BENCH_*.par,
each read with the record of its own name or else BENCH.txt (one transient can hold several measurements).
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, held, kickback, linearity, offset, spectrum, wakeup
from .wave import RecordError, at, crossings, read


def parameters(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    try:
        return {words[0].lower(): float(words[1]) for words in lines}
    except (IndexError, ValueError):
        raise RecordError(f"{path} has a line that is not `name value`") from None


def ramp(record, par):
    inputs, found = codes.samples(record, par["vdd"], par["first"], int(par["count"]))
    offset_lsb, gain_lsb = linearity.line_fit(inputs, found)
    dnl, inl = linearity.dnl_inl(inputs, found)
    return {"missing_codes": len(linearity.missing_codes(found)), "dnl_lsb": dnl, "inl_lsb": inl,
            "offset_lsb": offset_lsb, "gain_error_lsb": gain_lsb, "codes_seen": len(set(found.tolist()))}


FINE_COLUMNS = ["clk", "xdut.cmpb", "xdut.r3p", "xdut.r3n", *[f"f{k}" for k in range(7)]]


FLASH_READ_BEFORE = 2e-9


def ramp_fine(path):
    """(input, code, flash count, flash input in V) of each ramp sample, from the record at `path`, its side file
    and its flash record (the same name ending in _fine.txt): MDAC3's residue at the flash's strobe (the rise of
    cmpb 150 to 250 ns after sampling) and the flash's decisions 40 ns after it.

    The residue is read 2 ns before cmpb crosses mid-supply: from about 0.8 ns before, the fall of the early
    phase moves MDAC3's output (by 11 % of the residue at typ), and the flash decides on the value before that
    move (on the ramp at typ, 3 of 128 flash counts differ from the flash deck's thresholds on it, 17 on the
    value at the crossing). 2 ns before is also where the MDAC deck reads MDAC3, 0.5 ns before the early phase.
    """
    path = Path(path)
    par = parameters(path.with_suffix(".par"))
    inputs, found = codes.samples(read(path, ["clk", "vinp", "vinn", *codes.BITS]), par["vdd"], par["first"],
                                  int(par["count"]))
    flash = read(path.with_name(path.stem + "_fine.txt"), FINE_COLUMNS)
    vdd, time = par["vdd"], flash["time"]
    falls = crossings(time, flash["clk"], 0.5 * vdd, rising=False)
    falls = falls[int(np.searchsorted(falls, par["first"] - 1e-9)):][: int(par["count"])]
    strobes = crossings(time, flash["xdut.cmpb"], 0.5 * vdd, rising=True)
    when = []
    for fall in falls:
        near = strobes[(strobes > fall + 150e-9) & (strobes < fall + 250e-9)]
        if len(near) != 1:
            raise RecordError(f"{len(near)} flash strobes 150 to 250 ns after the sample at {fall:g} s")
        when.append(near[0])
    if len(when) != len(inputs):
        raise RecordError(f"the flash record holds {len(when)} of {len(inputs)} samples")
    when = np.array(when)
    before = when - FLASH_READ_BEFORE
    flash_input = at(time, flash["xdut.r3p"], before) - at(time, flash["xdut.r3n"], before)
    levels = np.array([at(time, flash[f"f{k}"], when + 40e-9) for k in range(7)])
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise RecordError("a flash decision is between its levels when it is read")
    return inputs, found, (levels > 0.5 * vdd).sum(axis=0), flash_input


def offset_run(record, par):
    # the deck stops once the step has been read, so the record may hold fewer than `count` samples
    inputs, found = codes.samples(record, par["vdd"], par["first"], int(par["count"]), partial=True)
    return {"offset_mv": 1e3 * offset.midscale_transition(inputs, found)}


def sine(record, par):
    _, found = codes.samples(record, par["vdd"], par["first"], int(par["count"]))
    sndr, sfdr, enob = spectrum.figures(found, int(par["cycles"]))
    missing = [key for key in ("rsource", "csource") if key not in par]
    if missing:
        raise RecordError(f"the side file gives no {', '.join(missing)} (the column's source network)")
    charge = kickback.figures(record["time"], record["clk"], (record["vinp"], record["vinn"]),
                              (record["pinp"], record["pinn"]), par["rsource"], par["csource"], par["vdd"],
                              par["first"])
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": enob} | charge


def wake(record, par):
    vdd, time = par["vdd"], record["time"]
    rises = crossings(time, record["clk"], 0.5 * vdd, rising=True)
    end = par.get("end", time[-1])
    rises = rises[rises > par["release"]]
    # a code read within 5 ns of the record's end or of the next power-down entry may be mid-edge
    arrivals = rises[rises + par["settle"] + 5e-9 < min(end, time[-1])]
    found = codes.code_at(record, arrivals + par["settle"], vdd)
    valid = crossings(time, record["valid"], 0.5 * vdd, rising=True)
    valid = valid[(valid > par["release"]) & (valid < end)]
    expected = wakeup.ideal_code(par["vin"])
    seconds, final_error, early = wakeup.wakeup(arrivals, found, valid[0] if len(valid) else None,
                                                par["release"], expected, settle=par["settle"])
    return {"wakeup_ns": 1e9 * seconds, "final_error_lsb": final_error, "valid_bad_codes": early,
            "final_code": int(found[-1]), "expected_code": expected}


def sh_levels(record, par):
    vdd, time = par["vdd"], record["time"]
    falls = crossings(time, record["clk"], 0.5 * vdd, rising=False)
    falls = falls[falls > par["first"] - 1e-9][: int(par["count"])]
    if len(falls) < int(par["count"]):
        raise RecordError("the record ends before the last level is held")
    inputs = at(time, record["vinp"], falls) - at(time, record["vinn"], falls)
    reads = falls + par["hold"]
    outputs = at(time, record["outp"], reads) - at(time, record["outn"], reads)
    return {"deviation_mv": 1e3 * held.deviation(inputs, outputs)}


BENCHES = {
    "ramp": (ramp, ["clk", "vinp", "vinn", *codes.BITS]),
    "offset": (offset_run, ["clk", "vinp", "vinn", *codes.BITS]),
    "sine": (sine, ["clk", "vinp", "vinn", "pinp", "pinn", *codes.BITS]),
    "wakeup": (wake, ["clk", "valid", *codes.BITS]),
    "wakeup_stopped": (wake, ["clk", "valid", *codes.BITS]),
    "sh_linearity": (sh_levels, ["clk", "vinp", "vinn", "outp", "outn"]),
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{'|'.join(BENCHES)}}} [RECORD]", file=sys.stderr)
        return 2
    name = argv[1]
    if len(argv) == 3:
        pairs = [(Path(argv[2]), Path(argv[2]).with_suffix(".par"))]
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        sides = sorted({*folder.glob(f"{name}.par"), *folder.glob(f"{name}_*.par")})
        pairs = [(side.with_suffix(".txt") if side.with_suffix(".txt").exists() else folder / f"{name}.txt", side)
                 for side in sides]
    if not pairs:
        print(f"error: {name}: the deck wrote no side file", file=sys.stderr)
        return 1
    function, columns = BENCHES[name]
    for path, side in pairs:
        try:
            figures = function(read(path, columns), parameters(side))
        except (RecordError, ValueError) as error:
            print(f"error: {name}: {path.name}: {error}", file=sys.stderr)
            return 1
        for key, value in figures.items():
            print(f"{key} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
