# Regression diff of the CI sample against each variant

Written by tests/diff_report.sh at commit 33ba55b. Each section is `uftex diff config/ci.toml
config/variants/ci_VARIANT.toml` with the tolerances of config/tolerances.toml. Every moved,
added, removed and flagged figure of a variant is in build/diff/VARIANT.txt; the sections below
give their count per kind and the three largest moves of each kind against its tolerance.

## ff

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_ff.toml into build/ci_ff (value checks flagged). The corners are paired as tt with ff, tt_025C_1v80 with tt_025C_1v80. 2285 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 30 | 0 | 0 | 0 |
| cell_delay | 540 | 0 | 0 | 0 |
| cell_interpolation | 28 | 0 | 0 | 0 |
| cell_leakage | 60 | 0 | 0 | 0 |
| cell_max_capacitance | 18 | 0 | 0 | 0 |
| cell_slew | 531 | 0 | 0 | 0 |
| derate_k | 24 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 5 | 0 | 0 | 0 |
| device_dvth_dt | 20 | 0 | 0 | 0 |
| device_ijunction | 21 | 0 | 0 | 0 |
| device_ioff | 23 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 20 | 0 | 0 | 2 |
| device_residual | 20 | 0 | 0 | 0 |
| device_ss | 25 | 0 | 0 | 0 |
| device_vth | 100 | 0 | 0 | 0 |
| gate_delay | 40 | 0 | 0 | 0 |
| gate_slew | 40 | 0 | 0 | 0 |
| inversion_difference | 80 | 0 | 0 | 0 |
| inversion_root | 14 | 0 | 4 | 0 |
| inversion_root_error | 7 | 0 | 2 | 0 |
| inversion_roots | 4 | 0 | 0 | 0 |
| inversion_worst_difference | 20 | 0 | 0 | 0 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/uftex__nand2_lvt/1.8V/T=-40/B/capacitance | tt to ff | 0.001979959484 pF | 0.00204669099 pF | 6.673e-05 | +3.37% | 2.18e-07 |  |
| cell/uftex__nand2_lvt/1.8V/T=25/B/capacitance | tt to ff | 0.002048823123 pF | 0.002113818631 pF | 6.5e-05 | +3.17% | 2.25e-07 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B/capacitance | tt to ff | 0.001998859549 pF | 0.002062296637 pF | 6.344e-05 | +3.17% | 2.2e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to ff | 0.4881819532 ns | 0.433346949 ns | -0.05484 | -11.2% | 0.000879 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/delay@s=0.5;c=0.02 | tt to ff | 0.4760533414 ns | 0.4215146751 ns | -0.05454 | -11.5% | 0.000857 |  |
| cell/uftex__nor2_svt/1.8V/T=25/B->Y/rise/delay@s=0.5;c=0.02 | tt to ff | 0.428085574 ns | 0.3756122115 ns | -0.05247 | -12.3% | 0.000771 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/A->Y/interpolation_error_of_bound | tt to ff | 0.4145664303 | 0.5885483925 | 0.174 | +42% | 0.00456 |  |
| cell/uftex__inv_svt/1.8V/T=25/A->Y/interpolation_error_of_bound | tt to ff | 0.4680140449 | 0.330582471 | -0.1374 | -29.4% | 0.00515 |  |
| cell/uftex__nor2_svt/1.8V/T=125/A->Y/interpolation_error_of_bound | tt to ff | 0.3644532387 | 0.4870110754 | 0.1226 | +33.6% | 0.00401 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/leakage@A&B | tt to ff | 103.4152763 nW | 534.6895743 nW | 431.3 | +417% | 0.00745 |  |
| cell/uftex__nand2_svt/1.8V/T=125/leakage@A&B | tt to ff | 103.4116452 nW | 534.572112 nW | 431.2 | +417% | 0.00745 |  |
| cell/uftex__inv_lvt/1.8V/T=125/leakage@A | tt to ff | 51.71742605 nW | 267.6365197 nW | 215.9 | +417% | 0.00372 |  |
| cell/uftex__nand2_svt/1.8V/T=-40/max_capacitance | tt to ff | 0.165442548 pF | 0.175705464 pF | 0.01026 | +6.2% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=125/max_capacitance | tt to ff | 0.165442548 pF | 0.175705464 pF | 0.01026 | +6.2% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=25/max_capacitance | tt to ff | 0.165442548 pF | 0.175705464 pF | 0.01026 | +6.2% | 1.16e-05 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/slew@s=0.1;c=0.02 | tt to ff | 0.3850171555 ns | 0.3434059714 ns | -0.04161 | -10.8% | 0.00135 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/slew@s=0.1;c=0.02 | tt to ff | 0.3850260093 ns | 0.3434162484 ns | -0.04161 | -10.8% | 0.00135 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/slew@s=0.02;c=0.02 | tt to ff | 0.3850304183 ns | 0.3434231332 ns | -0.04161 | -10.8% | 0.00135 |  |
| derate/uftex__nand2_lvt/fall_transition/k_temp | tt to ff | 0.00150374252 1/K | 0.00125563055 1/K | -0.0002481 | -16.5% | 6.77e-07 |  |
| derate/uftex__nand2_svt/fall_transition/k_temp | tt to ff | 0.00165280038 1/K | 0.00140773485 1/K | -0.0002451 | -14.8% | 7.44e-07 |  |
| derate/uftex__inv_lvt/cell_fall/k_temp | tt to ff | 0.000704103698 1/K | 0.000932977072 1/K | 0.0002289 | +32.5% | 3.17e-07 |  |
| device/pfet_01v8_hvt/ion/dion_dt | tt to ff | 0.1244280068 %/K | 0.007553430167 %/K | -0.1169 | -93.9% | 1.24e-09 |  |
| device/pfet_01v8/ion/dion_dt | tt to ff | 0.0978553265 %/K | 0.1058488275 %/K | 0.007994 | +8.17% | 9.79e-10 |  |
| device/nfet_01v8_lvt/ion/dion_dt | tt to ff | -0.1325977965 %/K | -0.1255677706 %/K | 0.00703 | +5.3% | 1.33e-09 |  |
| device/nfet_01v8/ss/dss_dt | tt to ff | 0.284108197 mV/dec/K | 0.2960249098 mV/dec/K | 0.01192 | +4.19% | 2.84e-09 |  |
| device/pfet_01v8/ss/dss_dt | tt to ff | 0.2866165124 mV/dec/K | 0.2931007289 mV/dec/K | 0.006484 | +2.26% | 2.87e-09 |  |
| device/nfet_01v8_lvt/ss/dss_dt | tt to ff | 0.3058534594 mV/dec/K | 0.3105884997 mV/dec/K | 0.004735 | +1.55% | 3.06e-09 |  |
| device/pfet_01v8_hvt/vth_cd/dvth_dt | tt to ff | -1.936240559 mV/K | -2.06164581 mV/K | -0.1254 | -6.48% | 1.94e-08 |  |
| device/pfet_01v8_hvt/vth_sd/dvth_dt | tt to ff | -2.008608494 mV/K | -2.120099367 mV/K | -0.1115 | -5.55% | 2.01e-08 |  |
| device/pfet_01v8/vth_cd/dvth_dt | tt to ff | -2.234820761 mV/K | -2.345757198 mV/K | -0.1109 | -4.96% | 2.23e-08 |  |
| device/nfet_g5v0d10v5/T=150/ijunction | tt to ff | 2.22316684e-10 A | 4.42320584e-10 A | 2.2e-10 | +99% | 2.22e-18 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ijunction | tt to ff | 8.31508848e-11 A | 1.87637325e-10 A | 1.045e-10 | +126% | 8.32e-19 |  |
| device/pfet_01v8/T=150/ijunction | tt to ff | 6.99514398e-11 A | 7.63215164e-11 A | 6.37e-12 | +9.11% | 7e-19 | extrapolated |
| device/pfet_01v8/T=150/ioff | tt to ff | 6.50293996e-08 A | 3.18433951e-07 A | 2.534e-07 | +390% | 6.5e-16 | extrapolated |
| device/pfet_01v8/T=125/ioff | tt to ff | 2.87186106e-08 A | 1.48722577e-07 A | 1.2e-07 | +418% | 2.87e-16 |  |
| device/pfet_01v8_hvt/T=150/ioff | tt to ff | 1.56087214e-10 A | 2.97573212e-09 A | 2.82e-09 | +1.81e+03% | 1.56e-18 | extrapolated |
| device/nfet_01v8_lvt/T=-55/ion | tt to ff | 0.000386114008 A | 0.000454985678 A | 6.887e-05 | +17.8% | 3.86e-12 | extrapolated |
| device/nfet_01v8_lvt/T=-40/ion | tt to ff | 0.000378623845 A | 0.000447084476 A | 6.846e-05 | +18.1% | 3.79e-12 |  |
| device/nfet_01v8/T=-55/ion | tt to ff | 0.000334825465 A | 0.000400943176 A | 6.612e-05 | +19.7% | 3.35e-12 | extrapolated |
| device/pfet_01v8/vth_cd/neff | tt to ff | 1.346461996e+15 cm^-3 | 7.073699087e+14 cm^-3 | check failed in run B | 2e+08 |  |
| device/pfet_01v8/vth_sd/neff | tt to ff | 1.401929157e+15 cm^-3 | 8.865710691e+14 cm^-3 | check failed in run B | 2e+08 |  |
| device/nfet_01v8/vth_cc/neff | tt to ff | 3.856747438e+19 cm^-3 | 6.14885789e+19 cm^-3 | 2.292e+19 | +59.4% | 3.86e+11 |  |
| device/nfet_01v8/vth_sd/neff | tt to ff | 1.223911704e+19 cm^-3 | 1.935394989e+19 cm^-3 | 7.115e+18 | +58.1% | 1.22e+11 |  |
| device/nfet_01v8/vth_le/neff | tt to ff | 1.066294337e+19 cm^-3 | 1.607534809e+19 cm^-3 | 5.412e+18 | +50.8% | 1.07e+11 |  |
| device/pfet_01v8/vth_le/residual | tt to ff | 8.232904946 mV | 10.41850211 mV | 2.186 | +26.5% | 1.56e-06 |  |
| device/pfet_01v8_hvt/vth_le/residual | tt to ff | 6.221110183 mV | 8.045814094 mV | 1.825 | +29.3% | 1.18e-06 |  |
| device/pfet_01v8_hvt/vth_cc/residual | tt to ff | 4.575669179 mV | 3.633369126 mV | -0.9423 | -20.6% | 8.69e-07 |  |
| device/nfet_01v8/T=150/ss | tt to ff | 120.226129 mV/dec | 125.2686 mV/dec | 5.042 | +4.19% | 1.2e-06 | extrapolated |
| device/nfet_01v8/T=125/ss | tt to ff | 113.117161 mV/dec | 117.861961 mV/dec | 4.745 | +4.19% | 1.13e-06 |  |
| device/nfet_01v8/T=25/ss | tt to ff | 84.7052406 mV/dec | 88.2584697 mV/dec | 3.553 | +4.19% | 8.47e-07 |  |
| device/pfet_01v8_hvt/T=150/vth_cd | tt to ff | 0.505744441 V | 0.415970267 V | -0.08977 | -17.8% | 5.06e-09 | extrapolated |
| device/pfet_01v8_hvt/T=150/vth_sd | tt to ff | 0.63012246 V | 0.542697935 V | -0.08742 | -13.9% | 6.3e-09 | extrapolated |
| device/pfet_01v8_hvt/T=125/vth_cd | tt to ff | 0.55414273 V | 0.467526214 V | -0.08662 | -15.6% | 5.54e-09 |  |
| gate/uftex__nand2_svt/1.8V/T=31/A->Y/fall/B/ngspice/delay@s=1.1;c=0.0269 | tt to ff | 0.456160877 ns | 0.373550797 ns | -0.08261 | -18.1% | 0.000123 |  |
| gate/uftex__nand2_svt/1.8V/T=31/A->Y/fall/B/solver/delay@s=1.1;c=0.0269 | tt to ff | 0.455860287 ns | 0.373250685 ns | -0.08261 | -18.1% | 0.000123 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/delay@s=0.0256;c=0.0589 | tt to ff | 0.71014857 ns | 0.62836262 ns | -0.08179 | -11.5% | 0.000192 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/slew@s=0.0256;c=0.0589 | tt to ff | 0.993290317 ns | 0.884259202 ns | -0.109 | -11% | 0.000526 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/slew@s=0.0256;c=0.0589 | tt to ff | 0.993489547 ns | 0.884581311 ns | -0.1089 | -11% | 0.000527 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/fall/B/ngspice/slew@s=0.0137;c=0.0556 | tt to ff | 0.338871684 ns | 0.282202112 ns | -0.05667 | -16.7% | 0.00018 |  |
| inversion/uftex__nor2_svt/B->Y/rise/solver/difference@0.9V | tt to ff | -5.972389169 ns | -2.233149951 ns | 3.739 | +62.6% | 0.00149 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/solver/difference@0.9V | tt to ff | -5.866998791 ns | -2.193993274 ns | 3.673 | +62.6% | 0.00147 |  |
| inversion/uftex__nor2_svt/B->Y/rise/ngspice/difference@0.9V | tt to ff | -5.89600681 ns | -2.22661425 ns | 3.669 | +62.2% | 0.00147 |  |
| inversion/uftex__inv_lvt/A->Y/fall/ngspice/root1 | tt to ff | 1.082220459 V | 1.212506104 V | 0.1303 | +12% | 1.08e-08 |  |
| inversion/uftex__inv_lvt/A->Y/fall/solver/root1 | tt to ff | 1.082977295 V | 1.212310791 V | 0.1293 | +11.9% | 1.08e-08 |  |
| inversion/uftex__nor2_lvt/A->Y/fall/solver/root1 | tt to ff | 1.019549561 V | 1.082366943 V | 0.06282 | +6.16% | 1.02e-08 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to ff | 0.025146485 V | 0.021154785 V | -0.003992 | -15.9% | 2.51e-10 |  |
| inversion/uftex__inv_lvt/A->Y/fall/root_error1 | tt to ff | 0.000756836 V | -0.000195313 V | -0.0009521 | -126% | 7.57e-12 |  |
| inversion/uftex__nor2_lvt/A->Y/fall/root_error1 | tt to ff | 0.000549317 V | 0.001123047 V | 0.0005737 | +104% | 5.49e-12 |  |
| inversion/uftex__nand2_lvt/A->Y/fall/ngspice/roots | tt to ff | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nand2_lvt/A->Y/fall/solver/roots | tt to ff | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/ngspice/roots | tt to ff | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to ff | -0.0766699965 ns | -0.0076083007 ns | 0.06906 | +90.1% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to ff | -0.0763823584 ns | -0.007591994 ns | 0.06879 | +90.1% | 0.0016 |  |
| inversion/uftex__nor2_svt/A->Y/rise/worst_difference | tt to ff | 0.0131567824 ns | -0.0024196455 ns | -0.01558 | -118% | 0.000276 |  |

