import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / ".ci" / "steps.py"
BURN = "python3 -c 'import time\nwhile time.process_time() < 1.0: pass'"


def step(name, command, after=()):
    text = f"[[step]]\nname = {json.dumps(name)}\ncommand = {json.dumps(command)}\n"
    if after:
        text += f"after = {json.dumps(list(after))}\n"
    return text


def steps_file(tmp_path, *entries):
    path = tmp_path / "steps.toml"
    path.write_text("\n".join(entries))
    return path


def run(tmp_path, path):
    return subprocess.run(
        [sys.executable, str(RUNNER), str(path), "--logs", str(tmp_path / "logs")],
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )


def times(output, name):
    found = re.search(rf"^ci: {name} passed in ([0-9.]+) s wall, ([0-9.]+) s processor$", output, re.MULTILINE)
    assert found, output
    return float(found[1]), float(found[2])


def test_steps_wait_for_their_after_list_and_run_side_by_side(tmp_path):
    logs = tmp_path / "logs"

    # Each of the two steps waits, for at most 200 polls, until the other has started, which only steps side by side pass.
    def meeting(own, other):
        return f"touch {tmp_path / own}; for poll in $(seq 200); do [ -e {tmp_path / other} ] && break; sleep 0.05; done; [ -e {tmp_path / other} ] && echo {own} done"

    path = steps_file(
        tmp_path,
        step("left", meeting("left", "right")),
        step("right", meeting("right", "left")),
        step("join", f"grep -q 'left done' {logs}/left.log && grep -q 'right done' {logs}/right.log && echo joined", ["left", "right"]),
    )
    done = run(tmp_path, path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "left done\nci: left passed in" in done.stdout
    assert "right done\nci: right passed in" in done.stdout
    assert "joined\nci: join passed in" in done.stdout
    assert re.search(r"^whole run +passed +[0-9.]+ s +[0-9.]+ s$", done.stdout, re.MULTILINE)
    assert done.stderr == ""


def test_a_failed_step_fails_the_run_and_the_others_run_to_their_end(tmp_path):
    path = steps_file(tmp_path, step("setup", "true"), step("currents", "echo violation; exit 1"), step("study", "sleep 0.5; echo study done"))
    done = run(tmp_path, path)
    assert done.returncode == 1
    assert "violation\nci: currents failed (exit 1) in" in done.stdout
    assert "study done\nci: study passed in" in done.stdout
    assert done.stderr.splitlines()[-1] == "ci: failed steps: currents"


def test_a_step_killed_by_a_signal_fails(tmp_path):
    done = run(tmp_path, steps_file(tmp_path, step("signoff", "kill -9 $$")))
    assert done.returncode == 128 + 9
    assert "ci: signoff failed (killed by signal 9) in" in done.stdout
    assert done.stderr.splitlines()[-1] == "ci: failed steps: signoff"


def test_a_step_that_deletes_its_own_log_fails(tmp_path):
    log = tmp_path / "logs" / "extract.log"
    done = run(tmp_path, steps_file(tmp_path, step("extract", f"echo extracted; rm -f {log}")))
    assert done.returncode == 1
    assert f"ci: extract failed (its log {log} is missing) in" in done.stdout
    assert done.stderr.splitlines()[-1] == "ci: failed steps: extract"


def test_steps_after_a_failed_step_do_not_start_and_fail(tmp_path):
    marker = tmp_path / "started"
    path = steps_file(
        tmp_path,
        step("extract", "exit 4"),
        step("signoff", f"touch {marker}", ["extract"]),
        step("compare", f"touch {marker}", ["extract", "signoff"]),
    )
    done = run(tmp_path, path)
    assert done.returncode == 4
    assert "ci: signoff not started, because extract did not pass" in done.stdout
    assert "ci: compare not started, because extract and signoff did not pass" in done.stdout
    assert re.search(r"^compare +not started +- +-$", done.stdout, re.MULTILINE)
    assert done.stderr.splitlines()[-1] == "ci: failed steps: extract, signoff, compare"
    assert not marker.exists()
    assert not (tmp_path / "logs" / "signoff.log").exists()


@pytest.mark.parametrize(
    "entries, status",
    [
        ([step("first", "sleep 0.5; exit 5"), step("second", "exit 7")], 5),
        ([step("first", "sleep 0.5; kill -15 $$"), step("second", "exit 7")], 128 + 15),
        ([step("first", "true", ["second"]), step("second", "exit 7")], 1),
    ],
)
def test_the_status_is_that_of_the_first_failed_step_in_file_order(tmp_path, entries, status):
    done = run(tmp_path, steps_file(tmp_path, *entries))
    assert done.returncode == status
    assert done.stderr.splitlines()[-1] == "ci: failed steps: first, second"


def test_processor_time_is_measured_step_by_step(tmp_path):
    done = run(tmp_path, steps_file(tmp_path, step("burner", BURN), step("sleeper", "sleep 1.5")))
    assert done.returncode == 0, done.stdout + done.stderr
    burner_wall, burner_processor = times(done.stdout, "burner")
    sleeper_wall, sleeper_processor = times(done.stdout, "sleeper")
    # the burner's wall time is left unbounded, since other runs may share its core
    assert 0.9 <= burner_processor <= burner_wall + 0.1
    assert sleeper_wall >= 1.5
    assert sleeper_processor <= 0.1


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "cannot be read"),
        ("[[step]\nname = 'build'\n", "is not TOML"),
        ("[[step]]\nname = 'build'\n", "needs a command"),
        ("title = 'ci'\n", "unknown key title"),
        ("", "holds no [[step]] tables"),
        (step("build", "true", ["setup"]), "comes after setup, which is no step"),
        (step("build", "true") + step("build", "true"), "is named twice"),
        (step("build", "true", ["extract"]) + step("extract", "true", ["build"]) + step("compare", "true", ["extract"]), "the steps build, extract of"),
        (step("build", "true", ["build"]), "comes after itself"),
        (step("../build", "true"), "needs a name"),
    ],
)
def test_a_bad_steps_file_gives_one_line_before_anything_starts(tmp_path, text, message):
    path = tmp_path / "steps.toml"
    if text is not None:
        path.write_text(text.replace("true", f"touch {tmp_path / 'started'}"))
    done = run(tmp_path, path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("ci: ")
    assert message in done.stderr
    assert not (tmp_path / "started").exists()
    assert not (tmp_path / "logs").exists()


def test_a_stop_ends_the_groups_of_the_steps_it_started_and_nothing_else(tmp_path):
    pid = tmp_path / "pid"
    path = steps_file(tmp_path, step("signoff", f"sleep 300 & echo $! > {pid}; wait"), step("compare", "true", ["signoff"]))
    outside = subprocess.Popen(["sleep", "300"])
    runner = subprocess.Popen(
        [sys.executable, str(RUNNER), str(path), "--logs", str(tmp_path / "logs")],
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        text=True,
    )
    stray = 0
    try:
        assert waited(lambda: pid.exists() and pid.read_text().endswith("\n")), "the step never wrote the pid of its sleep"
        stray = int(pid.read_text())

        runner.send_signal(signal.SIGTERM)
        assert waited(lambda: runner.poll() is not None), "the runner did not end after SIGTERM"
        stdout, stderr = runner.communicate()
        assert runner.returncode == 128 + 15, stdout + stderr
        assert "ci: signoff failed (killed by signal 15) in" in stdout
        assert "ci: compare not started, because signoff did not pass" in stdout
        assert stderr.splitlines()[-1] == "ci: failed steps: signoff, compare"

        assert waited(lambda: ended(stray)), "the sleep of the step outlived the runner"
        stray = 0
        assert outside.poll() is None
    finally:
        # End what a broken runner left behind, so that a failure here does not leave a sleep of 300 s.
        if runner.poll() is None:
            runner.kill()
            runner.communicate()
        if stray and not ended(stray):
            os.kill(stray, signal.SIGKILL)
        outside.kill()
        outside.wait()


def waited(condition):
    for _ in range(1000):
        if condition():
            return True
        time.sleep(0.01)
    return False


def ended(pid):
    # An orphan that init has not yet reaped shows as a zombie.
    stat = Path(f"/proc/{pid}/stat")
    try:
        return stat.read_text().rsplit(")", 1)[1].split()[0] == "Z"
    except FileNotFoundError:
        return True
