# Corner sweep: 15 points, 948 figures, 534 s

Worst value of each figure in bold. VDD 1.2 V, schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 37 pA, brief 37 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 7.261 pA | 7.727 pA | 265.6 pA |
| ss | 7.261 pA | 7.347 pA | 86.79 pA |
| ff | 7.271 pA | 10.48 pA | 968 pA |
| sf | 7.268 pA | 9.271 pA | 278.7 pA |
| fs | 7.261 pA | 9.199 pA | **1138 pA** |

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
| tt | 7.261 pA | 7.674 pA | 248.9 pA |
| ss | **7.261 pA** | 7.343 pA | 82.26 pA |
| ff | 7.271 pA | 9.868 pA | 897.8 pA |
| sf | 7.268 pA | 8.776 pA | 213.7 pA |
| fs | 7.261 pA | 9.196 pA | 1134 pA |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 7.261 pA | 7.727 pA | 265.6 pA |
| ss | **7.261 pA** | 7.347 pA | 86.79 pA |
| ff | 7.271 pA | 10.48 pA | 968 pA |
| sf | 7.268 pA | 9.271 pA | 278.7 pA |
| fs | 7.261 pA | 9.199 pA | 1138 pA |

**cell8t leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.631 pA | 3.879 pA | 220.8 pA |
| ss | **3.63 pA** | 3.68 pA | 71.57 pA |
| ff | 3.634 pA | 5.266 pA | 796.8 pA |
| sf | 3.633 pA | 4.307 pA | 114 pA |
| fs | 3.631 pA | 5.533 pA | 1124 pA |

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
| tt | - | 70 mV | - |
| ss | - | - | 150 mV |
| ff | - | - | - |
| sf | **300 mV** | - | - |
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
| tt | 396.1 mV | 386.7 mV | 369.1 mV |
| ss | 370.2 mV | 363.6 mV | 351.3 mV |
| ff | 425.1 mV | 410.9 mV | 387.1 mV |
| sf | 504.6 mV | 488.5 mV | 462.7 mV |
| fs | 295.4 mV | 293.4 mV | **281.7 mV** |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 397.7 mV | 386.9 mV | 369.1 mV |
| ss | 371.8 mV | 363.9 mV | 351.3 mV |
| ff | 426.9 mV | 412.2 mV | 387.1 mV |
| sf | 508 mV | 490 mV | 462.8 mV |
| fs | 296.7 mV | 293.7 mV | **282.1 mV** |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.1 mV | 386.7 mV | 369.7 mV |
| ss | 370.2 mV | 363.6 mV | 351.5 mV |
| ff | 425.1 mV | 410.9 mV | 387.7 mV |
| sf | 504.6 mV | 488.5 mV | 462.7 mV |
| fs | 295.4 mV | 293.4 mV | **281.7 mV** |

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
| tt | -7.85 mV | -5.39 mV | -1.71 mV |
| ss | -7.13 mV | -3.38 mV | -1.37 mV |
| ff | **-9.15 mV** | -8.62 mV | -0.29 mV |
| sf | -8.99 mV | -7.84 mV | -3.58 mV |
| fs | -8.15 mV | -4.35 mV | 2.39 mV |

