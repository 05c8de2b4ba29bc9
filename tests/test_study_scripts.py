# ==============================================================================
# test_study_scripts.py : bounds and inputs of the study scripts
# ==============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest
import yaml

from wilqa.char.corners import find_corner
from wilqa.char.spice import SimulationError, parse
from wilqa.errors import InputError
from wilqa.sim.energy import CYCLES, Bench

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
INPUTS = CASES / "study_scripts"


def script(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ck_energy = script("glatp_1_ck_energy")
sizing    = script("sizing_study")
coupling  = script("clock_coupling")
patches   = script("fault_patches")


def edited(text, old, new):
    """text with its one occurrence of old replaced by new."""
    assert text.count(old) == 1, old
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# glatp_1_ck_energy.py: idle cycles against the Liberty figure
# ------------------------------------------------------------------------------

LIBERTY    = INPUTS / "glatp_1_ck.lib"
OUTPUT     = INPUTS / "glatp_1_ck_energy.out"
SS_VDD     = 1.08
LIBERTY_FJ = 0.0641
CYCLES_FJ  = [1.2593, 0.0179, -0.0065, -0.0158, -0.0207]


def test_ck_energy_cycles_from_output():
    assert ck_energy.cycle_energies(OUTPUT.read_text(), SS_VDD) == CYCLES_FJ


@pytest.mark.parametrize("cycle", [1, 4])
@pytest.mark.parametrize("offset, within", [(-0.0001, True), (0.0001, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_ck_energy_idle_bound(cycle, offset, within, side):
    cycles = list(CYCLES_FJ)
    cycles[cycle] = round(LIBERTY_FJ + side * (ck_energy.BOUND + offset), 4)
    assert ck_energy.within_bound(cycles, LIBERTY_FJ) is within


def test_ck_energy_first_cycle_not_judged():
    assert ck_energy.within_bound([5.0] + CYCLES_FJ[1:], LIBERTY_FJ)
    with pytest.raises(SimulationError, match="no idle cycle"):
        ck_energy.within_bound(CYCLES_FJ[:1], LIBERTY_FJ)


@pytest.mark.parametrize("offset, held", [(-0.001, True), (0.001, False)])
def test_ck_energy_q_held(offset, held):
    high = ck_energy.HELD * SS_VDD + offset
    text = edited(OUTPUT.read_text(), "-2.36705E-18 0.00322945", f"-2.36705E-18 {high}")
    if held:
        assert len(ck_energy.cycle_energies(text, SS_VDD)) == ck_energy.CYCLES
    else:
        with pytest.raises(SimulationError, match="cycle 2: Q rose"):
            ck_energy.cycle_energies(text, SS_VDD)


@pytest.mark.parametrize("old, new, message", [
    (None, "", "truncated"),
    ("WILQA-END 0\n", "", "truncated"),
    ("WILQA leak -8.3677E-10\n", "", "no result for leak"),
    ("WILQA c3 6.26442E-18 0.00321916\n", "", "no result for c3"),
    ("6.26442E-18 0.00321916", "6.26442E-18", "c3 has 1 values"),
    ("6.26442E-18 0.00321916", "6.26x42E-18 0.00321916", "not a number"),
    ("6.26442E-18 0.00321916", "nan 0.00321916", "not finite"),
    ("WILQA c3", "WILQA c2 0 0\nWILQA c3", "printed twice"),
    ("Initial Transient Solution", "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08", "line"),
])
def test_ck_energy_bad_output(old, new, message):
    text = new if old is None else edited(OUTPUT.read_text(), old, new)
    with pytest.raises(SimulationError, match=message):
        ck_energy.cycle_energies(text, SS_VDD)


def test_ck_energy_liberty_figure():
    assert ck_energy.liberty_energy(LIBERTY, "glatp_1", "!D&!Q") == pytest.approx(0.06407, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("cell (glatp_1)", "cell (glatp_2)", "0 cell groups named glatp_1"),
    # The cell after glatp_1 has a CK pin, which must not stand in for the missing one
    ("    pin (CK) {\n      direction : \"input\";\n      clock : true;\n      capacitance : 0.00163327;",
     "    pin (CKB) {\n      direction : \"input\";\n      clock : true;\n      capacitance : 0.00163327;",
     "0 CK pins"),
    ('when : "!D&!Q";\n        rise_power (passive_3_1) {\n          index_1 ("0.0186, 0.174, 2.5074");\n'
     '          values ( \\\n            "-0.00128756',
     'when : "!D&Q";\n        rise_power (passive_3_1) {\n          index_1 ("0.0186, 0.174, 2.5074");\n'
     '          values ( \\\n            "-0.00128756', "no internal_power when !D&!Q"),
    ('"0.00135163, 0.00134909, 0.00134893"', '"0.00135163, 0.0013x909, 0.00134893"', "not a number"),
    ("fall_power (passive_3_1) {\n          index_1 (\"0.0186, 0.174, 2.5074\");\n          values ( \\\n"
     "            \"0.00135163",
     "xfall_power (passive_3_1) {\n          index_1 (\"0.0186, 0.174, 2.5074\");\n          values ( \\\n"
     "            \"0.00135163", "fall_power"),
    ("  cell (tgdff_1) {", "  cell (tgdff_1) {{", "not readable as Liberty"),
])
def test_ck_energy_bad_liberty(tmp_path, old, new, message):
    path = tmp_path / "damaged.lib"
    path.write_text(edited(LIBERTY.read_text(), old, new))
    with pytest.raises(InputError, match=re.escape(message)):
        ck_energy.liberty_energy(path, "glatp_1", "!D&!Q")


def test_ck_energy_liberty_missing(tmp_path):
    with pytest.raises(InputError, match="Liberty file not found"):
        ck_energy.liberty_energy(tmp_path / "none.lib", "glatp_1", "!D&!Q")


@pytest.fixture
def ck_run(monkeypatch, tmp_path):
    """main on printed results given by the test, with its files under tmp_path."""
    netlist = tmp_path / "glatp_1.spice"
    netlist.write_text("* stands in for the extracted netlist\n")
    printed = {"text": OUTPUT.read_text()}
    monkeypatch.setattr(ck_energy, "NETLIST", netlist)
    monkeypatch.setattr(ck_energy, "LIBERTY", LIBERTY)
    monkeypatch.setattr(ck_energy, "OUT", tmp_path / "run")
    monkeypatch.setattr(ck_energy, "RECORD", tmp_path / "record.yaml")
    monkeypatch.setattr(ck_energy, "deck", lambda corner: [])
    monkeypatch.setattr(ck_energy, "run", lambda lines, folder, name: printed["text"])
    return printed


def test_ck_energy_main_record(ck_run, capsys):
    assert ck_energy.main(["--corner", "ss"]) == 0
    record = yaml.safe_load(ck_energy.RECORD.read_text())
    assert record["liberty_fj"] == LIBERTY_FJ
    assert record["cycle_fj"] == CYCLES_FJ
    assert record["idle_within_bound"] is True
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "cycle 0:   1.2593 fJ"
    assert lines[-1] == "Liberty CK rise plus fall when !D&!Q: 0.0641 fJ"


def test_ck_energy_main_past_bound(ck_run):
    # -2e-16 C in cycle 4 is 0.2070 fJ, 0.143 fJ above the Liberty figure
    ck_run["text"] = edited(ck_run["text"], "1.08063E-17", "-2E-16")
    assert ck_energy.main(["--corner", "ss"]) == 1
    assert yaml.safe_load(ck_energy.RECORD.read_text())["idle_within_bound"] is False


def test_ck_energy_main_missing_inputs(ck_run, monkeypatch, tmp_path):
    monkeypatch.setattr(ck_energy, "run", lambda *args: pytest.fail("ran without its inputs"))
    monkeypatch.setattr(ck_energy, "LIBERTY", tmp_path / "wilqa_{corner}.lib")
    with pytest.raises(SystemExit, match="Liberty file not found"):
        ck_energy.main(["--corner", "ss"])
    monkeypatch.setattr(ck_energy, "NETLIST", tmp_path / "none.spice")
    with pytest.raises(SystemExit, match="extracted netlist not found"):
        ck_energy.main(["--corner", "ss"])
    with pytest.raises(SystemExit, match="unknown corner"):
        ck_energy.main(["--corner", "slowest"])
    assert not ck_energy.RECORD.exists()


def test_ck_energy_main_garbled_output(ck_run):
    ck_run["text"] = edited(ck_run["text"], "WILQA-END 0\n", "")
    with pytest.raises(SystemExit, match="truncated"):
        ck_energy.main(["--corner", "ss"])
    assert not ck_energy.RECORD.exists()


def test_ck_energy_run_matches_record(monkeypatch, tmp_path):
    """One whole ngspice run at ss gives the committed figures."""
    monkeypatch.setattr(ck_energy, "OUT", tmp_path / "run")
    monkeypatch.setattr(ck_energy, "RECORD", tmp_path / "record.yaml")
    assert ck_energy.main(["--corner", "ss"]) == 0
    found = yaml.safe_load(ck_energy.RECORD.read_text())
    committed = yaml.safe_load((ROOT / "doc" / "glatp_1_ck_energy.yaml").read_text())
    assert found["liberty_fj"] == committed["liberty_fj"]
    assert found["cycle_fj"] == pytest.approx(committed["cycle_fj"], abs=1e-3)


# ------------------------------------------------------------------------------
# sizing_study.py: widths and netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, good", [(0.15, True), (0.145, False), (0.155, True), (0.152, False),
                                         (0.1501, False)])
def test_sizing_width_grid(width, good):
    if good:
        sizing.check_width(width)
    else:
        with pytest.raises(InputError, match="5 nm grid or under 0.15 um"):
            sizing.check_width(width)


@pytest.mark.parametrize("cell", sorted(sizing.GROUPS))
def test_sizing_points(cell):
    points = sizing.points_of(cell)
    assert {"base", "present", sizing.CHOSEN[cell]} <= set(points)
    assert all(set(sizes) == set(sizing.GROUPS[cell]) for sizes in points.values())


TGDFF_CDL = (ROOT / "cells" / "tgdff_1" / "tgdff_1.cdl").read_text()


def tgdff_widths():
    return sizing.device_widths("tgdff_1", sizing.points_of("tgdff_1")["chosen"])


def test_sizing_schematic_widths():
    text = sizing.schematic("tgdff_1", TGDFF_CDL, tgdff_widths())
    assert re.search(r"^XN_ckn .* w=0.42u ", text, re.M)
    assert re.search(r"^XP_ckn .* w=0.64u ", text, re.M)
    assert re.search(r"^XN_tgm .* w=0.25u ", text, re.M)
    assert not re.search(r"^M", text, re.M)


@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT tgdff_1", ".SUBCKT tgdff_2", "no whole .SUBCKT"),
    (".ENDS", "* cut", "no whole .SUBCKT"),
    ("MN_ckn  ckn  CK   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u",
     "MN_ckn  ckn  CK   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u\nMN_spare x CK VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
     "MN_spare is in no group"),
    ("MN_invm mb   m    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u\nMP_invm mb   m    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u",
     "", "not in the CDL: ['invm']"),
    ("MN_ckn  ckn  CK   VSS  VSS  sg13_lv_nmos w=0.42u", "MN_ckn  ckn  CK   VSS  VSS  sg13_lv_nmos",
     "MN_ckn has 0 widths"),
    ("sg13_lv_nmos w=0.42u l=0.13u\nMP_ckn", "sg13_lv_nmos w=0.42u w=0.42u l=0.13u\nMP_ckn",
     "MN_ckn has 2 widths"),
])
def test_sizing_schematic_garbled(old, new, message):
    with pytest.raises(InputError, match=re.escape(message)):
        sizing.schematic("tgdff_1", edited(TGDFF_CDL, old, new), tgdff_widths())


