#!/usr/bin/env python3
# ==============================================================================
# energy_hand_check.py : energy bench against Liberty and node capacitance
# ==============================================================================

import datetime
import os
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Run by path, Python would import an installed wilqa ahead of this tree's, so the tree goes first
sys.path.insert(0, str(ROOT))

import numpy as np
import yaml

from wilqa.char.corners import find_corner
from wilqa.char.spice import SimulationError, kit_root, parse, run
from wilqa.errors import InputError
from wilqa.report import shown
from wilqa.sim import energy
from wilqa.sim.gating import crossings, liberty_clock, read_waves, transition_time

OUT = ROOT / "build" / "energy_hand_check"
RECORD = ROOT / "doc" / "energy_hand_check.yaml"
EXTRACTED = ROOT / "build" / "extracted"
WAVES = "waves.txt"
FACTOR = 2.0
EPSILON_0 = 8.8541878128e-12

# ------------------------------------------------------------------------------
# Cells and their Liberty
# ------------------------------------------------------------------------------

# Idle states are those with D equal to Q, and the kit's also hold RESET_B high
IDLE = {
    "gdff_1":          {"liberty": "own", "pin": "CK",  "states": ("!D&!Q", "D&Q")},
    "tgdff_1":         {"liberty": "own", "pin": "CK",  "states": ("!D&!Q", "D&Q")},
    "sg13g2_dfrbpq_1": {"liberty": "kit", "pin": "CLK", "states": ("(!D * RESET_B * !Q)",
                                                                   "(D * RESET_B * Q)")},
}
DATA_CELL = "gdff_1"

# Transitions a cycle of every gdff_1 net at activity 1. D moves once while CK is low,
# ckgm_n pulses high (and ckgm low) until the master holds D, and after the rising edge
# ckgs_n pulses low (and ckgs high) until Q holds the master. gsn1 follows ckgs_n down
# and is recharged through the CK device, so it moves twice. fbmp, the master's
# feedback stack node, dips through half the supply at each pulse of the master's
# gated clock and comes back, so it moves twice too. gmp1 stays near VDD.
TRANSITIONS = {
    # Data input
    "D":      1, "dn":     1,
    # Master latch and its gate
    "m":      1, "mb":     1, "m2":     1, "fbmp":   2, "fbmn":   1,
    "ckgm_n": 2, "ckgm":   2, "gmp1":   0, "gmp2":   1, "gmn1":   1, "gmn2":   1,
    # Slave latch and its gate
    "s":      1, "Q":      1, "qb":     1, "fbsp":   1, "fbsn":   1,
    "ckgs_n": 2, "ckgs":   2, "gsn1":   2, "gsn2":   1, "gsn3":   1, "gsp1":   1,
    # Clock
    "CK":     0,
}
SUPPLIES = ("VDD", "VSS")

# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

MODELS = "libs.tech/ngspice/models"
CARD_FILE = "sg13g2_moslv_parm.lib"
CORNER_FILE = "cornerMOSlv.lib"
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
CARD_KEYS = ("toxo", "epsroxo", "cjorbot", "cjorsti", "cjorgat", "swjuncap")

# With swjuncap 3, PSP 103 takes PS and PD as whole perimeters: the STI edge is PS - W and
# the gate edge W (libs.tech/verilog-a/psp103/PSP103_module.include, JUNCAP instance parameters)
JUNCTION_RULE = "bottom AS * cjorbot, STI edge (PS - W) * cjorsti, gate edge W * cjorgat"
JUNCTION_SOURCE = "$PDK_ROOT/ihp-sg13g2/libs.tech/verilog-a/psp103/PSP103_module.include"


def corner_parameters(path, section):
    """The .param values of one .LIB section of the corner file."""
    values, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".lib" and len(words) == 2:
            inside = words[1] == section
        elif head == ".endl":
            inside = False
        elif inside and head == ".param":
            name, _, value = " ".join(words[1:]).partition("=")
            values[name.strip()] = float(value)
    if not values:
        raise InputError(f"{path}: no .param in section {section}")
    return values


