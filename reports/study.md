# Solver study

Written by uftex from run make on config/default.toml. Delay and slew of every cell, arc and output edge come from the table-model solver at the reference condition, over the study supplies (0.90 V to 1.95 V) at every qualified and probe temperature. Each value is the slowest sensitising side state. Rows outside -40 C to 125 C come from tables outside the qualified range and are marked extrapolated. The full grid of every side state is in the study CSV of each corner, and each cell's delay against temperature is drawn in study.CELL.png beside this report.

## 1. Temperature difference

D is delay(125 C) - delay(-40 C) at one supply, and the last column counts the sign changes of D over the study supplies.

| Corner | Cell | Arc | Edge | D at 0.90 V (ps) | D at 1.95 V (ps) | Sign changes |
|---|---|---|---|---|---|---|
| tt | uftex__inv_lvt | A->Y | fall | -9.2 | 6.0 | 1 |
| tt | uftex__inv_lvt | A->Y | rise | -1118.4 | -13.6 | 0 |
| tt | uftex__inv_svt | A->Y | fall | -78.7 | 5.7 | 1 |
| tt | uftex__inv_svt | A->Y | rise | -1131.3 | -14.4 | 0 |
| tt | uftex__nand2_lvt | A->Y | fall | -12.1 | 10.9 | 1 |
| tt | uftex__nand2_lvt | A->Y | rise | -1214.3 | -13.9 | 0 |
| tt | uftex__nand2_lvt | B->Y | fall | -7.6 | 9.0 | 1 |
| tt | uftex__nand2_lvt | B->Y | rise | -1356.9 | -14.1 | 0 |
| tt | uftex__nand2_svt | A->Y | fall | -239.3 | 11.6 | 1 |
| tt | uftex__nand2_svt | A->Y | rise | -1224.6 | -14.6 | 0 |
| tt | uftex__nand2_svt | B->Y | fall | -248.0 | 10.4 | 1 |
| tt | uftex__nand2_svt | B->Y | rise | -1345.2 | -14.7 | 0 |
| tt | uftex__nor2_lvt | A->Y | fall | -8.3 | 6.2 | 1 |
| tt | uftex__nor2_lvt | A->Y | rise | -5265.1 | -17.2 | 0 |
| tt | uftex__nor2_lvt | B->Y | fall | 3.2 | 7.6 | 0 |
| tt | uftex__nor2_lvt | B->Y | rise | -5776.8 | -24.8 | 0 |
| tt | uftex__nor2_svt | A->Y | fall | -82.0 | 6.2 | 1 |
| tt | uftex__nor2_svt | A->Y | rise | -5374.3 | -18.3 | 0 |
| tt | uftex__nor2_svt | B->Y | fall | -61.5 | 7.9 | 1 |
| tt | uftex__nor2_svt | B->Y | rise | -5882.1 | -25.6 | 0 |

## 2. Delay over temperature

Each table gives the delay in picoseconds at 4 of the study supplies.

### 2.1 uftex__inv_lvt, tt

The delay of uftex__inv_lvt at the tt corner is given in the following table.

| Arc | Edge | T (C) | Extrapolated | 0.90 V | 1.25 V | 1.60 V | 1.95 V |
|---|---|---|---|---|---|---|---|
| A->Y | fall | -55 | extrapolated | 141.4 | 76.5 | 52.1 | 36.4 |
| A->Y | fall | -40 | no | 139.6 | 76.5 | 52.3 | 36.8 |
| A->Y | fall | -15 | no | 137.1 | 76.6 | 52.6 | 37.4 |
| A->Y | fall | 0 | no | 135.9 | 76.6 | 52.8 | 37.9 |
| A->Y | fall | 25 | no | 134.3 | 76.7 | 53.2 | 38.7 |
| A->Y | fall | 50 | no | 133.0 | 76.9 | 53.7 | 39.6 |
| A->Y | fall | 75 | no | 132.0 | 77.1 | 54.3 | 40.6 |
| A->Y | fall | 100 | no | 131.1 | 77.4 | 54.9 | 41.6 |
| A->Y | fall | 125 | no | 130.4 | 77.7 | 55.7 | 42.8 |
| A->Y | fall | 150 | extrapolated | 129.9 | 78.1 | 56.5 | 44.0 |
| A->Y | rise | -55 | extrapolated | 2153.8 | 178.4 | 101.3 | 76.9 |
| A->Y | rise | -40 | no | 1300.7 | 167.1 | 98.7 | 75.6 |
| A->Y | rise | -15 | no | 712.0 | 151.7 | 94.6 | 73.4 |
| A->Y | rise | 0 | no | 546.4 | 143.9 | 92.4 | 72.1 |
| A->Y | rise | 25 | no | 389.2 | 132.8 | 88.8 | 69.9 |
| A->Y | rise | 50 | no | 301.7 | 123.5 | 85.5 | 67.9 |
| A->Y | rise | 75 | no | 246.8 | 115.5 | 82.3 | 65.8 |
| A->Y | rise | 100 | no | 209.4 | 108.5 | 79.2 | 63.9 |
| A->Y | rise | 125 | no | 182.2 | 102.3 | 76.2 | 62.0 |
| A->Y | rise | 150 | extrapolated | 161.5 | 96.8 | 73.3 | 60.2 |

