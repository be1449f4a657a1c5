import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import cut  # noqa: E402

PAIR = ["tp:ota_tail:2", "tn:ota_tail:2", "cmfb:ota_foot2:2"]


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_moves_the_pair_and_the_cmfb_gates_only():
    text, moved = cut.cut((CASES / "cut_ota.spice").read_text(), "amp", "amp_cut", PAIR)
    dev = devices(text)
    assert moved == {"tp": ["X0", "X1"], "tn": ["X2", "X3"], "cmfb": ["X5", "X6"]}
    assert [dev[x][2] for x in ("X0", "X1", "X2", "X3")] == ["tp_cut", "tp_cut", "tn_cut", "tn_cut"]
    assert dev["X3"][1:5] == ["ota_d1p", "tn_cut", "ota_tail", "vss"]  # continuation line joined
    assert [dev[x][2] for x in ("X5", "X6")] == ["cmfb_cut", "cmfb_cut"]
    # the feedback switches, the caps and the wire caps stay on the summing nodes and the cmfb net
    assert dev["X7"][1:4] == ["outp", "vdd", "tp"] and dev["X9"][1] == "tp"
    assert dev["X11"][2] == "cmfb" and "Cw0 tp vss 1e-14" in text
    head = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert head[1] == "amp_cut"
    assert head[-6:] == ["tp", "tp_cut", "tn", "tn_cut", "cmfb", "cmfb_cut"]
    assert text.rstrip().endswith(".ends amp_cut")


def test_fails_on_a_wrong_count():
    with pytest.raises(cut.CutError, match="2 devices .* 4 expected"):
        cut.cut((CASES / "cut_ota.spice").read_text(), "amp", "amp_cut", ["tp:ota_tail:4"])


def test_fails_when_a_gate_stays_on_the_summing_node():
    with pytest.raises(cut.CutError, match="gates left on tp after the cut: X1"):
        cut.cut((CASES / "cut_stray_gate.spice").read_text(), "amp", "amp_cut", ["tp:ota_tail:1"])


def test_netlist_without_the_pair_fails_from_the_command_line(tmp_path):
    out = tmp_path / "cut.spice"
    run = subprocess.run([sys.executable, str(ROOT / "benches/cut.py"), str(CASES / "cut_no_pair.spice"), "amp",
                          "amp_cut", str(out)] + PAIR, capture_output=True, text=True)
    assert run.returncode != 0 and "no net tp" in run.stderr
    assert not out.exists()


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(cut.CutError, match="no subcircuit sh"):
        cut.cut((CASES / "cut_ota.spice").read_text(), "sh", "sh_cut", PAIR)
    run = subprocess.run([sys.executable, str(ROOT / "benches/cut.py"), str(tmp_path / "none.spice"), "amp",
                          "amp_cut", str(tmp_path / "cut.spice")] + PAIR, capture_output=True, text=True)
    assert run.returncode != 0 and "error" in run.stderr


def test_garbled_cut_fails():
    with pytest.raises(cut.CutError, match="not GATE:SD:N"):
        cut.cut((CASES / "cut_ota.spice").read_text(), "amp", "amp_cut", ["tp:ota_tail"])
