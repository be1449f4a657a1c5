import math

import numpy as np
import pytest

from meas import model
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
    ideal = model.run(levels)
    shifted = model.run(levels, CASES + "model_offset.par")
    assert model.agreement(levels, shifted)["offset_diff_lsb"] == pytest.approx(1, abs=0.1)
    assert model.agreement(levels, ideal, CASES + "model_offset.par")["offset_diff_lsb"] == pytest.approx(1, abs=0.1)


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
    """Logs of the block decks for a known set of parameters."""
    level = np.linspace(-0.4, 0.4, 9)
    held = 0.002 + 0.98 * level + 0.01 * level**2 - 0.05 * level**3
    decision = (held > 0.1).astype(int) + (held > -0.1) - 1
    residue = 1.95 * held - decision * 0.95 * 0.39 + 0.003
    lines = [f"sh_point {x} {h} {r} {d} 0.39 0.1002" for x, h, r, d in zip(level, held, residue, decision)]
    (folder / "model_sh.log").write_text("\n".join(lines) + "\n")
    level = np.array([-0.3, -0.15, -0.05, 0.05, 0.15, 0.3])
    decision = (level > 0.1).astype(int) + (level > -0.1) - 1
    residue = 1.9 * level - decision * 0.9 * 0.4 - 0.004
    lines = [f"mdac_point {x} {r} {d}" for x, r, d in zip(level, residue, decision)]
    (folder / "model_mdac.log").write_text("\n".join(lines) + "\n")
    lines = [f"flash_point {k} {-0.3 + 0.1 * k + 0.001 * k} 4" for k in range(7)]
    if flash_outside:
        lines.append("flash_outside 3")
    (folder / "model_flash.log").write_text("\n".join(lines) + "\n")
    (folder / "model_noise_p1.log").write_text("noise_point 0.0002\n")
    (folder / "model_noise_p2.log").write_text("noise_point 0.0003\n")
    if drop:
        (folder / drop).write_text("sh_point 1 2\n")


def test_parameters_known(tmp_path):
    _block_logs(tmp_path)
    params = model.parameters(tmp_path, 7)
    assert params["sh_gain"] == pytest.approx(0.98, abs=1e-6)
    assert params["sh_offset"] == pytest.approx(0.002, abs=1e-6)
    assert params["sh_bow3"] == pytest.approx(-0.05, abs=1e-6)
    assert params["m1_cs_cf"] == pytest.approx(0.95, abs=1e-6)
    assert params["m1_vrefp"] - params["m1_vrefn"] == pytest.approx(0.39, abs=1e-6)
    assert params["m1_offset"] == pytest.approx(0.003, abs=1e-6)
    assert params["m2_cs_cf"] == pytest.approx(0.9, abs=1e-6)
    # the MDAC2 deck's 0.4 V references scale to the converter's 0.39 V
    assert params["m3_vrefp"] - params["m3_vrefn"] == pytest.approx(0.39, abs=1e-6)
    assert params["m2_th_hi"] == pytest.approx(0.1002) and params["m2_th_lo"] == pytest.approx(-0.1002)
    assert params["f_th6"] == pytest.approx(0.306)
    assert params["sh_noise"] == pytest.approx(0.0002) and params["m1_noise"] == pytest.approx(0.0003)
    assert params["seed"] == 7


@pytest.mark.parametrize("drop", ["model_sh.log", "model_mdac.log", "model_flash.log", "model_noise_p1.log"])
def test_parameters_garbled_fail(tmp_path, drop):
    _block_logs(tmp_path, drop=drop)
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)


def test_parameters_missing_or_outside_fail(tmp_path):
    _block_logs(tmp_path, flash_outside=True)
    with pytest.raises(model.ModelError):
        model.parameters(tmp_path, 1)
    (tmp_path / "model_noise_p2.log").unlink()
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
