# Extracted cells against schematic (1090 s)

The cells come from the layout step's C (+coupling) extraction (build/layout/extracted.json). The
periphery and the word/bit/transfer lines of the transient benches stay as in the schematic benches (the
wire RC model of latchmargin/wires.py) until the block itself is extracted.

| block | figure | corner | temp | schematic | extracted | change | limit (brief) | extracted result |
|---|---|---|---|---|---|---|---|---|
| cell8t | cell_leakage | fs | 125 | 1598 pA | 1652 pA | +3.4% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | sf | -40 | 11.08 pA | 11.02 pA | -0.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | -40 | 11.08 pA | 11.02 pA | -0.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | 125 | 124 pA | 178.1 pA | +43.6% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | tt | 27 | 11.88 pA | 11.82 pA | -0.5% | <= 100 pA (100 pA) | PASS |
| cell8t | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| cell8t | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| cell8t | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| cell8t | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | sf | -40 | 300 mV | 205 mV | -31.7% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | -40 | 260 mV | 175 mV | -32.7% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | 125 | 150 mV | 155 mV | +3.3% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | tt | 27 | 70 mV | 65 mV | -7.1% | <= 600 mV (600 mV) | PASS |
| cell8t | write_trip | fs | 125 | 662.9 mV | 662.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | sf | -40 | 864 mV | 863.5 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | -40 | 739.5 mV | 738 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | 125 | 725.2 mV | 725.5 mV | +0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | tt | 27 | 769 mV | 768.9 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| col16 | read_access | fs | 125 | 0.2342 ns | 0.3742 ns | +59.7% | <= 2 ns (2 ns) | info |
| col16 | read_access | sf | -40 | 0.2137 ns | 0.3403 ns | +59.3% | <= 2 ns (2 ns) | info |
| col16 | read_access | ss | -40 | 0.2502 ns | 0.4081 ns | +63.1% | <= 2 ns (2 ns) | info |
| col16 | read_access | ss | 125 | 0.2677 ns | 0.4323 ns | +61.5% | <= 2 ns (2 ns) | PASS |
| col16 | read_access | tt | 27 | 0.218 ns | 0.3499 ns | +60.5% | <= 2 ns (2 ns) | info |
| col16w | write_time | fs | 125 | 0.1728 ns | 0.2344 ns | +35.7% | - | info |
| col16w | write_time | sf | -40 | 0.1485 ns | 0.1977 ns | +33.2% | - | info |
| col16w | write_time | ss | -40 | 0.1709 ns | 0.23 ns | +34.6% | - | info |
| col16w | write_time | ss | 125 | 0.1884 ns | 0.2565 ns | +36.1% | - | info |
| col16w | write_time | tt | 27 | 0.1521 ns | 0.206 ns | +35.4% | - | info |
| row8 | transfer_time | fs | 125 | 0.3589 ns | 0.5161 ns | +43.8% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | sf | -40 | 0.3226 ns | 0.474 ns | +46.9% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | ss | -40 | 0.3597 ns | 0.5318 ns | +47.9% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | ss | 125 | 0.3951 ns | 0.5741 ns | +45.3% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | tt | 27 | 0.3194 ns | 0.4647 ns | +45.5% | <= 2 ns (2 ns) | info |
| twin_a | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | -0.0% | - | info |
| twin_a | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | -0.0% | - | info |
| twin_a | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin_a | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | sf | -40 | 340 mV | 240 mV | -29.4% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | -40 | 270 mV | 185 mV | -31.5% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | 125 | 150 mV | 135 mV | -10.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | tt | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | write_trip | fs | 125 | 662.6 mV | 662.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | sf | -40 | 863.7 mV | 863.4 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | -40 | 738.9 mV | 737.4 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | 125 | 725.5 mV | 723.8 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | tt | 27 | 768.9 mV | 768.3 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_b | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | -0.0% | - | info |
| twin_b | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | -0.0% | - | info |
| twin_b | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin_b | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | sf | -40 | 340 mV | 240 mV | -29.4% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | -40 | 270 mV | 185 mV | -31.5% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | 125 | 150 mV | 135 mV | -10.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | tt | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | write_trip | fs | 125 | 662.6 mV | 662.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | sf | -40 | 864 mV | 863.4 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | -40 | 738.9 mV | 737.4 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | 125 | 725.5 mV | 723.8 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | tt | 27 | 768.7 mV | 768.7 mV | +0.0% | >= 300 mV (300 mV) | PASS |
| twin_cell | cell_leakage | fs | 125 | 3227 pA | 3399 pA | +5.3% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | sf | -40 | 34.03 pA | 33.83 pA | -0.6% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | -40 | 33.37 pA | 33.17 pA | -0.6% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | 125 | 281.5 pA | 453 pA | +60.9% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | tt | 27 | 36.33 pA | 36.14 pA | -0.5% | <= 100 pA (100 pA) | PASS |
