# Timed paths

Written by uftex from run make kit build/default/paths/CORNER.csv for the six kit corners on config/default.toml, commit 7df0dbb. Yosys mapped tests/cases/designs/adder4.v to the cells of one family of each library, and OpenSTA timed it with tests/cases/designs/adder4.sdc (input transition 0.1 ns, output load 0.005 pF) and listed its paths longest first. The longest path that an input vector sensitises was simulated in ngspice with every instance replaced by its transistor netlist, the side inputs held at that vector and the start input driven by the constraint file's ramp. The gate holds |STA - ngspice| / ngspice within 10% on every family and library. Family kit holds the sky130_fd_sc_hd cells of a kit-cell library, simulated on the kit's own netlists at the process, temperature and supply of the library's kit corner.

## 1. Worst error of each family

The largest error of each family is given in the following table.

| Family | Library | Path | STA (ns) | ngspice (ns) | Error (%) | Gate |
|---|---|---|---|---|---|---|
| kit | uftex_hd__ff_100C_1v95 | a[0] fall -> s[3] fall | 0.55991 | 0.53567 | +4.53 | pass |

## 2. Every library

The simulated path of every family and library is given in the following table. Longer false paths counts the listed paths above it that no vector sensitises, and the longest STA delay is that of the first of them.

| Family | Library | Path | Cells | STA (ns) | ngspice (ns) | Error (%) | Vector | Longer false paths | Longest STA (ns) |
|---|---|---|---|---|---|---|---|---|---|
| kit | uftex_hd__tt_025C_1v80 | a[0] rise -> cout rise | sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__inv_2 | 0.80690 | 0.78910 | +2.26 | a=1110 b=0001 cin=0 | 0 | 0.80690 |
| kit | uftex_hd__tt_100C_1v80 | a[0] rise -> s[3] fall | sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_4 | 0.84768 | 0.81553 | +3.94 | a=1110 b=0001 cin=0 | 0 | 0.84768 |
| kit | uftex_hd__ss_n40C_1v60 | a[0] rise -> cout rise | sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__inv_2 | 1.41440 | 1.39165 | +1.63 | a=1110 b=0001 cin=0 | 0 | 1.41440 |
| kit | uftex_hd__ss_100C_1v60 | a[0] rise -> s[3] fall | sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_4 | 1.32187 | 1.27772 | +3.46 | a=1110 b=0001 cin=0 | 0 | 1.32187 |
| kit | uftex_hd__ff_n40C_1v95 | a[0] rise -> cout rise | sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__inv_2 | 0.59218 | 0.58163 | +1.81 | a=1110 b=0001 cin=0 | 0 | 0.59218 |
| kit | uftex_hd__ff_100C_1v95 | a[0] fall -> s[3] fall | sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 | 0.55991 | 0.53567 | +4.53 | a=0111 b=0001 cin=0 | 0 | 0.55991 |
