# Kit cells against the kit's tables

Written by uftex kit-report from the signoff run kit in build/signoff/kit (signoff 1.6c, verdict PASS) on the libraries of run make on config/default.toml at commit 9fd1ffa. The run read build/default/kit/lib/uftex_hd__ff_100C_1v95.lib (sha256 dcdca335d754). The run read build/default/kit/lib/uftex_hd__ff_n40C_1v95.lib (sha256 90bbfbccda7d). The run read build/default/kit/lib/uftex_hd__ss_100C_1v60.lib (sha256 bb8e27f16e7c). The run read build/default/kit/lib/uftex_hd__ss_n40C_1v60.lib (sha256 00323653ee91). The run read build/default/kit/lib/uftex_hd__tt_025C_1v80.lib (sha256 52e235dc04fa). The run read build/default/kit/lib/uftex_hd__tt_100C_1v80.lib (sha256 40ecb6c8f379). The kit cells are the kit's own plain netlists, characterised by the project's flow, and every own value comes from the project's ngspice runs.

The kit's sky130_fd_sc_hd netlists hold two devices, which are the bench's hvt flavour pair. The kit-cell job stops on any other device, so the mapping in the following table holds for every cell here.

| Kit device | Bench flavour | Pair |
|---|---|---|
| sky130_fd_pr__nfet_01v8 | nfet_01v8 | hvt (nfet_01v8 with pfet_01v8_hvt) |
| sky130_fd_pr__pfet_01v8_hvt | pfet_01v8_hvt | hvt (nfet_01v8 with pfet_01v8_hvt) |

## 1. Error definition

The error of a table entry is (own - kit) / |kit|, where own is the project's value and kit the kit library's value of the same table and index in models/reference.CORNER.csv. The median of its magnitude over a corner's delay and slew entries is signoff's kit_median_error figure, which is given beside it in section 2 (the csv holds six significant digits, so the last digits can differ). No floor is applied. At the largest input slews the kit's delay can be a few picoseconds or negative, so single entries there reach errors of thousands of percent. These stay in the worst points, and the histograms count them in their end bins. Median, 90th percentile and worst are taken on the magnitude, the signed median on the error itself, and the worst point keeps its sign. The index is the entry's position as the csv gives it.

The arcs items of report.json compare the project's table (table_ps) with signoff's own ngspice run of the same point (ngspice_ps, the least and the greatest over the side states it ran). Their error is (table - ngspice) / ngspice against the greatest, the slowest side state, which the tables hold.

## 2. Corners

The corners of the run and the median error of all their delay and slew entries are given in the following table.

| Corner | Temperature (C) | Supply (V) | Entries | Median (%) | signoff figure | signoff value (%) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25 | 1.80 | 9364 | 8.61 | kit_median_error_tt_025C_1v80_plain_pct | 8.61 |
| tt_100C_1v80 | 100 | 1.80 | 8504 | 9.11 | kit_median_error_tt_100C_1v80_plain_pct | 9.11 |
| ss_n40C_1v60 | -40 | 1.60 | 4864 | 19.24 | kit_median_error_ss_n40C_1v60_plain_pct | 19.24 |
| ss_100C_1v60 | 100 | 1.60 | 6992 | 20.69 | kit_median_error_ss_100C_1v60_plain_pct | 20.69 |
| ff_n40C_1v95 | -40 | 1.95 | 10912 | 10.95 | kit_median_error_ff_n40C_1v95_plain_pct | 10.95 |
| ff_100C_1v95 | 100 | 1.95 | 9756 | 11.22 | kit_median_error_ff_100C_1v95_plain_pct | 11.22 |

The error of delay and slew at each corner is given in the following table.

