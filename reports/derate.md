# Temperature derate

Written by uftex from run make on config/default.toml at commit c1919af. The factor k of each cell and table kind is fitted by least squares to value(T) / value(25 C) = 1 + k (T - 25 C) over the qualified temperatures, at the reference condition (input transition 0.1 ns, load 0.005 pF), on the arc that is slowest at 25 C. Each library carries the same line about its own nom_temperature T0 as k / (1 + k (T0 - 25 C)). A row at a probe temperature is marked extrapolated and does not enter the fit.

## 1. Factors

The factor of every cell and table kind and the largest residual of its line over the qualified temperatures are given in the following table. A large residual is the error of a linear derate at that temperature, and the cell is kept.

| Corner | Cell | Table | Arc | k_temp (1/C) | Largest residual (%) | At (C) |
|---|---|---|---|---|---|---|
| tt | uftex__inv_svt | cell_rise | A->Y | -0.0014330 | 0.49 | 125 |
| tt | uftex__inv_svt | rise_transition | A->Y | +0.0001516 | 0.53 | -40 |
| tt | uftex__inv_svt | cell_fall | A->Y | +0.0004442 | 0.55 | 50 |
| tt | uftex__inv_svt | fall_transition | A->Y | +0.0009702 | 0.45 | -40 |
| tt | uftex__nand2_svt | cell_rise | B->Y | -0.0012825 | 0.49 | -40 |
| tt | uftex__nand2_svt | rise_transition | B->Y | +0.0000246 | 1.13 | -40 |
| tt | uftex__nand2_svt | cell_fall | B->Y | +0.0008313 | 0.21 | -40 |
| tt | uftex__nand2_svt | fall_transition | A->Y | +0.0016586 | 0.20 | 125 |
| tt | uftex__nor2_svt | cell_rise | B->Y | -0.0015182 | 0.87 | -40 |
| tt | uftex__nor2_svt | rise_transition | A->Y | -0.0004651 | 1.32 | -40 |
| tt | uftex__nor2_svt | cell_fall | B->Y | +0.0006622 | 0.62 | -40 |
| tt | uftex__nor2_svt | fall_transition | B->Y | +0.0014586 | 0.21 | 50 |
| tt | uftex__inv_lvt | cell_rise | A->Y | -0.0013075 | 0.64 | -40 |
| tt | uftex__inv_lvt | rise_transition | A->Y | +0.0000529 | 0.55 | -40 |
| tt | uftex__inv_lvt | cell_fall | A->Y | +0.0006981 | 1.17 | -40 |
| tt | uftex__inv_lvt | fall_transition | A->Y | +0.0008997 | 0.08 | -40 |
| tt | uftex__nand2_lvt | cell_rise | B->Y | -0.0012415 | 0.61 | -40 |
| tt | uftex__nand2_lvt | rise_transition | B->Y | -0.0000175 | 0.97 | -40 |
| tt | uftex__nand2_lvt | cell_fall | A->Y | +0.0010480 | 0.78 | -40 |
| tt | uftex__nand2_lvt | fall_transition | A->Y | +0.0014998 | 0.09 | 125 |
| tt | uftex__nor2_lvt | cell_rise | B->Y | -0.0015062 | 0.95 | -40 |
| tt | uftex__nor2_lvt | rise_transition | A->Y | -0.0004164 | 1.75 | -40 |
| tt | uftex__nor2_lvt | cell_fall | B->Y | +0.0007952 | 0.39 | -40 |
| tt | uftex__nor2_lvt | fall_transition | B->Y | +0.0013414 | 0.52 | -40 |

## 2. Measured ratios

The value at the reference condition, its ratio to the value at 25 C, the fitted ratio and the residual are given at every temperature in the following table.

