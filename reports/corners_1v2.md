# Corner sweep: 15 points, 948 figures, 1062 s

Worst value of each figure in bold. VDD 1.2 V, schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 37 pA, brief 37 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 7.261 pA | 7.688 pA | 259.9 pA |
| ss | 7.261 pA | 7.35 pA | 87.06 pA |
| ff | 7.269 pA | 10.07 pA | 937.4 pA |
| sf | 7.268 pA | 9.21 pA | 273.7 pA |
| fs | 7.261 pA | 9.189 pA | **1136 pA** |

**cell8t half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.5 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

**cell8t half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.5 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

**cell8t half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.6 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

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
| tt | 7.261 pA | 7.635 pA | 243.2 pA |
| ss | **7.261 pA** | 7.347 pA | 82.53 pA |
| ff | 7.269 pA | 9.464 pA | 867.2 pA |
| sf | 7.267 pA | 8.715 pA | 208.7 pA |
| fs | 7.261 pA | 9.186 pA | 1131 pA |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 7.261 pA | 7.688 pA | 259.9 pA |
| ss | **7.261 pA** | 7.35 pA | 87.06 pA |
| ff | 7.269 pA | 10.07 pA | 937.4 pA |
| sf | 7.268 pA | 9.21 pA | 273.7 pA |
| fs | 7.261 pA | 9.189 pA | 1136 pA |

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
| tt | - | 65 mV | - |
| ss | - | - | 150 mV |
| ff | - | - | - |
| sf | **300 mV** | - | - |
| fs | - | - | - |

**cell8t sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.092e+08 pA | 1.033e+08 pA | 9.599e+07 pA |
| ss | 8.806e+07 pA | 8.423e+07 pA | **7.988e+07 pA** |
| ff | 1.336e+08 pA | 1.252e+08 pA | 1.141e+08 pA |
| sf | 1.261e+08 pA | 1.156e+08 pA | 1.042e+08 pA |
| fs | 8.561e+07 pA | 8.314e+07 pA | 7.993e+07 pA |

**cell8t svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 444.4 mV | 440.7 mV | 456.5 mV |
| ss | 453.4 mV | 450.3 mV | 464.2 mV |
| ff | 473.6 mV | 429.1 mV | 448 mV |
| sf | **312.2 mV** | 330.9 mV | 407.5 mV |
| fs | 503.4 mV | 515.4 mV | 544 mV |

**cell8t write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 365.6 mV | 354.7 mV | 336.1 mV |
| ss | 340.6 mV | 330.4 mV | 311.4 mV |
| ff | 399.4 mV | 387.1 mV | 365.1 mV |
| sf | 488.3 mV | 469.5 mV | 442.4 mV |
| fs | 253.6 mV | 249.8 mV | **235.3 mV** |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 365.9 mV | 355.9 mV | 336.1 mV |
| ss | 341.7 mV | 330.6 mV | 313.3 mV |
| ff | 399.7 mV | 388.3 mV | 365.1 mV |
| sf | 491 mV | 470.3 mV | 442.4 mV |
| fs | 253.8 mV | 249.8 mV | **235.3 mV** |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 365.6 mV | 354.7 mV | 336.1 mV |
| ss | 340.6 mV | 330.4 mV | 311.4 mV |
| ff | 399.4 mV | 387.1 mV | 366.1 mV |
| sf | 488.3 mV | 469.5 mV | 442.8 mV |
| fs | 253.6 mV | 249.8 mV | **235.3 mV** |

**cell8t wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.292e+06 pA | 5.336e+06 pA | 1.068e+07 pA |
| ss | 1.608e+06 pA | 4.144e+06 pA | 8.897e+06 pA |
| ff | 2.975e+06 pA | 6.507e+06 pA | 1.236e+07 pA |
| sf | **5.289e+05 pA** | 2.403e+06 pA | 6.933e+06 pA |
| fs | 5.375e+06 pA | 8.966e+06 pA | 1.459e+07 pA |

