# Corner sweep: 3 points, 198 figures, 387 s

Worst value of each figure in bold. Schematic netlists, nominal sizes, no mismatch.

**cell8t cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 11.81 pA | - |
| ss | - | - | **125 pA** |
| ff | - | - | - |
| sf | 11.08 pA | - | - |
| fs | - | - | - |

**cell8t half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**cell8t half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**cell8t half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**cell8t hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**cell8t hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**cell8t hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**cell8t leak_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 11.69 pA | - |
| ss | - | - | 117 pA |
| ff | - | - | - |
| sf | **11.08 pA** | - | - |
| fs | - | - | - |

**cell8t leak_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 11.81 pA | - |
| ss | - | - | 125 pA |
| ff | - | - | - |
| sf | **11.08 pA** | - | - |
| fs | - | - | - |

**cell8t leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 6.057 pA | - |
| ss | - | - | 99.66 pA |
| ff | - | - | - |
| sf | **5.637 pA** | - | - |
| fs | - | - | - |

**cell8t ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **3 count** | - |
| ss | - | - | **3 count** |
| ff | - | - | - |
| sf | 5 count | - | - |
| fs | - | - | - |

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
| tt | - | 2.692e+08 pA | - |
| ss | - | - | **2e+08 pA** |
| ff | - | - | - |
| sf | 2.898e+08 pA | - | - |
| fs | - | - | - |

**cell8t svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 608.1 mV | - |
| ss | - | - | 604 mV |
| ff | - | - | - |
| sf | **478 mV** | - | - |
| fs | - | - | - |

**cell8t write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.2 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 815 mV | - | - |
| fs | - | - | - |

**cell8t write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 697.1 mV | - |
| ss | - | - | **637.7 mV** |
| ff | - | - | - |
| sf | 815 mV | - | - |
| fs | - | - | - |

**cell8t write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.2 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 815.5 mV | - | - |
| fs | - | - | - |

**cell8t wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 3.773e+07 pA | - |
| ss | - | - | 3.924e+07 pA |
| ff | - | - | - |
| sf | **2.491e+07 pA** | - | - |
| fs | - | - | - |

**cell8t wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 951 mV | - |
| ss | - | - | 937.1 mV |
| ff | - | - | - |
| sf | **821.1 mV** | - | - |
| fs | - | - | - |

**col16 read1_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **1 bool** | - |
| ss | - | - | **1 bool** |
| ff | - | - | - |
| sf | **1 bool** | - | - |
| fs | - | - | - |

**col16 read1_rbl_droop**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 3.65 mV | - |
| ss | - | - | 7.9 mV |
| ff | - | - | - |
| sf | **-1.3 mV** | - | - |
| fs | - | - | - |