### 2.2 uftex__inv_svt, tt

The delay of uftex__inv_svt at the tt corner is given in the following table.

| Arc | Edge | T (C) | Extrapolated | 0.90 V | 1.25 V | 1.60 V | 1.95 V |
|---|---|---|---|---|---|---|---|
| A->Y | fall | -55 | extrapolated | 298.5 | 94.9 | 65.8 | 47.5 |
| A->Y | fall | -40 | no | 281.5 | 95.1 | 66.2 | 47.9 |
| A->Y | fall | -15 | no | 259.7 | 95.3 | 66.7 | 48.7 |
| A->Y | fall | 0 | no | 249.5 | 95.5 | 67.0 | 49.2 |
| A->Y | fall | 25 | no | 235.8 | 95.6 | 67.4 | 50.1 |
| A->Y | fall | 50 | no | 225.0 | 95.7 | 67.9 | 50.9 |
| A->Y | fall | 75 | no | 216.2 | 95.8 | 68.4 | 51.8 |
| A->Y | fall | 100 | no | 208.9 | 95.9 | 68.9 | 52.7 |
| A->Y | fall | 125 | no | 202.8 | 95.9 | 69.4 | 53.7 |
| A->Y | fall | 150 | extrapolated | 197.5 | 96.0 | 70.0 | 54.6 |
| A->Y | rise | -55 | extrapolated | 2178.2 | 180.5 | 102.2 | 77.1 |
| A->Y | rise | -40 | no | 1314.9 | 169.1 | 99.6 | 75.7 |
| A->Y | rise | -15 | no | 719.3 | 153.4 | 95.4 | 73.3 |
| A->Y | rise | 0 | no | 551.8 | 145.5 | 93.0 | 72.0 |
| A->Y | rise | 25 | no | 392.8 | 134.2 | 89.3 | 69.7 |
| A->Y | rise | 50 | no | 304.3 | 124.7 | 85.9 | 67.5 |
| A->Y | rise | 75 | no | 248.9 | 116.5 | 82.7 | 65.3 |
| A->Y | rise | 100 | no | 211.1 | 109.4 | 79.4 | 63.3 |
| A->Y | rise | 125 | no | 183.6 | 103.1 | 76.3 | 61.3 |
| A->Y | rise | 150 | extrapolated | 162.7 | 97.4 | 73.3 | 59.3 |

### 2.3 uftex__nand2_lvt, tt

The delay of uftex__nand2_lvt at the tt corner is given in the following table.

