# Device table checks, tt corner

Written by uftex from run make on config/default.toml. Each device is checked at fixed points off the grid in Vgs and Vds, between Vbs planes and between table temperatures, against a direct ngspice operating point; only points above 1 uA are held to the bound of 1%. dqg/dVgs is the central difference of the table at grid nodes against the model's cgg plus its overlap capacitances, bound 2%. Playback runs the same Id table through the XSPICE table3D code model at the same voltages and the nearest table temperature. The tables at -55 and 150 C lie outside the qualified range and are built for the solver study only. They are not checked, and every result that uses them is marked extrapolated.

| Device | Points | Above floor | Worst Id error | At | Cgg points | Worst Cgg error | At | Playback points | Worst playback error | At |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 200 | 136 | 0.550% | Vgs 1.610141 V; Vds 0.062096 V; Vbs 0.544478 V; 104.166667 C | 150 | 0.012% | Vgs 0.63 V; Vds 0.01 V; Vbs -2.4 V; -7.5 C | 136 | 5.051% | Vgs 0.823706 V; Vds 0.325473 V; Vbs -0.265826 V; -40 C |
| nfet_01v8_lvt | 200 | 144 | 0.566% | Vgs 1.610141 V; Vds 0.062096 V; Vbs 0.544478 V; 104.166667 C | 150 | 0.064% | Vgs 2.07 V; Vds 2.08 V; Vbs -1.6 V; -40 C | 141 | 4.309% | Vgs 0.633094 V; Vds 2.302764 V; Vbs -0.160515 V; -40 C |
| pfet_01v8 | 200 | 138 | 0.773% | Vgs 1.610141 V; Vds 0.062096 V; Vbs 0.544478 V; 104.166667 C | 150 | 0.036% | Vgs 2.21 V; Vds 2.54 V; Vbs 0.5 V; 62.5 C | 135 | 3.645% | Vgs 0.972697 V; Vds 0.331264 V; Vbs -0.254498 V; -40 C |
