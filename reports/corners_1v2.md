# Corner sweep: 15 points, 948 figures, 386 s

Worst value of each figure in bold. VDD 1.2 V, schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 37 pA, brief 37 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.00841 pA | 0.4775 pA | 293.6 pA |
| ss | 0.00772 pA | 0.09719 pA | 114.8 pA |
| ff | 0.01814 pA | 3.227 pA | 996 pA |
| sf | 0.01505 pA | 2.021 pA | 306.7 pA |
| fs | 0.00859 pA | 1.949 pA | **1166 pA** |

**cell8t half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**cell8t half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**cell8t half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**cell8t hold_snm** (limit >= 286 mV, brief 286 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**cell8t hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**cell8t hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**cell8t leak_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.00826 pA | 0.3835 pA | 281.7 pA |
| ss | **0.007697 pA** | 0.08195 pA | 112.8 pA |
| ff | 0.0151 pA | 2.527 pA | 932.6 pA |
| sf | 0.01293 pA | 1.447 pA | 247.9 pA |
| fs | 0.00859 pA | 1.934 pA | 1164 pA |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.00841 pA | 0.4775 pA | 293.6 pA |
| ss | **0.00772 pA** | 0.09719 pA | 114.8 pA |
| ff | 0.01814 pA | 3.227 pA | 996 pA |
| sf | 0.01505 pA | 2.021 pA | 306.7 pA |
| fs | 0.008573 pA | 1.949 pA | 1166 pA |

**cell8t leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.004333 pA | 0.2544 pA | 239.3 pA |
| ss | **0.00408 pA** | 0.05511 pA | 90.07 pA |
| ff | 0.007796 pA | 1.641 pA | 815.3 pA |
| sf | 0.006533 pA | 0.6826 pA | 132.5 pA |
| fs | 0.004954 pA | 1.909 pA | 1142 pA |

**cell8t ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **3 count** | **3 count** | **3 count** |
| ss | **3 count** | **3 count** | **3 count** |
| ff | **3 count** | **3 count** | **3 count** |
| sf | 5 count | 5 count | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**cell8t retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 65 mV | - |
| ss | - | - | 150 mV |
| ff | - | - | - |
| sf | **205 mV** | - | - |
| fs | - | - | - |

**cell8t sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.091e+08 pA | 1.03e+08 pA | 9.556e+07 pA |
| ss | 8.803e+07 pA | 8.411e+07 pA | **7.96e+07 pA** |
| ff | 1.332e+08 pA | 1.248e+08 pA | 1.137e+08 pA |
| sf | 1.25e+08 pA | 1.143e+08 pA | 1.03e+08 pA |
| fs | 8.561e+07 pA | 8.312e+07 pA | 7.985e+07 pA |

**cell8t svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 423.2 mV | 416.7 mV | 429.8 mV |
| ss | 432.1 mV | 426.9 mV | 437 mV |
| ff | 370.8 mV | 407.9 mV | 425.1 mV |
| sf | **283.8 mV** | 301.3 mV | 381.5 mV |
| fs | 476 mV | 486.5 mV | 514 mV |

**cell8t write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.5 mV | 386.6 mV | 369.4 mV |
| ss | 369.3 mV | 362.4 mV | 350 mV |
| ff | 424.6 mV | 410.8 mV | 386.7 mV |
| sf | 503 mV | 488 mV | 462.5 mV |
| fs | 295.3 mV | 293.3 mV | **282.1 mV** |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.7 mV | 386.7 mV | 369.4 mV |
| ss | 370.7 mV | 363.7 mV | 351.6 mV |
| ff | 425.6 mV | 411.1 mV | 386.7 mV |
| sf | 506.2 mV | 489.2 mV | 462.7 mV |
| fs | 296.6 mV | 294 mV | **282.1 mV** |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.5 mV | 386.6 mV | 369.7 mV |
| ss | 369.3 mV | 362.4 mV | 350 mV |
| ff | 424.6 mV | 410.8 mV | 387.7 mV |
| sf | 503 mV | 488 mV | 462.5 mV |
| fs | 295.3 mV | 293.3 mV | **282.1 mV** |

**cell8t wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.63e+06 pA | 4.308e+06 pA | 9.375e+06 pA |
| ss | 1.129e+06 pA | 3.312e+06 pA | 7.692e+06 pA |
| ff | 2.242e+06 pA | 5.482e+06 pA | 1.128e+07 pA |
| sf | **3.27e+05 pA** | 1.81e+06 pA | 5.924e+06 pA |
| fs | 4.206e+06 pA | 7.546e+06 pA | 1.304e+07 pA |

**cell8t wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 639.7 mV | 631.8 mV | 600.1 mV |
| ss | 641.9 mV | 632 mV | 601.8 mV |
| ff | 679.4 mV | 629 mV | 595.6 mV |
| sf | **485.3 mV** | 523.3 mV | 631.9 mV |
| fs | 602.6 mV | 578.2 mV | 532.9 mV |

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
| tt | 11.62 mV | 14.93 mV | 21.35 mV |
| ss | 12.8 mV | 17.93 mV | 24.76 mV |
| ff | 9.21 mV | 10.1 mV | 17.53 mV |
| sf | **8.76 mV** | 10.45 mV | 16.66 mV |
| fs | 12.04 mV | 17.08 mV | 25.11 mV |

**col16 read_access** (limit <= 3.61 ns, brief 3.61 ns; applies at ss 125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.8529 ns | 0.7119 ns | 0.6147 ns |
| ss | **1.209 ns** | 0.9593 ns | 0.8028 ns |
| ff | 0.6199 ns | 0.5437 ns | 0.4863 ns |
| sf | 0.99 ns | 0.7106 ns | 0.5737 ns |
| fs | 0.8971 ns | 0.7977 ns | 0.7001 ns |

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
| tt | 0.5699 ns | 0.4568 ns | 0.4015 ns |
| ss | 0.8155 ns | 0.6143 ns | 0.5184 ns |
| ff | 0.4112 ns | 0.3528 ns | **0.3253 ns** |
| sf | 0.68 ns | 0.4623 ns | 0.369 ns |
| fs | 0.5897 ns | 0.52 ns | 0.4786 ns |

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

**row8 transfer_time** (limit <= 7.96 ns, brief 7.96 ns; applies at ss -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.327 ns | 1.015 ns | 0.8821 ns |
| ss | 1.854 ns | 1.331 ns | 1.127 ns |
| ff | 0.9749 ns | 0.7919 ns | 0.7081 ns |
| sf | **2 ns** | 1.155 ns | 0.8301 ns |
| fs | 1.249 ns | 1.193 ns | 1.268 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.306 ns | 1 ns | 0.87 ns |
| ss | 1.823 ns | 1.31 ns | 1.111 ns |
| ff | 0.9606 ns | 0.7804 ns | **0.6981 ns** |
| sf | 1.974 ns | 1.14 ns | 0.8187 ns |
| fs | 1.228 ns | 1.177 ns | 1.254 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.327 ns | 1.015 ns | 0.8821 ns |
| ss | 1.854 ns | 1.331 ns | 1.127 ns |
| ff | 0.9749 ns | 0.7919 ns | **0.7081 ns** |
| sf | 2 ns | 1.155 ns | 0.8301 ns |
| fs | 1.249 ns | 1.193 ns | 1.268 ns |

**twin_a half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**twin_a half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**twin_a half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**twin_a hold_snm** (limit >= 286 mV, brief 286 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_a hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_a hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_a ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **3 count** | **3 count** | **3 count** |
| ss | **3 count** | **3 count** | **3 count** |
| ff | **3 count** | **3 count** | **3 count** |
| sf | 5 count | 5 count | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**twin_a sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.091e+08 pA | 1.03e+08 pA | 9.556e+07 pA |
| ss | 8.803e+07 pA | 8.411e+07 pA | **7.96e+07 pA** |
| ff | 1.332e+08 pA | 1.248e+08 pA | 1.137e+08 pA |
| sf | 1.25e+08 pA | 1.143e+08 pA | 1.03e+08 pA |
| fs | 8.561e+07 pA | 8.312e+07 pA | 7.985e+07 pA |

**twin_a svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 423.2 mV | 416.7 mV | 429.8 mV |
| ss | 432.1 mV | 426.9 mV | 437 mV |
| ff | 370.8 mV | 407.9 mV | 425.1 mV |
| sf | **283.8 mV** | 301.3 mV | 381.5 mV |
| fs | 476 mV | 486.5 mV | 514 mV |

**twin_a write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 393.9 mV | 385 mV | 367.9 mV |
| ss | 367.4 mV | 361.4 mV | 349.6 mV |
| ff | 423.2 mV | 410.6 mV | 386.5 mV |
| sf | 499.1 mV | 486.3 mV | 461.1 mV |
| fs | 294.8 mV | 293.1 mV | **280.9 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.5 mV | 386.3 mV | 369.1 mV |
| ss | 369.2 mV | 362.4 mV | 350.1 mV |
| ff | 424.7 mV | 410.6 mV | 387.6 mV |
| sf | 503.1 mV | 488 mV | 461.5 mV |
| fs | 295.2 mV | 293.2 mV | **282.1 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 393.9 mV | 385 mV | 367.9 mV |
| ss | 367.4 mV | 361.4 mV | 349.6 mV |
| ff | 423.2 mV | 410.6 mV | 386.5 mV |
| sf | 499.1 mV | 486.3 mV | 461.1 mV |
| fs | 294.8 mV | 293.1 mV | **280.9 mV** |

**twin_a wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.63e+06 pA | 4.308e+06 pA | 9.375e+06 pA |
| ss | 1.129e+06 pA | 3.312e+06 pA | 7.692e+06 pA |
| ff | 2.242e+06 pA | 5.482e+06 pA | 1.128e+07 pA |
| sf | **3.27e+05 pA** | 1.81e+06 pA | 5.924e+06 pA |
| fs | 4.206e+06 pA | 7.546e+06 pA | 1.304e+07 pA |

**twin_a wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 639.7 mV | 631.8 mV | 600.1 mV |
| ss | 641.9 mV | 632 mV | 601.8 mV |
| ff | 679.4 mV | 629 mV | 595.6 mV |
| sf | **485.3 mV** | 523.3 mV | 631.9 mV |
| fs | 602.6 mV | 578.2 mV | 532.9 mV |

**twin_b half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**twin_b half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**twin_b half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230.7 mV | 238 mV | 248.5 mV |
| ss | 243.9 mV | 248.8 mV | 258.9 mV |
| ff | 214.6 mV | 225 mV | 236.3 mV |
| sf | **180.3 mV** | 186.6 mV | 197.9 mV |
| fs | 276.4 mV | 284.1 mV | 293.4 mV |

**twin_b hold_snm** (limit >= 286 mV, brief 286 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_b hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_b hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 483.8 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_b ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **3 count** | **3 count** | **3 count** |
| ss | **3 count** | **3 count** | **3 count** |
| ff | **3 count** | **3 count** | **3 count** |
| sf | 5 count | 5 count | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**twin_b sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.091e+08 pA | 1.03e+08 pA | 9.556e+07 pA |
| ss | 8.803e+07 pA | 8.411e+07 pA | **7.96e+07 pA** |
| ff | 1.332e+08 pA | 1.248e+08 pA | 1.137e+08 pA |
| sf | 1.25e+08 pA | 1.143e+08 pA | 1.03e+08 pA |
| fs | 8.561e+07 pA | 8.312e+07 pA | 7.985e+07 pA |

**twin_b svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 423.2 mV | 416.7 mV | 429.8 mV |
| ss | 432.1 mV | 426.9 mV | 437 mV |
| ff | 370.8 mV | 407.9 mV | 425.1 mV |
| sf | **283.8 mV** | 301.3 mV | 381.5 mV |
| fs | 476 mV | 486.5 mV | 514 mV |

**twin_b write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 393.9 mV | 385 mV | 367.9 mV |
| ss | 367.4 mV | 361.4 mV | 349.6 mV |
| ff | 423.2 mV | 410.6 mV | 386.5 mV |
| sf | 499.1 mV | 486.3 mV | 461.1 mV |
| fs | 294.8 mV | 293.1 mV | **280.9 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.5 mV | 386.3 mV | 369.1 mV |
| ss | 369.2 mV | 362.4 mV | 350.1 mV |
| ff | 424.7 mV | 410.6 mV | 387.6 mV |
| sf | 503.1 mV | 488 mV | 461.5 mV |
| fs | 295.2 mV | 293.2 mV | **281.1 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 393.9 mV | 385 mV | 367.9 mV |
| ss | 367.4 mV | 361.4 mV | 349.6 mV |
| ff | 423.2 mV | 410.6 mV | 386.5 mV |
| sf | 499.1 mV | 486.3 mV | 461.1 mV |
| fs | 294.8 mV | 293.1 mV | **280.9 mV** |

**twin_b wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.63e+06 pA | 4.308e+06 pA | 9.375e+06 pA |
| ss | 1.129e+06 pA | 3.312e+06 pA | 7.692e+06 pA |
| ff | 2.242e+06 pA | 5.482e+06 pA | 1.128e+07 pA |
| sf | **3.27e+05 pA** | 1.81e+06 pA | 5.924e+06 pA |
| fs | 4.206e+06 pA | 7.546e+06 pA | 1.304e+07 pA |

**twin_b wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 639.7 mV | 631.8 mV | 600.1 mV |
| ss | 641.9 mV | 632 mV | 601.8 mV |
| ff | 679.4 mV | 629 mV | 595.6 mV |
| sf | **485.3 mV** | 523.3 mV | 631.9 mV |
| fs | 602.6 mV | 578.2 mV | 532.9 mV |

**twin_cell cell_leakage** (limit <= 37 pA, brief 37 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.02531 pA | 1.207 pA | 736 pA |
| ss | 0.02324 pA | 0.2519 pA | 343.6 pA |
| ff | 0.05092 pA | 8.119 pA | 2281 pA |
| sf | 0.04342 pA | 5.533 pA | 905.3 pA |
| fs | 0.02492 pA | 3.953 pA | **2444 pA** |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01952 pA | 0.9927 pA | 662.1 pA |
| ss | **0.01804 pA** | 0.2088 pA | 296.8 pA |
| ff | 0.03942 pA | 6.642 pA | 2088 pA |
| sf | 0.0333 pA | 4.236 pA | 712.8 pA |
| fs | 0.01974 pA | 3.912 pA | 2398 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.02531 pA | 1.207 pA | 736 pA |
| ss | **0.02324 pA** | 0.2519 pA | 343.6 pA |
| ff | 0.0509 pA | 8.119 pA | 2281 pA |
| sf | 0.0434 pA | 5.533 pA | 905.3 pA |
| fs | 0.02492 pA | 3.953 pA | 2444 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.02531 pA | 1.206 pA | 736 pA |
| ss | **0.02313 pA** | 0.2519 pA | 343.6 pA |
| ff | 0.05092 pA | 8.119 pA | 2281 pA |
| sf | 0.04342 pA | 5.533 pA | 905.3 pA |
| fs | 0.02487 pA | 3.953 pA | 2444 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01985 pA | 1.181 pA | 689.1 pA |
| ss | **0.01801 pA** | 0.2398 pA | 302 pA |
| ff | 0.04547 pA | 8.043 pA | 2220 pA |
| sf | 0.03756 pA | 5.384 pA | 835.3 pA |
| fs | 0.0197 pA | 3.942 pA | 2403 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.02141 pA | 1.076 pA | 673.8 pA |
| ss | **0.01961 pA** | 0.2079 pA | 300.1 pA |
| ff | 0.04058 pA | 6.531 pA | 2145 pA |
| sf | 0.0349 pA | 4.767 pA | 771.1 pA |
| fs | 0.02129 pA | 3.926 pA | 2401 pA |
