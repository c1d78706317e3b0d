# Monte Carlo: 40 samples per point (seeds 1..40, sample k = seed k), VDD 1.2 V

plan: hold_snm at tt 27, sf -40 C; half_select at tt 27, sf -40 C; write_trip at tt 27, fs 125 C; read_access at tt 27, ss -40 C; transfer at tt 27, sf -40 C.

Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). Wall time 569 s, 0.28 point-samples per second on 6 workers.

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
| cell8t | write_trip | fs | 125 | 40 | 273.6 mV | 20.54 mV | 232.9 mV | 312.2 mV | 232.9 mV (25) | 212 mV | >= 192 mV (192 mV) | 0 |
| cell8t | write_trip | tt | 27 | 40 | 378.9 mV | 21.04 mV | 337.8 mV | 417.8 mV | 337.8 mV (25) | 315.8 mV | >= 192 mV (192 mV) | 0 |
| cell8t | write_trip_q0to1 | fs | 125 | 40 | 283.4 mV | 21 mV | 238.9 mV | 324.1 mV | 238.9 mV (33) | 220.3 mV | - | 0 |
| cell8t | write_trip_q0to1 | tt | 27 | 40 | 388.4 mV | 21.3 mV | 343.7 mV | 429.1 mV | 343.7 mV (33) | 324.5 mV | - | 0 |
| cell8t | write_trip_q1to0 | fs | 125 | 40 | 281.9 mV | 23.36 mV | 232.9 mV | 334.9 mV | 232.9 mV (25) | 211.9 mV | - | 0 |
| cell8t | write_trip_q1to0 | tt | 27 | 40 | 386.9 mV | 23.37 mV | 337.8 mV | 440.5 mV | 337.8 mV (25) | 316.8 mV | - | 0 |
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
| row8 | transfer_time | sf | -40 | 40 | 1.864 ns | 0.1138 ns | 1.615 ns | 2.093 ns | 2.093 ns (1) | 2.205 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time | tt | 27 | 40 | 0.9114 ns | 0.03253 ns | 0.8477 ns | 0.9925 ns | 0.9925 ns (6) | 1.009 ns | <= 7.96 ns (7.96 ns) | 0 |
| row8 | transfer_time_a2b | sf | -40 | 40 | 1.838 ns | 0.1304 ns | 1.606 ns | 2.093 ns | 1.606 ns (28) | 1.447 ns | - | 0 |
| row8 | transfer_time_a2b | tt | 27 | 40 | 0.9005 ns | 0.03472 ns | 0.8308 ns | 0.9925 ns | 0.8308 ns (28) | 0.7964 ns | - | 0 |
| row8 | transfer_time_b2a | sf | -40 | 40 | 1.769 ns | 0.09042 ns | 1.547 ns | 1.958 ns | 1.547 ns (2) | 1.498 ns | - | 0 |
| row8 | transfer_time_b2a | tt | 27 | 40 | 0.8845 ns | 0.03163 ns | 0.8276 ns | 0.9725 ns | 0.8276 ns (13) | 0.7896 ns | - | 0 |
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
| twin_a | write_trip | fs | 125 | 40 | 273 mV | 20.56 mV | 232.9 mV | 312.1 mV | 232.9 mV (25) | 211.3 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip | tt | 27 | 40 | 378 mV | 20.97 mV | 337.4 mV | 417.3 mV | 337.4 mV (25) | 315.1 mV | >= 192 mV (192 mV) | 0 |
| twin_a | write_trip_q0to1 | fs | 125 | 40 | 282.9 mV | 21.15 mV | 237.9 mV | 324.1 mV | 237.9 mV (33) | 219.4 mV | - | 0 |
| twin_a | write_trip_q0to1 | tt | 27 | 40 | 387.7 mV | 21.2 mV | 343.6 mV | 429 mV | 343.6 mV (33) | 324.1 mV | - | 0 |
| twin_a | write_trip_q1to0 | fs | 125 | 40 | 281.2 mV | 23.29 mV | 232.9 mV | 333.3 mV | 232.9 mV (25) | 211.3 mV | - | 0 |
| twin_a | write_trip_q1to0 | tt | 27 | 40 | 385.8 mV | 23.41 mV | 337.4 mV | 440 mV | 337.4 mV (25) | 315.6 mV | - | 0 |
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
| twin_b | write_trip | fs | 125 | 40 | 272.7 mV | 23.03 mV | 222.2 mV | 324.2 mV | 222.2 mV (25) | 203.6 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip | tt | 27 | 40 | 377.6 mV | 23.67 mV | 324.4 mV | 433 mV | 324.4 mV (25) | 306.6 mV | >= 192 mV (192 mV) | 0 |
| twin_b | write_trip_q0to1 | fs | 125 | 40 | 279.2 mV | 23.76 mV | 224.5 mV | 324.2 mV | 224.5 mV (13) | 207.9 mV | - | 0 |
| twin_b | write_trip_q0to1 | tt | 27 | 40 | 384.4 mV | 24.43 mV | 329.3 mV | 433 mV | 329.3 mV (13) | 311.1 mV | - | 0 |
| twin_b | write_trip_q1to0 | fs | 125 | 40 | 285.7 mV | 22.69 mV | 222.2 mV | 346.9 mV | 222.2 mV (25) | 217.6 mV | - | 0 |
| twin_b | write_trip_q1to0 | tt | 27 | 40 | 390 mV | 23.58 mV | 324.4 mV | 456 mV | 324.4 mV (25) | 319.2 mV | - | 0 |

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
