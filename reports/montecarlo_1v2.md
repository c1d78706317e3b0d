# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k), VDD 1.2 V

plan: hold_snm at tt 27, sf -40 C; half_select at tt 27, sf -40 C; write_trip at tt 27, fs 125 C; read_access at tt 27, ss -40 C; transfer at tt 27, sf -40 C.

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 314 s, 0.51 point-samples per second on 4 workers.

| block | figure | corner | temp | N | mean | sigma | min | max | worst (seed) | mean -/+ 3 sigma | limit (brief) | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell8t | half_select_snm | sf | -40 | 40 | 166.7 mV | 10.82 mV | 136.9 mV | 185.6 mV | 136.9 mV (39) | 134.2 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm | tt | 27 | 40 | 224.4 mV | 10.85 mV | 195.6 mV | 243.5 mV | 195.6 mV (39) | 191.9 mV | > 0 (cell keeps data) | 0 |
| cell8t | half_select_snm_q0 | sf | -40 | 40 | 178.3 mV | 18.71 mV | 136.9 mV | 224.9 mV | 136.9 mV (39) | 122.2 mV | - | 0 |
| cell8t | half_select_snm_q0 | tt | 27 | 40 | 236.1 mV | 18.84 mV | 195.6 mV | 282.6 mV | 195.6 mV (39) | 179.6 mV | - | 0 |
| cell8t | half_select_snm_q1 | sf | -40 | 40 | 181 mV | 18.52 mV | 150.5 mV | 222.4 mV | 150.5 mV (28) | 125.4 mV | - | 0 |
| cell8t | half_select_snm_q1 | tt | 27 | 40 | 239 mV | 18.78 mV | 209.7 mV | 279 mV | 209.7 mV (28) | 182.7 mV | - | 0 |
| cell8t | hold_snm | sf | -40 | 40 | 418.9 mV | 10.68 mV | 386 mV | 446.5 mV | 386 mV (39) | 386.8 mV | >= 286 mV (286 mV) | 0 |
| cell8t | hold_snm | tt | 27 | 40 | 504.8 mV | 8.77 mV | 478 mV | 522.2 mV | 478 mV (39) | 478.5 mV | >= 286 mV (286 mV) | 0 |
| cell8t | hold_snm_q0 | sf | -40 | 40 | 425.1 mV | 15.42 mV | 386 mV | 470.5 mV | 386 mV (39) | 378.9 mV | - | 0 |
| cell8t | hold_snm_q0 | tt | 27 | 40 | 510.9 mV | 13.23 mV | 478 mV | 551.7 mV | 478 mV (39) | 471.2 mV | - | 0 |
| cell8t | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 13.14 mV | 408.9 mV | 466.5 mV | 408.9 mV (16) | 388.1 mV | - | 0 |
| cell8t | hold_snm_q1 | tt | 27 | 40 | 513.4 mV | 11.82 mV | 495.5 mV | 546.8 mV | 495.5 mV (5) | 478 mV | - | 0 |
| cell8t | write_trip | fs | 125 | 40 | 273.4 mV | 20.61 mV | 232.9 mV | 312.1 mV | 232.9 mV (25) | 211.5 mV | >= 192 mV (192 mV) | 0 |
| cell8t | write_trip | tt | 27 | 40 | 378.5 mV | 20.94 mV | 338.7 mV | 417.5 mV | 338.7 mV (25) | 315.7 mV | >= 192 mV (192 mV) | 0 |
| cell8t | write_trip_q0to1 | fs | 125 | 40 | 283.1 mV | 21.11 mV | 237.9 mV | 324.1 mV | 237.9 mV (33) | 219.8 mV | - | 0 |
| cell8t | write_trip_q0to1 | tt | 27 | 40 | 388 mV | 21.22 mV | 343.6 mV | 428.8 mV | 343.6 mV (33) | 324.4 mV | - | 0 |
| cell8t | write_trip_q1to0 | fs | 125 | 40 | 281.6 mV | 23.34 mV | 232.9 mV | 334.9 mV | 232.9 mV (25) | 211.6 mV | - | 0 |
| cell8t | write_trip_q1to0 | tt | 27 | 40 | 386.5 mV | 23.37 mV | 338.7 mV | 440.3 mV | 338.7 mV (25) | 316.4 mV | - | 0 |
| col16 | read1_ok | ss | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| col16 | read1_rbl_droop | ss | -40 | 40 | 12.86 mV | 1.884 mV | 9.27 mV | 16.21 mV | 9.27 mV (21) | 7.205 mV | - | 0 |
| col16 | read1_rbl_droop | tt | 27 | 40 | 14.89 mV | 0.9877 mV | 12.78 mV | 16.54 mV | 12.78 mV (5) | 11.92 mV | - | 0 |
| col16 | read_access | ss | -40 | 40 | 1.228 ns | 0.07008 ns | 1.122 ns | 1.476 ns | 1.476 ns (4) | 1.438 ns | <= 3.61 ns (3.61 ns) | 0 |
| col16 | read_access | tt | 27 | 40 | 0.7191 ns | 0.03328 ns | 0.6664 ns | 0.822 ns | 0.822 ns (4) | 0.8189 ns | <= 3.61 ns (3.61 ns) | 0 |
| row8 | a_unchanged | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | a_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | b_unchanged | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | b_unchanged | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_time | sf | -40 | 40 | 2.133 ns | 0.1215 ns | 1.862 ns | 2.371 ns | 2.371 ns (1) | 2.497 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time | tt | 27 | 40 | 1.049 ns | 0.03549 ns | 0.9843 ns | 1.132 ns | 1.132 ns (33) | 1.156 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time_a2b | sf | -40 | 40 | 2.091 ns | 0.1471 ns | 1.834 ns | 2.371 ns | 2.371 ns (1) | 2.532 ns | - | 0 |
| row8 | transfer_time_a2b | tt | 27 | 40 | 1.031 ns | 0.03807 ns | 0.9549 ns | 1.132 ns | 1.132 ns (6) | 1.145 ns | - | 0 |
| row8 | transfer_time_b2a | sf | -40 | 40 | 2.04 ns | 0.1025 ns | 1.784 ns | 2.249 ns | 2.249 ns (3) | 2.348 ns | - | 0 |
| row8 | transfer_time_b2a | tt | 27 | 40 | 1.028 ns | 0.03617 ns | 0.9638 ns | 1.132 ns | 1.132 ns (33) | 1.137 ns | - | 0 |
| twin_a | half_select_snm | sf | -40 | 40 | 166.7 mV | 10.82 mV | 136.9 mV | 185.6 mV | 136.9 mV (39) | 134.2 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm | tt | 27 | 40 | 224.4 mV | 10.85 mV | 195.6 mV | 243.5 mV | 195.6 mV (39) | 191.9 mV | > 0 (cell keeps data) | 0 |
| twin_a | half_select_snm_q0 | sf | -40 | 40 | 178.3 mV | 18.71 mV | 136.9 mV | 224.9 mV | 136.9 mV (39) | 122.2 mV | - | 0 |
| twin_a | half_select_snm_q0 | tt | 27 | 40 | 236.1 mV | 18.84 mV | 195.6 mV | 282.6 mV | 195.6 mV (39) | 179.6 mV | - | 0 |
| twin_a | half_select_snm_q1 | sf | -40 | 40 | 181 mV | 18.52 mV | 150.5 mV | 222.4 mV | 150.5 mV (28) | 125.4 mV | - | 0 |
| twin_a | half_select_snm_q1 | tt | 27 | 40 | 239 mV | 18.78 mV | 209.7 mV | 279 mV | 209.7 mV (28) | 182.7 mV | - | 0 |
| twin_a | hold_snm | sf | -40 | 40 | 418.9 mV | 10.68 mV | 386 mV | 446.5 mV | 386 mV (39) | 386.8 mV | >= 286 mV (286 mV) | 0 |
| twin_a | hold_snm | tt | 27 | 40 | 504.8 mV | 8.77 mV | 478 mV | 522.2 mV | 478 mV (39) | 478.5 mV | >= 286 mV (286 mV) | 0 |
| twin_a | hold_snm_q0 | sf | -40 | 40 | 425.1 mV | 15.42 mV | 386 mV | 470.5 mV | 386 mV (39) | 378.9 mV | - | 0 |
| twin_a | hold_snm_q0 | tt | 27 | 40 | 510.9 mV | 13.23 mV | 478 mV | 551.7 mV | 478 mV (39) | 471.2 mV | - | 0 |
| twin_a | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 13.14 mV | 408.9 mV | 466.5 mV | 408.9 mV (16) | 388.1 mV | - | 0 |
| twin_a | hold_snm_q1 | tt | 27 | 40 | 513.4 mV | 11.82 mV | 495.5 mV | 546.8 mV | 495.5 mV (5) | 478 mV | - | 0 |
| twin_a | write_trip | fs | 125 | 40 | 272.6 mV | 20.61 mV | 230.9 mV | 312.1 mV | 230.9 mV (25) | 210.8 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip | tt | 27 | 40 | 377.4 mV | 20.94 mV | 337.4 mV | 416.5 mV | 337.4 mV (25) | 314.6 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 282.6 mV | 21.05 mV | 237.7 mV | 324.1 mV | 237.7 mV (33) | 219.5 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 387.2 mV | 21.16 mV | 343.4 mV | 427.8 mV | 343.4 mV (33) | 323.7 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 280.9 mV | 23.39 mV | 230.9 mV | 333.7 mV | 230.9 mV (25) | 210.7 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 385.2 mV | 23.35 mV | 337.4 mV | 439.1 mV | 337.4 mV (25) | 315.2 mV | - | 0 |
| twin_b | half_select_snm | sf | -40 | 40 | 169.2 mV | 13.22 mV | 141.6 mV | 194.7 mV | 141.6 mV (1) | 129.5 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | tt | 27 | 40 | 226.9 mV | 13.21 mV | 201.1 mV | 252.2 mV | 201.1 mV (19) | 187.3 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm_q0 | sf | -40 | 40 | 177.8 mV | 16.9 mV | 141.6 mV | 214.5 mV | 141.6 mV (1) | 127.1 mV | - | 0 |
| twin_b | half_select_snm_q0 | tt | 27 | 40 | 235.6 mV | 16.73 mV | 201.1 mV | 271.4 mV | 201.1 mV (19) | 185.4 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | -40 | 40 | 181.4 mV | 15.66 mV | 147.3 mV | 217.5 mV | 147.3 mV (10) | 134.4 mV | - | 0 |
| twin_b | half_select_snm_q1 | tt | 27 | 40 | 239.4 mV | 15.85 mV | 206.2 mV | 275.1 mV | 206.2 mV (10) | 191.8 mV | - | 0 |
| twin_b | hold_snm | sf | -40 | 40 | 419.1 mV | 16.04 mV | 385.2 mV | 447.4 mV | 385.2 mV (10) | 371 mV | >= 286 mV (286 mV) | 0 |
| twin_b | hold_snm | tt | 27 | 40 | 504.3 mV | 12.45 mV | 475.2 mV | 522.8 mV | 475.2 mV (10) | 466.9 mV | >= 286 mV (286 mV) | 0 |
| twin_b | hold_snm_q0 | sf | -40 | 40 | 428.4 mV | 17.5 mV | 389.2 mV | 459.2 mV | 389.2 mV (1) | 375.9 mV | - | 0 |
| twin_b | hold_snm_q0 | tt | 27 | 40 | 513.5 mV | 14.52 mV | 479.2 mV | 539.4 mV | 479.2 mV (1) | 470 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 18.06 mV | 385.2 mV | 461.4 mV | 385.2 mV (10) | 373.4 mV | - | 0 |
| twin_b | hold_snm_q1 | tt | 27 | 40 | 512.7 mV | 15.33 mV | 475.2 mV | 544.6 mV | 475.2 mV (10) | 466.7 mV | - | 0 |
| twin_b | write_trip | fs | 125 | 40 | 272.4 mV | 23.06 mV | 222.2 mV | 324.1 mV | 222.2 mV (25) | 203.2 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip | tt | 27 | 40 | 377 mV | 23.7 mV | 324.2 mV | 432.6 mV | 324.2 mV (25) | 305.9 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 278.9 mV | 23.96 mV | 224.5 mV | 324.1 mV | 224.5 mV (13) | 207 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 383.8 mV | 24.56 mV | 328.3 mV | 432.6 mV | 328.3 mV (13) | 310.1 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 285.3 mV | 22.61 mV | 222.2 mV | 346.1 mV | 222.2 mV (25) | 217.5 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 389.3 mV | 23.57 mV | 324.2 mV | 455.4 mV | 324.2 mV (25) | 318.6 mV | - | 0 |

Margin failures: 0 (limit 0, brief 0).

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
