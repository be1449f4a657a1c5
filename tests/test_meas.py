"""Known answers for the measurement code, on the records in tests/cases."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import codes, held, kickback, linearity, offset, post, spectrum, wakeup
from meas.wave import RecordError, crossings, read

CASES = Path(__file__).parent / "cases"


def figures(bench, case):
    done = subprocess.run([sys.executable, "-m", "meas.post", bench, str(CASES / f"{case}.txt")],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    if done.returncode:
        raise RuntimeError(done.stderr)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


# ramp

def test_ideal_ramp_has_every_code():
    found = figures("ramp", "ramp_ideal")
    assert found["missing_codes"] == 0
    assert found["dnl_lsb"] < 0.01 and found["inl_lsb"] < 0.01
    assert abs(found["offset_lsb"]) < 0.02 and abs(found["gain_error_lsb"]) < 0.05


def test_ramp_with_one_code_removed_is_flagged():
    found = figures("ramp", "ramp_missing_33")
    assert found["missing_codes"] == 1
    assert found["dnl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_offset_and_gain_error_have_their_sign_and_size():
    # half an LSB of positive offset and a slope 5 % high: 3.2 LSB over 64 codes
    found = figures("ramp", "ramp_offset_gain")
    assert found["offset_lsb"] == pytest.approx(0.5, abs=0.05)
    assert found["gain_error_lsb"] == pytest.approx(3.2, abs=0.3)


def test_fine_output_of_an_ideal_pipeline_is_the_ideal_line():
    # 0.5 V at MDAC3's output with its stages' and flash's counts: the code plus 5 flash LSBs less the count
    fine = linearity.fine_output([40, 33], [7, 6], [0.32, 0.25], 0.0)
    assert fine == pytest.approx([40 - 7 + 3.2 + 3.5, 33 - 6 + 2.5 + 3.5])
    inputs = np.linspace(-0.38, 0.38, 61)
    assert linearity.fine_fit(inputs, 31.5 + inputs / linearity.LSB) == pytest.approx((0, 0), abs=1e-9)


def test_flash_offset_enters_the_fine_output_in_flash_lsbs():
    thresholds = linearity.FLASH_NOMINAL + 0.005
    assert linearity.flash_offset(thresholds) == pytest.approx(0.005)
    shifted = linearity.fine_output([32], [4], [0.0], linearity.flash_offset(thresholds))
    assert shifted - linearity.fine_output([32], [4], [0.0], 0.0) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        linearity.flash_offset(thresholds[:6])
    with pytest.raises(ValueError):
        linearity.fine_output([32], [8], [0.0], 0.0)


def test_fine_ramp_recovers_offset_and_gain():
    # converter with +0.3 LSB offset and -0.6 LSB gain error; its codes alone give 0.295 and -0.757
    inputs, found, count, flash_input = post.ramp_fine(CASES / "fine_offset_gain.txt")
    assert len(inputs) == 128 and set(count) == set(range(8))
    offset_lsb, gain_lsb = linearity.fine_fit(inputs, linearity.fine_output(found, count, flash_input, 0.0))
    assert offset_lsb == pytest.approx(0.3, abs=0.01)
    assert gain_lsb == pytest.approx(-0.6, abs=0.01)


def test_fine_ramp_without_a_flash_column_fails(tmp_path):
    for suffix in (".txt", ".par"):
        (tmp_path / f"ramp{suffix}").write_text((CASES / f"fine_offset_gain{suffix}").read_text())
    with pytest.raises(RecordError):
        post.ramp_fine(tmp_path / "ramp.txt")
    lines = (CASES / "fine_offset_gain_fine.txt").read_text().splitlines()
    # xdut.r3n is the fifth column
    (tmp_path / "ramp_fine.txt").write_text("\n".join(" ".join(line.split()[:4] + line.split()[5:])
                                                      for line in lines) + "\n")
    with pytest.raises(RecordError):
        post.ramp_fine(tmp_path / "ramp.txt")


def test_fine_ramp_without_its_strobe_fails(tmp_path):
    for suffix in (".txt", ".par"):
        (tmp_path / f"ramp{suffix}").write_text((CASES / f"fine_offset_gain{suffix}").read_text())
    lines = (CASES / "fine_offset_gain_fine.txt").read_text().splitlines()
    # the strobe's column held low
    rows = [line.split() for line in lines[1:]]
    text = [lines[0]] + [" ".join(row[:2] + ["0"] + row[3:]) for row in rows]
    (tmp_path / "ramp_fine.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(RecordError):
        post.ramp_fine(tmp_path / "ramp.txt")


def test_missing_codes_lists_the_gaps_only():
    assert linearity.missing_codes([1, 2, 4, 62], 1, 5) == [3, 5]


def test_dnl_worst_is_found_in_both_orders():
    fine = np.linspace(-0.4, 0.39, 1024)
    for shift in (5, -5):
        edges = (np.arange(64) - 32) * linearity.LSB
        edges[32 + shift] += 0.4 * linearity.LSB
        found = np.searchsorted(edges, fine, side="right") - 1
        dnl, _ = linearity.dnl_inl(fine, found)
        assert dnl == pytest.approx(0.4, abs=0.05)


def test_inl_has_its_size_in_both_signs():
    # one transition moved by 0.5 LSB: the INL there is 0.5 LSB less the little that the fitted line takes up
    fine = np.linspace(-0.4, 0.39, 1024)
    for shift in (0.5, -0.5):
        edges = (np.arange(64) - 32) * linearity.LSB
        edges[40] += shift * linearity.LSB
        found = np.searchsorted(edges, fine, side="right") - 1
        dnl, inl = linearity.dnl_inl(fine, found)
        assert inl == pytest.approx(0.5, abs=0.04)
        assert dnl == pytest.approx(0.5, abs=0.05)


def test_inl_of_a_bow():
    # transitions bent by a parabola 1 LSB high at mid-scale; against its best line the bow is -1/3 at mid-scale
    # and +2/3 at the ends, less the resolution of 1024 steps over the range
    fine = np.linspace(-0.4, 0.39, 4096)
    codes_ = np.arange(64)
    edges = (codes_ - 32) * linearity.LSB + linearity.LSB * (1 - ((codes_ - 32) / 32.0) ** 2)
    found = np.searchsorted(edges, fine, side="right") - 1
    _, inl = linearity.dnl_inl(fine, found)
    assert inl == pytest.approx(0.6, abs=0.1)


# offset

def test_offset_sign_is_kept():
    assert figures("offset", "offset_plus_5mv")["offset_mv"] == pytest.approx(5.0, abs=0.4)
    assert figures("offset", "offset_minus_5mv")["offset_mv"] == pytest.approx(-5.0, abs=0.4)


def cut_after_step(case, tmp_path, extra=90e-9):
    """The record of a case cut as the offset deck cuts its run: 90 ns after D's MSB first rises past 1.5 us."""
    lines = (CASES / f"{case}.txt").read_text().splitlines()
    header = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    msb = header.index("d5")
    rise = next(row[0] for row in rows if row[0] > 1.45e-6 and row[msb] > 0.6)
    kept = [line for line, row in zip(lines[1:], rows) if row[0] <= rise + extra]
    (tmp_path / f"{case}.txt").write_text("\n".join([lines[0], *kept]) + "\n")
    (tmp_path / f"{case}.par").write_text((CASES / f"{case}.par").read_text())
    return tmp_path / f"{case}.txt", rise