## fs

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_fs.toml into build/ci_fs (value checks flagged). The corners are paired as tt with fs, tt_025C_1v80 with tt_025C_1v80. 2291 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 30 | 0 | 0 | 0 |
| cell_delay | 540 | 0 | 0 | 0 |
| cell_interpolation | 29 | 0 | 0 | 0 |
| cell_leakage | 60 | 0 | 0 | 0 |
| cell_max_capacitance | 18 | 0 | 0 | 0 |
| cell_slew | 517 | 0 | 0 | 0 |
| derate_k | 24 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 5 | 0 | 0 | 0 |
| device_dvth_dt | 20 | 0 | 0 | 0 |
| device_ijunction | 19 | 0 | 0 | 0 |
| device_ioff | 23 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 20 | 0 | 0 | 0 |
| device_residual | 20 | 0 | 0 | 0 |
| device_ss | 25 | 0 | 0 | 0 |
| device_vth | 100 | 0 | 0 | 0 |
| gate_delay | 40 | 0 | 0 | 0 |
| gate_slew | 40 | 0 | 0 | 0 |
| inversion_difference | 80 | 0 | 0 | 0 |
| inversion_root | 18 | 2 | 0 | 0 |
| inversion_root_error | 9 | 1 | 0 | 0 |
| inversion_roots | 2 | 0 | 0 | 0 |
| inversion_worst_difference | 20 | 0 | 0 | 1 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/uftex__nor2_svt/1.8V/T=-40/B/capacitance | tt to fs | 0.002060964185 pF | 0.00208674159 pF | 2.578e-05 | +1.25% | 2.27e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=25/B/capacitance | tt to fs | 0.002122768466 pF | 0.002147221548 pF | 2.445e-05 | +1.15% | 2.34e-07 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B/capacitance | tt to fs | 0.001998859549 pF | 0.002023307372 pF | 2.445e-05 | +1.22% | 2.2e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to fs | 0.4881819532 ns | 0.4140968538 ns | -0.07409 | -15.2% | 0.000879 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to fs | 0.4865798232 ns | 0.4132250128 ns | -0.07335 | -15.1% | 0.000876 |  |
| cell/uftex__nor2_svt/1.8V/T=25/B->Y/rise/delay@s=0.5;c=0.02 | tt to fs | 0.428085574 ns | 0.3634535968 ns | -0.06463 | -15.1% | 0.000771 |  |
| cell/uftex__nand2_lvt/1.8V/T=-40/A->Y/interpolation_error_of_bound | tt to fs | 0.4982860482 | 0.3438482713 | -0.1544 | -31% | 0.00548 |  |
| cell/uftex__nor2_svt/1.8V/T=125/A->Y/interpolation_error_of_bound | tt to fs | 0.3644532387 | 0.486504392 | 0.1221 | +33.5% | 0.00401 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/B->Y/interpolation_error_of_bound | tt to fs | 0.3739725088 | 0.480379356 | 0.1064 | +28.5% | 0.00411 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/leakage@A&B | tt to fs | 103.4152763 nW | 326.9754784 nW | 223.6 | +216% | 0.00745 |  |
| cell/uftex__nand2_svt/1.8V/T=125/leakage@A&B | tt to fs | 103.4116452 nW | 326.9350035 nW | 223.5 | +216% | 0.00745 |  |
| cell/uftex__inv_lvt/1.8V/T=125/leakage@A | tt to fs | 51.71742605 nW | 163.5922505 nW | 111.9 | +216% | 0.00372 |  |
| cell/uftex__inv_lvt/1.8V/T=-40/max_capacitance | tt to fs | 0.168299192 pF | 0.193843017 pF | 0.02554 | +15.2% | 1.18e-05 |  |
| cell/uftex__inv_lvt/1.8V/T=125/max_capacitance | tt to fs | 0.168299192 pF | 0.193843017 pF | 0.02554 | +15.2% | 1.18e-05 |  |
| cell/uftex__inv_lvt/1.8V/T=25/max_capacitance | tt to fs | 0.168299192 pF | 0.193843017 pF | 0.02554 | +15.2% | 1.18e-05 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/A->Y/rise/slew@s=0.1;c=0.02 | tt to fs | 0.382820401 ns | 0.3270399253 ns | -0.05578 | -14.6% | 0.00134 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/slew@s=0.1;c=0.02 | tt to fs | 0.3850260093 ns | 0.3292578501 ns | -0.05577 | -14.5% | 0.00135 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/slew@s=0.02;c=0.02 | tt to fs | 0.3850304183 ns | 0.3292659113 ns | -0.05576 | -14.5% | 0.00135 |  |
| derate/uftex__nor2_svt/rise_transition/k_temp | tt to fs | -0.000475890109 1/K | -8.94712114e-05 1/K | 0.0003864 | +81.2% | 2.14e-07 |  |
| derate/uftex__nand2_lvt/rise_transition/k_temp | tt to fs | -1.80653321e-05 1/K | 0.000353617586 1/K | 0.0003717 | +2.06e+03% | 1.1e-07 |  |
| derate/uftex__nand2_svt/rise_transition/k_temp | tt to fs | 2.03194727e-05 1/K | 0.000374502954 1/K | 0.0003542 | +1.74e+03% | 1.1e-07 |  |
| device/pfet_01v8_hvt/ion/dion_dt | tt to fs | 0.1244280068 %/K | 0.07741980216 %/K | -0.04701 | -37.8% | 1.24e-09 |  |
| device/pfet_01v8/ion/dion_dt | tt to fs | 0.0978553265 %/K | 0.07099047058 %/K | -0.02686 | -27.5% | 9.79e-10 |  |
| device/nfet_g5v0d10v5/ion/dion_dt | tt to fs | -0.1488138073 %/K | -0.1517874621 %/K | -0.002974 | -2% | 1.49e-09 |  |
| device/nfet_g5v0d10v5/ss/dss_dt | tt to fs | 0.4735736166 mV/dec/K | 0.4735405515 mV/dec/K | -3.307e-05 | -0.00698% | 4.74e-09 |  |
| device/pfet_01v8/ss/dss_dt | tt to fs | 0.2866165124 mV/dec/K | 0.2866038757 mV/dec/K | -1.264e-05 | -0.00441% | 2.87e-09 |  |
| device/pfet_01v8_hvt/ss/dss_dt | tt to fs | 0.2600002728 mV/dec/K | 0.259995372 mV/dec/K | -4.901e-06 | -0.00188% | 2.6e-09 |  |
| device/pfet_01v8/vth_le/dvth_dt | tt to fs | -2.04044269 mV/K | -1.873218525 mV/K | 0.1672 | +8.2% | 2.04e-08 |  |
| device/pfet_01v8_hvt/vth_le/dvth_dt | tt to fs | -1.86689951 mV/K | -1.733446307 mV/K | 0.1335 | +7.15% | 1.87e-08 |  |
| device/nfet_01v8_lvt/vth_le/dvth_dt | tt to fs | -0.5028021452 mV/K | -0.5224934729 mV/K | -0.01969 | -3.92% | 5.03e-09 |  |
| device/nfet_g5v0d10v5/T=150/ijunction | tt to fs | 2.22316684e-10 A | 8.54122361e-11 A | -1.369e-10 | -61.6% | 2.22e-18 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ijunction | tt to fs | 8.31508848e-11 A | 2.15193491e-11 A | -6.163e-11 | -74.1% | 8.32e-19 |  |
| device/pfet_01v8/T=150/ijunction | tt to fs | 6.99514398e-11 A | 7.17669698e-11 A | 1.816e-12 | +2.6% | 7e-19 | extrapolated |
| device/nfet_01v8/T=-40/ioff | tt to fs | 2.83353544e-16 A | below_floor A | not a number | | 2.83e-24 |  |
| device/nfet_01v8/T=-55/ioff | tt to fs | 4.27840379e-17 A | below_floor A | not a number | | 4.28e-25 | extrapolated |
| device/pfet_01v8/T=150/ioff | tt to fs | 6.50293996e-08 A | 1.95971053e-07 A | 1.309e-07 | +201% | 6.5e-16 | extrapolated |
| device/nfet_01v8_lvt/T=-55/ion | tt to fs | 0.000386114008 A | 0.000349470749 A | -3.664e-05 | -9.49% | 3.86e-12 | extrapolated |
| device/nfet_01v8_lvt/T=-40/ion | tt to fs | 0.000378623845 A | 0.000342577219 A | -3.605e-05 | -9.52% | 3.79e-12 |  |
| device/nfet_01v8/T=-55/ion | tt to fs | 0.000334825465 A | 0.000300779422 A | -3.405e-05 | -10.2% | 3.35e-12 | extrapolated |
| device/nfet_01v8_lvt/vth_cc/neff | tt to fs | 7.125811485e+19 cm^-3 | 6.616801127e+19 cm^-3 | -5.09e+18 | -7.14% | 7.13e+11 |  |
| device/nfet_01v8_lvt/vth_sd/neff | tt to fs | 4.467612674e+19 cm^-3 | 4.123166296e+19 cm^-3 | -3.444e+18 | -7.71% | 4.47e+11 |  |
| device/nfet_01v8_lvt/vth_le/neff | tt to fs | 3.116656342e+19 cm^-3 | 2.780154654e+19 cm^-3 | -3.365e+18 | -10.8% | 3.12e+11 |  |
| device/pfet_01v8/vth_le/residual | tt to fs | 8.232904946 mV | 9.55690336 mV | 1.324 | +16.1% | 1.56e-06 |  |
| device/pfet_01v8_hvt/vth_le/residual | tt to fs | 6.221110183 mV | 6.898833153 mV | 0.6777 | +10.9% | 1.18e-06 |  |
| device/pfet_01v8/vth_cc/residual | tt to fs | 5.182962924 mV | 4.865581483 mV | -0.3174 | -6.12% | 9.85e-07 |  |
| device/pfet_01v8/T=-55/ss | tt to fs | 62.672678 mV/dec | 62.6780371 mV/dec | 0.005359 | +0.00855% | 6.27e-07 | extrapolated |
| device/pfet_01v8/T=-40/ss | tt to fs | 66.9416592 mV/dec | 66.9449118 mV/dec | 0.003253 | +0.00486% | 6.69e-07 |  |
| device/nfet_g5v0d10v5/T=125/ss | tt to fs | 188.502408 mV/dec | 188.499439 mV/dec | -0.002969 | -0.00158% | 1.89e-06 |  |
| device/nfet_g5v0d10v5/T=150/vth_cd | tt to fs | 0.329435744 V | 0.463466931 V | 0.134 | +40.7% | 3.29e-09 | extrapolated |
| device/nfet_g5v0d10v5/T=125/vth_cd | tt to fs | 0.355340754 V | 0.48863081 V | 0.1333 | +37.5% | 3.55e-09 |  |
| device/nfet_g5v0d10v5/T=25/vth_cd | tt to fs | 0.458382531 V | 0.590441763 V | 0.1321 | +28.8% | 4.58e-09 |  |
| gate/uftex__nor2_lvt/1.8V/T=31/B->Y/rise/!A/ngspice/delay@s=1.1;c=0.0165 | tt to fs | 0.531515109 ns | 0.427464611 ns | -0.1041 | -19.6% | 0.000144 |  |
| gate/uftex__nor2_lvt/1.8V/T=31/B->Y/rise/!A/solver/delay@s=1.1;c=0.0165 | tt to fs | 0.531357564 ns | 0.427307892 ns | -0.104 | -19.6% | 0.000143 |  |
| gate/uftex__nand2_svt/1.8V/T=31/A->Y/fall/B/solver/delay@s=1.1;c=0.0269 | tt to fs | 0.455860287 ns | 0.55189809 ns | 0.09604 | +21.1% | 0.000123 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/slew@s=0.0256;c=0.0589 | tt to fs | 0.993290317 ns | 0.87422632 ns | -0.1191 | -12% | 0.000526 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/slew@s=0.0256;c=0.0589 | tt to fs | 0.993489547 ns | 0.874600525 ns | -0.1189 | -12% | 0.000527 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/fall/B/solver/slew@s=0.0137;c=0.0556 | tt to fs | 0.338907963 ns | 0.379956615 ns | 0.04105 | +12.1% | 0.00018 |  |
| inversion/uftex__nor2_svt/B->Y/rise/solver/difference@0.9V | tt to fs | -5.972389169 ns | -1.277740945 ns | 4.695 | +78.6% | 0.00149 |  |
| inversion/uftex__nor2_svt/B->Y/rise/ngspice/difference@0.9V | tt to fs | -5.89600681 ns | -1.271938831 ns | 4.624 | +78.4% | 0.00147 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/solver/difference@0.9V | tt to fs | -5.866998791 ns | -1.25385325 ns | 4.613 | +78.6% | 0.00147 |  |
| inversion/uftex__nor2_lvt/A->Y/fall/ngspice/root1 | tt to fs | 1.019000244 V | 1.124798584 V | 0.1058 | +10.4% | 1.02e-08 |  |
| inversion/uftex__nor2_lvt/A->Y/fall/solver/root1 | tt to fs | 1.019549561 V | 1.125189209 V | 0.1056 | +10.4% | 1.02e-08 |  |
| inversion/uftex__nand2_lvt/A->Y/fall/ngspice/root1 | tt to fs | 0.937701416 V | 1.043231201 V | 0.1055 | +11.3% | 9.38e-09 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/root_error1 | tt to fs | 0.0151245117 V | 0.0196167 V | 0.004492 | +29.7% | 1.51e-10 |  |
| inversion/uftex__inv_lvt/A->Y/fall/root_error1 | tt to fs | 0.000756836 V | 0.000268554 V | -0.0004883 | -64.5% | 7.57e-12 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to fs | 0.025146485 V | 0.024914551 V | -0.0002319 | -0.922% | 2.51e-10 |  |
| inversion/uftex__nor2_lvt/B->Y/fall/ngspice/roots | tt to fs | 0 | 1 | 1 |  | 0 |  |
| inversion/uftex__nor2_lvt/B->Y/fall/solver/roots | tt to fs | 0 | 1 | 1 |  | 0 |  |
| inversion/uftex__nand2_svt/B->Y/fall/worst_difference | tt to fs | -0.0207061295 ns | -0.082746803 ns | check failed in run B | 0.000435 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to fs | -0.0766699965 ns | -0.0057722627 ns | 0.0709 | +92.5% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to fs | -0.0763823584 ns | -0.0058021132 ns | 0.07058 | +92.4% | 0.0016 |  |
| inversion/uftex__nand2_svt/B->Y/fall/worst_difference | tt to fs | -0.0207061295 ns | -0.082746803 ns | -0.06204 | -300% | 0.000435 |  |

