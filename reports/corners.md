# Corner sweep: 15 points, 1365 figures, 589 s

Worst value of each figure in bold. VDD 1.8 V, schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.2143 pA | 1.031 pA | 418.8 pA |
| ss | 0.2293 pA | 0.38 pA | 148.4 pA |
| ff | 0.22 pA | 6.172 pA | 1560 pA |
| sf | 0.227 pA | 3.72 pA | 463.5 pA |
| fs | 0.2145 pA | 3.381 pA | **1622 pA** |

**cell8t half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**cell8t half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**cell8t half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**cell8t hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**cell8t hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**cell8t hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**cell8t leak_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.2139 pA | 0.8527 pA | 396 pA |
| ss | 0.2293 pA | 0.3498 pA | 144.1 pA |
| ff | **0.2136 pA** | 4.827 pA | 1444 pA |
| sf | 0.2227 pA | 2.659 pA | 359.9 pA |
| fs | 0.2145 pA | 3.352 pA | 1619 pA |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **0.2143 pA** | 1.031 pA | 418.8 pA |
| ss | 0.2293 pA | 0.38 pA | 148.4 pA |
| ff | 0.22 pA | 6.172 pA | 1560 pA |
| sf | 0.227 pA | 3.72 pA | 463.5 pA |
| fs | 0.2145 pA | 3.381 pA | 1622 pA |

**cell8t leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.2079 pA | 0.634 pA | 338.9 pA |
| ss | 0.2238 pA | 0.3053 pA | 116.4 pA |
| ff | **0.2009 pA** | 3.276 pA | 1268 pA |
| sf | 0.2122 pA | 1.388 pA | 194.1 pA |
| fs | 0.209 pA | 3.309 pA | 1592 pA |

**cell8t ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 5 count | **3 count** | **3 count** |
| ss | 5 count | **3 count** | **3 count** |
| ff | 5 count | **3 count** | **3 count** |
| sf | 5 count | 5 count | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**cell8t retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 110 mV | 65 mV | 155 mV |
| ss | 175 mV | 70 mV | 150 mV |
| ff | 75 mV | 65 mV | 160 mV |
| sf | 205 mV | 135 mV | 85 mV |
| fs | 115 mV | 195 mV | **295 mV** |

**cell8t sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.96e+08 pA | 2.509e+08 pA | 2.004e+08 pA |
| ss | 2.805e+08 pA | 2.365e+08 pA | 1.871e+08 pA |
| ff | 3.018e+08 pA | 2.593e+08 pA | 2.118e+08 pA |
| sf | 2.594e+08 pA | 2.194e+08 pA | **1.727e+08 pA** |
| fs | 3.145e+08 pA | 2.682e+08 pA | 2.171e+08 pA |

**cell8t svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 554.8 mV | 544 mV |
| ss | 517.2 mV | 557.9 mV | 547.7 mV |
| ff | 473.5 mV | 550.9 mV | 539.6 mV |
| sf | **381.5 mV** | 395.9 mV | 516.7 mV |
| fs | 594.9 mV | 588.6 mV | 586.1 mV |

**cell8t write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 774.1 mV | 768.9 mV | 754.4 mV |
| ss | 739.3 mV | 736.6 mV | 725.5 mV |
| ff | 813.6 mV | 806.5 mV | 785.2 mV |
| sf | 865.8 mV | 860.7 mV | 847.9 mV |
| fs | 685.9 mV | 680.2 mV | **662.8 mV** |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 774.3 mV | 769.4 mV | 754.4 mV |
| ss | 739.8 mV | 738.1 mV | 725.5 mV |
| ff | 813.9 mV | 806.5 mV | 785.2 mV |
| sf | 865.8 mV | 860.7 mV | 849.7 mV |
| fs | 687.7 mV | 680.2 mV | **662.9 mV** |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 774.1 mV | 768.9 mV | 754.4 mV |
| ss | 739.3 mV | 736.6 mV | 725.5 mV |
| ff | 813.6 mV | 806.5 mV | 786.7 mV |
| sf | 865.8 mV | 860.7 mV | 847.9 mV |
| fs | 685.9 mV | 680.2 mV | **662.8 mV** |

