# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k), VDD 1.2 V

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 957 s, 0.17 point-samples per second on 3 workers.

| block | figure | corner | temp | N | mean | sigma | min | max | worst (seed) | mean -/+ 3 sigma | limit (brief) | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell8t | half_select_snm | sf | -40 | 40 | 183.1 mV | 12.15 mV | 152.8 mV | 204.6 mV | 152.8 mV (24) | 146.6 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | tt | 27 | 40 | 239.7 mV | 12.47 mV | 209.7 mV | 261.4 mV | 209.7 mV (24) | 202.2 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm_q0 | sf | -40 | 40 | 196 mV | 20.84 mV | 152.8 mV | 243.8 mV | 152.8 mV (24) | 133.5 mV | - | 0 |
| cell8t | half_select_snm_q0 | tt | 27 | 40 | 252.8 mV | 21.31 mV | 209.7 mV | 300.7 mV | 209.7 mV (24) | 188.9 mV | - | 0 |
| cell8t | half_select_snm_q1 | sf | -40 | 40 | 198.8 mV | 20.53 mV | 164.4 mV | 242.8 mV | 164.4 mV (28) | 137.2 mV | - | 0 |
| cell8t | half_select_snm_q1 | tt | 27 | 40 | 255.7 mV | 21.15 mV | 221.3 mV | 299.4 mV | 221.3 mV (28) | 192.3 mV | - | 0 |
| cell8t | hold_snm | sf | -40 | 40 | 418.9 mV | 10.68 mV | 386 mV | 446.5 mV | 386 mV (39) | 386.8 mV | >= 286 mV (286 mV) | 0 |
| cell8t | hold_snm | tt | 27 | 40 | 504.8 mV | 8.77 mV | 478 mV | 522.2 mV | 478 mV (39) | 478.5 mV | >= 286 mV (286 mV) | 0 |
| cell8t | hold_snm_q0 | sf | -40 | 40 | 425.1 mV | 15.42 mV | 386 mV | 470.5 mV | 386 mV (39) | 378.9 mV | - | 0 |
| cell8t | hold_snm_q0 | tt | 27 | 40 | 510.9 mV | 13.23 mV | 478 mV | 551.7 mV | 478 mV (39) | 471.2 mV | - | 0 |
| cell8t | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 13.14 mV | 408.9 mV | 466.5 mV | 408.9 mV (16) | 388.1 mV | - | 0 |
| cell8t | hold_snm_q1 | tt | 27 | 40 | 513.4 mV | 11.82 mV | 495.5 mV | 546.8 mV | 495.5 mV (5) | 478 mV | - | 0 |
| cell8t | write_trip | fs | 125 | 40 | 223.3 mV | 27.85 mV | 169.3 mV | 276.1 mV | 169.3 mV (25) | 139.7 mV | >= 192 mV (192 mV) | 5 |
| cell8t | write_trip | tt | 27 | 40 | 343.8 mV | 27.62 mV | 290.2 mV | 396.4 mV | 290.2 mV (25) | 261 mV | >= 192 mV (192 mV) | 0 |
| cell8t | write_trip_q0to1 | fs | 125 | 40 | 235.9 mV | 28.54 mV | 175.3 mV | 292.9 mV | 175.3 mV (33) | 150.3 mV | - | 0 |
| cell8t | write_trip_q0to1 | tt | 27 | 40 | 356.6 mV | 28.14 mV | 297.1 mV | 413.7 mV | 297.1 mV (33) | 272.2 mV | - | 0 |
| cell8t | write_trip_q1to0 | fs | 125 | 40 | 234.5 mV | 31.63 mV | 169.3 mV | 304.9 mV | 169.3 mV (25) | 139.6 mV | - | 0 |
| cell8t | write_trip_q1to0 | tt | 27 | 40 | 355.1 mV | 31.23 mV | 290.2 mV | 426.4 mV | 290.2 mV (25) | 261.4 mV | - | 0 |
| col16 | read1_ok | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_rbl_droop | ss | -40 | 40 | -7.079 mV | 1.556 mV | -10.05 mV | -4.28 mV | -10.05 mV (21) | -11.75 mV | - | 0 |
| col16 | read1_rbl_droop | tt | 27 | 40 | -5.429 mV | 0.8579 mV | -7.3 mV | -4.06 mV | -7.3 mV (5) | -8.003 mV | - | 0 |
| col16 | read_access | ss | -40 | 40 | 0.8898 ns | 0.05086 ns | 0.8125 ns | 1.07 ns | 1.07 ns (4) | 1.042 ns | <= 3.61 ns (3.61 ns) | 0 |
| col16 | read_access | tt | 27 | 40 | 0.5404 ns | 0.02457 ns | 0.5016 ns | 0.6156 ns | 0.6156 ns (4) | 0.6141 ns | <= 3.61 ns (3.61 ns) | 0 |
| row8 | a_unchanged | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | a_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | b_unchanged | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | b_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | - | 0 |
| row8 | transfer_ok | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_time | sf | -40 | 40 | 1.846 ns | 0.1124 ns | 1.601 ns | 2.073 ns | 2.073 ns (1) | 2.184 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time | tt | 27 | 40 | 0.9039 ns | 0.03245 ns | 0.8407 ns | 0.9849 ns | 0.9849 ns (6) | 1.001 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time_a2b | sf | -40 | 40 | 1.821 ns | 0.1288 ns | 1.591 ns | 2.073 ns | 1.591 ns (28) | 1.434 ns | - | 0 |
| row8 | transfer_time_a2b | tt | 27 | 40 | 0.8931 ns | 0.03452 ns | 0.8237 ns | 0.9849 ns | 0.8237 ns (28) | 0.7895 ns | - | 0 |
| row8 | transfer_time_b2a | sf | -40 | 40 | 1.753 ns | 0.08944 ns | 1.532 ns | 1.939 ns | 1.532 ns (2) | 1.484 ns | - | 0 |
| row8 | transfer_time_b2a | tt | 27 | 40 | 0.8771 ns | 0.03155 ns | 0.8202 ns | 0.9649 ns | 0.8202 ns (13) | 0.7824 ns | - | 0 |
| twin_a | half_select_snm | sf | -40 | 40 | 183.1 mV | 12.15 mV | 152.8 mV | 204.6 mV | 152.8 mV (24) | 146.6 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | tt | 27 | 40 | 239.7 mV | 12.47 mV | 209.7 mV | 261.4 mV | 209.7 mV (24) | 202.2 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm_q0 | sf | -40 | 40 | 196 mV | 20.84 mV | 152.8 mV | 243.8 mV | 152.8 mV (24) | 133.5 mV | - | 0 |
| twin_a | half_select_snm_q0 | tt | 27 | 40 | 252.8 mV | 21.31 mV | 209.7 mV | 300.7 mV | 209.7 mV (24) | 188.9 mV | - | 0 |
| twin_a | half_select_snm_q1 | sf | -40 | 40 | 198.8 mV | 20.53 mV | 164.4 mV | 242.8 mV | 164.4 mV (28) | 137.2 mV | - | 0 |
| twin_a | half_select_snm_q1 | tt | 27 | 40 | 255.7 mV | 21.15 mV | 221.3 mV | 299.4 mV | 221.3 mV (28) | 192.3 mV | - | 0 |
| twin_a | hold_snm | sf | -40 | 40 | 418.8 mV | 10.67 mV | 386 mV | 446.5 mV | 386 mV (39) | 386.8 mV | >= 286 mV (286 mV) | 0 |
| twin_a | hold_snm | tt | 27 | 40 | 504.8 mV | 8.77 mV | 478 mV | 522.2 mV | 478 mV (39) | 478.5 mV | >= 286 mV (286 mV) | 0 |
| twin_a | hold_snm_q0 | sf | -40 | 40 | 425.1 mV | 15.42 mV | 386 mV | 470.5 mV | 386 mV (39) | 378.9 mV | - | 0 |
| twin_a | hold_snm_q0 | tt | 27 | 40 | 510.9 mV | 13.23 mV | 478 mV | 551.7 mV | 478 mV (39) | 471.2 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 13.14 mV | 408.9 mV | 466.5 mV | 408.9 mV (16) | 388.1 mV | - | 0 |
| twin_a | hold_snm_q1 | tt | 27 | 40 | 513.4 mV | 11.82 mV | 495.5 mV | 546.8 mV | 495.5 mV (5) | 478 mV | - | 0 |
| twin_a | write_trip | fs | 125 | 40 | 222.8 mV | 27.93 mV | 168.2 mV | 276.1 mV | 168.2 mV (25) | 139 mV | >= 192 mV (192 mV) | 5 |
| twin_a | write_trip | tt | 27 | 40 | 343.2 mV | 27.74 mV | 289.7 mV | 395.9 mV | 289.7 mV (25) | 260 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 235.7 mV | 28.35 mV | 175.3 mV | 292.9 mV | 175.3 mV (33) | 150.6 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 356.1 mV | 28.22 mV | 295.9 mV | 413.3 mV | 295.9 mV (33) | 271.5 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 233.8 mV | 31.7 mV | 168.2 mV | 304.9 mV | 168.2 mV (25) | 138.7 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 354.3 mV | 31.24 mV | 289.7 mV | 424.8 mV | 289.7 mV (25) | 260.6 mV | - | 0 |
| twin_b | half_select_snm | sf | -40 | 40 | 185.8 mV | 14.56 mV | 157.4 mV | 214.9 mV | 157.4 mV (19) | 142.1 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | tt | 27 | 40 | 242.4 mV | 14.92 mV | 214.1 mV | 271.2 mV | 214.1 mV (19) | 197.6 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm_q0 | sf | -40 | 40 | 194.9 mV | 18.5 mV | 157.4 mV | 234.4 mV | 157.4 mV (19) | 139.4 mV | - | 0 |
| twin_b | half_select_snm_q0 | tt | 27 | 40 | 251.6 mV | 18.67 mV | 214.1 mV | 290.4 mV | 214.1 mV (19) | 195.6 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | -40 | 40 | 199.6 mV | 17.38 mV | 163.4 mV | 237.2 mV | 163.4 mV (33) | 147.5 mV | - | 0 |
| twin_b | half_select_snm_q1 | tt | 27 | 40 | 256.7 mV | 17.93 mV | 217.5 mV | 294.1 mV | 217.5 mV (33) | 202.9 mV | - | 0 |
| twin_b | hold_snm | sf | -40 | 40 | 419.1 mV | 16.04 mV | 385.2 mV | 447.4 mV | 385.2 mV (10) | 371 mV | >= 286 mV (286 mV) | 0 |
| twin_b | hold_snm | tt | 27 | 40 | 504.3 mV | 12.45 mV | 475.2 mV | 522.8 mV | 475.2 mV (10) | 466.9 mV | >= 286 mV (286 mV) | 0 |
| twin_b | hold_snm_q0 | sf | -40 | 40 | 428.4 mV | 17.49 mV | 389.2 mV | 459.2 mV | 389.2 mV (1) | 375.9 mV | - | 0 |
| twin_b | hold_snm_q0 | tt | 27 | 40 | 513.5 mV | 14.52 mV | 479.2 mV | 539.4 mV | 479.2 mV (1) | 470 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 18.06 mV | 385.2 mV | 461.4 mV | 385.2 mV (10) | 373.4 mV | - | 0 |
| twin_b | hold_snm_q1 | tt | 27 | 40 | 512.7 mV | 15.33 mV | 475.2 mV | 544.6 mV | 475.2 mV (10) | 466.7 mV | - | 0 |
| twin_b | write_trip | fs | 125 | 40 | 222.4 mV | 30.63 mV | 157.4 mV | 291.7 mV | 157.4 mV (25) | 130.5 mV | >= 192 mV (192 mV) | 6 |
| twin_b | write_trip | tt | 27 | 40 | 342.8 mV | 30.59 mV | 276.5 mV | 414 mV | 276.5 mV (25) | 251 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 230.6 mV | 31.46 mV | 158.7 mV | 291.7 mV | 158.7 mV (13) | 136.2 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 351.3 mV | 31.56 mV | 280.3 mV | 414 mV | 280.3 mV (13) | 256.6 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 239.3 mV | 30.1 mV | 157.4 mV | 320.8 mV | 157.4 mV (25) | 149 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 359.5 mV | 30.51 mV | 276.5 mV | 445 mV | 276.5 mV (25) | 268 mV | - | 0 |

Margin failures: 16 (limit 0, brief 0).

![mc_1v2_cell8t_half_select_snm](plots/mc_1v2_cell8t_half_select_snm.png)
![mc_1v2_cell8t_hold_snm](plots/mc_1v2_cell8t_hold_snm.png)
![mc_1v2_cell8t_write_trip](plots/mc_1v2_cell8t_write_trip.png)
![mc_1v2_col16_read_access](plots/mc_1v2_col16_read_access.png)
![mc_1v2_row8_transfer_time](plots/mc_1v2_row8_transfer_time.png)
![mc_1v2_twin_a_half_select_snm](plots/mc_1v2_twin_a_half_select_snm.png)
![mc_1v2_twin_a_hold_snm](plots/mc_1v2_twin_a_hold_snm.png)
![mc_1v2_twin_a_write_trip](plots/mc_1v2_twin_a_write_trip.png)
![mc_1v2_twin_b_half_select_snm](plots/mc_1v2_twin_b_half_select_snm.png)
![mc_1v2_twin_b_hold_snm](plots/mc_1v2_twin_b_hold_snm.png)
![mc_1v2_twin_b_write_trip](plots/mc_1v2_twin_b_write_trip.png)