def evaluate(text, parameters, where):
    """A card value: a number, or a product of a number and corner parameters."""
    product = 1.0
    for factor in text.strip("'").split("*"):
        factor = factor.strip()
        try:
            product *= float(factor)
        except ValueError:
            if factor not in parameters:
                raise InputError(f"{where}: {text} is not a product of numbers and corner parameters") from None
            product *= parameters[factor]
    return product


def model_card(path, model, parameters):
    """Gate oxide and zero-bias junction figures of one PSP card."""
    text, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".model", model]:
            inside = True
            text.append(" ".join(words[3:]))
        elif inside and line.startswith("+"):
            text.append(line[1:])
        elif inside:
            break
    if not text:
        raise InputError(f"{path}: no .model {model}")
    raw = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(text)))
    missing = [key for key in CARD_KEYS if key not in raw]
    if missing:
        raise InputError(f"{path}: {model} has no {', '.join(missing)}")
    card = {key: evaluate(raw[key], parameters, f"{path}: {model} {key}") for key in CARD_KEYS}
    card["raw"] = {key: raw[key].strip("'") for key in CARD_KEYS}
    factors = {word.strip() for text in card["raw"].values() for word in text.split("*")}
    card["factors"] = {name: parameters[name] for name in sorted(factors) if name in parameters}
    if card["swjuncap"] != 3:
        raise InputError(f"{path}: {model} has swjuncap {card['swjuncap']:g}, and the perimeter rule needs 3")
    card["cox"] = card["epsroxo"] * EPSILON_0 / card["toxo"]
    return card


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnumk]?)", text.lower())
    if not match:
        raise InputError(f"{where}: {text} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float
    ad: float
    pd: float
    source_area: float
    source_perimeter: float


def read_netlist(path, cell):
    """Ports, kit MOS devices and wiring capacitors of one subcircuit."""
    ports, devices, wires, inside = None, [], [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            ports = words[2:] if inside else ports
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("x") and len(words) > 5 and words[5] in CARDS:
            values = dict(word.split("=", 1) for word in words[6:])
            for key in ("ng", "m"):
                if key in values and spice_number(values[key], where) != 1:
                    raise InputError(f"{where}: {key}={values[key]}, and only single devices are summed")
            size = {key: spice_number(values[key], where) for key in ("w", "l", "ad", "pd", "as", "ps")}
            devices.append(Device(words[0], words[1], words[2], words[3], words[5], size["w"], size["l"],
                                  size["ad"], size["pd"], size["as"], size["ps"]))
        elif head.startswith("c") and len(words) == 4:
            wires.append((words[1], words[2], spice_number(words[3], where)))
        else:
            raise InputError(f"{where}: {words[0]} is neither a kit MOS device nor a wiring capacitor")
    if ports is None:
        raise InputError(f"{path}: no .subckt {cell}")
    return ports, devices, wires


def node_capacitance(devices, wires, cards):
    """Wiring, gate and junction capacitance of every net, in F."""
    nodes = defaultdict(lambda: {"wiring": 0.0, "gate": 0.0, "junction": 0.0})
    for first, second, value in wires:
        nodes[first]["wiring"] += value
        nodes[second]["wiring"] += value
    for device in devices:
        card = cards[device.model]
        nodes[device.gate]["gate"] += device.w * device.l * card["cox"]
        for net, area, perimeter in ((device.drain, device.ad, device.pd),
                                     (device.source, device.source_area, device.source_perimeter)):
            nodes[net]["junction"] += (area * card["cjorbot"] + (perimeter - device.w) * card["cjorsti"]
                                       + device.w * card["cjorgat"])
    return nodes


def total(node):
    return node["wiring"] + node["gate"] + node["junction"]


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def bench_run(bench, corner, activity, columns):
    """One bench point, with the named voltages written for the whole run."""
    lines = energy.deck(bench, corner, activity)
    at = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    lines[at + 1:at + 1] = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(columns)}"]
    folder = OUT / f"{bench.cell}_{activity:g}"
    source = f"{bench.cell} {corner['name']} activity {activity:g}"
    rows, _ = parse(run(lines, folder, "energy"), source=source)
    point = energy.point_of(rows, bench, activity, corner["vdd"], source)
    return point, read_waves(folder / WAVES, ["time"] + columns)


def window(waves):
    time = waves["time"]
    start, end = energy.WARM_UP * energy.PERIOD, (energy.WARM_UP + energy.CYCLES) * energy.PERIOD
    return (time >= start) & (time <= end)


def column_of(net, ports):
    wiring = {"D": "d", "CK": "ck", "Q": "q"}
    return f"v({wiring[net]})" if net in ports else f"v(xdut.{net.lower()})"


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def verdict(ratio):
    return "within" if 1 / FACTOR <= ratio <= FACTOR else "PAST"


def idle_check(cell, point, waves, corner):
    vdd = corner["vdd"]
    inside = window(waves)
    time, ck = waves["time"][inside], waves["v(ck)"][inside]
    rise, fall = (float(transition_time(time, ck, vdd, rising)) for rising in (True, False))
    setting = IDLE[cell]
    if setting["liberty"] == "kit":
        liberty = kit_root() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner['name']}.lib"
    else:
        liberty = ROOT / "lib" / f"wilqa_{corner['name']}.lib"
    capacitance, pin_energy, internal = liberty_clock(liberty, cell, vdd, rise, fall, setting["states"],
                                                      pin_name=setting["pin"])
    hand = pin_energy + internal
    ratio = point.energy / hand
    return {
        "cell": cell,
        "liberty": shown(liberty),
        "clock_pin": setting["pin"],
        "states": list(setting["states"]),
        "ck_rise_20_80_ps": round(rise * 1e12, 2),
        "ck_fall_80_20_ps": round(fall * 1e12, 2),
        "pin_capacitance_ff": round(capacitance * 1e15, 4),
        "pin_energy_fj": round(pin_energy * 1e15, 4),
        "internal_energy_fj": round(internal * 1e15, 4),
        "hand_fj": round(hand * 1e15, 4),
        "simulated_fj": round(point.energy * 1e15, 4),
        "clock_share_fj": round(point.clock_share * 1e15, 4),
        "cell_share_fj": round(point.cell_share * 1e15, 4),
        "ratio": round(ratio, 4),
        "verdict": verdict(ratio),
    }