**col16 read_access** (limit <= 3.61 ns, brief 3.61 ns; applies at ss 125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.6272 ns | 0.5349 ns | 0.47 ns |
| ss | **0.8757 ns** | 0.7115 ns | 0.6063 ns |
| ff | 0.4654 ns | 0.4151 ns | 0.3768 ns |
| sf | 0.7296 ns | 0.5373 ns | 0.4428 ns |
| fs | 0.6614 ns | 0.5972 ns | 0.5322 ns |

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
| tt | 0.4312 ns | 0.3562 ns | 0.3207 ns |
| ss | 0.6052 ns | 0.4705 ns | 0.4069 ns |
| ff | 0.3229 ns | 0.2835 ns | **0.2654 ns** |
| sf | 0.532 ns | 0.3683 ns | 0.299 ns |
| fs | 0.4508 ns | 0.4058 ns | 0.3802 ns |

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

**row8 transfer_time** (limit <= 7.96 ns, brief 7.96 ns; applies at ss -40/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.139 ns | 0.8737 ns | 0.7581 ns |
| ss | 1.571 ns | 1.132 ns | 0.9591 ns |
| ff | 0.8496 ns | 0.6905 ns | 0.6157 ns |
| sf | **1.736 ns** | 1.004 ns | 0.7204 ns |
| fs | 1.083 ns | 1.046 ns | 1.085 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.139 ns | 0.8737 ns | 0.7581 ns |
| ss | 1.571 ns | 1.132 ns | 0.9591 ns |
| ff | 0.8496 ns | 0.6905 ns | **0.6157 ns** |
| sf | 1.736 ns | 1.004 ns | 0.7204 ns |
| fs | 1.083 ns | 1.046 ns | 1.085 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.139 ns | 0.8737 ns | 0.7581 ns |
| ss | 1.571 ns | 1.132 ns | 0.9591 ns |
| ff | 0.8496 ns | 0.6905 ns | **0.6157 ns** |
| sf | 1.736 ns | 1.004 ns | 0.7204 ns |
| fs | 1.083 ns | 1.046 ns | 1.085 ns |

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
| ff | 482.7 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_a hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 482.7 mV | 505.4 mV | 496.1 mV |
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
| ss | 8.802e+07 pA | 8.411e+07 pA | **7.96e+07 pA** |
| ff | 1.332e+08 pA | 1.248e+08 pA | 1.137e+08 pA |
| sf | 1.25e+08 pA | 1.143e+08 pA | 1.03e+08 pA |
| fs | 8.56e+07 pA | 8.312e+07 pA | 7.985e+07 pA |

**twin_a svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 423.3 mV | 416.7 mV | 429.8 mV |
| ss | 432.1 mV | 426.9 mV | 437 mV |
| ff | 370.8 mV | 407.9 mV | 425.1 mV |
| sf | **283.7 mV** | 301.3 mV | 381.5 mV |
| fs | 476 mV | 486.5 mV | 514 mV |

**twin_a write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 394.7 mV | 385.3 mV | 369 mV |
| ss | 368.5 mV | 362.2 mV | 349.8 mV |
| ff | 423.7 mV | 410.7 mV | 386.5 mV |
| sf | 500.8 mV | 487 mV | 461.3 mV |
| fs | 295.1 mV | 293.2 mV | **282.1 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.3 mV | 386.6 mV | 369.2 mV |
| ss | 370.4 mV | 363.6 mV | 351.1 mV |
| ff | 425.3 mV | 410.9 mV | 386.6 mV |
| sf | 505.2 mV | 488.7 mV | 462.8 mV |
| fs | 295.4 mV | 293.3 mV | **282.1 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 394.7 mV | 385.3 mV | 369 mV |
| ss | 368.5 mV | 362.2 mV | 349.8 mV |
| ff | 423.7 mV | 410.7 mV | 386.5 mV |
| sf | 500.8 mV | 487 mV | 461.3 mV |
| fs | 295.1 mV | 293.2 mV | **282.1 mV** |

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
| tt | 639.6 mV | 631.8 mV | 600.1 mV |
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
| ff | 482.7 mV | 505.4 mV | 496.1 mV |
| sf | **426 mV** | 444.9 mV | 476.8 mV |
| fs | 543.6 mV | 525.6 mV | 482.6 mV |

**twin_b hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 498.4 mV | 513.2 mV | 508.8 mV |
| ss | 509.6 mV | 518.9 mV | 517.4 mV |
| ff | 482.7 mV | 505.4 mV | 496.1 mV |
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
| ss | 8.802e+07 pA | 8.411e+07 pA | **7.96e+07 pA** |
| ff | 1.332e+08 pA | 1.248e+08 pA | 1.137e+08 pA |
| sf | 1.25e+08 pA | 1.143e+08 pA | 1.03e+08 pA |
| fs | 8.56e+07 pA | 8.312e+07 pA | 7.985e+07 pA |

**twin_b svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 423.3 mV | 416.7 mV | 429.8 mV |
| ss | 432.1 mV | 426.9 mV | 437 mV |
| ff | 370.8 mV | 407.9 mV | 425.1 mV |
| sf | **283.7 mV** | 301.3 mV | 381.5 mV |
| fs | 476 mV | 486.5 mV | 514 mV |

**twin_b write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 394.7 mV | 385.3 mV | 368.6 mV |
| ss | 368.5 mV | 362.2 mV | 349.8 mV |
| ff | 423.7 mV | 410.7 mV | 386.5 mV |
| sf | 500.8 mV | 487 mV | 461.3 mV |
| fs | 295.1 mV | 293.2 mV | **282.1 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 396.3 mV | 386.6 mV | 369.2 mV |
| ss | 370.4 mV | 363.6 mV | 351.1 mV |
| ff | 425.3 mV | 410.9 mV | 387.7 mV |
| sf | 505.2 mV | 488.7 mV | 462.8 mV |
| fs | 295.4 mV | 293.3 mV | **282.1 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 394.7 mV | 385.3 mV | 368.6 mV |
| ss | 368.5 mV | 362.2 mV | 349.8 mV |
| ff | 423.7 mV | 410.7 mV | 386.5 mV |
| sf | 500.8 mV | 487 mV | 461.3 mV |
| fs | 295.1 mV | 293.2 mV | **282.1 mV** |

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
| tt | 639.6 mV | 631.8 mV | 600.1 mV |
| ss | 641.9 mV | 632 mV | 601.8 mV |
| ff | 679.4 mV | 629 mV | 595.6 mV |
| sf | **485.3 mV** | 523.3 mV | 631.9 mV |
| fs | 602.6 mV | 578.2 mV | 532.9 mV |

**twin_cell cell_leakage** (limit <= 37 pA, brief 37 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.59 pA | 23.42 pA | 586.7 pA |
| ss | 21.33 pA | 22.2 pA | 195.1 pA |
| ff | 21.92 pA | 30.57 pA | 2131 pA |
| sf | 21.95 pA | 28.03 pA | 755.7 pA |
| fs | 21.25 pA | 25.83 pA | **2295 pA** |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 16.94 pA | 17.99 pA | 541.4 pA |
| ss | **16.94 pA** | 17.14 pA | 178.5 pA |
| ff | 16.97 pA | 23.74 pA | 1966 pA |
| sf | 16.96 pA | 21.31 pA | 590.9 pA |
| fs | 16.94 pA | 20.85 pA | 2280 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.59 pA | 23.42 pA | 586.7 pA |
| ss | 21.33 pA | 22.2 pA | 195.1 pA |
| ff | 21.92 pA | 30.57 pA | 2131 pA |
| sf | 21.95 pA | 28.03 pA | 755.7 pA |
| fs | **21.25 pA** | 25.83 pA | 2295 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.59 pA | 23.42 pA | 586.7 pA |
| ss | 21.33 pA | 22.2 pA | 195.1 pA |
| ff | 21.92 pA | 30.57 pA | 2131 pA |
| sf | 21.95 pA | 28.03 pA | 755.7 pA |
| fs | **21.25 pA** | 25.83 pA | 2295 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 16.94 pA | 18.09 pA | 574.7 pA |
| ss | **16.94 pA** | 17.15 pA | 187.6 pA |
| ff | 16.97 pA | 24.95 pA | 2106 pA |
| sf | 16.96 pA | 22.3 pA | 721 pA |
| fs | 16.94 pA | 20.85 pA | 2289 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 17.96 pA | 19.63 pA | 558.6 pA |
| ss | 17.7 pA | 18.53 pA | 184.4 pA |
| ff | 18.28 pA | 25.36 pA | 2030 pA |
| sf | 18.32 pA | 23.56 pA | 656 pA |
| fs | **17.62 pA** | 22.17 pA | 2286 pA |