| Arc | Edge | T (C) | Extrapolated | 0.90 V | 1.25 V | 1.60 V | 1.95 V |
|---|---|---|---|---|---|---|---|
| A->Y | fall | -55 | extrapolated | 252.2 | 97.8 | 67.3 | 49.7 |
| A->Y | fall | -40 | no | 248.5 | 98.7 | 68.1 | 50.6 |
| A->Y | fall | -15 | no | 244.0 | 100.1 | 69.3 | 52.0 |
| A->Y | fall | 0 | no | 242.1 | 101.0 | 70.1 | 52.9 |
| A->Y | fall | 25 | no | 239.7 | 102.5 | 71.4 | 54.5 |
| A->Y | fall | 50 | no | 238.2 | 104.0 | 72.8 | 56.2 |
| A->Y | fall | 75 | no | 237.2 | 105.5 | 74.3 | 57.9 |
| A->Y | fall | 100 | no | 236.7 | 107.0 | 75.8 | 59.6 |
| A->Y | fall | 125 | no | 236.4 | 108.7 | 77.4 | 61.5 |
| A->Y | fall | 150 | extrapolated | 236.4 | 110.4 | 79.1 | 63.4 |
| A->Y | rise | -55 | extrapolated | 2335.4 | 188.4 | 105.3 | 79.7 |
| A->Y | rise | -40 | no | 1408.2 | 176.3 | 102.7 | 78.4 |
| A->Y | rise | -15 | no | 768.5 | 159.9 | 98.5 | 76.2 |
| A->Y | rise | 0 | no | 588.6 | 151.6 | 96.1 | 74.9 |
| A->Y | rise | 25 | no | 418.0 | 139.9 | 92.4 | 72.7 |
| A->Y | rise | 50 | no | 323.1 | 129.9 | 89.0 | 70.6 |
| A->Y | rise | 75 | no | 263.7 | 121.5 | 85.8 | 68.5 |
| A->Y | rise | 100 | no | 223.3 | 114.1 | 82.7 | 66.5 |
| A->Y | rise | 125 | no | 193.9 | 107.5 | 79.7 | 64.5 |
| A->Y | rise | 150 | extrapolated | 171.6 | 101.7 | 76.8 | 62.5 |
| B->Y | fall | -55 | extrapolated | 271.9 | 103.0 | 68.4 | 49.4 |
| B->Y | fall | -40 | no | 268.7 | 104.1 | 69.1 | 50.1 |
| B->Y | fall | -15 | no | 265.0 | 105.9 | 70.3 | 51.2 |
| B->Y | fall | 0 | no | 263.6 | 107.0 | 71.1 | 52.0 |
| B->Y | fall | 25 | no | 262.2 | 108.9 | 72.4 | 53.3 |
| B->Y | fall | 50 | no | 261.4 | 110.7 | 73.8 | 54.6 |
| B->Y | fall | 75 | no | 261.0 | 112.5 | 75.2 | 56.0 |
| B->Y | fall | 100 | no | 260.9 | 114.3 | 76.6 | 57.5 |
| B->Y | fall | 125 | no | 261.1 | 116.1 | 78.1 | 59.1 |
| B->Y | fall | 150 | extrapolated | 261.4 | 117.9 | 79.7 | 60.8 |
| B->Y | rise | -55 | extrapolated | 2604.9 | 209.8 | 116.1 | 87.3 |
| B->Y | rise | -40 | no | 1570.3 | 196.2 | 113.1 | 86.0 |
| B->Y | rise | -15 | no | 855.4 | 177.6 | 108.4 | 83.8 |
| B->Y | rise | 0 | no | 654.2 | 168.2 | 105.7 | 82.5 |
| B->Y | rise | 25 | no | 463.4 | 154.9 | 101.5 | 80.3 |
| B->Y | rise | 50 | no | 357.3 | 143.7 | 97.7 | 78.1 |
| B->Y | rise | 75 | no | 291.0 | 134.2 | 94.1 | 76.0 |
| B->Y | rise | 100 | no | 246.0 | 125.9 | 90.7 | 73.9 |
| B->Y | rise | 125 | no | 213.4 | 118.6 | 87.6 | 71.8 |
| B->Y | rise | 150 | extrapolated | 188.5 | 112.0 | 84.6 | 69.8 |

### 2.4 uftex__nand2_svt, tt

The delay of uftex__nand2_svt at the tt corner is given in the following table.