def test_sizing_missing_netlists(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "EXTRACTED", tmp_path)
    with pytest.raises(InputError, match="extracted netlist not found"):
        sizing.extracted("gdff_1")
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    with pytest.raises(InputError, match="schematic not found"):
        sizing.prepare()


def test_sizing_usage(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["sizing_study.py", "--lay"])
    with pytest.raises(SystemExit, match="usage"):
        sizing.main()


def test_sizing_expected_levels():
    assert sizing.expected_levels(0) == [0] * 2 * CYCLES
    assert sizing.expected_levels(1)[:6] == [0, 1, 1, 0, 0, 1]


# ------------------------------------------------------------------------------
# sizing_study.py: ngspice aborts at a stop time
# ------------------------------------------------------------------------------

STOP = 8.55e-9
ABORT = ('doAnalyses: TRAN:  Timestep too small; time = {time:.10g}, timestep = 1.25e-24: '
         'trouble with node "xdut.s"\ntran simulation(s) aborted\n')


def outcome_of(monkeypatch, tmp_path, *times):
    text = "WILQA delay 1 2\n" + "".join(ABORT.format(time=time) for time in times) + "WILQA-END 1\n"
    monkeypatch.setattr(sizing, "run", lambda lines, folder, name: text)
    lines = [f"tran 2e-12 {STOP} 0 2e-12", "meas tran a find v(q) at=8e-9"] * 2
    return sizing.outcome(lines, tmp_path, "delay", "case")