## gmin

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_gmin.toml into build/ci_gmin (value checks flagged). The corners are paired as tt with tt, tt_025C_1v80 with tt_025C_1v80. 2291 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 16 | 0 | 0 | 0 |
| cell_delay | 138 | 0 | 0 | 0 |
| cell_interpolation | 3 | 0 | 0 | 0 |
| cell_leakage | 92 | 0 | 0 | 0 |
| cell_max_capacitance | 1 | 0 | 0 | 0 |
| cell_slew | 72 | 0 | 0 | 0 |
| derate_k | 3 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 4 | 0 | 0 | 0 |
| device_dvth_dt | 5 | 0 | 0 | 0 |
| device_ijunction | 21 | 0 | 0 | 0 |
| device_ioff | 21 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 6 | 0 | 0 | 0 |
| device_residual | 4 | 0 | 0 | 0 |
| device_ss | 20 | 0 | 0 | 0 |
| device_vth | 20 | 0 | 0 | 0 |
| gate_delay | 5 | 0 | 0 | 0 |
| gate_slew | 4 | 0 | 0 | 0 |
| inversion_difference | 19 | 0 | 0 | 0 |
| inversion_root | 9 | 0 | 0 | 0 |
| inversion_root_error | 6 | 0 | 0 | 0 |
| inversion_worst_difference | 6 | 0 | 0 | 2 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/A/capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.008117017863 pF | 0.008106800664 pF | -1.022e-05 | -0.126% | 8.93e-07 |  |
| cell/sky130_fd_sc_hd__a21oi_1/1.8V/T=25/A2/capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.001981402641 pF | 0.001974042775 pF | -7.36e-06 | -0.371% | 2.18e-07 |  |
| cell/uftex__nand2_lvt/1.8V/T=25/B/capacitance | tt to tt | 0.002048823123 pF | 0.002042851085 pF | -5.972e-06 | -0.291% | 2.25e-07 |  |
| cell/sky130_fd_sc_hd__nand3_1/1.8V/T=25/C->Y/fall/delay@s=0.5;c=0.001 | tt_025C_1v80 to tt_025C_1v80 | 0.07904740915 ns | 0.07682720193 ns | -0.00222 | -2.81% | 0.000142 |  |
| cell/sky130_fd_sc_hd__a21oi_1/1.8V/T=25/A1->Y/rise/delay@s=0.5;c=0.001 | tt_025C_1v80 to tt_025C_1v80 | 0.1957768596 ns | 0.1938169169 ns | -0.00196 | -1% | 0.000352 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.001 | tt to tt | 0.195859521 ns | 0.1941400913 ns | -0.001719 | -0.878% | 0.000353 |  |
| cell/uftex__nand2_lvt/1.8V/T=-40/B->Y/interpolation_error_of_bound | tt to tt | 0.3934770788 | 0.499378791 | 0.1059 | +26.9% | 0.00433 |  |
| cell/sky130_fd_sc_hd__nand3_1/1.8V/T=25/C->Y/interpolation_error_of_bound | tt_025C_1v80 to tt_025C_1v80 | 0.4098412342 | 0.3973739844 | -0.01247 | -3.04% | 0.00451 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/A->Y/interpolation_error_of_bound | tt_025C_1v80 to tt_025C_1v80 | 0.3607483984 | 0.3661051813 | 0.005357 | +1.48% | 0.00397 |  |
| cell/sky130_fd_sc_hd__clkinv_8/1.8V/T=25/leakage@A | tt_025C_1v80 to tt_025C_1v80 | 0.0715727852 nW | 3.920691479 nW | 3.849 | +5.38e+03% | 5.15e-06 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/leakage@A&!B | tt_025C_1v80 to tt_025C_1v80 | 0.03239105234 nW | 3.02047773 nW | 2.988 | +9.23e+03% | 2.33e-06 |  |
| cell/sky130_fd_sc_hd__clkinv_8/1.8V/T=25/leakage@!A | tt_025C_1v80 to tt_025C_1v80 | 0.02649981953 nW | 2.592579351 nW | 2.566 | +9.68e+03% | 1.91e-06 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/max_capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.0686440924 pF | 0.0687070267 pF | 6.293e-05 | +0.0917% | 4.81e-06 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/A1->Y/rise/slew@s=0.5;c=0.001 | tt_025C_1v80 to tt_025C_1v80 | 0.1559755157 ns | 0.1538493468 ns | -0.002126 | -1.36% | 0.000546 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/A0->Y/rise/slew@s=0.5;c=0.001 | tt_025C_1v80 to tt_025C_1v80 | 0.1559782484 ns | 0.1538560385 ns | -0.002122 | -1.36% | 0.000546 |  |
| cell/sky130_fd_sc_hd__nand3_1/1.8V/T=25/C->Y/fall/slew@s=0.5;c=0.001 | tt_025C_1v80 to tt_025C_1v80 | 0.06893289199 ns | 0.07065544447 ns | 0.001723 | +2.5% | 0.000241 |  |
| derate/uftex__nor2_lvt/cell_rise/k_temp | tt to tt | -0.00149896143 1/K | -0.0014633947 1/K | 3.557e-05 | +2.37% | 6.75e-07 |  |
| derate/uftex__nor2_svt/cell_rise/k_temp | tt to tt | -0.00150960818 1/K | -0.00147475672 1/K | 3.485e-05 | +2.31% | 6.79e-07 |  |
| derate/uftex__nand2_svt/cell_fall/k_temp | tt to tt | 0.000828958168 1/K | 0.000842466364 1/K | 1.351e-05 | +1.63% | 3.73e-07 |  |
| device/pfet_01v8_hvt/ion/dion_dt | tt to tt | 0.1244280068 %/K | 0.1244278384 %/K | -1.684e-07 | -0.000135% | 1.24e-09 |  |
| device/nfet_g5v0d10v5/ion/dion_dt | tt to tt | -0.1488138073 %/K | -0.1488136924 %/K | 1.149e-07 | +7.72e-05% | 1.49e-09 |  |
| device/pfet_01v8/ion/dion_dt | tt to tt | 0.0978553265 %/K | 0.09785523434 %/K | -9.216e-08 | -9.42e-05% | 9.79e-10 |  |
| device/pfet_01v8_hvt/ss/dss_dt | tt to tt | 0.2600002728 mV/dec/K | 0.2599872297 mV/dec/K | -1.304e-05 | -0.00502% | 2.6e-09 |  |
| device/pfet_01v8/ss/dss_dt | tt to tt | 0.2866165124 mV/dec/K | 0.2866214093 mV/dec/K | 4.897e-06 | +0.00171% | 2.87e-09 |  |
| device/nfet_01v8/ss/dss_dt | tt to tt | 0.284108197 mV/dec/K | 0.2841033088 mV/dec/K | -4.888e-06 | -0.00172% | 2.84e-09 |  |
| device/pfet_01v8_hvt/vth_cc/dvth_dt | tt to tt | -1.92594431 mV/K | -1.925954767 mV/K | -1.046e-05 | -0.000543% | 1.93e-08 |  |
| device/pfet_01v8/vth_cc/dvth_dt | tt to tt | -2.140434116 mV/K | -2.140423737 mV/K | 1.038e-05 | +0.000485% | 2.14e-08 |  |
| device/nfet_01v8/vth_cc/dvth_dt | tt to tt | -0.4660813694 mV/K | -0.4660858143 mV/K | -4.445e-06 | -0.000954% | 4.66e-09 |  |
| device/nfet_g5v0d10v5/T=150/ijunction | tt to tt | 2.22316684e-10 A | 2.22316665e-10 A | -1.9e-17 | -8.55e-06% | 2.22e-18 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ijunction | tt to tt | 8.31508848e-11 A | 8.31508749e-11 A | -9.9e-18 | -1.19e-05% | 8.32e-19 |  |
| device/pfet_01v8_hvt/T=150/ijunction | tt to tt | 7.6385143e-11 A | 7.63851332e-11 A | -9.8e-18 | -1.28e-05% | 7.64e-19 | extrapolated |
| device/pfet_01v8/T=150/ioff | tt to tt | 6.50293996e-08 A | 6.50293945e-08 A | -5.1e-15 | -7.84e-06% | 6.5e-16 | extrapolated |
| device/pfet_01v8/T=125/ioff | tt to tt | 2.87186106e-08 A | 2.87186083e-08 A | -2.3e-15 | -8.01e-06% | 2.87e-16 |  |
| device/pfet_01v8/T=25/ioff | tt to tt | 2.78876001e-10 A | 2.78875969e-10 A | -3.2e-17 | -1.15e-05% | 2.79e-18 |  |
| device/nfet_g5v0d10v5/T=125/ion | tt to tt | 0.000548640452 A | 0.000548640943 A | 4.91e-10 | +8.95e-05% | 5.49e-12 |  |
| device/nfet_g5v0d10v5/T=150/ion | tt to tt | 0.000525341713 A | 0.000525342204 A | 4.91e-10 | +9.35e-05% | 5.25e-12 | extrapolated |
| device/nfet_g5v0d10v5/T=25/ion | tt to tt | 0.000645233801 A | 0.000645234291 A | 4.9e-10 | +7.59e-05% | 6.45e-12 |  |
| device/nfet_01v8/vth_cc/neff | tt to tt | 3.856747438e+19 cm^-3 | 3.856647973e+19 cm^-3 | -9.946e+14 | -0.00258% | 3.86e+11 |  |
| device/nfet_01v8_lvt/vth_cc/neff | tt to tt | 7.125811485e+19 cm^-3 | 7.125827809e+19 cm^-3 | 1.632e+14 | +0.000229% | 7.13e+11 |  |
| device/nfet_01v8_lvt/vth_sd/neff | tt to tt | 4.467612674e+19 cm^-3 | 4.467612839e+19 cm^-3 | 1.65e+12 | +3.69e-06% | 4.47e+11 |  |
| device/pfet_01v8_hvt/vth_cc/residual | tt to tt | 4.575669179 mV | 4.57507285 mV | -0.0005963 | -0.013% | 8.69e-07 |  |
| device/pfet_01v8/vth_cc/residual | tt to tt | 5.182962924 mV | 5.182409169 mV | -0.0005538 | -0.0107% | 9.85e-07 |  |
| device/nfet_01v8/vth_cc/residual | tt to tt | 6.98939821 mV | 6.989273733 mV | -0.0001245 | -0.00178% | 1.33e-06 |  |
| device/pfet_01v8/T=25/ss | tt to tt | 85.5415926 mV/dec | 85.5484687 mV/dec | 0.006876 | +0.00804% | 8.55e-07 |  |
| device/pfet_01v8/T=125/ss | tt to tt | 114.229403 mV/dec | 114.235942 mV/dec | 0.006539 | +0.00572% | 1.14e-06 |  |
| device/pfet_01v8/T=-40/ss | tt to tt | 66.9416592 mV/dec | 66.9472644 mV/dec | 0.005605 | +0.00837% | 6.69e-07 |  |
| device/pfet_01v8/T=125/vth_cc | tt to tt | 0.526534162 V | 0.526541009 V | 6.847e-06 | +0.0013% | 5.27e-09 |  |
| device/pfet_01v8/T=25/vth_cc | tt to tt | 0.739391533 V | 0.739398114 V | 6.581e-06 | +0.00089% | 7.39e-09 |  |
| device/pfet_01v8_hvt/T=25/vth_cc | tt to tt | 0.863518346 V | 0.86352339 V | 5.044e-06 | +0.000584% | 8.64e-09 |  |
| gate/uftex__nand2_svt/1.8V/T=31/B->Y/fall/A/ngspice/delay@s=0.168;c=0.00306 | tt to tt | 0.0795379553 ns | 0.0788824236 ns | -0.0006555 | -0.824% | 2.15e-05 |  |
| gate/uftex__nand2_svt/1.8V/T=31/B->Y/fall/A/solver/delay@s=0.168;c=0.00306 | tt to tt | 0.0804756937 ns | 0.0811258403 ns | 0.0006501 | +0.808% | 2.17e-05 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/B->Y/fall/A/solver/delay@s=0.313;c=0.00632 | tt to tt | 0.0880286903 ns | 0.0885779545 ns | 0.0005493 | +0.624% | 2.38e-05 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/B->Y/fall/A/solver/slew@s=0.313;c=0.00632 | tt to tt | 0.0856208414 ns | 0.0852102225 ns | -0.0004106 | -0.48% | 4.54e-05 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/B->Y/fall/A/ngspice/slew@s=0.313;c=0.00632 | tt to tt | 0.0857969737 ns | 0.0861901245 ns | 0.0003932 | +0.458% | 4.55e-05 |  |
| gate/uftex__nand2_svt/1.8V/T=31/B->Y/fall/A/ngspice/slew@s=0.168;c=0.00306 | tt to tt | 0.0500252074 ns | 0.0504112376 ns | 0.000386 | +0.772% | 2.65e-05 |  |
| inversion/uftex__nor2_svt/B->Y/rise/ngspice/difference@0.9V | tt to tt | -5.89600681 ns | -5.823947536 ns | 0.07206 | +1.22% | 0.00147 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/ngspice/difference@0.9V | tt to tt | -5.790328795 ns | -5.718323333 ns | 0.07201 | +1.24% | 0.00145 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/solver/difference@0.9V | tt to tt | -5.866998791 ns | -5.87223166 ns | -0.005233 | -0.0892% | 0.00147 |  |
| inversion/uftex__nand2_svt/B->Y/fall/solver/root1 | tt to tt | 1.109844971 V | 1.101263428 V | -0.008582 | -0.773% | 1.11e-08 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/ngspice/root1 | tt to tt | 0.9203430176 V | 0.9159118652 V | -0.004431 | -0.481% | 9.2e-09 |  |
| inversion/uftex__nand2_svt/B->Y/fall/ngspice/root1 | tt to tt | 1.084698486 V | 1.082037354 V | -0.002661 | -0.245% | 1.08e-08 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to tt | 0.025146485 V | 0.019226074 V | -0.00592 | -23.5% | 2.51e-10 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/root_error1 | tt to tt | 0.0151245117 V | 0.0190917969 V | 0.003967 | +26.2% | 1.51e-10 |  |
| inversion/uftex__inv_svt/A->Y/fall/root_error1 | tt to tt | 0.000292969 V | 0.000280762 V | -1.221e-05 | -4.17% | 2.93e-12 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to tt | -0.0766699965 ns | -0.1539083261 ns | check failed in run B | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to tt | -0.0763823584 ns | -0.1536009754 ns | check failed in run B | 0.0016 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to tt | -0.0766699965 ns | -0.1539083261 ns | -0.07724 | -101% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to tt | -0.0763823584 ns | -0.1536009754 ns | -0.07722 | -101% | 0.0016 |  |
| inversion/uftex__nand2_svt/B->Y/fall/worst_difference | tt to tt | -0.0207061295 ns | -0.0222023414 ns | -0.001496 | -7.23% | 0.000435 |  |

