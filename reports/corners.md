# Corner sweep: 15 points, 990 figures, 1794 s

Worst value of each figure in bold. VDD 1.8 V, schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 11.06 pA | 11.81 pA | 385.3 pA |
| ss | 11.08 pA | 11.24 pA | 125 pA |
| ff | 11.06 pA | 16.29 pA | 1485 pA |
| sf | 11.08 pA | 14.46 pA | 431.1 pA |
| fs | 11.06 pA | 14.21 pA | **1594 pA** |

**cell8t half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

**cell8t half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

**cell8t half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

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
| tt | **11.06 pA** | 11.69 pA | 356.2 pA |
| ss | 11.08 pA | 11.23 pA | 117 pA |
| ff | 11.06 pA | 15.06 pA | 1361 pA |
| sf | 11.08 pA | 13.51 pA | 319.9 pA |
| fs | 11.06 pA | 14.2 pA | 1587 pA |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | **11.06 pA** | 11.81 pA | 385.3 pA |
| ss | 11.08 pA | 11.24 pA | 125 pA |
| ff | 11.06 pA | 16.29 pA | 1485 pA |
| sf | 11.08 pA | 14.46 pA | 431.1 pA |
| fs | 11.06 pA | 14.21 pA | 1594 pA |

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
| tt | **3 count** | **3 count** | **3 count** |
| ss | **3 count** | **3 count** | **3 count** |
| ff | **3 count** | **3 count** | **3 count** |
| sf | 5 count | **3 count** | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**cell8t retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 215 mV | 65 mV | 155 mV |
| ss | 260 mV | 75 mV | 150 mV |
| ff | 170 mV | 65 mV | 160 mV |
| sf | **300 mV** | 135 mV | 75 mV |
| fs | 130 mV | 200 mV | 295 mV |

**cell8t sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.143e+08 pA | 2.692e+08 pA | 2.177e+08 pA |
| ss | 2.922e+08 pA | 2.49e+08 pA | 2e+08 pA |
| ff | 3.278e+08 pA | 2.842e+08 pA | 2.336e+08 pA |
| sf | 2.898e+08 pA | 2.479e+08 pA | **1.981e+08 pA** |
| fs | 3.228e+08 pA | 2.78e+08 pA | 2.275e+08 pA |

**cell8t svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 621 mV | 608.1 mV | 601.6 mV |
| ss | 625.3 mV | 611.3 mV | 604 mV |
| ff | 612.8 mV | 601.3 mV | 595.6 mV |
| sf | **478 mV** | 587.2 mV | 570.8 mV |
| fs | 649.9 mV | 646.8 mV | 649.2 mV |

**cell8t write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.2 mV | 671.3 mV |
| ss | 673.3 mV | 662.8 mV | 637.4 mV |
| ff | 752.9 mV | 738.2 mV | 711.2 mV |
| sf | 815 mV | 804.8 mV | 781.4 mV |
| fs | 603.4 mV | 590.6 mV | **562.1 mV** |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 697.1 mV | 671.3 mV |
| ss | 673.7 mV | 664.3 mV | 637.7 mV |
| ff | 753 mV | 738.2 mV | 711.2 mV |
| sf | 815 mV | 805 mV | 781.4 mV |
| fs | 603.9 mV | 590.6 mV | **562.5 mV** |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.2 mV | 671.6 mV |
| ss | 673.3 mV | 662.8 mV | 637.4 mV |
| ff | 752.9 mV | 738.2 mV | 711.2 mV |
| sf | 815.5 mV | 804.8 mV | 781.4 mV |
| fs | 603.4 mV | 590.6 mV | **562.1 mV** |

**cell8t wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.335e+07 pA | 3.773e+07 pA | 4.46e+07 pA |
| ss | 2.874e+07 pA | 3.275e+07 pA | 3.924e+07 pA |
| ff | 3.754e+07 pA | 4.245e+07 pA | 4.968e+07 pA |
| sf | **2.491e+07 pA** | 2.959e+07 pA | 3.674e+07 pA |
| fs | 4.196e+07 pA | 4.591e+07 pA | 5.215e+07 pA |

