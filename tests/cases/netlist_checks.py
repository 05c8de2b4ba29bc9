#!/usr/bin/env python3
# ==============================================================================
# netlist_checks.py : writes the netlist-check cases and their Liberty
# ==============================================================================

from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "netlist_checks"

# Gate capacitance of the band cases: one inverter on CK, NFET and PFET of 1 x 0.1 um,
# so 0.1 um2 x 15.413 fF/um2 + 0.1 um2 x 17.525 fF/um2 = 3.2938 fF. The band of
# check clockload is 0.5 to 2.0 times that: 1.6469 to 6.5876 fF.
BAND_CASES = {
    "band_low_in":   0.001647,
    "band_low_out":  0.001646,
    "band_high_in":  0.006587,
    "band_high_out": 0.006588,
}


def device(number, kind, drain, gate, source, width, length=0.13):
    body = "VSS" if kind == "n" else "VDD"
    return (f"M${number} {drain} {gate} {source} {body} sg13_lv_{kind}mos "
            f"L={length}u W={width}u AS=0.1p AD=0.1p PS=1u\n+ PD=1u rfmode=0")


def netlist(cell, pins, devices):
    lines = [f"* {cell}: written by tests/cases/netlist_checks.py in the form of a KLayout LVS netlist", "",
             f".SUBCKT {cell} {' '.join(pins)}"]
    lines += [device(number, *spec) for number, spec in enumerate(devices, start=1)]
    lines += [f".ENDS {cell}", ""]
    return "\n".join(lines)


def latch(feedback=True, clock_n="CK", clock_p="ckb"):
    """A positive latch: transmission gate from D into s, clocked feedback from Q."""
    devices = [("n", "ckb", "CK", "VSS", 0.42), ("p", "ckb", "CK", "VDD", 0.64),
               ("n", "D", clock_n, "s", 0.42), ("p", "D", clock_p, "s", 0.42),
               ("n", "Q", "s", "VSS", 0.74), ("p", "Q", "s", "VDD", 1.12)]
    if feedback:
        devices += [("n", "s", "ckb", "fn", 0.15), ("n", "fn", "Q", "VSS", 0.15),
                    ("p", "s", "CK", "fp", 0.15), ("p", "fp", "Q", "VDD", 0.15)]
    return devices


def gated_latch(raw=False):
    """A latch on ckg = CK & E from a NAND and an inverter; raw puts its TG on CK."""
    devices = [("n", "ckg_n", "CK", "x", 0.42), ("n", "x", "E", "VSS", 0.42),
               ("p", "ckg_n", "CK", "VDD", 0.64), ("p", "ckg_n", "E", "VDD", 0.64),
               ("n", "ckg", "ckg_n", "VSS", 0.42), ("p", "ckg", "ckg_n", "VDD", 0.64),
               ("n", "D", "CK" if raw else "ckg", "s", 0.42), ("p", "D", "ckg_n", "s", 0.42),
               ("n", "s", "ckg_n", "fn", 0.15), ("n", "fn", "Q", "VSS", 0.15),
               ("p", "s", "ckg", "fp", 0.15), ("p", "fp", "Q", "VDD", 0.15),
               ("n", "Q", "s", "VSS", 0.74), ("p", "Q", "s", "VDD", 1.12)]
    return devices


def band():
    """CK on one inverter only; the latch runs on its two buffered copies."""
    return [("n", "ckb", "CK", "VSS", 1.0, 0.1), ("p", "ckb", "CK", "VDD", 1.0, 0.1),
            ("n", "ckp", "ckb", "VSS", 0.42), ("p", "ckp", "ckb", "VDD", 0.64),
            ("n", "D", "ckp", "s", 0.42), ("p", "D", "ckb", "s", 0.42),
            ("n", "s", "ckb", "fn", 0.15), ("n", "fn", "Q", "VSS", 0.15),
            ("p", "s", "ckp", "fp", 0.15), ("p", "fp", "Q", "VDD", 0.15),
            ("n", "Q", "s", "VSS", 0.74), ("p", "Q", "s", "VDD", 1.12)]