def test_offset_of_a_run_stopped_after_the_step_is_unchanged(tmp_path):
    for case, volts in (("offset_plus_5mv", 5.0), ("offset_minus_5mv", -5.0)):
        path, _ = cut_after_step(case, tmp_path)
        done = subprocess.run([sys.executable, "-m", "meas.post", "offset", str(path)], capture_output=True,
                              text=True, cwd=Path(__file__).parents[1])
        assert done.returncode == 0, done.stderr
        found = float(done.stdout.split(" = ")[1])
        assert found == pytest.approx(figures("offset", case)["offset_mv"], abs=1e-6)
        assert found == pytest.approx(volts, abs=0.4)


def test_offset_of_a_run_stopped_before_the_step_is_read_fails(tmp_path):
    # cut 40 ns before the rising edge that brings 32: the step's code is never read
    path, _ = cut_after_step("offset_plus_5mv", tmp_path, extra=-40e-9)
    assert post.main(["post", "offset", str(path)]) == 1


def test_offset_needs_a_transition():
    with pytest.raises(ValueError):
        offset.midscale_transition([0.0, 0.001, 0.002], [31, 31, 31])
    with pytest.raises(ValueError):
        offset.midscale_transition([0.002, 0.001, 0.0], [31, 32, 32])


# sampling edge

