# Corner sweep: 15 points, 990 figures, 619 s

Worst value of each figure in bold. VDD 1.8 V, schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 11.06 pA | 11.88 pA | 394.4 pA |
| ss | 11.08 pA | 11.23 pA | 124 pA |
| ff | 11.07 pA | 17.02 pA | 1536 pA |
| sf | 11.08 pA | 14.57 pA | 439.1 pA |
| fs | 11.06 pA | 14.23 pA | **1598 pA** |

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
| tt | **11.06 pA** | 11.76 pA | 365.3 pA |
| ss | 11.08 pA | 11.22 pA | 116 pA |
| ff | 11.07 pA | 15.8 pA | 1411 pA |
| sf | 11.08 pA | 13.61 pA | 328 pA |
| fs | 11.06 pA | 14.22 pA | 1590 pA |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **11.06 pA** | 11.88 pA | 394.4 pA |
| ss | 11.08 pA | 11.23 pA | 124 pA |
| ff | 11.07 pA | 17.02 pA | 1536 pA |
| sf | 11.08 pA | 14.57 pA | 439.1 pA |
| fs | 11.06 pA | 14.23 pA | 1598 pA |

**cell8t leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 5.632 pA | 6.057 pA | 322.2 pA |
| ss | 5.648 pA | 5.728 pA | 99.66 pA |
| ff | **5.625 pA** | 8.698 pA | 1252 pA |
| sf | 5.637 pA | 6.811 pA | 177.5 pA |
| fs | 5.634 pA | 8.732 pA | 1575 pA |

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
| tt | 215 mV | 70 mV | 155 mV |
| ss | 260 mV | 75 mV | 150 mV |
| ff | 170 mV | 65 mV | 160 mV |
| sf | **300 mV** | 135 mV | 75 mV |
| fs | 130 mV | 200 mV | 295 mV |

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
| tt | 774.1 mV | 769 mV | 754.4 mV |
| ss | 739.5 mV | 738.1 mV | 725.2 mV |
| ff | 813.9 mV | 806.5 mV | 785.2 mV |
| sf | 864 mV | 860.7 mV | 847.9 mV |
| fs | 685.9 mV | 679.5 mV | **662.9 mV** |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 775.8 mV | 770.5 mV | 754.4 mV |
| ss | 739.5 mV | 738.1 mV | 725.6 mV |
| ff | 813.9 mV | 806.5 mV | 786.7 mV |
| sf | 864.3 mV | 862.2 mV | 848.1 mV |
| fs | 686.1 mV | 680.2 mV | **664.4 mV** |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 774.1 mV | 769 mV | 754.4 mV |
| ss | 739.8 mV | 738.1 mV | 725.2 mV |
| ff | 813.9 mV | 806.5 mV | 785.2 mV |
| sf | 864 mV | 860.7 mV | 847.9 mV |
| fs | 685.9 mV | 679.5 mV | **662.9 mV** |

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
| tt | 2.52 mV | 3.65 mV | 5.76 mV |
| ss | 5.17 mV | 7.92 mV | 7.9 mV |
| ff | -0.86 mV | **-1.97 mV** | 5.21 mV |
| sf | -1.3 mV | -1.89 mV | 1.24 mV |
| fs | 4.93 mV | 7.78 mV | 11.86 mV |

