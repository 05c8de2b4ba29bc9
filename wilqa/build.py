# ==============================================================================
# build.py : draws every cell into build/gds and writes its LEF
# ==============================================================================

import importlib.util
from pathlib import Path

from wilqa.draw.canvas import DrawError
from wilqa.draw.row import load_pitch
from wilqa.errors import InputError
from wilqa.rules import Rules

ROOT = Path(__file__).resolve().parent.parent


def cell_names(cells_dir):
    return sorted(path.parent.name for path in Path(cells_dir).glob("*/layout.py"))


def load_layout(path):
    spec = importlib.util.spec_from_file_location(f"wilqa_cell_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "draw"):
        raise InputError(f"{path}: no draw(rules, pitch) function")
    return module


def build(slices_dir, rules_path, out_dir, cells_dir=ROOT / "cells", only=None, echo=print,
          verilog_dir=ROOT / "verilog"):
    """Draw each cell; return the list of GDS paths. Raises InputError on unreadable input."""
    slices_dir = Path(slices_dir)
    if not slices_dir.is_dir():
        raise InputError(f"{slices_dir}: slice folder not found")
    pitch_path = slices_dir / "pitch.yaml"
    load_pitch(pitch_path)
    rules = Rules(rules_path)

    from wilqa.lef import write_lef

    names = cell_names(cells_dir)
    if only:
        unknown = sorted(set(only) - set(names))
        if unknown:
            raise InputError(f"unknown cell {', '.join(unknown)}")
        names = [name for name in names if name in only]
    gds_dir, lef_dir = Path(out_dir) / "gds", Path(out_dir) / "lef"
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)

    written = []
    canvases, sites = {}, {}
    for index, name in enumerate(names, 1):
        layout = load_layout(Path(cells_dir) / name / "layout.py")
        try:
            canvas = layout.draw(rules, pitch_path)
            gds = canvas.write(gds_dir / f"{name}.gds")
        except DrawError as error:
            raise InputError(f"cells/{name}/layout.py: {error}") from None
        write_lef(gds, lef_dir / f"{name}.lef", rules, pitch_path,
                  schematic=Path(cells_dir) / name / f"{name}.cdl",
                  lef_class=getattr(layout, "LEF_CLASS", "CORE"))
        echo(f"[{index}/{len(names)}] {name}: {gds}")
        written.append(gds)
        canvases[name], sites[name] = canvas, getattr(layout, "SITES", None)

    # Slices, drawn only with every cell, so that a slice never holds an old cell
    if not only:
        written += build_slices(slices_dir, rules, pitch_path, out_dir, cells_dir, canvases, sites, echo,
                                verilog_dir)
    return written


def build_slices(slices_dir, rules, pitch_path, out_dir, cells_dir, canvases, sites, echo=print,
                 verilog_dir=ROOT / "verilog"):
    """Each slice of slices_dir as GDS, CDL, Verilog and a BLOCK LEF."""
    import gdstk

    from wilqa.lef import write_lef
    from wilqa.slices import draw_slice, load_slice, slice_names, write_slice, write_slice_verilog

    lef_dir, cdl_dir, model_dir = (Path(out_dir) / folder for folder in ("lef", "slices", "verilog"))
    cdl_dir.mkdir(parents=True, exist_ok=True)
    model_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in slice_names(slices_dir):
        description = load_slice(Path(slices_dir) / f"{name}.yaml")
        try:
            top, placed = draw_slice(description, rules, pitch_path, canvases, sites)
            top.check_shorts()
        except DrawError as error:
            raise InputError(f"slices/{name}.yaml: {error}") from None
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top.cell, *top.cell.dependencies(True))
        gds = Path(out_dir) / f"{name}.gds"
        library.write_gds(str(gds))
        cdl = write_slice(description, placed, cells_dir, cdl_dir / f"{name}.cdl")
        write_lef(gds, lef_dir / f"{name}.lef", rules, pitch_path, schematic=cdl, lef_class="BLOCK")

        # The model reads the bit cell's committed Verilog, since char writes build/verilog later
        model = write_slice_verilog(description, cells_dir, verilog_dir, model_dir / f"{name}.v")
        echo(f"slice {name}: {gds}, {cdl}, {model}")
        written.append(gds)
    return written