def test_input_is_taken_at_the_falling_edge():
    record = read(CASES / "ramp_ideal.txt", ["clk", "vinp", "vinn", *codes.BITS])
    inputs, _ = codes.samples(record, 1.2, 150e-9, 4)
    expected = -0.4 + linearity.LSB / 4 + np.arange(4) * linearity.LSB / 2
    # a rising edge would read the input half a step earlier (3.1 mV off)
    assert np.allclose(inputs, expected, atol=0.2e-3)


def test_clock_crossings_keep_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert np.allclose(crossings(time, signal, 0.6, rising=True), [0.5])
    assert np.allclose(crossings(time, signal, 0.6, rising=False), [2.5])


# spectrum

def test_known_distortion_is_measured_within_half_a_db():
    n = np.arange(128)
    for third in (1.0, 2.0):
        tone = 31 * np.sin(2 * np.pi * 61 * n / 128) + third * np.sin(2 * np.pi * 3 * 61 * n / 128)
        sndr, sfdr, _ = spectrum.figures(tone, 61)
        assert sndr == pytest.approx(20 * np.log10(31 / third), abs=0.5)
        assert sfdr == pytest.approx(20 * np.log10(31 / third), abs=0.5)


def test_ideal_six_bit_sine():
    found = figures("sine", "sine_ideal")
    assert 35 < found["sndr_db"] < 39.5
    assert found["enob"] == pytest.approx((found["sndr_db"] - 1.76) / 6.02)


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        spectrum.figures(np.sin(np.arange(128)), 64)


# wake-up

def test_wakeup_ends_at_the_next_good_code():
    found = figures("wakeup", "wakeup_late_code")
    # last code outside +-1 LSB arrives at 800 ns, the next good one at 900 ns; release at 100 ns
    assert found["wakeup_ns"] == pytest.approx(800, abs=1)
    assert found["valid_bad_codes"] == 2
    assert found["final_error_lsb"] == 0


def test_a_bad_code_read_after_valid_rises_counts():
    # VALID rises 3 ns after the edge that brings a code 19 LSB off; the code is read 20 ns after its edge
    found = figures("wakeup", "wakeup_valid_after_edge")
    assert found["valid_bad_codes"] == 1
    assert found["wakeup_ns"] == pytest.approx(800, abs=1)


def test_a_converter_that_never_starts_is_caught():
    found = figures("wakeup", "wakeup_stuck")
    assert found["final_error_lsb"] == 22


def test_wakeup_takes_valid_when_later():
    seconds, _, _ = wakeup.wakeup([1e-7, 2e-7, 3e-7], [10, 20, 20], 5e-7, 0.0, 20)
    assert seconds == pytest.approx(5e-7)
    seconds, _, _ = wakeup.wakeup([1e-7, 2e-7, 3e-7], [10, 20, 20], 1e-7, 0.0, 20)
    assert seconds == pytest.approx(2e-7)


def test_wakeup_without_valid_fails():
    with pytest.raises(ValueError):
        wakeup.wakeup([1e-7, 2e-7], [20, 20], None, 0.0, 20)


# held values

def test_held_deviation_in_both_orders():
    inputs = np.linspace(-0.4, 0.4, 9)
    for sign in (1, -1):
        values = inputs.copy()
        values[2] += sign * 0.002
        values[6] -= sign * 0.001
        found = held.deviation(inputs, values)
        assert 0.0015 < found < 0.002


