# ==============================================================================
# markers.py : DRC markers read from a report and given to their boxes
# ==============================================================================

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from wilqa.errors import InputError

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
SHAPE = re.compile(r"^(edge-pair|edge|polygon|box|text): *(\(.*\))$")


def read_report(path):
    """The rule names the deck ran, and each marker as (rule, cell, points)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: DRC report not found")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise InputError(f"{path}: not a readable report ({error})") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise InputError(f"{path}: no categories or items, so not a KLayout report database")
    rules = {category.findtext("name", "").strip() for category in categories.iter("category")}
    rules.discard("")

    markers = []
    for number, item in enumerate(items.findall("item"), start=1):
        rule = item.findtext("category", "").strip().strip("'")
        cell = item.findtext("cell", "").strip()
        if not rule or rule not in rules:
            raise InputError(f"{path}: item {number} names no category of the report ({rule!r})")
        values = item.find("values")
        shapes = [] if values is None else [value.text or "" for value in values.findall("value")]
        points = []
        for text in shapes:
            points.extend(shape_points(path, number, text))
        if not points:
            raise InputError(f"{path}: item {number} ({rule}) holds no shape")
        markers.append((rule, cell, points))
    return rules, markers


def shape_points(path, number, text):
    """The corner points of one marker value; any other text is an error."""
    match = SHAPE.match(text.strip())
    if not match:
        raise InputError(f"{path}: item {number} has a value that is not a shape ({text.strip()[:60]!r})")
    points = [(float(x), float(y)) for x, y in POINT.findall(match.group(2))]
    if not points:
        raise InputError(f"{path}: item {number} has a shape with no points ({text.strip()[:60]!r})")
    return points


def holds(box, points, margin):
    x0, y0, x1, y1 = box
    return all(x0 - margin <= x <= x1 + margin and y0 - margin <= y <= y1 + margin for x, y in points)


def assign(markers, boxes, margin, top):
    """Rules found in each box by name; a marker in no box or in two is an error."""
    found = {name: [] for name in boxes}
    for rule, cell, points in markers:
        if cell != top:
            raise InputError(f"{rule} marker reported in cell {cell!r}, not the top cell {top!r}")
        owners = [name for name, box in boxes.items() if holds(box, points, margin)]
        if not owners:
            x, y = points[0]
            raise InputError(f"{rule} marker at ({x:.3f}, {y:.3f}) lies in no structure's box")
        if len(owners) > 1:
            raise InputError(f"{rule} marker lies in the boxes of {' and '.join(sorted(owners))}")
        found[owners[0]].append(rule)
    return found