**cell8t wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.565e+07 pA | 3.034e+07 pA | 3.734e+07 pA |
| ss | 2.209e+07 pA | 2.632e+07 pA | 3.287e+07 pA |
| ff | 2.936e+07 pA | 3.458e+07 pA | 4.183e+07 pA |
| sf | **1.841e+07 pA** | 2.313e+07 pA | 2.988e+07 pA |
| fs | 3.335e+07 pA | 3.781e+07 pA | 4.456e+07 pA |

**cell8t wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 861.7 mV | 939.5 mV | 920.4 mV |
| ss | 887.7 mV | 946.1 mV | 926.6 mV |
| ff | 828 mV | 932 mV | 912.6 mV |
| sf | **724.7 mV** | 773.8 mV | 933.7 mV |
| fs | 934.5 mV | 918.5 mV | 892.1 mV |

**col16 read1_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **1 bool** | **1 bool** | **1 bool** |
| ss | **1 bool** | **1 bool** | **1 bool** |
| ff | **1 bool** | **1 bool** | **1 bool** |
| sf | **1 bool** | **1 bool** | **1 bool** |
| fs | **1 bool** | **1 bool** | **1 bool** |

**col16 read1_rbl_droop**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 35.5 mV | 37.52 mV | 42.57 mV |
| ss | 40.03 mV | 44.31 mV | 49.95 mV |
| ff | 29.34 mV | 28.48 mV | 34.3 mV |
| sf | 27.67 mV | **27.62 mV** | 32.7 mV |
| fs | 40.47 mV | 44.66 mV | 50.8 mV |

