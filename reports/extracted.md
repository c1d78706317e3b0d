# Extracted cells against schematic (2546 s)

The cells come from the layout step's C (+coupling) extraction (build/layout/extracted.json). The
periphery and the word/bit/transfer lines of the transient benches stay as in the schematic benches (the
wire RC model of latchmargin/wires.py) until the block itself is extracted.

| block | figure | corner | temp | schematic | extracted | change | limit (brief) | extracted result |
|---|---|---|---|---|---|---|---|---|
| cell8t | cell_leakage | fs | 125 | 1594 pA | 1645 pA | +3.2% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | sf | -40 | 11.08 pA | 11.02 pA | -0.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | -40 | 11.08 pA | 11.02 pA | -0.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | 125 | 125 pA | 175.4 pA | +40.4% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | tt | 27 | 11.81 pA | 11.75 pA | -0.5% | <= 100 pA (100 pA) | PASS |
| cell8t | half_select_snm | fs | 125 | 376.8 mV | 376.8 mV | -0.0% | - | info |
| cell8t | half_select_snm | sf | -40 | 305.9 mV | 305.9 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | -40 | 376.4 mV | 376.4 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | 125 | 347.9 mV | 347.9 mV | +0.0% | - | info |
| cell8t | half_select_snm | tt | 27 | 344.2 mV | 344.2 mV | +0.0% | - | info |
| cell8t | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | sf | -40 | 300 mV | 205 mV | -31.7% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | -40 | 260 mV | 175 mV | -32.7% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | 125 | 150 mV | 155 mV | +3.3% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | tt | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | write_trip | fs | 125 | 562.1 mV | 561.5 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | sf | -40 | 815 mV | 815.5 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | -40 | 673.3 mV | 672.9 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | 125 | 637.4 mV | 637.4 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | tt | 27 | 696.2 mV | 696.8 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| col16 | read_access | fs | 125 | 0.2342 ns | 0.3742 ns | +59.7% | <= 2 ns (2 ns) | info |
| col16 | read_access | sf | -40 | 0.2137 ns | 0.3403 ns | +59.3% | <= 2 ns (2 ns) | info |
| col16 | read_access | ss | -40 | 0.2502 ns | 0.4081 ns | +63.1% | <= 2 ns (2 ns) | info |
| col16 | read_access | ss | 125 | 0.2677 ns | 0.4323 ns | +61.5% | <= 2 ns (2 ns) | PASS |
| col16 | read_access | tt | 27 | 0.218 ns | 0.3499 ns | +60.5% | <= 2 ns (2 ns) | info |
| col16w | write_time | fs | 125 | 0.1803 ns | 0.2569 ns | +42.5% | - | info |
| col16w | write_time | sf | -40 | 0.1455 ns | 0.2048 ns | +40.7% | - | info |
| col16w | write_time | ss | -40 | 0.1707 ns | 0.2424 ns | +42.0% | - | info |
| col16w | write_time | ss | 125 | 0.1937 ns | 0.276 ns | +42.5% | - | info |
| col16w | write_time | tt | 27 | 0.1533 ns | 0.2177 ns | +42.1% | - | info |
| row8 | transfer_time | fs | 125 | 0.3552 ns | 0.5129 ns | +44.4% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | sf | -40 | 0.3201 ns | 0.4716 ns | +47.3% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | ss | -40 | 0.356 ns | 0.5288 ns | +48.5% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | ss | 125 | 0.3923 ns | 0.5709 ns | +45.5% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | tt | 27 | 0.3164 ns | 0.4618 ns | +46.0% | <= 2 ns (2 ns) | info |
| twin_a | half_select_snm | fs | 125 | 376.8 mV | 376.8 mV | -0.0% | - | info |
| twin_a | half_select_snm | sf | -40 | 305.9 mV | 305.9 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | -40 | 376.4 mV | 376.4 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | 125 | 347.9 mV | 347.9 mV | -0.0% | - | info |
| twin_a | half_select_snm | tt | 27 | 344.2 mV | 344.2 mV | +0.0% | - | info |
| twin_a | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | sf | -40 | 340 mV | 240 mV | -29.4% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | -40 | 270 mV | 185 mV | -31.5% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | 125 | 150 mV | 135 mV | -10.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | tt | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | write_trip | fs | 125 | 561.9 mV | 561.5 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | sf | -40 | 814.4 mV | 814.9 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | -40 | 672.8 mV | 673.3 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | 125 | 637.4 mV | 637.4 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | tt | 27 | 696.5 mV | 694.6 mV | -0.3% | >= 300 mV (300 mV) | PASS |
| twin_b | half_select_snm | fs | 125 | 376.8 mV | 376.8 mV | -0.0% | - | info |
| twin_b | half_select_snm | sf | -40 | 305.9 mV | 305.9 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | -40 | 376.4 mV | 376.4 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | 125 | 347.9 mV | 347.9 mV | -0.0% | - | info |
| twin_b | half_select_snm | tt | 27 | 344.2 mV | 344.2 mV | +0.0% | - | info |
| twin_b | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | sf | -40 | 340 mV | 240 mV | -29.4% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | -40 | 270 mV | 185 mV | -31.5% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | 125 | 150 mV | 135 mV | -10.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | tt | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | write_trip | fs | 125 | 561.5 mV | 561.9 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | sf | -40 | 814.9 mV | 813.8 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | -40 | 672.8 mV | 672.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | 125 | 637.4 mV | 637.4 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | tt | 27 | 696.8 mV | 696.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_cell | cell_leakage | fs | 125 | 3220 pA | 3384 pA | +5.1% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | sf | -40 | 34.03 pA | 33.83 pA | -0.6% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | -40 | 33.37 pA | 33.17 pA | -0.6% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | 125 | 283.4 pA | 447.6 pA | +57.9% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | tt | 27 | 36.19 pA | 36 pA | -0.5% | <= 100 pA (100 pA) | PASS |
