import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_flash_deck_holds_the_generated_staircase():
    written = subprocess.run([sys.executable, str(ROOT / "benches/stairs.py")], capture_output=True, text=True,
                             check=True).stdout.splitlines()
    deck = (ROOT / "benches/model_flash.sp").read_text().splitlines()
    start = deck.index(written[0])
    assert deck[start:start + len(written)] == written
    assert not deck[start + len(written)].startswith("+")
