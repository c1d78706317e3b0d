# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k), VDD 1.8 V

full plan: hold_snm at tt 27, ss 125, ff -40, sf -40, fs 125, sf 125 C; half_select at tt 27, ss 125, ff -40, sf -40, fs 125, sf 125 C; write_trip at tt 27, ss 125, ff -40, sf -40, fs 125, sf 125 C; retention at tt 27, sf -40, fs 125 C; read_access at tt 27, ss 125 C; transfer at tt 27, ss 125, ss -40, sf 125 C; write_time at tt 27, ss 125 C.

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 771 s, 0.36 point-samples per second on 6 workers.

| block | figure | corner | temp | N | mean | sigma | min | max | worst (seed) | mean -/+ 3 sigma | limit (brief) | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell8t | half_select_snm | ff | -40 | 40 | 254.7 mV | 12.38 mV | 215.4 mV | 274.1 mV | 215.4 mV (39) | 217.5 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | fs | 125 | 40 | 303 mV | 13.22 mV | 261.5 mV | 324.3 mV | 261.5 mV (39) | 263.3 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | sf | -40 | 40 | 229.1 mV | 11.91 mV | 192.1 mV | 247.5 mV | 192.1 mV (39) | 193.4 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | sf | 125 | 40 | 196.8 mV | 13.18 mV | 154.2 mV | 217.2 mV | 154.2 mV (39) | 157.2 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | ss | 125 | 40 | 273.6 mV | 13.19 mV | 231.9 mV | 294.7 mV | 231.9 mV (39) | 234 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | tt | 27 | 40 | 268.4 mV | 12.75 mV | 228.2 mV | 288.7 mV | 228.2 mV (39) | 230.2 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm_q0 | ff | -40 | 40 | 267.4 mV | 20.92 mV | 215.4 mV | 319.1 mV | 215.4 mV (39) | 204.7 mV | - | 0 |
| cell8t | half_select_snm_q0 | fs | 125 | 40 | 316.6 mV | 22.33 mV | 261.5 mV | 369.8 mV | 261.5 mV (39) | 249.6 mV | - | 0 |
| cell8t | half_select_snm_q0 | sf | -40 | 40 | 241.3 mV | 20.16 mV | 192.1 mV | 292.5 mV | 192.1 mV (39) | 180.9 mV | - | 0 |
| cell8t | half_select_snm_q0 | sf | 125 | 40 | 209.9 mV | 21.9 mV | 154.2 mV | 264.7 mV | 154.2 mV (39) | 144.2 mV | - | 0 |
| cell8t | half_select_snm_q0 | ss | 125 | 40 | 287 mV | 22.2 mV | 231.9 mV | 341.3 mV | 231.9 mV (39) | 220.4 mV | - | 0 |
| cell8t | half_select_snm_q0 | tt | 27 | 40 | 281.5 mV | 21.54 mV | 228.2 mV | 334.2 mV | 228.2 mV (39) | 216.8 mV | - | 0 |
| cell8t | half_select_snm_q1 | ff | -40 | 40 | 270.7 mV | 19.8 mV | 235.8 mV | 318.7 mV | 235.8 mV (28) | 211.3 mV | - | 0 |
| cell8t | half_select_snm_q1 | fs | 125 | 40 | 320.1 mV | 21.1 mV | 282.4 mV | 370.8 mV | 282.4 mV (28) | 256.8 mV | - | 0 |
| cell8t | half_select_snm_q1 | sf | -40 | 40 | 244.5 mV | 19.21 mV | 210.9 mV | 290.8 mV | 210.9 mV (28) | 186.9 mV | - | 0 |
| cell8t | half_select_snm_q1 | sf | 125 | 40 | 213.3 mV | 20.34 mV | 175.6 mV | 265.6 mV | 175.6 mV (28) | 152.3 mV | - | 0 |
| cell8t | half_select_snm_q1 | ss | 125 | 40 | 290.5 mV | 20.95 mV | 252.5 mV | 341.9 mV | 252.5 mV (28) | 227.6 mV | - | 0 |
| cell8t | half_select_snm_q1 | tt | 27 | 40 | 284.9 mV | 20.38 mV | 248.6 mV | 334.3 mV | 248.6 mV (28) | 223.7 mV | - | 0 |
| cell8t | hold_snm | ff | -40 | 40 | 701.3 mV | 11.25 mV | 665 mV | 729.3 mV | 665 mV (39) | 667.5 mV | >= 400 mV (400 mV) | 0 |
| cell8t | hold_snm | fs | 125 | 40 | 700.4 mV | 9.283 mV | 670.4 mV | 715.5 mV | 670.4 mV (39) | 672.6 mV | >= 400 mV (400 mV) | 0 |
| cell8t | hold_snm | sf | -40 | 40 | 648.2 mV | 10.47 mV | 616.5 mV | 676.6 mV | 616.5 mV (39) | 616.8 mV | >= 400 mV (400 mV) | 0 |
| cell8t | hold_snm | sf | 125 | 40 | 648.1 mV | 10.95 mV | 612.5 mV | 669.8 mV | 612.5 mV (39) | 615.3 mV | >= 400 mV (400 mV) | 0 |
| cell8t | hold_snm | ss | 125 | 40 | 700.7 mV | 9.964 mV | 667.6 mV | 717.2 mV | 667.6 mV (39) | 670.8 mV | >= 400 mV (400 mV) | 0 |
| cell8t | hold_snm | tt | 27 | 40 | 713 mV | 10.65 mV | 678.4 mV | 735.1 mV | 678.4 mV (39) | 681 mV | >= 400 mV (400 mV) | 0 |
| cell8t | hold_snm_q0 | ff | -40 | 40 | 707.8 mV | 15.66 mV | 665 mV | 750 mV | 665 mV (39) | 660.8 mV | - | 0 |
| cell8t | hold_snm_q0 | fs | 125 | 40 | 707.5 mV | 13.23 mV | 670.4 mV | 741.3 mV | 670.4 mV (39) | 667.8 mV | - | 0 |
| cell8t | hold_snm_q0 | sf | -40 | 40 | 654.1 mV | 14.82 mV | 616.5 mV | 696.9 mV | 616.5 mV (39) | 609.7 mV | - | 0 |
| cell8t | hold_snm_q0 | sf | 125 | 40 | 654.9 mV | 15.41 mV | 612.5 mV | 695.8 mV | 612.5 mV (39) | 608.7 mV | - | 0 |
| cell8t | hold_snm_q0 | ss | 125 | 40 | 707.5 mV | 14.2 mV | 667.6 mV | 744.6 mV | 667.6 mV (39) | 664.9 mV | - | 0 |
| cell8t | hold_snm_q0 | tt | 27 | 40 | 719.7 mV | 15.15 mV | 678.4 mV | 760.9 mV | 678.4 mV (39) | 674.2 mV | - | 0 |
| cell8t | hold_snm_q1 | ff | -40 | 40 | 710.1 mV | 13.22 mV | 690.4 mV | 749.3 mV | 690.4 mV (28) | 670.4 mV | - | 0 |
| cell8t | hold_snm_q1 | fs | 125 | 40 | 710.3 mV | 11.56 mV | 679.7 mV | 743.4 mV | 679.7 mV (5) | 675.6 mV | - | 0 |
| cell8t | hold_snm_q1 | sf | -40 | 40 | 656.5 mV | 12.93 mV | 636.6 mV | 693.8 mV | 636.6 mV (16) | 617.7 mV | - | 0 |
| cell8t | hold_snm_q1 | sf | 125 | 40 | 657.7 mV | 12.89 mV | 635.4 mV | 697.9 mV | 635.4 mV (5) | 619 mV | - | 0 |
| cell8t | hold_snm_q1 | ss | 125 | 40 | 710.2 mV | 11.99 mV | 684.3 mV | 747 mV | 684.3 mV (5) | 674.2 mV | - | 0 |
| cell8t | hold_snm_q1 | tt | 27 | 40 | 722.3 mV | 12.68 mV | 700.6 mV | 761.9 mV | 700.6 mV (5) | 684.2 mV | - | 0 |
| cell8t | retention_voltage | fs | 125 | 40 | 311.9 mV | 24.51 mV | 280 mV | 380 mV | 380 mV (5) | 385.4 mV | <= 600 mV (600 mV) | 0 |
| cell8t | retention_voltage | sf | -40 | 40 | 226.5 mV | 13.83 mV | 195 mV | 265 mV | 265 mV (39) | 268 mV | <= 600 mV (600 mV) | 0 |
| cell8t | retention_voltage | tt | 27 | 40 | 86.25 mV | 20.5 mV | 60 mV | 145 mV | 145 mV (5) | 147.7 mV | <= 600 mV (600 mV) | 0 |
| cell8t | write_trip | ff | -40 | 40 | 805 mV | 20.52 mV | 763.5 mV | 844.2 mV | 763.5 mV (25) | 743.4 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | fs | 125 | 40 | 654.3 mV | 21.62 mV | 611.4 mV | 695.2 mV | 611.4 mV (25) | 589.4 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | sf | -40 | 40 | 855.1 mV | 20.34 mV | 815.4 mV | 894.1 mV | 815.4 mV (25) | 794.1 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | sf | 125 | 40 | 840.1 mV | 21.31 mV | 797.5 mV | 880.3 mV | 797.5 mV (25) | 776.2 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | ss | 125 | 40 | 716.6 mV | 21.55 mV | 675.1 mV | 757.9 mV | 675.1 mV (25) | 652 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | tt | 27 | 40 | 760.5 mV | 20.87 mV | 720.1 mV | 799.5 mV | 720.1 mV (25) | 697.9 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip_q0to1 | ff | -40 | 40 | 815.3 mV | 21.21 mV | 770.5 mV | 857.1 mV | 770.5 mV (33) | 751.7 mV | - | 0 |
| cell8t | write_trip_q0to1 | fs | 125 | 40 | 664.4 mV | 21.94 mV | 617.3 mV | 706.5 mV | 617.3 mV (33) | 598.6 mV | - | 0 |
| cell8t | write_trip_q0to1 | sf | -40 | 40 | 865.6 mV | 21.21 mV | 821.4 mV | 909 mV | 821.4 mV (33) | 801.9 mV | - | 0 |
| cell8t | write_trip_q0to1 | sf | 125 | 40 | 850.1 mV | 21.72 mV | 805.5 mV | 892.9 mV | 805.5 mV (33) | 784.9 mV | - | 0 |
| cell8t | write_trip_q0to1 | ss | 125 | 40 | 726.7 mV | 22.03 mV | 680.6 mV | 769 mV | 680.6 mV (33) | 660.7 mV | - | 0 |
| cell8t | write_trip_q0to1 | tt | 27 | 40 | 770.8 mV | 21.66 mV | 724.2 mV | 813.7 mV | 724.2 mV (33) | 705.8 mV | - | 0 |
| cell8t | write_trip_q1to0 | ff | -40 | 40 | 813.8 mV | 23.49 mV | 763.5 mV | 867.6 mV | 763.5 mV (25) | 743.3 mV | - | 0 |
| cell8t | write_trip_q1to0 | fs | 125 | 40 | 662.7 mV | 24.6 mV | 611.4 mV | 718.4 mV | 611.4 mV (25) | 588.9 mV | - | 0 |
| cell8t | write_trip_q1to0 | sf | -40 | 40 | 864.2 mV | 23.44 mV | 815.4 mV | 917.4 mV | 815.4 mV (25) | 793.9 mV | - | 0 |
| cell8t | write_trip_q1to0 | sf | 125 | 40 | 848 mV | 24.06 mV | 797.5 mV | 903.7 mV | 797.5 mV (25) | 775.8 mV | - | 0 |
| cell8t | write_trip_q1to0 | ss | 125 | 40 | 725.1 mV | 24.34 mV | 675.1 mV | 781 mV | 675.1 mV (25) | 652.1 mV | - | 0 |
| cell8t | write_trip_q1to0 | tt | 27 | 40 | 769.2 mV | 23.76 mV | 720.1 mV | 822.9 mV | 720.1 mV (25) | 697.9 mV | - | 0 |
| col16 | read1_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_rbl_droop | ss | 125 | 40 | 49.87 mV | 0.865 mV | 47.89 mV | 51.3 mV | 47.89 mV (5) | 47.28 mV | - | 0 |
| col16 | read1_rbl_droop | tt | 27 | 40 | 37.49 mV | 0.7325 mV | 35.87 mV | 38.8 mV | 35.87 mV (5) | 35.29 mV | - | 0 |
| col16 | read_access | ss | 125 | 40 | 0.3457 ns | 0.008226 ns | 0.3325 ns | 0.3688 ns | 0.3688 ns (4) | 0.3704 ns | <= 2 ns (2 ns) | 0 |
| col16 | read_access | tt | 27 | 40 | 0.2793 ns | 0.005911 ns | 0.2702 ns | 0.295 ns | 0.295 ns (4) | 0.297 ns | <= 2 ns (2 ns) | 0 |
| col16w | write_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16w | write_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16w | write_time | ss | 125 | 40 | 0.236 ns | 0.008461 ns | 0.2192 ns | 0.2578 ns | 0.2578 ns (7) | 0.2614 ns | - | 0 |
| col16w | write_time | tt | 27 | 40 | 0.1876 ns | 0.005616 ns | 0.1766 ns | 0.2027 ns | 0.2027 ns (7) | 0.2044 ns | - | 0 |
| row8 | a_unchanged | sf | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | a_unchanged | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | a_unchanged | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | a_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | b_unchanged | sf | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | b_unchanged | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | b_unchanged | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | b_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | source_margin | sf | 125 | 40 | 1385 mV | 5.944 mV | 1374 mV | 1397 mV | 1374 mV (13) | 1367 mV | > 0 (cell keeps data) | 0 |
| row8 | source_margin | ss | -40 | 40 | 1520 mV | 6.641 mV | 1503 mV | 1533 mV | 1503 mV (5) | 1500 mV | > 0 (cell keeps data) | 0 |
| row8 | source_margin | ss | 125 | 40 | 1459 mV | 7.41 mV | 1442 mV | 1474 mV | 1442 mV (5) | 1437 mV | > 0 (cell keeps data) | 0 |
| row8 | source_margin | tt | 27 | 40 | 1458 mV | 6.471 mV | 1444 mV | 1471 mV | 1444 mV (5) | 1439 mV | > 0 (cell keeps data) | 0 |
| row8 | transfer_ok | sf | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_time | sf | 125 | 40 | 0.9949 ns | 0.004997 ns | 0.9831 ns | 1.006 ns | 1.006 ns (33) | 1.01 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time | ss | -40 | 40 | 1.068 ns | 0.006263 ns | 1.055 ns | 1.083 ns | 1.083 ns (33) | 1.087 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time | ss | 125 | 40 | 1.167 ns | 0.00594 ns | 1.154 ns | 1.182 ns | 1.182 ns (33) | 1.185 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time | tt | 27 | 40 | 0.9456 ns | 0.004771 ns | 0.9351 ns | 0.9572 ns | 0.9572 ns (33) | 0.9599 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time_a2b | sf | 125 | 40 | 0.9905 ns | 0.006931 ns | 0.9759 ns | 1.006 ns | 1.006 ns (33) | 1.011 ns | - | 0 |
| row8 | transfer_time_a2b | ss | -40 | 40 | 1.062 ns | 0.008369 ns | 1.046 ns | 1.083 ns | 1.083 ns (33) | 1.088 ns | - | 0 |
| row8 | transfer_time_a2b | ss | 125 | 40 | 1.161 ns | 0.008705 ns | 1.141 ns | 1.182 ns | 1.182 ns (33) | 1.187 ns | - | 0 |
| row8 | transfer_time_a2b | tt | 27 | 40 | 0.9408 ns | 0.006851 ns | 0.9262 ns | 0.9572 ns | 0.9572 ns (33) | 0.9614 ns | - | 0 |
| row8 | transfer_time_b2a | sf | 125 | 40 | 0.9898 ns | 0.006711 ns | 0.9753 ns | 1.005 ns | 1.005 ns (20) | 1.01 ns | - | 0 |
| row8 | transfer_time_b2a | ss | -40 | 40 | 1.064 ns | 0.00723 ns | 1.047 ns | 1.079 ns | 1.079 ns (20) | 1.086 ns | - | 0 |
| row8 | transfer_time_b2a | ss | 125 | 40 | 1.161 ns | 0.008491 ns | 1.142 ns | 1.18 ns | 1.18 ns (20) | 1.187 ns | - | 0 |
| row8 | transfer_time_b2a | tt | 27 | 40 | 0.9415 ns | 0.006361 ns | 0.9269 ns | 0.9551 ns | 0.9551 ns (20) | 0.9606 ns | - | 0 |
| twin_a | half_select_snm | ff | -40 | 40 | 254.7 mV | 12.38 mV | 215.4 mV | 274.1 mV | 215.4 mV (39) | 217.5 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | fs | 125 | 40 | 303 mV | 13.22 mV | 261.5 mV | 324.3 mV | 261.5 mV (39) | 263.3 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | sf | -40 | 40 | 229.1 mV | 11.91 mV | 192.1 mV | 247.5 mV | 192.1 mV (39) | 193.4 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | sf | 125 | 40 | 196.8 mV | 13.18 mV | 154.2 mV | 217.2 mV | 154.2 mV (39) | 157.2 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | ss | 125 | 40 | 273.6 mV | 13.19 mV | 231.9 mV | 294.7 mV | 231.9 mV (39) | 234 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | tt | 27 | 40 | 268.4 mV | 12.75 mV | 228.2 mV | 288.7 mV | 228.2 mV (39) | 230.2 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm_q0 | ff | -40 | 40 | 267.4 mV | 20.92 mV | 215.4 mV | 319.1 mV | 215.4 mV (39) | 204.7 mV | - | 0 |
| twin_a | half_select_snm_q0 | fs | 125 | 40 | 316.6 mV | 22.33 mV | 261.5 mV | 369.8 mV | 261.5 mV (39) | 249.6 mV | - | 0 |
| twin_a | half_select_snm_q0 | sf | -40 | 40 | 241.3 mV | 20.16 mV | 192.1 mV | 292.5 mV | 192.1 mV (39) | 180.9 mV | - | 0 |
| twin_a | half_select_snm_q0 | sf | 125 | 40 | 209.9 mV | 21.9 mV | 154.2 mV | 264.7 mV | 154.2 mV (39) | 144.2 mV | - | 0 |
| twin_a | half_select_snm_q0 | ss | 125 | 40 | 287 mV | 22.2 mV | 231.9 mV | 341.3 mV | 231.9 mV (39) | 220.4 mV | - | 0 |
| twin_a | half_select_snm_q0 | tt | 27 | 40 | 281.5 mV | 21.54 mV | 228.2 mV | 334.2 mV | 228.2 mV (39) | 216.8 mV | - | 0 |
| twin_a | half_select_snm_q1 | ff | -40 | 40 | 270.7 mV | 19.8 mV | 235.8 mV | 318.7 mV | 235.8 mV (28) | 211.3 mV | - | 0 |
| twin_a | half_select_snm_q1 | fs | 125 | 40 | 320.1 mV | 21.1 mV | 282.4 mV | 370.8 mV | 282.4 mV (28) | 256.8 mV | - | 0 |
| twin_a | half_select_snm_q1 | sf | -40 | 40 | 244.5 mV | 19.21 mV | 210.9 mV | 290.8 mV | 210.9 mV (28) | 186.9 mV | - | 0 |
| twin_a | half_select_snm_q1 | sf | 125 | 40 | 213.3 mV | 20.34 mV | 175.6 mV | 265.6 mV | 175.6 mV (28) | 152.3 mV | - | 0 |
| twin_a | half_select_snm_q1 | ss | 125 | 40 | 290.5 mV | 20.95 mV | 252.5 mV | 341.9 mV | 252.5 mV (28) | 227.6 mV | - | 0 |
| twin_a | half_select_snm_q1 | tt | 27 | 40 | 284.9 mV | 20.38 mV | 248.6 mV | 334.3 mV | 248.6 mV (28) | 223.7 mV | - | 0 |
| twin_a | hold_snm | ff | -40 | 40 | 701.3 mV | 11.25 mV | 665 mV | 729.3 mV | 665 mV (39) | 667.5 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | fs | 125 | 40 | 700.4 mV | 9.283 mV | 670.4 mV | 715.5 mV | 670.4 mV (39) | 672.6 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | sf | -40 | 40 | 648.2 mV | 10.47 mV | 616.5 mV | 676.6 mV | 616.5 mV (39) | 616.8 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | sf | 125 | 40 | 648.1 mV | 10.95 mV | 612.5 mV | 669.8 mV | 612.5 mV (39) | 615.3 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | ss | 125 | 40 | 700.7 mV | 9.964 mV | 667.6 mV | 717.2 mV | 667.6 mV (39) | 670.8 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | tt | 27 | 40 | 713 mV | 10.65 mV | 678.4 mV | 735.1 mV | 678.4 mV (39) | 681 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm_q0 | ff | -40 | 40 | 707.8 mV | 15.66 mV | 665 mV | 750 mV | 665 mV (39) | 660.8 mV | - | 0 |
| twin_a | hold_snm_q0 | fs | 125 | 40 | 707.5 mV | 13.23 mV | 670.4 mV | 741.3 mV | 670.4 mV (39) | 667.8 mV | - | 0 |
| twin_a | hold_snm_q0 | sf | -40 | 40 | 654.1 mV | 14.82 mV | 616.5 mV | 696.9 mV | 616.5 mV (39) | 609.7 mV | - | 0 |
| twin_a | hold_snm_q0 | sf | 125 | 40 | 654.9 mV | 15.41 mV | 612.5 mV | 695.8 mV | 612.5 mV (39) | 608.7 mV | - | 0 |
| twin_a | hold_snm_q0 | ss | 125 | 40 | 707.5 mV | 14.2 mV | 667.6 mV | 744.6 mV | 667.6 mV (39) | 664.9 mV | - | 0 |
| twin_a | hold_snm_q0 | tt | 27 | 40 | 719.7 mV | 15.15 mV | 678.4 mV | 760.9 mV | 678.4 mV (39) | 674.2 mV | - | 0 |
| twin_a | hold_snm_q1 | ff | -40 | 40 | 710.1 mV | 13.22 mV | 690.4 mV | 749.3 mV | 690.4 mV (28) | 670.4 mV | - | 0 |
| twin_a | hold_snm_q1 | fs | 125 | 40 | 710.3 mV | 11.56 mV | 679.7 mV | 743.4 mV | 679.7 mV (5) | 675.6 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | -40 | 40 | 656.5 mV | 12.93 mV | 636.6 mV | 693.8 mV | 636.6 mV (16) | 617.7 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | 125 | 40 | 657.7 mV | 12.89 mV | 635.4 mV | 697.9 mV | 635.4 mV (5) | 619 mV | - | 0 |
| twin_a | hold_snm_q1 | ss | 125 | 40 | 710.2 mV | 11.99 mV | 684.3 mV | 747 mV | 684.3 mV (5) | 674.2 mV | - | 0 |
| twin_a | hold_snm_q1 | tt | 27 | 40 | 722.3 mV | 12.68 mV | 700.6 mV | 761.9 mV | 700.6 mV (5) | 684.2 mV | - | 0 |
| twin_a | retention_voltage | fs | 125 | 40 | 311.5 mV | 24.81 mV | 280 mV | 380 mV | 380 mV (5) | 385.9 mV | <= 600 mV (600 mV) | 0 |
| twin_a | retention_voltage | sf | -40 | 40 | 244.6 mV | 25.85 mV | 200 mV | 315 mV | 315 mV (6) | 322.2 mV | <= 600 mV (600 mV) | 0 |
| twin_a | retention_voltage | tt | 27 | 40 | 88 mV | 20.78 mV | 60 mV | 140 mV | 140 mV (5) | 150.3 mV | <= 600 mV (600 mV) | 0 |
| twin_a | write_trip | ff | -40 | 40 | 804.9 mV | 20.47 mV | 765.1 mV | 843.7 mV | 765.1 mV (25) | 743.4 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | fs | 125 | 40 | 654.2 mV | 21.62 mV | 612.2 mV | 695 mV | 612.2 mV (25) | 589.3 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | sf | -40 | 40 | 855.1 mV | 20.36 mV | 815.4 mV | 894.1 mV | 815.4 mV (25) | 794 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | sf | 125 | 40 | 840 mV | 21.26 mV | 797.5 mV | 880 mV | 797.5 mV (25) | 776.3 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | ss | 125 | 40 | 716.4 mV | 21.5 mV | 673.6 mV | 757.9 mV | 673.6 mV (25) | 651.9 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | tt | 27 | 40 | 760.6 mV | 20.9 mV | 720.1 mV | 801.1 mV | 720.1 mV (25) | 697.9 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip_q0to1 | ff | -40 | 40 | 815.2 mV | 21.24 mV | 770.5 mV | 857.1 mV | 770.5 mV (33) | 751.5 mV | - | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 664.3 mV | 21.95 mV | 617.6 mV | 706.5 mV | 617.6 mV (33) | 598.4 mV | - | 0 |
| twin_a | write_trip_q0to1 | sf | -40 | 40 | 865.5 mV | 21.32 mV | 820.8 mV | 908.8 mV | 820.8 mV (33) | 801.6 mV | - | 0 |
| twin_a | write_trip_q0to1 | sf | 125 | 40 | 850 mV | 21.69 mV | 806.5 mV | 892.9 mV | 806.5 mV (33) | 784.9 mV | - | 0 |
| twin_a | write_trip_q0to1 | ss | 125 | 40 | 726.7 mV | 21.95 mV | 680.6 mV | 769 mV | 680.6 mV (33) | 660.9 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 770.8 mV | 21.59 mV | 725.5 mV | 813.1 mV | 725.5 mV (33) | 706 mV | - | 0 |
| twin_a | write_trip_q1to0 | ff | -40 | 40 | 813.8 mV | 23.51 mV | 765.1 mV | 867.6 mV | 765.1 mV (25) | 743.2 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 662.7 mV | 24.62 mV | 612.2 mV | 718.4 mV | 612.2 mV (25) | 588.8 mV | - | 0 |
| twin_a | write_trip_q1to0 | sf | -40 | 40 | 864.3 mV | 23.42 mV | 815.4 mV | 917.4 mV | 815.4 mV (25) | 794.1 mV | - | 0 |
| twin_a | write_trip_q1to0 | sf | 125 | 40 | 847.9 mV | 24.12 mV | 797.5 mV | 903.7 mV | 797.5 mV (25) | 775.5 mV | - | 0 |
| twin_a | write_trip_q1to0 | ss | 125 | 40 | 725 mV | 24.55 mV | 673.6 mV | 781.3 mV | 673.6 mV (25) | 651.3 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 769.4 mV | 23.86 mV | 720.1 mV | 822.9 mV | 720.1 mV (25) | 697.8 mV | - | 0 |
| twin_b | half_select_snm | ff | -40 | 40 | 258.1 mV | 13.5 mV | 228.3 mV | 282.4 mV | 228.3 mV (1) | 217.6 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | fs | 125 | 40 | 306.7 mV | 14.13 mV | 275.7 mV | 331.7 mV | 275.7 mV (1) | 264.2 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | sf | -40 | 40 | 232.2 mV | 13.56 mV | 201.6 mV | 258.4 mV | 201.6 mV (1) | 191.5 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | sf | 125 | 40 | 200.5 mV | 14.47 mV | 167.3 mV | 227.3 mV | 167.3 mV (1) | 157.1 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | ss | 125 | 40 | 277.2 mV | 14.34 mV | 245.1 mV | 303.7 mV | 245.1 mV (1) | 234.2 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | tt | 27 | 40 | 271.9 mV | 13.94 mV | 240.8 mV | 297.5 mV | 240.8 mV (1) | 230.1 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm_q0 | ff | -40 | 40 | 267.7 mV | 18.21 mV | 228.3 mV | 309.4 mV | 228.3 mV (1) | 213.1 mV | - | 0 |
| twin_b | half_select_snm_q0 | fs | 125 | 40 | 316.8 mV | 19.24 mV | 275.7 mV | 361.1 mV | 275.7 mV (1) | 259.1 mV | - | 0 |
| twin_b | half_select_snm_q0 | sf | -40 | 40 | 241.5 mV | 17.9 mV | 201.6 mV | 281.7 mV | 201.6 mV (1) | 187.8 mV | - | 0 |
| twin_b | half_select_snm_q0 | sf | 125 | 40 | 210.5 mV | 19.54 mV | 167.3 mV | 255.2 mV | 167.3 mV (1) | 151.9 mV | - | 0 |
| twin_b | half_select_snm_q0 | ss | 125 | 40 | 287.3 mV | 19.4 mV | 245.1 mV | 331.6 mV | 245.1 mV (1) | 229.1 mV | - | 0 |
| twin_b | half_select_snm_q0 | tt | 27 | 40 | 281.8 mV | 18.78 mV | 240.8 mV | 324.4 mV | 240.8 mV (1) | 225.4 mV | - | 0 |
| twin_b | half_select_snm_q1 | ff | -40 | 40 | 271.2 mV | 15.94 mV | 235 mV | 310.4 mV | 235 mV (10) | 223.4 mV | - | 0 |
| twin_b | half_select_snm_q1 | fs | 125 | 40 | 320.7 mV | 16.69 mV | 283.3 mV | 361.1 mV | 283.3 mV (10) | 270.6 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | -40 | 40 | 245 mV | 15.92 mV | 208.1 mV | 283.6 mV | 208.1 mV (10) | 197.3 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | 125 | 40 | 214 mV | 16.67 mV | 174.6 mV | 255.6 mV | 174.6 mV (10) | 164 mV | - | 0 |
| twin_b | half_select_snm_q1 | ss | 125 | 40 | 291.1 mV | 16.82 mV | 252.8 mV | 332.2 mV | 252.8 mV (10) | 240.7 mV | - | 0 |
| twin_b | half_select_snm_q1 | tt | 27 | 40 | 285.5 mV | 16.4 mV | 248 mV | 325.3 mV | 248 mV (10) | 236.3 mV | - | 0 |
| twin_b | hold_snm | ff | -40 | 40 | 701.8 mV | 16.07 mV | 670.4 mV | 732.9 mV | 670.4 mV (10) | 653.6 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | fs | 125 | 40 | 700.5 mV | 9.771 mV | 677.6 mV | 718.3 mV | 677.6 mV (10) | 671.2 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | sf | -40 | 40 | 648.2 mV | 15.81 mV | 615.1 mV | 675.3 mV | 615.1 mV (10) | 600.7 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | sf | 125 | 40 | 648.9 mV | 14.7 mV | 618.2 mV | 679.6 mV | 618.2 mV (10) | 604.8 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | ss | 125 | 40 | 700.9 mV | 12.47 mV | 673.8 mV | 726.3 mV | 673.8 mV (10) | 663.5 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | tt | 27 | 40 | 713.3 mV | 14.66 mV | 682.5 mV | 742.1 mV | 682.5 mV (10) | 669.4 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm_q0 | ff | -40 | 40 | 711.2 mV | 17.88 mV | 673.7 mV | 744.1 mV | 673.7 mV (1) | 657.5 mV | - | 0 |
| twin_b | hold_snm_q0 | fs | 125 | 40 | 710.1 mV | 13.48 mV | 684.1 mV | 736.1 mV | 684.1 mV (19) | 669.6 mV | - | 0 |
| twin_b | hold_snm_q0 | sf | -40 | 40 | 657.2 mV | 17.06 mV | 619.1 mV | 685.5 mV | 619.1 mV (1) | 606 mV | - | 0 |
| twin_b | hold_snm_q0 | sf | 125 | 40 | 658.4 mV | 16.93 mV | 623.9 mV | 688.6 mV | 623.9 mV (1) | 607.6 mV | - | 0 |
| twin_b | hold_snm_q0 | ss | 125 | 40 | 710.6 mV | 15.28 mV | 680 mV | 739 mV | 680 mV (1) | 664.7 mV | - | 0 |
| twin_b | hold_snm_q0 | tt | 27 | 40 | 722.9 mV | 16.77 mV | 687.1 mV | 752.8 mV | 687.1 mV (1) | 672.6 mV | - | 0 |
| twin_b | hold_snm_q1 | ff | -40 | 40 | 710.4 mV | 17.98 mV | 670.4 mV | 747 mV | 670.4 mV (10) | 656.4 mV | - | 0 |
| twin_b | hold_snm_q1 | fs | 125 | 40 | 709.1 mV | 12.47 mV | 677.6 mV | 737.4 mV | 677.6 mV (10) | 671.7 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | -40 | 40 | 656.6 mV | 17.85 mV | 615.1 mV | 690.1 mV | 615.1 mV (10) | 603 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | 125 | 40 | 657.5 mV | 16.51 mV | 618.2 mV | 691.8 mV | 618.2 mV (10) | 608 mV | - | 0 |
| twin_b | hold_snm_q1 | ss | 125 | 40 | 709.6 mV | 14.6 mV | 673.8 mV | 740.3 mV | 673.8 mV (10) | 665.8 mV | - | 0 |
| twin_b | hold_snm_q1 | tt | 27 | 40 | 722 mV | 16.48 mV | 682.5 mV | 755.2 mV | 682.5 mV (10) | 672.5 mV | - | 0 |
| twin_b | retention_voltage | fs | 125 | 40 | 318.5 mV | 25.04 mV | 270 mV | 365 mV | 365 mV (22) | 393.6 mV | <= 600 mV (600 mV) | 0 |
| twin_b | retention_voltage | sf | -40 | 40 | 247.1 mV | 24.73 mV | 200 mV | 315 mV | 315 mV (6) | 321.3 mV | <= 600 mV (600 mV) | 0 |
| twin_b | retention_voltage | tt | 27 | 40 | 95.5 mV | 16.52 mV | 60 mV | 135 mV | 135 mV (22) | 145.1 mV | <= 600 mV (600 mV) | 0 |
| twin_b | write_trip | ff | -40 | 40 | 804.4 mV | 23.09 mV | 754.3 mV | 856.8 mV | 754.3 mV (25) | 735.2 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | fs | 125 | 40 | 653.7 mV | 24.13 mV | 601.4 mV | 707.8 mV | 601.4 mV (25) | 581.3 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | sf | -40 | 40 | 854.5 mV | 23.18 mV | 803.1 mV | 906.7 mV | 803.1 mV (25) | 784.9 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | sf | 125 | 40 | 839.1 mV | 24.19 mV | 786.7 mV | 896.4 mV | 786.7 mV (25) | 766.5 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | ss | 125 | 40 | 716 mV | 24.33 mV | 662.3 mV | 770.5 mV | 662.3 mV (25) | 643 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | tt | 27 | 40 | 760.1 mV | 23.54 mV | 709.3 mV | 813.6 mV | 709.3 mV (25) | 689.5 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip_q0to1 | ff | -40 | 40 | 811.1 mV | 23.94 mV | 756.7 mV | 856.8 mV | 756.7 mV (13) | 739.3 mV | - | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 660.3 mV | 25.07 mV | 603.2 mV | 707.8 mV | 603.2 mV (13) | 585.1 mV | - | 0 |
| twin_b | write_trip_q0to1 | sf | -40 | 40 | 861.5 mV | 24.07 mV | 806.3 mV | 906.7 mV | 806.3 mV (13) | 789.3 mV | - | 0 |
| twin_b | write_trip_q0to1 | sf | 125 | 40 | 845.9 mV | 25.16 mV | 788.8 mV | 896.4 mV | 788.8 mV (13) | 770.4 mV | - | 0 |
| twin_b | write_trip_q0to1 | ss | 125 | 40 | 722.6 mV | 25.07 mV | 666.2 mV | 770.5 mV | 666.2 mV (13) | 647.4 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 766.7 mV | 24.4 mV | 710.8 mV | 813.6 mV | 710.8 mV (13) | 693.5 mV | - | 0 |
| twin_b | write_trip_q1to0 | ff | -40 | 40 | 818.2 mV | 22.99 mV | 754.3 mV | 880.5 mV | 754.3 mV (25) | 749.2 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 667.2 mV | 23.87 mV | 601.4 mV | 732.7 mV | 601.4 mV (25) | 595.6 mV | - | 0 |
| twin_b | write_trip_q1to0 | sf | -40 | 40 | 868.7 mV | 23.33 mV | 803.1 mV | 932.4 mV | 803.1 mV (25) | 798.7 mV | - | 0 |
| twin_b | write_trip_q1to0 | sf | 125 | 40 | 852.4 mV | 23.96 mV | 786.7 mV | 918 mV | 786.7 mV (25) | 780.5 mV | - | 0 |
| twin_b | write_trip_q1to0 | ss | 125 | 40 | 729.4 mV | 24.05 mV | 662.3 mV | 794.2 mV | 662.3 mV (25) | 657.2 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 773.8 mV | 23.34 mV | 709.3 mV | 836.5 mV | 709.3 mV (25) | 703.7 mV | - | 0 |

