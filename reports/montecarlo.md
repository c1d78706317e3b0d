# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k)

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 1391 s, 0.17 point-samples per second on 8 workers.

| block | figure | corner | temp | N | mean | sigma | min | max | worst (seed) | mean -/+ 3 sigma | limit (brief) | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell8t | half_select_snm | ff | -40 | 40 | 312.2 mV | 13.19 mV | 272.7 mV | 333.4 mV | 272.7 mV (39) | 272.6 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | fs | 125 | 40 | 360.4 mV | 14.27 mV | 318.7 mV | 384.4 mV | 318.7 mV (39) | 317.6 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | sf | -40 | 40 | 290.9 mV | 12.69 mV | 252.9 mV | 311 mV | 252.9 mV (39) | 252.8 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | sf | 125 | 40 | 256.2 mV | 14.06 mV | 212.7 mV | 278.7 mV | 212.7 mV (39) | 214.1 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | ss | 125 | 40 | 331.7 mV | 14.23 mV | 289.3 mV | 355.1 mV | 289.3 mV (39) | 289 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | tt | 27 | 40 | 328.1 mV | 13.72 mV | 287 mV | 350.8 mV | 287 mV (39) | 286.9 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm_q0 | ff | -40 | 40 | 325.9 mV | 22.42 mV | 272.7 mV | 378.2 mV | 272.7 mV (39) | 258.6 mV | - | 0 |
| cell8t | half_select_snm_q0 | fs | 125 | 40 | 375.1 mV | 24.1 mV | 318.7 mV | 429.1 mV | 318.7 mV (39) | 302.8 mV | - | 0 |
| cell8t | half_select_snm_q0 | sf | -40 | 40 | 303.8 mV | 21.37 mV | 252.9 mV | 356 mV | 252.9 mV (39) | 239.7 mV | - | 0 |
| cell8t | half_select_snm_q0 | sf | 125 | 40 | 270.2 mV | 23.35 mV | 212.7 mV | 326.1 mV | 212.7 mV (39) | 200.2 mV | - | 0 |
| cell8t | half_select_snm_q0 | ss | 125 | 40 | 346.2 mV | 23.94 mV | 289.3 mV | 401.6 mV | 289.3 mV (39) | 274.4 mV | - | 0 |
| cell8t | half_select_snm_q0 | tt | 27 | 40 | 342.2 mV | 23.19 mV | 287 mV | 396.2 mV | 287 mV (39) | 272.7 mV | - | 0 |
| cell8t | half_select_snm_q1 | ff | -40 | 40 | 329.2 mV | 21.19 mV | 290.9 mV | 378.6 mV | 290.9 mV (28) | 265.6 mV | - | 0 |
| cell8t | half_select_snm_q1 | fs | 125 | 40 | 378.5 mV | 22.8 mV | 336.7 mV | 431.3 mV | 336.7 mV (28) | 310.2 mV | - | 0 |
| cell8t | half_select_snm_q1 | sf | -40 | 40 | 306.9 mV | 20.31 mV | 269.8 mV | 355.3 mV | 269.8 mV (28) | 246 mV | - | 0 |
| cell8t | half_select_snm_q1 | sf | 125 | 40 | 273.6 mV | 21.63 mV | 231.8 mV | 328.1 mV | 231.8 mV (28) | 208.7 mV | - | 0 |
| cell8t | half_select_snm_q1 | ss | 125 | 40 | 349.6 mV | 22.51 mV | 307.4 mV | 403.3 mV | 307.4 mV (28) | 282.1 mV | - | 0 |
| cell8t | half_select_snm_q1 | tt | 27 | 40 | 345.6 mV | 21.96 mV | 305 mV | 397.2 mV | 305 mV (28) | 279.7 mV | - | 0 |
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
| cell8t | retention_voltage | sf | -40 | 40 | 308.7 mV | 11.75 mV | 285 mV | 330 mV | 330 mV (16) | 344 mV | <= 600 mV (600 mV) | 0 |
| cell8t | retention_voltage | tt | 27 | 40 | 87.75 mV | 18.57 mV | 65 mV | 140 mV | 140 mV (5) | 143.5 mV | <= 600 mV (600 mV) | 0 |
| cell8t | write_trip | ff | -40 | 40 | 740.3 mV | 27.65 mV | 686 mV | 793.9 mV | 686 mV (25) | 657.4 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | fs | 125 | 40 | 550.8 mV | 30.51 mV | 490.8 mV | 608.6 mV | 490.8 mV (25) | 459.3 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | sf | -40 | 40 | 801.9 mV | 27.16 mV | 748.9 mV | 855.1 mV | 748.9 mV (25) | 720.4 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | sf | 125 | 40 | 769.9 mV | 28.93 mV | 712.8 mV | 824.6 mV | 712.8 mV (25) | 683.1 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | ss | 125 | 40 | 625.6 mV | 30.1 mV | 567.5 mV | 682.4 mV | 567.5 mV (25) | 535.3 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip | tt | 27 | 40 | 684.5 mV | 28.55 mV | 628.4 mV | 738.4 mV | 628.4 mV (25) | 598.8 mV | >= 300 mV (300 mV) | 0 |
| cell8t | write_trip_q0to1 | ff | -40 | 40 | 754.1 mV | 28.71 mV | 693.1 mV | 813.7 mV | 693.1 mV (33) | 668 mV | - | 0 |
| cell8t | write_trip_q0to1 | fs | 125 | 40 | 564.2 mV | 30.66 mV | 498.9 mV | 622.9 mV | 498.9 mV (33) | 472.2 mV | - | 0 |
| cell8t | write_trip_q0to1 | sf | -40 | 40 | 816.3 mV | 28.52 mV | 754.5 mV | 876.1 mV | 754.5 mV (33) | 730.7 mV | - | 0 |
| cell8t | write_trip_q0to1 | sf | 125 | 40 | 783 mV | 29.29 mV | 720.9 mV | 840.5 mV | 720.9 mV (33) | 695.1 mV | - | 0 |
| cell8t | write_trip_q0to1 | ss | 125 | 40 | 639 mV | 30.38 mV | 574.3 mV | 698.3 mV | 574.3 mV (33) | 547.9 mV | - | 0 |
| cell8t | write_trip_q0to1 | tt | 27 | 40 | 698.2 mV | 29.37 mV | 635.6 mV | 757.9 mV | 635.6 mV (33) | 610.1 mV | - | 0 |
| cell8t | write_trip_q1to0 | ff | -40 | 40 | 752.4 mV | 31.91 mV | 686 mV | 824.5 mV | 686 mV (25) | 656.7 mV | - | 0 |
| cell8t | write_trip_q1to0 | fs | 125 | 40 | 561.9 mV | 34.15 mV | 490.8 mV | 637.7 mV | 490.8 mV (25) | 459.4 mV | - | 0 |
| cell8t | write_trip_q1to0 | sf | -40 | 40 | 814.8 mV | 31.81 mV | 748.9 mV | 886.9 mV | 748.9 mV (25) | 719.4 mV | - | 0 |
| cell8t | write_trip_q1to0 | sf | 125 | 40 | 781.1 mV | 32.51 mV | 712.8 mV | 855.2 mV | 712.8 mV (25) | 683.5 mV | - | 0 |
| cell8t | write_trip_q1to0 | ss | 125 | 40 | 637.1 mV | 33.6 mV | 567.5 mV | 713 mV | 567.5 mV (25) | 536.3 mV | - | 0 |
| cell8t | write_trip_q1to0 | tt | 27 | 40 | 696.4 mV | 32.41 mV | 628.4 mV | 769 mV | 628.4 mV (25) | 599.2 mV | - | 0 |
| col16 | read1_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_rbl_droop | ss | 125 | 40 | 7.866 mV | 0.9699 mV | 5.77 mV | 10.14 mV | 5.77 mV (12) | 4.956 mV | - | 0 |
| col16 | read1_rbl_droop | tt | 27 | 40 | 3.626 mV | 0.6652 mV | 2.17 mV | 4.76 mV | 2.17 mV (5) | 1.63 mV | - | 0 |
| col16 | read_access | ss | 125 | 40 | 0.2685 ns | 0.006132 ns | 0.2584 ns | 0.2855 ns | 0.2855 ns (4) | 0.2869 ns | <= 2 ns (2 ns) | 0 |
| col16 | read_access | tt | 27 | 40 | 0.2187 ns | 0.004479 ns | 0.2119 ns | 0.2307 ns | 0.2307 ns (4) | 0.2322 ns | <= 2 ns (2 ns) | 0 |
| row8 | a_unchanged | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | b_unchanged | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | transfer_ok | ss | 125 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_time | ss | 125 | 40 | 0.3992 ns | 0.007757 ns | 0.384 ns | 0.4187 ns | 0.4187 ns (6) | 0.4224 ns | <= 2 ns (2 ns) | 0 |
| row8 | transfer_time_a2b | ss | 125 | 40 | 0.3963 ns | 0.008314 ns | 0.3758 ns | 0.4187 ns | 0.3758 ns (28) | 0.3713 ns | - | 0 |
| row8 | transfer_time_b2a | ss | 125 | 40 | 0.3928 ns | 0.007988 ns | 0.3774 ns | 0.4126 ns | 0.3774 ns (8) | 0.3688 ns | - | 0 |
| twin_a | half_select_snm | ff | -40 | 40 | 312.2 mV | 13.19 mV | 272.7 mV | 333.4 mV | 272.7 mV (39) | 272.6 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | fs | 125 | 40 | 360.4 mV | 14.27 mV | 318.7 mV | 384.4 mV | 318.7 mV (39) | 317.6 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | sf | -40 | 40 | 290.9 mV | 12.69 mV | 252.9 mV | 311 mV | 252.9 mV (39) | 252.8 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | sf | 125 | 40 | 256.2 mV | 14.06 mV | 212.7 mV | 278.7 mV | 212.7 mV (39) | 214.1 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | ss | 125 | 40 | 331.7 mV | 14.23 mV | 289.3 mV | 355.1 mV | 289.3 mV (39) | 289 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | tt | 27 | 40 | 328.1 mV | 13.72 mV | 287 mV | 350.8 mV | 287 mV (39) | 286.9 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm_q0 | ff | -40 | 40 | 325.9 mV | 22.42 mV | 272.7 mV | 378.2 mV | 272.7 mV (39) | 258.6 mV | - | 0 |
| twin_a | half_select_snm_q0 | fs | 125 | 40 | 375.1 mV | 24.1 mV | 318.7 mV | 429.1 mV | 318.7 mV (39) | 302.8 mV | - | 0 |
| twin_a | half_select_snm_q0 | sf | -40 | 40 | 303.8 mV | 21.37 mV | 252.9 mV | 356 mV | 252.9 mV (39) | 239.7 mV | - | 0 |
| twin_a | half_select_snm_q0 | sf | 125 | 40 | 270.2 mV | 23.35 mV | 212.7 mV | 326.1 mV | 212.7 mV (39) | 200.2 mV | - | 0 |
| twin_a | half_select_snm_q0 | ss | 125 | 40 | 346.2 mV | 23.94 mV | 289.3 mV | 401.6 mV | 289.3 mV (39) | 274.4 mV | - | 0 |
| twin_a | half_select_snm_q0 | tt | 27 | 40 | 342.2 mV | 23.19 mV | 287 mV | 396.2 mV | 287 mV (39) | 272.7 mV | - | 0 |
| twin_a | half_select_snm_q1 | ff | -40 | 40 | 329.2 mV | 21.19 mV | 290.9 mV | 378.6 mV | 290.9 mV (28) | 265.6 mV | - | 0 |
| twin_a | half_select_snm_q1 | fs | 125 | 40 | 378.5 mV | 22.8 mV | 336.7 mV | 431.3 mV | 336.7 mV (28) | 310.2 mV | - | 0 |
| twin_a | half_select_snm_q1 | sf | -40 | 40 | 306.9 mV | 20.31 mV | 269.8 mV | 355.3 mV | 269.8 mV (28) | 246 mV | - | 0 |
| twin_a | half_select_snm_q1 | sf | 125 | 40 | 273.6 mV | 21.63 mV | 231.8 mV | 328.1 mV | 231.8 mV (28) | 208.7 mV | - | 0 |
| twin_a | half_select_snm_q1 | ss | 125 | 40 | 349.6 mV | 22.51 mV | 307.4 mV | 403.3 mV | 307.4 mV (28) | 282.1 mV | - | 0 |
| twin_a | half_select_snm_q1 | tt | 27 | 40 | 345.6 mV | 21.96 mV | 305 mV | 397.2 mV | 305 mV (28) | 279.7 mV | - | 0 |
| twin_a | hold_snm | ff | -40 | 40 | 701.3 mV | 11.25 mV | 665 mV | 729.3 mV | 665 mV (39) | 667.5 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | fs | 125 | 40 | 700.4 mV | 9.283 mV | 670.4 mV | 715.5 mV | 670.4 mV (39) | 672.6 mV | >= 400 mV (400 mV) | 0 |
| twin_a | hold_snm | sf | -40 | 40 | 648 mV | 10.34 mV | 616.5 mV | 673.6 mV | 616.5 mV (39) | 617 mV | >= 400 mV (400 mV) | 0 |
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
| twin_a | hold_snm_q1 | sf | -40 | 40 | 656.2 mV | 12.89 mV | 636.6 mV | 693.8 mV | 636.6 mV (16) | 617.6 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | 125 | 40 | 657.7 mV | 12.89 mV | 635.4 mV | 697.9 mV | 635.4 mV (5) | 619 mV | - | 0 |
| twin_a | hold_snm_q1 | ss | 125 | 40 | 710.2 mV | 11.99 mV | 684.3 mV | 747 mV | 684.3 mV (5) | 674.2 mV | - | 0 |
| twin_a | hold_snm_q1 | tt | 27 | 40 | 722.3 mV | 12.68 mV | 700.6 mV | 761.9 mV | 700.6 mV (5) | 684.2 mV | - | 0 |
| twin_a | write_trip | ff | -40 | 40 | 739.9 mV | 27.67 mV | 685.6 mV | 792.6 mV | 685.6 mV (25) | 656.9 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | fs | 125 | 40 | 550.2 mV | 30.38 mV | 490.2 mV | 608.6 mV | 490.2 mV (25) | 459.1 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | sf | -40 | 40 | 801.4 mV | 27.14 mV | 747.4 mV | 853.1 mV | 747.4 mV (25) | 720 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | sf | 125 | 40 | 769.6 mV | 28.98 mV | 713 mV | 824.5 mV | 713 mV (25) | 682.7 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | ss | 125 | 40 | 625.2 mV | 29.9 mV | 566.7 mV | 680.6 mV | 566.7 mV (25) | 535.5 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip | tt | 27 | 40 | 684 mV | 28.71 mV | 627.1 mV | 738.2 mV | 627.1 mV (25) | 597.9 mV | >= 300 mV (300 mV) | 0 |
| twin_a | write_trip_q0to1 | ff | -40 | 40 | 753.8 mV | 28.64 mV | 693.1 mV | 811.9 mV | 693.1 mV (33) | 667.9 mV | - | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 563.8 mV | 30.58 mV | 498.9 mV | 623.1 mV | 498.9 mV (33) | 472 mV | - | 0 |
| twin_a | write_trip_q0to1 | sf | -40 | 40 | 815.9 mV | 28.68 mV | 754 mV | 874.4 mV | 754 mV (33) | 729.9 mV | - | 0 |
| twin_a | write_trip_q0to1 | sf | 125 | 40 | 782.6 mV | 29.39 mV | 720.4 mV | 840.8 mV | 720.4 mV (33) | 694.4 mV | - | 0 |
| twin_a | write_trip_q0to1 | ss | 125 | 40 | 638.8 mV | 30.3 mV | 574.1 mV | 698.6 mV | 574.1 mV (33) | 547.9 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 697.9 mV | 29.44 mV | 635.3 mV | 757.9 mV | 635.3 mV (33) | 609.6 mV | - | 0 |
| twin_a | write_trip_q1to0 | ff | -40 | 40 | 752 mV | 31.94 mV | 685.6 mV | 824.5 mV | 685.6 mV (25) | 656.2 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 561.5 mV | 34.11 mV | 490.2 mV | 637.5 mV | 490.2 mV (25) | 459.2 mV | - | 0 |
| twin_a | write_trip_q1to0 | sf | -40 | 40 | 814.3 mV | 31.73 mV | 747.4 mV | 885.9 mV | 747.4 mV (25) | 719.1 mV | - | 0 |
| twin_a | write_trip_q1to0 | sf | 125 | 40 | 780.7 mV | 32.36 mV | 713 mV | 855.1 mV | 713 mV (25) | 683.6 mV | - | 0 |
| twin_a | write_trip_q1to0 | ss | 125 | 40 | 636.5 mV | 33.6 mV | 566.7 mV | 713 mV | 566.7 mV (25) | 535.7 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 695.9 mV | 32.66 mV | 627.1 mV | 769 mV | 627.1 mV (25) | 597.9 mV | - | 0 |
| twin_b | half_select_snm | ff | -40 | 40 | 315.7 mV | 14.51 mV | 284.9 mV | 343.5 mV | 284.9 mV (1) | 272.2 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | fs | 125 | 40 | 364.2 mV | 15.3 mV | 332.3 mV | 392.9 mV | 332.3 mV (1) | 318.3 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | sf | -40 | 40 | 294 mV | 14.44 mV | 261.8 mV | 323.8 mV | 261.8 mV (1) | 250.7 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | sf | 125 | 40 | 260.1 mV | 15.48 mV | 225 mV | 291.2 mV | 225 mV (1) | 213.7 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | ss | 125 | 40 | 335.5 mV | 15.52 mV | 301.8 mV | 366.1 mV | 301.8 mV (1) | 288.9 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | tt | 27 | 40 | 331.7 mV | 14.97 mV | 299.5 mV | 361.1 mV | 299.5 mV (1) | 286.8 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm_q0 | ff | -40 | 40 | 325.7 mV | 19.41 mV | 284.9 mV | 369.6 mV | 284.9 mV (1) | 267.4 mV | - | 0 |
| twin_b | half_select_snm_q0 | fs | 125 | 40 | 374.7 mV | 20.59 mV | 332.3 mV | 421.4 mV | 332.3 mV (1) | 312.9 mV | - | 0 |
| twin_b | half_select_snm_q0 | sf | -40 | 40 | 303.5 mV | 19.01 mV | 261.8 mV | 346 mV | 261.8 mV (1) | 246.5 mV | - | 0 |
| twin_b | half_select_snm_q0 | sf | 125 | 40 | 270.4 mV | 20.86 mV | 225 mV | 317.6 mV | 225 mV (1) | 207.8 mV | - | 0 |
| twin_b | half_select_snm_q0 | ss | 125 | 40 | 346 mV | 20.87 mV | 301.8 mV | 393.1 mV | 301.8 mV (1) | 283.3 mV | - | 0 |
| twin_b | half_select_snm_q0 | tt | 27 | 40 | 341.9 mV | 20.08 mV | 299.5 mV | 387.2 mV | 299.5 mV (1) | 281.7 mV | - | 0 |
| twin_b | half_select_snm_q1 | ff | -40 | 40 | 330.1 mV | 17.13 mV | 293.5 mV | 370.5 mV | 293.5 mV (10) | 278.6 mV | - | 0 |
| twin_b | half_select_snm_q1 | fs | 125 | 40 | 379.6 mV | 18.08 mV | 342.4 mV | 421.4 mV | 342.4 mV (33) | 325.3 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | -40 | 40 | 307.7 mV | 16.92 mV | 270.1 mV | 347.6 mV | 270.1 mV (10) | 257 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | 125 | 40 | 274.8 mV | 17.75 mV | 234.5 mV | 317.7 mV | 234.5 mV (10) | 221.5 mV | - | 0 |
| twin_b | half_select_snm_q1 | ss | 125 | 40 | 350.7 mV | 18.17 mV | 311.9 mV | 393.5 mV | 311.9 mV (10) | 296.2 mV | - | 0 |
| twin_b | half_select_snm_q1 | tt | 27 | 40 | 346.5 mV | 17.66 mV | 308.9 mV | 387.8 mV | 308.9 mV (10) | 293.5 mV | - | 0 |
| twin_b | hold_snm | ff | -40 | 40 | 701.7 mV | 15.97 mV | 670.4 mV | 732.9 mV | 670.4 mV (10) | 653.8 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | fs | 125 | 40 | 700.5 mV | 9.77 mV | 677.6 mV | 718.3 mV | 677.6 mV (10) | 671.2 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | sf | -40 | 40 | 648.2 mV | 15.81 mV | 615.1 mV | 675.3 mV | 615.1 mV (10) | 600.7 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | sf | 125 | 40 | 648.9 mV | 14.7 mV | 618.2 mV | 679.6 mV | 618.2 mV (10) | 604.8 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | ss | 125 | 40 | 700.9 mV | 12.47 mV | 673.8 mV | 726.3 mV | 673.8 mV (10) | 663.5 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm | tt | 27 | 40 | 713.3 mV | 14.66 mV | 682.5 mV | 742.1 mV | 682.5 mV (10) | 669.4 mV | >= 400 mV (400 mV) | 0 |
| twin_b | hold_snm_q0 | ff | -40 | 40 | 710.9 mV | 17.81 mV | 673.7 mV | 744.1 mV | 673.7 mV (1) | 657.5 mV | - | 0 |
| twin_b | hold_snm_q0 | fs | 125 | 40 | 710.1 mV | 13.48 mV | 684.1 mV | 736.1 mV | 684.1 mV (19) | 669.6 mV | - | 0 |
| twin_b | hold_snm_q0 | sf | -40 | 40 | 657.1 mV | 16.95 mV | 619.1 mV | 685.5 mV | 619.1 mV (1) | 606.3 mV | - | 0 |
| twin_b | hold_snm_q0 | sf | 125 | 40 | 658.4 mV | 16.93 mV | 623.9 mV | 688.6 mV | 623.9 mV (1) | 607.6 mV | - | 0 |
| twin_b | hold_snm_q0 | ss | 125 | 40 | 710.6 mV | 15.28 mV | 680 mV | 739 mV | 680 mV (1) | 664.7 mV | - | 0 |
| twin_b | hold_snm_q0 | tt | 27 | 40 | 722.9 mV | 16.77 mV | 687.1 mV | 752.8 mV | 687.1 mV (1) | 672.6 mV | - | 0 |
| twin_b | hold_snm_q1 | ff | -40 | 40 | 710.4 mV | 17.98 mV | 670.4 mV | 747 mV | 670.4 mV (10) | 656.4 mV | - | 0 |
| twin_b | hold_snm_q1 | fs | 125 | 40 | 709.1 mV | 12.47 mV | 677.6 mV | 737.4 mV | 677.6 mV (10) | 671.7 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | -40 | 40 | 656.6 mV | 17.85 mV | 615.1 mV | 690.1 mV | 615.1 mV (10) | 603 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | 125 | 40 | 657.5 mV | 16.51 mV | 618.2 mV | 691.8 mV | 618.2 mV (10) | 608 mV | - | 0 |
| twin_b | hold_snm_q1 | ss | 125 | 40 | 709.6 mV | 14.6 mV | 673.8 mV | 740.3 mV | 673.8 mV (10) | 665.8 mV | - | 0 |
| twin_b | hold_snm_q1 | tt | 27 | 40 | 722 mV | 16.48 mV | 682.5 mV | 755.2 mV | 682.5 mV (10) | 672.5 mV | - | 0 |
| twin_b | write_trip | ff | -40 | 40 | 739.7 mV | 30.71 mV | 673.4 mV | 808.3 mV | 673.4 mV (25) | 647.6 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | fs | 125 | 40 | 549.6 mV | 33.27 mV | 477 mV | 624.5 mV | 477 mV (25) | 449.8 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | sf | -40 | 40 | 801.1 mV | 30.78 mV | 734.2 mV | 870.8 mV | 734.2 mV (25) | 708.7 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | sf | 125 | 40 | 768.8 mV | 32.36 mV | 698.6 mV | 842.5 mV | 698.6 mV (25) | 671.7 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | ss | 125 | 40 | 624.7 mV | 33.02 mV | 552.9 mV | 700.4 mV | 552.9 mV (25) | 525.6 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip | tt | 27 | 40 | 683.7 mV | 31.78 mV | 614.2 mV | 756.1 mV | 614.2 mV (25) | 588.4 mV | >= 300 mV (300 mV) | 0 |
| twin_b | write_trip_q0to1 | ff | -40 | 40 | 748.4 mV | 31.77 mV | 676.9 mV | 808.3 mV | 676.9 mV (13) | 653.1 mV | - | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 558.5 mV | 34.34 mV | 480.9 mV | 624.5 mV | 480.9 mV (13) | 455.4 mV | - | 0 |
| twin_b | write_trip_q0to1 | sf | -40 | 40 | 810.3 mV | 31.88 mV | 737.6 mV | 870.8 mV | 737.6 mV (13) | 714.7 mV | - | 0 |
| twin_b | write_trip_q0to1 | sf | 125 | 40 | 777.4 mV | 33.26 mV | 701.7 mV | 842.5 mV | 701.7 mV (13) | 677.7 mV | - | 0 |
| twin_b | write_trip_q0to1 | ss | 125 | 40 | 633.6 mV | 33.98 mV | 556.5 mV | 700.4 mV | 556.5 mV (13) | 531.6 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 692.7 mV | 32.69 mV | 619.4 mV | 756.1 mV | 619.4 mV (13) | 594.6 mV | - | 0 |
| twin_b | write_trip_q1to0 | ff | -40 | 40 | 758 mV | 30.65 mV | 673.4 mV | 840.7 mV | 673.4 mV (25) | 666 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 567.4 mV | 32.67 mV | 477 mV | 655.4 mV | 477 mV (25) | 469.4 mV | - | 0 |
| twin_b | write_trip_q1to0 | sf | -40 | 40 | 820 mV | 30.95 mV | 734.2 mV | 903.2 mV | 734.2 mV (25) | 727.2 mV | - | 0 |
| twin_b | write_trip_q1to0 | sf | 125 | 40 | 786.3 mV | 31.67 mV | 698.6 mV | 873.1 mV | 698.6 mV (25) | 691.3 mV | - | 0 |
| twin_b | write_trip_q1to0 | ss | 125 | 40 | 642.4 mV | 32.57 mV | 552.9 mV | 731 mV | 552.9 mV (25) | 544.6 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 701.6 mV | 31.53 mV | 614.2 mV | 786.7 mV | 614.2 mV (25) | 607 mV | - | 0 |

Margin failures: 0 (limit 0, brief 0).

![mc_cell8t_half_select_snm](plots/mc_cell8t_half_select_snm.png)
![mc_cell8t_hold_snm](plots/mc_cell8t_hold_snm.png)
![mc_cell8t_retention_voltage](plots/mc_cell8t_retention_voltage.png)
![mc_cell8t_write_trip](plots/mc_cell8t_write_trip.png)
![mc_col16_read_access](plots/mc_col16_read_access.png)
![mc_row8_transfer_time](plots/mc_row8_transfer_time.png)
![mc_twin_a_half_select_snm](plots/mc_twin_a_half_select_snm.png)
![mc_twin_a_hold_snm](plots/mc_twin_a_hold_snm.png)
![mc_twin_a_write_trip](plots/mc_twin_a_write_trip.png)
![mc_twin_b_half_select_snm](plots/mc_twin_b_half_select_snm.png)
![mc_twin_b_hold_snm](plots/mc_twin_b_hold_snm.png)
![mc_twin_b_write_trip](plots/mc_twin_b_write_trip.png)