## models

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_models.toml into build/ci_models (value checks flagged). The corners are paired as tt with tt, tt_025C_1v80 with tt_025C_1v80. 2288 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 43 | 0 | 0 | 0 |
| cell_delay | 772 | 0 | 0 | 0 |
| cell_interpolation | 38 | 0 | 0 | 0 |
| cell_leakage | 67 | 0 | 0 | 0 |
| cell_max_capacitance | 24 | 0 | 0 | 0 |
| cell_slew | 774 | 0 | 0 | 0 |
| derate_k | 24 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 4 | 0 | 0 | 0 |
| device_dvth_dt | 19 | 0 | 0 | 0 |
| device_ijunction | 19 | 0 | 0 | 0 |
| device_ioff | 22 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 19 | 0 | 0 | 0 |
| device_residual | 18 | 0 | 0 | 0 |
| device_ss | 20 | 0 | 0 | 0 |
| device_vth | 97 | 0 | 0 | 0 |
| gate_delay | 40 | 0 | 0 | 0 |
| gate_slew | 40 | 0 | 0 | 0 |
| inversion_difference | 80 | 0 | 0 | 0 |
| inversion_root | 16 | 0 | 2 | 0 |
| inversion_root_error | 8 | 0 | 1 | 0 |
| inversion_roots | 2 | 0 | 0 | 0 |
| inversion_worst_difference | 18 | 0 | 0 | 0 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/sky130_fd_sc_hd__clkinv_8/1.8V/T=25/A/capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.0179806667 pF | 0.0194297147 pF | 0.001449 | +8.06% | 1.98e-06 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/B/capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.008225726299 pF | 0.008715191726 pF | 0.0004895 | +5.95% | 9.05e-07 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/A/capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.008117017863 pF | 0.008605684037 pF | 0.0004887 | +6.02% | 8.93e-07 |  |
| cell/sky130_fd_sc_hd__nand3_1/1.8V/T=25/A->Y/fall/delay@s=0.5;c=0.02 | tt_025C_1v80 to tt_025C_1v80 | 0.325869026 ns | 0.2841726849 ns | -0.0417 | -12.8% | 0.000587 |  |
| cell/sky130_fd_sc_hd__nand3_1/1.8V/T=25/B->Y/fall/delay@s=0.5;c=0.02 | tt_025C_1v80 to tt_025C_1v80 | 0.3156539363 ns | 0.2793234008 ns | -0.03633 | -11.5% | 0.000568 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/A1->Y/fall/delay@s=0.5;c=0.02 | tt_025C_1v80 to tt_025C_1v80 | 0.2894734023 ns | 0.255423281 ns | -0.03405 | -11.8% | 0.000521 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/A->Y/interpolation_error_of_bound | tt_025C_1v80 to tt_025C_1v80 | 0.3607483984 | 0.4901214695 | 0.1294 | +35.9% | 0.00397 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/B->Y/interpolation_error_of_bound | tt_025C_1v80 to tt_025C_1v80 | 0.4101735455 | 0.5389358814 | 0.1288 | +31.4% | 0.00451 |  |
| cell/uftex__nor2_svt/1.8V/T=125/A->Y/interpolation_error_of_bound | tt to tt | 0.3644532387 | 0.484475347 | 0.12 | +32.9% | 0.00401 |  |
| cell/uftex__nor2_lvt/1.8V/T=125/leakage@!A&!B | tt to tt | 0.7099876312 nW | 1.316961602 nW | 0.607 | +85.5% | 5.11e-05 |  |
| cell/uftex__inv_lvt/1.8V/T=125/leakage@!A | tt to tt | 0.3549944932 nW | 0.6584824455 nW | 0.3035 | +85.5% | 2.56e-05 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/leakage@!A&B | tt to tt | 0.3549921607 nW | 0.6584758828 nW | 0.3035 | +85.5% | 2.56e-05 |  |
| cell/sky130_fd_sc_hd__clkinv_8/1.8V/T=25/max_capacitance | tt_025C_1v80 to tt_025C_1v80 | 1.69417602 pF | 1.86408812 pF | 0.1699 | +10% | 0.000119 |  |
| cell/sky130_fd_sc_hd__inv_2/1.8V/T=25/max_capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.282304326 pF | 0.320833954 pF | 0.03853 | +13.6% | 1.98e-05 |  |
| cell/sky130_fd_sc_hd__nor2_4/1.8V/T=25/max_capacitance | tt_025C_1v80 to tt_025C_1v80 | 0.281161375 pF | 0.314692707 pF | 0.03353 | +11.9% | 1.97e-05 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/S->Y/rise/slew@s=0.02;c=0.02 | tt_025C_1v80 to tt_025C_1v80 | 0.4573747498 ns | 0.4097735603 ns | -0.0476 | -10.4% | 0.0016 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/S->Y/rise/slew@s=0.1;c=0.02 | tt_025C_1v80 to tt_025C_1v80 | 0.4576806677 ns | 0.4102224305 ns | -0.04746 | -10.4% | 0.0016 |  |
| cell/sky130_fd_sc_hd__mux2i_1/1.8V/T=25/A1->Y/rise/slew@s=0.1;c=0.02 | tt_025C_1v80 to tt_025C_1v80 | 0.4689410836 ns | 0.4219130571 ns | -0.04703 | -10% | 0.00164 |  |
| derate/uftex__inv_lvt/cell_fall/k_temp | tt to tt | 0.000704103698 1/K | 0.00084463637 1/K | 0.0001405 | +20% | 3.17e-07 |  |
| derate/uftex__nor2_lvt/cell_fall/k_temp | tt to tt | 0.000783422318 1/K | 0.000902478697 1/K | 0.0001191 | +15.2% | 3.53e-07 |  |
| derate/uftex__nor2_lvt/fall_transition/k_temp | tt to tt | 0.00134557828 1/K | 0.00126065673 1/K | -8.492e-05 | -6.31% | 6.06e-07 |  |
| device/nfet_01v8_lvt/ion/dion_dt | tt to tt | -0.1325977965 %/K | -0.1423452018 %/K | -0.009747 | -7.35% | 1.33e-09 |  |
| device/nfet_01v8/ion/dion_dt | tt to tt | -0.1377682248 %/K | -0.1472094186 %/K | -0.009441 | -6.85% | 1.38e-09 |  |
| device/pfet_01v8_hvt/ion/dion_dt | tt to tt | 0.1244280068 %/K | 0.1282861588 %/K | 0.003858 | +3.1% | 1.24e-09 |  |
| device/nfet_01v8_lvt/ss/dss_dt | tt to tt | 0.3058534594 mV/dec/K | 0.325455003 mV/dec/K | 0.0196 | +6.41% | 3.06e-09 |  |
| device/pfet_01v8_hvt/ss/dss_dt | tt to tt | 0.2600002728 mV/dec/K | 0.2681788194 mV/dec/K | 0.008179 | +3.15% | 2.6e-09 |  |
| device/nfet_01v8/ss/dss_dt | tt to tt | 0.284108197 mV/dec/K | 0.2762189875 mV/dec/K | -0.007889 | -2.78% | 2.84e-09 |  |
| device/pfet_01v8_hvt/vth_cd/dvth_dt | tt to tt | -1.936240559 mV/K | -1.731828911 mV/K | 0.2044 | +10.6% | 1.94e-08 |  |
| device/pfet_01v8_hvt/vth_sd/dvth_dt | tt to tt | -2.008608494 mV/K | -1.832624388 mV/K | 0.176 | +8.76% | 2.01e-08 |  |
| device/pfet_01v8/vth_le/dvth_dt | tt to tt | -2.04044269 mV/K | -1.865624875 mV/K | 0.1748 | +8.57% | 2.04e-08 |  |
| device/pfet_01v8_hvt/T=-55/ijunction | tt to tt | 1.4990783e-12 A | 7.85067315e-13 A | -7.14e-13 | -47.6% | 1.5e-20 | extrapolated |
| device/pfet_01v8_hvt/T=-40/ijunction | tt to tt | 1.49907831e-12 A | 7.85067331e-13 A | -7.14e-13 | -47.6% | 1.5e-20 |  |
| device/pfet_01v8_hvt/T=25/ijunction | tt to tt | 1.49976638e-12 A | 7.85755716e-13 A | -7.14e-13 | -47.6% | 1.5e-20 |  |
| device/nfet_01v8_lvt/T=150/ioff | tt to tt | 4.23112793e-10 A | 7.79623679e-10 A | 3.565e-10 | +84.3% | 4.23e-18 | extrapolated |
| device/pfet_01v8_hvt/T=150/ioff | tt to tt | 1.56087214e-10 A | 3.45113511e-10 A | 1.89e-10 | +121% | 1.56e-18 | extrapolated |
| device/nfet_01v8_lvt/T=125/ioff | tt to tt | 1.85606594e-10 A | 3.5405365e-10 A | 1.684e-10 | +90.8% | 1.86e-18 |  |
| device/nfet_01v8/T=-55/ion | tt to tt | 0.000334825465 A | 0.000381739171 A | 4.691e-05 | +14% | 3.35e-12 | extrapolated |
| device/nfet_01v8/T=-40/ion | tt to tt | 0.000326934505 A | 0.000372458406 A | 4.552e-05 | +13.9% | 3.27e-12 |  |
| device/nfet_01v8/T=25/ion | tt to tt | 0.00029615287 A | 0.000335683713 A | 3.953e-05 | +13.3% | 2.96e-12 |  |
| device/nfet_01v8_lvt/vth_sd/neff | tt to tt | 4.467612674e+19 cm^-3 | 7.3068633e+19 cm^-3 | 2.839e+19 | +63.6% | 4.47e+11 |  |
| device/nfet_01v8_lvt/vth_cc/neff | tt to tt | 7.125811485e+19 cm^-3 | 9.518483976e+19 cm^-3 | 2.393e+19 | +33.6% | 7.13e+11 |  |
| device/nfet_01v8_lvt/vth_le/neff | tt to tt | 3.116656342e+19 cm^-3 | 5.180370327e+19 cm^-3 | 2.064e+19 | +66.2% | 3.12e+11 |  |
| device/pfet_01v8_hvt/vth_le/residual | tt to tt | 6.221110183 mV | 3.77290268 mV | -2.448 | -39.4% | 1.18e-06 |  |
| device/pfet_01v8/vth_le/residual | tt to tt | 8.232904946 mV | 9.704131447 mV | 1.471 | +17.9% | 1.56e-06 |  |
| device/pfet_01v8_hvt/vth_cc/residual | tt to tt | 4.575669179 mV | 3.67356848 mV | -0.9021 | -19.7% | 8.69e-07 |  |
| device/nfet_01v8_lvt/T=150/ss | tt to tt | 129.424474 mV/dec | 137.719196 mV/dec | 8.295 | +6.41% | 1.29e-06 | extrapolated |
| device/nfet_01v8_lvt/T=125/ss | tt to tt | 121.771162 mV/dec | 129.574716 mV/dec | 7.804 | +6.41% | 1.22e-06 |  |
| device/nfet_01v8_lvt/T=25/ss | tt to tt | 91.1847482 mV/dec | 97.0280027 mV/dec | 5.843 | +6.41% | 9.12e-07 |  |
| device/pfet_01v8/T=150/vth_le | tt to tt | 0.525167007 V | 0.572449761 V | 0.04728 | +9% | 5.25e-09 | extrapolated |
| device/pfet_01v8/T=125/vth_le | tt to tt | 0.569863339 V | 0.611532112 V | 0.04167 | +7.31% | 5.7e-09 |  |
| device/nfet_01v8_lvt/T=150/vth_cd | tt to tt | 0.3961535 V | 0.363874842 V | -0.03228 | -8.15% | 3.96e-09 | extrapolated |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/delay@s=0.0256;c=0.0589 | tt to tt | 0.71014857 ns | 0.645164947 ns | -0.06498 | -9.15% | 0.000192 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/delay@s=0.0256;c=0.0589 | tt to tt | 0.709837803 ns | 0.645016675 ns | -0.06482 | -9.13% | 0.000192 |  |
| gate/uftex__nand2_svt/1.8V/T=31/A->Y/fall/B/ngspice/delay@s=1.1;c=0.0269 | tt to tt | 0.456160877 ns | 0.398739889 ns | -0.05742 | -12.6% | 0.000123 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/slew@s=0.0256;c=0.0589 | tt to tt | 0.993489547 ns | 0.894036433 ns | -0.09945 | -10% | 0.000527 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/slew@s=0.0256;c=0.0589 | tt to tt | 0.993290317 ns | 0.893932316 ns | -0.09936 | -10% | 0.000526 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/fall/B/ngspice/slew@s=0.0137;c=0.0556 | tt to tt | 0.338871684 ns | 0.298068628 ns | -0.0408 | -12% | 0.00018 |  |
| inversion/uftex__nand2_svt/B->Y/fall/solver/difference@0.9V | tt to tt | -0.2688288874 ns | -0.2028390474 ns | 0.06599 | +24.5% | 6.72e-05 |  |
| inversion/uftex__nand2_svt/B->Y/fall/ngspice/difference@0.9V | tt to tt | -0.2481227579 ns | -0.1866050132 ns | 0.06152 | +24.8% | 6.2e-05 |  |
| inversion/uftex__nand2_svt/A->Y/fall/ngspice/difference@0.9V | tt to tt | -0.2393812041 ns | -0.1810592631 ns | 0.05832 | +24.4% | 5.98e-05 |  |
| inversion/uftex__inv_lvt/A->Y/fall/solver/root1 | tt to tt | 1.082977295 V | 0.9754821777 V | -0.1075 | -9.93% | 1.08e-08 |  |
| inversion/uftex__inv_lvt/A->Y/fall/ngspice/root1 | tt to tt | 1.082220459 V | 0.9750183105 V | -0.1072 | -9.91% | 1.08e-08 |  |
| inversion/uftex__nor2_lvt/A->Y/fall/solver/root1 | tt to tt | 1.019549561 V | 0.9436096191 V | -0.07594 | -7.45% | 1.02e-08 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to tt | 0.025146485 V | 0.021972656 V | -0.003174 | -12.6% | 2.51e-10 |  |
| inversion/uftex__inv_lvt/A->Y/fall/root_error1 | tt to tt | 0.000756836 V | 0.0004638672 V | -0.000293 | -38.7% | 7.57e-12 |  |
| inversion/uftex__inv_svt/A->Y/fall/root_error1 | tt to tt | 0.000292969 V | 1.2207e-05 V | -0.0002808 | -95.8% | 2.93e-12 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/ngspice/roots | tt to tt | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/solver/roots | tt to tt | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nand2_svt/B->Y/fall/worst_difference | tt to tt | -0.0207061295 ns | -0.0162340342 ns | 0.004472 | +21.6% | 0.000435 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to tt | -0.0766699965 ns | -0.0743550132 ns | 0.002315 | +3.02% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to tt | -0.0763823584 ns | -0.0741087099 ns | 0.002274 | +2.98% | 0.0016 |  |

