# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k), VDD 1.2 V

plan: hold_snm at tt 27, sf -40 C; half_select at tt 27, sf -40 C; write_trip at tt 27, fs 125 C; read_access at tt 27, ss -40 C; transfer at tt 27, sf -40 C.

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 200 s, 0.80 point-samples per second on 6 workers.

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
| row8 | source_margin | sf | -40 | 40 | 1107 mV | 3.037 mV | 1100 mV | 1113 mV | 1100 mV (4) | 1098 mV | > 0 (cell keeps data) | 0 |
| row8 | source_margin | tt | 27 | 40 | 1046 mV | 6.02 mV | 1036 mV | 1058 mV | 1036 mV (14) | 1028 mV | > 0 (cell keeps data) | 0 |
| row8 | transfer_ok | sf | -40 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_ok | tt | 27 | 40 | 1 bool | 0 bool | 1 bool | 1 bool | 1 bool (1) | 1 bool | = 1 | 0 |
| row8 | transfer_time | sf | -40 | 40 | 5.59 ns | 0.3371 ns | 4.748 ns | 6.299 ns | 6.299 ns (2) | 6.601 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time | tt | 27 | 40 | 2.562 ns | 0.03576 ns | 2.483 ns | 2.64 ns | 2.64 ns (2) | 2.67 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time_a2b | sf | -40 | 40 | 5.523 ns | 0.3424 ns | 4.748 ns | 6.127 ns | 6.127 ns (7) | 6.55 ns | - | 0 |
| row8 | transfer_time_a2b | tt | 27 | 40 | 2.543 ns | 0.04058 ns | 2.474 ns | 2.636 ns | 2.636 ns (33) | 2.665 ns | - | 0 |
| row8 | transfer_time_b2a | sf | -40 | 40 | 5.115 ns | 0.377 ns | 4.454 ns | 6.299 ns | 6.299 ns (2) | 6.246 ns | - | 0 |
| row8 | transfer_time_b2a | tt | 27 | 40 | 2.533 ns | 0.03671 ns | 2.459 ns | 2.64 ns | 2.64 ns (2) | 2.644 ns | - | 0 |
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
| twin_a | write_trip | fs | 125 | 40 | 273.1 mV | 20.42 mV | 232.9 mV | 312.1 mV | 232.9 mV (25) | 211.8 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip | tt | 27 | 40 | 378.4 mV | 20.99 mV | 337.6 mV | 417.5 mV | 337.6 mV (25) | 315.4 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 282.9 mV | 20.95 mV | 238.9 mV | 324.1 mV | 238.9 mV (33) | 220.1 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 387.9 mV | 21.18 mV | 343.6 mV | 428.7 mV | 343.6 mV (33) | 324.3 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 281.5 mV | 23.4 mV | 232.9 mV | 334.9 mV | 232.9 mV (25) | 211.3 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 386.3 mV | 23.39 mV | 337.6 mV | 440.2 mV | 337.6 mV (25) | 316.1 mV | - | 0 |
| twin_b | half_select_snm | sf | -40 | 40 | 169.2 mV | 13.22 mV | 141.6 mV | 194.7 mV | 141.6 mV (1) | 129.5 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm | tt | 27 | 40 | 226.9 mV | 13.21 mV | 201.1 mV | 252.2 mV | 201.1 mV (19) | 187.3 mV | > 0 (cell keeps data) | 0 |
| twin_b | half_select_snm_q0 | sf | -40 | 40 | 177.8 mV | 16.9 mV | 141.6 mV | 214.5 mV | 141.6 mV (1) | 127.1 mV | - | 0 |
| twin_b | half_select_snm_q0 | tt | 27 | 40 | 235.6 mV | 16.73 mV | 201.1 mV | 271.4 mV | 201.1 mV (19) | 185.4 mV | - | 0 |
| twin_b | half_select_snm_q1 | sf | -40 | 40 | 181.4 mV | 15.66 mV | 147.3 mV | 217.5 mV | 147.3 mV (10) | 134.4 mV | - | 0 |
| twin_b | half_select_snm_q1 | tt | 27 | 40 | 239.4 mV | 15.85 mV | 206.2 mV | 275.1 mV | 206.2 mV (10) | 191.8 mV | - | 0 |
| twin_b | hold_snm | sf | -40 | 40 | 419.1 mV | 16.04 mV | 385.2 mV | 447.4 mV | 385.2 mV (10) | 371 mV | >= 286 mV (286 mV) | 0 |
| twin_b | hold_snm | tt | 27 | 40 | 504.3 mV | 12.45 mV | 475.2 mV | 522.8 mV | 475.2 mV (10) | 466.9 mV | >= 286 mV (286 mV) | 0 |
| twin_b | hold_snm_q0 | sf | -40 | 40 | 428.4 mV | 17.51 mV | 389.2 mV | 459.2 mV | 389.2 mV (1) | 375.9 mV | - | 0 |
| twin_b | hold_snm_q0 | tt | 27 | 40 | 513.5 mV | 14.52 mV | 479.2 mV | 539.4 mV | 479.2 mV (1) | 470 mV | - | 0 |
| twin_b | hold_snm_q1 | sf | -40 | 40 | 427.6 mV | 18.06 mV | 385.2 mV | 461.4 mV | 385.2 mV (10) | 373.4 mV | - | 0 |
| twin_b | hold_snm_q1 | tt | 27 | 40 | 512.7 mV | 15.33 mV | 475.2 mV | 544.6 mV | 475.2 mV (10) | 466.7 mV | - | 0 |
| twin_b | write_trip | fs | 125 | 40 | 273 mV | 23.09 mV | 223.3 mV | 325.3 mV | 223.3 mV (25) | 203.7 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip | tt | 27 | 40 | 377.8 mV | 23.68 mV | 325.6 mV | 433.1 mV | 325.6 mV (25) | 306.8 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 279.3 mV | 23.92 mV | 224.5 mV | 325.3 mV | 224.5 mV (13) | 207.5 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 384.4 mV | 24.46 mV | 329 mV | 433.1 mV | 329 mV (13) | 311.1 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 286 mV | 22.59 mV | 223.3 mV | 348.1 mV | 223.3 mV (25) | 218.2 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 390.3 mV | 23.58 mV | 325.6 mV | 456.7 mV | 325.6 mV (25) | 319.6 mV | - | 0 |

Margin failures: 0 (limit 0, brief 0).

![mc_1v2_cell8t_half_select_snm](plots/mc_1v2_cell8t_half_select_snm.png)
![mc_1v2_cell8t_hold_snm](plots/mc_1v2_cell8t_hold_snm.png)
![mc_1v2_cell8t_write_trip](plots/mc_1v2_cell8t_write_trip.png)
![mc_1v2_col16_read_access](plots/mc_1v2_col16_read_access.png)
![mc_1v2_row8_source_margin](plots/mc_1v2_row8_source_margin.png)
![mc_1v2_row8_transfer_time](plots/mc_1v2_row8_transfer_time.png)
![mc_1v2_twin_a_half_select_snm](plots/mc_1v2_twin_a_half_select_snm.png)
![mc_1v2_twin_a_hold_snm](plots/mc_1v2_twin_a_hold_snm.png)
![mc_1v2_twin_a_write_trip](plots/mc_1v2_twin_a_write_trip.png)
![mc_1v2_twin_b_half_select_snm](plots/mc_1v2_twin_b_half_select_snm.png)
![mc_1v2_twin_b_hold_snm](plots/mc_1v2_twin_b_hold_snm.png)
![mc_1v2_twin_b_write_trip](plots/mc_1v2_twin_b_write_trip.png)