| Arc | Edge | T (C) | Extrapolated | 0.90 V | 1.25 V | 1.60 V | 1.95 V |
|---|---|---|---|---|---|---|---|
| A->Y | fall | -55 | extrapolated | 710.6 | 131.8 | 83.8 | 62.5 |
| A->Y | fall | -40 | no | 650.3 | 133.1 | 84.8 | 63.5 |
| A->Y | fall | -15 | no | 577.5 | 135.1 | 86.3 | 65.3 |
| A->Y | fall | 0 | no | 545.0 | 136.2 | 87.3 | 66.3 |
| A->Y | fall | 25 | no | 503.0 | 137.8 | 88.9 | 68.1 |
| A->Y | fall | 50 | no | 471.4 | 139.2 | 90.4 | 69.8 |
| A->Y | fall | 75 | no | 446.7 | 140.5 | 91.9 | 71.6 |
| A->Y | fall | 100 | no | 427.1 | 141.8 | 93.5 | 73.4 |
| A->Y | fall | 125 | no | 411.0 | 142.9 | 95.0 | 75.1 |
| A->Y | fall | 150 | extrapolated | 397.6 | 144.1 | 96.6 | 77.0 |
| A->Y | rise | -55 | extrapolated | 2355.4 | 190.6 | 106.4 | 80.0 |
| A->Y | rise | -40 | no | 1419.7 | 178.4 | 103.6 | 78.6 |
| A->Y | rise | -15 | no | 774.3 | 161.7 | 99.3 | 76.3 |
| A->Y | rise | 0 | no | 592.9 | 153.3 | 96.9 | 75.0 |
| A->Y | rise | 25 | no | 420.8 | 141.3 | 93.1 | 72.7 |
| A->Y | rise | 50 | no | 325.2 | 131.2 | 89.5 | 70.5 |
| A->Y | rise | 75 | no | 265.4 | 122.6 | 86.2 | 68.3 |
| A->Y | rise | 100 | no | 224.6 | 115.0 | 83.1 | 66.2 |
| A->Y | rise | 125 | no | 195.0 | 108.3 | 80.0 | 64.1 |
| A->Y | rise | 150 | extrapolated | 172.5 | 102.4 | 76.9 | 62.1 |
| B->Y | fall | -55 | extrapolated | 764.1 | 142.8 | 87.5 | 63.5 |
| B->Y | fall | -40 | no | 701.6 | 144.5 | 88.6 | 64.4 |
| B->Y | fall | -15 | no | 626.1 | 147.1 | 90.5 | 66.0 |
| B->Y | fall | 0 | no | 592.6 | 148.6 | 91.7 | 66.9 |
| B->Y | fall | 25 | no | 549.4 | 150.8 | 93.5 | 68.5 |
| B->Y | fall | 50 | no | 517.1 | 152.9 | 95.3 | 70.1 |
| B->Y | fall | 75 | no | 491.8 | 154.7 | 97.0 | 71.7 |
| B->Y | fall | 100 | no | 471.1 | 156.1 | 98.6 | 73.3 |
| B->Y | fall | 125 | no | 453.5 | 157.3 | 100.0 | 74.8 |
| B->Y | fall | 150 | extrapolated | 438.6 | 158.3 | 101.4 | 76.4 |
| B->Y | rise | -55 | extrapolated | 2583.6 | 210.7 | 117.4 | 88.4 |
| B->Y | rise | -40 | no | 1556.8 | 197.0 | 114.4 | 87.0 |
| B->Y | rise | -15 | no | 847.6 | 178.4 | 109.6 | 84.7 |
| B->Y | rise | 0 | no | 648.2 | 169.0 | 106.9 | 83.3 |
| B->Y | rise | 25 | no | 459.1 | 155.7 | 102.7 | 81.1 |
| B->Y | rise | 50 | no | 354.0 | 144.5 | 98.8 | 78.8 |
| B->Y | rise | 75 | no | 288.4 | 135.0 | 95.1 | 76.6 |
| B->Y | rise | 100 | no | 243.9 | 126.6 | 91.6 | 74.4 |
| B->Y | rise | 125 | no | 211.6 | 119.3 | 88.4 | 72.3 |
| B->Y | rise | 150 | extrapolated | 187.0 | 112.7 | 85.4 | 70.2 |

### 2.5 uftex__nor2_lvt, tt

The delay of uftex__nor2_lvt at the tt corner is given in the following table.