Margin failures: 0 (limit 0, brief 0).

![mc_cell8t_half_select_snm](plots/mc_cell8t_half_select_snm.png)
![mc_cell8t_hold_snm](plots/mc_cell8t_hold_snm.png)
![mc_cell8t_retention_voltage](plots/mc_cell8t_retention_voltage.png)
![mc_cell8t_write_trip](plots/mc_cell8t_write_trip.png)
![mc_col16_read_access](plots/mc_col16_read_access.png)
![mc_row8_source_margin](plots/mc_row8_source_margin.png)
![mc_row8_transfer_time](plots/mc_row8_transfer_time.png)
![mc_twin_a_half_select_snm](plots/mc_twin_a_half_select_snm.png)
![mc_twin_a_hold_snm](plots/mc_twin_a_hold_snm.png)
![mc_twin_a_retention_voltage](plots/mc_twin_a_retention_voltage.png)
![mc_twin_a_write_trip](plots/mc_twin_a_write_trip.png)
![mc_twin_b_half_select_snm](plots/mc_twin_b_half_select_snm.png)
![mc_twin_b_hold_snm](plots/mc_twin_b_hold_snm.png)
![mc_twin_b_retention_voltage](plots/mc_twin_b_retention_voltage.png)
![mc_twin_b_write_trip](plots/mc_twin_b_write_trip.png)
