import math
from pathlib import Path

import numpy as np
import pytest

from meas import linearity, model
from meas.linearity import line_fit

LSB = 0.0125
CASES = "tests/cases/"


def ideal_code(level):
    return min(63, max(0, 32 + math.floor(level / LSB)))


def test_ideal_codes():
    # a quarter LSB off every transition, so that rounding at an exact edge does not enter
    levels = (np.arange(-132, 132) + 0.25) * LSB / 2
    codes = model.run(levels)
    assert list(codes) == [ideal_code(level) for level in levels]


def test_stage_thresholds_within_redundancy():
    levels = (np.arange(-128, 128) + 0.3) * LSB / 2
    codes = model.run(levels, CASES + "model_thresholds.par")
    assert list(codes) == [ideal_code(level) for level in levels]


def test_half_gain_and_offset():
    levels = (np.arange(-128, 128) + 0.3) * LSB / 2
    _, gain = line_fit(levels, model.run(levels, CASES + "model_half_gain.par"))
    assert gain == pytest.approx(-32, abs=1)
    offset, _ = line_fit(levels, model.run(levels, CASES + "model_offset.par"))
    assert offset == pytest.approx(-1, abs=0.2)


def test_ideal_tone():
    figures = model.sine_figures()
    assert 36.5 < figures["sndr_db"] < 38.0


def test_tone_codes_kept(tmp_path):
    record = tmp_path / "model_codes.txt"
    figures = model.sine_figures(None, record)
    found = np.loadtxt(record, dtype=int)
    assert len(found) == model.TONE_COUNT and found.min() >= 0 and found.max() <= 63
    assert found.min() < 4 and found.max() > 59
    assert figures == model.sine_figures()


def test_agreement_both_orders():
    levels = (np.arange(-128, 128) + 0.5) * LSB / 2
    ideal = model.run_fine(levels)
    shifted = model.run_fine(levels, CASES + "model_offset.par")
    found = model.agreement(levels, shifted[0], (shifted[2], shifted[1]))
    assert found["offset_diff_lsb"] == pytest.approx(1, abs=0.01)
    assert found["fine_offset_lsb"] == pytest.approx(-1, abs=0.01)
    assert found["offset_diff_coarse_lsb"] == pytest.approx(1, abs=0.1)
    found = model.agreement(levels, ideal[0], (ideal[2], ideal[1]), CASES + "model_offset.par")
    assert found["offset_diff_lsb"] == pytest.approx(1, abs=0.01)
    assert found["model_fine_offset_lsb"] == pytest.approx(-1, abs=0.01)


def test_fine_output_resolves_what_the_codes_hide():
    # S/H gain 1.01 and 4 mV at MDAC1's output: offset -0.16 / 1.01 LSB, gain error +0.64 LSB; on a ramp whose
    # levels sit a quarter LSB from every code edge the codes hide the offset
    levels = -0.396875 + np.arange(128) * LSB / 2
    found, flash_input, count = model.run_fine(levels, CASES + "model_fine.par")
    fine = linearity.fine_output(found, count, flash_input, 0.0)
    assert linearity.fine_fit(levels, fine) == pytest.approx((-0.16 / 1.01, 0.64), abs=0.01)
    found, flash_input, count = model.run_fine(levels)
    assert linearity.fine_fit(levels, linearity.fine_output(found, count, flash_input, 0.0)) == \
        pytest.approx((0, 0), abs=0.01)
    assert line_fit(levels, found)[0] == pytest.approx(0, abs=0.01)


def test_ramp_against_a_known_converter(capsys):
    # the record's converter has +0.3 LSB offset and -0.6 LSB gain error; the model here is ideal
    assert model.main(["ramp", CASES + "fine_offset_gain.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_diff_lsb"]) == pytest.approx(0.3, abs=0.01)
    assert float(printed["gain_diff_lsb"]) == pytest.approx(0.6, abs=0.01)
    assert float(printed["fine_gain_error_lsb"]) == pytest.approx(-0.6, abs=0.01)
    assert float(printed["model_fine_gain_error_lsb"]) == pytest.approx(0, abs=0.01)