## reltol

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_reltol.toml into build/ci_reltol (value checks flagged). The corners are paired as tt with tt, tt_025C_1v80 with tt_025C_1v80. 2291 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| device_neff | 1 | 0 | 0 | 0 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| device/pfet_01v8_hvt/vth_cc/neff | tt to tt | 8.082179655e+15 cm^-3 | 8.082179395e+15 cm^-3 | -2.6e+08 | -3.22e-06% | 2e+08 |  |

## sf

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_sf.toml into build/ci_sf (value checks flagged). The corners are paired as tt with sf, tt_025C_1v80 with tt_025C_1v80. 2285 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 30 | 0 | 0 | 0 |
| cell_delay | 540 | 0 | 0 | 0 |
| cell_interpolation | 30 | 0 | 0 | 0 |
| cell_leakage | 60 | 0 | 0 | 0 |
| cell_max_capacitance | 18 | 0 | 0 | 0 |
| cell_slew | 524 | 0 | 0 | 0 |
| derate_k | 24 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 5 | 0 | 0 | 0 |
| device_dvth_dt | 20 | 0 | 0 | 0 |
| device_ijunction | 20 | 0 | 0 | 0 |
| device_ioff | 23 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 20 | 0 | 0 | 0 |
| device_residual | 20 | 0 | 0 | 0 |
| device_ss | 25 | 0 | 0 | 0 |
| device_vth | 100 | 0 | 0 | 0 |
| gate_delay | 40 | 0 | 0 | 0 |
| gate_slew | 40 | 0 | 0 | 0 |
| inversion_difference | 80 | 0 | 0 | 0 |
| inversion_root | 14 | 0 | 4 | 0 |
| inversion_root_error | 7 | 0 | 2 | 0 |
| inversion_roots | 4 | 0 | 0 | 0 |
| inversion_worst_difference | 20 | 0 | 0 | 4 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/uftex__nor2_svt/1.8V/T=-40/B/capacitance | tt to sf | 0.002060964185 pF | 0.002036063305 pF | -2.49e-05 | -1.21% | 2.27e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=25/B/capacitance | tt to sf | 0.002122768466 pF | 0.002098811528 pF | -2.396e-05 | -1.13% | 2.34e-07 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B/capacitance | tt to sf | 0.001998859549 pF | 0.001975297856 pF | -2.356e-05 | -1.18% | 2.2e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to sf | 0.4881819532 ns | 0.5821520161 ns | 0.09397 | +19.2% | 0.000879 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to sf | 0.4865798232 ns | 0.5799737393 ns | 0.09339 | +19.2% | 0.000876 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/delay@s=0.5;c=0.02 | tt to sf | 0.4760533414 ns | 0.5564677063 ns | 0.08041 | +16.9% | 0.000857 |  |
| cell/uftex__inv_lvt/1.8V/T=25/A->Y/interpolation_error_of_bound | tt to sf | 0.4476425002 | 0.9279908177 | 0.4803 | +107% | 0.00492 |  |
| cell/uftex__nand2_lvt/1.8V/T=-40/A->Y/interpolation_error_of_bound | tt to sf | 0.4982860482 | 0.9181458652 | 0.4199 | +84.3% | 0.00548 |  |
| cell/uftex__nor2_lvt/1.8V/T=25/A->Y/interpolation_error_of_bound | tt to sf | 0.4243995789 | 0.7987550982 | 0.3744 | +88.2% | 0.00467 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/leakage@A&B | tt to sf | 103.4152763 nW | 30.12719976 nW | -73.29 | -70.9% | 0.00745 |  |
| cell/uftex__nand2_svt/1.8V/T=125/leakage@A&B | tt to sf | 103.4116452 nW | 30.12689442 nW | -73.28 | -70.9% | 0.00745 |  |
| cell/uftex__inv_lvt/1.8V/T=125/leakage@A | tt to sf | 51.71742605 nW | 15.06447545 nW | -36.65 | -70.9% | 0.00372 |  |
| cell/uftex__nand2_lvt/1.8V/T=-40/max_capacitance | tt to sf | 0.166884545 pF | 0.139522858 pF | -0.02736 | -16.4% | 1.17e-05 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/max_capacitance | tt to sf | 0.166884545 pF | 0.139522858 pF | -0.02736 | -16.4% | 1.17e-05 |  |
| cell/uftex__nand2_lvt/1.8V/T=25/max_capacitance | tt to sf | 0.166884545 pF | 0.139522858 pF | -0.02736 | -16.4% | 1.17e-05 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/slew@s=0.02;c=0.02 | tt to sf | 0.3850224956 ns | 0.467972277 ns | 0.08295 | +21.5% | 0.00135 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B->Y/rise/slew@s=0.1;c=0.02 | tt to sf | 0.3828046909 ns | 0.4657449008 ns | 0.08294 | +21.7% | 0.00134 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/slew@s=0.02;c=0.02 | tt to sf | 0.3850304183 ns | 0.4679702599 ns | 0.08294 | +21.5% | 0.00135 |  |
| derate/uftex__nor2_lvt/rise_transition/k_temp | tt to sf | -0.000429467949 1/K | -0.001022602 1/K | -0.0005931 | -138% | 1.93e-07 |  |
| derate/uftex__nor2_svt/rise_transition/k_temp | tt to sf | -0.000475890109 1/K | -0.000992713139 1/K | -0.0005168 | -109% | 2.14e-07 |  |
| derate/uftex__nand2_svt/rise_transition/k_temp | tt to sf | 2.03194727e-05 1/K | -0.000495644604 1/K | -0.000516 | -2.54e+03% | 1.1e-07 |  |
| device/pfet_01v8_hvt/ion/dion_dt | tt to sf | 0.1244280068 %/K | 0.1763034726 %/K | 0.05188 | +41.7% | 1.24e-09 |  |
| device/pfet_01v8/ion/dion_dt | tt to sf | 0.0978553265 %/K | 0.1309909056 %/K | 0.03314 | +33.9% | 9.79e-10 |  |
| device/nfet_01v8/ion/dion_dt | tt to sf | -0.1377682248 %/K | -0.134661405 %/K | 0.003107 | +2.26% | 1.38e-09 |  |
| device/pfet_01v8/ss/dss_dt | tt to sf | 0.2866165124 mV/dec/K | 0.2866298905 mV/dec/K | 1.338e-05 | +0.00467% | 2.87e-09 |  |
| device/nfet_g5v0d10v5/ss/dss_dt | tt to sf | 0.4735736166 mV/dec/K | 0.4735801884 mV/dec/K | 6.572e-06 | +0.00139% | 4.74e-09 |  |
| device/pfet_01v8_hvt/ss/dss_dt | tt to sf | 0.2600002728 mV/dec/K | 0.2600015744 mV/dec/K | 1.302e-06 | +0.000501% | 2.6e-09 |  |
| device/pfet_01v8/vth_le/dvth_dt | tt to sf | -2.04044269 mV/K | -2.16386237 mV/K | -0.1234 | -6.05% | 2.04e-08 |  |
| device/pfet_01v8_hvt/vth_le/dvth_dt | tt to sf | -1.86689951 mV/K | -1.949303018 mV/K | -0.0824 | -4.41% | 1.87e-08 |  |
| device/nfet_g5v0d10v5/vth_cd/dvth_dt | tt to sf | -1.012379864 mV/K | -1.039671181 mV/K | -0.02729 | -2.7% | 1.01e-08 |  |
| device/nfet_01v8_lvt/T=-40/ijunction | tt to sf | below_floor A | 8.76931438e-17 A | not a number | | 0 |  |
| device/nfet_g5v0d10v5/T=150/ijunction | tt to sf | 2.22316684e-10 A | 8.63800088e-10 A | 6.415e-10 | +289% | 2.22e-18 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ijunction | tt to sf | 8.31508848e-11 A | 3.99603474e-10 A | 3.165e-10 | +381% | 8.32e-19 |  |
| device/pfet_01v8/T=150/ioff | tt to sf | 6.50293996e-08 A | 2.08180308e-08 A | -4.421e-08 | -68% | 6.5e-16 | extrapolated |
| device/pfet_01v8/T=125/ioff | tt to sf | 2.87186106e-08 A | 8.35451499e-09 A | -2.036e-08 | -70.9% | 2.87e-16 |  |
| device/nfet_g5v0d10v5/T=150/ioff | tt to sf | 1.4959264e-09 A | 7.0122829e-09 A | 5.516e-09 | +369% | 1.5e-17 | extrapolated |
| device/nfet_01v8_lvt/T=-55/ion | tt to sf | 0.000386114008 A | 0.000422669919 A | 3.656e-05 | +9.47% | 3.86e-12 | extrapolated |
| device/nfet_01v8_lvt/T=-40/ion | tt to sf | 0.000378623845 A | 0.000414599737 A | 3.598e-05 | +9.5% | 3.79e-12 |  |
| device/nfet_01v8/T=-55/ion | tt to sf | 0.000334825465 A | 0.000369100271 A | 3.427e-05 | +10.2% | 3.35e-12 | extrapolated |
| device/nfet_01v8_lvt/vth_cc/neff | tt to sf | 7.125811485e+19 cm^-3 | 7.693572984e+19 cm^-3 | 5.678e+18 | +7.97% | 7.13e+11 |  |
| device/nfet_01v8_lvt/vth_le/neff | tt to sf | 3.116656342e+19 cm^-3 | 3.484996915e+19 cm^-3 | 3.683e+18 | +11.8% | 3.12e+11 |  |
| device/nfet_01v8_lvt/vth_sd/neff | tt to sf | 4.467612674e+19 cm^-3 | 4.808741472e+19 cm^-3 | 3.411e+18 | +7.64% | 4.47e+11 |  |
| device/pfet_01v8/vth_le/residual | tt to sf | 8.232904946 mV | 6.995988218 mV | -1.237 | -15% | 1.56e-06 |  |
| device/nfet_g5v0d10v5/vth_cd/residual | tt to sf | 3.038083977 mV | 2.303351676 mV | -0.7347 | -24.2% | 5.77e-07 |  |
| device/pfet_01v8_hvt/vth_le/residual | tt to sf | 6.221110183 mV | 5.715777441 mV | -0.5053 | -8.12% | 1.18e-06 |  |
| device/pfet_01v8/T=-55/ss | tt to sf | 62.672678 mV/dec | 62.6676007 mV/dec | -0.005077 | -0.0081% | 6.27e-07 | extrapolated |
| device/nfet_g5v0d10v5/T=-55/ss | tt to sf | 103.25999 mV/dec | 103.264038 mV/dec | 0.004048 | +0.00392% | 1.03e-06 | extrapolated |
| device/pfet_01v8/T=-40/ss | tt to sf | 66.9416592 mV/dec | 66.9385692 mV/dec | -0.00309 | -0.00462% | 6.69e-07 |  |
| device/nfet_g5v0d10v5/T=150/vth_cd | tt to sf | 0.329435744 V | 0.190959675 V | -0.1385 | -42% | 3.29e-09 | extrapolated |
| device/nfet_g5v0d10v5/T=125/vth_cd | tt to sf | 0.355340754 V | 0.218984913 V | -0.1364 | -38.4% | 3.55e-09 |  |
| device/nfet_g5v0d10v5/T=25/vth_cd | tt to sf | 0.458382531 V | 0.325779994 V | -0.1326 | -28.9% | 4.58e-09 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/delay@s=0.0256;c=0.0589 | tt to sf | 0.71014857 ns | 0.841812876 ns | 0.1317 | +18.5% | 0.000192 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/delay@s=0.0256;c=0.0589 | tt to sf | 0.709837803 ns | 0.841367076 ns | 0.1315 | +18.5% | 0.000192 |  |
| gate/uftex__nor2_lvt/1.8V/T=31/B->Y/rise/!A/solver/delay@s=1.1;c=0.0165 | tt to sf | 0.531357564 ns | 0.647061219 ns | 0.1157 | +21.8% | 0.000143 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/slew@s=0.0256;c=0.0589 | tt to sf | 0.993489547 ns | 1.16242171 ns | 0.1689 | +17% | 0.000527 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/slew@s=0.0256;c=0.0589 | tt to sf | 0.993290317 ns | 1.16213022 ns | 0.1688 | +17% | 0.000526 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/fall/B/ngspice/slew@s=0.0137;c=0.0556 | tt to sf | 0.338871684 ns | 0.306267978 ns | -0.0326 | -9.62% | 0.00018 |  |
| inversion/uftex__nor2_svt/B->Y/rise/solver/difference@0.9V | tt to sf | -5.972389169 ns | -44.42913605 ns | -38.46 | -644% | 0.00149 |  |
| inversion/uftex__nor2_svt/B->Y/rise/ngspice/difference@0.9V | tt to sf | -5.89600681 ns | -43.73846658 ns | -37.84 | -642% | 0.00147 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/solver/difference@0.9V | tt to sf | -5.866998791 ns | -43.67234627 ns | -37.81 | -644% | 0.00147 |  |
| inversion/uftex__inv_lvt/A->Y/fall/ngspice/root1 | tt to sf | 1.082220459 V | 0.9697692871 V | -0.1125 | -10.4% | 1.08e-08 |  |
| inversion/uftex__inv_lvt/A->Y/fall/solver/root1 | tt to sf | 1.082977295 V | 0.9705505371 V | -0.1124 | -10.4% | 1.08e-08 |  |
| inversion/uftex__nor2_lvt/A->Y/fall/ngspice/root1 | tt to sf | 1.019000244 V | 0.9278503418 V | -0.09115 | -8.95% | 1.02e-08 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to sf | 0.025146485 V | 0.023583985 V | -0.001563 | -6.21% | 2.51e-10 |  |
| inversion/uftex__inv_svt/A->Y/fall/root_error1 | tt to sf | 0.000292969 V | 0.000695801 V | 0.0004028 | +137% | 2.93e-12 |  |
| inversion/uftex__nor2_svt/B->Y/fall/root_error1 | tt to sf | 8.5449e-05 V | 0.0004760742 V | 0.0003906 | +457% | 8.54e-13 |  |
| inversion/uftex__nand2_lvt/A->Y/fall/ngspice/roots | tt to sf | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nand2_lvt/A->Y/fall/solver/roots | tt to sf | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/ngspice/roots | tt to sf | 1 | 0 | -1 | -100% | 1e-08 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to sf | -0.0766699965 ns | -0.6953252201 ns | check failed in run B | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to sf | -0.0763823584 ns | -0.6906694639 ns | check failed in run B | 0.0016 |  |
| inversion/uftex__nor2_svt/A->Y/rise/worst_difference | tt to sf | 0.0131567824 ns | 0.152756314 ns | check failed in run B | 0.000276 |  |
| inversion/uftex__nor2_lvt/A->Y/rise/worst_difference | tt to sf | 0.0128380079 ns | 0.1483346997 ns | check failed in run B | 0.00027 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to sf | -0.0766699965 ns | -0.6953252201 ns | -0.6187 | -807% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to sf | -0.0763823584 ns | -0.6906694639 ns | -0.6143 | -804% | 0.0016 |  |
| inversion/uftex__nor2_svt/A->Y/rise/worst_difference | tt to sf | 0.0131567824 ns | 0.152756314 ns | 0.1396 | +1.06e+03% | 0.000276 |  |