def two_clocks():
    """Transmission gates on ckp (NFET 1.0 um) and ckb (PFET 3.0 um), unequal sums."""
    return [("n", "ckb", "CK", "VSS", 0.42), ("p", "ckb", "CK", "VDD", 0.64),
            ("n", "ckp", "ckb", "VSS", 0.42), ("p", "ckp", "ckb", "VDD", 0.64),
            ("n", "D", "ckp", "s", 1.0), ("p", "D", "ckb", "s", 3.0),
            ("n", "Q", "s", "VSS", 0.74), ("p", "Q", "s", "VDD", 1.12)]


def liberty_cell(name, kind, capacitance, extra_inputs=()):
    state = ('    ff (IQ, IQN) {\n      clocked_on : "CK";\n      next_state : "D";\n    }\n'
             if kind == "ff" else
             '    latch (IQ, IQN) {\n      enable : "CK";\n      data_in : "D";\n    }\n')
    pins = "".join(f"    pin ({pin}) {{\n      direction : input;\n      capacitance : 0.001;\n    }}\n"
                   for pin in ("D",) + tuple(extra_inputs))
    return (f"  cell ({name}) {{\n    area : 10;\n{state}{pins}"
            f"    pin (CK) {{\n      direction : input;\n      capacitance : {capacitance};\n    }}\n"
            f"    pin (Q) {{\n      direction : output;\n      function : \"IQ\";\n    }}\n  }}\n")


def main():
    OUT.mkdir(exist_ok=True)
    cases = {
        "lat_fb":           (("D", "CK", "Q", "VDD", "VSS"), latch()),
        "lat_nofb":         (("D", "CK", "Q", "VDD", "VSS"), latch(feedback=False)),
        "glat_ok":          (("D", "E", "CK", "Q", "VDD", "VSS"), gated_latch()),
        "glat_raw":         (("D", "E", "CK", "Q", "VDD", "VSS"), gated_latch(raw=True)),
        "two_clocks_ab":    (("D", "CK", "Q", "VDD", "VSS"), two_clocks()),
        "two_clocks_ba":    (("D", "CK", "Q", "VDD", "VSS"), two_clocks()[::-1]),
        "nolib_1":          (("D", "CK", "Q", "VDD", "VSS"), latch()),
    }
    for name in BAND_CASES:
        cases[name] = (("D", "CK", "Q", "VDD", "VSS"), band())
    for name, (pins, devices) in cases.items():
        (OUT / f"{name}.cir").write_text(netlist(name, pins, devices))

    # Broken netlists
    good = netlist("garbled_1", ("D", "CK", "Q", "VDD", "VSS"), latch())
    (OUT / "garbled_1.cir").write_text(good.replace(".ENDS", "R1 s Q 10k\n.ENDS"))
    (OUT / "empty_1.cir").write_text("* empty_1: written by tests/cases/netlist_checks.py, no subcircuit\n")

    cells = [liberty_cell("lat_fb", "latch", 0.0025), liberty_cell("lat_nofb", "latch", 0.0025),
             liberty_cell("glat_ok", "latch", 0.0025, ("E",)), liberty_cell("glat_raw", "latch", 0.0025, ("E",)),
             liberty_cell("two_clocks_ab", "ff", 0.0025), liberty_cell("two_clocks_ba", "ff", 0.0025),
             liberty_cell("garbled_1", "latch", 0.0025), liberty_cell("empty_1", "latch", 0.0025)]
    cells += [liberty_cell(name, "ff", value) for name, value in BAND_CASES.items()]
    (OUT / "cases.lib").write_text(
        "/* cases.lib : Liberty of the netlist-check cases, written by netlist_checks.py */\n\n"
        "library (cases) {\n  capacitive_load_unit (1,pf);\n  leakage_power_unit : \"1pW\";\n"
        "  time_unit : \"1ns\";\n" + "".join(cells) + "}\n")


if __name__ == "__main__":
    main()