| Corner | Cell | Table | T (C) | Value (ns) | Ratio | Fitted | Residual (%) | Mark |
|---|---|---|---|---|---|---|---|---|
| tt | uftex__inv_svt | cell_rise | -40 | 0.08407 | 1.0977 | 1.0931 | +0.46 | - |
| tt | uftex__inv_svt | cell_rise | -15 | 0.08121 | 1.0603 | 1.0573 | +0.30 | - |
| tt | uftex__inv_svt | cell_rise | 0 | 0.07951 | 1.0382 | 1.0358 | +0.23 | - |
| tt | uftex__inv_svt | cell_rise | 25 | 0.07659 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_svt | cell_rise | 50 | 0.07405 | 0.9669 | 0.9642 | +0.27 | - |
| tt | uftex__inv_svt | cell_rise | 75 | 0.07091 | 0.9259 | 0.9284 | -0.24 | - |
| tt | uftex__inv_svt | cell_rise | 100 | 0.06840 | 0.8931 | 0.8925 | +0.06 | - |
| tt | uftex__inv_svt | cell_rise | 125 | 0.06598 | 0.8616 | 0.8567 | +0.49 | - |
| tt | uftex__inv_svt | rise_transition | -40 | 0.05969 | 0.9955 | 0.9901 | +0.53 | - |
| tt | uftex__inv_svt | rise_transition | -15 | 0.05963 | 0.9944 | 0.9939 | +0.05 | - |
| tt | uftex__inv_svt | rise_transition | 0 | 0.05964 | 0.9947 | 0.9962 | -0.15 | - |
| tt | uftex__inv_svt | rise_transition | 25 | 0.05996 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_svt | rise_transition | 50 | 0.05992 | 0.9994 | 1.0038 | -0.44 | - |
| tt | uftex__inv_svt | rise_transition | 75 | 0.06056 | 1.0100 | 1.0076 | +0.24 | - |
| tt | uftex__inv_svt | rise_transition | 100 | 0.06078 | 1.0136 | 1.0114 | +0.22 | - |
| tt | uftex__inv_svt | rise_transition | 125 | 0.06096 | 1.0166 | 1.0152 | +0.15 | - |
| tt | uftex__inv_svt | cell_fall | -40 | 0.05460 | 0.9735 | 0.9711 | +0.24 | - |
| tt | uftex__inv_svt | cell_fall | -15 | 0.05526 | 0.9853 | 0.9822 | +0.31 | - |
| tt | uftex__inv_svt | cell_fall | 0 | 0.05565 | 0.9923 | 0.9889 | +0.34 | - |
| tt | uftex__inv_svt | cell_fall | 25 | 0.05608 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_svt | cell_fall | 50 | 0.05701 | 1.0166 | 1.0111 | +0.55 | - |
| tt | uftex__inv_svt | cell_fall | 75 | 0.05722 | 1.0202 | 1.0222 | -0.20 | - |
| tt | uftex__inv_svt | cell_fall | 100 | 0.05796 | 1.0335 | 1.0333 | +0.01 | - |
| tt | uftex__inv_svt | cell_fall | 125 | 0.05875 | 1.0476 | 1.0444 | +0.31 | - |
| tt | uftex__inv_svt | fall_transition | -40 | 0.03687 | 0.9324 | 0.9369 | -0.45 | - |
| tt | uftex__inv_svt | fall_transition | -15 | 0.03792 | 0.9590 | 0.9612 | -0.22 | - |
| tt | uftex__inv_svt | fall_transition | 0 | 0.03855 | 0.9749 | 0.9757 | -0.09 | - |
| tt | uftex__inv_svt | fall_transition | 25 | 0.03954 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_svt | fall_transition | 50 | 0.04056 | 1.0258 | 1.0243 | +0.15 | - |
| tt | uftex__inv_svt | fall_transition | 75 | 0.04139 | 1.0467 | 1.0485 | -0.18 | - |
| tt | uftex__inv_svt | fall_transition | 100 | 0.04236 | 1.0711 | 1.0728 | -0.16 | - |
| tt | uftex__inv_svt | fall_transition | 125 | 0.04329 | 1.0947 | 1.0970 | -0.23 | - |
| tt | uftex__nand2_svt | cell_rise | -40 | 0.09645 | 1.0882 | 1.0834 | +0.49 | - |
| tt | uftex__nand2_svt | cell_rise | -15 | 0.09337 | 1.0535 | 1.0513 | +0.22 | - |
| tt | uftex__nand2_svt | cell_rise | 0 | 0.09156 | 1.0331 | 1.0321 | +0.11 | - |
| tt | uftex__nand2_svt | cell_rise | 25 | 0.08863 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_svt | cell_rise | 50 | 0.08579 | 0.9680 | 0.9679 | +0.01 | - |
| tt | uftex__nand2_svt | cell_rise | 75 | 0.08290 | 0.9353 | 0.9359 | -0.05 | - |
| tt | uftex__nand2_svt | cell_rise | 100 | 0.08020 | 0.9049 | 0.9038 | +0.11 | - |
| tt | uftex__nand2_svt | cell_rise | 125 | 0.07759 | 0.8755 | 0.8718 | +0.38 | - |
| tt | uftex__nand2_svt | rise_transition | -40 | 0.06855 | 1.0097 | 0.9984 | +1.13 | - |
| tt | uftex__nand2_svt | rise_transition | -15 | 0.06818 | 1.0042 | 0.9990 | +0.52 | - |
| tt | uftex__nand2_svt | rise_transition | 0 | 0.06801 | 1.0017 | 0.9994 | +0.23 | - |
| tt | uftex__nand2_svt | rise_transition | 25 | 0.06789 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_svt | rise_transition | 50 | 0.06789 | 1.0000 | 1.0006 | -0.07 | - |
| tt | uftex__nand2_svt | rise_transition | 75 | 0.06811 | 1.0032 | 1.0012 | +0.19 | - |
| tt | uftex__nand2_svt | rise_transition | 100 | 0.06824 | 1.0051 | 1.0018 | +0.33 | - |
| tt | uftex__nand2_svt | rise_transition | 125 | 0.06852 | 1.0092 | 1.0025 | +0.67 | - |
| tt | uftex__nand2_svt | cell_fall | -40 | 0.07284 | 0.9438 | 0.9460 | -0.21 | - |
| tt | uftex__nand2_svt | cell_fall | -15 | 0.07451 | 0.9654 | 0.9667 | -0.13 | - |
| tt | uftex__nand2_svt | cell_fall | 0 | 0.07551 | 0.9784 | 0.9792 | -0.08 | - |
| tt | uftex__nand2_svt | cell_fall | 25 | 0.07718 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_svt | cell_fall | 50 | 0.07884 | 1.0215 | 1.0208 | +0.07 | - |
| tt | uftex__nand2_svt | cell_fall | 75 | 0.08037 | 1.0413 | 1.0416 | -0.02 | - |
| tt | uftex__nand2_svt | cell_fall | 100 | 0.08194 | 1.0617 | 1.0624 | -0.06 | - |
| tt | uftex__nand2_svt | cell_fall | 125 | 0.08346 | 1.0814 | 1.0831 | -0.17 | - |
| tt | uftex__nand2_svt | fall_transition | -40 | 0.05041 | 0.8904 | 0.8922 | -0.18 | - |
| tt | uftex__nand2_svt | fall_transition | -15 | 0.05280 | 0.9325 | 0.9337 | -0.11 | - |
| tt | uftex__nand2_svt | fall_transition | 0 | 0.05423 | 0.9578 | 0.9585 | -0.07 | - |
| tt | uftex__nand2_svt | fall_transition | 25 | 0.05662 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_svt | fall_transition | 50 | 0.05899 | 1.0418 | 1.0415 | +0.03 | - |
| tt | uftex__nand2_svt | fall_transition | 75 | 0.06135 | 1.0835 | 1.0829 | +0.05 | - |
| tt | uftex__nand2_svt | fall_transition | 100 | 0.06365 | 1.1242 | 1.1244 | -0.02 | - |
| tt | uftex__nand2_svt | fall_transition | 125 | 0.06590 | 1.1638 | 1.1659 | -0.20 | - |
| tt | uftex__nor2_svt | cell_rise | -40 | 0.14673 | 1.1074 | 1.0987 | +0.87 | - |
| tt | uftex__nor2_svt | cell_rise | -15 | 0.14118 | 1.0655 | 1.0607 | +0.48 | - |
| tt | uftex__nor2_svt | cell_rise | 0 | 0.13786 | 1.0405 | 1.0380 | +0.25 | - |
| tt | uftex__nor2_svt | cell_rise | 25 | 0.13250 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_svt | cell_rise | 50 | 0.12731 | 0.9609 | 0.9620 | -0.12 | - |
| tt | uftex__nor2_svt | cell_rise | 75 | 0.12240 | 0.9238 | 0.9241 | -0.03 | - |
| tt | uftex__nor2_svt | cell_rise | 100 | 0.11772 | 0.8885 | 0.8861 | +0.24 | - |
| tt | uftex__nor2_svt | cell_rise | 125 | 0.11330 | 0.8551 | 0.8482 | +0.69 | - |
| tt | uftex__nor2_svt | rise_transition | -40 | 0.12100 | 1.0435 | 1.0302 | +1.32 | - |
| tt | uftex__nor2_svt | rise_transition | -15 | 0.11877 | 1.0242 | 1.0186 | +0.56 | - |
| tt | uftex__nor2_svt | rise_transition | 0 | 0.11762 | 1.0143 | 1.0116 | +0.27 | - |
| tt | uftex__nor2_svt | rise_transition | 25 | 0.11596 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_svt | rise_transition | 50 | 0.11458 | 0.9881 | 0.9884 | -0.03 | - |
| tt | uftex__nor2_svt | rise_transition | 75 | 0.11344 | 0.9783 | 0.9767 | +0.15 | - |
| tt | uftex__nor2_svt | rise_transition | 100 | 0.11249 | 0.9701 | 0.9651 | +0.50 | - |
| tt | uftex__nor2_svt | rise_transition | 125 | 0.11139 | 0.9606 | 0.9535 | +0.71 | - |
| tt | uftex__nor2_svt | cell_fall | -40 | 0.06274 | 0.9507 | 0.9570 | -0.62 | - |
| tt | uftex__nor2_svt | cell_fall | -15 | 0.06391 | 0.9684 | 0.9735 | -0.51 | - |
| tt | uftex__nor2_svt | cell_fall | 0 | 0.06460 | 0.9789 | 0.9834 | -0.46 | - |
| tt | uftex__nor2_svt | cell_fall | 25 | 0.06599 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_svt | cell_fall | 50 | 0.06686 | 1.0132 | 1.0166 | -0.34 | - |
| tt | uftex__nor2_svt | cell_fall | 75 | 0.06798 | 1.0301 | 1.0331 | -0.30 | - |
| tt | uftex__nor2_svt | cell_fall | 100 | 0.06908 | 1.0468 | 1.0497 | -0.29 | - |
| tt | uftex__nor2_svt | cell_fall | 125 | 0.07018 | 1.0635 | 1.0662 | -0.27 | - |
| tt | uftex__nor2_svt | fall_transition | -40 | 0.03968 | 0.9063 | 0.9052 | +0.11 | - |
| tt | uftex__nor2_svt | fall_transition | -15 | 0.04121 | 0.9413 | 0.9417 | -0.04 | - |
| tt | uftex__nor2_svt | fall_transition | 0 | 0.04215 | 0.9627 | 0.9635 | -0.08 | - |
| tt | uftex__nor2_svt | fall_transition | 25 | 0.04378 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_svt | fall_transition | 50 | 0.04528 | 1.0343 | 1.0365 | -0.21 | - |
| tt | uftex__nor2_svt | fall_transition | 75 | 0.04692 | 1.0717 | 1.0729 | -0.12 | - |
| tt | uftex__nor2_svt | fall_transition | 100 | 0.04854 | 1.1088 | 1.1094 | -0.06 | - |
| tt | uftex__nor2_svt | fall_transition | 125 | 0.05025 | 1.1478 | 1.1459 | +0.20 | - |
| tt | uftex__inv_lvt | cell_rise | -40 | 0.08361 | 1.0914 | 1.0850 | +0.64 | - |
| tt | uftex__inv_lvt | cell_rise | -15 | 0.08086 | 1.0556 | 1.0523 | +0.33 | - |
| tt | uftex__inv_lvt | cell_rise | 0 | 0.07924 | 1.0344 | 1.0327 | +0.17 | - |
| tt | uftex__inv_lvt | cell_rise | 25 | 0.07660 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_lvt | cell_rise | 50 | 0.07406 | 0.9667 | 0.9673 | -0.06 | - |
| tt | uftex__inv_lvt | cell_rise | 75 | 0.07160 | 0.9347 | 0.9346 | +0.01 | - |
| tt | uftex__inv_lvt | cell_rise | 100 | 0.06924 | 0.9038 | 0.9019 | +0.19 | - |
| tt | uftex__inv_lvt | cell_rise | 125 | 0.06694 | 0.8739 | 0.8693 | +0.46 | - |
| tt | uftex__inv_lvt | rise_transition | -40 | 0.05928 | 1.0020 | 0.9966 | +0.55 | - |
| tt | uftex__inv_lvt | rise_transition | -15 | 0.05915 | 0.9998 | 0.9979 | +0.20 | - |
| tt | uftex__inv_lvt | rise_transition | 0 | 0.05913 | 0.9995 | 0.9987 | +0.08 | - |
| tt | uftex__inv_lvt | rise_transition | 25 | 0.05916 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_lvt | rise_transition | 50 | 0.05922 | 1.0010 | 1.0013 | -0.04 | - |
| tt | uftex__inv_lvt | rise_transition | 75 | 0.05934 | 1.0030 | 1.0026 | +0.04 | - |
| tt | uftex__inv_lvt | rise_transition | 100 | 0.05950 | 1.0058 | 1.0040 | +0.18 | - |
| tt | uftex__inv_lvt | rise_transition | 125 | 0.05965 | 1.0084 | 1.0053 | +0.31 | - |
| tt | uftex__inv_lvt | cell_fall | -40 | 0.04233 | 0.9663 | 0.9546 | +1.17 | - |
| tt | uftex__inv_lvt | cell_fall | -15 | 0.04283 | 0.9778 | 0.9721 | +0.57 | - |
| tt | uftex__inv_lvt | cell_fall | 0 | 0.04317 | 0.9856 | 0.9825 | +0.31 | - |
| tt | uftex__inv_lvt | cell_fall | 25 | 0.04380 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_lvt | cell_fall | 50 | 0.04452 | 1.0165 | 1.0175 | -0.09 | - |
| tt | uftex__inv_lvt | cell_fall | 75 | 0.04533 | 1.0350 | 1.0349 | +0.01 | - |
| tt | uftex__inv_lvt | cell_fall | 100 | 0.04623 | 1.0556 | 1.0524 | +0.32 | - |
| tt | uftex__inv_lvt | cell_fall | 125 | 0.04723 | 1.0783 | 1.0698 | +0.84 | - |
| tt | uftex__inv_lvt | fall_transition | -40 | 0.03579 | 0.9407 | 0.9415 | -0.08 | - |
| tt | uftex__inv_lvt | fall_transition | -15 | 0.03669 | 0.9643 | 0.9640 | +0.03 | - |
| tt | uftex__inv_lvt | fall_transition | 0 | 0.03721 | 0.9779 | 0.9775 | +0.04 | - |
| tt | uftex__inv_lvt | fall_transition | 25 | 0.03805 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__inv_lvt | fall_transition | 50 | 0.03890 | 1.0224 | 1.0225 | -0.01 | - |
| tt | uftex__inv_lvt | fall_transition | 75 | 0.03973 | 1.0443 | 1.0450 | -0.06 | - |
| tt | uftex__inv_lvt | fall_transition | 100 | 0.04060 | 1.0670 | 1.0675 | -0.05 | - |
| tt | uftex__inv_lvt | fall_transition | 125 | 0.04148 | 1.0904 | 1.0900 | +0.04 | - |
| tt | uftex__nand2_lvt | cell_rise | -40 | 0.09520 | 1.0868 | 1.0807 | +0.61 | - |
| tt | uftex__nand2_lvt | cell_rise | -15 | 0.09220 | 1.0525 | 1.0497 | +0.28 | - |
| tt | uftex__nand2_lvt | cell_rise | 0 | 0.09044 | 1.0325 | 1.0310 | +0.15 | - |
| tt | uftex__nand2_lvt | cell_rise | 25 | 0.08760 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_lvt | cell_rise | 50 | 0.08485 | 0.9686 | 0.9690 | -0.04 | - |
| tt | uftex__nand2_lvt | cell_rise | 75 | 0.08217 | 0.9381 | 0.9379 | +0.02 | - |
| tt | uftex__nand2_lvt | cell_rise | 100 | 0.07959 | 0.9086 | 0.9069 | +0.17 | - |
| tt | uftex__nand2_lvt | cell_rise | 125 | 0.07709 | 0.8800 | 0.8758 | +0.42 | - |
| tt | uftex__nand2_lvt | rise_transition | -40 | 0.06870 | 1.0109 | 1.0011 | +0.97 | - |
| tt | uftex__nand2_lvt | rise_transition | -15 | 0.06830 | 1.0051 | 1.0007 | +0.44 | - |
| tt | uftex__nand2_lvt | rise_transition | 0 | 0.06812 | 1.0024 | 1.0004 | +0.20 | - |
| tt | uftex__nand2_lvt | rise_transition | 25 | 0.06796 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_lvt | rise_transition | 50 | 0.06791 | 0.9994 | 0.9996 | -0.02 | - |
| tt | uftex__nand2_lvt | rise_transition | 75 | 0.06795 | 0.9999 | 0.9991 | +0.08 | - |
| tt | uftex__nand2_lvt | rise_transition | 100 | 0.06805 | 1.0013 | 0.9987 | +0.26 | - |
| tt | uftex__nand2_lvt | rise_transition | 125 | 0.06826 | 1.0045 | 0.9983 | +0.62 | - |
| tt | uftex__nand2_lvt | cell_fall | -40 | 0.05622 | 0.9397 | 0.9319 | +0.78 | - |
| tt | uftex__nand2_lvt | cell_fall | -15 | 0.05755 | 0.9619 | 0.9581 | +0.38 | - |
| tt | uftex__nand2_lvt | cell_fall | 0 | 0.05838 | 0.9759 | 0.9738 | +0.21 | - |
| tt | uftex__nand2_lvt | cell_fall | 25 | 0.05983 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_lvt | cell_fall | 50 | 0.06136 | 1.0256 | 1.0262 | -0.06 | - |
| tt | uftex__nand2_lvt | cell_fall | 75 | 0.06297 | 1.0526 | 1.0524 | +0.02 | - |
| tt | uftex__nand2_lvt | cell_fall | 100 | 0.06466 | 1.0808 | 1.0786 | +0.22 | - |
| tt | uftex__nand2_lvt | cell_fall | 125 | 0.06643 | 1.1103 | 1.1048 | +0.55 | - |
| tt | uftex__nand2_lvt | fall_transition | -40 | 0.04626 | 0.9030 | 0.9025 | +0.05 | - |
| tt | uftex__nand2_lvt | fall_transition | -15 | 0.04817 | 0.9403 | 0.9400 | +0.03 | - |
| tt | uftex__nand2_lvt | fall_transition | 0 | 0.04929 | 0.9622 | 0.9625 | -0.03 | - |
| tt | uftex__nand2_lvt | fall_transition | 25 | 0.05123 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nand2_lvt | fall_transition | 50 | 0.05313 | 1.0370 | 1.0375 | -0.05 | - |
| tt | uftex__nand2_lvt | fall_transition | 75 | 0.05504 | 1.0744 | 1.0750 | -0.06 | - |
| tt | uftex__nand2_lvt | fall_transition | 100 | 0.05699 | 1.1123 | 1.1125 | -0.01 | - |
| tt | uftex__nand2_lvt | fall_transition | 125 | 0.05896 | 1.1508 | 1.1500 | +0.09 | - |
| tt | uftex__nor2_lvt | cell_rise | -40 | 0.14450 | 1.1075 | 1.0979 | +0.95 | - |
| tt | uftex__nor2_lvt | cell_rise | -15 | 0.13905 | 1.0657 | 1.0602 | +0.55 | - |
| tt | uftex__nor2_lvt | cell_rise | 0 | 0.13579 | 1.0407 | 1.0377 | +0.30 | - |
| tt | uftex__nor2_lvt | cell_rise | 25 | 0.13048 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_lvt | cell_rise | 50 | 0.12542 | 0.9612 | 0.9623 | -0.11 | - |
| tt | uftex__nor2_lvt | cell_rise | 75 | 0.12063 | 0.9245 | 0.9247 | -0.02 | - |
| tt | uftex__nor2_lvt | cell_rise | 100 | 0.11614 | 0.8901 | 0.8870 | +0.30 | - |
| tt | uftex__nor2_lvt | cell_rise | 125 | 0.11177 | 0.8566 | 0.8494 | +0.72 | - |
| tt | uftex__nor2_lvt | rise_transition | -40 | 0.11797 | 1.0446 | 1.0271 | +1.75 | - |
| tt | uftex__nor2_lvt | rise_transition | -15 | 0.11572 | 1.0246 | 1.0167 | +0.80 | - |
| tt | uftex__nor2_lvt | rise_transition | 0 | 0.11461 | 1.0148 | 1.0104 | +0.44 | - |
| tt | uftex__nor2_lvt | rise_transition | 25 | 0.11294 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_lvt | rise_transition | 50 | 0.11156 | 0.9878 | 0.9896 | -0.18 | - |
| tt | uftex__nor2_lvt | rise_transition | 75 | 0.11104 | 0.9832 | 0.9792 | +0.41 | - |
| tt | uftex__nor2_lvt | rise_transition | 100 | 0.11010 | 0.9748 | 0.9688 | +0.61 | - |
| tt | uftex__nor2_lvt | rise_transition | 125 | 0.10931 | 0.9679 | 0.9584 | +0.95 | - |
| tt | uftex__nor2_lvt | cell_fall | -40 | 0.05031 | 0.9522 | 0.9483 | +0.39 | - |
| tt | uftex__nor2_lvt | cell_fall | -15 | 0.05124 | 0.9698 | 0.9682 | +0.16 | - |
| tt | uftex__nor2_lvt | cell_fall | 0 | 0.05183 | 0.9809 | 0.9801 | +0.08 | - |
| tt | uftex__nor2_lvt | cell_fall | 25 | 0.05283 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_lvt | cell_fall | 50 | 0.05387 | 1.0196 | 1.0199 | -0.03 | - |
| tt | uftex__nor2_lvt | cell_fall | 75 | 0.05497 | 1.0405 | 1.0398 | +0.08 | - |
| tt | uftex__nor2_lvt | cell_fall | 100 | 0.05614 | 1.0626 | 1.0596 | +0.29 | - |
| tt | uftex__nor2_lvt | cell_fall | 125 | 0.05708 | 1.0804 | 1.0795 | +0.09 | - |
| tt | uftex__nor2_lvt | fall_transition | -40 | 0.03824 | 0.9180 | 0.9128 | +0.52 | - |
| tt | uftex__nor2_lvt | fall_transition | -15 | 0.03952 | 0.9488 | 0.9463 | +0.25 | - |
| tt | uftex__nor2_lvt | fall_transition | 0 | 0.04032 | 0.9679 | 0.9665 | +0.15 | - |
| tt | uftex__nor2_lvt | fall_transition | 25 | 0.04165 | 1.0000 | 1.0000 | +0.00 | - |
| tt | uftex__nor2_lvt | fall_transition | 50 | 0.04302 | 1.0329 | 1.0335 | -0.06 | - |
| tt | uftex__nor2_lvt | fall_transition | 75 | 0.04444 | 1.0669 | 1.0671 | -0.01 | - |
| tt | uftex__nor2_lvt | fall_transition | 100 | 0.04590 | 1.1019 | 1.1006 | +0.13 | - |
| tt | uftex__nor2_lvt | fall_transition | 125 | 0.04740 | 1.1381 | 1.1341 | +0.40 | - |