## ss

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_ss.toml into build/ci_ss (value checks flagged). The corners are paired as tt with ss, tt_025C_1v80 with tt_025C_1v80. 2291 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 30 | 0 | 0 | 0 |
| cell_delay | 540 | 0 | 0 | 0 |
| cell_interpolation | 29 | 0 | 0 | 0 |
| cell_leakage | 60 | 0 | 0 | 0 |
| cell_max_capacitance | 18 | 0 | 0 | 0 |
| cell_slew | 534 | 0 | 0 | 0 |
| derate_k | 24 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 5 | 0 | 0 | 0 |
| device_dvth_dt | 20 | 0 | 0 | 0 |
| device_ijunction | 21 | 0 | 0 | 0 |
| device_ioff | 23 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 20 | 0 | 0 | 0 |
| device_residual | 20 | 0 | 0 | 0 |
| device_ss | 25 | 0 | 0 | 0 |
| device_vth | 100 | 0 | 0 | 0 |
| gate_delay | 40 | 0 | 0 | 0 |
| gate_slew | 40 | 0 | 0 | 0 |
| inversion_difference | 80 | 0 | 0 | 0 |
| inversion_root | 18 | 2 | 0 | 0 |
| inversion_root_error | 8 | 1 | 0 | 0 |
| inversion_roots | 2 | 0 | 0 | 0 |
| inversion_worst_difference | 20 | 0 | 0 | 2 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/uftex__nand2_lvt/1.8V/T=25/B/capacitance | tt to ss | 0.002048823123 pF | 0.001983629841 pF | -6.519e-05 | -3.18% | 2.25e-07 |  |
| cell/uftex__nand2_lvt/1.8V/T=-40/B/capacitance | tt to ss | 0.001979959484 pF | 0.001914766506 pF | -6.519e-05 | -3.29% | 2.18e-07 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B/capacitance | tt to ss | 0.001998859549 pF | 0.001936745459 pF | -6.211e-05 | -3.11% | 2.2e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to ss | 0.4881819532 ns | 0.5611096272 ns | 0.07293 | +14.9% | 0.000879 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to ss | 0.4865798232 ns | 0.5583921325 ns | 0.07181 | +14.8% | 0.000876 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/delay@s=0.5;c=0.02 | tt to ss | 0.4760533414 ns | 0.5465309602 ns | 0.07048 | +14.8% | 0.000857 |  |
| cell/uftex__nor2_svt/1.8V/T=125/A->Y/interpolation_error_of_bound | tt to ss | 0.3644532387 | 0.4862122136 | 0.1218 | +33.4% | 0.00401 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/A->Y/interpolation_error_of_bound | tt to ss | 0.3807343924 | 0.4765925811 | 0.09586 | +25.2% | 0.00419 |  |
| cell/uftex__inv_svt/1.8V/T=25/A->Y/interpolation_error_of_bound | tt to ss | 0.4680140449 | 0.3731464326 | -0.09487 | -20.3% | 0.00515 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/leakage@A&B | tt to ss | 103.4152763 nW | 24.28593104 nW | -79.13 | -76.5% | 0.00745 |  |
| cell/uftex__nand2_svt/1.8V/T=125/leakage@A&B | tt to ss | 103.4116452 nW | 24.28574736 nW | -79.13 | -76.5% | 0.00745 |  |
| cell/uftex__inv_lvt/1.8V/T=125/leakage@A | tt to ss | 51.71742605 nW | 12.14354005 nW | -39.57 | -76.5% | 0.00372 |  |
| cell/uftex__nand2_svt/1.8V/T=-40/max_capacitance | tt to ss | 0.165442548 pF | 0.138740291 pF | -0.0267 | -16.1% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=125/max_capacitance | tt to ss | 0.165442548 pF | 0.138740291 pF | -0.0267 | -16.1% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=25/max_capacitance | tt to ss | 0.165442548 pF | 0.138740291 pF | -0.0267 | -16.1% | 1.16e-05 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/slew@s=0.02;c=0.02 | tt to ss | 0.3850224956 ns | 0.4500452043 ns | 0.06502 | +16.9% | 0.00135 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/slew@s=0.1;c=0.02 | tt to ss | 0.3850171555 ns | 0.4500324229 ns | 0.06502 | +16.9% | 0.00135 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/A->Y/rise/slew@s=0.02;c=0.02 | tt to ss | 0.3850304183 ns | 0.4500395855 ns | 0.06501 | +16.9% | 0.00135 |  |
| derate/uftex__nand2_lvt/fall_transition/k_temp | tt to ss | 0.00150374252 1/K | 0.00179830257 1/K | 0.0002946 | +19.6% | 6.77e-07 |  |
| derate/uftex__nand2_svt/fall_transition/k_temp | tt to ss | 0.00165280038 1/K | 0.00191525128 1/K | 0.0002625 | +15.9% | 7.44e-07 |  |
| derate/uftex__inv_lvt/cell_fall/k_temp | tt to ss | 0.000704103698 1/K | 0.000491317924 1/K | -0.0002128 | -30.2% | 3.17e-07 |  |
| device/pfet_01v8_hvt/ion/dion_dt | tt to ss | 0.1244280068 %/K | 0.1347776262 %/K | 0.01035 | +8.32% | 1.24e-09 |  |
| device/pfet_01v8/ion/dion_dt | tt to ss | 0.0978553265 %/K | 0.1075341297 %/K | 0.009679 | +9.89% | 9.79e-10 |  |
| device/nfet_01v8_lvt/ion/dion_dt | tt to ss | -0.1325977965 %/K | -0.140178859 %/K | -0.007581 | -5.72% | 1.33e-09 |  |
| device/pfet_01v8/ss/dss_dt | tt to ss | 0.2866165124 mV/dec/K | 0.2812853619 mV/dec/K | -0.005331 | -1.86% | 2.87e-09 |  |
| device/nfet_01v8_lvt/ss/dss_dt | tt to ss | 0.3058534594 mV/dec/K | 0.3007679062 mV/dec/K | -0.005086 | -1.66% | 3.06e-09 |  |
| device/nfet_01v8/ss/dss_dt | tt to ss | 0.284108197 mV/dec/K | 0.2796630797 mV/dec/K | -0.004445 | -1.56% | 2.84e-09 |  |
| device/pfet_01v8_hvt/vth_cd/dvth_dt | tt to ss | -1.936240559 mV/K | -1.824703906 mV/K | 0.1115 | +5.76% | 1.94e-08 |  |
| device/pfet_01v8_hvt/vth_sd/dvth_dt | tt to ss | -2.008608494 mV/K | -1.909177309 mV/K | 0.09943 | +4.95% | 2.01e-08 |  |
| device/pfet_01v8_hvt/vth_cc/dvth_dt | tt to ss | -1.92594431 mV/K | -1.83211588 mV/K | 0.09383 | +4.87% | 1.93e-08 |  |
| device/nfet_g5v0d10v5/T=150/ijunction | tt to ss | 2.22316684e-10 A | 1.25714371e-10 A | -9.66e-11 | -43.5% | 2.22e-18 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ijunction | tt to ss | 8.31508848e-11 A | 3.92378903e-11 A | -4.391e-11 | -52.8% | 8.32e-19 |  |
| device/pfet_01v8/T=150/ijunction | tt to ss | 6.99514398e-11 A | 6.86890516e-11 A | -1.262e-12 | -1.8% | 7e-19 | extrapolated |
| device/nfet_01v8/T=-55/ioff | tt to ss | 4.27840379e-17 A | below_floor A | not a number | | 4.28e-25 | extrapolated |
| device/pfet_01v8/T=150/ioff | tt to ss | 6.50293996e-08 A | 1.68305962e-08 A | -4.82e-08 | -74.1% | 6.5e-16 | extrapolated |
| device/pfet_01v8/T=125/ioff | tt to ss | 2.87186106e-08 A | 6.73223741e-09 A | -2.199e-08 | -76.6% | 2.87e-16 |  |
| device/nfet_01v8_lvt/T=-55/ion | tt to ss | 0.000386114008 A | 0.000323570607 A | -6.254e-05 | -16.2% | 3.86e-12 | extrapolated |
| device/nfet_01v8_lvt/T=-40/ion | tt to ss | 0.000378623845 A | 0.000316588421 A | -6.204e-05 | -16.4% | 3.79e-12 |  |
| device/nfet_01v8_lvt/T=25/ion | tt to ss | 0.00034686701 A | 0.000287825084 A | -5.904e-05 | -17% | 3.47e-12 |  |
| device/nfet_01v8/vth_cc/neff | tt to ss | 3.856747438e+19 cm^-3 | 3.015365203e+19 cm^-3 | -8.414e+18 | -21.8% | 3.86e+11 |  |
| device/nfet_01v8_lvt/vth_cc/neff | tt to ss | 7.125811485e+19 cm^-3 | 6.595885714e+19 cm^-3 | -5.299e+18 | -7.44% | 7.13e+11 |  |
| device/nfet_01v8_lvt/vth_sd/neff | tt to ss | 4.467612674e+19 cm^-3 | 4.189351469e+19 cm^-3 | -2.783e+18 | -6.23% | 4.47e+11 |  |
| device/pfet_01v8/vth_le/residual | tt to ss | 8.232904946 mV | 6.749610318 mV | -1.483 | -18% | 1.56e-06 |  |
| device/pfet_01v8_hvt/vth_le/residual | tt to ss | 6.221110183 mV | 5.192342368 mV | -1.029 | -16.5% | 1.18e-06 |  |
| device/pfet_01v8_hvt/vth_cc/residual | tt to ss | 4.575669179 mV | 5.027179498 mV | 0.4515 | +9.87% | 8.69e-07 |  |
| device/pfet_01v8/T=150/ss | tt to ss | 121.438203 mV/dec | 119.194403 mV/dec | -2.244 | -1.85% | 1.21e-06 | extrapolated |
| device/nfet_01v8_lvt/T=150/ss | tt to ss | 129.424474 mV/dec | 127.272631 mV/dec | -2.152 | -1.66% | 1.29e-06 | extrapolated |
| device/pfet_01v8/T=125/ss | tt to ss | 114.229403 mV/dec | 112.118074 mV/dec | -2.111 | -1.85% | 1.14e-06 |  |
| device/pfet_01v8_hvt/T=150/vth_cd | tt to ss | 0.505744441 V | 0.588584619 V | 0.08284 | +16.4% | 5.06e-09 | extrapolated |
| device/pfet_01v8_hvt/T=150/vth_sd | tt to ss | 0.63012246 V | 0.710620451 V | 0.0805 | +12.8% | 6.3e-09 | extrapolated |
| device/pfet_01v8_hvt/T=125/vth_cd | tt to ss | 0.55414273 V | 0.634200304 V | 0.08006 | +14.4% | 5.54e-09 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/delay@s=0.0256;c=0.0589 | tt to ss | 0.71014857 ns | 0.839699843 ns | 0.1296 | +18.2% | 0.000192 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/delay@s=0.0256;c=0.0589 | tt to ss | 0.709837803 ns | 0.839295328 ns | 0.1295 | +18.2% | 0.000192 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/rise/B/solver/delay@s=1.1;c=0.0269 | tt to ss | 0.522526039 ns | 0.601853931 ns | 0.07933 | +15.2% | 0.000141 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/slew@s=0.0256;c=0.0589 | tt to ss | 0.993489547 ns | 1.1571848 ns | 0.1637 | +16.5% | 0.000527 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/slew@s=0.0256;c=0.0589 | tt to ss | 0.993290317 ns | 1.15684742 ns | 0.1636 | +16.5% | 0.000526 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/fall/B/solver/slew@s=0.0137;c=0.0556 | tt to ss | 0.338907963 ns | 0.413199309 ns | 0.07429 | +21.9% | 0.00018 |  |
| inversion/uftex__nor2_svt/B->Y/rise/solver/difference@0.9V | tt to ss | -5.972389169 ns | -15.99479476 ns | -10.02 | -168% | 0.00149 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/solver/difference@0.9V | tt to ss | -5.866998791 ns | -15.69253103 ns | -9.826 | -167% | 0.00147 |  |
| inversion/uftex__nor2_svt/B->Y/rise/ngspice/difference@0.9V | tt to ss | -5.89600681 ns | -15.6796969 ns | -9.784 | -166% | 0.00147 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/solver/root1 | tt to ss | 0.9354675293 V | 0.9870788574 V | 0.05161 | +5.52% | 9.35e-09 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/ngspice/root1 | tt to ss | 0.9203430176 V | 0.9707580566 V | 0.05042 | +5.48% | 9.2e-09 |  |
| inversion/uftex__nand2_lvt/A->Y/fall/ngspice/root1 | tt to ss | 0.937701416 V | 0.9871765137 V | 0.04948 | +5.28% | 9.38e-09 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/root_error1 | tt to ss | 0.0151245117 V | 0.0163208008 V | 0.001196 | +7.91% | 1.51e-10 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to ss | 0.025146485 V | 0.02545166 V | 0.0003052 | +1.21% | 2.51e-10 |  |
| inversion/uftex__nand2_svt/A->Y/fall/root_error1 | tt to ss | 0.000292969 V | 0.000512695 V | 0.0002197 | +75% | 2.93e-12 |  |
| inversion/uftex__nor2_lvt/B->Y/fall/ngspice/roots | tt to ss | 0 | 1 | 1 |  | 0 |  |
| inversion/uftex__nor2_lvt/B->Y/fall/solver/roots | tt to ss | 0 | 1 | 1 |  | 0 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to ss | -0.0766699965 ns | -0.3161086417 ns | check failed in run B | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to ss | -0.0763823584 ns | -0.3150978584 ns | check failed in run B | 0.0016 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to ss | -0.0766699965 ns | -0.3161086417 ns | -0.2394 | -312% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to ss | -0.0763823584 ns | -0.3150978584 ns | -0.2387 | -313% | 0.0016 |  |
| inversion/uftex__nor2_svt/A->Y/rise/worst_difference | tt to ss | 0.0131567824 ns | 0.0526077734 ns | 0.03945 | +300% | 0.000276 |  |

