import argparse
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = re.compile(r"[A-Za-z0-9_-]+")


class StepsError(Exception):
    pass


@dataclass
class Step:
    name: str
    command: str
    after: list[str]
    state: str = "waiting"
    reason: str = ""
    status: int = 0
    wall: float = 0.0
    processor: float = 0.0
    started: float = 0.0
    process: subprocess.Popen | None = field(default=None, repr=False)


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StepsError(f"the steps file {path} cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise StepsError(f"the steps file {path} is not UTF-8 text")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StepsError(f"the steps file {path} is not TOML: {error}")

    entries = table.get("step")
    unknown = set(table) - {"step"}
    if unknown:
        raise StepsError(f"the steps file {path} has the unknown key {sorted(unknown)[0]}")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise StepsError(f"the steps file {path} holds no [[step]] tables")

    steps = []
    for number, entry in enumerate(entries, 1):
        name = entry.get("name")
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise StepsError(f"step {number} of {path} needs a name of letters, digits, - and _")
        extra = set(entry) - {"name", "command", "after"}
        if extra:
            raise StepsError(f"step {name} of {path} has the unknown key {sorted(extra)[0]}")
        command = entry.get("command")
        if not isinstance(command, str) or not command.strip():
            raise StepsError(f"step {name} of {path} needs a command")
        after = entry.get("after", [])
        if not isinstance(after, list) or not all(isinstance(other, str) for other in after):
            raise StepsError(f"step {name} of {path} needs a list of step names in after")
        if any(step.name == name for step in steps):
            raise StepsError(f"step {name} of {path} is named twice")
        steps.append(Step(name, command, after))

    names = {step.name for step in steps}
    for step in steps:
        for other in step.after:
            if other == step.name:
                raise StepsError(f"step {step.name} of {path} comes after itself")
            if other not in names:
                raise StepsError(f"step {step.name} of {path} comes after {other}, which is no step")

    # cycle check
    done = set()
    remaining = {step.name: step for step in steps}
    while remaining:
        ready = [name for name, step in remaining.items() if set(step.after) <= done]
        if not ready:
            raise StepsError(f"the steps {', '.join(cycle(remaining))} of {path} wait on each other in a cycle")
        done.update(ready)
        remaining = {name: step for name, step in remaining.items() if name not in done}
    return steps


def cycle(remaining):
    # Every step left waits on another one left, so following those leads round a cycle.
    step = next(iter(remaining.values()))
    path = []
    while step.name not in path:
        path.append(step.name)
        step = next(remaining[other] for other in step.after if other in remaining)
    return path[path.index(step.name):]


def seconds(value):
    return f"{value:.1f} s"


def outcome(step):
    if step.state == "passed":
        return "passed"
    if step.state == "not started":
        return "not started"
    return f"failed ({step.reason})"


class Run:
    def __init__(self, steps, logs):
        self.steps = steps
        self.logs = logs
        self.events = queue.Queue()
        self.stop_signal = 0

    def log(self, step):
        return self.logs / f"{step.name}.log"

    def start(self, step):
        step.started = time.monotonic()
        try:
            with open(self.log(step), "wb") as log:
                step.process = subprocess.Popen(
                    ["bash", "-c", step.command],
                    cwd=ROOT,
                    stdin=subprocess.DEVNULL,
                    stdout=log,
                    stderr=subprocess.STDOUT,
                    start_new_session=True,
                )
        except OSError as error:
            step.state = "failed"
            step.reason = f"cannot start ({error.strerror})"
            step.status = 1
            self.report(step)
            return
        step.state = "running"

        # a signal that came in before the step was known to the handler
        if self.stop_signal:
            self.signal_group(step, self.stop_signal)

        threading.Thread(target=self.wait, args=(step,), daemon=True).start()

    def wait(self, step):
        # wait4 on the step's own pid gives the processor time of this step alone, with all that it waited for.
        _, status, usage = os.wait4(step.process.pid, 0)
        self.events.put((step, status, usage.ru_utime + usage.ru_stime, time.monotonic()))

    def finish(self, step, status, processor, ended):
        step.process.returncode = os.waitstatus_to_exitcode(status)
        step.wall = ended - step.started
        step.processor = processor

        reasons = []
        if os.WIFSIGNALED(status):
            number = os.WTERMSIG(status)
            reasons.append(f"killed by signal {number}")
            step.status = 128 + number
        elif os.WEXITSTATUS(status):
            reasons.append(f"exit {os.WEXITSTATUS(status)}")
            step.status = os.WEXITSTATUS(status)
        if not self.log(step).is_file():
            reasons.append(f"its log {self.log(step)} is missing")
            step.status = step.status or 1
        step.state = "failed" if reasons else "passed"
        step.reason = ", ".join(reasons)
        self.report(step)

    def report(self, step):
        if self.log(step).is_file():
            sys.stdout.flush()
            with open(self.log(step), "rb") as log:
                shutil.copyfileobj(log, sys.stdout.buffer)
            sys.stdout.buffer.flush()
        times = f"in {seconds(step.wall)} wall, {seconds(step.processor)} processor"
        print(f"ci: {step.name} {outcome(step)} {times}", flush=True)

    def signal_group(self, step, number):
        try:
            os.killpg(step.process.pid, number)
        except ProcessLookupError:
            pass

    def stop(self, number, frame):
        # The first signal is passed on to the steps, any later one kills them.
        forward = signal.SIGKILL if self.stop_signal else number
        self.stop_signal = self.stop_signal or number
        for step in self.steps:
            if step.state == "running":
                self.signal_group(step, forward)

    def schedule(self):
        states = {step.name: step.state for step in self.steps}
        changed = True
        while changed:
            changed = False
            for step in self.steps:
                if step.state != "waiting":
                    continue
                blocking = [other for other in step.after if states[other] in ("failed", "not started")]
                # A stopped run still waits for the steps it ends, so that the reason given does not depend on
                # whether the signal came before or after they were seen to end.
                if not blocking and not all(states[other] == "passed" for other in step.after):
                    continue
                if blocking or self.stop_signal:
                    step.state = states[step.name] = "not started"
                    step.status = 1
                    if blocking:
                        step.reason = f"{' and '.join(blocking)} did not pass"
                    else:
                        step.reason = f"the run was stopped by signal {self.stop_signal}"
                    print(f"ci: {step.name} not started, because {step.reason}", flush=True)
                else:
                    self.start(step)
                    states[step.name] = step.state
                changed = True

    def run(self):
        begun = time.monotonic()
        self.schedule()
        while any(step.state == "running" for step in self.steps):
            step, status, processor, ended = self.events.get()
            self.finish(step, status, processor, ended)
            self.schedule()
        wall = time.monotonic() - begun
        usage = os.times()
        processor = usage.user + usage.system + usage.children_user + usage.children_system
        self.table(wall, processor)

        failed = [step for step in self.steps if step.state != "passed"]
        if failed:
            print(f"ci: failed steps: {', '.join(step.name for step in failed)}", file=sys.stderr, flush=True)
            return failed[0].status
        return 128 + self.stop_signal if self.stop_signal else 0

    def table(self, wall, processor):
        rows = [(step.name, outcome(step), step.wall, step.processor, step.state != "not started") for step in self.steps]
        failed = any(step.state != "passed" for step in self.steps) or self.stop_signal
        rows.append(("whole run", "failed" if failed else "passed", wall, processor, True))
        name_width = max(len(row[0]) for row in rows)
        outcome_width = max(len(row[1]) for row in rows)
        print(f"{'step':<{name_width}}  {'result':<{outcome_width}}  {'wall':>9}  {'processor':>9}")
        for name, result, step_wall, step_processor, timed in rows:
            times = [seconds(value) if timed else "-" for value in (step_wall, step_processor)]
            print(f"{name:<{name_width}}  {result:<{outcome_width}}  {times[0]:>9}  {times[1]:>9}")
        sys.stdout.flush()


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="steps.py", description="runs the CI steps side by side")
    parser.add_argument("steps", help="TOML file of [[step]] tables")
    parser.add_argument("--logs", default="build/ci", help="folder of the step logs (default build/ci)")
    options = parser.parse_args(arguments)

    try:
        steps = load(options.steps)
        logs = Path(options.logs).resolve()
        try:
            logs.mkdir(parents=True, exist_ok=True)
            for step in steps:
                (logs / f"{step.name}.log").unlink(missing_ok=True)
        except OSError as error:
            raise StepsError(f"the log folder {options.logs} cannot be written ({error.strerror})")
    except StepsError as error:
        print(f"ci: {error}", file=sys.stderr)
        return 2

    run = Run(steps, logs)
    signal.signal(signal.SIGINT, run.stop)
    signal.signal(signal.SIGTERM, run.stop)
    return run.run()


if __name__ == "__main__":
    sys.exit(main())
