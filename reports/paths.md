# Timed paths

Written by uftex from run make on config/default.toml, commit c1919af. Yosys mapped tests/cases/designs/adder4.v to the cells of one family of each library, and OpenSTA timed it with tests/cases/designs/adder4.sdc (input transition 0.1 ns, output load 0.005 pF) and listed its paths longest first. The longest path that an input vector sensitises was simulated in ngspice with every instance replaced by its transistor netlist, the side inputs held at that vector and the start input driven by the constraint file's ramp. The gate holds |STA - ngspice| / ngspice within 10% on every family and library.

## 1. Worst error of each family

The largest error of each family is given in the following table.

| Family | Library | Path | STA (ns) | ngspice (ns) | Error (%) | Gate |
|---|---|---|---|---|---|---|
| lvt | uftex__tt_125C_1v80 | b[0] fall -> s[3] rise | 0.58978 | 0.57075 | +3.33 | pass |
| svt | uftex__tt_125C_1v80 | b[0] rise -> s[3] fall | 0.66748 | 0.63399 | +5.28 | pass |

## 2. Every library

The simulated path of every family and library is given in the following table. Longer false paths counts the listed paths above it that no vector sensitises, and the longest STA delay is that of the first of them.

| Family | Library | Path | Cells | STA (ns) | ngspice (ns) | Error (%) | Vector | Longer false paths | Longest STA (ns) |
|---|---|---|---|---|---|---|---|---|---|
| svt | uftex__tt_n40C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66949 | 0.65550 | +2.13 | a=1110 b=0001 cin=1 | 3 | 0.71143 |
| lvt | uftex__tt_n40C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.60114 | 0.58356 | +3.01 | a=1110 b=0001 cin=1 | 2 | 0.63824 |
| svt | uftex__tt_n15C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66712 | 0.65376 | +2.04 | a=1110 b=0001 cin=1 | 3 | 0.70732 |
| lvt | uftex__tt_n15C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.59745 | 0.58042 | +2.93 | a=1110 b=0001 cin=1 | 2 | 0.63358 |
| svt | uftex__tt_000C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66591 | 0.65274 | +2.02 | a=1110 b=0001 cin=1 | 3 | 0.70517 |
| lvt | uftex__tt_000C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.59558 | 0.57869 | +2.92 | a=1110 b=0001 cin=1 | 2 | 0.63119 |
| svt | uftex__tt_025C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66449 | 0.65119 | +2.04 | a=1110 b=0001 cin=1 | 3 | 0.70223 |
| lvt | uftex__tt_025C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.59293 | 0.57617 | +2.91 | a=1110 b=0001 cin=1 | 3 | 0.62781 |
| svt | uftex__tt_050C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66328 | 0.64982 | +2.07 | a=1110 b=0001 cin=1 | 5 | 0.69985 |
| lvt | uftex__tt_050C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.59107 | 0.57413 | +2.95 | a=1110 b=0001 cin=1 | 3 | 0.62546 |
| svt | uftex__tt_075C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66286 | 0.64859 | +2.20 | a=1110 b=0001 cin=1 | 6 | 0.69831 |
| lvt | uftex__tt_075C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.59001 | 0.57254 | +3.05 | a=1110 b=0001 cin=1 | 3 | 0.62385 |
| svt | uftex__tt_100C_1v80 | b[0] rise -> s[3] fall | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66150 | 0.62873 | +5.21 | a=1110 b=0000 cin=1 | 4 | 0.69959 |
| lvt | uftex__tt_100C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.58963 | 0.57141 | +3.19 | a=1110 b=0001 cin=1 | 4 | 0.62294 |
| svt | uftex__tt_125C_1v80 | b[0] rise -> s[3] fall | uftex__nor2_svt uftex__nor2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__nand2_svt uftex__inv_svt uftex__nor2_svt | 0.66748 | 0.63399 | +5.28 | a=1110 b=0000 cin=1 | 4 | 0.70348 |
| lvt | uftex__tt_125C_1v80 | b[0] fall -> s[3] rise | uftex__nor2_lvt uftex__nor2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__nand2_lvt uftex__inv_lvt uftex__nor2_lvt | 0.58978 | 0.57075 | +3.33 | a=1110 b=0001 cin=1 | 6 | 0.62264 |
