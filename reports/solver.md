# Solver accuracy at unseen points, tt corner

Written by uftex from run make on config/default.toml, commit 4e8900c. Every point of tests/cases/unseen_points.csv in subset full (280 points, 280 side states) is run by the table-model solver and by a direct ngspice transient of the characterisation bench, each edge from the DC state of its own initial input vector. The delay and the transition of each sensitising side state must agree within 5% or 2 ps, whichever is larger. The table gives the worst error of each cell and arc over its points, both output edges and every side state, with the point where it lies. The worst is the error with the greatest share of its bound, and the error is the solver's value less that of ngspice.

| Cell | Arc | Side states | Worst delay error | At | Worst transition error | At | Extrapolated |
|---|---|---|---|---|---|---|---|
| uftex__inv_svt | A->Y | 28 | -0.80% (-0.16 ps), 8% of bound | rise, side -, -33 C, 1.8 V, 0.0137 ns, 0.000719 pF | +2.15% (+0.25 ps), 12% of bound | rise, side -, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |
| uftex__nand2_svt | A->Y | 28 | -0.53% (-0.18 ps), 9% of bound | rise, side B, 81 C, 1.8 V, 0.0137 ns, 0.00306 pF | +0.62% (+0.23 ps), 11% of bound | rise, side B, 81 C, 1.8 V, 0.0137 ns, 0.00306 pF | no |
| uftex__nand2_svt | B->Y | 28 | -0.47% (-0.15 ps), 8% of bound | rise, side A, -33 C, 1.8 V, 0.0137 ns, 0.000718 pF | +0.58% (+1.16 ps), 12% of bound | rise, side A, -20 C, 1.03 V, 0.0479 ns, 0.00148 pF | no |
| uftex__nor2_svt | A->Y | 28 | -0.49% (-0.16 ps), 8% of bound | rise, side !B, -33 C, 1.95 V, 0.01 ns, 0.0005 pF | +0.69% (+0.24 ps), 12% of bound | rise, side !B, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |
| uftex__nor2_svt | B->Y | 28 | -0.46% (-0.19 ps), 9% of bound | rise, side !A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | +0.75% (+0.27 ps), 13% of bound | rise, side !A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |
| uftex__inv_lvt | A->Y | 28 | -0.50% (-0.18 ps), 9% of bound | rise, side -, 57 C, 1.37 V, 0.0137 ns, 0.00149 pF | +2.30% (+0.25 ps), 13% of bound | rise, side -, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |
| uftex__nand2_lvt | A->Y | 28 | -0.66% (-0.14 ps), 7% of bound | rise, side B, 57 C, 1.8 V, 0.0137 ns, 0.000718 pF | +1.56% (+0.23 ps), 11% of bound | rise, side B, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |
| uftex__nand2_lvt | B->Y | 28 | -0.37% (-0.15 ps), 7% of bound | rise, side A, -33 C, 1.8 V, 0.0256 ns, 0.00148 pF | +0.96% (+0.21 ps), 11% of bound | rise, side A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |
| uftex__nor2_lvt | A->Y | 28 | +0.80% (+3.12 ps), 16% of bound | rise, side !B, -33 C, 1.03 V, 0.0256 ns, 0.000687 pF | +0.80% (+3.29 ps), 16% of bound | rise, side !B, -33 C, 1.03 V, 0.0256 ns, 0.000687 pF | no |
| uftex__nor2_lvt | B->Y | 28 | -0.48% (-0.19 ps), 9% of bound | rise, side !A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | +0.82% (+0.28 ps), 14% of bound | rise, side !A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | no |

The worst of each family is given in the following table.

| Family | Side states | Worst delay error | At | Worst transition error | At |
|---|---|---|---|---|---|
| svt | 140 | -0.46% (-0.19 ps), 9% of bound | uftex__nor2_svt B->Y, rise, side !A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF | +0.75% (+0.27 ps), 13% of bound | uftex__nor2_svt B->Y, rise, side !A, 119 C, 1.95 V, 0.01 ns, 0.0005 pF |
| lvt | 140 | +0.80% (+3.12 ps), 16% of bound | uftex__nor2_lvt A->Y, rise, side !B, -33 C, 1.03 V, 0.0256 ns, 0.000687 pF | +0.80% (+3.29 ps), 16% of bound | uftex__nor2_lvt A->Y, rise, side !B, -33 C, 1.03 V, 0.0256 ns, 0.000687 pF |

Every side state is within the bound. No point lies outside -40 C to 125 C, so none is extrapolated.