@pytest.mark.parametrize("share", [1, 1 + 0.5e-5, 1 - 0.5e-5])
def test_sizing_abort_at_stop_dropped(monkeypatch, tmp_path, share):
    rows, _ = outcome_of(monkeypatch, tmp_path, STOP * share, STOP)
    assert rows == {"delay": [1.0, 2.0]}


@pytest.mark.parametrize("share", [1 + 2e-5, 1 - 2e-5, 0.5])
def test_sizing_abort_off_stop_fails(monkeypatch, tmp_path, share):
    for times in ((STOP * share,), (STOP, STOP * share), (STOP * share, STOP)):
        with pytest.raises(SimulationError):
            outcome_of(monkeypatch, tmp_path, *times)


# ------------------------------------------------------------------------------
# sizing_study.py: figures of one deck
# ------------------------------------------------------------------------------

TT = find_corner("tt")
VDD = TT["vdd"]


@pytest.fixture
def printed(monkeypatch, tmp_path):
    """figures on printed rows given by the test, in place of the decks and their runs."""
    rows = {}
    for builder in ("energy_deck", "delay_deck", "setup_deck", "capacitance_deck"):
        monkeypatch.setattr(sizing, builder, lambda *args: [])
    monkeypatch.setattr(sizing, "outcome",
                        lambda lines, folder, name, source: parse(rows[name] + "\nWILQA-END 1\n", source))
    bench = Bench("gdff_1", tmp_path / "chosen" / "gdff_1.spice", [], "CK")

    def figures(kind, figure):
        return sizing.figures(bench, TT, kind, False, figure)
    return rows, figures


