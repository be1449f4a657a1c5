import pytest

from meas import datasheet


def run_folder(tmp_path, runs):
    for (bench, folder, log), text in runs.items():
        path = tmp_path / "spec" / bench / folder
        path.mkdir(parents=True, exist_ok=True)
        (path / log).write_text(text)
    return tmp_path


def test_corners_and_samples(tmp_path):
    folder = run_folder(tmp_path, {
        ("ramp", "typ", "post.log"): "inl_lsb = 0.4\nnoise\n",
        ("ramp", "slow", "post.log"): "inl_lsb = 0.6\n",
        ("ramp", "fast", "run.log"): "inl_lsb = 0.2\n",
        ("offset", "typ_sample_1", "post.log"): "offset_mv = 1\n",
        ("offset", "typ_sample_2", "post.log"): "offset_mv = 3\n",
        ("offset", "typ_sample_3", "post.log"): "offset_mv = 2\n",
    })
    found = datasheet.figures(folder)
    assert found[("ramp", "inl_lsb")] == {"typ": [0.4], "slow": [0.6], "fast": [0.2]}
    text = datasheet.table(found, "a test")
    assert "| ramp | inl_lsb | LSB | 0.2 (fast) | 0.4 | 0.6 (slow) |" in text
    # mean 2, sigma 1, so |mean| + 3 sigma = 5
    assert "| offset | offset_mv | typ | 3 | 2 | 1 | 5 |" in text


def test_several_values_of_one_run_are_not_samples(tmp_path):
    folder = run_folder(tmp_path, {("stability", "typ", "command.log"): "pm_deg = 70\npm_deg = 80\npm_deg = 90\n"})
    text = datasheet.table(datasheet.figures(folder), "x")
    assert "| stability | pm_deg | deg | 70 (typ) | 80 | 90 (typ) | typ x3 |" in text
    assert "Mismatch samples" not in text


def test_a_run_without_mismatch_beside_the_samples_is_not_a_sample(tmp_path):
    runs = {("model", f"typ_sample_{k}", "command.log"): f"sndr_db = {v}\n" for k, v in enumerate((36, 38, 37), 1)}
    runs[("model", "typ", "command.log")] = "sndr_db = 20\n"
    text = datasheet.table(datasheet.figures(run_folder(tmp_path, runs)), "x")
    assert "| model | sndr_db | dB | 20 (typ) |" in text
    assert "| model | sndr_db | typ | 3 | 37 | 1 | 40 |" in text


def test_negative_mean(tmp_path):
    folder = run_folder(tmp_path, {("offset", f"slow_sample_{k}", "post.log"): f"offset_mv = {v}\n"
                                   for k, v in enumerate((-1, -3, -2), 1)})
    assert "| offset | offset_mv | slow | 3 | -2 | 1 | 5 |" in datasheet.table(datasheet.figures(folder), "x")


def test_missing_folder(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path / "none")


def test_no_figures(tmp_path):
    folder = run_folder(tmp_path, {("ramp", "typ", "post.log"): "missing_codes: zero\n"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(folder)
