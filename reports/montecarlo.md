# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k), VDD 1.8 V

full plan: hold_snm at tt 27, ss 125, ff -40, sf -40, fs 125, sf 125 C; half_select at tt 27, ss 125, ff -40, sf -40, fs 125, sf 125 C; write_trip at tt 27, ss 125, ff -40, sf -40, fs 125, sf 125 C; retention at tt 27, sf -40, fs 125 C; read_access at tt 27, ss 125 C; transfer at tt 27, ss 125, ss -40 C.

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 2428 s, 0.12 point-samples per second on 6 workers.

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
| cell8t | retention_voltage | fs | 125 | 40 | 311.6 mV | 24.69 mV | 280 mV | 380 mV | 380 mV (5) | 385.7 mV | <= 600 mV (600 mV) | 0 |
| cell8t | retention_voltage | sf | -40 | 40 | 308.7 mV | 11.75 mV | 285 mV | 330 mV | 330 mV (16) | 344 mV | <= 600 mV (600 mV) | 0 |
| cell8t | retention_voltage | tt | 27 | 40 | 88.13 mV | 18.56 mV | 65 mV | 140 mV | 140 mV (5) | 143.8 mV | <= 600 mV (600 mV) | 0 |
| cell8t | write_trip | ff | -40 | 40 | 804.9 mV | 20.59 mV | 765.1 mV | 844.2 mV | 765.1 mV (25) | 743.1 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | fs | 125 | 40 | 654.5 mV | 21.66 mV | 612.2 mV | 694.9 mV | 612.2 mV (25) | 589.5 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | sf | -40 | 40 | 855.2 mV | 20.61 mV | 813.8 mV | 894.6 mV | 813.8 mV (25) | 793.4 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | sf | 125 | 40 | 840.4 mV | 21.35 mV | 797.8 mV | 880.3 mV | 797.8 mV (25) | 776.3 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | ss | 125 | 40 | 716.8 mV | 21.74 mV | 673.6 mV | 757.9 mV | 673.6 mV (25) | 651.6 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | tt | 27 | 40 | 760.9 mV | 20.89 mV | 720.1 mV | 800.8 mV | 720.1 mV (25) | 698.3 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip_q0to1 | ff | -40 | 40 | 815.3 mV | 21.37 mV | 770.2 mV | 858.6 mV | 770.2 mV (33) | 751.2 mV | - | 0 |
| cell8t | write_trip_q0to1 | fs | 125 | 40 | 664.7 mV | 22.21 mV | 617.6 mV | 707.6 mV | 617.6 mV (33) | 598 mV | - | 0 |
| cell8t | write_trip_q0to1 | sf | -40 | 40 | 865.6 mV | 21.33 mV | 819.8 mV | 908.4 mV | 819.8 mV (33) | 801.6 mV | - | 0 |
| cell8t | write_trip_q0to1 | sf | 125 | 40 | 850.2 mV | 21.79 mV | 806.2 mV | 892.9 mV | 806.2 mV (33) | 784.8 mV | - | 0 |
| cell8t | write_trip_q0to1 | ss | 125 | 40 | 726.9 mV | 22.03 mV | 680.3 mV | 769 mV | 680.3 mV (33) | 660.8 mV | - | 0 |
| cell8t | write_trip_q0to1 | tt | 27 | 40 | 771.1 mV | 21.48 mV | 725.5 mV | 813.4 mV | 725.5 mV (33) | 706.6 mV | - | 0 |
| cell8t | write_trip_q1to0 | ff | -40 | 40 | 813.9 mV | 23.65 mV | 765.1 mV | 867.6 mV | 765.1 mV (25) | 742.9 mV | - | 0 |
| cell8t | write_trip_q1to0 | fs | 125 | 40 | 662.9 mV | 24.47 mV | 612.2 mV | 718.4 mV | 612.2 mV (25) | 589.5 mV | - | 0 |
| cell8t | write_trip_q1to0 | sf | -40 | 40 | 864.4 mV | 23.62 mV | 813.8 mV | 918.2 mV | 813.8 mV (25) | 793.5 mV | - | 0 |
| cell8t | write_trip_q1to0 | sf | 125 | 40 | 848.3 mV | 23.97 mV | 797.8 mV | 903.9 mV | 797.8 mV (25) | 776.4 mV | - | 0 |
| cell8t | write_trip_q1to0 | ss | 125 | 40 | 725.3 mV | 24.52 mV | 673.6 mV | 781.3 mV | 673.6 mV (25) | 651.7 mV | - | 0 |
| cell8t | write_trip_q1to0 | tt | 27 | 40 | 769.5 mV | 23.82 mV | 720.1 mV | 824.5 mV | 720.1 mV (25) | 698.1 mV | - | 0 |
| col16 | read1_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_rbl_droop | ss | 125 | 40 | 7.866 mV | 0.9699 mV | 5.77 mV | 10.14 mV | 5.77 mV (12) | 4.956 mV | - | 0 |
| col16 | read1_rbl_droop | tt | 27 | 40 | 3.626 mV | 0.6652 mV | 2.17 mV | 4.76 mV | 2.17 mV (5) | 1.63 mV | - | 0 |
| col16 | read_access | ss | 125 | 40 | 0.2685 ns | 0.006131 ns | 0.2584 ns | 0.2855 ns | 0.2855 ns (4) | 0.2869 ns | <= 2 ns (2 ns) | 0 |
| col16 | read_access | tt | 27 | 40 | 0.2187 ns | 0.004479 ns | 0.2119 ns | 0.2307 ns | 0.2307 ns (4) | 0.2322 ns | <= 2 ns (2 ns) | 0 |
| row8 | a_unchanged | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | a_unchanged | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | a_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | b_unchanged | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | b_unchanged | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | b_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | transfer_ok | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_time | ss | -40 | 40 | 0.366 ns | 0.006768 ns | 0.351 ns | 0.3799 ns | 0.3799 ns (1) | 0.3863 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time | ss | 125 | 40 | 0.4026 ns | 0.007769 ns | 0.3873 ns | 0.4227 ns | 0.4227 ns (6) | 0.4259 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time | tt | 27 | 40 | 0.324 ns | 0.005393 ns | 0.3123 ns | 0.3356 ns | 0.3356 ns (6) | 0.3402 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time_a2b | ss | -40 | 40 | 0.3639 ns | 0.00767 ns | 0.3473 ns | 0.3799 ns | 0.3473 ns (28) | 0.3409 ns | - | 0 |
| row8 | transfer_time_a2b | ss | 125 | 40 | 0.3996 ns | 0.008406 ns | 0.3797 ns | 0.4227 ns | 0.3797 ns (28) | 0.3744 ns | - | 0 |
| row8 | transfer_time_a2b | tt | 27 | 40 | 0.3222 ns | 0.006018 ns | 0.3084 ns | 0.3356 ns | 0.3084 ns (28) | 0.3042 ns | - | 0 |
| row8 | transfer_time_b2a | ss | -40 | 40 | 0.36 ns | 0.006838 ns | 0.3477 ns | 0.3738 ns | 0.3477 ns (2) | 0.3394 ns | - | 0 |
| row8 | transfer_time_b2a | ss | 125 | 40 | 0.3961 ns | 0.008015 ns | 0.3811 ns | 0.4156 ns | 0.3811 ns (8) | 0.372 ns | - | 0 |
| row8 | transfer_time_b2a | tt | 27 | 40 | 0.3191 ns | 0.005599 ns | 0.3098 ns | 0.3316 ns | 0.3098 ns (8) | 0.3023 ns | - | 0 |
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
| twin_a | hold_snm | sf | -40 | 40 | 648.1 mV | 10.36 mV | 616.5 mV | 673.6 mV | 616.5 mV (39) | 617 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | sf | 125 | 40 | 648.1 mV | 10.95 mV | 612.5 mV | 669.8 mV | 612.5 mV (39) | 615.3 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | ss | 125 | 40 | 700.7 mV | 9.964 mV | 667.6 mV | 717.2 mV | 667.6 mV (39) | 670.8 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | tt | 27 | 40 | 712.8 mV | 10.79 mV | 678.4 mV | 735.1 mV | 678.4 mV (39) | 680.5 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm_q0 | ff | -40 | 40 | 707.8 mV | 15.66 mV | 665 mV | 750 mV | 665 mV (39) | 660.8 mV | - | 0 |
| twin_a | hold_snm_q0 | fs | 125 | 40 | 707.5 mV | 13.23 mV | 670.4 mV | 741.3 mV | 670.4 mV (39) | 667.8 mV | - | 0 |
| twin_a | hold_snm_q0 | sf | -40 | 40 | 654 mV | 14.84 mV | 616.5 mV | 696.9 mV | 616.5 mV (39) | 609.5 mV | - | 0 |
| twin_a | hold_snm_q0 | sf | 125 | 40 | 654.9 mV | 15.41 mV | 612.5 mV | 695.8 mV | 612.5 mV (39) | 608.7 mV | - | 0 |
| twin_a | hold_snm_q0 | ss | 125 | 40 | 707.5 mV | 14.2 mV | 667.6 mV | 744.6 mV | 667.6 mV (39) | 664.9 mV | - | 0 |
| twin_a | hold_snm_q0 | tt | 27 | 40 | 719.5 mV | 15.32 mV | 678.4 mV | 760.9 mV | 678.4 mV (39) | 673.5 mV | - | 0 |
| twin_a | hold_snm_q1 | ff | -40 | 40 | 710.1 mV | 13.22 mV | 690.4 mV | 749.3 mV | 690.4 mV (28) | 670.4 mV | - | 0 |
| twin_a | hold_snm_q1 | fs | 125 | 40 | 710.3 mV | 11.56 mV | 679.7 mV | 743.4 mV | 679.7 mV (5) | 675.6 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | -40 | 40 | 656.3 mV | 12.86 mV | 636.6 mV | 693.8 mV | 636.6 mV (16) | 617.7 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | 125 | 40 | 657.7 mV | 12.89 mV | 635.4 mV | 697.9 mV | 635.4 mV (5) | 619 mV | - | 0 |
| twin_a | hold_snm_q1 | ss | 125 | 40 | 710.2 mV | 11.99 mV | 684.3 mV | 747 mV | 684.3 mV (5) | 674.2 mV | - | 0 |
| twin_a | hold_snm_q1 | tt | 27 | 40 | 722.3 mV | 12.68 mV | 700.6 mV | 761.9 mV | 700.6 mV (5) | 684.2 mV | - | 0 |
| twin_a | retention_voltage | fs | 125 | 40 | 311.8 mV | 24.59 mV | 280 mV | 380 mV | 380 mV (5) | 385.5 mV | <= 600 mV (600 mV) | 0 |
| twin_a | retention_voltage | sf | -40 | 40 | 337.9 mV | 17.86 mV | 300 mV | 370 mV | 370 mV (2) | 391.5 mV | <= 600 mV (600 mV) | 0 |
| twin_a | retention_voltage | tt | 27 | 40 | 91.5 mV | 17.29 mV | 70 mV | 145 mV | 145 mV (15) | 143.4 mV | <= 600 mV (600 mV) | 0 |
| twin_a | write_trip | ff | -40 | 40 | 804.6 mV | 20.61 mV | 763.3 mV | 844.2 mV | 763.3 mV (25) | 742.8 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | fs | 125 | 40 | 654.2 mV | 21.86 mV | 610.7 mV | 695 mV | 610.7 mV (25) | 588.6 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | sf | -40 | 40 | 854.8 mV | 20.53 mV | 813.6 mV | 894 mV | 813.6 mV (25) | 793.2 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | sf | 125 | 40 | 839.9 mV | 21.21 mV | 797.5 mV | 880.3 mV | 797.5 mV (25) | 776.3 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | ss | 125 | 40 | 716.2 mV | 21.6 mV | 673.4 mV | 756.4 mV | 673.4 mV (25) | 651.4 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | tt | 27 | 40 | 760.3 mV | 21.03 mV | 718.6 mV | 799.3 mV | 718.6 mV (25) | 697.2 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip_q0to1 | ff | -40 | 40 | 815.1 mV | 21.03 mV | 770.5 mV | 856.5 mV | 770.5 mV (33) | 752 mV | - | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 664.2 mV | 22.01 mV | 617.3 mV | 706.1 mV | 617.3 mV (33) | 598.2 mV | - | 0 |
| twin_a | write_trip_q0to1 | sf | -40 | 40 | 865.4 mV | 21.33 mV | 820.8 mV | 908.4 mV | 820.8 mV (33) | 801.4 mV | - | 0 |
| twin_a | write_trip_q0to1 | sf | 125 | 40 | 849.9 mV | 21.74 mV | 806.5 mV | 892.9 mV | 806.5 mV (33) | 784.7 mV | - | 0 |
| twin_a | write_trip_q0to1 | ss | 125 | 40 | 726.6 mV | 22.04 mV | 680.6 mV | 769 mV | 680.6 mV (33) | 660.5 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 770.8 mV | 21.48 mV | 724 mV | 813.1 mV | 724 mV (33) | 706.4 mV | - | 0 |
| twin_a | write_trip_q1to0 | ff | -40 | 40 | 813.4 mV | 23.67 mV | 763.3 mV | 867.3 mV | 763.3 mV (25) | 742.4 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 662.4 mV | 24.52 mV | 610.7 mV | 718.1 mV | 610.7 mV (25) | 588.9 mV | - | 0 |
| twin_a | write_trip_q1to0 | sf | -40 | 40 | 863.9 mV | 23.66 mV | 813.6 mV | 918 mV | 813.6 mV (25) | 792.9 mV | - | 0 |
| twin_a | write_trip_q1to0 | sf | 125 | 40 | 847.8 mV | 23.94 mV | 797.5 mV | 903.4 mV | 797.5 mV (25) | 775.9 mV | - | 0 |
| twin_a | write_trip_q1to0 | ss | 125 | 40 | 724.6 mV | 24.49 mV | 673.4 mV | 779.8 mV | 673.4 mV (25) | 651.1 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 768.9 mV | 23.95 mV | 718.6 mV | 822.9 mV | 718.6 mV (25) | 697 mV | - | 0 |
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
| twin_b | hold_snm | ff | -40 | 40 | 701.7 mV | 16.11 mV | 670.4 mV | 732.9 mV | 670.4 mV (10) | 653.4 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | fs | 125 | 40 | 700.5 mV | 9.77 mV | 677.6 mV | 718.3 mV | 677.6 mV (10) | 671.2 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | sf | -40 | 40 | 647.7 mV | 15.91 mV | 615.1 mV | 675.3 mV | 615.1 mV (10) | 600 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | sf | 125 | 40 | 648.9 mV | 14.7 mV | 618.2 mV | 679.6 mV | 618.2 mV (10) | 604.8 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | ss | 125 | 40 | 700.9 mV | 12.47 mV | 673.8 mV | 726.3 mV | 673.8 mV (10) | 663.5 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | tt | 27 | 40 | 713.3 mV | 14.66 mV | 682.5 mV | 742.1 mV | 682.5 mV (10) | 669.4 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm_q0 | ff | -40 | 40 | 711.2 mV | 17.88 mV | 673.7 mV | 744.1 mV | 673.7 mV (1) | 657.5 mV | - | 0 |
| twin_b | hold_snm_q0 | fs | 125 | 40 | 710.1 mV | 13.48 mV | 684.1 mV | 736.1 mV | 684.1 mV (19) | 669.6 mV | - | 0 |
| twin_b | hold_snm_q0 | sf | -40 | 40 | 656.9 mV | 17.22 mV | 619.1 mV | 685.5 mV | 619.1 mV (1) | 605.3 mV | - | 0 |
| twin_b | hold_snm_q0 | sf | 125 | 40 | 658.4 mV | 16.93 mV | 623.9 mV | 688.6 mV | 623.9 mV (1) | 607.6 mV | - | 0 |
| twin_b | hold_snm_q0 | ss | 125 | 40 | 710.6 mV | 15.28 mV | 680 mV | 739 mV | 680 mV (1) | 664.7 mV | - | 0 |
| twin_b | hold_snm_q0 | tt | 27 | 40 | 722.9 mV | 16.77 mV | 687.1 mV | 752.8 mV | 687.1 mV (1) | 672.6 mV | - | 0 |
| twin_b | hold_snm_q1 | ff | -40 | 40 | 710.3 mV | 18.05 mV | 670.4 mV | 747 mV | 670.4 mV (10) | 656.2 mV | - | 0 |
| twin_b | hold_snm_q1 | fs | 125 | 40 | 709.1 mV | 12.47 mV | 677.6 mV | 737.4 mV | 677.6 mV (10) | 671.7 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | -40 | 40 | 656.4 mV | 17.89 mV | 615.1 mV | 690.1 mV | 615.1 mV (10) | 602.7 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | 125 | 40 | 657.5 mV | 16.51 mV | 618.2 mV | 691.8 mV | 618.2 mV (10) | 608 mV | - | 0 |
| twin_b | hold_snm_q1 | ss | 125 | 40 | 709.6 mV | 14.6 mV | 673.8 mV | 740.3 mV | 673.8 mV (10) | 665.8 mV | - | 0 |
| twin_b | hold_snm_q1 | tt | 27 | 40 | 722 mV | 16.48 mV | 682.5 mV | 755.2 mV | 682.5 mV (10) | 672.5 mV | - | 0 |
| twin_b | retention_voltage | fs | 125 | 40 | 318.6 mV | 25.06 mV | 270 mV | 365 mV | 365 mV (22) | 393.8 mV | <= 600 mV (600 mV) | 0 |
| twin_b | retention_voltage | sf | -40 | 40 | 341.9 mV | 18.28 mV | 300 mV | 375 mV | 375 mV (7) | 396.7 mV | <= 600 mV (600 mV) | 0 |
| twin_b | retention_voltage | tt | 27 | 40 | 99.37 mV | 17.25 mV | 65 mV | 140 mV | 140 mV (22) | 151.1 mV | <= 600 mV (600 mV) | 0 |
| twin_b | write_trip | ff | -40 | 40 | 804.1 mV | 23.12 mV | 754.3 mV | 856.8 mV | 754.3 mV (25) | 734.7 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | fs | 125 | 40 | 653.6 mV | 24.21 mV | 599.9 mV | 707.6 mV | 599.9 mV (25) | 581 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | sf | -40 | 40 | 854.5 mV | 23.02 mV | 804.6 mV | 906.7 mV | 804.6 mV (25) | 785.4 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | sf | 125 | 40 | 838.9 mV | 24.32 mV | 785.2 mV | 896.4 mV | 785.2 mV (25) | 765.9 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | ss | 125 | 40 | 715.8 mV | 24.18 mV | 662.6 mV | 770.5 mV | 662.6 mV (25) | 643.3 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | tt | 27 | 40 | 760 mV | 23.34 mV | 709.3 mV | 812.1 mV | 709.3 mV (25) | 690 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip_q0to1 | ff | -40 | 40 | 811 mV | 24.09 mV | 756.1 mV | 856.8 mV | 756.1 mV (13) | 738.8 mV | - | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 660.5 mV | 25.07 mV | 602.7 mV | 707.6 mV | 602.7 mV (13) | 585.3 mV | - | 0 |
| twin_b | write_trip_q0to1 | sf | -40 | 40 | 861.4 mV | 23.94 mV | 806.2 mV | 906.7 mV | 806.2 mV (13) | 789.5 mV | - | 0 |
| twin_b | write_trip_q0to1 | sf | 125 | 40 | 846 mV | 25.21 mV | 788.8 mV | 896.4 mV | 788.8 mV (13) | 770.3 mV | - | 0 |
| twin_b | write_trip_q0to1 | ss | 125 | 40 | 722.6 mV | 25.05 mV | 666.2 mV | 770.5 mV | 666.2 mV (13) | 647.5 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 766.7 mV | 24.26 mV | 711.1 mV | 812.1 mV | 711.1 mV (13) | 693.9 mV | - | 0 |
| twin_b | write_trip_q1to0 | ff | -40 | 40 | 817.7 mV | 22.97 mV | 754.3 mV | 879.7 mV | 754.3 mV (25) | 748.8 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 666.9 mV | 23.85 mV | 599.9 mV | 731 mV | 599.9 mV (25) | 595.3 mV | - | 0 |
| twin_b | write_trip_q1to0 | sf | -40 | 40 | 868.3 mV | 23.19 mV | 804.6 mV | 931.7 mV | 804.6 mV (25) | 798.7 mV | - | 0 |
| twin_b | write_trip_q1to0 | sf | 125 | 40 | 852 mV | 23.95 mV | 785.2 mV | 918 mV | 785.2 mV (25) | 780.2 mV | - | 0 |
| twin_b | write_trip_q1to0 | ss | 125 | 40 | 729.4 mV | 24.07 mV | 662.6 mV | 795.7 mV | 662.6 mV (25) | 657.2 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 773.6 mV | 23.28 mV | 709.3 mV | 837.1 mV | 709.3 mV (25) | 703.8 mV | - | 0 |

Margin failures: 0 (limit 0, brief 0).

![mc_cell8t_half_select_snm](plots/mc_cell8t_half_select_snm.png)
![mc_cell8t_hold_snm](plots/mc_cell8t_hold_snm.png)
![mc_cell8t_retention_voltage](plots/mc_cell8t_retention_voltage.png)
![mc_cell8t_write_trip](plots/mc_cell8t_write_trip.png)
![mc_col16_read_access](plots/mc_col16_read_access.png)
![mc_row8_transfer_time](plots/mc_row8_transfer_time.png)
![mc_twin_a_half_select_snm](plots/mc_twin_a_half_select_snm.png)
![mc_twin_a_hold_snm](plots/mc_twin_a_hold_snm.png)
![mc_twin_a_retention_voltage](plots/mc_twin_a_retention_voltage.png)
![mc_twin_a_write_trip](plots/mc_twin_a_write_trip.png)
![mc_twin_b_half_select_snm](plots/mc_twin_b_half_select_snm.png)
![mc_twin_b_hold_snm](plots/mc_twin_b_hold_snm.png)
![mc_twin_b_retention_voltage](plots/mc_twin_b_retention_voltage.png)
![mc_twin_b_write_trip](plots/mc_twin_b_write_trip.png)