def delay_row(qpre_rise=0.0, qpre_fall=VDD, delay=150e-12):
    return f"WILQA delay {delay} 160e-12 {qpre_rise} {qpre_fall} 90e-12 95e-12"


def test_sizing_delay_figures(printed):
    rows, figures = printed
    rows["delay"] = delay_row()
    found, notes = figures("latch", "delay")
    assert found == pytest.approx({"cq_rise_ps": 150, "cq_fall_ps": 160, "dq_rise_ps": 90, "dq_fall_ps": 95})
    assert notes == []


@pytest.mark.parametrize("level, broken", [(0.1 * VDD - 0.001, False), (0.1 * VDD + 0.001, True)])
def test_sizing_delay_q_before_rise(printed, level, broken):
    rows, figures = printed
    rows["delay"] = delay_row(qpre_rise=level)
    assert bool(figures("latch", "delay")[1]) is broken


@pytest.mark.parametrize("level, broken", [(0.9 * VDD + 0.001, False), (0.9 * VDD - 0.001, True)])
def test_sizing_delay_q_before_fall(printed, level, broken):
    rows, figures = printed
    rows["delay"] = delay_row(qpre_fall=level)
    assert bool(figures("latch", "delay")[1]) is broken


@pytest.mark.parametrize("delay, good", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_sizing_delay_positive(printed, delay, good):
    rows, figures = printed
    rows["delay"] = delay_row(delay=delay)
    if good:
        assert figures("latch", "delay")[0]["cq_rise_ps"] > 0
    else:
        with pytest.raises(SimulationError, match="cq_rise_ps is"):
            figures("latch", "delay")


def test_sizing_delay_row_short(printed):
    rows, figures = printed
    rows["delay"] = "WILQA delay 150e-12 160e-12 0 1.2"
    with pytest.raises(SimulationError, match="delay has 4 values, not 6"):
        figures("latch", "delay")


def setup_rows(probe_pass, probe_fail):
    return (f"WILQA setup_rise 100e-12 99e-12 {probe_pass} {probe_fail}\n"
            f"WILQA setup_fall 120e-12 119e-12 2e-10 1.99e-10")


@pytest.mark.parametrize("probe_pass, probe_fail, closed", [
    (1.019e-10, 1e-10, True), (1.021e-10, 1e-10, False), (1e-10, 1e-10, False), (1e-10, 1.01e-10, False),
])
def test_sizing_setup_closure(printed, probe_pass, probe_fail, closed):
    rows, figures = printed
    rows["setup"] = setup_rows(probe_pass, probe_fail)
    if closed:
        assert figures("ff", "setup")[0] == pytest.approx({"setup_rise_ps": 100, "setup_fall_ps": 120})
    else:
        with pytest.raises(SimulationError, match="setup_rise did not close"):
            figures("ff", "setup")


@pytest.mark.parametrize("charge, good", [(-1e-18, True), (0.0, False), (1e-18, False)])
def test_sizing_capacitance_positive(printed, charge, good):
    rows, figures = printed
    rows["capacitance"] = f"WILQA capacitance -2e-15 {charge} -3e-15"
    if good:
        found, _ = figures("ff", "capacitance")
        assert found["c_d_ckl_ff"] == pytest.approx(1e-3 / VDD)
    else:
        with pytest.raises(SimulationError, match="C d_ckl is"):
            figures("ff", "capacitance")


@pytest.mark.parametrize("offset, broken", [(-0.001, False), (0.001, True)])
@pytest.mark.parametrize("sample", [0, 2 * CYCLES - 1])
def test_sizing_energy_samples(printed, offset, broken, sample):
    rows, figures = printed
    samples = [0.0] * 2 * CYCLES
    samples[sample] = sizing.TOLERANCE * VDD + offset
    rows["energy"] = ("WILQA samples " + " ".join(f"{value}" for value in samples)
                      + "\nWILQA energy -1e-12 0 0 0 0 0")
    found, notes = figures("ff", "energy_0")
    if broken:
        assert found == {} and f"measured cycle {sample // 2}" in notes[0]
    else:
        assert found == pytest.approx({"energy_0_fj": VDD * 1e-12 / CYCLES * 1e15}) and notes == []


def test_sizing_energy_no_samples(printed):
    rows, figures = printed
    rows["energy"] = "WILQA energy -1e-12 0 0 0 0 0"
    with pytest.raises(SimulationError, match="no result for samples"):
        figures("ff", "energy_0")


# ------------------------------------------------------------------------------
# sizing_study.py: verdicts against the kit's flip-flop
# ------------------------------------------------------------------------------

def study_results(**changes):
    """Figures of every chosen point and the kit, with some replaced (None drops one)."""
    kit = {"energy_0_fj": 20.0, "energy_1_fj": 40.0, "cq_rise_ps": 100.0, "cq_fall_ps": 100.0}
    own = dict(kit, energy_0_fj=4.0, c_d_ckl_ff=2.0, c_d_ckh_ff=2.0, c_ck_ff=2.0, crossover=0.5)
    results = {(cell, name): {"figures": dict(own)} for cell, name in sizing.CHOSEN.items()}
    results[(sizing.KIT, "schematic")] = {"figures": kit}
    for key, value in changes.items():
        where, figure = key.split("__")
        figures = kit if where == "kit" else results[(where, sizing.CHOSEN[where])]["figures"]
        if value is None:
            del figures[figure]
        else:
            figures[figure] = value
    return sizing.checks(results)


def test_sizing_checks_all_within():
    verdicts = study_results()
    assert all(value is True for rows in verdicts.values() for key, value in rows.items()
               if key.startswith(("cq_within", "d_pin", "ck_pin", "idle", "crossover_at")))


@pytest.mark.parametrize("figure", ["cq_rise_ps", "cq_fall_ps"])
@pytest.mark.parametrize("value, within", [(110.0, True), (110.04, False)])
def test_sizing_checks_clock_to_q(figure, value, within):
    # 110.04 ps rounds to the ratio 1.1 of the record, yet lies past the bound
    rows = study_results(**{f"glatp_1__{figure}": value})["glatp_1"]
    assert rows["cq_within_10pct"] is within


@pytest.mark.parametrize("figure", ["c_d_ckl_ff", "c_d_ckh_ff"])
@pytest.mark.parametrize("value, within", [(2.5, True), (2.51, False)])
def test_sizing_checks_d_pin(figure, value, within):
    assert study_results(**{f"tgdff_1__{figure}": value})["tgdff_1"]["d_pin_within_2p5ff"] is within


@pytest.mark.parametrize("value, within", [(2.8, True), (2.81, False)])
def test_sizing_checks_ck_pin(value, within):
    assert study_results(tgdff_1__c_ck_ff=value)["tgdff_1"]["ck_pin_within_2p8ff"] is within


@pytest.mark.parametrize("value, within", [(5.0, True), (5.01, False)])
def test_sizing_checks_idle(value, within):
    assert study_results(gdff_1__energy_0_fj=value)["gdff_1"]["idle_within_quarter_of_kit"] is within


@pytest.mark.parametrize("value, within", [(0.40, True), (0.399, False)])
def test_sizing_checks_crossover(value, within):
    assert study_results(gdff_1__crossover=value)["gdff_1"]["crossover_at_least_0p40"] is within


@pytest.mark.parametrize("missing, cell, verdict", [
    ("glatp_1__cq_fall_ps", "glatp_1", "cq_within_10pct"),
    ("kit__cq_rise_ps", "gdff_1", "cq_within_10pct"),
    ("tgdff_1__c_d_ckh_ff", "tgdff_1", "d_pin_within_2p5ff"),
    ("tgdff_1__c_ck_ff", "tgdff_1", "ck_pin_within_2p8ff"),
    ("kit__energy_0_fj", "gdff_1", "idle_within_quarter_of_kit"),
    ("gdff_1__crossover", "gdff_1", "crossover_at_least_0p40"),
])
def test_sizing_checks_missing_figure(missing, cell, verdict):
    assert study_results(**{missing: None})[cell][verdict] is False


@pytest.mark.parametrize("record, kit_point", [("sizing_study.yaml", "schematic"),
                                               ("sizing_layout.yaml", "extracted")])
def test_sizing_checks_committed(record, kit_point):
    record = yaml.safe_load((ROOT / "doc" / record).read_text())
    results = {(point["cell"], point["point"]):
               {"figures": {key: value for key, value in point.items()
                            if isinstance(value, float | int) and not isinstance(value, bool)}}
               for point in record["points"]}
    assert sizing.checks(results, record["chosen"], kit_point) == record["checks"]


def test_sizing_crossover_both_orders():
    cheap, dear = {"energy_0_fj": 1.0, "energy_1_fj": 10.0}, {"energy_0_fj": 5.0, "energy_1_fj": 6.0}
    assert sizing.crossover_of(cheap, dear) == pytest.approx(0.5)
    assert sizing.crossover_of(dear, cheap) == pytest.approx(0.5)
    assert sizing.crossover_of({"energy_0_fj": 1.0}, dear) is None


# ------------------------------------------------------------------------------
# clock_coupling.py
# ------------------------------------------------------------------------------

NETLIST = INPUTS / "coupling.spice"


@pytest.mark.parametrize("pair", [("ckg", "ckg_n"), ("ckg_n", "ckg")])
def test_coupling_sums_pieces(pair):
    name = "-".join(pair)
    assert coupling.coupling(NETLIST, "glatp_1", [pair]) == {name: 2.0}
    assert coupling.coupling(NETLIST, "glatn_1", [pair]) == {name: 3.0}


@pytest.mark.parametrize("text, farad", [("1.5f", 1.5e-15), ("2e-16", 2e-16), ("0.3p", 3e-13), ("1.5fF", 1.5e-15),
                                         ("4N", 4e-9)])
def test_coupling_values(text, farad):
    assert coupling.value_of(text, "case") == pytest.approx(farad)


@pytest.mark.parametrize("text", ["abc", "1e", "1.2.3", "1.5x", "inf", ""])
def test_coupling_garbled_value(text):
    with pytest.raises(SystemExit, match="not read"):
        coupling.value_of(text, "case")


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 ckg ckg_n 1.5f", "Cw0 ckg ckg_n", "capacitor line not read"),
    ("Cw0 ckg ckg_n 1.5f", "Cw0 ckg ckg_n 1.5q", "capacitor value '1.5q' not read"),
    (".subckt glatp_1", ".subckt glatp_2", "no .subckt glatp_1"),
])
def test_coupling_garbled_netlist(tmp_path, old, new, message):
    path = tmp_path / "glatp_1.spice"
    path.write_text(edited(NETLIST.read_text(), old, new))
    with pytest.raises(SystemExit, match=re.escape(message)):
        coupling.coupling(path, "glatp_1", [("ckg", "ckg_n")])