def test_ramp_without_its_flash_record_fails(tmp_path):
    for suffix in (".txt", ".par"):
        (tmp_path / f"ramp{suffix}").write_text(Path(CASES + f"fine_offset_gain{suffix}").read_text())
    assert model.main(["ramp", str(tmp_path / "ramp.txt")]) == 1


def test_flash_thresholds_from_parameters(tmp_path):
    params = tmp_path / "model.par"
    params.write_text("f_th0 -0.29\nf_th6 0.31\n")
    thresholds = model.flash_thresholds(params)
    assert thresholds[0] == pytest.approx(-0.29) and thresholds[3] == pytest.approx(0.0)
    assert linearity.flash_offset(thresholds) == pytest.approx(0.02 / 7)
    params.write_text("f_th0\n")
    with pytest.raises(model.ModelError):
        model.flash_thresholds(params)


@pytest.mark.parametrize("name", ["model_unknown.par", "model_garbled.par", "model_missing.par"])
def test_bad_parameters_fail(name):
    with pytest.raises(model.ModelError):
        model.run([0.0, 0.1], CASES + name)


def test_bad_levels_fail():
    with pytest.raises(model.ModelError):
        model.run([])
    with pytest.raises(model.ModelError):
        model.run([0.0, float("nan")])


def _block_logs(folder, flash_outside=False, drop=None):
    """Logs of the block decks for a known set of parameters: every MDAC with Cs/Cf 0.95, 1/(A beta) 0.01 and
    settling 0.004 (stage gain 1.95 / 1.01 x 0.996), each with its own offset and reference."""
    shrink = 0.996 / 1.01
    level = np.linspace(-0.4, 0.4, 9)
    held = 0.002 + 0.98 * level + 0.01 * level**2 - 0.05 * level**3
    decision = (held > 0.1).astype(int) + (held > -0.1) - 1
    residue = (1.95 * held - decision * 0.95 * 0.39) * shrink + 0.003
    lines = [f"sh_point {x} {h} {r} {d} 0.39 0.1002" for x, h, r, d in zip(level, held, residue, decision)]
    settled = (residue[-1] - 0.003) / 0.996 + 0.003
    (folder / "model_sh.log").write_text("\n".join(lines) + f"\nsh_settled {settled}\n")
    level = np.array([-0.33, -0.22, -0.13, -0.02, 0.03, 0.13, 0.22, 0.33, 0.375])
    decision = (level > 0.1).astype(int) + (level > -0.1) - 1
    residue = (1.95 * level - decision * 0.95 * 0.41) * shrink - 0.004
    decision3 = (residue > 0.1).astype(int) + (residue > -0.1) - 1
    residue3 = (1.95 * residue - decision3 * 0.95 * 0.405) * shrink + 0.001
    lines = [f"mdac_point {x} {r} {d} 0.41 {r} {r3} {d3} 0.405"
             for x, r, d, r3, d3 in zip(level, residue, decision, residue3, decision3)]
    settled = [(residue[-1] + 0.004) / 0.996 - 0.004, (residue3[-1] - 0.001) / 0.996 + 0.001]
    (folder / "model_mdac.log").write_text("\n".join(lines) + f"\nmdac_settled {settled[0]} {settled[1]}\n")
    lines = [f"flash_point {k} {-0.3 + 0.1 * k + 0.001 * k} 4" for k in range(7)]
    lines += [f"stage_point {k} {(0.1 if k % 2 else -0.1) + 0.001 * k} 40" for k in range(7, 13)]
    if flash_outside:
        lines.append("flash_outside 3")
    (folder / "model_flash.log").write_text("\n".join(lines) + "\n")
    (folder / "model_noise_p1.log").write_text("noise_point 0.0002\n")
    (folder / "model_noise_p2.log").write_text("noise_point 0.0003\n")
    (folder / "model_noise_p3.log").write_text("noise_point 0.0008\n")
    if drop:
        (folder / drop).write_text("sh_point 1 2\n")


