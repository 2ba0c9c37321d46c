#!/usr/bin/env python3
# ============================================================================
#  make_cases.py  Hand-made characterisation outputs of the derate check
# ============================================================================
# Run in this folder. Every table is made up, and those at -40 C and 125 C are the 25 C tables
# times a ratio per cell, arc and figure.
import bisect
import os

TEMPERATURES = [-40, 25, 125]
NAMES        = {-40: "tt_n40C_1v80", 25: "tt_025C_1v80", 125: "tt_125C_1v80"}
FIGURES      = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
SLEW_INDEX   = [0.05, 0.2]
LOAD_INDEX   = [0.001, 0.01]
SLEW, LOAD   = 0.1, 0.005

# Cell, then per arc the input, output, sense and per figure the 25 C table with its ratio at
# -40 C and 125 C
CELLS = [
    ("uftex__inv_svt", [
        ("A", "Y", "negative_unate", {
            "cell_rise":       ([[0.040, 0.080], [0.060, 0.100]], 1.090, 0.860),
            "rise_transition": ([[0.030, 0.090], [0.050, 0.110]], 0.995, 1.015),
            "cell_fall":       ([[0.030, 0.060], [0.045, 0.075]], 0.970, 1.050),
            "fall_transition": ([[0.020, 0.060], [0.035, 0.075]], 0.930, 1.100),
        }),
    ]),
    # A->Y rise_transition is below B->Y at 25 C and above it at -40 C, so a slew read from the
    # output pin instead of the arc shows at -40 C
    ("uftex__nand2_svt", [
        ("A", "Y", "negative_unate", {
            "cell_rise":       ([[0.045, 0.085], [0.065, 0.105]], 1.080, 0.870),
            "rise_transition": ([[0.034, 0.094], [0.052, 0.112]], 1.060, 1.005),
            "cell_fall":       ([[0.040, 0.070], [0.055, 0.085]], 0.950, 1.080),
            "fall_transition": ([[0.030, 0.070], [0.045, 0.085]], 0.890, 1.160),
        }),
        ("B", "Y", "negative_unate", {
            "cell_rise":       ([[0.050, 0.090], [0.070, 0.110]], 1.085, 0.875),
            "rise_transition": ([[0.035, 0.095], [0.053, 0.113]], 1.010, 1.009),
            "cell_fall":       ([[0.038, 0.068], [0.053, 0.083]], 0.945, 1.082),
            "fall_transition": ([[0.028, 0.068], [0.043, 0.083]], 0.892, 1.158),
        }),
    ]),
]


def ratio(entry, temperature):
    return {-40: entry[1], 25: 1.0, 125: entry[2]}[temperature]


def bilinear(values):
    a = bisect.bisect_right(SLEW_INDEX, SLEW) - 1
    b = bisect.bisect_right(LOAD_INDEX, LOAD) - 1
    x = (SLEW - SLEW_INDEX[a]) / (SLEW_INDEX[a + 1] - SLEW_INDEX[a])
    y = (LOAD - LOAD_INDEX[b]) / (LOAD_INDEX[b + 1] - LOAD_INDEX[b])
    return ((1 - x) * (1 - y) * values[a][b] + x * (1 - y) * values[a + 1][b] +
            (1 - x) * y * values[a][b + 1] + x * y * values[a + 1][b + 1])


def numbers(values):
    return ", ".join(f"{v:.10f}" for v in values)


def cell_group(cell, arcs, temperature):
    inputs = sorted({arc[0] for arc in arcs})
    function = "(!" + inputs[0] + ")" if len(inputs) == 1 else "(!(" + "&".join(inputs) + "))"
    text = [f'    cell ("{cell}") {{', "        area : 3.7536000000;",
            "        cell_leakage_power : 0.1000000000;"]
    for pin in inputs:
        text += [f'        pin ("{pin}") {{', '            direction : "input";',
                 "            capacitance : 0.0020000000;", "        }"]
    text += ['        pin ("Y") {', '            direction : "output";', f'            function : "{function}";',
             "            max_capacitance : 0.0100000000;"]
    for pin, _, sense, tables in arcs:
        text += ["            timing () {", f'                related_pin : "{pin}";',
                 f'                timing_sense : "{sense}";', '                timing_type : "combinational";']
        for figure in FIGURES:
            values, *_ = tables[figure]
            scale = ratio(tables[figure], temperature)
            rows = ", \\\n                            ".join(
                '"' + numbers(v * scale for v in row) + '"' for row in values)
            text += [f'                {figure} ("delay_2x2") {{',
                     f'                    index_1 ("{numbers(SLEW_INDEX)}");',
                     f'                    index_2 ("{numbers(LOAD_INDEX)}");',
                     f"                    values ({rows});", "                }"]
        text.append("            }")
    text += ["        }", "    }"]
    return "\n".join(text) + "\n"


def reference(arcs, temperature):
    text = [f"# at slew {SLEW} ns, load {LOAD} pF of {NAMES[temperature]}",
            "# related_pin output " + " ".join(FIGURES)]
    for pin, output, _, tables in arcs:
        values = [bilinear(tables[f][0]) * ratio(tables[f], temperature) for f in FIGURES]
        text.append(f"{pin} {output} " + " ".join(f"{v:.9g}" for v in values))
    return "\n".join(text) + "\n"


def arc_errors(arcs):
    text = ["# arc, worst centre interpolation error over the arcs bound after refinement"]
    text += [f"{pin}->{output} 0.5" for pin, output, _, _ in arcs]
    return "\n".join(text) + "\n"


for temperature in TEMPERATURES:
    folder = os.path.join("char", NAMES[temperature])
    os.makedirs(folder, exist_ok=True)
    for cell, arcs in CELLS:
        for suffix, text in ((".cell", cell_group(cell, arcs, temperature)),
                             (".reference", reference(arcs, temperature)), (".arcs", arc_errors(arcs))):
            with open(os.path.join(folder, cell + suffix), "w") as file:
                file.write(text)