**col16 read_access** (limit <= 2 ns, brief 2 ns; applies at ss 125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.2125 ns | 0.218 ns | 0.2255 ns |
| ss | 0.2502 ns | 0.2579 ns | **0.2677 ns** |
| ff | 0.184 ns | 0.189 ns | 0.1948 ns |
| sf | 0.2137 ns | 0.216 ns | 0.2195 ns |
| fs | 0.215 ns | 0.2249 ns | 0.2342 ns |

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
| tt | 0.1469 ns | 0.1521 ns | 0.1608 ns |
| ss | 0.1709 ns | 0.1778 ns | 0.1884 ns |
| ff | **0.1308 ns** | 0.1339 ns | 0.1414 ns |
| sf | 0.1485 ns | 0.1496 ns | 0.1537 ns |
| fs | 0.1517 ns | 0.1606 ns | 0.1728 ns |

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

**row8 transfer_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **1 bool** | **1 bool** | **1 bool** |
| ss | **1 bool** | **1 bool** | **1 bool** |
| ff | **1 bool** | **1 bool** | **1 bool** |
| sf | **1 bool** | **1 bool** | **1 bool** |
| fs | **1 bool** | **1 bool** | **1 bool** |

**row8 transfer_time** (limit <= 2 ns, brief 2 ns; applies at ss -40/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.3078 ns | 0.3194 ns | 0.3363 ns |
| ss | 0.3597 ns | 0.3731 ns | **0.3951 ns** |
| ff | 0.2669 ns | 0.2767 ns | 0.2919 ns |
| sf | 0.3226 ns | 0.3238 ns | 0.3295 ns |
| fs | 0.3093 ns | 0.3293 ns | 0.3589 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.3078 ns | 0.3194 ns | 0.3363 ns |
| ss | 0.3597 ns | 0.3731 ns | 0.3951 ns |
| ff | **0.2669 ns** | 0.2767 ns | 0.2919 ns |
| sf | 0.3226 ns | 0.3238 ns | 0.3295 ns |
| fs | 0.3093 ns | 0.3293 ns | 0.3589 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.3078 ns | 0.3194 ns | 0.3363 ns |
| ss | 0.3597 ns | 0.3731 ns | 0.3951 ns |
| ff | **0.2669 ns** | 0.2767 ns | 0.2919 ns |
| sf | 0.3226 ns | 0.3238 ns | 0.3295 ns |
| fs | 0.3093 ns | 0.3293 ns | 0.3589 ns |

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
| tt | 230 mV | 70 mV | 155 mV |
| ss | 270 mV | 75 mV | 150 mV |
| ff | 180 mV | 70 mV | 160 mV |
| sf | **340 mV** | 160 mV | 90 mV |
| fs | 140 mV | 200 mV | 295 mV |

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
| tt | 773.5 mV | 768.9 mV | 754.3 mV |
| ss | 738.9 mV | 736.5 mV | 725.5 mV |
| ff | 813.1 mV | 804.5 mV | 785.2 mV |
| sf | 863.7 mV | 860.5 mV | 847.9 mV |
| fs | 685.9 mV | 679 mV | **662.6 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 775.3 mV | 770.5 mV | 754.4 mV |
| ss | 738.9 mV | 738.1 mV | 725.5 mV |
| ff | 813.9 mV | 806.5 mV | 786.7 mV |
| sf | 863.7 mV | 860.7 mV | 847.9 mV |
| fs | 685.9 mV | 680.2 mV | **664.9 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 773.5 mV | 768.9 mV | 754.3 mV |
| ss | 739.2 mV | 736.5 mV | 725.5 mV |
| ff | 813.1 mV | 804.5 mV | 785.2 mV |
| sf | 864 mV | 860.5 mV | 847.9 mV |
| fs | 685.9 mV | 679 mV | **662.6 mV** |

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
| tt | 230 mV | 70 mV | 155 mV |
| ss | 270 mV | 75 mV | 150 mV |
| ff | 180 mV | 70 mV | 160 mV |
| sf | **340 mV** | 160 mV | 90 mV |
| fs | 140 mV | 200 mV | 295 mV |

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
| tt | 773.4 mV | 768.7 mV | 754.3 mV |
| ss | 738.9 mV | 736.3 mV | 725.5 mV |
| ff | 813.1 mV | 804.7 mV | 785.2 mV |
| sf | 864 mV | 860.2 mV | 847.6 mV |
| fs | 685.9 mV | 679 mV | **662.6 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 775.3 mV | 770.5 mV | 754.4 mV |
| ss | 738.9 mV | 738.1 mV | 725.5 mV |
| ff | 813.9 mV | 806.5 mV | 785.2 mV |
| sf | 865.2 mV | 860.7 mV | 848.1 mV |
| fs | 686.1 mV | 680.5 mV | **664.4 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 773.4 mV | 768.7 mV | 754.3 mV |
| ss | 739.8 mV | 736.3 mV | 725.5 mV |
| ff | 813.1 mV | 804.7 mV | 785.2 mV |
| sf | 864 mV | 860.2 mV | 847.6 mV |
| fs | 685.9 mV | 679 mV | **662.6 mV** |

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

**twin_cell cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 33.63 pA | 36.33 pA | 876.2 pA |
| ss | 33.37 pA | 34.38 pA | 281.5 pA |
| ff | 34 pA | 49.42 pA | **3389 pA** |
| sf | 34.03 pA | 44.08 pA | 1186 pA |
| fs | 33.27 pA | 40.33 pA | 3227 pA |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 25.75 pA | 27.53 pA | 801.1 pA |
| ss | 25.78 pA | 26.12 pA | 254.5 pA |
| ff | 25.77 pA | 38.1 pA | 3105 pA |
| sf | 25.78 pA | 33.17 pA | 915.8 pA |
| fs | **25.75 pA** | 32.12 pA | 3202 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 33.63 pA | 36.33 pA | 876.2 pA |
| ss | 33.37 pA | 34.38 pA | 281.5 pA |
| ff | 34 pA | 49.42 pA | 3389 pA |
| sf | 34.03 pA | 44.08 pA | 1186 pA |
| fs | **33.27 pA** | 40.33 pA | 3227 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 33.63 pA | 36.33 pA | 876.2 pA |
| ss | 33.37 pA | 34.38 pA | 281.5 pA |
| ff | 34 pA | 49.42 pA | 3389 pA |
| sf | 34.03 pA | 44.08 pA | 1186 pA |
| fs | **33.27 pA** | 40.33 pA | 3227 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 25.75 pA | 27.77 pA | 859.3 pA |
| ss | 25.78 pA | 26.14 pA | 270.6 pA |
| ff | 25.77 pA | 40.55 pA | 3353 pA |
| sf | 25.78 pA | 35.08 pA | 1138 pA |
| fs | **25.75 pA** | 32.14 pA | 3217 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 28.2 pA | 30.62 pA | 833.1 pA |
| ss | 27.94 pA | 28.89 pA | 265.2 pA |
| ff | 28.55 pA | 42.33 pA | 3230 pA |
| sf | 28.59 pA | 37.28 pA | 1035 pA |
| fs | **27.84 pA** | 34.85 pA | 3212 pA |
