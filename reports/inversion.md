# Temperature-inversion supply

Written by uftex from run make on config/default.toml, commit 4e8900c. D is the delay at the hot end of the qualified range less that at the cold end, at the reference condition, of the slowest sensitising side state of each arc and output edge. It is taken at every study supply from 0.90 V to 1.95 V in 50 mV steps, and each sign change is refined by 12 bisection steps, by the table-model solver and by direct ngspice transients of the characterisation bench. The slope dD/dV is the secant of the ngspice D over the scan interval that holds the root. The gates are the same number of roots on every arc, D within 77.00 ps of ngspice at every study supply, and each ngspice root with |dD/dV| of at least 10 ps/V matched within 5.0 mV.

## 1. Arcs

Every arc and output edge is given in the following table. Supplies are in volts and D in picoseconds, and the error is the solver's value less that of ngspice.

| Cell | Arc | Edge | Solver root | ngspice root | Root error (mV) | dD/dV (ps/V) | D at 0.90 V, solver / ngspice | D at 1.95 V, solver / ngspice | Worst D error (ps) | Gates |
|---|---|---|---|---|---|---|---|---|---|---|
| uftex__inv_lvt | A->Y | fall | 1.0830 | 1.0822 | +0.76 | +13.8 | -9.17 / -9.15 | +6.01 / +6.01 | -0.038 at 0.95 V | pass |
| uftex__inv_lvt | A->Y | rise | none | none | - | - | -1118.44 / -1118.32 | -13.58 / -13.59 | -1.699 at 0.95 V | pass |
| uftex__inv_svt | A->Y | fall | 1.1965 | 1.1962 | +0.29 | +25.8 | -78.70 / -78.65 | +5.72 / +5.72 | -0.187 at 0.95 V | pass |
| uftex__inv_svt | A->Y | rise | none | none | - | - | -1131.27 / -1131.17 | -14.44 / -14.45 | -1.690 at 0.95 V | pass |
| uftex__nand2_lvt | A->Y | fall | 0.9380 | 0.9377 | +0.28 | +288.8 | -12.09 / -12.06 | +10.93 / +10.93 | -0.052 at 0.95 V | pass |
| uftex__nand2_lvt | A->Y | rise | none | none | - | - | -1214.27 / -1214.10 | -13.92 / -13.93 | -1.860 at 0.95 V | pass |
| uftex__nand2_lvt | B->Y | fall | 0.9206 | 0.9203 | +0.23 | +284.4 | -7.58 / -7.54 | +9.03 / +9.03 | -0.043 at 0.95 V | pass |
| uftex__nand2_lvt | B->Y | rise | none | none | - | - | -1356.92 / -1356.96 | -14.14 / -14.14 | -1.967 at 0.95 V | pass |
| uftex__nand2_svt | A->Y | fall | 1.1055 | 1.1052 | +0.29 | +121.9 | -239.32 / -239.38 | +11.60 / +11.60 | -0.507 at 0.95 V | pass |
| uftex__nand2_svt | A->Y | rise | none | none | - | - | -1224.63 / -1224.54 | -14.55 / -14.56 | -1.850 at 0.95 V | pass |
| uftex__nand2_svt | B->Y | fall | 1.0851 | 1.0847 | +0.35 | +247.4 | -248.04 / -248.12 | +10.38 / +10.38 | -0.558 at 0.95 V | pass |
| uftex__nand2_svt | B->Y | rise | none | none | - | - | -1345.23 / -1345.04 | -14.68 / -14.69 | -1.985 at 0.95 V | pass |
| uftex__nor2_lvt | A->Y | fall | 1.0195 | 1.0190 | +0.55 | +24.0 | -8.26 / -8.23 | +6.16 / +6.16 | -0.039 at 0.95 V | pass |
| uftex__nor2_lvt | A->Y | rise | none | none | - | - | -5265.09 / -5277.93 | -17.17 / -17.21 | +12.843 at 0.90 V | pass |
| uftex__nor2_lvt | B->Y | fall | none | none | - | - | +3.25 / +3.26 | +7.57 / +7.54 | +0.038 at 1.45 V | pass |
| uftex__nor2_lvt | B->Y | rise | none | none | - | - | -5776.78 / -5790.33 | -24.85 / -24.85 | +13.552 at 0.90 V | pass |
| uftex__nor2_svt | A->Y | fall | 1.1486 | 1.1481 | +0.50 | +45.7 | -82.02 / -81.97 | +6.17 / +6.17 | -0.206 at 0.95 V | pass |
| uftex__nor2_svt | A->Y | rise | none | none | - | - | -5374.35 / -5387.51 | -18.31 / -18.35 | +13.161 at 0.90 V | pass |
| uftex__nor2_svt | B->Y | fall | 1.0183 | 1.0182 | +0.09 | +134.6 | -61.49 / -61.49 | +7.90 / +7.88 | -0.175 at 0.95 V | pass |
| uftex__nor2_svt | B->Y | rise | none | none | - | - | -5882.12 / -5896.01 | -25.63 / -25.64 | +13.885 at 0.90 V | pass |

## 2. Cells

Each cell's arcs with their ngspice inversion supplies, and the arcs that have none, are named below.

- uftex__inv_lvt (tt): inverts on A->Y fall at 1.082 V (solver 1.0830 V); none in 0.90 V to 1.95 V on A->Y rise.
- uftex__inv_svt (tt): inverts on A->Y fall at 1.196 V (solver 1.1965 V); none in 0.90 V to 1.95 V on A->Y rise.
- uftex__nand2_lvt (tt): inverts on A->Y fall at 0.938 V (solver 0.9380 V), B->Y fall at 0.920 V (solver 0.9206 V); none in 0.90 V to 1.95 V on A->Y rise, B->Y rise.
- uftex__nand2_svt (tt): inverts on A->Y fall at 1.105 V (solver 1.1055 V), B->Y fall at 1.085 V (solver 1.0851 V); none in 0.90 V to 1.95 V on A->Y rise, B->Y rise.
- uftex__nor2_lvt (tt): inverts on A->Y fall at 1.019 V (solver 1.0195 V); none in 0.90 V to 1.95 V on A->Y rise, B->Y fall, B->Y rise.
- uftex__nor2_svt (tt): inverts on A->Y fall at 1.148 V (solver 1.1486 V), B->Y fall at 1.018 V (solver 1.0183 V); none in 0.90 V to 1.95 V on A->Y rise, B->Y rise.

## 3. Gates

Every arc passes the three gates.

Each cell's D against supply from both engines is drawn in inversion.CELL.png beside this report.
