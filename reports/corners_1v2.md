# Corner sweep: 15 points, 963 figures, 830 s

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

**row8 source_margin**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1083 mV | 1054 mV | 1017 mV |
| ss | 1102 mV | 1076 mV | 1044 mV |
| ff | 1063 mV | 1033 mV | 1002 mV |
| sf | 1104 mV | 1052 mV | **992.7 mV** |
| fs | 1102 mV | 1078 mV | 1040 mV |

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
| tt | 3.296 ns | 2.498 ns | 2.041 ns |
| ss | 4.528 ns | 3.201 ns | 2.504 ns |
| ff | 2.518 ns | 2.002 ns | 1.693 ns |
| sf | **5.536 ns** | 2.96 ns | 2.138 ns |
| fs | 2.767 ns | 2.36 ns | 2.114 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.293 ns | 2.497 ns | 2.039 ns |
| ss | 4.522 ns | 3.198 ns | 2.502 ns |
| ff | 2.517 ns | 2.001 ns | **1.692 ns** |
| sf | 5.536 ns | 2.959 ns | 2.137 ns |
| fs | 2.763 ns | 2.35 ns | 2.101 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.296 ns | 2.498 ns | 2.041 ns |
| ss | 4.528 ns | 3.201 ns | 2.504 ns |
| ff | 2.518 ns | 2.002 ns | **1.693 ns** |
| sf | 5.426 ns | 2.96 ns | 2.138 ns |
| fs | 2.767 ns | 2.36 ns | 2.114 ns |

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
| tt | 395.3 mV | 386.6 mV | 369.3 mV |
| ss | 369 mV | 362.4 mV | 350.3 mV |
| ff | 424.4 mV | 410.8 mV | 386.6 mV |
| sf | 502.5 mV | 487.7 mV | 462.5 mV |
| fs | 295.2 mV | 293.3 mV | **282.1 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.4 mV | 386.6 mV | 369.3 mV |
| ss | 370.4 mV | 362.7 mV | 351.1 mV |
| ff | 425.5 mV | 410.9 mV | 387.7 mV |
| sf | 505.6 mV | 488.9 mV | 462.7 mV |
| fs | 295.4 mV | 293.3 mV | **282.1 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.3 mV | 386.6 mV | 369.7 mV |
| ss | 369 mV | 362.4 mV | 350.3 mV |
| ff | 424.4 mV | 410.8 mV | 386.6 mV |
| sf | 502.5 mV | 487.7 mV | 462.5 mV |
| fs | 295.2 mV | 294 mV | **282.1 mV** |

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
| tt | 395.3 mV | 386.6 mV | 368.8 mV |
| ss | 369 mV | 362.4 mV | 349.9 mV |
| ff | 424.4 mV | 410.8 mV | 387.7 mV |
| sf | 502.4 mV | 487.7 mV | 461.8 mV |
| fs | 295.2 mV | 293.2 mV | **282.1 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.4 mV | 386.6 mV | 368.8 mV |
| ss | 370.4 mV | 363.6 mV | 351.1 mV |
| ff | 425.5 mV | 410.9 mV | 387.7 mV |
| sf | 505.5 mV | 488.9 mV | 461.8 mV |
| fs | 295.4 mV | 293.3 mV | **282.1 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.3 mV | 386.6 mV | 369.2 mV |
| ss | 369 mV | 362.4 mV | 349.9 mV |
| ff | 424.4 mV | 410.8 mV | 387.7 mV |
| sf | 502.4 mV | 487.7 mV | 463.2 mV |
| fs | 295.2 mV | 293.2 mV | **282.1 mV** |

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
| tt | 0.01937 pA | 0.958 pA | 593.9 pA |
| ss | 0.018 pA | 0.1975 pA | 236.3 pA |
| ff | 0.03869 pA | 6.457 pA | 2012 pA |
| sf | 0.03311 pA | 4.321 pA | 683.5 pA |
| fs | 0.01968 pA | 3.902 pA | **2338 pA** |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01905 pA | 0.7701 pA | 570.1 pA |
| ss | **0.018 pA** | 0.1671 pA | 232.3 pA |
| ff | 0.03267 pA | 5.057 pA | 1872 pA |
| sf | 0.02839 pA | 2.898 pA | 502.6 pA |
| fs | 0.01968 pA | 3.872 pA | 2335 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01925 pA | 0.9024 pA | 593.8 pA |
| ss | **0.01794 pA** | 0.1829 pA | 234.9 pA |
| ff | 0.03677 pA | 6.191 pA | 2012 pA |
| sf | 0.03308 pA | 4.321 pA | 683.5 pA |
| fs | 0.01964 pA | 3.889 pA | 2338 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01926 pA | 0.9023 pA | 593.8 pA |
| ss | **0.01793 pA** | 0.1829 pA | 234.9 pA |
| ff | 0.03674 pA | 6.191 pA | 2012 pA |
| sf | 0.03311 pA | 4.321 pA | 683.5 pA |
| fs | 0.01966 pA | 3.889 pA | 2338 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01937 pA | 0.958 pA | 593.9 pA |
| ss | **0.01798 pA** | 0.1975 pA | 236.3 pA |
| ff | 0.03869 pA | 6.457 pA | 1999 pA |
| sf | 0.03264 pA | 4.045 pA | 620.2 pA |
| fs | 0.01968 pA | 3.902 pA | 2338 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01529 pA | 0.7349 pA | 539.6 pA |
| ss | **0.01436 pA** | 0.1554 pA | 211.6 pA |
| ff | 0.02834 pA | 4.871 pA | 1895 pA |
| sf | 0.02459 pA | 3.556 pA | 568.1 pA |
| fs | 0.01604 pA | 3.861 pA | 2315 pA |
