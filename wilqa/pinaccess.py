# ==============================================================================
# pinaccess.py : block router access points on every row-cell pin
# ==============================================================================

import argparse
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "tests" / "records" / "pinaccess"
PLATFORM = "ihp-sg13g2"
SUPPLY_USES = ("POWER", "GROUND")
ORIENTATIONS = {"N": "FN", "FS": "S"}   # row orientation, then the same row mirrored in x
ACCESS_LAYERS = ("Metal1", "Metal2", "Metal3")
DBU = 1000
TIME_LIMIT = 3600


class PinAccessError(InputError):
    """OpenROAD did not run, crashed, or left a log that cannot be read to the end."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass
class Macro:
    name: str
    width: int       # dbu
    height: int
    site: str
    pins: list       # signal pins, in LEF order


def read_macro(path):
    """The one MACRO of a cell LEF: size, site and signal pins."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: LEF not found")
    text = path.read_text()
    macros = re.findall(r"^MACRO\s+(\S+)", text, re.M)
    if len(macros) != 1:
        raise InputError(f"{path}: {len(macros)} MACROs, expected one")
    name = macros[0]
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", text, re.M)
    if size is None or site is None:
        raise InputError(f"{path}: {name} has no SIZE or no SITE")
    pins = []
    for pin, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        if use is None:
            raise InputError(f"{path}: pin {pin} of {name} has no USE")
        if use.group(1) not in SUPPLY_USES:
            pins.append(pin)
    return Macro(name, round(float(size.group(1)) * DBU), round(float(size.group(2)) * DBU),
                 site.group(1), pins)


def read_tracks(path):
    """Offsets and pitches in dbu of each layer's tracks, from a make_tracks script."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: track script not found")
    tracks = {}
    pattern = re.compile(r"make_tracks\s+(\S+)((?:\s+-[xy]_(?:offset|pitch)\s+[\d.]+)+)\s*$")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = pattern.fullmatch(line.strip())
        if match is None:
            raise InputError(f"{path}:{number}: unread line: {line.strip()}")
        values = dict(re.findall(r"-([xy]_(?:offset|pitch))\s+([\d.]+)", match.group(2)))
        if len(values) != 4:
            raise InputError(f"{path}:{number}: {match.group(1)} lacks an offset or a pitch")
        tracks[match.group(1)] = {key: round(float(value) * DBU) for key, value in values.items()}
    missing = [layer for layer in ACCESS_LAYERS if layer not in tracks]
    if missing:
        raise InputError(f"{path}: no tracks for {', '.join(missing)}")
    return tracks


def routing_layers(path):
    """The platform's lowest and highest signal routing layers, as its config sets them."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: platform config not found")
    text = path.read_text()
    found = []
    for key in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        match = re.search(rf"^export\s+{key}\s*\??=\s*(\S+)\s*$", text, re.M)
        if match is None:
            raise InputError(f"{path}: {key} is not set")
        found.append(match.group(1))
    return tuple(found)


# ------------------------------------------------------------------------------
# Placements
# ------------------------------------------------------------------------------

@dataclass
class Placement:
    instance: str
    macro: Macro
    x: int
    y: int
    orientation: str
    column: int      # sites from the start of the track period
    row: int         # rows from the start of the track period


def periods(site, height, tracks):
    """Sites and rows after which a cell meets the access layers' tracks as before."""
    x_grid = math.lcm(site, *(tracks[layer]["x_pitch"] for layer in ACCESS_LAYERS))
    y_grid = math.lcm(*(tracks[layer]["y_pitch"] for layer in ACCESS_LAYERS))
    return x_grid // site, y_grid // math.gcd(height, y_grid)


def placements(macros, site, height, tracks):
    """Every cell at every column and row offset of the track period, in both row
    orientations and mirrored in x, one row a (row offset, orientation)."""
    columns, rows = periods(site, height, tracks)
    placed = []

    # Rows 0 to rows-1 alternate from N, and after one empty row the next rows alternate
    # the other way, so every row offset is met in both orientations while VDD still meets
    # VDD and VSS meets VSS
    layout = [(index, "N" if index % 2 == 0 else "FS") for index in range(rows)]
    layout += [(index, "N" if index % 2 else "FS") for index in range(rows + 1, 2 * rows + 1)]
    for index, orientation in layout:
        row, y, x = index % rows, index * height, 0
        for macro in macros:
            for column in range(columns):
                for turned in (orientation, ORIENTATIONS[orientation]):
                    while (x // site) % columns != column:
                        x += site
                    name = f"{macro.name}__c{column}_r{row}_{turned}"
                    placed.append(Placement(name, macro, x, y, turned, column, row))
                    x += macro.width
    return placed


def write_def(path, placed, site_name, site, height):
    rows = {}
    for placement in placed:
        rows[placement.y] = "N" if placement.orientation in ("N", "FN") else "FS"
    width = max(placement.x + placement.macro.width for placement in placed)
    top = max(rows) + height
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pinaccess ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {width} {top} ) ;"]
    for index, (y, orientation) in enumerate(sorted(rows.items())):
        lines.append(f"ROW row{index} {site_name} 0 {y} {orientation} DO {width // site} BY 1 "
                     f"STEP {site} 0 ;")
    lines.append(f"COMPONENTS {len(placed)} ;")
    for placement in placed:
        lines.append(f"- {placement.instance} {placement.macro.name} + PLACED "
                     f"( {placement.x} {placement.y} ) {placement.orientation} ;")
    lines.append("END COMPONENTS")
    nets = [(placement.instance, pin) for placement in placed for pin in placement.macro.pins]
    lines.append(f"NETS {len(nets)} ;")
    for instance, pin in nets:
        lines.append(f"- {instance}__{pin} ( {instance} {pin} ) ;")
    lines += ["END NETS", "END DESIGN", ""]
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# OpenROAD
# ------------------------------------------------------------------------------

