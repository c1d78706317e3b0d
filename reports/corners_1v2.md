# Corner sweep: 15 points, 963 figures, 261 s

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
| tt | 1085 mV | 1058 mV | 1025 mV |
| ss | 1107 mV | 1080 mV | 1049 mV |
| ff | 1066 mV | 1037 mV | 1011 mV |
| sf | 1111 mV | 1049 mV | **996 mV** |
| fs | 1105 mV | 1081 mV | 1043 mV |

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
| tt | 3.352 ns | 2.526 ns | 2.069 ns |
| ss | 4.636 ns | 3.247 ns | 2.544 ns |
| ff | 2.542 ns | 2.021 ns | 1.713 ns |
| sf | **5.464 ns** | 2.987 ns | 2.158 ns |
| fs | 2.823 ns | 2.411 ns | 2.162 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.347 ns | 2.523 ns | 2.066 ns |
| ss | 4.63 ns | 3.243 ns | 2.537 ns |
| ff | 2.54 ns | 2.019 ns | **1.712 ns** |
| sf | 5.464 ns | 2.984 ns | 2.156 ns |
| fs | 2.814 ns | 2.399 ns | 2.147 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.352 ns | 2.526 ns | 2.069 ns |
| ss | 4.636 ns | 3.247 ns | 2.544 ns |
| ff | 2.542 ns | 2.021 ns | **1.713 ns** |
| sf | 4.965 ns | 2.987 ns | 2.158 ns |
| fs | 2.823 ns | 2.411 ns | 2.162 ns |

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
| tt | 395.3 mV | 386.6 mV | 368.9 mV |
| ss | 369.1 mV | 362.4 mV | 350.5 mV |
| ff | 424.5 mV | 410.8 mV | 386.6 mV |
| sf | 502.6 mV | 487.8 mV | 462.5 mV |
| fs | 295.3 mV | 293.2 mV | **281.4 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.4 mV | 386.6 mV | 368.9 mV |
| ss | 370.5 mV | 362.7 mV | 351.1 mV |
| ff | 425.5 mV | 412 mV | 387.7 mV |
| sf | 505.7 mV | 489 mV | 462.7 mV |
| fs | 296.5 mV | 293.3 mV | **281.4 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.3 mV | 386.6 mV | 369.4 mV |
| ss | 369.1 mV | 362.4 mV | 350.5 mV |
| ff | 424.5 mV | 410.8 mV | 386.6 mV |
| sf | 502.6 mV | 487.8 mV | 462.5 mV |
| fs | 295.3 mV | 293.2 mV | **282.1 mV** |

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
| tt | 395.3 mV | 386.6 mV | 369.3 mV |
| ss | 369.1 mV | 362.4 mV | 350.5 mV |
| ff | 424.5 mV | 410.8 mV | 386.6 mV |
| sf | 502.6 mV | 487.8 mV | 462.5 mV |
| fs | 295.3 mV | 293.2 mV | **282.1 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.4 mV | 386.6 mV | 369.3 mV |
| ss | 370.5 mV | 363.6 mV | 351.1 mV |
| ff | 425.5 mV | 411 mV | 387.7 mV |
| sf | 505.7 mV | 489 mV | 462.7 mV |
| fs | 296.5 mV | 293.3 mV | **282.1 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 395.3 mV | 386.6 mV | 369.4 mV |
| ss | 369.1 mV | 362.4 mV | 350.5 mV |
| ff | 424.5 mV | 410.8 mV | 386.6 mV |
| sf | 502.6 mV | 487.8 mV | 462.5 mV |
| fs | 295.3 mV | 293.2 mV | **282.1 mV** |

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
| tt | 0.01937 pA | 0.9592 pA | 607.5 pA |
| ss | 0.018 pA | 0.1988 pA | 249.9 pA |
| ff | 0.03868 pA | 6.458 pA | 2024 pA |
| sf | 0.03311 pA | 4.322 pA | 695.2 pA |
| fs | 0.01968 pA | 3.903 pA | **2352 pA** |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01905 pA | 0.7709 pA | 581.3 pA |
| ss | **0.018 pA** | 0.1679 pA | 245 pA |
| ff | 0.03267 pA | 5.058 pA | 1882 pA |
| sf | 0.02839 pA | 2.898 pA | 512.5 pA |
| fs | 0.01968 pA | 3.873 pA | 2348 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01925 pA | 0.9034 pA | 606.2 pA |
| ss | **0.01794 pA** | 0.1839 pA | 248 pA |
| ff | 0.03677 pA | 6.192 pA | 2024 pA |
| sf | 0.03308 pA | 4.322 pA | 695.2 pA |
| fs | 0.01964 pA | 3.89 pA | 2351 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01926 pA | 0.9033 pA | 606.2 pA |
| ss | **0.01793 pA** | 0.1839 pA | 248 pA |
| ff | 0.03673 pA | 6.192 pA | 2024 pA |
| sf | 0.03311 pA | 4.322 pA | 695.2 pA |
| fs | 0.01966 pA | 3.89 pA | 2351 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01937 pA | 0.9592 pA | 607.5 pA |
| ss | **0.01798 pA** | 0.1988 pA | 249.9 pA |
| ff | 0.03868 pA | 6.458 pA | 2012 pA |
| sf | 0.03264 pA | 4.047 pA | 633.8 pA |
| fs | 0.01967 pA | 3.903 pA | 2352 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.01529 pA | 0.7356 pA | 546.1 pA |
| ss | **0.01436 pA** | 0.156 pA | 218 pA |
| ff | 0.02834 pA | 4.872 pA | 1901 pA |
| sf | 0.02459 pA | 2.983 pA | 574.6 pA |
| fs | 0.01604 pA | 3.862 pA | 2321 pA |
