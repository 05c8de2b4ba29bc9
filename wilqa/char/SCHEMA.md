# Characterisation record (build/char/CORNER/CELL.json)

One JSON file per cell and corner, written by `wilqa char`. Units: time ns, capacitance pF,
energy pJ, leakage pW, area um2, voltage V, temperature C. Tables are lists of rows, row k for
index_1[k].

```json
{
  "cell": "tgdff_1",
  "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
  "area": 30.8448,
  "transients": 412,
  "logic": {"kind": "ff", "clocked_on": "CK", "next_state": "D", "output": "Q"},
  "pins": {
    "D":  {"direction": "input",  "capacitance": 0.0012, "rise_capacitance": 0.0012,
           "fall_capacitance": 0.0011},
    "CK": {"direction": "input",  "clock": true, "capacitance": 0.0021,
           "rise_capacitance": 0.0021, "fall_capacitance": 0.0020},
    "Q":  {"direction": "output", "max_capacitance": 0.3}
  },
  "timing": [
    {"pin": "Q", "related_pin": "CK", "timing_type": "rising_edge", "timing_sense": "non_unate",
     "index_1": [0.0186, 0.0966], "index_2": [0.001, 0.0234],
     "cell_rise": [[0.1, 0.2], [0.1, 0.2]], "cell_fall": [[...]],
     "rise_transition": [[...]], "fall_transition": [[...]]},
    {"pin": "D", "related_pin": "CK", "timing_type": "setup_rising",
     "index_1": [0.0186, 0.51636, 2.5074], "index_2": [0.0186, 0.51636, 2.5074],
     "rise_constraint": [[...]], "fall_constraint": [[...]]},
    {"pin": "D", "related_pin": "CK", "timing_type": "hold_rising", "...": "as setup"}
  ],
  "power": [
    {"pin": "Q", "related_pin": "CK", "index_1": [...], "index_2": [...],
     "rise_power": [[...]], "fall_power": [[...]]},
    {"pin": "CK", "when": "!D&!Q", "index_1": [...], "rise_power": [...], "fall_power": [...]},
    {"pin": "D", "when": "!CK", "index_1": [...], "rise_power": [...], "fall_power": [...]}
  ],
  "leakage": [{"when": "!CK&!D&!Q", "value": 120.5}]
}
```

`logic.kind` is `ff` (keys `clocked_on`, `next_state`, optional `clear`, `preset`), `latch`
(keys `enable`, `data_in`) or `comb` (key `functions`: output pin name to Liberty function).
For `ff` and `latch` the output function is `IQ`. For `setup_*`/`hold_*`, index_1 is the
constrained pin's slew and index_2 the related pin's slew. A power entry with one index is a
passive table (no output change). `when` strings use Liberty syntax (`!`, `&`, `|`).
