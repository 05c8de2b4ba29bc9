#!/usr/bin/env python3
# ==============================================================================
# bench.py : make and make test timed against the CI shares
# ==============================================================================

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "bench"
REPORT = ROOT / "build" / "bench.json"
CI_CORES = 2
CI_MINUTES = 55
COMMAND_TIMEOUT = 3600

# ------------------------------------------------------------------------------
# Shares of the CI hour on a 2-core machine, in minutes
# ------------------------------------------------------------------------------

# The energy sweep at ss and the report are steps of make alone. Their six minutes,
# and one more for the sweep at tt, come from the shares that doc/budget.rst
# projects furthest below their budget.
SHARES = {
    "install":                         2,
    "build, LVS netlists, extraction": 1,
    "characterisation":                12,
    "routed block":                    5,
    "pytest":                          6,
    "energy sweep at tt":              6,
    "energy sweep at ss":              5,
    "report":                          1,
    "signoff run":                     17,
}

# Step names that the Makefile prints ("step: NAME N s") and their shares
STEP_SHARES = {
    "install":                "install",
    "build":                  "build, LVS netlists, extraction",
    "extract":                "build, LVS netlists, extraction",
    "char tt":                "characterisation",
    "char ss":                "characterisation",
    "energy typ_1p20V_25C":   "energy sweep at tt",
    "energy slow_1p08V_125C": "energy sweep at ss",
    "flow":                   "routed block",
    "report":                 "report",
    "netlist checks":         "pytest",
    "pitch":                  "pytest",
    "kit decks":              "pytest",
    "pytest":                 "pytest",
    "signoff run":            "signoff run",
}

STEP = re.compile(r"^step: (.+?) (\d+) s$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def pinned(command, cores):
    """The command held to the first CI_CORES cores, where taskset can do so."""
    if cores > CI_CORES and shutil.which("taskset"):
        return ["taskset", "-c", ",".join(str(core) for core in range(CI_CORES))] + command
    return command


def fresh_clone(target):
    """A clone of HEAD with a virtual environment of its own, so that make's editable
    install leaves the interpreter of this tree alone."""
    shutil.rmtree(target, ignore_errors=True)
    target.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(target / "project")], check=True)
    subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", str(target / "venv")], check=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=target / "project",
                          capture_output=True, text=True, check=True).stdout.strip()
    return target / "project", target / "venv" / "bin" / "python", head


def run_whole(name, command, cwd, environment):
    """Exit status, seconds and log of one command. A command past its time-out is
    stopped with every process it started, so none runs on into the next timing."""
    log = SCRATCH / f"{name.replace(' ', '_')}.log"
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=COMMAND_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            status = "timeout"
    return status, time.monotonic() - start, log


def steps_of(log):
    """(name, seconds) of every step that the log's Makefile lines timed."""
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = STEP.match(line.strip())
        if match:
            found.append((match.group(1), int(match.group(2))))
    return found


def tail(path, lines=15):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join("    " + line for line in text[-lines:])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    cores = os.cpu_count() or 1
    held = cores > CI_CORES and shutil.which("taskset") is not None
    if cores > CI_CORES and not held:
        print(f"bench: {cores} cores here and no taskset to hold the run to {CI_CORES}")
        return 2
    SCRATCH.mkdir(parents=True, exist_ok=True)
    project, python, head = fresh_clone(SCRATCH / "clone")
    home = Path(tempfile.mkdtemp(prefix="bench-home-"))
    environment = dict(os.environ, HOME=str(home), CI="true",
                       PATH=f"{python.parent}{os.pathsep}{os.environ['PATH']}")
    print(f"bench: fresh clone of {head} in {project}, empty HOME, "
          f"{'held to ' + str(CI_CORES) + ' of ' + str(cores) if held else str(cores)} cores")

    # Both commands, whole
    commands, steps, failed = [], [], False
    for name, words in (("make", []), ("make test", ["test"])):
        command = pinned(["make", f"PYTHON={python}", *words], cores)
        status, seconds, log = run_whole(name, command, project, environment)
        timed = steps_of(log)
        unknown = [step for step, _ in timed if step not in STEP_SHARES]
        if unknown:
            print(f"bench: {log} times steps with no share: {', '.join(unknown)}")
            return 2
        steps += [{"command": name, "step": step, "seconds": value, "share": STEP_SHARES[step]}
                  for step, value in timed]
        commands.append({"command": name, "status": status, "seconds": round(seconds, 1), "log": str(log)})
        shown = "passed" if status == 0 else f"FAILED ({status})"
        print(f"[{len(commands)}/2] {name:<10} {seconds / 60:6.1f} min  {shown}")
        for step, value in timed:
            print(f"      {step:<24} {value:6d} s  share '{STEP_SHARES[step]}'")
        if status != 0:
            failed = True
            print(tail(log))

    # Shares
    print()
    print(f"{'share':<33} {'budget':>7} {'measured':>10}  result")
    shares, over = [], False
    for share, minutes in SHARES.items():
        mine = [step["seconds"] for step in steps if step["share"] == share]
        if not mine:
            result, estimate = "not timed", None
        else:
            estimate = sum(mine) / 60
            result = "within" if estimate <= minutes else "OVER"
            over = over or estimate > minutes
        shown = "-" if estimate is None else f"{estimate:.1f}"
        print(f"{share:<33} {minutes:>4} min {shown:>6} min  {result}")
        shares.append({"share": share, "minutes": minutes,
                       "measured_minutes": None if estimate is None else round(estimate, 2), "result": result})
    total = sum(command["seconds"] for command in commands) / 60
    print(f"{'make and make test, whole':<33} {CI_MINUTES:>4} min {total:6.1f} min  "
          f"{'within' if total <= CI_MINUTES else 'OVER'}")
    over = over or total > CI_MINUTES

    REPORT.write_text(json.dumps({"head": head, "cores": cores, "cores_used": CI_CORES if held else cores,
                                  "commands": commands, "steps": steps, "shares": shares,
                                  "total_minutes": round(total, 2)}, indent=2) + "\n")
    shutil.rmtree(home, ignore_errors=True)
    verdict = "FAIL (a command failed)" if failed else "FAIL (over the budget)" if over else "PASS"
    print(f"verdict: {verdict}, written {REPORT}")
    return 1 if failed or over else 0


if __name__ == "__main__":
    sys.exit(main())