**col16 read_access** (limit <= 2 ns, brief 2 ns; applies at ss 125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 0.218 ns | - |
| ss | - | - | **0.2677 ns** |
| ff | - | - | - |
| sf | 0.2137 ns | - | - |
| fs | - | - | - |

**col16w write_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **1 bool** | - |
| ss | - | - | **1 bool** |
| ff | - | - | - |
| sf | **1 bool** | - | - |
| fs | - | - | - |

**col16w write_time**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 0.1533 ns | - |
| ss | - | - | 0.1937 ns |
| ff | - | - | - |
| sf | **0.1455 ns** | - | - |
| fs | - | - | - |

**row8 a_unchanged**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **1 bool** | - |
| ss | - | - | **1 bool** |
| ff | - | - | - |
| sf | **1 bool** | - | - |
| fs | - | - | - |

**row8 b_unchanged**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **1 bool** | - |
| ss | - | - | **1 bool** |
| ff | - | - | - |
| sf | **1 bool** | - | - |
| fs | - | - | - |

**row8 transfer_ok**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **1 bool** | - |
| ss | - | - | **1 bool** |
| ff | - | - | - |
| sf | **1 bool** | - | - |
| fs | - | - | - |

**row8 transfer_time** (limit <= 2 ns, brief 2 ns; applies at ss -40/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 0.3164 ns | - |
| ss | - | - | **0.3923 ns** |
| ff | - | - | - |
| sf | 0.3201 ns | - | - |
| fs | - | - | - |

**row8 transfer_time_a2b**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **0.3164 ns** | - |
| ss | - | - | 0.3923 ns |
| ff | - | - | - |
| sf | 0.3201 ns | - | - |
| fs | - | - | - |

**row8 transfer_time_b2a**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **0.3164 ns** | - |
| ss | - | - | 0.3923 ns |
| ff | - | - | - |
| sf | 0.3201 ns | - | - |
| fs | - | - | - |

**twin_a half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**twin_a half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**twin_a half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**twin_a hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**twin_a hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**twin_a hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**twin_a ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **3 count** | - |
| ss | - | - | **3 count** |
| ff | - | - | - |
| sf | 5 count | - | - |
| fs | - | - | - |

**twin_a retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 65 mV | - |
| ss | - | - | 150 mV |
| ff | - | - | - |
| sf | **340 mV** | - | - |
| fs | - | - | - |

**twin_a sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 2.692e+08 pA | - |
| ss | - | - | **2e+08 pA** |
| ff | - | - | - |
| sf | 2.898e+08 pA | - | - |
| fs | - | - | - |

**twin_a svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 608.1 mV | - |
| ss | - | - | 604 mV |
| ff | - | - | - |
| sf | **478 mV** | - | - |
| fs | - | - | - |

**twin_a write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.5 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 814.4 mV | - | - |
| fs | - | - | - |

**twin_a write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.5 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 815.2 mV | - | - |
| fs | - | - | - |

**twin_a write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.8 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 814.4 mV | - | - |
| fs | - | - | - |

**twin_a wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 3.773e+07 pA | - |
| ss | - | - | 3.924e+07 pA |
| ff | - | - | - |
| sf | **2.491e+07 pA** | - | - |
| fs | - | - | - |

**twin_a wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 951 mV | - |
| ss | - | - | 937.1 mV |
| ff | - | - | - |
| sf | **821.1 mV** | - | - |
| fs | - | - | - |

**twin_b half_select_snm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**twin_b half_select_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**twin_b half_select_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 344.2 mV | - |
| ss | - | - | 347.9 mV |
| ff | - | - | - |
| sf | **305.9 mV** | - | - |
| fs | - | - | - |

**twin_b hold_snm** (limit >= 400 mV, brief 400 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**twin_b hold_snm_q0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**twin_b hold_snm_q1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 721.2 mV | - |
| ss | - | - | 708.3 mV |
| ff | - | - | - |
| sf | **654.7 mV** | - | - |
| fs | - | - | - |

**twin_b ncurve_crossings**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | **3 count** | - |
| ss | - | - | **3 count** |
| ff | - | - | - |
| sf | 5 count | - | - |
| fs | - | - | - |

**twin_b retention_voltage** (limit <= 600 mV, brief 600 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 65 mV | - |
| ss | - | - | 150 mV |
| ff | - | - | - |
| sf | **340 mV** | - | - |
| fs | - | - | - |

**twin_b sinm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 2.692e+08 pA | - |
| ss | - | - | **2e+08 pA** |
| ff | - | - | - |
| sf | 2.898e+08 pA | - | - |
| fs | - | - | - |

**twin_b svnm**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 608.1 mV | - |
| ss | - | - | 604 mV |
| ff | - | - | - |
| sf | **478 mV** | - | - |
| fs | - | - | - |

**twin_b write_trip** (limit >= 300 mV, brief 300 mV; applies at tt/ss/ff/sf/fs -40/27/125 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.8 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 814.9 mV | - | - |
| fs | - | - | - |

**twin_b write_trip_q0to1**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.8 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 815.3 mV | - | - |
| fs | - | - | - |

**twin_b write_trip_q1to0**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 696.8 mV | - |
| ss | - | - | **637.4 mV** |
| ff | - | - | - |
| sf | 814.9 mV | - | - |
| fs | - | - | - |

**twin_b wti**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 3.773e+07 pA | - |
| ss | - | - | 3.924e+07 pA |
| ff | - | - | - |
| sf | **2.491e+07 pA** | - | - |
| fs | - | - | - |

**twin_b wtv**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 951 mV | - |
| ss | - | - | 937.1 mV |
| ff | - | - | - |
| sf | **821.1 mV** | - | - |
| fs | - | - | - |

**twin_cell cell_leakage** (limit <= 100 pA, brief 100 pA; applies at tt 27 C)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 36.19 pA | - |
| ss | - | - | **283.4 pA** |
| ff | - | - | - |
| sf | 34.03 pA | - | - |
| fs | - | - | - |

**twin_cell leak_q00**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 27.39 pA | - |
| ss | - | - | 256.5 pA |
| ff | - | - | - |
| sf | **25.78 pA** | - | - |
| fs | - | - | - |

**twin_cell leak_q01**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 36.19 pA | - |
| ss | - | - | 283.4 pA |
| ff | - | - | - |
| sf | **34.03 pA** | - | - |
| fs | - | - | - |

**twin_cell leak_q10**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 36.19 pA | - |
| ss | - | - | 283.4 pA |
| ff | - | - | - |
| sf | **34.03 pA** | - | - |
| fs | - | - | - |

**twin_cell leak_q11**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 27.63 pA | - |
| ss | - | - | 272.5 pA |
| ff | - | - | - |
| sf | **25.78 pA** | - | - |
| fs | - | - | - |

**twin_cell leak_vdd**

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | - | 30.55 pA | - |
| ss | - | - | 266.1 pA |
| ff | - | - | - |
| sf | **28.59 pA** | - | - |
| fs | - | - | - |