**cell8t wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 959 mV | 951 mV | 930.6 mV |
| ss | 963.8 mV | 956.8 mV | 937.1 mV |
| ff | 952.7 mV | 943.2 mV | 921.9 mV |
| sf | **821.1 mV** | 958.6 mV | 946.9 mV |
| fs | 943 mV | 926.3 mV | 898.2 mV |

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
| tt | 0.1466 ns | 0.1533 ns | 0.1644 ns |
| ss | 0.1707 ns | 0.1802 ns | 0.1937 ns |
| ff | **0.1287 ns** | 0.1341 ns | 0.143 ns |
| sf | 0.1455 ns | 0.1486 ns | 0.1551 ns |
| fs | 0.1534 ns | 0.1643 ns | 0.1803 ns |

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
| tt | 0.3053 ns | 0.3164 ns | 0.3336 ns |
| ss | 0.356 ns | 0.3705 ns | **0.3923 ns** |
| ff | 0.2647 ns | 0.2745 ns | 0.29 ns |
| sf | 0.3201 ns | 0.3211 ns | 0.3271 ns |
| fs | 0.3069 ns | 0.3267 ns | 0.3552 ns |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.3053 ns | 0.3164 ns | 0.3336 ns |
| ss | 0.356 ns | 0.3705 ns | 0.3923 ns |
| ff | **0.2647 ns** | 0.2745 ns | 0.29 ns |
| sf | 0.3201 ns | 0.3211 ns | 0.3271 ns |
| fs | 0.3069 ns | 0.3267 ns | 0.3552 ns |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.3053 ns | 0.3164 ns | 0.3336 ns |
| ss | 0.356 ns | 0.3705 ns | 0.3923 ns |
| ff | **0.2647 ns** | 0.2745 ns | 0.29 ns |
| sf | 0.3201 ns | 0.3211 ns | 0.3271 ns |
| fs | 0.3069 ns | 0.3267 ns | 0.3552 ns |

**twin_a half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

**twin_a half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

**twin_a half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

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
| tt | **3 count** | **3 count** | **3 count** |
| ss | **3 count** | **3 count** | **3 count** |
| ff | **3 count** | **3 count** | **3 count** |
| sf | 5 count | **3 count** | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**twin_a retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230 mV | 65 mV | 155 mV |
| ss | 270 mV | 75 mV | 150 mV |
| ff | 180 mV | 65 mV | 160 mV |
| sf | **340 mV** | 160 mV | 90 mV |
| fs | 140 mV | 200 mV | 295 mV |

**twin_a sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.143e+08 pA | 2.692e+08 pA | 2.177e+08 pA |
| ss | 2.922e+08 pA | 2.49e+08 pA | 2e+08 pA |
| ff | 3.278e+08 pA | 2.842e+08 pA | 2.336e+08 pA |
| sf | 2.898e+08 pA | 2.479e+08 pA | **1.981e+08 pA** |
| fs | 3.228e+08 pA | 2.78e+08 pA | 2.275e+08 pA |

**twin_a svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 621 mV | 608.1 mV | 601.6 mV |
| ss | 625.3 mV | 611.3 mV | 604 mV |
| ff | 612.8 mV | 601.3 mV | 595.6 mV |
| sf | **478 mV** | 587.2 mV | 570.8 mV |
| fs | 649.9 mV | 646.8 mV | 649.2 mV |

**twin_a write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.5 mV | 671.6 mV |
| ss | 672.8 mV | 662 mV | 637.4 mV |
| ff | 752 mV | 738.2 mV | 709.7 mV |
| sf | 814.4 mV | 804.2 mV | 781.1 mV |
| fs | 603.4 mV | 589.1 mV | **561.9 mV** |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.5 mV | 671.6 mV |
| ss | 672.8 mV | 662.8 mV | 637.4 mV |
| ff | 752 mV | 738.2 mV | 711.2 mV |
| sf | 815.2 mV | 805 mV | 781.1 mV |
| fs | 605.3 mV | 590.6 mV | **563.6 mV** |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.8 mV | 671.6 mV |
| ss | 673.3 mV | 662 mV | 637.4 mV |
| ff | 752.5 mV | 738.2 mV | 709.7 mV |
| sf | 814.4 mV | 804.2 mV | 781.4 mV |
| fs | 603.4 mV | 589.1 mV | **561.9 mV** |

**twin_a wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.335e+07 pA | 3.773e+07 pA | 4.46e+07 pA |
| ss | 2.874e+07 pA | 3.275e+07 pA | 3.924e+07 pA |
| ff | 3.754e+07 pA | 4.245e+07 pA | 4.968e+07 pA |
| sf | **2.491e+07 pA** | 2.959e+07 pA | 3.674e+07 pA |
| fs | 4.196e+07 pA | 4.591e+07 pA | 5.215e+07 pA |

**twin_a wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 959 mV | 951 mV | 930.6 mV |
| ss | 963.8 mV | 956.8 mV | 937.1 mV |
| ff | 952.7 mV | 943.2 mV | 921.9 mV |
| sf | **821.1 mV** | 958.6 mV | 946.9 mV |
| fs | 943 mV | 926.3 mV | 898.2 mV |

**twin_b half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

**twin_b half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

**twin_b half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 357.2 mV | 344.2 mV | 327.3 mV |
| ss | 376.4 mV | 364.9 mV | 347.9 mV |
| ff | 327.4 mV | 314.8 mV | 300.2 mV |
| sf | 305.9 mV | 290 mV | **271.7 mV** |
| fs | 402.8 mV | 391.8 mV | 376.8 mV |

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
| tt | **3 count** | **3 count** | **3 count** |
| ss | **3 count** | **3 count** | **3 count** |
| ff | **3 count** | **3 count** | **3 count** |
| sf | 5 count | **3 count** | **3 count** |
| fs | **3 count** | **3 count** | **3 count** |