## tnom

Run A is make on config/ci.toml into build/ci (value checks flagged). Run B is make on config/variants/ci_tnom.toml into build/ci_tnom (value checks flagged). The corners are paired as tt with tt, tt_025C_1v80 with tt_025C_1v80. 2291 figures are in both runs.

The count of changes of each figure kind is given in the following table.

| Kind | Moved | Added | Removed | Flagged |
|---|---|---|---|---|
| cell_capacitance | 43 | 0 | 0 | 0 |
| cell_delay | 677 | 0 | 0 | 0 |
| cell_interpolation | 35 | 0 | 0 | 0 |
| cell_leakage | 92 | 0 | 0 | 0 |
| cell_max_capacitance | 24 | 0 | 0 | 0 |
| cell_slew | 442 | 0 | 0 | 0 |
| derate_k | 24 | 0 | 0 | 0 |
| device_dion_dt | 5 | 0 | 0 | 0 |
| device_dss_dt | 5 | 0 | 0 | 0 |
| device_dvth_dt | 20 | 0 | 0 | 20 |
| device_ijunction | 25 | 0 | 0 | 0 |
| device_ioff | 25 | 0 | 0 | 0 |
| device_ion | 25 | 0 | 0 | 0 |
| device_neff | 20 | 0 | 0 | 20 |
| device_residual | 20 | 0 | 0 | 1 |
| device_ss | 25 | 0 | 0 | 0 |
| device_vth | 100 | 0 | 0 | 0 |
| gate_delay | 40 | 0 | 0 | 0 |
| gate_slew | 33 | 0 | 0 | 0 |
| inversion_difference | 80 | 0 | 0 | 0 |
| inversion_root | 18 | 862 | 0 | 0 |
| inversion_root_error | 9 | 431 | 0 | 0 |
| inversion_roots | 40 | 0 | 0 | 0 |
| inversion_worst_difference | 20 | 0 | 0 | 0 |

The flagged figures and the largest moves of each kind (at most 3 a kind, by the size of the change) are listed in the following table.

| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |
|---|---|---|---|---|---|---|---|
| cell/uftex__nor2_lvt/1.8V/T=125/B/capacitance | tt to tt | 0.002155051379 pF | 0.002066473985 pF | -8.858e-05 | -4.11% | 2.37e-07 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/B/capacitance | tt to tt | 0.00213796671 pF | 0.002051046877 pF | -8.692e-05 | -4.07% | 2.35e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=125/B/capacitance | tt to tt | 0.002209357778 pF | 0.00212461071 pF | -8.475e-05 | -3.84% | 2.43e-07 |  |
| cell/uftex__nor2_svt/1.8V/T=125/B->Y/rise/delay@s=0.5;c=0.02 | tt to tt | 0.3500704362 ns | 0.4263273179 ns | 0.07626 | +21.8% | 0.00063 |  |
| cell/uftex__nor2_lvt/1.8V/T=125/B->Y/rise/delay@s=0.5;c=0.02 | tt to tt | 0.3563018603 ns | 0.4251429883 ns | 0.06884 | +19.3% | 0.000641 |  |
| cell/uftex__nor2_svt/1.8V/T=-40/B->Y/rise/delay@s=0.5;c=0.02 | tt to tt | 0.4881819532 ns | 0.4263273179 ns | -0.06185 | -12.7% | 0.000879 |  |
| cell/uftex__nor2_svt/1.8V/T=125/A->Y/interpolation_error_of_bound | tt to tt | 0.3644532387 | 0.4923107081 | 0.1279 | +35.1% | 0.00401 |  |
| cell/uftex__nand2_lvt/1.8V/T=-40/A->Y/interpolation_error_of_bound | tt to tt | 0.4982860482 | 0.3846310875 | -0.1137 | -22.8% | 0.00548 |  |
| cell/uftex__nor2_lvt/1.8V/T=-40/B->Y/interpolation_error_of_bound | tt to tt | 0.4006128591 | 0.4889492193 | 0.08834 | +22.1% | 0.00441 |  |
| cell/uftex__nand2_lvt/1.8V/T=125/leakage@A&B | tt to tt | 103.4152763 nW | 1.151665538 nW | -102.3 | -98.9% | 0.00745 |  |
| cell/uftex__nand2_svt/1.8V/T=125/leakage@A&B | tt to tt | 103.4116452 nW | 1.151664988 nW | -102.3 | -98.9% | 0.00745 |  |
| cell/uftex__inv_lvt/1.8V/T=125/leakage@A | tt to tt | 51.71742605 nW | 0.5758343209 nW | -51.14 | -98.9% | 0.00372 |  |
| cell/uftex__nand2_svt/1.8V/T=-40/max_capacitance | tt to tt | 0.165442548 pF | 0.175662492 pF | 0.01022 | +6.18% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=125/max_capacitance | tt to tt | 0.165442548 pF | 0.175662492 pF | 0.01022 | +6.18% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=25/max_capacitance | tt to tt | 0.165442548 pF | 0.175662492 pF | 0.01022 | +6.18% | 1.16e-05 |  |
| cell/uftex__nand2_svt/1.8V/T=125/B->Y/fall/slew@s=0.02;c=0.02 | tt to tt | 0.1891363532 ns | 0.1561058985 ns | -0.03303 | -17.5% | 0.000662 |  |
| cell/uftex__nand2_svt/1.8V/T=125/A->Y/fall/slew@s=0.02;c=0.02 | tt to tt | 0.1891364357 ns | 0.1561073778 ns | -0.03303 | -17.5% | 0.000662 |  |
| cell/uftex__nand2_svt/1.8V/T=125/B->Y/fall/slew@s=0.1;c=0.02 | tt to tt | 0.1892353729 ns | 0.1563134284 ns | -0.03292 | -17.4% | 0.000662 |  |
| derate/uftex__nand2_svt/fall_transition/k_temp | tt to tt | 0.00165280038 1/K | 0 1/K | -0.001653 | -100% | 7.44e-07 |  |
| derate/uftex__nor2_svt/cell_rise/k_temp | tt to tt | -0.00150960818 1/K | 0 1/K | 0.00151 | +100% | 6.79e-07 |  |
| derate/uftex__nand2_lvt/fall_transition/k_temp | tt to tt | 0.00150374252 1/K | 0 1/K | -0.001504 | -100% | 6.77e-07 |  |
| device/nfet_g5v0d10v5/ion/dion_dt | tt to tt | -0.1488138073 %/K | 0 %/K | 0.1488 | +100% | 1.49e-09 |  |
| device/nfet_01v8/ion/dion_dt | tt to tt | -0.1377682248 %/K | 0 %/K | 0.1378 | +100% | 1.38e-09 |  |
| device/nfet_01v8_lvt/ion/dion_dt | tt to tt | -0.1325977965 %/K | 0 %/K | 0.1326 | +100% | 1.33e-09 |  |
| device/nfet_g5v0d10v5/ss/dss_dt | tt to tt | 0.4735736166 mV/dec/K | -0.0001008598311 mV/dec/K | -0.4737 | -100% | 4.74e-09 |  |
| device/nfet_01v8_lvt/ss/dss_dt | tt to tt | 0.3058534594 mV/dec/K | -2.923257781e-32 mV/dec/K | -0.3059 | -100% | 3.06e-09 |  |
| device/pfet_01v8/ss/dss_dt | tt to tt | 0.2866165124 mV/dec/K | 0 mV/dec/K | -0.2866 | -100% | 2.87e-09 |  |
| device/pfet_01v8/vth_cc/dvth_dt | tt to tt | -2.140434116 mV/K | 0.1626885161 mV/K | check failed in run B | 2.14e-08 |  |
| device/pfet_01v8/vth_cd/dvth_dt | tt to tt | -2.234820761 mV/K | 0.0216975639 mV/K | check failed in run B | 2.23e-08 |  |
| device/pfet_01v8/vth_sd/dvth_dt | tt to tt | -2.227863324 mV/K | 0.0216975639 mV/K | check failed in run B | 2.23e-08 |  |
| device/pfet_01v8_hvt/vth_cc/dvth_dt | tt to tt | -1.92594431 mV/K | 0.1492206865 mV/K | check failed in run B | 1.93e-08 |  |
| device/pfet_01v8/vth_le/dvth_dt | tt to tt | -2.04044269 mV/K | 0.0216975639 mV/K | check failed in run B | 2.04e-08 |  |
| device/pfet_01v8_hvt/vth_sd/dvth_dt | tt to tt | -2.008608494 mV/K | 0.0216975639 mV/K | check failed in run B | 2.01e-08 |  |
| device/pfet_01v8_hvt/vth_cd/dvth_dt | tt to tt | -1.936240559 mV/K | 0.0216975639 mV/K | check failed in run B | 1.94e-08 |  |
| device/pfet_01v8_hvt/vth_le/dvth_dt | tt to tt | -1.86689951 mV/K | 0.0216975639 mV/K | check failed in run B | 1.87e-08 |  |
| device/nfet_g5v0d10v5/vth_le/dvth_dt | tt to tt | -1.215303417 mV/K | 0.0216975639 mV/K | check failed in run B | 1.22e-08 |  |
| device/nfet_g5v0d10v5/vth_cc/dvth_dt | tt to tt | -1.035862102 mV/K | 0.1536479136 mV/K | check failed in run B | 1.04e-08 |  |
| device/nfet_g5v0d10v5/vth_sd/dvth_dt | tt to tt | -1.162160318 mV/K | 0.0216975639 mV/K | check failed in run B | 1.16e-08 |  |
| device/nfet_g5v0d10v5/vth_cd/dvth_dt | tt to tt | -1.012379864 mV/K | 0.0216975639 mV/K | check failed in run B | 1.01e-08 |  |
| device/nfet_01v8_lvt/vth_cd/dvth_dt | tt to tt | -0.8064017701 mV/K | 0.0216975639 mV/K | check failed in run B | 8.06e-09 |  |
| device/nfet_01v8/vth_le/dvth_dt | tt to tt | -0.687656239 mV/K | 0.0216975639 mV/K | check failed in run B | 6.88e-09 |  |
| device/nfet_01v8/vth_sd/dvth_dt | tt to tt | -0.6638960722 mV/K | 0.0216975639 mV/K | check failed in run B | 6.64e-09 |  |
| device/nfet_01v8/vth_cd/dvth_dt | tt to tt | -0.5969658803 mV/K | 0.0216975639 mV/K | check failed in run B | 5.97e-09 |  |
| device/nfet_01v8/vth_cc/dvth_dt | tt to tt | -0.4660813694 mV/K | 0.1322283715 mV/K | check failed in run B | 4.66e-09 |  |
| device/nfet_01v8_lvt/vth_le/dvth_dt | tt to tt | -0.5028021452 mV/K | 0.0216975639 mV/K | check failed in run B | 5.03e-09 |  |
| device/nfet_01v8_lvt/vth_cc/dvth_dt | tt to tt | -0.3602778521 mV/K | 0.1294471857 mV/K | check failed in run B | 3.6e-09 |  |
| device/nfet_01v8_lvt/vth_sd/dvth_dt | tt to tt | -0.4407412404 mV/K | 0.0216975639 mV/K | check failed in run B | 4.41e-09 |  |
| device/pfet_01v8/vth_cc/dvth_dt | tt to tt | -2.140434116 mV/K | 0.1626885161 mV/K | 2.303 | +108% | 2.14e-08 |  |
| device/pfet_01v8/vth_cd/dvth_dt | tt to tt | -2.234820761 mV/K | 0.0216975639 mV/K | 2.257 | +101% | 2.23e-08 |  |
| device/pfet_01v8/vth_sd/dvth_dt | tt to tt | -2.227863324 mV/K | 0.0216975639 mV/K | 2.25 | +101% | 2.23e-08 |  |
| device/nfet_01v8/T=-40/ijunction | tt to tt | below_floor A | 9.62498743e-16 A | not a number | | 0 |  |
| device/nfet_01v8/T=-55/ijunction | tt to tt | below_floor A | 9.62498743e-16 A | not a number | | 0 | extrapolated |
| device/nfet_01v8_lvt/T=-40/ijunction | tt to tt | below_floor A | 1.92808142e-15 A | not a number | | 0 |  |
| device/pfet_01v8_hvt/T=-40/ioff | tt to tt | below_floor A | 5.79064743e-15 A | not a number | | 0 |  |
| device/pfet_01v8_hvt/T=-55/ioff | tt to tt | below_floor A | 5.79064743e-15 A | not a number | | 0 | extrapolated |
| device/pfet_01v8/T=150/ioff | tt to tt | 6.50293996e-08 A | 3.16755862e-10 A | -6.471e-08 | -99.5% | 6.5e-16 | extrapolated |
| device/nfet_g5v0d10v5/T=150/ion | tt to tt | 0.000525341713 A | 0.000643293 A | 0.000118 | +22.5% | 5.25e-12 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ion | tt to tt | 0.000548640452 A | 0.000643293 A | 9.465e-05 | +17.3% | 5.49e-12 |  |
| device/nfet_g5v0d10v5/T=-55/ion | tt to tt | 0.000720444743 A | 0.000643293 A | -7.715e-05 | -10.7% | 7.2e-12 | extrapolated |
| device/pfet_01v8/vth_cc/neff | tt to tt | 2.328294839e+15 cm^-3 | 1.481329174e+21 cm^-3 | check failed in run B | 2e+08 |  |
| device/nfet_g5v0d10v5/vth_cc/neff | tt to tt | 1.413959421e+18 cm^-3 | 1.405627549e+21 cm^-3 | check failed in run B | 1.41e+10 |  |
| device/pfet_01v8_hvt/vth_cc/neff | tt to tt | 8.082179655e+15 cm^-3 | 1.369979722e+21 cm^-3 | check failed in run B | 2e+08 |  |
| device/nfet_01v8/vth_cc/neff | tt to tt | 3.856747438e+19 cm^-3 | 1.241353262e+21 cm^-3 | check failed in run B | 3.86e+11 |  |
| device/nfet_01v8_lvt/vth_cc/neff | tt to tt | 7.125811485e+19 cm^-3 | 1.221482109e+21 cm^-3 | check failed in run B | 7.13e+11 |  |
| device/pfet_01v8/vth_cd/neff | tt to tt | 1.346461996e+15 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 2e+08 |  |
| device/pfet_01v8/vth_sd/neff | tt to tt | 1.401929157e+15 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 2e+08 |  |
| device/pfet_01v8/vth_le/neff | tt to tt | 4.159156678e+15 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 2e+08 |  |
| device/pfet_01v8_hvt/vth_sd/neff | tt to tt | 5.002924193e+15 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 2e+08 |  |
| device/pfet_01v8_hvt/vth_cd/neff | tt to tt | 7.613477921e+15 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 2e+08 |  |
| device/pfet_01v8_hvt/vth_le/neff | tt to tt | 1.13845232e+16 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 2e+08 |  |
| device/nfet_g5v0d10v5/vth_le/neff | tt to tt | 4.991886863e+17 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 4.99e+09 |  |
| device/nfet_g5v0d10v5/vth_sd/neff | tt to tt | 6.794843364e+17 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 6.79e+09 |  |
| device/nfet_g5v0d10v5/vth_cd/neff | tt to tt | 1.620352795e+18 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 1.62e+10 |  |
| device/nfet_01v8_lvt/vth_cd/neff | tt to tt | 5.353669213e+18 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 5.35e+10 |  |
| device/nfet_01v8/vth_le/neff | tt to tt | 1.066294337e+19 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 1.07e+11 |  |
| device/nfet_01v8/vth_sd/neff | tt to tt | 1.223911704e+19 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 1.22e+11 |  |
| device/nfet_01v8/vth_cd/neff | tt to tt | 1.804707189e+19 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 1.8e+11 |  |
| device/nfet_01v8_lvt/vth_le/neff | tt to tt | 3.116656342e+19 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 3.12e+11 |  |
| device/nfet_01v8_lvt/vth_sd/neff | tt to tt | 4.467612674e+19 cm^-3 | 6.536872487e+20 cm^-3 | check failed in run B | 4.47e+11 |  |
| device/pfet_01v8/vth_cc/neff | tt to tt | 2.328294839e+15 cm^-3 | 1.481329174e+21 cm^-3 | 1.481e+21 | +6.36e+07% | 2e+08 |  |
| device/nfet_g5v0d10v5/vth_cc/neff | tt to tt | 1.413959421e+18 cm^-3 | 1.405627549e+21 cm^-3 | 1.404e+21 | +9.93e+04% | 1.41e+10 |  |
| device/pfet_01v8_hvt/vth_cc/neff | tt to tt | 8.082179655e+15 cm^-3 | 1.369979722e+21 cm^-3 | 1.37e+21 | +1.7e+07% | 2e+08 |  |
| device/nfet_g5v0d10v5/vth_le/residual | tt to tt | 1.910326432 mV | 2.775543321 mV | check failed in run B | 3.63e-07 |  |
| device/nfet_01v8/vth_sd/residual | tt to tt | 8.839642409 mV | 2.775543321 mV | -6.064 | -68.6% | 1.68e-06 |  |
| device/nfet_01v8/vth_cc/residual | tt to tt | 6.98939821 mV | 1.373874233 mV | -5.616 | -80.3% | 1.33e-06 |  |
| device/pfet_01v8/vth_le/residual | tt to tt | 8.232904946 mV | 2.775543321 mV | -5.457 | -66.3% | 1.56e-06 |  |
| device/nfet_g5v0d10v5/T=150/ss | tt to tt | 200.345399 mV/dec | 142.069745 mV/dec | -58.28 | -29.1% | 2e-06 | extrapolated |
| device/nfet_g5v0d10v5/T=125/ss | tt to tt | 188.502408 mV/dec | 142.076468 mV/dec | -46.43 | -24.6% | 1.89e-06 |  |
| device/nfet_g5v0d10v5/T=-55/ss | tt to tt | 103.25999 mV/dec | 142.098585 mV/dec | 38.84 | +37.6% | 1.03e-06 | extrapolated |
| device/nfet_01v8_lvt/T=150/vth_sd | tt to tt | 0.634804998 V | 1.35115083 V | 0.7163 | +113% | 6.35e-09 | extrapolated |
| device/nfet_01v8_lvt/T=125/vth_sd | tt to tt | 0.64327961 V | 1.35115083 V | 0.7079 | +110% | 6.43e-09 |  |
| device/nfet_01v8_lvt/T=25/vth_sd | tt to tt | 0.68444982 V | 1.35115083 V | 0.6667 | +97.4% | 6.84e-09 |  |
| gate/uftex__nor2_lvt/1.8V/T=31/B->Y/rise/!A/ngspice/delay@s=1.1;c=0.0165 | tt to tt | 0.531515109 ns | 0.536921119 ns | 0.005406 | +1.02% | 0.000144 |  |
| gate/uftex__nor2_lvt/1.8V/T=31/B->Y/rise/!A/solver/delay@s=1.1;c=0.0165 | tt to tt | 0.531357564 ns | 0.536591785 ns | 0.005234 | +0.985% | 0.000143 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/rise/B/ngspice/delay@s=1.1;c=0.0269 | tt to tt | 0.522615528 ns | 0.527225776 ns | 0.00461 | +0.882% | 0.000141 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/ngspice/slew@s=0.0256;c=0.0589 | tt to tt | 0.993290317 ns | 0.99711696 ns | 0.003827 | +0.385% | 0.000526 |  |
| gate/uftex__nor2_svt/1.8V/T=31/A->Y/rise/!B/solver/slew@s=0.0256;c=0.0589 | tt to tt | 0.993489547 ns | 0.997216941 ns | 0.003727 | +0.375% | 0.000527 |  |
| gate/uftex__nand2_lvt/1.8V/T=31/A->Y/fall/B/ngspice/slew@s=0.0137;c=0.0556 | tt to tt | 0.338871684 ns | 0.335940544 ns | -0.002931 | -0.865% | 0.00018 |  |
| inversion/uftex__nor2_svt/B->Y/rise/solver/difference@0.9V | tt to tt | -5.972389169 ns | 0 ns | 5.972 | +100% | 0.00149 |  |
| inversion/uftex__nor2_svt/B->Y/rise/ngspice/difference@0.9V | tt to tt | -5.89600681 ns | 0 ns | 5.896 | +100% | 0.00147 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/solver/difference@0.9V | tt to tt | -5.866998791 ns | 0 ns | 5.867 | +100% | 0.00147 |  |
| inversion/uftex__inv_svt/A->Y/fall/solver/root1 | tt to tt | 1.1965271 V | 0.9 V | -0.2965 | -24.8% | 1.2e-08 |  |
| inversion/uftex__inv_svt/A->Y/fall/ngspice/root1 | tt to tt | 1.196234131 V | 0.9 V | -0.2962 | -24.8% | 1.2e-08 |  |
| inversion/uftex__nor2_svt/A->Y/fall/solver/root1 | tt to tt | 1.148577881 V | 0.9 V | -0.2486 | -21.6% | 1.15e-08 |  |
| inversion/uftex__nand2_svt/B->Y/fall/root_error1 | tt to tt | 0.025146485 V | 0 V | -0.02515 | -100% | 2.51e-10 |  |
| inversion/uftex__nand2_lvt/B->Y/fall/root_error1 | tt to tt | 0.0151245117 V | 0 V | -0.01512 | -100% | 1.51e-10 |  |
| inversion/uftex__inv_lvt/A->Y/fall/root_error1 | tt to tt | 0.000756836 V | 0 V | -0.0007568 | -100% | 7.57e-12 |  |
| inversion/uftex__inv_lvt/A->Y/rise/ngspice/roots | tt to tt | 0 | 22 | 22 |  | 0 |  |
| inversion/uftex__inv_lvt/A->Y/rise/solver/roots | tt to tt | 0 | 22 | 22 |  | 0 |  |
| inversion/uftex__inv_svt/A->Y/rise/ngspice/roots | tt to tt | 0 | 22 | 22 |  | 0 |  |
| inversion/uftex__nor2_lvt/B->Y/rise/worst_difference | tt to tt | -0.0766699965 ns | 0 ns | 0.07667 | +100% | 0.00161 |  |
| inversion/uftex__nor2_svt/B->Y/rise/worst_difference | tt to tt | -0.0763823584 ns | 0 ns | 0.07638 | +100% | 0.0016 |  |
| inversion/uftex__nand2_svt/B->Y/fall/worst_difference | tt to tt | -0.0207061295 ns | 0 ns | 0.02071 | +100% | 0.000435 |  |