**cell8t wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 645 mV | 635.5 mV | 602.1 mV |
| ss | 645.7 mV | 635.3 mV | 603.5 mV |
| ff | 601 mV | 632.6 mV | 597 mV |
| sf | **495 mV** | 534.9 mV | 633.4 mV |
| fs | 603.3 mV | 578.5 mV | 533.1 mV |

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
| tt | 0.4181 ns | 0.3516 ns | 0.3229 ns |
| ss | 0.5832 ns | 0.4624 ns | 0.4099 ns |
| ff | 0.3118 ns | 0.2772 ns | **0.2635 ns** |
| sf | 0.5055 ns | 0.354 ns | 0.2931 ns |
| fs | 0.4505 ns | 0.4139 ns | 0.4006 ns |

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
| tt | 1.129 ns | 0.8668 ns | 0.7517 ns |
| ss | 1.557 ns | 1.123 ns | 0.9508 ns |
| ff | 0.8426 ns | 0.6851 ns | 0.6111 ns |
| sf | **1.72 ns** | 0.9951 ns | 0.7142 ns |
| fs | 1.075 ns | 1.038 ns | 1.074 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.129 ns | 0.8668 ns | 0.7517 ns |
| ss | 1.557 ns | 1.123 ns | 0.9508 ns |
| ff | 0.8426 ns | 0.6851 ns | **0.6111 ns** |
| sf | 1.72 ns | 0.9951 ns | 0.7142 ns |
| fs | 1.075 ns | 1.038 ns | 1.074 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.129 ns | 0.8668 ns | 0.7517 ns |
| ss | 1.557 ns | 1.123 ns | 0.9508 ns |
| ff | 0.8426 ns | 0.6851 ns | **0.6111 ns** |
| sf | 1.72 ns | 0.9951 ns | 0.7142 ns |
| fs | 1.075 ns | 1.038 ns | 1.074 ns |

**twin_a half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.5 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

**twin_a half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.5 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

**twin_a half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.6 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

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
| tt | 1.092e+08 pA | 1.033e+08 pA | 9.599e+07 pA |
| ss | 8.805e+07 pA | 8.423e+07 pA | **7.988e+07 pA** |
| ff | 1.336e+08 pA | 1.252e+08 pA | 1.141e+08 pA |
| sf | 1.261e+08 pA | 1.156e+08 pA | 1.042e+08 pA |
| fs | 8.561e+07 pA | 8.314e+07 pA | 7.993e+07 pA |

**twin_a svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 444.4 mV | 440.7 mV | 456.5 mV |
| ss | 453.3 mV | 450.3 mV | 464.2 mV |
| ff | 473.6 mV | 429.1 mV | 448 mV |
| sf | **312.1 mV** | 330.9 mV | 407.5 mV |
| fs | 503.3 mV | 515.4 mV | 544 mV |

**twin_a write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 364 mV | 354.4 mV | 335.7 mV |
| ss | 339.1 mV | 330.2 mV | 311.5 mV |
| ff | 398 mV | 386.8 mV | 364.4 mV |
| sf | 485.4 mV | 468 mV | 441 mV |
| fs | 253.3 mV | 248.9 mV | **234.4 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 364.9 mV | 354.7 mV | 335.7 mV |
| ss | 340.9 mV | 330.3 mV | 311.7 mV |
| ff | 399.4 mV | 388.1 mV | 364.4 mV |
| sf | 488.8 mV | 469.9 mV | 442.3 mV |
| fs | 253.5 mV | 249.1 mV | **235.3 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 364 mV | 354.4 mV | 336.1 mV |
| ss | 339.1 mV | 330.2 mV | 311.5 mV |
| ff | 398 mV | 386.8 mV | 364.9 mV |
| sf | 485.4 mV | 468 mV | 441 mV |
| fs | 253.3 mV | 248.9 mV | **234.4 mV** |

**twin_a wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.292e+06 pA | 5.336e+06 pA | 1.068e+07 pA |
| ss | 1.608e+06 pA | 4.144e+06 pA | 8.897e+06 pA |
| ff | 2.975e+06 pA | 6.507e+06 pA | 1.236e+07 pA |
| sf | **5.289e+05 pA** | 2.403e+06 pA | 6.933e+06 pA |
| fs | 5.375e+06 pA | 8.966e+06 pA | 1.459e+07 pA |

**twin_a wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 645.1 mV | 635.5 mV | 602.1 mV |
| ss | 645.7 mV | 635.3 mV | 603.5 mV |
| ff | 601 mV | 632.6 mV | 597 mV |
| sf | **495 mV** | 534.9 mV | 633.4 mV |
| fs | 603.3 mV | 578.5 mV | 533.1 mV |

**twin_b half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.5 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

**twin_b half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.5 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

**twin_b half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 245.6 mV | 254.4 mV | 265.5 mV |
| ss | 256.8 mV | 264.5 mV | 276.7 mV |
| ff | 229.1 mV | 239.2 mV | 248.5 mV |
| sf | **198.1 mV** | 205.6 mV | 216.6 mV |
| fs | 292 mV | 300.5 mV | 309.7 mV |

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
| tt | 1.092e+08 pA | 1.033e+08 pA | 9.599e+07 pA |
| ss | 8.805e+07 pA | 8.423e+07 pA | **7.988e+07 pA** |
| ff | 1.336e+08 pA | 1.252e+08 pA | 1.141e+08 pA |
| sf | 1.261e+08 pA | 1.156e+08 pA | 1.042e+08 pA |
| fs | 8.561e+07 pA | 8.314e+07 pA | 7.993e+07 pA |

