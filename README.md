# WILQA

## 1 Design

WILQA is a cell library for the IHP SG13G2 PDK together with the QA decks that prove it. Its cells
are the clock-gated flip-flops of A.G.M. Strollo and D. De Caro ("Low power flip-flop with clock
gating on master and slave latches", Electronics Letters, 2000), gated on both the master and the
slave latch, a conventional transmission-gate flip-flop (`tgdff_1`) to compare them with, and the
tap, buffer and fill cells that pitch-matched slices need. Every cell is a static row cell on the
kit's `CoreSite`, so it abuts the kit's own cells and places in an OpenROAD row.

Cells are drawn with gdstk from a rule table that holds every value by the kit's rule name. The
decks hold slices, clock loads and storage nodes to a written contract, and the machine's `signoff`
command judges DRC, abutment, LVS, extraction, LEF and the simulated behaviour.

The following table gives the cells drawn so far. Figures of each at both corners, beside the kit's
nearest cells, are in `doc/cells.rst`, which `wilqa report` writes from the Liberty files.

| cell       | function                                                                     | sites |
|------------|------------------------------------------------------------------------------|-------|
| `tgdff_1`  | static transmission-gate master-slave flip-flop, rising CK, the reference    | 17    |
| `tapend_1` | tap and end cell, one ntap and one ptap                                      | 3     |
| `glatp_1`  | gated latch, transparent while CK is high, XOR compare and AND gating        | 22    |
| `glatn_1`  | gated latch, transparent while CK is low, XNOR compare and OR gating         | 22    |
| `gdff_1`   | gated master-slave flip-flop, rising CK, one compare and gating gate a latch | 44    |
| `fill_1`   | one-site fill, rails and well bands only                                     | 1     |
| `fill_2`   | two-site fill, rails and well bands only                                     | 2     |

The slice `sreg4` (`slices/sreg4.yaml`) holds four `gdff_1` bits between service columns of
`tapend_1` and fill, at the provisional bit pitch of 49 sites; `doc/pitch.rst` gives the contract.

## 2 Set-up

A user needs two commands, both run from the repository root. The following table lists them.

| command     | result                                                                        |
|-------------|-------------------------------------------------------------------------------|
| `make`      | installs the Python packages, draws and characterises every cell into `build/`, sweeps the energy of `gdff_1` against D activity at both corners, routes the block and reports |
| `make test` | runs the netlist checks, the slice and kit decks and the tests with pytest, then `signoff run signoff/wilqa.toml`, on what `make` built |

Each step of `make` is a file target under `build/`, so `make test` reuses what `make` built and a
step runs again only when one of its inputs is newer. Run alone, `make test` first builds what it
needs. It runs every one of its steps even when one fails, so one run shows every verdict. `wilqa char` starts each setup and hold search from the figure in the committed Liberty file of its corner, which makes an unchanged cell cheap to characterise again, and `wilqa char --cold` starts every search from the neighbouring table points. A figure that still moves when the lead of its reference, the phases before its trials or, for a latch's data fall, the wait after the gated clock closed is doubled stops `wilqa char` with exit status 2 (`doc/cells.rst` section 6). `make flow`
routes the block of `doc/routed_block.rst` into `build/flow/` when one of its inputs changed, and
`make flow-only` routes it again from an empty folder, both with OpenROAD flow scripts from
`$FLOW_HOME` (default `/opt/orfs/flow`). `make proofs` draws every rule of the rule table at its
limit and one grid step past it, runs the kit's DRC deck once over them and rewrites
`doc/rule_proofs.rst`; the tests run the same proofs. `make checks` extracts every cell with the kit's
`run_lvs.py` into `build/lvs/` and runs `wilqa check clockload` and `wilqa check storage` on the
netlists (`doc/checks.rst`), and `make pitch` runs `wilqa check pitch` on every slice
(`doc/pitch.rst`). `make kitqa` runs the three decks over every cell of the kit's
`sg13g2_stdcell` and prints the findings, which never fail it (`doc/kit_findings.rst`,
rewritten by `make kitqa-report`); `make test` runs all three.

## 3 Sign-off

Only a run of `signoff run signoff/wilqa.toml` whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which
names each item that is not met or not built yet with its reason. CI prints that list after the run.

## 4 Tools

The project needs the following tools from the machine.

| tool                  | version | used for                                                         |
|-----------------------|---------|------------------------------------------------------------------|
| Python                | 3.11    | the `wilqa` package and its tests                                |
| KLayout               | 0.30    | the kit's DRC and LVS decks, and the project's decks             |
| Magic                 | 8.3     | extraction with parasitics, run by `signoff`                     |
| netgen                |         | LVS matching, run by `signoff`                                   |
| ngspice               | 45      | simulation on the extracted netlists                             |
| OpenROAD              | 26Q2    | the routed block, pin access and tap placement tests             |
| OpenROAD flow scripts |         | the routed block and the platform's tracks, through `$FLOW_HOME` |
| IHP SG13G2 PDK        |         | rule decks, models and cells, under `$PDK_ROOT`                  |
| `signoff`             |         | the machine's sign-off command                                   |

## 5 Python packages

`make` installs the packages below with pip from `pyproject.toml`. Each of them is served by PyPI
under its own name (checked with `pip index versions`), so no substitute is used.

| package          | imported as   | used for                                    |
|------------------|---------------|---------------------------------------------|
| gdstk            | `gdstk`       | cell drawing                                |
| klayout          | `klayout.db`  | layout reading, LEF and deck scripts        |
| pyyaml           | `yaml`        | rule table and pitch contract               |
| networkx         | `networkx`    | netlist graphs for the storage check        |
| liberty-parser   | `liberty`     | reading Liberty                             |
| numpy            | `numpy`       | sweeps and tables                           |
| matplotlib       | `matplotlib`  | datasheet plots                             |
| pytest           | `pytest`      | tests                                       |

## 6 Repository layout

Sources and small generated views are committed, and GDS, waveforms and extraction output are not.
The following table gives the layout as far as it exists or is being built now.

| path                         | contents                                                           |
|------------------------------|--------------------------------------------------------------------|
| `rules/sg13g2.yaml`          | the rule table, each value with the kit deck file it comes from    |
| `wilqa/`                     | the package: `draw/`, `char/`, `sim/`, `proofs/`, `checks/`, `rules.py`, `build.py`, `lef.py`, `report.py`, `cli.py` |
| `cells/CELL/`                | `CELL.cdl` (schematic, written apart from the layout), `layout.py`, `cell.yaml` (logic) |
| `slices/pitch.yaml`          | the row and slice contract; `slices/SLICE.yaml` each slice         |
| `flow/`                      | the routed block: `config.mk`, RTL, SDC and tap script             |
| `benches/`                   | ngspice decks that signoff runs (`gating.sp`, `hold.sp`)           |
| `lef/`, `lib/`, `verilog/`   | generated LEF, Liberty and Verilog views, equal to the rebuilt ones |
| `signoff/`                   | `wilqa.toml`, `wilqa.limits.toml` (the specification), `pending`   |
| `tests/`                     | pytest, `cases/` (inputs the project writes), `fixtures/`          |
| `doc/`                       | `design_review.rst` (review findings), `budget.rst` (CI shares), `cells.rst` (datasheet), `routed_block.rst`, `energy.rst`, `sizing.rst` (device widths), `rule_proofs.rst`, `checks.rst`, `pitch.rst`, `kit_findings.rst` |
| `.ci/run`                    | the CI job, which installs what it uses and runs `make`, then `make test` |
| `build/`                     | everything drawn, extracted and signed off (not committed)         |