| Corner | Quantity | Points | Median (%) | Signed median (%) | 90th percentile (%) | Worst (%) | Worst point | Own (ps) | Kit (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 4682 | 8.81 | -7.26 | 24.69 | -3266.66 | sky130_fd_sc_hd__nor2_4 B-Y cell_fall [12 3] | -6.276 | 0.1982 |
| tt_025C_1v80 | slew | 4682 | 8.45 | -6.71 | 20.87 | -52.03 | sky130_fd_sc_hd__clkinv_8 A-Y fall_transition [0 0] | 4.328 | 9.022 |
| tt_100C_1v80 | delay | 4252 | 9.50 | -8.20 | 24.71 | -3543.72 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [13 0] | -52.25 | -1.434 |
| tt_100C_1v80 | slew | 4252 | 8.78 | -7.72 | 21.42 | -51.80 | sky130_fd_sc_hd__clkinv_8 A-Y fall_transition [0 0] | 4.824 | 10.01 |
| ss_n40C_1v60 | delay | 2432 | 19.23 | -19.23 | 33.73 | -59.91 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [13 0] | 111.3 | 277.6 |
| ss_n40C_1v60 | slew | 2432 | 19.28 | -19.13 | 35.95 | -57.42 | sky130_fd_sc_hd__clkinv_8 A-Y rise_transition [0 0] | 8.47 | 19.89 |
| ss_100C_1v60 | delay | 3496 | 22.11 | -22.08 | 39.14 | -86.53 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [13 0] | 25.25 | 187.4 |
| ss_100C_1v60 | slew | 3496 | 19.31 | -19.31 | 36.50 | -55.77 | sky130_fd_sc_hd__clkinv_8 A-Y rise_transition [0 0] | 7.065 | 15.97 |
| ff_n40C_1v95 | delay | 5456 | 13.94 | 9.71 | 61.12 | 49055.32 | sky130_fd_sc_hd__a21oi_1 A1-Y cell_fall [13 6] | 70.64 | -0.1443 |
| ff_n40C_1v95 | slew | 5456 | 8.85 | -1.17 | 24.01 | 68.69 | sky130_fd_sc_hd__a21oi_1 B1-Y rise_transition [1 0] | 38.63 | 22.9 |
| ff_100C_1v95 | delay | 4878 | 14.41 | 8.23 | 47.83 | 106549.66 | sky130_fd_sc_hd__nand3_1 B-Y cell_fall [10 3] | 37.18 | 0.03486 |
| ff_100C_1v95 | slew | 4878 | 8.94 | -1.46 | 25.84 | 66.70 | sky130_fd_sc_hd__a21oi_1 B1-Y rise_transition [0 0] | 38.1 | 22.86 |

## 3. Cells

The error of delay and slew of each cell at each corner is given in the following table.

| Corner and cell | Quantity | Points | Median (%) | Signed median (%) | 90th percentile (%) | Worst (%) | Worst point | Own (ps) | Kit (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 sky130_fd_sc_hd__a21oi_1 | delay | 998 | 5.70 | -4.40 | 22.65 | -1596.39 | sky130_fd_sc_hd__a21oi_1 B1-Y cell_fall [15 0] | -48.61 | 3.249 |
| tt_025C_1v80 sky130_fd_sc_hd__a21oi_1 | slew | 998 | 5.96 | -5.28 | 17.97 | -35.13 | sky130_fd_sc_hd__a21oi_1 B1-Y fall_transition [0 0] | 8.287 | 12.77 |
| tt_025C_1v80 sky130_fd_sc_hd__clkinv_8 | delay | 420 | 15.79 | -15.79 | 33.43 | -247.56 | sky130_fd_sc_hd__clkinv_8 A-Y cell_fall [13 0] | -23.24 | 15.75 |
| tt_025C_1v80 sky130_fd_sc_hd__clkinv_8 | slew | 420 | 18.35 | -18.35 | 26.50 | -52.03 | sky130_fd_sc_hd__clkinv_8 A-Y fall_transition [0 0] | 4.328 | 9.022 |
| tt_025C_1v80 sky130_fd_sc_hd__inv_2 | delay | 480 | 10.55 | 1.88 | 20.39 | -1677.04 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [14 2] | -46.45 | -2.614 |
| tt_025C_1v80 sky130_fd_sc_hd__inv_2 | slew | 480 | 4.01 | -0.35 | 16.29 | -27.08 | sky130_fd_sc_hd__inv_2 A-Y fall_transition [0 0] | 3.567 | 4.891 |
| tt_025C_1v80 sky130_fd_sc_hd__mux2i_1 | delay | 892 | 8.29 | -8.25 | 23.27 | -58.39 | sky130_fd_sc_hd__mux2i_1 A1-Y cell_fall [12 0] | 47.84 | 115 |
| tt_025C_1v80 sky130_fd_sc_hd__mux2i_1 | slew | 892 | 7.21 | -2.04 | 18.21 | -34.19 | sky130_fd_sc_hd__mux2i_1 A1-Y fall_transition [0 0] | 19.22 | 29.2 |
| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 | delay | 1022 | 7.03 | -2.77 | 23.88 | -91.36 | sky130_fd_sc_hd__nand3_1 A-Y cell_fall [11 0] | 6.959 | 80.5 |
| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 | slew | 1022 | 8.00 | -4.74 | 21.26 | -38.63 | sky130_fd_sc_hd__nand3_1 A-Y rise_transition [0 0] | 16.64 | 27.11 |
| tt_025C_1v80 sky130_fd_sc_hd__nor2_4 | delay | 870 | 10.47 | -10.47 | 24.38 | -3266.66 | sky130_fd_sc_hd__nor2_4 B-Y cell_fall [12 3] | -6.276 | 0.1982 |
| tt_025C_1v80 sky130_fd_sc_hd__nor2_4 | slew | 870 | 11.38 | -11.38 | 23.40 | -43.90 | sky130_fd_sc_hd__nor2_4 A-Y fall_transition [0 0] | 6.999 | 12.48 |
| tt_100C_1v80 sky130_fd_sc_hd__a21oi_1 | delay | 1016 | 5.90 | -5.63 | 21.25 | -360.76 | sky130_fd_sc_hd__a21oi_1 B1-Y cell_fall [15 0] | -34.57 | 13.26 |
| tt_100C_1v80 sky130_fd_sc_hd__a21oi_1 | slew | 1016 | 6.40 | -6.21 | 18.28 | -33.94 | sky130_fd_sc_hd__a21oi_1 B1-Y fall_transition [0 0] | 10.01 | 15.15 |
| tt_100C_1v80 sky130_fd_sc_hd__clkinv_8 | delay | 420 | 16.62 | -16.62 | 33.23 | -57.25 | sky130_fd_sc_hd__clkinv_8 A-Y cell_fall [14 0] | 22.46 | 52.54 |
| tt_100C_1v80 sky130_fd_sc_hd__clkinv_8 | slew | 420 | 18.08 | -18.08 | 27.40 | -51.80 | sky130_fd_sc_hd__clkinv_8 A-Y fall_transition [0 0] | 4.824 | 10.01 |
| tt_100C_1v80 sky130_fd_sc_hd__inv_2 | delay | 448 | 10.52 | 0.49 | 21.46 | -3543.72 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [13 0] | -52.25 | -1.434 |
| tt_100C_1v80 sky130_fd_sc_hd__inv_2 | slew | 448 | 4.46 | -1.38 | 14.36 | -29.53 | sky130_fd_sc_hd__inv_2 A-Y fall_transition [0 0] | 3.912 | 5.551 |
| tt_100C_1v80 sky130_fd_sc_hd__mux2i_1 | delay | 660 | 9.87 | -9.87 | 23.07 | -49.04 | sky130_fd_sc_hd__mux2i_1 A1-Y cell_fall [11 0] | 68.17 | 133.8 |
| tt_100C_1v80 sky130_fd_sc_hd__mux2i_1 | slew | 660 | 7.04 | -3.64 | 19.58 | -36.29 | sky130_fd_sc_hd__mux2i_1 A1-Y fall_transition [0 0] | 23.17 | 36.36 |
| tt_100C_1v80 sky130_fd_sc_hd__nand3_1 | delay | 898 | 6.92 | -4.17 | 24.11 | -67.70 | sky130_fd_sc_hd__nand3_1 C-Y cell_fall [9 0] | 34.36 | 106.4 |
| tt_100C_1v80 sky130_fd_sc_hd__nand3_1 | slew | 898 | 7.03 | -5.06 | 21.84 | -39.59 | sky130_fd_sc_hd__nand3_1 A-Y rise_transition [1 0] | 15.83 | 26.2 |
| tt_100C_1v80 sky130_fd_sc_hd__nor2_4 | delay | 810 | 11.22 | -11.22 | 24.12 | -696.83 | sky130_fd_sc_hd__nor2_4 B-Y cell_fall [11 0] | -12.53 | -1.572 |
| tt_100C_1v80 sky130_fd_sc_hd__nor2_4 | slew | 810 | 12.18 | -12.18 | 22.78 | -43.12 | sky130_fd_sc_hd__nor2_4 A-Y fall_transition [0 0] | 8.655 | 15.21 |
| ss_n40C_1v60 sky130_fd_sc_hd__a21oi_1 | delay | 486 | 18.86 | -18.86 | 31.91 | -52.96 | sky130_fd_sc_hd__a21oi_1 B1-Y cell_fall [8 0] | 156.8 | 333.3 |
| ss_n40C_1v60 sky130_fd_sc_hd__a21oi_1 | slew | 486 | 16.56 | -16.14 | 33.37 | -47.68 | sky130_fd_sc_hd__a21oi_1 A1-Y fall_transition [2 0] | 17.53 | 33.51 |
| ss_n40C_1v60 sky130_fd_sc_hd__clkinv_8 | delay | 392 | 17.85 | -17.85 | 30.86 | -48.92 | sky130_fd_sc_hd__clkinv_8 A-Y cell_rise [0 0] | 17.55 | 34.36 |
| ss_n40C_1v60 sky130_fd_sc_hd__clkinv_8 | slew | 392 | 21.30 | -21.30 | 35.60 | -57.42 | sky130_fd_sc_hd__clkinv_8 A-Y rise_transition [0 0] | 8.47 | 19.89 |
| ss_n40C_1v60 sky130_fd_sc_hd__inv_2 | delay | 252 | 11.33 | -11.33 | 30.59 | -59.91 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [13 0] | 111.3 | 277.6 |
| ss_n40C_1v60 sky130_fd_sc_hd__inv_2 | slew | 252 | 8.10 | -8.10 | 17.51 | -40.00 | sky130_fd_sc_hd__inv_2 A-Y fall_transition [0 0] | 4.274 | 7.124 |
| ss_n40C_1v60 sky130_fd_sc_hd__mux2i_1 | delay | 324 | 23.47 | -23.47 | 34.16 | -44.57 | sky130_fd_sc_hd__mux2i_1 A1-Y cell_fall [8 0] | 258.2 | 465.7 |
| ss_n40C_1v60 sky130_fd_sc_hd__mux2i_1 | slew | 324 | 21.68 | -21.04 | 34.15 | -44.31 | sky130_fd_sc_hd__mux2i_1 A1-Y fall_transition [0 0] | 21.85 | 39.24 |
| ss_n40C_1v60 sky130_fd_sc_hd__nand3_1 | delay | 562 | 19.04 | -19.04 | 35.55 | -50.47 | sky130_fd_sc_hd__nand3_1 A-Y cell_fall [9 0] | 213 | 430.2 |
| ss_n40C_1v60 sky130_fd_sc_hd__nand3_1 | slew | 562 | 19.51 | -19.51 | 41.44 | -53.28 | sky130_fd_sc_hd__nand3_1 A-Y fall_transition [2 0] | 22.81 | 48.82 |
| ss_n40C_1v60 sky130_fd_sc_hd__nor2_4 | delay | 416 | 22.37 | -22.37 | 36.10 | -54.41 | sky130_fd_sc_hd__nor2_4 B-Y cell_fall [11 0] | 123.9 | 271.8 |
| ss_n40C_1v60 sky130_fd_sc_hd__nor2_4 | slew | 416 | 22.91 | -22.91 | 43.39 | -49.96 | sky130_fd_sc_hd__nor2_4 B-Y rise_transition [4 0] | 41.1 | 82.13 |
| ss_100C_1v60 sky130_fd_sc_hd__a21oi_1 | delay | 676 | 21.55 | -21.55 | 38.03 | -72.33 | sky130_fd_sc_hd__a21oi_1 B1-Y cell_fall [10 0] | 68.16 | 246.3 |
| ss_100C_1v60 sky130_fd_sc_hd__a21oi_1 | slew | 676 | 17.39 | -17.39 | 34.62 | -49.48 | sky130_fd_sc_hd__a21oi_1 A1-Y fall_transition [2 0] | 27.8 | 55.02 |
| ss_100C_1v60 sky130_fd_sc_hd__clkinv_8 | delay | 420 | 21.05 | -21.05 | 34.40 | -49.11 | sky130_fd_sc_hd__clkinv_8 A-Y cell_fall [13 0] | 116.3 | 228.6 |
| ss_100C_1v60 sky130_fd_sc_hd__clkinv_8 | slew | 420 | 20.75 | -20.75 | 32.83 | -55.77 | sky130_fd_sc_hd__clkinv_8 A-Y rise_transition [0 0] | 7.065 | 15.97 |
| ss_100C_1v60 sky130_fd_sc_hd__inv_2 | delay | 448 | 16.77 | -15.28 | 37.30 | -86.53 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [13 0] | 25.25 | 187.4 |
| ss_100C_1v60 sky130_fd_sc_hd__inv_2 | slew | 448 | 9.65 | -9.65 | 22.56 | -44.32 | sky130_fd_sc_hd__inv_2 A-Y fall_transition [0 0] | 5.38 | 9.663 |
| ss_100C_1v60 sky130_fd_sc_hd__mux2i_1 | delay | 682 | 26.24 | -26.24 | 39.51 | -53.36 | sky130_fd_sc_hd__mux2i_1 A1-Y cell_fall [9 0] | 199 | 426.8 |
| ss_100C_1v60 sky130_fd_sc_hd__mux2i_1 | slew | 682 | 14.81 | -14.81 | 38.03 | -48.52 | sky130_fd_sc_hd__mux2i_1 S-Y fall_transition [0 0] | 31.06 | 60.34 |
| ss_100C_1v60 sky130_fd_sc_hd__nand3_1 | delay | 688 | 23.41 | -23.41 | 41.23 | -62.48 | sky130_fd_sc_hd__nand3_1 A-Y cell_fall [12 0] | 138.2 | 368.4 |
| ss_100C_1v60 sky130_fd_sc_hd__nand3_1 | slew | 688 | 23.15 | -23.15 | 41.93 | -55.71 | sky130_fd_sc_hd__nand3_1 A-Y fall_transition [2 0] | 32.28 | 72.89 |
| ss_100C_1v60 sky130_fd_sc_hd__nor2_4 | delay | 582 | 23.03 | -23.03 | 39.33 | -80.06 | sky130_fd_sc_hd__nor2_4 B-Y cell_fall [13 0] | 34.34 | 172.2 |
| ss_100C_1v60 sky130_fd_sc_hd__nor2_4 | slew | 582 | 21.86 | -21.86 | 39.42 | -52.07 | sky130_fd_sc_hd__nor2_4 A-Y fall_transition [1 0] | 10.69 | 22.31 |
| ff_n40C_1v95 sky130_fd_sc_hd__a21oi_1 | delay | 1144 | 16.03 | 15.70 | 76.89 | 49055.32 | sky130_fd_sc_hd__a21oi_1 A1-Y cell_fall [13 6] | 70.64 | -0.1443 |
| ff_n40C_1v95 sky130_fd_sc_hd__a21oi_1 | slew | 1144 | 9.00 | 5.95 | 39.38 | 68.69 | sky130_fd_sc_hd__a21oi_1 B1-Y rise_transition [1 0] | 38.63 | 22.9 |
| ff_n40C_1v95 sky130_fd_sc_hd__clkinv_8 | delay | 420 | 13.27 | -11.81 | 29.61 | -463.03 | sky130_fd_sc_hd__clkinv_8 A-Y cell_fall [11 3] | -2.905 | -0.5159 |
| ff_n40C_1v95 sky130_fd_sc_hd__clkinv_8 | slew | 420 | 11.28 | -11.28 | 23.55 | -49.15 | sky130_fd_sc_hd__clkinv_8 A-Y fall_transition [0 0] | 3.192 | 6.278 |
| ff_n40C_1v95 sky130_fd_sc_hd__inv_2 | delay | 512 | 16.58 | 16.57 | 49.39 | 25775.24 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [10 6] | 22.68 | 0.08764 |
| ff_n40C_1v95 sky130_fd_sc_hd__inv_2 | slew | 512 | 6.57 | 3.02 | 36.57 | 40.26 | sky130_fd_sc_hd__inv_2 A-Y rise_transition [0 15] | 1471 | 1049 |
| ff_n40C_1v95 sky130_fd_sc_hd__mux2i_1 | delay | 1260 | 13.17 | 13.08 | 77.92 | 39299.42 | sky130_fd_sc_hd__mux2i_1 A0-Y cell_fall [8 0] | 26.64 | -0.06797 |
| ff_n40C_1v95 sky130_fd_sc_hd__mux2i_1 | slew | 1260 | 8.29 | -3.83 | 18.28 | -33.24 | sky130_fd_sc_hd__mux2i_1 A1-Y fall_transition [0 0] | 12.36 | 18.51 |
| ff_n40C_1v95 sky130_fd_sc_hd__nand3_1 | delay | 1192 | 14.09 | 12.32 | 39.45 | 28449.60 | sky130_fd_sc_hd__nand3_1 C-Y cell_fall [9 3] | 12.42 | -0.04382 |
| ff_n40C_1v95 sky130_fd_sc_hd__nand3_1 | slew | 1192 | 10.57 | 5.81 | 24.34 | 38.49 | sky130_fd_sc_hd__nand3_1 C-Y rise_transition [4 14] | 1469 | 1061 |
| ff_n40C_1v95 sky130_fd_sc_hd__nor2_4 | delay | 928 | 11.17 | -0.97 | 62.78 | 11114.95 | sky130_fd_sc_hd__nor2_4 A-Y cell_fall [8 0] | 9.327 | 0.08316 |
| ff_n40C_1v95 sky130_fd_sc_hd__nor2_4 | slew | 928 | 6.93 | -6.93 | 19.87 | -43.49 | sky130_fd_sc_hd__nor2_4 A-Y fall_transition [0 0] | 4.982 | 8.817 |
| ff_100C_1v95 sky130_fd_sc_hd__a21oi_1 | delay | 1048 | 16.36 | 15.81 | 65.10 | 2227.33 | sky130_fd_sc_hd__a21oi_1 B1-Y cell_fall [14 9] | 51.6 | 2.217 |
| ff_100C_1v95 sky130_fd_sc_hd__a21oi_1 | slew | 1048 | 10.21 | 5.66 | 45.71 | 66.70 | sky130_fd_sc_hd__a21oi_1 B1-Y rise_transition [0 0] | 38.1 | 22.86 |
| ff_100C_1v95 sky130_fd_sc_hd__clkinv_8 | delay | 390 | 12.86 | -12.86 | 35.35 | -117.02 | sky130_fd_sc_hd__clkinv_8 A-Y cell_fall [14 0] | -1.704 | 10.01 |
| ff_100C_1v95 sky130_fd_sc_hd__clkinv_8 | slew | 390 | 9.44 | -9.44 | 23.05 | -53.53 | sky130_fd_sc_hd__clkinv_8 A-Y fall_transition [0 0] | 3.59 | 7.725 |
| ff_100C_1v95 sky130_fd_sc_hd__inv_2 | delay | 512 | 16.29 | 16.00 | 49.63 | 2511.21 | sky130_fd_sc_hd__inv_2 A-Y cell_fall [10 2] | 5.041 | -0.2091 |
| ff_100C_1v95 sky130_fd_sc_hd__inv_2 | slew | 512 | 6.48 | 1.48 | 42.05 | 45.03 | sky130_fd_sc_hd__inv_2 A-Y rise_transition [0 15] | 1442 | 994.1 |
| ff_100C_1v95 sky130_fd_sc_hd__mux2i_1 | delay | 968 | 12.72 | 12.37 | 42.02 | 1542.06 | sky130_fd_sc_hd__mux2i_1 A1-Y cell_fall [10 0] | 29.06 | 1.77 |
| ff_100C_1v95 sky130_fd_sc_hd__mux2i_1 | slew | 968 | 8.15 | -3.23 | 18.70 | -30.79 | sky130_fd_sc_hd__mux2i_1 A1-Y fall_transition [1 0] | 18.1 | 26.16 |
| ff_100C_1v95 sky130_fd_sc_hd__nand3_1 | delay | 1032 | 15.89 | 13.17 | 34.83 | 106549.66 | sky130_fd_sc_hd__nand3_1 B-Y cell_fall [10 3] | 37.18 | 0.03486 |
| ff_100C_1v95 sky130_fd_sc_hd__nand3_1 | slew | 1032 | 11.15 | 6.03 | 28.23 | 44.72 | sky130_fd_sc_hd__nand3_1 C-Y rise_transition [0 12] | 1436 | 992.2 |
| ff_100C_1v95 sky130_fd_sc_hd__nor2_4 | delay | 928 | 11.52 | 0.10 | 63.76 | 5589.52 | sky130_fd_sc_hd__nor2_4 B-Y cell_fall [12 8] | 54.97 | -1.001 |
| ff_100C_1v95 sky130_fd_sc_hd__nor2_4 | slew | 928 | 7.18 | -7.18 | 19.28 | -43.88 | sky130_fd_sc_hd__nor2_4 A-Y fall_transition [0 0] | 6.875 | 12.25 |

## 4. Tables against signoff's ngspice

The error of the project's tables against signoff's own simulation at the points of the arcs check is given in the following table, for each corner and each cell.

| Corner or cell | Quantity | Points | Median (%) | Signed median (%) | 90th percentile (%) | Worst (%) | Worst item | Table (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 52 | 0.09 | -0.05 | 1.08 | -3.63 | sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/fall/between | -9.624 | -9.287 |
| tt_025C_1v80 | slew | 52 | 0.23 | -0.20 | 0.60 | -1.24 | sky130_fd_sc_hd__nand3_1/tt_025C_1v80/slew/A-Y/rise/between | 54.65 | 55.34 |
| tt_025C_1v80 sky130_fd_sc_hd__a21oi_1 | delay | 12 | 0.17 | -0.08 | 1.33 | -1.56 | sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/delay/A1-Y/fall/between | 238.4 | 242.1 |
| tt_025C_1v80 sky130_fd_sc_hd__a21oi_1 | slew | 12 | 0.15 | -0.15 | 1.02 | -1.20 | sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/slew/A1-Y/fall/between | 263.3 | 266.5 |
| tt_025C_1v80 sky130_fd_sc_hd__clkinv_8 | delay | 4 | 0.23 | -0.23 | 2.65 | -3.63 | sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/fall/between | -9.624 | -9.287 |
| tt_025C_1v80 sky130_fd_sc_hd__clkinv_8 | slew | 4 | 0.29 | -0.29 | 0.36 | -0.38 | sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/slew/A-Y/fall/between | 95.26 | 95.62 |
| tt_025C_1v80 sky130_fd_sc_hd__inv_2 | delay | 4 | 0.09 | -0.09 | 0.43 | -0.56 | sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall/between | 23.24 | 23.37 |
| tt_025C_1v80 sky130_fd_sc_hd__inv_2 | slew | 4 | 0.30 | -0.30 | 0.36 | -0.37 | sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall/between | 19.66 | 19.74 |
| tt_025C_1v80 sky130_fd_sc_hd__mux2i_1 | delay | 12 | 0.05 | -0.05 | 0.37 | -0.88 | sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/delay/S-Y/fall/between | 251 | 122.3 to 253.2 |
| tt_025C_1v80 sky130_fd_sc_hd__mux2i_1 | slew | 12 | 0.11 | -0.11 | 0.27 | -0.53 | sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/S-Y/fall/between | 99.26 | 39.51 to 99.79 |
| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 | delay | 12 | 0.09 | -0.01 | 1.14 | -1.20 | sky130_fd_sc_hd__nand3_1/tt_025C_1v80/delay/A-Y/rise/between | 94.61 | 95.76 |
| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 | slew | 12 | 0.37 | -0.25 | 1.12 | -1.24 | sky130_fd_sc_hd__nand3_1/tt_025C_1v80/slew/A-Y/rise/between | 54.65 | 55.34 |
| tt_025C_1v80 sky130_fd_sc_hd__nor2_4 | delay | 8 | 0.07 | -0.05 | 0.43 | -0.50 | sky130_fd_sc_hd__nor2_4/tt_025C_1v80/delay/A-Y/fall/between | 36.76 | 36.94 |
| tt_025C_1v80 sky130_fd_sc_hd__nor2_4 | slew | 8 | 0.23 | -0.23 | 0.35 | -0.49 | sky130_fd_sc_hd__nor2_4/tt_025C_1v80/slew/B-Y/rise/between | 88.59 | 89.03 |
| tt_100C_1v80 | delay | 52 | 0.09 | -0.09 | 0.81 | -1.93 | sky130_fd_sc_hd__a21oi_1/tt_100C_1v80/delay/A2-Y/fall/between | 80.89 | 82.48 |
| tt_100C_1v80 | slew | 52 | 0.26 | -0.23 | 0.94 | -1.32 | sky130_fd_sc_hd__nand3_1/tt_100C_1v80/slew/C-Y/rise/between | 54.18 | 54.9 |
| tt_100C_1v80 sky130_fd_sc_hd__a21oi_1 | delay | 12 | 0.10 | -0.07 | 0.80 | -1.93 | sky130_fd_sc_hd__a21oi_1/tt_100C_1v80/delay/A2-Y/fall/between | 80.89 | 82.48 |
| tt_100C_1v80 sky130_fd_sc_hd__a21oi_1 | slew | 12 | 0.24 | -0.14 | 0.94 | -0.97 | sky130_fd_sc_hd__a21oi_1/tt_100C_1v80/slew/A2-Y/rise/between | 174.9 | 176.6 |
| tt_100C_1v80 sky130_fd_sc_hd__clkinv_8 | delay | 4 | 0.12 | -0.12 | 0.46 | -0.59 | sky130_fd_sc_hd__clkinv_8/tt_100C_1v80/delay/A-Y/rise/between | 73.8 | 74.24 |
| tt_100C_1v80 sky130_fd_sc_hd__clkinv_8 | slew | 4 | 0.37 | -0.37 | 0.72 | -0.85 | sky130_fd_sc_hd__clkinv_8/tt_100C_1v80/slew/A-Y/rise/between | 71.96 | 72.57 |
| tt_100C_1v80 sky130_fd_sc_hd__inv_2 | delay | 4 | 0.05 | -0.05 | 0.48 | -0.65 | sky130_fd_sc_hd__inv_2/tt_100C_1v80/delay/A-Y/rise/between | 116.9 | 117.7 |
| tt_100C_1v80 sky130_fd_sc_hd__inv_2 | slew | 4 | 0.41 | -0.41 | 0.98 | -1.19 | sky130_fd_sc_hd__inv_2/tt_100C_1v80/slew/A-Y/rise/between | 84.03 | 85.04 |
| tt_100C_1v80 sky130_fd_sc_hd__mux2i_1 | delay | 12 | 0.14 | -0.12 | 0.97 | -1.35 | sky130_fd_sc_hd__mux2i_1/tt_100C_1v80/delay/A0-Y/fall/between | 271.1 | 260.5 to 274.8 |
| tt_100C_1v80 sky130_fd_sc_hd__mux2i_1 | slew | 12 | 0.15 | -0.15 | 0.74 | -0.94 | sky130_fd_sc_hd__mux2i_1/tt_100C_1v80/slew/A1-Y/rise/between | 320.2 | 300 to 323.3 |
| tt_100C_1v80 sky130_fd_sc_hd__nand3_1 | delay | 12 | 0.09 | -0.09 | 0.50 | -1.27 | sky130_fd_sc_hd__nand3_1/tt_100C_1v80/delay/C-Y/rise/between | 92.26 | 93.45 |
| tt_100C_1v80 sky130_fd_sc_hd__nand3_1 | slew | 12 | 0.34 | -0.33 | 1.04 | -1.32 | sky130_fd_sc_hd__nand3_1/tt_100C_1v80/slew/C-Y/rise/between | 54.18 | 54.9 |
| tt_100C_1v80 sky130_fd_sc_hd__nor2_4 | delay | 8 | 0.12 | -0.11 | 0.70 | -0.82 | sky130_fd_sc_hd__nor2_4/tt_100C_1v80/delay/A-Y/fall/between | 275.3 | 277.6 |
| tt_100C_1v80 sky130_fd_sc_hd__nor2_4 | slew | 8 | 0.23 | -0.23 | 0.41 | -0.74 | sky130_fd_sc_hd__nor2_4/tt_100C_1v80/slew/A-Y/fall/between | 221.1 | 222.8 |
| ss_n40C_1v60 | delay | 48 | 0.09 | -0.03 | 0.97 | -1.77 | sky130_fd_sc_hd__mux2i_1/ss_n40C_1v60/delay/A0-Y/fall/between | 444.4 | 432.3 to 452.4 |
| ss_n40C_1v60 | slew | 48 | 0.20 | -0.14 | 1.12 | 2.38 | sky130_fd_sc_hd__nor2_4/ss_n40C_1v60/slew/A-Y/fall/between | 11.28 | 11.02 |
| ss_n40C_1v60 sky130_fd_sc_hd__a21oi_1 | delay | 12 | 0.06 | -0.04 | 1.19 | -1.41 | sky130_fd_sc_hd__a21oi_1/ss_n40C_1v60/delay/B1-Y/fall/between | 82.77 | 83.25 to 83.95 |
| ss_n40C_1v60 sky130_fd_sc_hd__a21oi_1 | slew | 12 | 0.16 | -0.06 | 0.96 | 1.16 | sky130_fd_sc_hd__a21oi_1/ss_n40C_1v60/slew/A1-Y/rise/between | 456 | 450.8 |
| ss_n40C_1v60 sky130_fd_sc_hd__clkinv_8 | delay | 4 | 0.20 | -0.20 | 0.57 | -0.65 | sky130_fd_sc_hd__clkinv_8/ss_n40C_1v60/delay/A-Y/fall/between | 353.4 | 355.7 |
| ss_n40C_1v60 sky130_fd_sc_hd__clkinv_8 | slew | 4 | 0.29 | -0.29 | 0.86 | -1.07 | sky130_fd_sc_hd__clkinv_8/ss_n40C_1v60/slew/A-Y/fall/between | 186.6 | 188.6 |
| ss_n40C_1v60 sky130_fd_sc_hd__inv_2 | delay | 4 | 0.20 | -0.15 | 0.63 | -0.79 | sky130_fd_sc_hd__inv_2/ss_n40C_1v60/delay/A-Y/rise/between | 724.3 | 730.1 |
| ss_n40C_1v60 sky130_fd_sc_hd__inv_2 | slew | 4 | 0.77 | -0.26 | 1.17 | 1.19 | sky130_fd_sc_hd__inv_2/ss_n40C_1v60/slew/A-Y/fall/between | 20.47 | 20.22 |
| ss_n40C_1v60 sky130_fd_sc_hd__mux2i_1 | delay | 8 | 0.02 | -0.00 | 0.61 | -1.77 | sky130_fd_sc_hd__mux2i_1/ss_n40C_1v60/delay/A0-Y/fall/between | 444.4 | 432.3 to 452.4 |
| ss_n40C_1v60 sky130_fd_sc_hd__mux2i_1 | slew | 8 | 0.05 | -0.03 | 1.01 | 1.50 | sky130_fd_sc_hd__mux2i_1/ss_n40C_1v60/slew/A1-Y/fall/between | 25.98 | 21.21 to 25.59 |
| ss_n40C_1v60 sky130_fd_sc_hd__nand3_1 | delay | 12 | 0.07 | -0.05 | 0.54 | -1.19 | sky130_fd_sc_hd__nand3_1/ss_n40C_1v60/delay/A-Y/fall/between | 84.03 | 85.04 |
| ss_n40C_1v60 sky130_fd_sc_hd__nand3_1 | slew | 12 | 0.21 | -0.16 | 0.56 | 2.08 | sky130_fd_sc_hd__nand3_1/ss_n40C_1v60/slew/A-Y/rise/between | 218.5 | 214 |
| ss_n40C_1v60 sky130_fd_sc_hd__nor2_4 | delay | 8 | 0.12 | -0.06 | 0.40 | -0.99 | sky130_fd_sc_hd__nor2_4/ss_n40C_1v60/delay/B-Y/fall/between | 82.56 | 83.38 |
| ss_n40C_1v60 sky130_fd_sc_hd__nor2_4 | slew | 8 | 0.29 | -0.17 | 1.49 | 2.38 | sky130_fd_sc_hd__nor2_4/ss_n40C_1v60/slew/A-Y/fall/between | 11.28 | 11.02 |
| ss_100C_1v60 | delay | 52 | 0.08 | -0.01 | 0.50 | -1.95 | sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/A1-Y/fall/between | 354.3 | 341.3 to 361.3 |
| ss_100C_1v60 | slew | 52 | 0.24 | -0.16 | 0.79 | 2.15 | sky130_fd_sc_hd__nand3_1/ss_100C_1v60/slew/B-Y/rise/between | 320.6 | 313.9 |
| ss_100C_1v60 sky130_fd_sc_hd__a21oi_1 | delay | 12 | 0.06 | 0.01 | 0.29 | -1.44 | sky130_fd_sc_hd__a21oi_1/ss_100C_1v60/delay/B1-Y/fall/between | 206.3 | 208.5 to 209.3 |
| ss_100C_1v60 sky130_fd_sc_hd__a21oi_1 | slew | 12 | 0.22 | -0.16 | 0.61 | 0.73 | sky130_fd_sc_hd__a21oi_1/ss_100C_1v60/slew/A2-Y/rise/between | 258.1 | 256.2 |
| ss_100C_1v60 sky130_fd_sc_hd__clkinv_8 | delay | 4 | 0.14 | -0.08 | 0.33 | -0.39 | sky130_fd_sc_hd__clkinv_8/ss_100C_1v60/delay/A-Y/rise | 591.7 | 594.1 |
| ss_100C_1v60 sky130_fd_sc_hd__clkinv_8 | slew | 4 | 0.28 | -0.09 | 0.33 | -0.35 | sky130_fd_sc_hd__clkinv_8/ss_100C_1v60/slew/A-Y/rise | 776.6 | 779.3 |
| ss_100C_1v60 sky130_fd_sc_hd__inv_2 | delay | 4 | 0.13 | -0.09 | 0.27 | -0.31 | sky130_fd_sc_hd__inv_2/ss_100C_1v60/delay/A-Y/rise/between | 105.6 | 105.9 |
| ss_100C_1v60 sky130_fd_sc_hd__inv_2 | slew | 4 | 0.41 | -0.41 | 0.69 | -0.80 | sky130_fd_sc_hd__inv_2/ss_100C_1v60/slew/A-Y/rise/between | 52.9 | 53.33 |
| ss_100C_1v60 sky130_fd_sc_hd__mux2i_1 | delay | 12 | 0.02 | -0.01 | 0.42 | -1.95 | sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/A1-Y/fall/between | 354.3 | 341.3 to 361.3 |
| ss_100C_1v60 sky130_fd_sc_hd__mux2i_1 | slew | 12 | 0.19 | -0.10 | 0.81 | 0.95 | sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/slew/A1-Y/rise/between | 259.6 | 233.3 to 257.1 |
| ss_100C_1v60 sky130_fd_sc_hd__nand3_1 | delay | 12 | 0.15 | -0.15 | 0.82 | -1.37 | sky130_fd_sc_hd__nand3_1/ss_100C_1v60/delay/B-Y/fall/between | 847 | 858.8 |
| ss_100C_1v60 sky130_fd_sc_hd__nand3_1 | slew | 12 | 0.22 | -0.16 | 0.95 | 2.15 | sky130_fd_sc_hd__nand3_1/ss_100C_1v60/slew/B-Y/rise/between | 320.6 | 313.9 |
| ss_100C_1v60 sky130_fd_sc_hd__nor2_4 | delay | 8 | 0.10 | 0.06 | 0.67 | -1.05 | sky130_fd_sc_hd__nor2_4/ss_100C_1v60/delay/B-Y/fall/between | 55.66 | 56.25 |
| ss_100C_1v60 sky130_fd_sc_hd__nor2_4 | slew | 8 | 0.21 | -0.19 | 0.47 | -0.94 | sky130_fd_sc_hd__nor2_4/ss_100C_1v60/slew/B-Y/fall/between | 30.9 | 31.19 |
| ff_n40C_1v95 | delay | 52 | 0.16 | -0.11 | 1.09 | -22.50 | sky130_fd_sc_hd__inv_2/ff_n40C_1v95/delay/A-Y/fall/between | -1.033 | -0.8431 |
| ff_n40C_1v95 | slew | 52 | 0.20 | -0.12 | 0.70 | 1.12 | sky130_fd_sc_hd__a21oi_1/ff_n40C_1v95/slew/A2-Y/fall/between | 25.39 | 25.11 |
| ff_n40C_1v95 sky130_fd_sc_hd__a21oi_1 | delay | 12 | 0.35 | -0.21 | 0.81 | -4.44 | sky130_fd_sc_hd__a21oi_1/ff_n40C_1v95/delay/A1-Y/fall | 1.212 | 1.268 |
| ff_n40C_1v95 sky130_fd_sc_hd__a21oi_1 | slew | 12 | 0.21 | -0.10 | 0.72 | 1.12 | sky130_fd_sc_hd__a21oi_1/ff_n40C_1v95/slew/A2-Y/fall/between | 25.39 | 25.11 |
| ff_n40C_1v95 sky130_fd_sc_hd__clkinv_8 | delay | 4 | 0.07 | -0.07 | 0.85 | -1.17 | sky130_fd_sc_hd__clkinv_8/ff_n40C_1v95/delay/A-Y/rise/between | 798.7 | 808.1 |
| ff_n40C_1v95 sky130_fd_sc_hd__clkinv_8 | slew | 4 | 0.18 | -0.18 | 0.48 | -0.59 | sky130_fd_sc_hd__clkinv_8/ff_n40C_1v95/slew/A-Y/rise/between | 588.2 | 591.7 |
| ff_n40C_1v95 sky130_fd_sc_hd__inv_2 | delay | 4 | 0.25 | -0.25 | 15.87 | -22.50 | sky130_fd_sc_hd__inv_2/ff_n40C_1v95/delay/A-Y/fall/between | -1.033 | -0.8431 |
| ff_n40C_1v95 sky130_fd_sc_hd__inv_2 | slew | 4 | 0.40 | -0.40 | 0.62 | -0.70 | sky130_fd_sc_hd__inv_2/ff_n40C_1v95/slew/A-Y/rise/between | 112.5 | 113.3 |
| ff_n40C_1v95 sky130_fd_sc_hd__mux2i_1 | delay | 12 | 0.11 | -0.11 | 0.69 | -1.00 | sky130_fd_sc_hd__mux2i_1/ff_n40C_1v95/delay/A1-Y/fall/between | 215.2 | 212 to 217.3 |
| ff_n40C_1v95 sky130_fd_sc_hd__mux2i_1 | slew | 12 | 0.16 | 0.07 | 0.49 | 0.94 | sky130_fd_sc_hd__mux2i_1/ff_n40C_1v95/slew/A1-Y/fall/between | 192.4 | 188.2 to 190.6 |
| ff_n40C_1v95 sky130_fd_sc_hd__nand3_1 | delay | 12 | 0.42 | -0.23 | 2.57 | 5.49 | sky130_fd_sc_hd__nand3_1/ff_n40C_1v95/delay/B-Y/fall | -2.036 | -2.154 |
| ff_n40C_1v95 sky130_fd_sc_hd__nand3_1 | slew | 12 | 0.36 | -0.29 | 0.71 | -0.99 | sky130_fd_sc_hd__nand3_1/ff_n40C_1v95/slew/A-Y/rise/between | 159.5 | 161.1 |
| ff_n40C_1v95 sky130_fd_sc_hd__nor2_4 | delay | 8 | 0.10 | -0.10 | 0.31 | -0.45 | sky130_fd_sc_hd__nor2_4/ff_n40C_1v95/delay/B-Y/fall/between | -53.5 | -53.26 |
| ff_n40C_1v95 sky130_fd_sc_hd__nor2_4 | slew | 8 | 0.17 | -0.17 | 0.32 | -0.36 | sky130_fd_sc_hd__nor2_4/ff_n40C_1v95/slew/B-Y/rise/between | 67.8 | 68.04 |
| ff_100C_1v95 | delay | 55 | 0.09 | -0.07 | 0.95 | -5.38 | sky130_fd_sc_hd__mux2i_1/ff_100C_1v95/delay/A0-Y/fall | 0.8479 | -21.84 to 0.8961 |
| ff_100C_1v95 | slew | 55 | 0.18 | -0.15 | 0.69 | 1.60 | sky130_fd_sc_hd__a21oi_1/ff_100C_1v95/slew/A2-Y/rise/between | 41.08 | 40.43 |
| ff_100C_1v95 sky130_fd_sc_hd__a21oi_1 | delay | 12 | 0.11 | -0.06 | 1.70 | -2.52 | sky130_fd_sc_hd__a21oi_1/ff_100C_1v95/delay/B1-Y/fall/between | -33.84 | -47.28 to -33.01 |
| ff_100C_1v95 sky130_fd_sc_hd__a21oi_1 | slew | 12 | 0.21 | -0.14 | 0.79 | 1.60 | sky130_fd_sc_hd__a21oi_1/ff_100C_1v95/slew/A2-Y/rise/between | 41.08 | 40.43 |
| ff_100C_1v95 sky130_fd_sc_hd__clkinv_8 | delay | 7 | 0.09 | -0.09 | 0.47 | -0.65 | sky130_fd_sc_hd__clkinv_8/ff_100C_1v95/delay/A-Y/rise/between | 41.89 | 42.16 |
| ff_100C_1v95 sky130_fd_sc_hd__clkinv_8 | slew | 7 | 0.15 | -0.15 | 0.25 | -0.28 | sky130_fd_sc_hd__clkinv_8/ff_100C_1v95/slew/A-Y/rise/bend3 | 10.3 | 10.33 |
| ff_100C_1v95 sky130_fd_sc_hd__inv_2 | delay | 4 | 0.33 | -0.33 | 1.20 | -1.45 | sky130_fd_sc_hd__inv_2/ff_100C_1v95/delay/A-Y/fall/between | -38.26 | -37.71 |
| ff_100C_1v95 sky130_fd_sc_hd__inv_2 | slew | 4 | 0.30 | -0.30 | 0.47 | -0.53 | sky130_fd_sc_hd__inv_2/ff_100C_1v95/slew/A-Y/rise/between | 725.1 | 729 |
| ff_100C_1v95 sky130_fd_sc_hd__mux2i_1 | delay | 12 | 0.09 | -0.09 | 1.06 | -5.38 | sky130_fd_sc_hd__mux2i_1/ff_100C_1v95/delay/A0-Y/fall | 0.8479 | -21.84 to 0.8961 |
| ff_100C_1v95 sky130_fd_sc_hd__mux2i_1 | slew | 12 | 0.17 | -0.11 | 0.74 | 0.84 | sky130_fd_sc_hd__mux2i_1/ff_100C_1v95/slew/S-Y/fall/between | 220.1 | 199.6 to 218.2 |
| ff_100C_1v95 sky130_fd_sc_hd__nand3_1 | delay | 12 | 0.08 | -0.03 | 0.48 | -0.61 | sky130_fd_sc_hd__nand3_1/ff_100C_1v95/delay/B-Y/fall/between | 57.2 | 57.56 |
| ff_100C_1v95 sky130_fd_sc_hd__nand3_1 | slew | 12 | 0.26 | -0.20 | 0.44 | -0.63 | sky130_fd_sc_hd__nand3_1/ff_100C_1v95/slew/A-Y/fall/between | 122.2 | 123 |
| ff_100C_1v95 sky130_fd_sc_hd__nor2_4 | delay | 8 | 0.06 | -0.02 | 0.60 | -1.73 | sky130_fd_sc_hd__nor2_4/ff_100C_1v95/delay/B-Y/fall/between | 63.72 | 64.84 |
| ff_100C_1v95 sky130_fd_sc_hd__nor2_4 | slew | 8 | 0.13 | -0.12 | 0.65 | -0.90 | sky130_fd_sc_hd__nor2_4/ff_100C_1v95/slew/A-Y/rise/between | 44.64 | 45.05 |

## 5. Histograms

The histograms are drawn by gnuplot from the scripts beside them in reports/kit/. Errors against the kit are binned in 5% steps up to 100%, and those against signoff's ngspice in 0.5% steps up to 10%. Points beyond the limit are counted in the end bin on their side, and each title gives their number. The files of each corner are listed in the following table.

| Corner or cell | Delay | Slew |
|---|---|---|
| tt_025C_1v80 against the kit | [tt_025C_1v80.delay.png](kit/tt_025C_1v80.delay.png) | [tt_025C_1v80.slew.png](kit/tt_025C_1v80.slew.png) |
| tt_025C_1v80 against signoff's ngspice | [tt_025C_1v80.arcs.delay.png](kit/tt_025C_1v80.arcs.delay.png) | [tt_025C_1v80.arcs.slew.png](kit/tt_025C_1v80.arcs.slew.png) |
| tt_025C_1v80 sky130_fd_sc_hd__a21oi_1 against the kit | [tt_025C_1v80.sky130_fd_sc_hd__a21oi_1.delay.png](kit/tt_025C_1v80.sky130_fd_sc_hd__a21oi_1.delay.png) | [tt_025C_1v80.sky130_fd_sc_hd__a21oi_1.slew.png](kit/tt_025C_1v80.sky130_fd_sc_hd__a21oi_1.slew.png) |
| tt_025C_1v80 sky130_fd_sc_hd__clkinv_8 against the kit | [tt_025C_1v80.sky130_fd_sc_hd__clkinv_8.delay.png](kit/tt_025C_1v80.sky130_fd_sc_hd__clkinv_8.delay.png) | [tt_025C_1v80.sky130_fd_sc_hd__clkinv_8.slew.png](kit/tt_025C_1v80.sky130_fd_sc_hd__clkinv_8.slew.png) |
| tt_025C_1v80 sky130_fd_sc_hd__inv_2 against the kit | [tt_025C_1v80.sky130_fd_sc_hd__inv_2.delay.png](kit/tt_025C_1v80.sky130_fd_sc_hd__inv_2.delay.png) | [tt_025C_1v80.sky130_fd_sc_hd__inv_2.slew.png](kit/tt_025C_1v80.sky130_fd_sc_hd__inv_2.slew.png) |
| tt_025C_1v80 sky130_fd_sc_hd__mux2i_1 against the kit | [tt_025C_1v80.sky130_fd_sc_hd__mux2i_1.delay.png](kit/tt_025C_1v80.sky130_fd_sc_hd__mux2i_1.delay.png) | [tt_025C_1v80.sky130_fd_sc_hd__mux2i_1.slew.png](kit/tt_025C_1v80.sky130_fd_sc_hd__mux2i_1.slew.png) |
| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 against the kit | [tt_025C_1v80.sky130_fd_sc_hd__nand3_1.delay.png](kit/tt_025C_1v80.sky130_fd_sc_hd__nand3_1.delay.png) | [tt_025C_1v80.sky130_fd_sc_hd__nand3_1.slew.png](kit/tt_025C_1v80.sky130_fd_sc_hd__nand3_1.slew.png) |
| tt_025C_1v80 sky130_fd_sc_hd__nor2_4 against the kit | [tt_025C_1v80.sky130_fd_sc_hd__nor2_4.delay.png](kit/tt_025C_1v80.sky130_fd_sc_hd__nor2_4.delay.png) | [tt_025C_1v80.sky130_fd_sc_hd__nor2_4.slew.png](kit/tt_025C_1v80.sky130_fd_sc_hd__nor2_4.slew.png) |
| tt_100C_1v80 against the kit | [tt_100C_1v80.delay.png](kit/tt_100C_1v80.delay.png) | [tt_100C_1v80.slew.png](kit/tt_100C_1v80.slew.png) |
| tt_100C_1v80 against signoff's ngspice | [tt_100C_1v80.arcs.delay.png](kit/tt_100C_1v80.arcs.delay.png) | [tt_100C_1v80.arcs.slew.png](kit/tt_100C_1v80.arcs.slew.png) |
| tt_100C_1v80 sky130_fd_sc_hd__a21oi_1 against the kit | [tt_100C_1v80.sky130_fd_sc_hd__a21oi_1.delay.png](kit/tt_100C_1v80.sky130_fd_sc_hd__a21oi_1.delay.png) | [tt_100C_1v80.sky130_fd_sc_hd__a21oi_1.slew.png](kit/tt_100C_1v80.sky130_fd_sc_hd__a21oi_1.slew.png) |
| tt_100C_1v80 sky130_fd_sc_hd__clkinv_8 against the kit | [tt_100C_1v80.sky130_fd_sc_hd__clkinv_8.delay.png](kit/tt_100C_1v80.sky130_fd_sc_hd__clkinv_8.delay.png) | [tt_100C_1v80.sky130_fd_sc_hd__clkinv_8.slew.png](kit/tt_100C_1v80.sky130_fd_sc_hd__clkinv_8.slew.png) |
| tt_100C_1v80 sky130_fd_sc_hd__inv_2 against the kit | [tt_100C_1v80.sky130_fd_sc_hd__inv_2.delay.png](kit/tt_100C_1v80.sky130_fd_sc_hd__inv_2.delay.png) | [tt_100C_1v80.sky130_fd_sc_hd__inv_2.slew.png](kit/tt_100C_1v80.sky130_fd_sc_hd__inv_2.slew.png) |
| tt_100C_1v80 sky130_fd_sc_hd__mux2i_1 against the kit | [tt_100C_1v80.sky130_fd_sc_hd__mux2i_1.delay.png](kit/tt_100C_1v80.sky130_fd_sc_hd__mux2i_1.delay.png) | [tt_100C_1v80.sky130_fd_sc_hd__mux2i_1.slew.png](kit/tt_100C_1v80.sky130_fd_sc_hd__mux2i_1.slew.png) |
| tt_100C_1v80 sky130_fd_sc_hd__nand3_1 against the kit | [tt_100C_1v80.sky130_fd_sc_hd__nand3_1.delay.png](kit/tt_100C_1v80.sky130_fd_sc_hd__nand3_1.delay.png) | [tt_100C_1v80.sky130_fd_sc_hd__nand3_1.slew.png](kit/tt_100C_1v80.sky130_fd_sc_hd__nand3_1.slew.png) |
| tt_100C_1v80 sky130_fd_sc_hd__nor2_4 against the kit | [tt_100C_1v80.sky130_fd_sc_hd__nor2_4.delay.png](kit/tt_100C_1v80.sky130_fd_sc_hd__nor2_4.delay.png) | [tt_100C_1v80.sky130_fd_sc_hd__nor2_4.slew.png](kit/tt_100C_1v80.sky130_fd_sc_hd__nor2_4.slew.png) |
| ss_n40C_1v60 against the kit | [ss_n40C_1v60.delay.png](kit/ss_n40C_1v60.delay.png) | [ss_n40C_1v60.slew.png](kit/ss_n40C_1v60.slew.png) |
| ss_n40C_1v60 against signoff's ngspice | [ss_n40C_1v60.arcs.delay.png](kit/ss_n40C_1v60.arcs.delay.png) | [ss_n40C_1v60.arcs.slew.png](kit/ss_n40C_1v60.arcs.slew.png) |
| ss_n40C_1v60 sky130_fd_sc_hd__a21oi_1 against the kit | [ss_n40C_1v60.sky130_fd_sc_hd__a21oi_1.delay.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__a21oi_1.delay.png) | [ss_n40C_1v60.sky130_fd_sc_hd__a21oi_1.slew.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__a21oi_1.slew.png) |
| ss_n40C_1v60 sky130_fd_sc_hd__clkinv_8 against the kit | [ss_n40C_1v60.sky130_fd_sc_hd__clkinv_8.delay.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__clkinv_8.delay.png) | [ss_n40C_1v60.sky130_fd_sc_hd__clkinv_8.slew.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__clkinv_8.slew.png) |
| ss_n40C_1v60 sky130_fd_sc_hd__inv_2 against the kit | [ss_n40C_1v60.sky130_fd_sc_hd__inv_2.delay.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__inv_2.delay.png) | [ss_n40C_1v60.sky130_fd_sc_hd__inv_2.slew.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__inv_2.slew.png) |
| ss_n40C_1v60 sky130_fd_sc_hd__mux2i_1 against the kit | [ss_n40C_1v60.sky130_fd_sc_hd__mux2i_1.delay.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__mux2i_1.delay.png) | [ss_n40C_1v60.sky130_fd_sc_hd__mux2i_1.slew.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__mux2i_1.slew.png) |
| ss_n40C_1v60 sky130_fd_sc_hd__nand3_1 against the kit | [ss_n40C_1v60.sky130_fd_sc_hd__nand3_1.delay.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__nand3_1.delay.png) | [ss_n40C_1v60.sky130_fd_sc_hd__nand3_1.slew.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__nand3_1.slew.png) |
| ss_n40C_1v60 sky130_fd_sc_hd__nor2_4 against the kit | [ss_n40C_1v60.sky130_fd_sc_hd__nor2_4.delay.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__nor2_4.delay.png) | [ss_n40C_1v60.sky130_fd_sc_hd__nor2_4.slew.png](kit/ss_n40C_1v60.sky130_fd_sc_hd__nor2_4.slew.png) |
| ss_100C_1v60 against the kit | [ss_100C_1v60.delay.png](kit/ss_100C_1v60.delay.png) | [ss_100C_1v60.slew.png](kit/ss_100C_1v60.slew.png) |
| ss_100C_1v60 against signoff's ngspice | [ss_100C_1v60.arcs.delay.png](kit/ss_100C_1v60.arcs.delay.png) | [ss_100C_1v60.arcs.slew.png](kit/ss_100C_1v60.arcs.slew.png) |
| ss_100C_1v60 sky130_fd_sc_hd__a21oi_1 against the kit | [ss_100C_1v60.sky130_fd_sc_hd__a21oi_1.delay.png](kit/ss_100C_1v60.sky130_fd_sc_hd__a21oi_1.delay.png) | [ss_100C_1v60.sky130_fd_sc_hd__a21oi_1.slew.png](kit/ss_100C_1v60.sky130_fd_sc_hd__a21oi_1.slew.png) |
| ss_100C_1v60 sky130_fd_sc_hd__clkinv_8 against the kit | [ss_100C_1v60.sky130_fd_sc_hd__clkinv_8.delay.png](kit/ss_100C_1v60.sky130_fd_sc_hd__clkinv_8.delay.png) | [ss_100C_1v60.sky130_fd_sc_hd__clkinv_8.slew.png](kit/ss_100C_1v60.sky130_fd_sc_hd__clkinv_8.slew.png) |
| ss_100C_1v60 sky130_fd_sc_hd__inv_2 against the kit | [ss_100C_1v60.sky130_fd_sc_hd__inv_2.delay.png](kit/ss_100C_1v60.sky130_fd_sc_hd__inv_2.delay.png) | [ss_100C_1v60.sky130_fd_sc_hd__inv_2.slew.png](kit/ss_100C_1v60.sky130_fd_sc_hd__inv_2.slew.png) |
| ss_100C_1v60 sky130_fd_sc_hd__mux2i_1 against the kit | [ss_100C_1v60.sky130_fd_sc_hd__mux2i_1.delay.png](kit/ss_100C_1v60.sky130_fd_sc_hd__mux2i_1.delay.png) | [ss_100C_1v60.sky130_fd_sc_hd__mux2i_1.slew.png](kit/ss_100C_1v60.sky130_fd_sc_hd__mux2i_1.slew.png) |
| ss_100C_1v60 sky130_fd_sc_hd__nand3_1 against the kit | [ss_100C_1v60.sky130_fd_sc_hd__nand3_1.delay.png](kit/ss_100C_1v60.sky130_fd_sc_hd__nand3_1.delay.png) | [ss_100C_1v60.sky130_fd_sc_hd__nand3_1.slew.png](kit/ss_100C_1v60.sky130_fd_sc_hd__nand3_1.slew.png) |
| ss_100C_1v60 sky130_fd_sc_hd__nor2_4 against the kit | [ss_100C_1v60.sky130_fd_sc_hd__nor2_4.delay.png](kit/ss_100C_1v60.sky130_fd_sc_hd__nor2_4.delay.png) | [ss_100C_1v60.sky130_fd_sc_hd__nor2_4.slew.png](kit/ss_100C_1v60.sky130_fd_sc_hd__nor2_4.slew.png) |
| ff_n40C_1v95 against the kit | [ff_n40C_1v95.delay.png](kit/ff_n40C_1v95.delay.png) | [ff_n40C_1v95.slew.png](kit/ff_n40C_1v95.slew.png) |
| ff_n40C_1v95 against signoff's ngspice | [ff_n40C_1v95.arcs.delay.png](kit/ff_n40C_1v95.arcs.delay.png) | [ff_n40C_1v95.arcs.slew.png](kit/ff_n40C_1v95.arcs.slew.png) |
| ff_n40C_1v95 sky130_fd_sc_hd__a21oi_1 against the kit | [ff_n40C_1v95.sky130_fd_sc_hd__a21oi_1.delay.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__a21oi_1.delay.png) | [ff_n40C_1v95.sky130_fd_sc_hd__a21oi_1.slew.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__a21oi_1.slew.png) |
| ff_n40C_1v95 sky130_fd_sc_hd__clkinv_8 against the kit | [ff_n40C_1v95.sky130_fd_sc_hd__clkinv_8.delay.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__clkinv_8.delay.png) | [ff_n40C_1v95.sky130_fd_sc_hd__clkinv_8.slew.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__clkinv_8.slew.png) |
| ff_n40C_1v95 sky130_fd_sc_hd__inv_2 against the kit | [ff_n40C_1v95.sky130_fd_sc_hd__inv_2.delay.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__inv_2.delay.png) | [ff_n40C_1v95.sky130_fd_sc_hd__inv_2.slew.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__inv_2.slew.png) |
| ff_n40C_1v95 sky130_fd_sc_hd__mux2i_1 against the kit | [ff_n40C_1v95.sky130_fd_sc_hd__mux2i_1.delay.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__mux2i_1.delay.png) | [ff_n40C_1v95.sky130_fd_sc_hd__mux2i_1.slew.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__mux2i_1.slew.png) |
| ff_n40C_1v95 sky130_fd_sc_hd__nand3_1 against the kit | [ff_n40C_1v95.sky130_fd_sc_hd__nand3_1.delay.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__nand3_1.delay.png) | [ff_n40C_1v95.sky130_fd_sc_hd__nand3_1.slew.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__nand3_1.slew.png) |
| ff_n40C_1v95 sky130_fd_sc_hd__nor2_4 against the kit | [ff_n40C_1v95.sky130_fd_sc_hd__nor2_4.delay.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__nor2_4.delay.png) | [ff_n40C_1v95.sky130_fd_sc_hd__nor2_4.slew.png](kit/ff_n40C_1v95.sky130_fd_sc_hd__nor2_4.slew.png) |
| ff_100C_1v95 against the kit | [ff_100C_1v95.delay.png](kit/ff_100C_1v95.delay.png) | [ff_100C_1v95.slew.png](kit/ff_100C_1v95.slew.png) |
| ff_100C_1v95 against signoff's ngspice | [ff_100C_1v95.arcs.delay.png](kit/ff_100C_1v95.arcs.delay.png) | [ff_100C_1v95.arcs.slew.png](kit/ff_100C_1v95.arcs.slew.png) |
| ff_100C_1v95 sky130_fd_sc_hd__a21oi_1 against the kit | [ff_100C_1v95.sky130_fd_sc_hd__a21oi_1.delay.png](kit/ff_100C_1v95.sky130_fd_sc_hd__a21oi_1.delay.png) | [ff_100C_1v95.sky130_fd_sc_hd__a21oi_1.slew.png](kit/ff_100C_1v95.sky130_fd_sc_hd__a21oi_1.slew.png) |
| ff_100C_1v95 sky130_fd_sc_hd__clkinv_8 against the kit | [ff_100C_1v95.sky130_fd_sc_hd__clkinv_8.delay.png](kit/ff_100C_1v95.sky130_fd_sc_hd__clkinv_8.delay.png) | [ff_100C_1v95.sky130_fd_sc_hd__clkinv_8.slew.png](kit/ff_100C_1v95.sky130_fd_sc_hd__clkinv_8.slew.png) |
| ff_100C_1v95 sky130_fd_sc_hd__inv_2 against the kit | [ff_100C_1v95.sky130_fd_sc_hd__inv_2.delay.png](kit/ff_100C_1v95.sky130_fd_sc_hd__inv_2.delay.png) | [ff_100C_1v95.sky130_fd_sc_hd__inv_2.slew.png](kit/ff_100C_1v95.sky130_fd_sc_hd__inv_2.slew.png) |
| ff_100C_1v95 sky130_fd_sc_hd__mux2i_1 against the kit | [ff_100C_1v95.sky130_fd_sc_hd__mux2i_1.delay.png](kit/ff_100C_1v95.sky130_fd_sc_hd__mux2i_1.delay.png) | [ff_100C_1v95.sky130_fd_sc_hd__mux2i_1.slew.png](kit/ff_100C_1v95.sky130_fd_sc_hd__mux2i_1.slew.png) |
| ff_100C_1v95 sky130_fd_sc_hd__nand3_1 against the kit | [ff_100C_1v95.sky130_fd_sc_hd__nand3_1.delay.png](kit/ff_100C_1v95.sky130_fd_sc_hd__nand3_1.delay.png) | [ff_100C_1v95.sky130_fd_sc_hd__nand3_1.slew.png](kit/ff_100C_1v95.sky130_fd_sc_hd__nand3_1.slew.png) |
| ff_100C_1v95 sky130_fd_sc_hd__nor2_4 against the kit | [ff_100C_1v95.sky130_fd_sc_hd__nor2_4.delay.png](kit/ff_100C_1v95.sky130_fd_sc_hd__nor2_4.delay.png) | [ff_100C_1v95.sky130_fd_sc_hd__nor2_4.slew.png](kit/ff_100C_1v95.sky130_fd_sc_hd__nor2_4.slew.png) |

![tt_025C_1v80 delay against the kit](kit/tt_025C_1v80.delay.png)

![tt_025C_1v80 slew against the kit](kit/tt_025C_1v80.slew.png)

![tt_100C_1v80 delay against the kit](kit/tt_100C_1v80.delay.png)

![tt_100C_1v80 slew against the kit](kit/tt_100C_1v80.slew.png)

![ss_n40C_1v60 delay against the kit](kit/ss_n40C_1v60.delay.png)

![ss_n40C_1v60 slew against the kit](kit/ss_n40C_1v60.slew.png)

![ss_100C_1v60 delay against the kit](kit/ss_100C_1v60.delay.png)

![ss_100C_1v60 slew against the kit](kit/ss_100C_1v60.slew.png)

![ff_n40C_1v95 delay against the kit](kit/ff_n40C_1v95.delay.png)

![ff_n40C_1v95 slew against the kit](kit/ff_n40C_1v95.slew.png)

![ff_100C_1v95 delay against the kit](kit/ff_100C_1v95.delay.png)

![ff_100C_1v95 slew against the kit](kit/ff_100C_1v95.slew.png)