| Arc | Edge | T (C) | Extrapolated | 0.90 V | 1.25 V | 1.60 V | 1.95 V |
|---|---|---|---|---|---|---|---|
| A->Y | fall | -55 | extrapolated | 146.2 | 78.6 | 54.4 | 38.8 |
| A->Y | fall | -40 | no | 144.4 | 78.7 | 54.6 | 39.2 |
| A->Y | fall | -15 | no | 141.9 | 78.9 | 55.1 | 40.0 |
| A->Y | fall | 0 | no | 140.7 | 79.0 | 55.4 | 40.4 |
| A->Y | fall | 25 | no | 139.2 | 79.3 | 55.9 | 41.3 |
| A->Y | fall | 50 | no | 138.0 | 79.6 | 56.5 | 42.2 |
| A->Y | fall | 75 | no | 137.2 | 79.9 | 57.2 | 43.2 |
| A->Y | fall | 100 | no | 136.6 | 80.3 | 57.9 | 44.3 |
| A->Y | fall | 125 | no | 136.1 | 80.8 | 58.7 | 45.4 |
| A->Y | fall | 150 | extrapolated | 135.8 | 81.3 | 59.6 | 46.6 |
| A->Y | rise | -55 | extrapolated | 11336.4 | 376.8 | 163.7 | 113.1 |
| A->Y | rise | -40 | no | 5642.6 | 341.1 | 158.2 | 111.2 |
| A->Y | rise | -15 | no | 2408.5 | 295.6 | 149.7 | 108.1 |
| A->Y | rise | 0 | no | 1663.9 | 274.0 | 145.1 | 106.4 |
| A->Y | rise | 25 | no | 1043.0 | 244.7 | 138.0 | 103.6 |
| A->Y | rise | 50 | no | 738.1 | 221.3 | 131.7 | 101.0 |
| A->Y | rise | 75 | no | 563.7 | 202.2 | 126.0 | 98.5 |
| A->Y | rise | 100 | no | 453.1 | 186.3 | 120.9 | 96.2 |
| A->Y | rise | 125 | no | 377.5 | 173.0 | 116.4 | 94.0 |
| A->Y | rise | 150 | extrapolated | 322.9 | 161.6 | 112.2 | 92.0 |
| B->Y | fall | -55 | extrapolated | 146.7 | 81.6 | 59.5 | 44.9 |
| B->Y | fall | -40 | no | 145.9 | 82.1 | 60.0 | 45.5 |
| B->Y | fall | -15 | no | 145.2 | 82.9 | 60.9 | 46.5 |
| B->Y | fall | 0 | no | 145.1 | 83.4 | 61.5 | 47.1 |
| B->Y | fall | 25 | no | 145.3 | 84.2 | 62.4 | 48.2 |
| B->Y | fall | 50 | no | 145.9 | 85.1 | 63.4 | 49.4 |
| B->Y | fall | 75 | no | 146.8 | 86.0 | 64.4 | 50.5 |
| B->Y | fall | 100 | no | 147.9 | 87.0 | 65.5 | 51.8 |
| B->Y | fall | 125 | no | 149.2 | 88.0 | 66.6 | 53.1 |
| B->Y | fall | 150 | extrapolated | 150.4 | 89.1 | 67.7 | 54.4 |
| B->Y | rise | -55 | extrapolated | 12360.6 | 429.5 | 190.0 | 127.5 |
| B->Y | rise | -40 | no | 6219.4 | 391.2 | 184.0 | 125.1 |
| B->Y | rise | -15 | no | 2696.2 | 342.2 | 174.7 | 121.1 |
| B->Y | rise | 0 | no | 1875.5 | 318.8 | 169.4 | 118.6 |
| B->Y | rise | 25 | no | 1185.8 | 286.7 | 161.0 | 114.5 |
| B->Y | rise | 50 | no | 845.3 | 260.7 | 153.3 | 110.6 |
| B->Y | rise | 75 | no | 650.5 | 239.2 | 146.1 | 106.9 |
| B->Y | rise | 100 | no | 527.0 | 221.0 | 139.4 | 103.5 |
| B->Y | rise | 125 | no | 442.6 | 205.3 | 133.1 | 100.3 |
| B->Y | rise | 150 | extrapolated | 381.5 | 191.5 | 127.3 | 97.3 |

### 2.6 uftex__nor2_svt, tt

The delay of uftex__nor2_svt at the tt corner is given in the following table.