**twin_b retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 230 mV | 65 mV | 155 mV |
| ss | 270 mV | 75 mV | 150 mV |
| ff | 180 mV | 65 mV | 160 mV |
| sf | **340 mV** | 160 mV | 90 mV |
| fs | 140 mV | 200 mV | 295 mV |

**twin_b sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.143e+08 pA | 2.692e+08 pA | 2.177e+08 pA |
| ss | 2.922e+08 pA | 2.49e+08 pA | 2e+08 pA |
| ff | 3.278e+08 pA | 2.842e+08 pA | 2.336e+08 pA |
| sf | 2.898e+08 pA | 2.479e+08 pA | **1.981e+08 pA** |
| fs | 3.228e+08 pA | 2.78e+08 pA | 2.275e+08 pA |

**twin_b svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 621 mV | 608.1 mV | 601.6 mV |
| ss | 625.3 mV | 611.3 mV | 604 mV |
| ff | 612.8 mV | 601.3 mV | 595.6 mV |
| sf | **478 mV** | 587.2 mV | 570.8 mV |
| fs | 649.9 mV | 646.8 mV | 649.2 mV |

**twin_b write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.8 mV | 671.6 mV |
| ss | 672.8 mV | 662.3 mV | 637.4 mV |
| ff | 752 mV | 738.1 mV | 709.7 mV |
| sf | 814.9 mV | 804.6 mV | 781.4 mV |
| fs | 603.4 mV | 590.6 mV | **561.5 mV** |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.8 mV | 671.6 mV |
| ss | 672.8 mV | 664.3 mV | 637.4 mV |
| ff | 752 mV | 738.1 mV | 711.2 mV |
| sf | 815.3 mV | 804.6 mV | 781.4 mV |
| fs | 604.9 mV | 590.6 mV | **561.8 mV** |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 709.3 mV | 696.8 mV | 671.6 mV |
| ss | 672.8 mV | 662.3 mV | 637.4 mV |
| ff | 752.5 mV | 738.2 mV | 709.7 mV |
| sf | 814.9 mV | 804.7 mV | 781.4 mV |
| fs | 603.4 mV | 591.2 mV | **561.5 mV** |

**twin_b wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.335e+07 pA | 3.773e+07 pA | 4.46e+07 pA |
| ss | 2.874e+07 pA | 3.275e+07 pA | 3.924e+07 pA |
| ff | 3.754e+07 pA | 4.245e+07 pA | 4.968e+07 pA |
| sf | **2.491e+07 pA** | 2.959e+07 pA | 3.674e+07 pA |
| fs | 4.196e+07 pA | 4.591e+07 pA | 5.215e+07 pA |

**twin_b wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 959 mV | 951 mV | 930.6 mV |
| ss | 963.8 mV | 956.8 mV | 937.1 mV |
| ff | 952.7 mV | 943.2 mV | 921.9 mV |
| sf | **821.1 mV** | 958.6 mV | 946.9 mV |
| fs | 943 mV | 926.3 mV | 898.2 mV |

**twin_cell cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 33.63 pA | 36.19 pA | 857.9 pA |
| ss | 33.37 pA | 34.4 pA | 283.4 pA |
| ff | 33.99 pA | 47.96 pA | **3289 pA** |
| sf | 34.03 pA | 43.87 pA | 1170 pA |
| fs | 33.27 pA | 40.3 pA | 3220 pA |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 25.75 pA | 27.39 pA | 782.7 pA |
| ss | 25.78 pA | 26.14 pA | 256.5 pA |
| ff | 25.76 pA | 36.63 pA | 3004 pA |
| sf | 25.78 pA | 32.96 pA | 899.7 pA |
| fs | **25.75 pA** | 32.09 pA | 3194 pA |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 33.63 pA | 36.19 pA | 857.9 pA |
| ss | 33.37 pA | 34.4 pA | 283.4 pA |
| ff | 33.99 pA | 47.96 pA | 3289 pA |
| sf | 34.03 pA | 43.87 pA | 1170 pA |
| fs | **33.27 pA** | 40.3 pA | 3220 pA |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 33.63 pA | 36.19 pA | 857.9 pA |
| ss | 33.37 pA | 34.4 pA | 283.4 pA |
| ff | 33.99 pA | 47.96 pA | 3289 pA |
| sf | 34.03 pA | 43.87 pA | 1170 pA |
| fs | **33.27 pA** | 40.3 pA | 3220 pA |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 25.75 pA | 27.63 pA | 840.9 pA |
| ss | 25.78 pA | 26.16 pA | 272.5 pA |
| ff | 25.76 pA | 39.08 pA | 3253 pA |
| sf | 25.78 pA | 34.87 pA | 1122 pA |
| fs | **25.75 pA** | 32.1 pA | 3209 pA |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 28.2 pA | 30.55 pA | 823.9 pA |
| ss | 27.94 pA | 28.9 pA | 266.1 pA |
| ff | 28.55 pA | 40.37 pA | 3180 pA |
| sf | 28.59 pA | 37.18 pA | 1027 pA |
| fs | **27.84 pA** | 34.83 pA | 3208 pA |