**twin_b svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 444.4 mV | 440.7 mV | 456.5 mV |
| ss | 453.3 mV | 450.3 mV | 464.2 mV |
| ff | 473.6 mV | 429.1 mV | 448 mV |
| sf | **312.1 mV** | 330.9 mV | 407.5 mV |
| fs | 503.3 mV | 515.4 mV | 544 mV |

**twin_b write_trip** (limit >= 192 mV, brief 192 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 364 mV | 354.4 mV | 335.6 mV |
| ss | 339.1 mV | 329.1 mV | 311.5 mV |
| ff | 398 mV | 386.8 mV | 364.4 mV |
| sf | 485.4 mV | 468 mV | 441 mV |
| fs | 253.3 mV | 248.9 mV | **233.5 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 365.6 mV | 354.7 mV | 336.1 mV |
| ss | 340.9 mV | 330.3 mV | 311.7 mV |
| ff | 398.7 mV | 387.1 mV | 364.4 mV |
| sf | 488.8 mV | 469.9 mV | 442.3 mV |
| fs | 253.8 mV | 249.1 mV | **234.1 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 364 mV | 354.4 mV | 335.6 mV |
| ss | 339.1 mV | 329.1 mV | 311.5 mV |
| ff | 398 mV | 386.8 mV | 364.9 mV |
| sf | 485.4 mV | 468 mV | 441 mV |
| fs | 253.3 mV | 248.9 mV | **233.5 mV** |

**twin_b wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.292e+06 pA | 5.336e+06 pA | 1.068e+07 pA |
| ss | 1.608e+06 pA | 4.144e+06 pA | 8.897e+06 pA |
| ff | 2.975e+06 pA | 6.507e+06 pA | 1.236e+07 pA |
| sf | **5.289e+05 pA** | 2.403e+06 pA | 6.933e+06 pA |
| fs | 5.375e+06 pA | 8.966e+06 pA | 1.459e+07 pA |

**twin_b wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 645.1 mV | 635.5 mV | 602.1 mV |
| ss | 645.7 mV | 635.3 mV | 603.5 mV |
| ff | 601 mV | 632.6 mV | 597 mV |
| sf | **495 mV** | 534.9 mV | 633.4 mV |
| fs | 603.3 mV | 578.5 mV | 533.1 mV |

**twin_cell cell_leakage** (limit <= 37 pA, brief 37 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.59 pA | 23.34 pA | 575.3 pA |
| ss | 21.33 pA | 22.2 pA | 195.7 pA |
| ff | 21.91 pA | 29.77 pA | 2070 pA |
| sf | 21.95 pA | 27.9 pA | 745.7 pA |
| fs | 21.25 pA | 25.81 pA | **2291 pA** |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 16.94 pA | 17.91 pA | 530 pA |
| ss | **16.94 pA** | 17.15 pA | 179.1 pA |
| ff | 16.96 pA | 22.93 pA | 1904 pA |
| sf | 16.96 pA | 21.18 pA | 580.9 pA |
| fs | 16.94 pA | 20.83 pA | 2276 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.59 pA | 23.34 pA | 575.3 pA |
| ss | 21.33 pA | 22.2 pA | 195.7 pA |
| ff | 21.91 pA | 29.77 pA | 2070 pA |
| sf | 21.95 pA | 27.9 pA | 745.7 pA |
| fs | **21.25 pA** | 25.81 pA | 2291 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.59 pA | 23.34 pA | 575.3 pA |
| ss | 21.33 pA | 22.2 pA | 195.7 pA |
| ff | 21.91 pA | 29.77 pA | 2070 pA |
| sf | 21.95 pA | 27.9 pA | 745.7 pA |
| fs | **21.25 pA** | 25.81 pA | 2291 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 16.94 pA | 18.01 pA | 563.3 pA |
| ss | **16.94 pA** | 17.16 pA | 188.1 pA |
| ff | 16.96 pA | 24.15 pA | 2045 pA |
| sf | 16.96 pA | 22.17 pA | 710.9 pA |
| fs | 16.94 pA | 20.83 pA | 2284 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 17.96 pA | 19.59 pA | 552.9 pA |
| ss | 17.7 pA | 18.54 pA | 184.7 pA |
| ff | 18.28 pA | 25.57 pA | 1999 pA |
| sf | 18.32 pA | 23.5 pA | 651 pA |
| fs | **17.62 pA** | 22.16 pA | 2283 pA |