def test_coupling_missing_net(tmp_path):
    # A renamed net read as no coupling before
    with pytest.raises(SystemExit, match="glatp_1 has no net ckgm, ckgm_n"):
        coupling.coupling(NETLIST, "glatp_1", [("ckgm", "ckgm_n")])
    with pytest.raises(SystemExit, match="extracted netlist not found"):
        coupling.coupling(tmp_path / "glatp_1.spice", "glatp_1", [("ckg", "ckg_n")])


@pytest.fixture
def coupling_run(monkeypatch, tmp_path):
    (tmp_path / "glatp_1.spice").write_text(NETLIST.read_text())
    monkeypatch.setattr(coupling, "PAIRS", {"glatp_1": [("ckg", "ckg_n")]})
    monkeypatch.setattr(coupling, "RECORD", tmp_path / "record.yaml")
    return ["after", "--extracted", str(tmp_path), "--source", "case"]


def test_coupling_record(coupling_run):
    coupling.RECORD.write_text(yaml.safe_dump({"before": {"cells": {"glatp_1": {"ckg-ckg_n": 9.0}}}}))
    assert coupling.main(coupling_run) == 0
    record = yaml.safe_load(coupling.RECORD.read_text())
    assert record["before"] == {"cells": {"glatp_1": {"ckg-ckg_n": 9.0}}}
    assert record["after"]["cells"] == {"glatp_1": {"ckg-ckg_n": 2.0}}