# Every file that the router reads is copied into the run folder under a fixed name, so
# the script and the record key do not depend on where the tree lies. Batches run side by
# side with one router thread each.
SCRIPT = """\
# {name}.tcl : written by wilqa.pinaccess
read_lef tech.lef
read_lef site.lef
read_lef cell.lef
read_def {name}.def
source tracks.tcl
set_routing_layers -signal {bottom}-{top}
set_thread_count 1
if {{[catch {{pin_access}} message]}} {{
  puts "PINACCESS ERROR [string map [list \\n " "] $message]"
}}
set count 0
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    set type [$iterm getSigType]
    if {{$type eq "POWER" || $type eq "GROUND"}} continue
    puts "PINACCESS [$inst getName] [[$iterm getMTerm] getName] [llength [$iterm getPrefAccessPoints]]"
    incr count
  }}
}}
puts "PINACCESS END $count"
"""

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PinAccessError("FLOW_HOME is not set, so the platform's tracks are unknown")
    return Path(home)


def platform_dir(home):
    folder = Path(home) / "platforms" / PLATFORM
    if not folder.is_dir():
        raise PinAccessError(f"{folder}: platform folder not found")
    return folder


def parse_log(text, placed):
    """Access points per (instance, pin); raises on a crash or a log cut short."""
    counts, errors, ended = {}, [], None
    unique = re.search(r"Number of unique instances = (\d+)", text)
    for line in text.splitlines():
        if not line.startswith("PINACCESS"):
            continue
        words = line.split()
        if words[1:2] == ["ERROR"]:
            errors.append(line)
        elif words[1:2] == ["END"] and len(words) == 3 and words[2].isdigit():
            ended = int(words[2])
        elif len(words) == 4 and words[3].isdigit():
            counts[(words[1], words[2])] = int(words[3])
        else:
            raise PinAccessError(f"unread pin access line: {line}")
    if ended is None:
        raise PinAccessError("the OpenROAD log ends before the pin access list")
    if ended != len(counts):
        raise PinAccessError(f"the log lists {len(counts)} pins but counted {ended}")
    wanted = {(placement.instance, pin) for placement in placed for pin in placement.macro.pins}
    if set(counts) != wanted:
        missing = sorted(wanted - set(counts))[:3]
        raise PinAccessError(f"the log does not list every pin (first missing: {missing})")
    if unique is None or int(unique.group(1)) != len(placed):
        seen = unique.group(1) if unique else "no"
        raise PinAccessError(f"the router saw {seen} unique instances among {len(placed)} "
                             f"placements, so the placements do not match its classes")
    refused = set(re.findall(r"No access point for (\S+)/(\S+) ", text))
    return counts, errors, refused


def misses(counts, refused, errors, placed, site, height, tracks):
    """One line for each pin without an access point, naming its placement.

    When pin_access stops on DRT-0073 it has named every pin it refused, and no pin
    holds a chosen access point afterwards, so only the named pins are misses.
    """
    found = []
    for placement in placed:
        for pin in placement.macro.pins:
            key = (placement.instance, pin)
            if key not in refused and (errors or counts[key] > 0):
                continue
            x_shift = placement.x % tracks["Metal2"]["x_pitch"] / DBU
            y_shift = placement.y % tracks["Metal1"]["y_pitch"] / DBU
            found.append(f"{placement.macro.name} pin {pin}: no access point at column offset "
                         f"{placement.column} (x {x_shift:.2f} um past a Metal2 track), row "
                         f"offset {placement.row} (y {y_shift:.2f} um past a Metal1 track), "
                         f"orientation {placement.orientation}")
    return found


def cores():
    """Cores this process may run on, so a run held by taskset keeps to them."""
    return len(os.sched_getaffinity(0))


