"""benches/spice.sh. run_spice: a trapezoidal deck that stops with 'timestep too small' runs again with a 5 %
shorter largest step, then with gear; a third stop fails. run_spice_tries: a long trapezoidal deck runs in up to
five tries, two at a time (as it is, its largest step 5, 10 and 15 % shorter, gear); the first try in that order
that runs through is taken, whatever the order in which the tries end."""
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


def run_folder(tmp_path, fake, tstop, **variables):
    """A run folder holding deck.sp, with a fake ngspice first on PATH; the environment for benches/spice.sh."""
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(fake)
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    (tmp_path / "deck.sp").write_text("* deck\n.option seed=1 method=gear reltol=1e-3 klu\n.options method=trap\n"
                                      f".control\ntran 0.1n {tstop} 0 2n uic\n.endc\n.end\n")
    return dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path), **variables)


def run(tmp_path, stops_under):
    env = run_folder(tmp_path, FAKE, "5.5u", STOPS_UNDER=stops_under)
    done = subprocess.run(["bash", "-c", "source benches/spice.sh && run_spice deck"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return done, (tmp_path / "deck.sp").read_text()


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


# stands in for ngspice: stops under the method:TMAX pairs listed in $STOPS_UNDER, else ends as a good run does and
# writes a record; waits first for the seconds given to its pair in $WAITS ("trap:2n=1.5 ...")
FAKE_TRIES = """#!/usr/bin/env bash
deck=$2
method=$(grep -io '^\\.options method=[a-z]*' "$deck" | tail -n 1 | cut -d= -f2)
tmax=$(awk '$1 == "tran" { print $5 }' "$deck")
for pair in $WAITS; do
  if [ "${pair%%=*}" = "$method:$tmax" ]; then sleep "${pair#*=}"; fi
done
case " $STOPS_UNDER " in
  *" $method:$tmax "*) echo "doAnalyses: TRAN:  Timestep too small; time = 8.75254e-06, timestep = 2.5e-21: cause unrecorded."
                       echo "tran simulation(s) aborted"; exit 1 ;;
esac
echo "result = $method:$tmax"
echo "$method:$tmax" > record.txt
"""


def run_tries(tmp_path, stops_under, waits=""):
    env = run_folder(tmp_path, FAKE_TRIES, "14.4u", STOPS_UNDER=stops_under, WAITS=waits)
    return subprocess.run(["bash", "-c", "set -euo pipefail; source benches/spice.sh && run_spice_tries deck"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def taken(tmp_path):
    return (tmp_path / "record.txt").read_text().strip()


def leftovers(tmp_path):
    return sorted(p.name for p in tmp_path.glob("deck.try*"))


def test_a_good_run_is_taken_as_it_is(tmp_path):
    done = run_tries(tmp_path, "none", "trap:1.9n=1")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "deck: try 2 starts, with its largest step 5 % shorter\n"
    assert taken(tmp_path) == "trap:2n"
    assert "tran 0.1n 14.4u 0 2n uic" in (tmp_path / "deck.sp").read_text()
    assert leftovers(tmp_path) == [] and not (tmp_path / "deck.log.1").exists()


def test_a_stop_takes_the_next_try_that_runs_through(tmp_path):
    done = run_tries(tmp_path, "trap:2n")
    assert done.returncode == 0, done.stderr
    assert "try 1 (as it is) stopped with 'timestep too small' at 8.75254e-06 s" in done.stdout
    assert taken(tmp_path) == "trap:1.9n" and "0 1.9n uic" in (tmp_path / "deck.sp").read_text()
    assert "Timestep too small" in (tmp_path / "deck.log.1").read_text()
    assert "result = trap:1.9n" in (tmp_path / "deck.log").read_text()
    assert leftovers(tmp_path) == []


def test_an_early_stop_of_the_second_try_starts_the_third_beside_the_first(tmp_path):
    # the first try stops late, the second early: the third runs beside the first and is taken
    done = run_tries(tmp_path, "trap:2n trap:1.9n", "trap:2n=2")
    assert done.returncode == 0, done.stderr
    assert taken(tmp_path) == "trap:1.8n"
    assert done.stdout.index("try 3 starts") < done.stdout.index("try 1 (as it is) stopped")
    assert (tmp_path / "deck.log.1").exists() and (tmp_path / "deck.log.2").exists()


def test_an_earlier_try_that_runs_through_is_taken_though_a_later_one_ended_first(tmp_path):
    done = run_tries(tmp_path, "none", "trap:2n=2")
    assert done.returncode == 0, done.stderr
    assert taken(tmp_path) == "trap:2n" and leftovers(tmp_path) == []


def test_gear_comes_last(tmp_path):
    done = run_tries(tmp_path, "trap:2n trap:1.9n trap:1.8n trap:1.7n")
    assert done.returncode == 0, done.stderr
    assert taken(tmp_path) == "gear:2n" and "try 5 (with gear) ran through" in done.stdout


def test_a_stop_of_all_five_fails(tmp_path):
    done = run_tries(tmp_path, "trap:2n trap:1.9n trap:1.8n trap:1.7n gear:2n")
    assert done.returncode != 0
    assert "all 5 tries stopped" in done.stderr
    assert all((tmp_path / f"deck.log.{k}").exists() for k in range(1, 6))


def test_another_error_fails(tmp_path):
    env = run_folder(tmp_path, "#!/usr/bin/env bash\necho 'Error: unknown subckt'\nexit 1\n", "14.4u")
    done = subprocess.run(["bash", "-c", "set -euo pipefail; source benches/spice.sh && run_spice_tries deck"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "Error: unknown subckt" in done.stderr
    assert not (tmp_path / "record.txt").exists()