**col16 read_access** (limit <= 2 ns, brief 2 ns; applies at ss 125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.2709 ns | 0.2781 ns | 0.2873 ns |
| ss | 0.3231 ns | 0.3336 ns | **0.3444 ns** |
| ff | 0.2332 ns | 0.2384 ns | 0.2464 ns |
| sf | 0.2705 ns | 0.2734 ns | 0.277 ns |
| fs | 0.2778 ns | 0.2898 ns | 0.3019 ns |

**col16w write_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **1 bool** | **1 bool** | **1 bool** |
| ss | **1 bool** | **1 bool** | **1 bool** |
| ff | **1 bool** | **1 bool** | **1 bool** |
| sf | **1 bool** | **1 bool** | **1 bool** |
| fs | **1 bool** | **1 bool** | **1 bool** |

**col16w write_time**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.1799 ns | 0.1862 ns | 0.1972 ns |
| ss | 0.211 ns | 0.2209 ns | 0.2338 ns |
| ff | **0.1543 ns** | 0.1604 ns | 0.17 ns |
| sf | 0.1771 ns | 0.1799 ns | 0.1864 ns |
| fs | 0.1874 ns | 0.1985 ns | 0.2128 ns |

**row8 a_unchanged**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **1 bool** | **1 bool** | **1 bool** |
| ss | **1 bool** | **1 bool** | **1 bool** |
| ff | **1 bool** | **1 bool** | **1 bool** |
| sf | **1 bool** | **1 bool** | **1 bool** |
| fs | **1 bool** | **1 bool** | **1 bool** |

**row8 b_unchanged**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **1 bool** | **1 bool** | **1 bool** |
| ss | **1 bool** | **1 bool** | **1 bool** |
| ff | **1 bool** | **1 bool** | **1 bool** |
| sf | **1 bool** | **1 bool** | **1 bool** |
| fs | **1 bool** | **1 bool** | **1 bool** |

**row8 source_margin**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1498 mV | 1469 mV | 1433 mV |
| ss | 1530 mV | 1504 mV | 1472 mV |
| ff | 1472 mV | 1442 mV | 1405 mV |
| sf | 1485 mV | 1442 mV | **1396 mV** |
| fs | 1533 mV | 1509 mV | 1476 mV |

**row8 transfer_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **1 bool** | **1 bool** | **1 bool** |
| ss | **1 bool** | **1 bool** | **1 bool** |
| ff | **1 bool** | **1 bool** | **1 bool** |
| sf | **1 bool** | **1 bool** | **1 bool** |
| fs | **1 bool** | **1 bool** | **1 bool** |

**row8 transfer_time** (limit <= 2 ns, brief 2 ns; applies at ss -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.9009 ns | 0.9406 ns | 0.9946 ns |
| ss | 1.064 ns | 1.105 ns | **1.161 ns** |
| ff | 0.779 ns | 0.8148 ns | 0.8632 ns |
| sf | 0.9345 ns | 0.9561 ns | 0.9893 ns |
| fs | 0.8909 ns | 0.9459 ns | 1.016 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.898 ns | 0.9383 ns | 0.9925 ns |
| ss | 1.06 ns | 1.101 ns | 1.158 ns |
| ff | **0.7773 ns** | 0.8133 ns | 0.8617 ns |
| sf | 0.932 ns | 0.9543 ns | 0.9881 ns |
| fs | 0.8885 ns | 0.9434 ns | 1.013 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.9009 ns | 0.9406 ns | 0.9946 ns |
| ss | 1.064 ns | 1.105 ns | 1.161 ns |
| ff | **0.779 ns** | 0.8148 ns | 0.8632 ns |
| sf | 0.9345 ns | 0.9561 ns | 0.9893 ns |
| fs | 0.8909 ns | 0.9459 ns | 1.016 ns |

**twin_a half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_a half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_a half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_a hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_a hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_a hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_a ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 5 count | **3 count** | **3 count** |
| ss | 5 count | **3 count** | **3 count** |
| ff | 5 count | **3 count** | **3 count** |
| sf | 5 count | 5 count | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**twin_a retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 115 mV | 65 mV | 155 mV |
| ss | 180 mV | 70 mV | 150 mV |
| ff | 85 mV | 65 mV | 160 mV |
| sf | 210 mV | 135 mV | 85 mV |
| fs | 105 mV | 195 mV | **295 mV** |

**twin_a sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.96e+08 pA | 2.509e+08 pA | 2.004e+08 pA |
| ss | 2.805e+08 pA | 2.365e+08 pA | 1.871e+08 pA |
| ff | 3.018e+08 pA | 2.593e+08 pA | 2.118e+08 pA |
| sf | 2.594e+08 pA | 2.194e+08 pA | **1.727e+08 pA** |
| fs | 3.145e+08 pA | 2.682e+08 pA | 2.171e+08 pA |

**twin_a svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 554.8 mV | 544 mV |
| ss | 517.2 mV | 557.9 mV | 547.7 mV |
| ff | 473.5 mV | 550.9 mV | 539.6 mV |
| sf | **381.5 mV** | 395.9 mV | 516.7 mV |
| fs | 594.9 mV | 588.6 mV | 586.1 mV |

**twin_a write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 773.5 mV | 770.5 mV | 754.4 mV |
| ss | 739.2 mV | 736.5 mV | 725.5 mV |
| ff | 813.9 mV | 804.9 mV | 785.2 mV |
| sf | 863.4 mV | 862.2 mV | 847.9 mV |
| fs | 685.6 mV | 680.5 mV | **662.8 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 774.3 mV | 770.5 mV | 754.4 mV |
| ss | 739.8 mV | 737.8 mV | 725.5 mV |
| ff | 813.9 mV | 806.5 mV | 785.2 mV |
| sf | 864.2 mV | 862.2 mV | 849.7 mV |
| fs | 686.1 mV | 680.5 mV | **662.9 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 773.5 mV | 770.5 mV | 754.4 mV |
| ss | 739.2 mV | 736.5 mV | 725.5 mV |
| ff | 813.9 mV | 804.9 mV | 786.7 mV |
| sf | 863.4 mV | 862.2 mV | 847.9 mV |
| fs | 685.6 mV | 680.5 mV | **662.8 mV** |

**twin_a wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.565e+07 pA | 3.034e+07 pA | 3.734e+07 pA |
| ss | 2.209e+07 pA | 2.632e+07 pA | 3.287e+07 pA |
| ff | 2.936e+07 pA | 3.458e+07 pA | 4.183e+07 pA |
| sf | **1.841e+07 pA** | 2.313e+07 pA | 2.988e+07 pA |
| fs | 3.335e+07 pA | 3.781e+07 pA | 4.456e+07 pA |

**twin_a wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 861.7 mV | 939.5 mV | 920.4 mV |
| ss | 887.7 mV | 946.1 mV | 926.6 mV |
| ff | 828 mV | 932 mV | 912.6 mV |
| sf | **724.7 mV** | 773.8 mV | 933.7 mV |
| fs | 934.5 mV | 918.5 mV | 892.1 mV |

**twin_a_bwrite half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_a_bwrite half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_a_bwrite half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_a_bwrite hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_a_bwrite hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_a_bwrite hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_a_copy copy_half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.4 mV | 232.2 mV | 215.5 mV |
| ss | 276 mV | 263.7 mV | 245.9 mV |
| ff | 210.5 mV | 198.3 mV | 185.1 mV |
| sf | 175.8 mV | 164.1 mV | **147.5 mV** |
| fs | 312.3 mV | 298 mV | 280.6 mV |

**twin_a_copy copy_half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.4 mV | 232.2 mV | 215.5 mV |
| ss | 276 mV | 263.7 mV | 245.9 mV |
| ff | 210.5 mV | 198.3 mV | 185.1 mV |
| sf | 175.8 mV | 164.1 mV | **147.5 mV** |
| fs | 312.3 mV | 298 mV | 280.6 mV |

**twin_a_copy copy_half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.4 mV | 232.2 mV | 215.5 mV |
| ss | 276 mV | 263.7 mV | 245.9 mV |
| ff | 210.5 mV | 198.3 mV | 185.1 mV |
| sf | 175.8 mV | 164.1 mV | **147.5 mV** |
| fs | 312.3 mV | 298 mV | 280.6 mV |

**twin_a_copy copy_hold_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 489.1 mV | 477.6 mV | 465.1 mV |
| ss | 510.7 mV | 503 mV | 493.3 mV |
| ff | 467.8 mV | 455.2 mV | 441.8 mV |
| sf | 430.6 mV | 420 mV | **408.9 mV** |
| fs | 534.9 mV | 526.4 mV | 511.4 mV |

**twin_a_copy copy_hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 489.1 mV | 477.6 mV | 465.1 mV |
| ss | 510.7 mV | 503 mV | 493.3 mV |
| ff | 467.8 mV | 455.2 mV | 441.8 mV |
| sf | 430.6 mV | 420 mV | **408.9 mV** |
| fs | 534.9 mV | 526.4 mV | 511.4 mV |

**twin_a_copy copy_hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 489.1 mV | 477.6 mV | 465.1 mV |
| ss | 510.7 mV | 503 mV | 493.3 mV |
| ff | 467.8 mV | 455.2 mV | 441.8 mV |
| sf | 430.6 mV | 420 mV | **409.1 mV** |
| fs | 534.9 mV | 526.4 mV | 511.4 mV |

**twin_b half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_b half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_b half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_b hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_b hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_b hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_b ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 5 count | **3 count** | **3 count** |
| ss | 5 count | **3 count** | **3 count** |
| ff | 5 count | **3 count** | **3 count** |
| sf | 5 count | 5 count | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**twin_b retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 115 mV | 65 mV | 155 mV |
| ss | 180 mV | 70 mV | 150 mV |
| ff | 85 mV | 65 mV | 160 mV |
| sf | 220 mV | 135 mV | 85 mV |
| fs | 105 mV | 195 mV | **295 mV** |

**twin_b sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.96e+08 pA | 2.509e+08 pA | 2.004e+08 pA |
| ss | 2.805e+08 pA | 2.365e+08 pA | 1.871e+08 pA |
| ff | 3.018e+08 pA | 2.593e+08 pA | 2.118e+08 pA |
| sf | 2.594e+08 pA | 2.194e+08 pA | **1.727e+08 pA** |
| fs | 3.145e+08 pA | 2.682e+08 pA | 2.171e+08 pA |

**twin_b svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 554.8 mV | 544 mV |
| ss | 517.2 mV | 557.9 mV | 547.7 mV |
| ff | 473.5 mV | 550.9 mV | 539.6 mV |
| sf | **381.5 mV** | 395.9 mV | 516.7 mV |
| fs | 594.9 mV | 588.6 mV | 586.1 mV |

**twin_b write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 773.5 mV | 768.9 mV | 754.4 mV |
| ss | 739.5 mV | 736.5 mV | 725.5 mV |
| ff | 813.9 mV | 804.9 mV | 785.2 mV |
| sf | 864.2 mV | 862.2 mV | 847.9 mV |
| fs | 685.9 mV | 679.5 mV | **662.8 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 774.3 mV | 770.2 mV | 754.4 mV |
| ss | 739.5 mV | 738.1 mV | 725.5 mV |
| ff | 813.9 mV | 805 mV | 787.4 mV |
| sf | 865.8 mV | 862.2 mV | 848.1 mV |
| fs | 686.1 mV | 680.2 mV | **662.9 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 773.5 mV | 768.9 mV | 754.4 mV |
| ss | 739.6 mV | 736.5 mV | 725.5 mV |
| ff | 813.9 mV | 804.9 mV | 785.2 mV |
| sf | 864.2 mV | 862.2 mV | 847.9 mV |
| fs | 685.9 mV | 679.5 mV | **662.8 mV** |

**twin_b wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.565e+07 pA | 3.034e+07 pA | 3.734e+07 pA |
| ss | 2.209e+07 pA | 2.632e+07 pA | 3.287e+07 pA |
| ff | 2.936e+07 pA | 3.458e+07 pA | 4.183e+07 pA |
| sf | **1.841e+07 pA** | 2.313e+07 pA | 2.988e+07 pA |
| fs | 3.335e+07 pA | 3.781e+07 pA | 4.456e+07 pA |

**twin_b wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 861.7 mV | 939.5 mV | 920.4 mV |
| ss | 887.7 mV | 946.1 mV | 926.6 mV |
| ff | 828 mV | 932 mV | 912.6 mV |
| sf | **724.7 mV** | 773.8 mV | 933.7 mV |
| fs | 934.5 mV | 918.5 mV | 892.1 mV |

**twin_b_awrite half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_b_awrite half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_b_awrite half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 296.3 mV | 283.3 mV | 267.2 mV |
| ss | 317.2 mV | 305.7 mV | 288.8 mV |
| ff | 268.9 mV | 256.5 mV | 242.7 mV |
| sf | 243.4 mV | 228.9 mV | **211.4 mV** |
| fs | 345.7 mV | 333.3 mV | 318.3 mV |

**twin_b_awrite hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_b_awrite hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_b_awrite hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 723.8 mV | 721.2 mV | 690.7 mV |
| ss | 736 mV | 737.5 mV | 708.3 mV |
| ff | 707.7 mV | 700.1 mV | 670.8 mV |
| sf | **654.7 mV** | 662.5 mV | 655.7 mV |
| fs | 781.2 mV | 754.1 mV | 708.4 mV |

**twin_b_copy copy_half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.4 mV | 232.2 mV | 215.5 mV |
| ss | 276 mV | 263.7 mV | 245.9 mV |
| ff | 210.5 mV | 198.3 mV | 185.1 mV |
| sf | 175.8 mV | 164.1 mV | **147.5 mV** |
| fs | 312.3 mV | 298 mV | 280.6 mV |

**twin_b_copy copy_half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.4 mV | 232.2 mV | 215.5 mV |
| ss | 276 mV | 263.7 mV | 245.9 mV |
| ff | 210.5 mV | 198.3 mV | 185.1 mV |
| sf | 175.8 mV | 164.1 mV | **147.5 mV** |
| fs | 312.3 mV | 298 mV | 280.6 mV |

**twin_b_copy copy_half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.4 mV | 232.2 mV | 215.5 mV |
| ss | 276 mV | 263.7 mV | 245.9 mV |
| ff | 210.5 mV | 198.3 mV | 185.1 mV |
| sf | 175.8 mV | 164.1 mV | **147.5 mV** |
| fs | 312.3 mV | 298 mV | 280.6 mV |

**twin_b_copy copy_hold_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 489.1 mV | 477.6 mV | 465.1 mV |
| ss | 510.7 mV | 503 mV | 493.3 mV |
| ff | 467.8 mV | 455.2 mV | 441.8 mV |
| sf | 430.6 mV | 420 mV | **408.9 mV** |
| fs | 534.9 mV | 526.4 mV | 511.4 mV |

**twin_b_copy copy_hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 489.1 mV | 477.6 mV | 465.1 mV |
| ss | 510.7 mV | 503 mV | 493.3 mV |
| ff | 467.8 mV | 455.2 mV | 441.8 mV |
| sf | 430.6 mV | 420 mV | **408.9 mV** |
| fs | 534.9 mV | 526.4 mV | 511.4 mV |

**twin_b_copy copy_hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 489.1 mV | 477.6 mV | 465.1 mV |
| ss | 510.7 mV | 503 mV | 493.3 mV |
| ff | 467.8 mV | 455.2 mV | 441.8 mV |
| sf | 430.6 mV | 420 mV | **409.1 mV** |
| fs | 534.9 mV | 526.4 mV | 511.4 mV |

**twin_cell cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.4324 pA | 2.069 pA | 858 pA |
| ss | 0.4623 pA | 0.7656 pA | 317.1 pA |
| ff | 0.4439 pA | 12.35 pA | 3150 pA |
| sf | 0.4586 pA | 7.874 pA | 1036 pA |
| fs | 0.4328 pA | 6.768 pA | **3265 pA** |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.4317 pA | 1.711 pA | 809 pA |
| ss | 0.4623 pA | 0.7047 pA | 307.1 pA |
| ff | **0.431 pA** | 9.659 pA | 2903 pA |
| sf | 0.4492 pA | 5.323 pA | 735.5 pA |
| fs | 0.4328 pA | 6.709 pA | 3256 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **0.4322 pA** | 1.96 pA | 852.9 pA |
| ss | 0.4623 pA | 0.7363 pA | 313 pA |
| ff | 0.4396 pA | 11.82 pA | 3150 pA |
| sf | 0.4586 pA | 7.874 pA | 1036 pA |
| fs | 0.4328 pA | 6.742 pA | 3263 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **0.4321 pA** | 1.96 pA | 852.9 pA |
| ss | 0.4623 pA | 0.7362 pA | 313 pA |
| ff | 0.4396 pA | 11.82 pA | 3150 pA |
| sf | 0.4586 pA | 7.874 pA | 1036 pA |
| fs | 0.4328 pA | 6.742 pA | 3263 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **0.4324 pA** | 2.069 pA | 858 pA |
| ss | 0.4623 pA | 0.7656 pA | 317.1 pA |
| ff | 0.4439 pA | 12.35 pA | 3140 pA |
| sf | 0.4579 pA | 7.445 pA | 947.3 pA |
| fs | 0.4328 pA | 6.768 pA | 3265 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.4261 pA | 1.671 pA | 770.9 pA |
| ss | 0.4568 pA | 0.6903 pA | 278 pA |
| ff | **0.4248 pA** | 9.453 pA | 2970 pA |
| sf | 0.4481 pA | 5.542 pA | 865.2 pA |
| fs | 0.4274 pA | 6.696 pA | 3227 pA |
