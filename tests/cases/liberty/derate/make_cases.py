#!/usr/bin/env python3
# ============================================================================
#  make_cases.py  Hand-made libraries and derate.csv of the derate check
# ============================================================================
# Run in this folder. Every table is made up, and those at -40 C and 125 C are the 25 C tables
# times a ratio per cell, arc and figure.
import bisect

TEMPERATURES = [-40, 25, 125]
NAMES        = {-40: "tt_n40C_1v80", 25: "tt_025C_1v80", 125: "tt_125C_1v80"}
FIGURES      = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
SLEW_INDEX   = [0.05, 0.2]
LOAD_INDEX   = [0.001, 0.01]
SLEW, LOAD   = 0.1, 0.005

# Cell, family, input, output, sense, then per figure the 25 C table and the ratio at -40 C and 125 C
CELLS = [
    ("uftex__inv_svt", "svt", [
        ("A", "Y", "negative_unate", {
            "cell_rise":       ([[0.040, 0.080], [0.060, 0.100]], 1.090, 0.860),
            "rise_transition": ([[0.030, 0.090], [0.050, 0.110]], 0.995, 1.015),
            "cell_fall":       ([[0.030, 0.060], [0.045, 0.075]], 0.970, 1.050),
            "fall_transition": ([[0.020, 0.060], [0.035, 0.075]], 0.930, 1.100),
        }),
    ]),
    # A->Y rise_transition is below B->Y at 25 C and above it at -40 C, so a slew read from the
    # output pin instead of the arc shows at -40 C
    ("uftex__nand2_svt", "svt", [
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


def slowest(arcs, figure):
    return max(arcs, key=lambda arc: bilinear(arc[3][figure][0]))


# Least squares through ratio 1 at the library's own temperature
def k_temp(arcs, figure, nominal):
    arc = slowest(arcs, figure)
    points = [(t - nominal, ratio(arc[3][figure], t) / ratio(arc[3][figure], nominal)) for t in TEMPERATURES]
    return sum(d * (r - 1) for d, r in points) / sum(d * d for d, r in points)


def table(values, scale):
    rows = ", \\\n                            ".join(
        '"' + ", ".join(f"{v * scale:.10f}" for v in row) + '"' for row in values)
    return rows


def library(temperature):
    name = NAMES[temperature]
    text = [f'library ("uftex__{name}") {{',
            "    /* Hand-made test library of the derate check, tests/cases/liberty/derate/make_cases.py */",
            '    delay_model : "table_lookup";',
            '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
            '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
            '    capacitive_load_unit (1.0000000000, "pf");']
    for edge in ("rise", "fall"):
        text += [f"    input_threshold_pct_{edge} : 50.0000000000;",
                 f"    output_threshold_pct_{edge} : 50.0000000000;",
                 f"    slew_lower_threshold_pct_{edge} : 20.0000000000;",
                 f"    slew_upper_threshold_pct_{edge} : 80.0000000000;"]
    text += ["    slew_derate_from_library : 1.0000000000;", "    nom_process : 1.0000000000;",
             f"    nom_temperature : {temperature:.10f};", "    nom_voltage : 1.8000000000;",
             f'    default_operating_conditions : "{name}";']
    for other in [temperature] + [t for t in TEMPERATURES if t != temperature]:
        text += [f'    operating_conditions ("{NAMES[other]}") {{', "        process : 1.0000000000;",
                 f"        temperature : {other:.10f};", "        voltage : 1.8000000000;",
                 '        tree_type : "balanced_tree";', "    }"]
    text += ['    lu_table_template ("delay_2x2") {', "        variable_1 : input_net_transition;",
             "        variable_2 : total_output_net_capacitance;",
             '        index_1 ("1, 2");', '        index_2 ("1, 2");', "    }"]
    for cell, _, arcs in CELLS:
        text.append(f'    scaling_factors ("{cell}_temperature") {{')
        for figure in FIGURES:
            text.append(f"        k_temp_{figure} : {k_temp(arcs, figure, temperature):.10f};")
        text.append("    }")
    for cell, _, arcs in CELLS:
        text += [f'    cell ("{cell}") {{', f'        scaling_factors : "{cell}_temperature";',
                 "        area : 3.7536000000;"]
        for pin in sorted({arc[0] for arc in arcs}):
            text += [f'        pin ("{pin}") {{', '            direction : "input";',
                     "            capacitance : 0.0020000000;", "        }"]
        inputs = sorted({arc[0] for arc in arcs})
        function = "(!" + "&".join(inputs) + ")" if len(inputs) == 1 else "(!(" + "&".join(inputs) + "))"
        text += ['        pin ("Y") {', '            direction : "output";', f'            function : "{function}";']
        for pin, _, sense, tables in arcs:
            text += ["            timing () {", f'                related_pin : "{pin}";',
                     f'                timing_sense : "{sense}";']
            for figure in FIGURES:
                values, *_ = tables[figure]
                text += [f'                {figure} ("delay_2x2") {{',
                         '                    index_1 ("' + ", ".join(f"{v:.10f}" for v in SLEW_INDEX) + '");',
                         '                    index_2 ("' + ", ".join(f"{v:.10f}" for v in LOAD_INDEX) + '");',
                         "                    values (" + table(values, ratio(tables[figure], temperature)) + ");",
                         "                }"]
            text.append("            }")
        text += ["        }", "    }"]
    text.append("}")
    return "\n".join(text) + "\n"


def derate_csv():
    rows = ["corner,family,cell,figure,arc,temperature,value_ns,ratio,fitted_ratio,residual,k_temp,extrapolated,run"]
    for cell, family, arcs in CELLS:
        for figure in FIGURES:
            arc = slowest(arcs, figure)
            k = k_temp(arcs, figure, 25)
            base = bilinear(arc[3][figure][0])
            for t in TEMPERATURES:
                measured = ratio(arc[3][figure], t)
                fitted = 1 + k * (t - 25)
                rows.append(f"tt,{family},{cell},{figure},{arc[0]}->{arc[1]},{t},{base * measured:.9g},{measured:.9g},"
                            f"{fitted:.9g},{measured - fitted:.9g},{k:.10f},no,make_cases.py")
    return "\n".join(rows) + "\n"


for temperature in TEMPERATURES:
    with open(f"uftex__{NAMES[temperature]}.lib", "w") as file:
        file.write(library(temperature))
with open("derate.csv", "w") as file:
    file.write(derate_csv())
