#!/usr/bin/env python3
# ==============================================================================
# bench.py : run time of each CI step against its share
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = Path("build/bench")
REPORT = Path("build/bench.json")
CONFIG = "signoff/wilqa.toml"
CI_CORES = 2
STEP_TIMEOUT = 3600

# ------------------------------------------------------------------------------
# Shares of the CI hour on a 2-core machine, in minutes
# ------------------------------------------------------------------------------

SHARES = {
    "install":                         3,
    "build, LVS netlists, extraction": 3,
    "characterisation":                12,
    "routed block":                    6,
    "pytest":                          6,
    "energy sweep":                    5,
    "signoff run":                     20,
}

# ------------------------------------------------------------------------------
# Steps, in CI order
# ------------------------------------------------------------------------------

# Every step writes where make test writes, so the sign-off finds the views, the routed
# block and the netlists that the steps before it made
STEPS = [
    ("install", "install",
     [sys.executable, "-m", "pip", "install", "-q", "-e", "."]),
    ("build", "build, LVS netlists, extraction",
     [sys.executable, "-m", "wilqa.cli", "build", "slices/", "--out", "build"]),
    ("lvs netlists", "build, LVS netlists, extraction",
     ["signoff", "extract", CONFIG]),
    ("kit netlists", "build, LVS netlists, extraction",
     ["signoff", "extract", CONFIG, "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_buf_1", "sg13g2_inv_1"]),
    ("char typical", "characterisation",
     [sys.executable, "-m", "wilqa.cli", "char", "--corner", "tt", "--jobs", str(CI_CORES)]),
    ("char slow", "characterisation",
     [sys.executable, "-m", "wilqa.cli", "char", "--corner", "ss", "--jobs", str(CI_CORES)]),
    ("energy sweep", "energy sweep",
     ["make", "energy-ci", f"PYTHON={sys.executable}"]),
    ("routed block", "routed block",
     ["sh", "-c", f"rm -rf build/flow && make -f {os.path.join(os.environ.get('FLOW_HOME', '/opt/orfs/flow'), 'Makefile')}"
      f" DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'} WILQA_BUILD={ROOT / 'build'}"
      f" WORK_HOME={ROOT / 'build' / 'flow'} NUM_CORES={CI_CORES}"]),
    ("pytest", "pytest",
     [sys.executable, "-m", "pytest", "-q", "tests",
      "--deselect", "tests/test_pin_access.py::test_every_row_cell_has_access",
      "--deselect", "tests/test_rule_proofs.py::test_rule_proofs_through_kit_deck"]),
    ("netlist checks", "pytest",
     ["make", "checks", f"PYTHON={sys.executable}", f"WILQA={sys.executable} -m wilqa.cli"]),
    ("slice pitch", "pytest",
     ["make", "pitch", f"PYTHON={sys.executable}", f"WILQA={sys.executable} -m wilqa.cli"]),
    ("kit decks", "pytest",
     ["make", "kitqa", f"PYTHON={sys.executable}", f"WILQA={sys.executable} -m wilqa.cli"]),
    ("rule proofs", "pytest",
     [sys.executable, "-m", "pytest", "-q",
      "tests/test_rule_proofs.py::test_rule_proofs_through_kit_deck"]),
    ("pin access", "pytest",
     [sys.executable, "-m", "pytest", "-q",
      "tests/test_pin_access.py::test_every_row_cell_has_access"]),
    ("signoff run", "signoff run",
     ["signoff", "run", CONFIG]),
]


def pinned(command, cores):
    """The command held to the first CI_CORES cores, where taskset can do so."""
    if cores > CI_CORES and shutil.which("taskset"):
        return ["taskset", "-c", ",".join(str(core) for core in range(CI_CORES))] + command
    return command


def run_step(name, command):
    log = SCRATCH / f"{name.replace(' ', '_')}.log"
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            finished = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=output,
                                      stderr=subprocess.STDOUT, timeout=STEP_TIMEOUT)
        status = finished.returncode
    except subprocess.TimeoutExpired:
        status = "timeout"
    except OSError as error:
        log.write_text(f"{error}\n")
        status = "not started"
    seconds = time.monotonic() - start
    return status, seconds, log


def tail(path, lines=15):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join("    " + line for line in text[-lines:])


def main():
    os.chdir(ROOT)
    shutil.rmtree(SCRATCH, ignore_errors=True)
    SCRATCH.mkdir(parents=True)
    cores = os.cpu_count() or 1
    held = cores > CI_CORES and shutil.which("taskset") is not None
    used = CI_CORES if held else cores
    scale = 1.0 if held else max(cores, CI_CORES) / CI_CORES
    if held:
        print(f"bench: {cores} cores here, every step held to {CI_CORES} of them with taskset")
    else:
        print(f"bench: {cores} cores here, times scaled to {CI_CORES} cores as seconds"
              f" x {max(cores, CI_CORES)} / {CI_CORES} (an upper estimate)")

    # Steps
    steps = []
    failed = False
    for index, (name, share, command) in enumerate(STEPS, 1):
        command = pinned(command, cores)
        status, seconds, log = run_step(name, command)
        record = {"step": name, "share": share, "command": " ".join(command),
                  "cores": used, "log": str(log)}
        if status == 0:
            record.update(status="pass", seconds=round(seconds, 2),
                          scaled_seconds=round(seconds * scale, 2))
            counted = re.search(r"char: .*?, (\d+) transients", log.read_text(errors="replace"))
            if counted:
                record["transients"] = int(counted.group(1))
            shown = "" if held else f"  {seconds * scale:8.1f} s scaled to {CI_CORES} cores (estimate)"
            transients = f", {record['transients']} transients" if "transients" in record else ""
            print(f"[{index}/{len(STEPS)}] {name:<13} {seconds:8.1f} s on {used} cores{shown}"
                  f"  share '{share}' {SHARES[share]} min{transients}")
        else:
            failed = True
            record.update(status=f"failed ({status})", seconds=None, scaled_seconds=None)
            print(f"[{index}/{len(STEPS)}] {name:<13} FAILED ({status}), no time taken;"
                  f" last lines of {log}:")
            print(tail(log))
        steps.append(record)

    # Shares
    print()
    print(f"{'share':<33} {'budget':>7} {'measured':>10}  result")
    shares = []
    over = False
    for share, minutes in SHARES.items():
        mine = [step for step in steps if step["share"] == share]
        if not mine:
            result, estimate = "not measured yet", None
        elif any(step["seconds"] is None for step in mine):
            result, estimate = "failed", None
        else:
            estimate = sum(step["scaled_seconds"] for step in mine) / 60
            result = "within" if estimate <= minutes else "OVER"
            over = over or estimate > minutes
        shown = "-" if estimate is None else f"{estimate:.1f}"
        print(f"{share:<33} {minutes:>4} min {shown:>6} min  {result}")
        shares.append({"share": share, "minutes": minutes,
                       "estimate_minutes": None if estimate is None else round(estimate, 2),
                       "result": result})
    print(f"{'total':<33} {sum(SHARES.values()):>4} min")

    REPORT.write_text(json.dumps({"cores": cores, "cores_used": used,
                                  "scaling": "none, held with taskset" if held
                                  else f"seconds x {max(cores, CI_CORES)} / {CI_CORES}",
                                  "steps": steps, "shares": shares}, indent=2) + "\n")

    verdict = "FAIL (a step failed)" if failed else "FAIL (a share is over)" if over else "PASS"
    print(f"verdict: {verdict}, written {REPORT}")
    return 1 if failed or over else 0


if __name__ == "__main__":
    sys.exit(main())