## 3. OpenSTA against the characterised libraries

OpenSTA read the 25 C library of each corner, selected the operating_conditions of each other qualified temperature with set_operating_conditions and reported the arc of each fit at the reference condition. The same arc was reported from the library characterised at that temperature. The difference is the error of the linear derate at that point, a reported figure and not a gate. Every derated value was also checked against value(25 C) (1 + k (T - 25 C)) with the factor read from the library, within 0.1%.

The largest difference of each family is given in the following table.

| Family | Cell | Table | T (C) | Difference (ps) | Difference (%) |
|---|---|---|---|---|---|
| lvt | uftex__nor2_lvt | rise_transition | -40 | -1.98 | -1.68 |
| svt | uftex__nor2_svt | rise_transition | -40 | -1.54 | -1.27 |

Every cell, table kind and temperature is given in the following table.

| Corner | Cell | Table | Arc | T (C) | Derated (ns) | Characterised (ns) | Difference (ps) | Difference (%) | Mark |
|---|---|---|---|---|---|---|---|---|---|
| tt | uftex__inv_svt | cell_rise | A->Y | -40 | 0.08372 | 0.08407 | -0.35 | -0.42 | - |
| tt | uftex__inv_svt | cell_rise | A->Y | -15 | 0.08098 | 0.08121 | -0.23 | -0.29 | - |
| tt | uftex__inv_svt | cell_rise | A->Y | 0 | 0.07933 | 0.07951 | -0.18 | -0.22 | - |
| tt | uftex__inv_svt | cell_rise | A->Y | 50 | 0.07384 | 0.07405 | -0.21 | -0.28 | - |
| tt | uftex__inv_svt | cell_rise | A->Y | 75 | 0.07110 | 0.07091 | +0.19 | +0.26 | - |
| tt | uftex__inv_svt | cell_rise | A->Y | 100 | 0.06836 | 0.06840 | -0.05 | -0.07 | - |
| tt | uftex__inv_svt | cell_rise | A->Y | 125 | 0.06561 | 0.06598 | -0.37 | -0.56 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | -40 | 0.05937 | 0.05969 | -0.32 | -0.53 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | -15 | 0.05960 | 0.05963 | -0.03 | -0.05 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | 0 | 0.05974 | 0.05964 | +0.09 | +0.15 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | 50 | 0.06019 | 0.05992 | +0.27 | +0.44 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | 75 | 0.06042 | 0.06056 | -0.14 | -0.24 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | 100 | 0.06064 | 0.06078 | -0.13 | -0.22 | - |
| tt | uftex__inv_svt | rise_transition | A->Y | 125 | 0.06087 | 0.06096 | -0.09 | -0.15 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | -40 | 0.05446 | 0.05460 | -0.13 | -0.24 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | -15 | 0.05509 | 0.05526 | -0.17 | -0.31 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | 0 | 0.05546 | 0.05565 | -0.19 | -0.35 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | 50 | 0.05671 | 0.05701 | -0.31 | -0.54 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | 75 | 0.05733 | 0.05722 | +0.11 | +0.20 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | 100 | 0.05795 | 0.05796 | -0.01 | -0.01 | - |
| tt | uftex__inv_svt | cell_fall | A->Y | 125 | 0.05858 | 0.05875 | -0.18 | -0.30 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | -40 | 0.03705 | 0.03687 | +0.18 | +0.48 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | -15 | 0.03801 | 0.03792 | +0.09 | +0.23 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | 0 | 0.03858 | 0.03855 | +0.03 | +0.09 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | 50 | 0.04050 | 0.04056 | -0.06 | -0.15 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | 75 | 0.04146 | 0.04139 | +0.07 | +0.17 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | 100 | 0.04242 | 0.04236 | +0.06 | +0.15 | - |
| tt | uftex__inv_svt | fall_transition | A->Y | 125 | 0.04338 | 0.04329 | +0.09 | +0.21 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | -40 | 0.09601 | 0.09645 | -0.43 | -0.45 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | -15 | 0.09317 | 0.09337 | -0.20 | -0.21 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | 0 | 0.09147 | 0.09156 | -0.09 | -0.10 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | 50 | 0.08579 | 0.08579 | -0.00 | -0.01 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | 75 | 0.08294 | 0.08290 | +0.05 | +0.06 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | 100 | 0.08010 | 0.08020 | -0.10 | -0.12 | - |
| tt | uftex__nand2_svt | cell_rise | B->Y | 125 | 0.07726 | 0.07759 | -0.33 | -0.43 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | -40 | 0.06778 | 0.06855 | -0.77 | -1.12 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | -15 | 0.06783 | 0.06818 | -0.35 | -0.52 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | 0 | 0.06785 | 0.06801 | -0.16 | -0.23 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | 50 | 0.06793 | 0.06789 | +0.04 | +0.07 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | 75 | 0.06798 | 0.06811 | -0.13 | -0.19 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | 100 | 0.06802 | 0.06824 | -0.22 | -0.33 | - |
| tt | uftex__nand2_svt | rise_transition | B->Y | 125 | 0.06806 | 0.06852 | -0.46 | -0.67 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | -40 | 0.07301 | 0.07284 | +0.16 | +0.23 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | -15 | 0.07461 | 0.07451 | +0.10 | +0.14 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | 0 | 0.07557 | 0.07551 | +0.06 | +0.09 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | 50 | 0.07878 | 0.07884 | -0.06 | -0.07 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | 75 | 0.08039 | 0.08037 | +0.02 | +0.02 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | 100 | 0.08199 | 0.08194 | +0.05 | +0.06 | - |
| tt | uftex__nand2_svt | cell_fall | B->Y | 125 | 0.08359 | 0.08346 | +0.13 | +0.16 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | -40 | 0.05052 | 0.05041 | +0.10 | +0.21 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | -15 | 0.05286 | 0.05280 | +0.06 | +0.12 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | 0 | 0.05427 | 0.05423 | +0.04 | +0.08 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | 50 | 0.05897 | 0.05899 | -0.02 | -0.03 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | 75 | 0.06132 | 0.06135 | -0.03 | -0.05 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | 100 | 0.06366 | 0.06365 | +0.01 | +0.02 | - |
| tt | uftex__nand2_svt | fall_transition | A->Y | 125 | 0.06601 | 0.06590 | +0.11 | +0.17 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | -40 | 0.14557 | 0.14673 | -1.16 | -0.79 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | -15 | 0.14054 | 0.14118 | -0.63 | -0.45 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | 0 | 0.13753 | 0.13786 | -0.34 | -0.25 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | 50 | 0.12747 | 0.12731 | +0.16 | +0.12 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | 75 | 0.12244 | 0.12240 | +0.04 | +0.03 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | 100 | 0.11741 | 0.11772 | -0.31 | -0.27 | - |
| tt | uftex__nor2_svt | cell_rise | B->Y | 125 | 0.11238 | 0.11330 | -0.91 | -0.81 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | -40 | 0.11946 | 0.12100 | -1.54 | -1.27 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | -15 | 0.11812 | 0.11877 | -0.65 | -0.55 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | 0 | 0.11731 | 0.11762 | -0.31 | -0.27 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | 50 | 0.11461 | 0.11458 | +0.03 | +0.03 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | 75 | 0.11326 | 0.11344 | -0.18 | -0.16 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | 100 | 0.11191 | 0.11249 | -0.58 | -0.52 | - |
| tt | uftex__nor2_svt | rise_transition | A->Y | 125 | 0.11057 | 0.11139 | -0.82 | -0.74 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | -40 | 0.06315 | 0.06274 | +0.41 | +0.66 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | -15 | 0.06425 | 0.06391 | +0.33 | +0.52 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | 0 | 0.06490 | 0.06460 | +0.30 | +0.47 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | 50 | 0.06709 | 0.06686 | +0.22 | +0.34 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | 75 | 0.06818 | 0.06798 | +0.20 | +0.29 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | 100 | 0.06927 | 0.06908 | +0.19 | +0.27 | - |
| tt | uftex__nor2_svt | cell_fall | B->Y | 125 | 0.07036 | 0.07018 | +0.18 | +0.26 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | -40 | 0.03963 | 0.03968 | -0.05 | -0.13 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | -15 | 0.04123 | 0.04121 | +0.02 | +0.04 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | 0 | 0.04218 | 0.04215 | +0.04 | +0.09 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | 50 | 0.04538 | 0.04528 | +0.09 | +0.21 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | 75 | 0.04697 | 0.04692 | +0.05 | +0.11 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | 100 | 0.04857 | 0.04854 | +0.03 | +0.05 | - |
| tt | uftex__nor2_svt | fall_transition | B->Y | 125 | 0.05017 | 0.05025 | -0.09 | -0.17 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | -40 | 0.08311 | 0.08361 | -0.49 | -0.59 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | -15 | 0.08061 | 0.08086 | -0.25 | -0.31 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | 0 | 0.07911 | 0.07924 | -0.13 | -0.17 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | 50 | 0.07410 | 0.07406 | +0.04 | +0.06 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | 75 | 0.07160 | 0.07160 | -0.00 | -0.01 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | 100 | 0.06909 | 0.06924 | -0.14 | -0.21 | - |
| tt | uftex__inv_lvt | cell_rise | A->Y | 125 | 0.06659 | 0.06694 | -0.36 | -0.53 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | -40 | 0.05896 | 0.05928 | -0.32 | -0.54 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | -15 | 0.05903 | 0.05915 | -0.12 | -0.20 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | 0 | 0.05908 | 0.05913 | -0.05 | -0.08 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | 50 | 0.05924 | 0.05922 | +0.02 | +0.04 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | 75 | 0.05932 | 0.05934 | -0.02 | -0.04 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | 100 | 0.05939 | 0.05950 | -0.11 | -0.18 | - |
| tt | uftex__inv_lvt | rise_transition | A->Y | 125 | 0.05947 | 0.05965 | -0.18 | -0.30 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | -40 | 0.04181 | 0.04233 | -0.51 | -1.21 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | -15 | 0.04258 | 0.04283 | -0.25 | -0.59 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | 0 | 0.04304 | 0.04317 | -0.14 | -0.31 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | 50 | 0.04457 | 0.04452 | +0.04 | +0.09 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | 75 | 0.04533 | 0.04533 | -0.00 | -0.01 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | 100 | 0.04609 | 0.04623 | -0.14 | -0.30 | - |
| tt | uftex__inv_lvt | cell_fall | A->Y | 125 | 0.04686 | 0.04723 | -0.37 | -0.78 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | -40 | 0.03582 | 0.03579 | +0.03 | +0.09 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | -15 | 0.03668 | 0.03669 | -0.01 | -0.03 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | 0 | 0.03719 | 0.03721 | -0.01 | -0.04 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | 50 | 0.03890 | 0.03890 | +0.01 | +0.01 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | 75 | 0.03976 | 0.03973 | +0.02 | +0.06 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | 100 | 0.04061 | 0.04060 | +0.02 | +0.04 | - |
| tt | uftex__inv_lvt | fall_transition | A->Y | 125 | 0.04147 | 0.04148 | -0.01 | -0.04 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | -40 | 0.09467 | 0.09520 | -0.54 | -0.56 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | -15 | 0.09195 | 0.09220 | -0.25 | -0.27 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | 0 | 0.09032 | 0.09044 | -0.13 | -0.14 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | 50 | 0.08488 | 0.08485 | +0.03 | +0.04 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | 75 | 0.08216 | 0.08217 | -0.01 | -0.02 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | 100 | 0.07944 | 0.07959 | -0.15 | -0.19 | - |
| tt | uftex__nand2_lvt | cell_rise | B->Y | 125 | 0.07672 | 0.07709 | -0.37 | -0.48 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | -40 | 0.06803 | 0.06870 | -0.66 | -0.96 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | -15 | 0.06800 | 0.06830 | -0.30 | -0.43 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | 0 | 0.06799 | 0.06812 | -0.14 | -0.20 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | 50 | 0.06793 | 0.06791 | +0.01 | +0.02 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | 75 | 0.06790 | 0.06795 | -0.05 | -0.08 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | 100 | 0.06787 | 0.06805 | -0.18 | -0.26 | - |
| tt | uftex__nand2_lvt | rise_transition | B->Y | 125 | 0.06784 | 0.06826 | -0.42 | -0.62 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | -40 | 0.05575 | 0.05622 | -0.47 | -0.83 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | -15 | 0.05732 | 0.05755 | -0.23 | -0.40 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | 0 | 0.05826 | 0.05838 | -0.12 | -0.21 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | 50 | 0.06139 | 0.06136 | +0.03 | +0.06 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | 75 | 0.06296 | 0.06297 | -0.01 | -0.01 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | 100 | 0.06453 | 0.06466 | -0.13 | -0.20 | - |
| tt | uftex__nand2_lvt | cell_fall | A->Y | 125 | 0.06610 | 0.06643 | -0.33 | -0.50 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | -40 | 0.04624 | 0.04626 | -0.02 | -0.05 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | -15 | 0.04816 | 0.04817 | -0.01 | -0.03 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | 0 | 0.04931 | 0.04929 | +0.02 | +0.03 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | 50 | 0.05315 | 0.05313 | +0.03 | +0.05 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | 75 | 0.05507 | 0.05504 | +0.03 | +0.06 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | 100 | 0.05699 | 0.05699 | +0.01 | +0.01 | - |
| tt | uftex__nand2_lvt | fall_transition | A->Y | 125 | 0.05891 | 0.05896 | -0.04 | -0.07 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | -40 | 0.14326 | 0.14450 | -1.25 | -0.86 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | -15 | 0.13834 | 0.13905 | -0.71 | -0.51 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | 0 | 0.13539 | 0.13579 | -0.40 | -0.29 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | 50 | 0.12557 | 0.12542 | +0.15 | +0.12 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | 75 | 0.12065 | 0.12063 | +0.02 | +0.02 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | 100 | 0.11574 | 0.11614 | -0.40 | -0.34 | - |
| tt | uftex__nor2_lvt | cell_rise | B->Y | 125 | 0.11083 | 0.11177 | -0.94 | -0.84 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | -40 | 0.11599 | 0.11797 | -1.98 | -1.68 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | -15 | 0.11482 | 0.11572 | -0.90 | -0.78 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | 0 | 0.11411 | 0.11461 | -0.50 | -0.43 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | 50 | 0.11176 | 0.11156 | +0.20 | +0.18 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | 75 | 0.11058 | 0.11104 | -0.46 | -0.41 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | 100 | 0.10941 | 0.11010 | -0.69 | -0.62 | - |
| tt | uftex__nor2_lvt | rise_transition | A->Y | 125 | 0.10823 | 0.10931 | -1.08 | -0.99 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | -40 | 0.05010 | 0.05031 | -0.21 | -0.41 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | -15 | 0.05115 | 0.05124 | -0.08 | -0.16 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | 0 | 0.05178 | 0.05183 | -0.04 | -0.08 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | 50 | 0.05388 | 0.05387 | +0.01 | +0.03 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | 75 | 0.05493 | 0.05497 | -0.04 | -0.07 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | 100 | 0.05598 | 0.05614 | -0.15 | -0.28 | - |
| tt | uftex__nor2_lvt | cell_fall | B->Y | 125 | 0.05704 | 0.05708 | -0.05 | -0.08 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | -40 | 0.03802 | 0.03824 | -0.22 | -0.57 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | -15 | 0.03942 | 0.03952 | -0.10 | -0.26 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | 0 | 0.04026 | 0.04032 | -0.06 | -0.15 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | 50 | 0.04305 | 0.04302 | +0.03 | +0.06 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | 75 | 0.04445 | 0.04444 | +0.01 | +0.01 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | 100 | 0.04584 | 0.04590 | -0.06 | -0.12 | - |
| tt | uftex__nor2_lvt | fall_transition | B->Y | 125 | 0.04724 | 0.04740 | -0.17 | -0.35 | - |