@pytest.mark.parametrize("text, message", [("before: [", "not readable as YAML"), ("- before\n", "not a mapping")])
def test_coupling_garbled_record(coupling_run, text, message):
    coupling.RECORD.write_text(text)
    with pytest.raises(SystemExit, match=message):
        coupling.main(coupling_run)
    assert coupling.RECORD.read_text() == text


# ------------------------------------------------------------------------------
# fault_patches.py
# ------------------------------------------------------------------------------

DEVICES = ("MN_gm3  gmp2 m2   gmn1 VSS  sg13_lv_nmos w=0.42u l=0.13u\n"
           "MP_gm3  gmp2 m2   VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u\n")


def test_patch_sub():
    assert patches.sub("a b a", "b", "c") == "a c a"
    assert patches.sub("a b a", "a", "c", count=2) == "c b c"
    for text in ("a a", ""):
        with pytest.raises(SystemExit, match="expected 1 of 'a'"):
            patches.sub(text, "a", "c")


def test_patch_resub():
    assert patches.resub("x1 y2", r"\d", "#", count=2) == "x# y#"
    for text in ("x1 y2", "xy"):
        with pytest.raises(SystemExit, match="expected 1 matches"):
            patches.resub(text, r"\d", "#")


def test_patch_gate_net():
    moved = patches.gate_net(DEVICES, "MN_gm3", "m2", "dn")
    assert moved.split("\n")[0] == "MN_gm3  gmp2 dn   gmn1 VSS  sg13_lv_nmos w=0.42u l=0.13u"
    assert moved.split("\n")[1] == DEVICES.split("\n")[1]
    longer = patches.gate_net(DEVICES, "MP_gm3", "m2", "ckgs_n")
    assert longer.split("\n")[1] == "MP_gm3  gmp2 ckgs_n VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u"


