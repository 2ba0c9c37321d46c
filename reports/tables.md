# Device table checks, tt corner

Written by uftex from run make on config/default.toml. The tables at -55 and 150 C lie outside the qualified range and are built for the solver study only. They are not checked, and every result that uses them is marked extrapolated.

## Id against ngspice

Each device is checked at fixed points off the grid in Vgs and Vds, between Vbs planes and between table temperatures, against a direct ngspice operating point. Points above 1 uA are held to 1%. Points above 1 nA up to 1 uA are reported and not held to a bound.

| Device | Points | Above 1 uA | Worst error | At | 1 nA to 1 uA | Worst error | At |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 200 | 136 | 0.285% | Vgs 0.675716 V; Vds 2.507573 V; Vbs 0.343083 V; 54.166667 C | 18 | 1.792% | Vgs 0.545874 V; Vds 2.354132 V; Vbs -0.102588 V; -12.5 C |
| nfet_01v8_lvt | 200 | 144 | 0.310% | Vgs 0.85686 V; Vds 0.649613 V; Vbs -1.9695 V; -31.666667 C | 17 | 1.007% | Vgs 0.444698 V; Vds 1.733135 V; Vbs -0.481167 V; -5 C |
| pfet_01v8 | 200 | 138 | 0.623% | Vgs 0.934075 V; Vds 0.206507 V; Vbs 0.076768 V; 8.333333 C | 30 | 2.345% | Vgs 0.314444 V; Vds 0.59712 V; Vbs 0.564986 V; -31.666667 C |

## Gate capacitance

The slope dqg/dVgs of the interpolated gate charge is taken in the middle of a Vgs interval, at 10 random points a table, and compared with Cgg from an AC analysis at the gate (10 mV at 100 MHz), bound 2%.

| Device | Points | Worst error | At |
|---|---|---|---|
| nfet_01v8 | 150 | 0.012% | Vgs 0.63 V; Vds 0.01 V; Vbs -2.4 V; -7.5 C |
| nfet_01v8_lvt | 150 | 0.064% | Vgs 2.07 V; Vds 2.08 V; Vbs -1.6 V; -40 C |
| pfet_01v8 | 150 | 0.036% | Vgs 2.21 V; Vds 2.54 V; Vbs 0.5 V; 62.5 C |

## table3D playback

The Id table of the first table temperature is run through the XSPICE table3D code model beside the transistor, at the voltages of the Id check points and that temperature, in one DC sweep. Points above 1 uA are held to 10%.

| Device | Above 1 uA | Worst error | At |
|---|---|---|---|
| nfet_01v8 | 136 | 5.051% | Vgs 0.823706 V; Vds 0.325473 V; Vbs -0.265826 V; -40 C |
| nfet_01v8_lvt | 141 | 4.309% | Vgs 0.633094 V; Vds 2.302764 V; Vbs -0.160515 V; -40 C |
| pfet_01v8 | 135 | 3.645% | Vgs 0.972697 V; Vds 0.331264 V; Vbs -0.254498 V; -40 C |