| Arc | Edge | T (C) | Extrapolated | 0.90 V | 1.25 V | 1.60 V | 1.95 V |
|---|---|---|---|---|---|---|---|
| A->Y | fall | -55 | extrapolated | 315.3 | 97.9 | 68.4 | 50.1 |
| A->Y | fall | -40 | no | 297.2 | 98.2 | 68.8 | 50.7 |
| A->Y | fall | -15 | no | 274.1 | 98.6 | 69.4 | 51.6 |
| A->Y | fall | 0 | no | 263.3 | 98.9 | 69.8 | 52.1 |
| A->Y | fall | 25 | no | 248.9 | 99.2 | 70.4 | 53.0 |
| A->Y | fall | 50 | no | 237.7 | 99.5 | 71.0 | 54.0 |
| A->Y | fall | 75 | no | 228.7 | 99.7 | 71.6 | 54.9 |
| A->Y | fall | 100 | no | 221.3 | 100.0 | 72.3 | 55.9 |
| A->Y | fall | 125 | no | 215.1 | 100.2 | 72.9 | 56.8 |
| A->Y | fall | 150 | extrapolated | 209.8 | 100.4 | 73.5 | 57.8 |
| A->Y | rise | -55 | extrapolated | 11570.8 | 386.0 | 167.2 | 114.5 |
| A->Y | rise | -40 | no | 5758.4 | 349.3 | 161.4 | 112.5 |
| A->Y | rise | -15 | no | 2457.0 | 302.5 | 152.6 | 109.2 |
| A->Y | rise | 0 | no | 1697.0 | 280.3 | 147.8 | 107.3 |
| A->Y | rise | 25 | no | 1063.2 | 250.2 | 140.5 | 104.3 |
| A->Y | rise | 50 | no | 752.0 | 226.1 | 133.9 | 101.5 |
| A->Y | rise | 75 | no | 574.0 | 206.5 | 127.9 | 98.9 |
| A->Y | rise | 100 | no | 461.2 | 190.1 | 122.5 | 96.5 |
| A->Y | rise | 125 | no | 384.1 | 176.2 | 117.7 | 94.2 |
| A->Y | rise | 150 | extrapolated | 328.4 | 164.4 | 113.3 | 92.0 |
| B->Y | fall | -55 | extrapolated | 322.2 | 102.1 | 73.6 | 56.4 |
| B->Y | fall | -40 | no | 307.0 | 103.0 | 74.3 | 57.2 |
| B->Y | fall | -15 | no | 288.2 | 104.3 | 75.4 | 58.4 |
| B->Y | fall | 0 | no | 279.7 | 105.1 | 76.1 | 59.1 |
| B->Y | fall | 25 | no | 268.8 | 106.3 | 77.2 | 60.4 |
| B->Y | fall | 50 | no | 260.7 | 107.5 | 78.2 | 61.5 |
| B->Y | fall | 75 | no | 254.5 | 108.7 | 79.3 | 62.7 |
| B->Y | fall | 100 | no | 249.6 | 109.7 | 80.2 | 63.9 |
| B->Y | fall | 125 | no | 245.5 | 110.7 | 81.2 | 65.1 |
| B->Y | fall | 150 | extrapolated | 241.9 | 111.6 | 82.1 | 66.2 |
| B->Y | rise | -55 | extrapolated | 12586.2 | 438.2 | 193.1 | 129.5 |
| B->Y | rise | -40 | no | 6330.8 | 398.9 | 187.0 | 127.1 |
| B->Y | rise | -15 | no | 2742.7 | 348.6 | 177.5 | 122.9 |
| B->Y | rise | 0 | no | 1907.2 | 324.6 | 172.1 | 120.4 |
| B->Y | rise | 25 | no | 1205.0 | 291.7 | 163.5 | 116.3 |
| B->Y | rise | 50 | no | 858.4 | 265.1 | 155.6 | 112.2 |
| B->Y | rise | 75 | no | 660.1 | 243.1 | 148.3 | 108.4 |
| B->Y | rise | 100 | no | 534.5 | 224.5 | 141.5 | 104.8 |
| B->Y | rise | 125 | no | 448.7 | 208.4 | 135.2 | 101.4 |
| B->Y | rise | 150 | extrapolated | 386.5 | 194.4 | 129.2 | 98.3 |