@pytest.mark.parametrize("cdl, device, old, message", [
    (DEVICES, "MN_gm5", "m2", "found 0 times"),
    (DEVICES + DEVICES, "MN_gm3", "m2", "found 2 times"),
    (DEVICES, "MN_gm3", "mb", "gate is m2, not mb"),
    ("MN_gm3  gmp2 m2\n", "MN_gm3", "m2", "device line not read"),
])
def test_patch_gate_net_garbled(cdl, device, old, message):
    with pytest.raises(SystemExit, match=message):
        patches.gate_net(cdl, device, old, "dn")


def test_patch_cut():
    assert patches.cut("a [x]\n]\n b", "[x]", "\n]\n") == (2, 8)
    for text in ("no marker\n]\n", "[x] no end"):
        with pytest.raises(SystemExit, match="not found"):
            patches.cut(text, "[x]", "\n]\n")


@pytest.mark.parametrize("name, source, old, new", [
    ("gating_bypass",     "layout.py",  'Gate("mb", "mb", device="gm5")', 'Gate("mb", "mb", device="gm6")'),
    ("gating_bypass",     "gdff_1.cdl", "MN_gm3  gmn1 m2 ", "MN_gm3  gmn1 mb "),
    ("naive_edge_gating", "layout.py",  "SPLIT   = (", "SPLIT = ("),
    ("naive_edge_gating", "gdff_1.cdl", "MN_tgm  D    ckgm_n", "MN_tgm  D    ckgs_n"),
    ("slave_no_feedback", "layout.py",  '"fbs2": (0.15, 0.15),', '"fbs2": 0.15,'),
    ("slave_no_feedback", "gdff_1.cdl", "MN_fbs1 fbsn Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u\n", ""),
])
def test_patch_edits_on_changed_sources(name, source, old, new):
    texts = {file: (patches.SOURCES / file).read_text() for file in patches.FILES}
    texts[source] = edited(texts[source], old, new)
    edit, *settings = patches.PATCHES[name]
    with pytest.raises(SystemExit):
        edit(texts["layout.py"], texts["gdff_1.cdl"], *settings)