def test_parameters_known(tmp_path):
    _block_logs(tmp_path)
    params = model.parameters(tmp_path, 7)
    assert params["sh_gain"] == pytest.approx(0.98, abs=1e-6)
    assert params["sh_offset"] == pytest.approx(0.002, abs=1e-6)
    assert params["sh_bow3"] == pytest.approx(-0.05, abs=1e-6)
    for stage, offset, reference in (("m1", 0.003, 0.39), ("m2", -0.004, 0.41), ("m3", 0.001, 0.405)):
        assert params[f"{stage}_cs_cf"] == pytest.approx(0.95, abs=1e-6)
        assert params[f"{stage}_loop_gain_inv"] == pytest.approx(0.01, abs=1e-6)
        assert params[f"{stage}_settle"] == pytest.approx(0.004, abs=1e-6)
        assert params[f"{stage}_offset"] == pytest.approx(offset, abs=1e-6)
        assert params[f"{stage}_vrefp"] - params[f"{stage}_vrefn"] == pytest.approx(reference, abs=1e-6)
    assert params["m1_th_hi"] == pytest.approx(0.107) and params["m1_th_lo"] == pytest.approx(-0.092)
    assert params["m3_th_hi"] == pytest.approx(0.111) and params["m3_th_lo"] == pytest.approx(-0.088)
    assert params["f_th6"] == pytest.approx(0.306)
    assert params["sh_noise"] == pytest.approx(0.0002)
    # the hold noise with MDAC1's amplify-phase noise referred to its input by 1 + Cs/Cf
    assert params["m1_noise"] == pytest.approx(math.hypot(0.0003, 0.0008 / 1.95))
    assert params["seed"] == 7


def test_parameters_reproduce_the_stage_gain(tmp_path):
    # the model's residue at the window from the separate terms equals the simulated one
    _block_logs(tmp_path)
    params = model.parameters(tmp_path, 1)
    gain = (1 + params["m2_cs_cf"]) / (1 + params["m2_loop_gain_inv"]) * (1 - params["m2_settle"])
    assert gain == pytest.approx(1.95 * 0.996 / 1.01, abs=1e-9)


@pytest.mark.parametrize("drop", ["model_sh.log", "model_mdac.log", "model_flash.log", "model_noise_p1.log",
                                  "model_noise_p3.log"])
def test_parameters_garbled_fail(tmp_path, drop):
    _block_logs(tmp_path, drop=drop)
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)


def test_parameters_missing_or_outside_fail(tmp_path):
    _block_logs(tmp_path, flash_outside=True)
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)
    _block_logs(tmp_path)
    (tmp_path / "model_noise_p2.log").unlink()
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)


def test_parameters_without_a_settled_read_fail(tmp_path):
    _block_logs(tmp_path)
    text = (tmp_path / "model_mdac.log").read_text()
    (tmp_path / "model_mdac.log").write_text(text.replace("mdac_settled", "mdac_unsettled"))
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)


def test_stage_thresholds_out_of_order_fail(tmp_path):
    _block_logs(tmp_path)
    text = (tmp_path / "model_flash.log").read_text()
    (tmp_path / "model_flash.log").write_text(text.replace("stage_point 7 ", "stage_point 13 "))
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)


def test_parameters_from_a_long_path(tmp_path):
    # a run folder's path is far longer than a parameter name
    folder = tmp_path / ("run_folder_" * 12)
    folder.mkdir()
    params = folder / "model.par"
    params.write_text("sh_offset 0.0125\n")
    levels = (np.arange(-128, 128) + 0.3) * LSB / 2
    offset, _ = line_fit(levels, model.run(levels, params))
    assert abs(offset) == pytest.approx(1, abs=0.2)