def router_version(openroad):
    """The router's version line, part of every record key."""
    if shutil.which(openroad) is None:
        raise PinAccessError(f"{openroad} is not on PATH")
    try:
        result = subprocess.run([openroad, "-version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise PinAccessError("OpenROAD gave no version within 60 s") from None
    if result.returncode != 0:
        raise PinAccessError(f"OpenROAD exited with status {result.returncode} when asked its version")
    return (result.stdout.strip().splitlines() or [""])[0]


# ------------------------------------------------------------------------------
# Runs and records
# ------------------------------------------------------------------------------

@dataclass
class Run:
    """One cell's placements in batches, in a folder holding every file the router reads."""
    macro: Macro
    folder: Path
    batches: list                                  # (name, placements)
    key: str = ""
    found: list = field(default_factory=list)
    ran: int = 0                                   # batches run, all unless one missed


def platform_files(home):
    """The platform files that a run copies, by their names in the run folder, and config.mk."""
    platform = platform_dir(home)
    files = {"tech.lef": platform / "lef" / "sg13g2_tech.lef",
             "site.lef": platform / "lef" / "sg13g2_stdcell.lef",
             "tracks.tcl": platform / "make_tracks.tcl"}
    for path in files.values():
        if not path.is_file():
            raise PinAccessError(f"{path}: platform file not found")
    return files, platform / "config.mk"


# With n batches, batch k takes every n-th placement from the k-th, so that each batch
# meets several row and column offsets and both orientations. A pin that the router
# refuses in some classes is then found in the first batches, where a refused placement
# costs the router about twice a placed one.
BATCH = 7


def prepare(lef, out, files, site, height, tracks, layers):
    """The run folder of one cell: its inputs, and a DEF and script for each batch."""
    macro = read_macro(lef)
    folder = Path(out) / macro.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, path in files.items():
        shutil.copyfile(path, folder / name)
    shutil.copyfile(lef, folder / "cell.lef")
    placed = placements([macro], site, height, tracks)
    count = math.ceil(len(placed) / BATCH)
    batches = []
    for index in range(count):
        name = f"batch{index:02d}"
        members = placed[index::count]
        write_def(folder / f"{name}.def", members, macro.site, site, height)
        (folder / f"{name}.tcl").write_text(SCRIPT.format(name=name, bottom=layers[0], top=layers[1]))
        batches.append((name, members))
    return Run(macro, folder, batches)


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record_key(run, config, version):
    """sha256 of every file the router reads, the platform config, its version and this checker."""
    digest = hashlib.sha256()
    inputs = sorted(path for path in run.folder.iterdir() if path.suffix in (".lef", ".def", ".tcl"))
    for path in inputs + [Path(config), Path(__file__)]:
        digest.update(f"{path.name} {sha256(path)}\n".encode())
    digest.update(f"router {version}\n".encode())
    return digest.hexdigest()


RECORD_KEYS = {"cell": str, "key": str, "router": str, "placements": int, "pins": int, "misses": int,
               "run": str}


def read_record(path):
    """A committed record; one that cannot be read as a passing record fails."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a pin access record ({error})") from None
    if not isinstance(data, dict) or set(data) != set(RECORD_KEYS):
        raise InputError(f"{path}: not a pin access record (keys {', '.join(RECORD_KEYS)} expected)")
    for key, kind in RECORD_KEYS.items():
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise InputError(f"{path}: {key} is not a {kind.__name__}")
    if not re.fullmatch(r"[0-9a-f]{64}", data["key"]):
        raise InputError(f"{path}: key is not a sha256")
    if data["misses"] != 0:
        raise InputError(f"{path}: a record with misses cannot stand for a run")
    return data


def write_record(path, run, version):
    pins = sum(len(placement.macro.pins) for _, placed in run.batches for placement in placed)
    record = {"cell": run.macro.name, "key": run.key, "router": version,
              "placements": sum(len(placed) for _, placed in run.batches), "pins": pins, "misses": 0,
              "run": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("# Generated by python3 -m wilqa.pinaccess; do not edit.\n"
                          + yaml.safe_dump(record, sort_keys=False))


def reusable(run, records):
    """Whether a committed record stands for this run; a garbled record fails."""
    path = Path(records) / f"{run.macro.name}.yaml"
    if not path.is_file():
        return False
    record = read_record(path)
    placed = sum(len(placed) for _, placed in run.batches)
    return record["key"] == run.key and record["cell"] == run.macro.name and record["placements"] == placed


def run_batch(run, name, placed, site, height, tracks, openroad):
    """Misses of one batch; a crash or a log that cannot be read fails."""
    log = run.folder / f"{name}.log"
    try:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", f"{name}.tcl"],
                                cwd=run.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIME_LIMIT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise PinAccessError(f"OpenROAD ran past {TIME_LIMIT} s on {run.macro.name} {name}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise PinAccessError(f"OpenROAD exited with status {result.returncode}; see {log}")
    counts, errors, refused = parse_log(result.stdout, placed)
    found = misses(counts, refused, errors, placed, site, height, tracks)
    if errors and not found:
        raise PinAccessError(f"pin_access failed with no pin named: {errors[0]}")
    return found


def check(lefs, out, jobs=None, home=None, openroad="openroad", records=RECORDS, update=False,
          echo=lambda line: None):
    """Pin access of every placement of every cell; return the placements and the misses.

    A cell whose record key matches a committed record is not run again. Otherwise its
    batches run side by side, and no further batch of the cell starts once one has a miss,
    because its verdict is then settled. With update, each cell that passed writes its record to records.
    """
    home = Path(home) if home else flow_home()
    files, config = platform_files(home)
    if not config.is_file():
        raise PinAccessError(f"{config}: platform config not found")
    tracks = read_tracks(files["tracks.tcl"])
    layers = routing_layers(config)
    version = router_version(openroad)

    macros = [read_macro(path) for path in lefs]
    sites = {macro.site for macro in macros}
    if len(sites) != 1:
        raise InputError(f"cells sit on more than one site: {', '.join(sorted(sites))}")
    site_size = re.search(rf"^SITE\s+{re.escape(macros[0].site)}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+"
                          rf"([\d.]+)", files["site.lef"].read_text(), re.M | re.S)
    if site_size is None:
        raise InputError(f"{files['site.lef']}: no SITE {macros[0].site}")
    site = round(float(site_size.group(1)) * DBU)
    height = round(float(site_size.group(2)) * DBU)
    for macro in macros:
        if macro.height != height or macro.width % site:
            raise InputError(f"{macro.name}: {macro.width} by {macro.height} dbu does not fit "
                             f"{site} by {height} dbu sites")

    runs = []
    for lef in lefs:
        run = prepare(lef, out, files, site, height, tracks, layers)
        run.key = record_key(run, config, version)
        runs.append(run)
    live = [run for run in runs if not reusable(run, records)]
    for run in runs:
        if run not in live:
            echo(f"{run.macro.name}: record {run.key[:12]} reused")

    lock = threading.Lock()

    def task(item):
        run, name, placed = item
        with lock:
            if run.found:
                return
        found = run_batch(run, name, placed, site, height, tracks, openroad)
        with lock:
            run.ran += 1
            run.found += found

    work = [(run, name, placed) for run in live for name, placed in run.batches]
    with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        list(pool.map(task, work))
    for run in live:
        skipped = len(run.batches) - run.ran
        state = f", {skipped} not run after a miss" if skipped else ""
        echo(f"{run.macro.name}: {run.ran} of {len(run.batches)} batches run live{state}, "
             f"{len(run.found)} misses")
        if not run.found:
            write_record(run.folder / "record.yaml", run, version)
            if update:
                write_record(Path(records) / f"{run.macro.name}.yaml", run, version)

    placed = [placement for run in runs for _, batch in run.batches for placement in batch]
    return placed, [line for run in runs for line in run.found]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def row_cell_lefs(folder):
    """LEF files of row cells; slices are blocks, which are not placed in rows."""
    return sorted(lef for lef in Path(folder).glob("*.lef") if "CLASS BLOCK" not in lef.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wilqa.pinaccess",
                                     description="pin access of row cells at every row position")
    parser.add_argument("lef", nargs="*", help="cell LEF files; default: draw the cells first")
    parser.add_argument("--cell", action="append", help="draw only this cell (repeatable)")
    parser.add_argument("--out", default="build/pinaccess", help="run folder")
    parser.add_argument("--jobs", type=int, default=None,
                        help="router runs at once (default: the cores this run may use)")
    parser.add_argument("--update-records", action="store_true",
                        help=f"write the record of each cell that passes into {RECORDS.relative_to(ROOT)}")
    arguments = parser.parse_args(argv)
    try:
        lefs = arguments.lef
        if not lefs:
            from wilqa.build import build

            drawn = Path(arguments.out) / "cells"
            shutil.rmtree(drawn, ignore_errors=True)
            build(ROOT / "slices", ROOT / "rules" / "sg13g2.yaml", drawn, only=arguments.cell,
                  echo=lambda line: None)
            lefs = row_cell_lefs(drawn / "lef")
        placed, found = check(lefs, arguments.out, arguments.jobs, update=arguments.update_records,
                              echo=print)
    except InputError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        print("verdict: ERROR")
        return 2
    for line in found:
        print(line)
    pins = sum(len(placement.macro.pins) for placement in placed)
    if found:
        print(f"verdict: FAIL ({len(found)} pins have no access point)")
        return 1
    print(f"verdict: PASS ({pins} pins of {len(placed)} placements have access points)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