def test_held_record():
    assert figures("sh_linearity", "sh_bow_2mv")["deviation_mv"] == pytest.approx(1.77, abs=0.05)


# records that are missing, empty or garbled

@pytest.mark.parametrize("case", ["garbled", "empty", "does_not_exist"])
def test_bad_records_fail(case):
    with pytest.raises(RecordError):
        read(CASES / f"{case}.txt", ["clk"])
    assert post.main(["post", "ramp", str(CASES / f"{case}.txt")]) == 1


def test_record_without_a_needed_column_fails(tmp_path):
    (tmp_path / "r.txt").write_text(" time clk\n 0 0\n 1e-9 1.2\n")
    with pytest.raises(RecordError):
        read(tmp_path / "r.txt", ["clk", "vinp"])


def test_bit_between_levels_fails():
    record = {"time": np.array([0.0, 1.0])} | {name: np.array([0.6, 0.6]) for name in codes.BITS}
    with pytest.raises(RecordError):
        codes.code_at(record, [0.5], 1.2)


def test_one_record_serves_two_wakeups(tmp_path, monkeypatch, capsys):
    record = (CASES / "wakeup_late_code.txt").read_text()
    (tmp_path / "wakeup.txt").write_text(record)
    (tmp_path / "wakeup_zero.par").write_text("vdd 1.2\nrelease 1e-7\nsettle 2e-8\nvin 0.27\nend 7.5e-7\n")
    (tmp_path / "wakeup_late.par").write_text("vdd 1.2\nrelease 1e-7\nsettle 2e-8\nvin 0.27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "wakeup"]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("wakeup_ns")]
    # sorted by side-file name: wakeup_late first (whole record), then wakeup_zero, cut at 750 ns, whose
    # final code is then the one that arrives at 700 ns
    assert float(printed[0].split(" = ")[1]) == pytest.approx(800, abs=1)
    assert float(printed[1].split(" = ")[1]) == pytest.approx(600, abs=1)


def test_no_side_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ramp"]) == 1


# charge drawn from the column

def kickback_case():
    record = read(CASES / "kickback_400ff.txt", ["clk", "vinp", "vinn", "pinp", "pinn"])
    par = post.parameters(CASES / "kickback_400ff.par")
    return record, par


def test_input_capacitance_and_charge_per_sample():
    record, par = kickback_case()
    found = kickback.figures(record["time"], record["clk"], (record["vinp"], record["vinn"]),
                             (record["pinp"], record["pinn"]), par["rsource"], par["csource"], par["vdd"], par["first"])
    # 400 fF, and the largest step of the 61-cycle tone between samples: 0.39 V x sin(pi x 61/128) per side
    assert found["input_cap_ff"] == pytest.approx(400, rel=0.01)
    largest = 400e-15 * 0.39 * np.sin(np.pi * 61 / 128)
    assert found["kickback_max_fc"] == pytest.approx(1e15 * largest, rel=0.02)


def test_column_capacitor_is_not_counted_as_input():
    # taking the column's 1 pF for the converter's would give 1.4 pF; a sign slip in its term gives -0.6 pF
    record, par = kickback_case()
    found = kickback.figures(record["time"], record["clk"], (record["vinp"], record["vinn"]),
                             (record["pinp"], record["pinn"]), par["rsource"], 0.0, par["vdd"], par["first"])
    assert found["input_cap_ff"] == pytest.approx(1400, rel=0.01)


def test_sine_without_its_source_network_fails(tmp_path):
    (tmp_path / "sine.txt").write_text((CASES / "sine_ideal.txt").read_text())
    (tmp_path / "sine.par").write_text("vdd 1.2\nfirst 1.5e-07\ncount 128\ncycles 61\n")
    done = subprocess.run([sys.executable, "-m", "meas.post", "sine", str(tmp_path / "sine.txt")],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode == 1 and "rsource" in done.stderr


def test_sine_without_pin_columns_fails():
    with pytest.raises(RuntimeError, match="pinp"):
        figures("sine", "ramp_ideal")
