"""The plot command on a folder that holds only a typical-corner ramp and sine, as `make typ` leaves it."""

import shutil
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def typ_folder(tmp_path):
    for bench, case in (("ramp", "ramp_ideal"), ("sine", "sine_ideal")):
        run = tmp_path / "runs" / "spec" / bench / "typ"
        run.mkdir(parents=True)
        shutil.copy(CASES / f"{case}.txt", run / f"{bench}.txt")
        shutil.copy(CASES / f"{case}.par", run / f"{bench}.par")
    return tmp_path / "runs"


def plots(*args):
    return subprocess.run([sys.executable, "-m", "meas.plots", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT)


def test_ramp_and_sine_alone_are_plotted(tmp_path):
    done = plots(typ_folder(tmp_path), tmp_path / "out", "ramp", "sine")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["ramp.png", "sine_spectrum.png"]


def test_every_plot_needs_its_records(tmp_path):
    done = plots(typ_folder(tmp_path), tmp_path / "out")
    assert done.returncode == 1
    assert "model_codes.txt" in done.stderr


def test_an_unknown_plot_is_refused(tmp_path):
    assert plots(typ_folder(tmp_path), tmp_path / "out", "ramp", "noise").returncode == 2


def test_offset_histogram_reads_each_samples_printed_figure(tmp_path):
    for corner, sample, value in (("typ", 1, "-1.28"), ("typ", 2, "2.57"), ("fast", 1, "-5.53")):
        run = tmp_path / "runs" / "spec" / "offset" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"vdd_level = 1.2\noffset_mv = {value}\n")
    done = plots(tmp_path / "runs", tmp_path / "out", "offset")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "offset_histogram.png").exists()


def test_offset_histogram_refuses_a_sample_without_its_figure(tmp_path):
    run = tmp_path / "runs" / "spec" / "offset" / "typ_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("offset: ngspice stopped\n")
    assert plots(tmp_path / "runs", tmp_path / "out", "offset").returncode != 0