def data_check(points, waves, corner, cards):
    vdd = corner["vdd"]
    ports, devices, wires = read_netlist(EXTRACTED / f"{DATA_CELL}.spice", DATA_CELL)
    nodes = node_capacitance(devices, wires, cards)
    nets = sorted(set(nodes) - set(SUPPLIES))
    if sorted(TRANSITIONS) != nets:
        raise InputError(f"{DATA_CELL}: transition table holds {sorted(set(TRANSITIONS) ^ set(nets))} "
                         f"apart from the netlist")

    # Load inverter input on Q, and the nets that the bench leaves out
    _, load_devices, load_wires = read_netlist(EXTRACTED / f"{energy.LOAD}.spice", energy.LOAD)
    load = node_capacitance(load_devices, load_wires, cards)["A"]
    _, driver_devices, driver_wires = read_netlist(EXTRACTED / f"{energy.DRIVER}.spice", energy.DRIVER)
    driver = node_capacitance(driver_devices, driver_wires, cards)["X"]

    rows, hand, disagree = [], 0.0, []
    for net in sorted(nets, key=lambda name: (-TRANSITIONS[name], name.lower())):
        column = column_of(net, ports)
        counts = {}
        for activity in (0.0, 1.0):
            inside = window(waves[activity])
            counts[activity] = len(crossings(waves[activity]["time"][inside], waves[activity][column][inside],
                                             vdd / 2)) / energy.CYCLES
        measured = counts[1.0] - counts[0.0]
        if round(measured) != TRANSITIONS[net]:
            disagree.append(net)
        inside = window(waves[1.0])
        swing = float(np.ptp(waves[1.0][column][inside]))
        parts = dict(nodes[net])
        if net == "Q":
            for key in parts:
                parts[key] += load[key]
        share = TRANSITIONS[net] * 0.5 * total(parts) * vdd ** 2
        hand += share
        rows.append({"net": net, "transitions": TRANSITIONS[net], "waveform_transitions": round(measured, 3),
                     "swing_v": round(swing, 3),
                     "wiring_ff": round(parts["wiring"] * 1e15, 4), "gate_ff": round(parts["gate"] * 1e15, 4),
                     "junction_ff": round(parts["junction"] * 1e15, 4),
                     "total_ff": round(total(parts) * 1e15, 4), "energy_fj": round(share * 1e15, 4)})

    simulated = points[1.0].energy - points[0.0].energy
    ratio = simulated / hand
    shares = {f"{name}_share_fj": round((getattr(points[1.0], f"{name}_share")
                                         - getattr(points[0.0], f"{name}_share")) * 1e15, 4)
              for name in ("cell", "clock", "data")}
    return {
        "cell": DATA_CELL,
        "energy_0_fj": round(points[0.0].energy * 1e15, 4),
        "energy_1_fj": round(points[1.0].energy * 1e15, 4),
        "simulated_fj": round(simulated * 1e15, 4),
        **shares,
        "hand_fj": round(hand * 1e15, 4),
        "ratio": round(ratio, 4),
        "verdict": verdict(ratio),
        "q_load": f"{energy.LOAD} A: {total(load) * 1e15:.4f} fF, counted on Q",
        "left_out": [
            {"net": f"{energy.DRIVER} X (D driver output)", "total_ff": round(total(driver) * 1e15, 4),
             "reason": "the unloaded D driver has the same net and the bench subtracts its supply"},
            {"net": f"{energy.LOAD} Y (qn)", "reason": "the load inverter has its own supply, outside the bench sum"},
        ],
        "transitions_disagree": disagree,
        "nets": rows,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    began = datetime.datetime.now(datetime.timezone.utc)
    corner = find_corner("tt")
    vdd = corner["vdd"]

    # Model cards
    models = kit_root() / MODELS
    parameters = corner_parameters(models / CORNER_FILE, corner["section"])
    cards = {device: model_card(models / CARD_FILE, card, parameters) for device, card in CARDS.items()}

    # Bench runs
    benches = {cell: energy.bench_of(cell, EXTRACTED) for cell in IDLE}
    ports, _, _ = read_netlist(EXTRACTED / f"{DATA_CELL}.spice", DATA_CELL)
    inner = [column_of(net, ports) for net in TRANSITIONS]
    work = [(cell, 0.0, ["v(ck)"] if cell != DATA_CELL else inner) for cell in IDLE]
    work.append((DATA_CELL, 1.0, inner))
    jobs = min(len(work), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda item: bench_run(benches[item[0]], corner, item[1], item[2]), work))
    results = {(cell, activity): result for (cell, activity, _), result in zip(work, done)}

    # Checks
    idle = [idle_check(cell, *results[(cell, 0.0)], corner) for cell in IDLE]
    data = data_check({activity: results[(DATA_CELL, activity)][0] for activity in (0.0, 1.0)},
                      {activity: results[(DATA_CELL, activity)][1] for activity in (0.0, 1.0)}, corner, cards)

    # Record
    card_record = {
        "file": f"$PDK_ROOT/ihp-sg13g2/{MODELS}/{CARD_FILE}",
        "corner_file": f"$PDK_ROOT/ihp-sg13g2/{MODELS}/{CORNER_FILE}",
        "corner_section": corner["section"],
        "cox": "epsroxo * 8.8541878128e-12 / toxo",
        "junction": JUNCTION_RULE,
        "junction_source": JUNCTION_SOURCE,
        "bias": "zero, at the card's junction reference temperature trj",
    }
    for device, card in cards.items():
        card_record[CARDS[device]] = {
            **{key: card["raw"][key] for key in CARD_KEYS},
            "corner_factors": card["factors"],
            "cox_ff_per_um2": round(card["cox"] * 1e3, 4),
            "cjorbot_ff_per_um2": round(card["cjorbot"] * 1e3, 5),
            "cjorsti_ff_per_um": round(card["cjorsti"] * 1e9, 5),
            "cjorgat_ff_per_um": round(card["cjorgat"] * 1e9, 5),
        }
    record = {
        "generator": "tests/cases/energy_hand_check.py",
        "run": began.strftime("%Y-%m-%d %H:%M UTC"),
        "corner": corner["name"],
        "vdd": vdd,
        "cycles": energy.CYCLES,
        "factor": FACTOR,
        "idle_hand": "C(pin) VDD^2 plus the mean pin rise and fall internal energy over the idle states, "
                     "read at the 20 to 80 % CK times of the bench",
        "data_hand": "transitions a cycle times C / 2 times VDD^2 over the nets that D moves, each at full swing",
        "waveform": "VDD/2 crossings a cycle at activity 1 less those at activity 0, and the peak-to-peak "
                    "swing at activity 1, over the measured cycles",
        "idle": idle,
        "data": data,
        "model_card": card_record,
    }
    text = "# Generated by tests/cases/energy_hand_check.py; do not edit.\n" + \
           yaml.safe_dump(record, sort_keys=False, default_flow_style=None, width=120)
    RECORD.write_text(text)

    # Summary
    print(f"energy hand check at {corner['name']} ({vdd} V, 50 MHz), {energy.CYCLES} measured cycles")
    print(f"{'check':6}  {'cell':16}  {'simulated':>10}  {'CK share':>9}  {'hand':>9}  {'ratio':>6}")
    for row in idle:
        print(f"{'idle':6}  {row['cell']:16}  {row['simulated_fj']:10.3f}  {row['clock_share_fj']:9.3f}  "
              f"{row['hand_fj']:9.3f}  {row['ratio']:6.3f}  {row['verdict']}")
    print(f"{'data':6}  {data['cell']:16}  {data['simulated_fj']:10.3f}  {'':9}  "
          f"{data['hand_fj']:9.3f}  {data['ratio']:6.3f}  {data['verdict']}   (E(1) - E(0), fJ)")
    print("")
    print(f"{'net':8}  {'moves':>5}  {'waveform':>8}  {'swing':>6}  {'C (fF)':>8}  {'E (fJ)':>7}")
    for row in data["nets"]:
        print(f"{row['net']:8}  {row['transitions']:5d}  {row['waveform_transitions']:8.3f}  "
              f"{row['swing_v']:6.3f}  {row['total_ff']:8.3f}  {row['energy_fj']:7.3f}")
    for device, card in cards.items():
        print(f"{CARDS[device]}: Cox {card['cox'] * 1e3:.3f} fF/um2 (toxo {card['raw']['toxo']}, "
              f"epsroxo {card['raw']['epsroxo']}), cjorbot {card['cjorbot'] * 1e3:.4f} fF/um2, "
              f"cjorsti {card['cjorsti'] * 1e9:.4f} fF/um, cjorgat {card['cjorgat'] * 1e9:.4f} fF/um")
    print(f"energy: wrote {shown(RECORD)}")

    status = 0
    failed = [row["cell"] for row in idle if row["verdict"] != "within"]
    if data["verdict"] != "within":
        failed.append(f"{DATA_CELL} data")
    if failed:
        print(f"energy: {', '.join(failed)} past a factor of {FACTOR:g} from the hand figure")
        status = 1
    if data["transitions_disagree"]:
        print(f"energy: waveform transitions differ from the table on {', '.join(data['transitions_disagree'])}")
        status = 1
    print("verdict: PASS" if status == 0 else "verdict: FAIL")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"energy_hand_check: {error}", file=sys.stderr)
        print("verdict: ERROR (input could not be read)")
        sys.exit(2)
    except SimulationError as error:
        print(f"energy_hand_check: {error}", file=sys.stderr)
        print("verdict: FAIL (a simulation did not give its figures)")
        sys.exit(1)