def committed(name):
    return (patches.FAULTS / f"{name}.patch").read_text()


def without_times(text):
    return re.sub(r"^((?:---|\+\+\+) \S+)\t.*$", r"\1", text, flags=re.M)


@pytest.mark.parametrize("name", sorted(patches.PATCHES))
def test_patch_text_reproduced(name):
    assert patches.patch_text(name, *patches.PATCHES[name]) == without_times(committed(name))


@pytest.mark.parametrize("name", sorted(patches.PATCHES))
def test_patch_bytes_reproduced(name):
    assert patches.patch_text(name, *patches.PATCHES[name]) == committed(name)


def test_patch_missing_or_idle(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="the edits changed nothing"):
        patches.patch_text("gating_bypass", lambda layout, cdl: (layout, cdl))
    monkeypatch.setattr(patches, "FAULTS", tmp_path)
    with pytest.raises(SystemExit, match="patch not found"):
        patches.patch_text("gating_bypass", *patches.PATCHES["gating_bypass"])


def test_patch_unknown_name(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["fault_patches.py", "gating_bypas"])
    with pytest.raises(SystemExit, match="unknown patch gating_bypas"):
        patches.main()


# ------------------------------------------------------------------------------
# energy_step_study.py: halvings and the record, on stubbed runs
# ------------------------------------------------------------------------------

step_study = script("energy_step_study")


def stub_runs(monkeypatch, tmp_path, sampled_error, integrator_error):
    """Energies of 10 fJ times (1 + error(step)) for every point of each series."""
    def run_all(items, jobs):
        results = []
        for series, bench, corner, activity, step, edit in items:
            error = {"sampled": sampled_error, "integrator": integrator_error}.get(series, lambda step: 0.02)
            results.append((10e-15 * (1 + activity) * (1 + error(step)), 1.0))
        return results

    monkeypatch.setattr(step_study, "run_all", run_all)
    monkeypatch.setattr(step_study, "bench_of", lambda cell, folder: Bench(cell, Path(f"{cell}.spice"),
                                                                            ["D", "CK", "Q"], "CK"))
    record = tmp_path / "energy_step_study.yaml"
    monkeypatch.setattr(step_study, "RECORD", record)
    return record


def test_step_study_records_the_integrator_step(monkeypatch, tmp_path):
    # The sampled series halves its error with the step from 4 % at 200 ps and settles
    # at the halving whose change is under 0.5 %; the integrator settles at once
    record = stub_runs(monkeypatch, tmp_path, lambda step: 0.04 * step / 200e-12, lambda step: 0.001)
    assert step_study.main(["--jobs", "1", "--corners", "tt"]) == 0
    data = yaml.safe_load(record.read_text().split("\n", 1)[1])
    assert data["integrator_farad"] == pytest.approx(1e-12)
    corner = data["corners"]["typ_1p20V_25C"]
    assert corner["integrator"]["chosen_step_ps"] == 200.0
    assert corner["sampled"]["chosen_step_ps"] == 50.0
    assert data["sampled_settled_step_ps"] == 50.0
    assert data["bench_step_ps"] == 200.0


def test_step_study_fails_when_no_halving_settles(monkeypatch, tmp_path):
    # A change of 1 % at every halving never settles within the count
    record = stub_runs(monkeypatch, tmp_path, lambda step: 0.01 * (-1) ** round(200e-12 / step),
                       lambda step: 0.001)
    assert step_study.main(["--jobs", "1", "--corners", "tt"]) == 1
    data = yaml.safe_load(record.read_text().split("\n", 1)[1])
    assert data["bench_step_ps"] is None


def test_step_study_fails_when_the_integrator_misses_the_reference(monkeypatch, tmp_path):
    # The integrator settles, but 1 % away from the sampled series' fine step
    record = stub_runs(monkeypatch, tmp_path, lambda step: 0.04 * step / 200e-12, lambda step: 0.011)
    assert step_study.main(["--jobs", "1", "--corners", "tt"]) == 1
    data = yaml.safe_load(record.read_text().split("\n", 1)[1])
    assert data["bench_step_ps"] is None
