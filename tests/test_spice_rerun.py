"""benches/spice.sh run_spice: a trapezoidal deck that stops with 'timestep too small' runs again with a 5 % shorter
largest step, then with gear; a third stop fails."""
import os
import stat
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# stands in for ngspice: stops under the method:TMAX pairs listed in $STOPS_UNDER, else ends as a good run does
FAKE = """#!/usr/bin/env bash
deck=$2
method=$(grep -io '^\\.options method=[a-z]*' "$deck" | tail -n 1 | cut -d= -f2)
tmax=$(awk '$1 == "tran" { print $5 }' "$deck")
case " $STOPS_UNDER " in
  *" $method:$tmax "*) echo "doAnalyses: TRAN:  Timestep too small; time = 3.02326e-07, timestep = 2.5e-21: cause unrecorded."
                       echo "tran simulation(s) aborted"; exit 1 ;;
esac
echo "result = 1.5"
"""


def run(tmp_path, stops_under):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.option seed=1 method=gear reltol=1e-3 klu\n.options method=trap\n.control\n"
                    "tran 0.1n 5.5u 0 2n uic\n.endc\n.end\n")
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path), STOPS_UNDER=stops_under)
    done = subprocess.run(["bash", "-c", "source benches/spice.sh && run_spice deck"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return done, deck.read_text()


def test_a_stop_runs_again_with_a_shorter_largest_step(tmp_path):
    done, deck = run(tmp_path, "trap:2n")
    assert done.returncode == 0, done.stderr
    assert "3.02326e-07 s" in done.stdout and "5 % shorter" in done.stdout and "gear" not in done.stdout
    assert "tran 0.1n 5.5u 0 1.9n uic" in deck and ".options method=trap" in deck
    assert "Timestep too small" in (tmp_path / "deck.log.1").read_text()
    assert "result = 1.5" in (tmp_path / "deck.log").read_text()


def test_a_second_stop_runs_again_with_gear(tmp_path):
    done, deck = run(tmp_path, "trap:2n trap:1.9n")
    assert done.returncode == 0, done.stderr
    assert "again with gear" in done.stdout
    assert ".options method=gear" in deck and "1.9n" in deck
    assert (tmp_path / "deck.log.2").exists()


def test_a_third_stop_fails(tmp_path):
    done, _ = run(tmp_path, "trap:2n trap:1.9n gear:1.9n")
    assert done.returncode != 0
    assert "error: deck" in done.stderr


def test_a_good_run_is_left_alone(tmp_path):
    done, deck = run(tmp_path, "none")
    assert done.returncode == 0 and done.stdout == ""
    assert "tran 0.1n 5.5u 0 2n uic" in deck and ".options method=trap" in deck
    assert not (tmp_path / "deck.log.1").exists()
