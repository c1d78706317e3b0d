# Extracted cells against schematic (1112 s)

The cells come from the layout step's C (+coupling) extraction (build/layout/extracted.json). Every DC bench
(hold, half-select, write trip, N-curve, retention, leakage) runs on the 8T at all 15 corners; every DC row
of the twin cell's two halves (hold, half-select, write trip, retention; leakage of the whole twin), the
halves while the other is copied into or written, and the copy itself (a row of eight extracted twins, both
directions, both data values: the transfer bench) at all 15 corners too; the six-device twin's halves
(twin6_cell, the cell the block layout is still drawn on) and the read and write transient benches at the
five points below. The periphery and the word/bit lines of the transient benches stay as in the schematic
benches (the wire RC model of latchmargin/wires.py, read from the cells' layout views) until the block
itself is extracted.

| block | figure | corner | temp | schematic | extracted | change | limit (brief) | extracted result |
|---|---|---|---|---|---|---|---|---|
| cell8t | cell_leakage | ff | -40 | 0.22 pA | 0.22 pA | -0.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ff | 125 | 1560 pA | 1583 pA | +1.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ff | 27 | 6.172 pA | 6.174 pA | +0.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | fs | -40 | 0.2145 pA | 0.2145 pA | -0.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | fs | 125 | 1622 pA | 1645 pA | +1.4% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | fs | 27 | 3.381 pA | 3.383 pA | +0.1% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | sf | -40 | 0.227 pA | 0.227 pA | -0.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | sf | 125 | 463.5 pA | 486.5 pA | +5.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | sf | 27 | 3.72 pA | 3.722 pA | +0.1% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | -40 | 0.2293 pA | 0.2293 pA | -0.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | 125 | 148.4 pA | 171.4 pA | +15.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | ss | 27 | 0.38 pA | 0.3821 pA | +0.6% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | tt | -40 | 0.2143 pA | 0.2143 pA | +0.0% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | tt | 125 | 418.8 pA | 441.8 pA | +5.5% | <= 100 pA (100 pA) | info |
| cell8t | cell_leakage | tt | 27 | 1.031 pA | 1.034 pA | +0.2% | <= 100 pA (100 pA) | PASS |
| cell8t | half_select_snm | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| cell8t | half_select_snm | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| cell8t | half_select_snm | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| cell8t | half_select_snm | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| cell8t | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| cell8t | half_select_snm | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| cell8t | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| cell8t | half_select_snm | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| cell8t | half_select_snm | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| cell8t | half_select_snm | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| cell8t | half_select_snm | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| cell8t | half_select_snm | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| cell8t | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| cell8t | half_select_snm_q0 | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| cell8t | half_select_snm_q1 | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| cell8t | hold_snm | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ff | 125 | 670.8 mV | 670.8 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | tt | 125 | 690.7 mV | 690.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| cell8t | hold_snm_q0 | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | ff | 125 | 670.8 mV | 670.8 mV | -0.0% | - | info |
| cell8t | hold_snm_q0 | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | ss | -40 | 736 mV | 736 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | - | info |
| cell8t | hold_snm_q0 | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | tt | 125 | 690.7 mV | 690.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q0 | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | ff | 125 | 670.8 mV | 670.8 mV | -0.0% | - | info |
| cell8t | hold_snm_q1 | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | ss | -40 | 736 mV | 736 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | ss | 125 | 708.3 mV | 708.3 mV | -0.0% | - | info |
| cell8t | hold_snm_q1 | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | tt | 125 | 690.7 mV | 690.7 mV | +0.0% | - | info |
| cell8t | hold_snm_q1 | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | - | info |
| cell8t | leak_q0 | ff | -40 | 0.2136 pA | 0.2136 pA | +0.0% | - | info |
| cell8t | leak_q0 | ff | 125 | 1444 pA | 1467 pA | +1.6% | - | info |
| cell8t | leak_q0 | ff | 27 | 4.827 pA | 4.829 pA | +0.0% | - | info |
| cell8t | leak_q0 | fs | -40 | 0.2145 pA | 0.2145 pA | -0.0% | - | info |
| cell8t | leak_q0 | fs | 125 | 1619 pA | 1642 pA | +1.4% | - | info |
| cell8t | leak_q0 | fs | 27 | 3.352 pA | 3.354 pA | +0.1% | - | info |
| cell8t | leak_q0 | sf | -40 | 0.2227 pA | 0.2227 pA | -0.0% | - | info |
| cell8t | leak_q0 | sf | 125 | 359.9 pA | 382.8 pA | +6.4% | - | info |
| cell8t | leak_q0 | sf | 27 | 2.659 pA | 2.661 pA | +0.1% | - | info |
| cell8t | leak_q0 | ss | -40 | 0.2293 pA | 0.2293 pA | -0.0% | - | info |
| cell8t | leak_q0 | ss | 125 | 144.1 pA | 167.1 pA | +15.9% | - | info |
| cell8t | leak_q0 | ss | 27 | 0.3498 pA | 0.3519 pA | +0.6% | - | info |
| cell8t | leak_q0 | tt | -40 | 0.2139 pA | 0.2139 pA | +0.0% | - | info |
| cell8t | leak_q0 | tt | 125 | 396 pA | 419 pA | +5.8% | - | info |
| cell8t | leak_q0 | tt | 27 | 0.8527 pA | 0.8549 pA | +0.3% | - | info |
| cell8t | leak_q1 | ff | -40 | 0.22 pA | 0.22 pA | -0.0% | - | info |
| cell8t | leak_q1 | ff | 125 | 1560 pA | 1583 pA | +1.5% | - | info |
| cell8t | leak_q1 | ff | 27 | 6.172 pA | 6.174 pA | +0.0% | - | info |
| cell8t | leak_q1 | fs | -40 | 0.2145 pA | 0.2145 pA | -0.0% | - | info |
| cell8t | leak_q1 | fs | 125 | 1622 pA | 1645 pA | +1.4% | - | info |
| cell8t | leak_q1 | fs | 27 | 3.381 pA | 3.383 pA | +0.1% | - | info |
| cell8t | leak_q1 | sf | -40 | 0.227 pA | 0.227 pA | -0.0% | - | info |
| cell8t | leak_q1 | sf | 125 | 463.5 pA | 486.5 pA | +5.0% | - | info |
| cell8t | leak_q1 | sf | 27 | 3.72 pA | 3.722 pA | +0.1% | - | info |
| cell8t | leak_q1 | ss | -40 | 0.2293 pA | 0.2293 pA | -0.0% | - | info |
| cell8t | leak_q1 | ss | 125 | 148.4 pA | 171.4 pA | +15.5% | - | info |
| cell8t | leak_q1 | ss | 27 | 0.38 pA | 0.3821 pA | +0.6% | - | info |
| cell8t | leak_q1 | tt | -40 | 0.2143 pA | 0.2143 pA | +0.0% | - | info |
| cell8t | leak_q1 | tt | 125 | 418.8 pA | 441.8 pA | +5.5% | - | info |
| cell8t | leak_q1 | tt | 27 | 1.031 pA | 1.034 pA | +0.2% | - | info |
| cell8t | leak_vdd | ff | -40 | 0.2009 pA | 0.2009 pA | -0.0% | - | info |
| cell8t | leak_vdd | ff | 125 | 1268 pA | 1268 pA | +0.0% | - | info |
| cell8t | leak_vdd | ff | 27 | 3.276 pA | 3.276 pA | +0.0% | - | info |
| cell8t | leak_vdd | fs | -40 | 0.209 pA | 0.209 pA | -0.0% | - | info |
| cell8t | leak_vdd | fs | 125 | 1592 pA | 1592 pA | +0.0% | - | info |
| cell8t | leak_vdd | fs | 27 | 3.309 pA | 3.309 pA | +0.0% | - | info |
| cell8t | leak_vdd | sf | -40 | 0.2122 pA | 0.2122 pA | -0.0% | - | info |
| cell8t | leak_vdd | sf | 125 | 194.1 pA | 194.1 pA | +0.0% | - | info |
| cell8t | leak_vdd | sf | 27 | 1.388 pA | 1.388 pA | +0.0% | - | info |
| cell8t | leak_vdd | ss | -40 | 0.2238 pA | 0.2238 pA | -0.0% | - | info |
| cell8t | leak_vdd | ss | 125 | 116.4 pA | 116.4 pA | +0.0% | - | info |
| cell8t | leak_vdd | ss | 27 | 0.3053 pA | 0.3053 pA | +0.0% | - | info |
| cell8t | leak_vdd | tt | -40 | 0.2079 pA | 0.2079 pA | +0.0% | - | info |
| cell8t | leak_vdd | tt | 125 | 338.9 pA | 338.9 pA | +0.0% | - | info |
| cell8t | leak_vdd | tt | 27 | 0.634 pA | 0.634 pA | +0.0% | - | info |
| cell8t | ncurve_crossings | ff | -40 | 5 count | 5 count | +0.0% | - | info |
| cell8t | ncurve_crossings | ff | 125 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | ff | 27 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | fs | -40 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | fs | 125 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | fs | 27 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | sf | -40 | 5 count | 5 count | +0.0% | - | info |
| cell8t | ncurve_crossings | sf | 125 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | sf | 27 | 5 count | 5 count | +0.0% | - | info |
| cell8t | ncurve_crossings | ss | -40 | 5 count | 5 count | +0.0% | - | info |
| cell8t | ncurve_crossings | ss | 125 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | ss | 27 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | tt | -40 | 5 count | 5 count | +0.0% | - | info |
| cell8t | ncurve_crossings | tt | 125 | 3 count | 3 count | +0.0% | - | info |
| cell8t | ncurve_crossings | tt | 27 | 3 count | 3 count | +0.0% | - | info |
| cell8t | retention_voltage | ff | -40 | 75 mV | 75 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ff | 125 | 160 mV | 160 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ff | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | fs | -40 | 115 mV | 115 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | fs | 27 | 195 mV | 195 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | sf | -40 | 205 mV | 205 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | sf | 125 | 85 mV | 85 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | sf | 27 | 135 mV | 135 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | -40 | 175 mV | 175 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | 125 | 150 mV | 150 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | ss | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | tt | -40 | 110 mV | 110 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | tt | 125 | 155 mV | 155 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | retention_voltage | tt | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| cell8t | sinm | ff | -40 | 3.018e+08 pA | 3.018e+08 pA | +0.0% | - | info |
| cell8t | sinm | ff | 125 | 2.118e+08 pA | 2.118e+08 pA | +0.0% | - | info |
| cell8t | sinm | ff | 27 | 2.593e+08 pA | 2.593e+08 pA | +0.0% | - | info |
| cell8t | sinm | fs | -40 | 3.145e+08 pA | 3.145e+08 pA | +0.0% | - | info |
| cell8t | sinm | fs | 125 | 2.171e+08 pA | 2.171e+08 pA | +0.0% | - | info |
| cell8t | sinm | fs | 27 | 2.682e+08 pA | 2.682e+08 pA | +0.0% | - | info |
| cell8t | sinm | sf | -40 | 2.594e+08 pA | 2.594e+08 pA | +0.0% | - | info |
| cell8t | sinm | sf | 125 | 1.727e+08 pA | 1.727e+08 pA | +0.0% | - | info |
| cell8t | sinm | sf | 27 | 2.194e+08 pA | 2.194e+08 pA | +0.0% | - | info |
| cell8t | sinm | ss | -40 | 2.805e+08 pA | 2.805e+08 pA | +0.0% | - | info |
| cell8t | sinm | ss | 125 | 1.871e+08 pA | 1.871e+08 pA | +0.0% | - | info |
| cell8t | sinm | ss | 27 | 2.365e+08 pA | 2.365e+08 pA | +0.0% | - | info |
| cell8t | sinm | tt | -40 | 2.96e+08 pA | 2.96e+08 pA | +0.0% | - | info |
| cell8t | sinm | tt | 125 | 2.004e+08 pA | 2.004e+08 pA | +0.0% | - | info |
| cell8t | sinm | tt | 27 | 2.509e+08 pA | 2.509e+08 pA | +0.0% | - | info |
| cell8t | svnm | ff | -40 | 473.5 mV | 473.5 mV | +0.0% | - | info |
| cell8t | svnm | ff | 125 | 539.6 mV | 539.6 mV | +0.0% | - | info |
| cell8t | svnm | ff | 27 | 550.9 mV | 550.9 mV | +0.0% | - | info |
| cell8t | svnm | fs | -40 | 594.9 mV | 594.9 mV | +0.0% | - | info |
| cell8t | svnm | fs | 125 | 586.1 mV | 586.1 mV | +0.0% | - | info |
| cell8t | svnm | fs | 27 | 588.6 mV | 588.6 mV | +0.0% | - | info |
| cell8t | svnm | sf | -40 | 381.5 mV | 381.5 mV | +0.0% | - | info |
| cell8t | svnm | sf | 125 | 516.7 mV | 516.7 mV | +0.0% | - | info |
| cell8t | svnm | sf | 27 | 395.9 mV | 395.9 mV | +0.0% | - | info |
| cell8t | svnm | ss | -40 | 517.2 mV | 517.2 mV | -0.0% | - | info |
| cell8t | svnm | ss | 125 | 547.7 mV | 547.7 mV | +0.0% | - | info |
| cell8t | svnm | ss | 27 | 557.9 mV | 557.9 mV | +0.0% | - | info |
| cell8t | svnm | tt | -40 | 498.4 mV | 498.4 mV | +0.0% | - | info |
| cell8t | svnm | tt | 125 | 544 mV | 544 mV | +0.0% | - | info |
| cell8t | svnm | tt | 27 | 554.8 mV | 554.8 mV | +0.0% | - | info |
| cell8t | write_trip | ff | -40 | 813.6 mV | 813.2 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ff | 125 | 785.2 mV | 786.7 mV | +0.2% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ff | 27 | 806.5 mV | 804.7 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | fs | -40 | 685.9 mV | 685.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | fs | 125 | 662.8 mV | 662.3 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | fs | 27 | 680.2 mV | 680.5 mV | +0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | sf | -40 | 865.8 mV | 863.5 mV | -0.3% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | sf | 125 | 847.9 mV | 847.3 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | sf | 27 | 860.7 mV | 860.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | -40 | 739.3 mV | 739.8 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | 125 | 725.5 mV | 725.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | ss | 27 | 736.6 mV | 736.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | tt | -40 | 774.1 mV | 773.8 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | tt | 125 | 754.4 mV | 754.3 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip | tt | 27 | 768.9 mV | 768.9 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| cell8t | write_trip_q0to1 | ff | -40 | 813.9 mV | 815.4 mV | +0.2% | - | info |
| cell8t | write_trip_q0to1 | ff | 125 | 785.2 mV | 786.7 mV | +0.2% | - | info |
| cell8t | write_trip_q0to1 | ff | 27 | 806.5 mV | 804.9 mV | -0.2% | - | info |
| cell8t | write_trip_q0to1 | fs | -40 | 687.7 mV | 685.9 mV | -0.3% | - | info |
| cell8t | write_trip_q0to1 | fs | 125 | 662.9 mV | 664.4 mV | +0.2% | - | info |
| cell8t | write_trip_q0to1 | fs | 27 | 680.2 mV | 680.5 mV | +0.0% | - | info |
| cell8t | write_trip_q0to1 | sf | -40 | 865.8 mV | 865.8 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | sf | 125 | 849.7 mV | 847.9 mV | -0.2% | - | info |
| cell8t | write_trip_q0to1 | sf | 27 | 860.7 mV | 860.7 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | ss | -40 | 739.8 mV | 739.8 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | ss | 125 | 725.5 mV | 725.5 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | ss | 27 | 738.1 mV | 738.1 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | tt | -40 | 774.3 mV | 774.1 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | tt | 125 | 754.4 mV | 754.4 mV | -0.0% | - | info |
| cell8t | write_trip_q0to1 | tt | 27 | 769.4 mV | 770.5 mV | +0.1% | - | info |
| cell8t | write_trip_q1to0 | ff | -40 | 813.6 mV | 813.2 mV | -0.1% | - | info |
| cell8t | write_trip_q1to0 | ff | 125 | 786.7 mV | 786.7 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | ff | 27 | 806.5 mV | 804.7 mV | -0.2% | - | info |
| cell8t | write_trip_q1to0 | fs | -40 | 685.9 mV | 685.6 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | fs | 125 | 662.8 mV | 662.3 mV | -0.1% | - | info |
| cell8t | write_trip_q1to0 | fs | 27 | 680.2 mV | 680.5 mV | +0.0% | - | info |
| cell8t | write_trip_q1to0 | sf | -40 | 865.8 mV | 863.5 mV | -0.3% | - | info |
| cell8t | write_trip_q1to0 | sf | 125 | 847.9 mV | 847.3 mV | -0.1% | - | info |
| cell8t | write_trip_q1to0 | sf | 27 | 860.7 mV | 860.5 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | ss | -40 | 739.3 mV | 739.8 mV | +0.1% | - | info |
| cell8t | write_trip_q1to0 | ss | 125 | 725.5 mV | 725.5 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | ss | 27 | 736.6 mV | 736.5 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | tt | -40 | 774.1 mV | 773.8 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | tt | 125 | 754.4 mV | 754.3 mV | -0.0% | - | info |
| cell8t | write_trip_q1to0 | tt | 27 | 768.9 mV | 768.9 mV | -0.0% | - | info |
| cell8t | wti | ff | -40 | 2.936e+07 pA | 2.936e+07 pA | +0.0% | - | info |
| cell8t | wti | ff | 125 | 4.183e+07 pA | 4.183e+07 pA | +0.0% | - | info |
| cell8t | wti | ff | 27 | 3.458e+07 pA | 3.458e+07 pA | +0.0% | - | info |
| cell8t | wti | fs | -40 | 3.335e+07 pA | 3.335e+07 pA | +0.0% | - | info |
| cell8t | wti | fs | 125 | 4.456e+07 pA | 4.456e+07 pA | +0.0% | - | info |
| cell8t | wti | fs | 27 | 3.781e+07 pA | 3.781e+07 pA | +0.0% | - | info |
| cell8t | wti | sf | -40 | 1.841e+07 pA | 1.841e+07 pA | +0.0% | - | info |
| cell8t | wti | sf | 125 | 2.988e+07 pA | 2.988e+07 pA | +0.0% | - | info |
| cell8t | wti | sf | 27 | 2.313e+07 pA | 2.313e+07 pA | +0.0% | - | info |
| cell8t | wti | ss | -40 | 2.209e+07 pA | 2.209e+07 pA | +0.0% | - | info |
| cell8t | wti | ss | 125 | 3.287e+07 pA | 3.287e+07 pA | +0.0% | - | info |
| cell8t | wti | ss | 27 | 2.632e+07 pA | 2.632e+07 pA | +0.0% | - | info |
| cell8t | wti | tt | -40 | 2.565e+07 pA | 2.565e+07 pA | +0.0% | - | info |
| cell8t | wti | tt | 125 | 3.734e+07 pA | 3.734e+07 pA | +0.0% | - | info |
| cell8t | wti | tt | 27 | 3.034e+07 pA | 3.034e+07 pA | +0.0% | - | info |
| cell8t | wtv | ff | -40 | 828 mV | 828 mV | +0.0% | - | info |
| cell8t | wtv | ff | 125 | 912.6 mV | 912.6 mV | +0.0% | - | info |
| cell8t | wtv | ff | 27 | 932 mV | 932 mV | +0.0% | - | info |
| cell8t | wtv | fs | -40 | 934.5 mV | 934.5 mV | +0.0% | - | info |
| cell8t | wtv | fs | 125 | 892.1 mV | 892.1 mV | -0.0% | - | info |
| cell8t | wtv | fs | 27 | 918.5 mV | 918.5 mV | +0.0% | - | info |
| cell8t | wtv | sf | -40 | 724.7 mV | 724.7 mV | +0.0% | - | info |
| cell8t | wtv | sf | 125 | 933.7 mV | 933.7 mV | +0.0% | - | info |
| cell8t | wtv | sf | 27 | 773.8 mV | 773.8 mV | +0.0% | - | info |
| cell8t | wtv | ss | -40 | 887.7 mV | 887.7 mV | +0.0% | - | info |
| cell8t | wtv | ss | 125 | 926.6 mV | 926.6 mV | +0.0% | - | info |
| cell8t | wtv | ss | 27 | 946.1 mV | 946.1 mV | +0.0% | - | info |
| cell8t | wtv | tt | -40 | 861.7 mV | 861.7 mV | +0.0% | - | info |
| cell8t | wtv | tt | 125 | 920.4 mV | 920.4 mV | +0.0% | - | info |
| cell8t | wtv | tt | 27 | 939.5 mV | 939.5 mV | +0.0% | - | info |
| col16 | read_access | fs | 125 | 0.3019 ns | 0.4131 ns | +36.8% | <= 2 ns (2 ns) | info |
| col16 | read_access | sf | -40 | 0.2705 ns | 0.3801 ns | +40.5% | <= 2 ns (2 ns) | info |
| col16 | read_access | ss | -40 | 0.3231 ns | 0.4541 ns | +40.5% | <= 2 ns (2 ns) | info |
| col16 | read_access | ss | 125 | 0.3444 ns | 0.4758 ns | +38.1% | <= 2 ns (2 ns) | PASS |
| col16 | read_access | tt | 27 | 0.2781 ns | 0.3873 ns | +39.3% | <= 2 ns (2 ns) | info |
| col16w | write_time | fs | 125 | 0.2128 ns | 0.2599 ns | +22.1% | - | info |
| col16w | write_time | sf | -40 | 0.1771 ns | 0.2221 ns | +25.4% | - | info |
| col16w | write_time | ss | -40 | 0.211 ns | 0.2627 ns | +24.5% | - | info |
| col16w | write_time | ss | 125 | 0.2338 ns | 0.2865 ns | +22.5% | - | info |
| col16w | write_time | tt | 27 | 0.1862 ns | 0.2301 ns | +23.6% | - | info |
| row8 | source_margin | ff | -40 | 1472 mV | 1531 mV | +4.0% | - | info |
| row8 | source_margin | ff | 125 | 1405 mV | 1452 mV | +3.3% | - | info |
| row8 | source_margin | ff | 27 | 1442 mV | 1494 mV | +3.6% | - | info |
| row8 | source_margin | fs | -40 | 1533 mV | 1573 mV | +2.6% | - | info |
| row8 | source_margin | fs | 125 | 1476 mV | 1500 mV | +1.6% | - | info |
| row8 | source_margin | fs | 27 | 1509 mV | 1546 mV | +2.5% | - | info |
| row8 | source_margin | sf | -40 | 1485 mV | 1534 mV | +3.3% | - | info |
| row8 | source_margin | sf | 125 | 1396 mV | 1442 mV | +3.2% | - | info |
| row8 | source_margin | sf | 27 | 1442 mV | 1491 mV | +3.4% | - | info |
| row8 | source_margin | ss | -40 | 1530 mV | 1577 mV | +3.0% | - | info |
| row8 | source_margin | ss | 125 | 1472 mV | 1520 mV | +3.3% | - | info |
| row8 | source_margin | ss | 27 | 1504 mV | 1554 mV | +3.3% | - | info |
| row8 | source_margin | tt | -40 | 1498 mV | 1564 mV | +4.4% | - | info |
| row8 | source_margin | tt | 125 | 1433 mV | 1482 mV | +3.5% | - | info |
| row8 | source_margin | tt | 27 | 1469 mV | 1528 mV | +4.0% | - | info |
| row8 | transfer_time | ff | -40 | 0.779 ns | 0.8369 ns | +7.4% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | ff | 125 | 0.8632 ns | 0.9205 ns | +6.6% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | ff | 27 | 0.8148 ns | 0.8698 ns | +6.7% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | fs | -40 | 0.8909 ns | 0.9696 ns | +8.8% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | fs | 125 | 1.016 ns | 1.104 ns | +8.7% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | fs | 27 | 0.9459 ns | 1.026 ns | +8.5% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | sf | -40 | 0.9345 ns | 1.004 ns | +7.4% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | sf | 125 | 0.9893 ns | 1.05 ns | +6.1% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | sf | 27 | 0.9561 ns | 1.018 ns | +6.4% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | ss | -40 | 1.064 ns | 1.15 ns | +8.1% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | ss | 125 | 1.161 ns | 1.251 ns | +7.7% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | ss | 27 | 1.105 ns | 1.19 ns | +7.7% | <= 2 ns (2 ns) | PASS |
| row8 | transfer_time | tt | -40 | 0.9009 ns | 0.9727 ns | +8.0% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | tt | 125 | 0.9946 ns | 1.065 ns | +7.0% | <= 2 ns (2 ns) | info |
| row8 | transfer_time | tt | 27 | 0.9406 ns | 1.009 ns | +7.3% | <= 2 ns (2 ns) | info |
| row8 | transfer_time_a2b | ff | -40 | 0.7773 ns | 0.8179 ns | +5.2% | - | info |
| row8 | transfer_time_a2b | ff | 125 | 0.8617 ns | 0.9017 ns | +4.6% | - | info |
| row8 | transfer_time_a2b | ff | 27 | 0.8133 ns | 0.8516 ns | +4.7% | - | info |
| row8 | transfer_time_a2b | fs | -40 | 0.8885 ns | 0.9454 ns | +6.4% | - | info |
| row8 | transfer_time_a2b | fs | 125 | 1.013 ns | 1.074 ns | +6.0% | - | info |
| row8 | transfer_time_a2b | fs | 27 | 0.9434 ns | 0.999 ns | +5.9% | - | info |
| row8 | transfer_time_a2b | sf | -40 | 0.932 ns | 0.9815 ns | +5.3% | - | info |
| row8 | transfer_time_a2b | sf | 125 | 0.9881 ns | 1.031 ns | +4.3% | - | info |
| row8 | transfer_time_a2b | sf | 27 | 0.9543 ns | 0.9981 ns | +4.6% | - | info |
| row8 | transfer_time_a2b | ss | -40 | 1.06 ns | 1.124 ns | +6.1% | - | info |
| row8 | transfer_time_a2b | ss | 125 | 1.158 ns | 1.219 ns | +5.2% | - | info |
| row8 | transfer_time_a2b | ss | 27 | 1.101 ns | 1.162 ns | +5.5% | - | info |
| row8 | transfer_time_a2b | tt | -40 | 0.898 ns | 0.9494 ns | +5.7% | - | info |
| row8 | transfer_time_a2b | tt | 125 | 0.9925 ns | 1.04 ns | +4.8% | - | info |
| row8 | transfer_time_a2b | tt | 27 | 0.9383 ns | 0.9857 ns | +5.0% | - | info |
| row8 | transfer_time_b2a | ff | -40 | 0.779 ns | 0.8369 ns | +7.4% | - | info |
| row8 | transfer_time_b2a | ff | 125 | 0.8632 ns | 0.9205 ns | +6.6% | - | info |
| row8 | transfer_time_b2a | ff | 27 | 0.8148 ns | 0.8698 ns | +6.7% | - | info |
| row8 | transfer_time_b2a | fs | -40 | 0.8909 ns | 0.9696 ns | +8.8% | - | info |
| row8 | transfer_time_b2a | fs | 125 | 1.016 ns | 1.104 ns | +8.7% | - | info |
| row8 | transfer_time_b2a | fs | 27 | 0.9459 ns | 1.026 ns | +8.5% | - | info |
| row8 | transfer_time_b2a | sf | -40 | 0.9345 ns | 1.004 ns | +7.4% | - | info |
| row8 | transfer_time_b2a | sf | 125 | 0.9893 ns | 1.05 ns | +6.1% | - | info |
| row8 | transfer_time_b2a | sf | 27 | 0.9561 ns | 1.018 ns | +6.4% | - | info |
| row8 | transfer_time_b2a | ss | -40 | 1.064 ns | 1.15 ns | +8.1% | - | info |
| row8 | transfer_time_b2a | ss | 125 | 1.161 ns | 1.251 ns | +7.7% | - | info |
| row8 | transfer_time_b2a | ss | 27 | 1.105 ns | 1.19 ns | +7.7% | - | info |
| row8 | transfer_time_b2a | tt | -40 | 0.9009 ns | 0.9727 ns | +8.0% | - | info |
| row8 | transfer_time_b2a | tt | 125 | 0.9946 ns | 1.065 ns | +7.0% | - | info |
| row8 | transfer_time_b2a | tt | 27 | 0.9406 ns | 1.009 ns | +7.3% | - | info |
| twin6_a | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| twin6_a | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin6_a | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin6_a | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| twin6_a | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin6_a | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_a | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_a | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_a | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_a | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_a | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_a | retention_voltage | sf | -40 | 240 mV | 240 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_a | retention_voltage | ss | -40 | 185 mV | 185 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_a | retention_voltage | ss | 125 | 135 mV | 135 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_a | retention_voltage | tt | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_a | write_trip | fs | 125 | 662.6 mV | 662.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin6_a | write_trip | sf | -40 | 863.4 mV | 863.4 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin6_a | write_trip | ss | -40 | 739.2 mV | 737.4 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin6_a | write_trip | ss | 125 | 725.5 mV | 723.8 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin6_a | write_trip | tt | 27 | 768.7 mV | 768.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin6_b | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| twin6_b | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin6_b | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin6_b | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| twin6_b | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin6_b | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_b | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_b | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_b | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_b | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin6_b | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_b | retention_voltage | sf | -40 | 240 mV | 240 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_b | retention_voltage | ss | -40 | 185 mV | 185 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_b | retention_voltage | ss | 125 | 135 mV | 135 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_b | retention_voltage | tt | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin6_b | write_trip | fs | 125 | 661.6 mV | 662.3 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| twin6_b | write_trip | sf | -40 | 864 mV | 863.3 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin6_b | write_trip | ss | -40 | 739.2 mV | 737.4 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin6_b | write_trip | ss | 125 | 725.5 mV | 723.8 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin6_b | write_trip | tt | 27 | 768.7 mV | 768.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin6_cell | cell_leakage | fs | 125 | 3365 pA | 3365 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin6_cell | cell_leakage | sf | -40 | 0.4764 pA | 0.4764 pA | -0.0% | <= 100 pA (100 pA) | info |
| twin6_cell | cell_leakage | ss | -40 | 0.4708 pA | 0.4708 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin6_cell | cell_leakage | ss | 125 | 419.2 pA | 419.2 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin6_cell | cell_leakage | tt | 27 | 2.492 pA | 2.492 pA | +0.0% | <= 100 pA (100 pA) | PASS |
| twin_a | half_select_snm | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| twin_a | half_select_snm | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| twin_a | half_select_snm | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| twin_a | half_select_snm | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| twin_a | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | -0.0% | - | info |
| twin_a | half_select_snm | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| twin_a | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin_a | half_select_snm | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| twin_a | half_select_snm | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| twin_a | half_select_snm | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| twin_a | half_select_snm | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| twin_a | half_select_snm | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| twin_a | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin_a | hold_snm | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ff | 125 | 670.8 mV | 670.8 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | tt | 125 | 690.7 mV | 690.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a | retention_voltage | ff | -40 | 85 mV | 85 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ff | 125 | 160 mV | 160 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ff | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | fs | -40 | 105 mV | 105 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | fs | 27 | 195 mV | 195 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | sf | -40 | 210 mV | 210 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | sf | 125 | 85 mV | 85 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | sf | 27 | 135 mV | 135 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | -40 | 180 mV | 180 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | 125 | 150 mV | 150 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | ss | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | tt | -40 | 115 mV | 115 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | tt | 125 | 155 mV | 155 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | retention_voltage | tt | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_a | write_trip | ff | -40 | 813.9 mV | 813.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ff | 125 | 785.2 mV | 785 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ff | 27 | 804.9 mV | 804.4 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | fs | -40 | 685.6 mV | 685.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | fs | 125 | 662.8 mV | 662.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | fs | 27 | 680.5 mV | 680.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | sf | -40 | 863.4 mV | 864 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | sf | 125 | 847.9 mV | 847.9 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | sf | 27 | 862.2 mV | 860.2 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | -40 | 739.2 mV | 738.3 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | 125 | 725.5 mV | 725.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | ss | 27 | 736.5 mV | 736 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | tt | -40 | 773.5 mV | 773.6 mV | +0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | tt | 125 | 754.4 mV | 754.3 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_a | write_trip | tt | 27 | 770.5 mV | 768 mV | -0.3% | >= 300 mV (300 mV) | PASS |
| twin_a_bwrite | half_select_snm | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| twin_a_bwrite | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin_a_bwrite | hold_snm | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | ff | 125 | 670.8 mV | 670.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | tt | 125 | 690.7 mV | 690.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_bwrite | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_a_copy | copy_half_select_snm | ff | -40 | 210.5 mV | 210.5 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | ff | 125 | 185.1 mV | 185.1 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | ff | 27 | 198.3 mV | 198.3 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | fs | -40 | 312.3 mV | 312.3 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | fs | 125 | 280.6 mV | 280.6 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | fs | 27 | 298 mV | 298 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | sf | -40 | 175.8 mV | 175.8 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | sf | 125 | 147.5 mV | 147.5 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | sf | 27 | 164.1 mV | 164.1 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | ss | -40 | 276 mV | 276 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | ss | 125 | 245.9 mV | 245.9 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | ss | 27 | 263.7 mV | 263.7 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | tt | -40 | 245.4 mV | 245.4 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | tt | 125 | 215.5 mV | 215.5 mV | +0.0% | - | info |
| twin_a_copy | copy_half_select_snm | tt | 27 | 232.2 mV | 232.2 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | ff | -40 | 467.8 mV | 467.8 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | ff | 125 | 441.8 mV | 441.8 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | ff | 27 | 455.2 mV | 455.2 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | fs | -40 | 534.9 mV | 534.9 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | fs | 125 | 511.4 mV | 511.4 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | fs | 27 | 526.4 mV | 526.4 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | sf | -40 | 430.6 mV | 430.6 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | sf | 125 | 408.9 mV | 408.9 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | sf | 27 | 420 mV | 420 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | ss | -40 | 510.7 mV | 510.7 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | ss | 125 | 493.3 mV | 493.3 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | ss | 27 | 503 mV | 503 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | tt | -40 | 489.1 mV | 489.1 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | tt | 125 | 465.1 mV | 465.1 mV | +0.0% | - | info |
| twin_a_copy | copy_hold_snm | tt | 27 | 477.6 mV | 477.6 mV | +0.0% | - | info |
| twin_b | half_select_snm | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| twin_b | half_select_snm | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| twin_b | half_select_snm | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| twin_b | half_select_snm | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| twin_b | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | -0.0% | - | info |
| twin_b | half_select_snm | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| twin_b | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin_b | half_select_snm | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| twin_b | half_select_snm | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| twin_b | half_select_snm | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| twin_b | half_select_snm | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| twin_b | half_select_snm | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| twin_b | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin_b | hold_snm | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ff | 125 | 670.8 mV | 670.8 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | tt | 125 | 690.7 mV | 690.7 mV | -0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b | retention_voltage | ff | -40 | 85 mV | 75 mV | -11.8% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ff | 125 | 160 mV | 160 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ff | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | fs | -40 | 105 mV | 105 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | fs | 125 | 295 mV | 295 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | fs | 27 | 195 mV | 195 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | sf | -40 | 220 mV | 210 mV | -4.5% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | sf | 125 | 85 mV | 85 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | sf | 27 | 135 mV | 135 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | -40 | 180 mV | 180 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | 125 | 150 mV | 150 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | ss | 27 | 70 mV | 70 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | tt | -40 | 115 mV | 115 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | tt | 125 | 155 mV | 155 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | retention_voltage | tt | 27 | 65 mV | 65 mV | +0.0% | <= 600 mV (600 mV) | PASS |
| twin_b | write_trip | ff | -40 | 813.9 mV | 813.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ff | 125 | 785.2 mV | 785 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ff | 27 | 804.9 mV | 804.7 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | fs | -40 | 685.9 mV | 685.9 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | fs | 125 | 662.8 mV | 662.6 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | fs | 27 | 679.5 mV | 680.5 mV | +0.2% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | sf | -40 | 864.2 mV | 863.5 mV | -0.1% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | sf | 125 | 847.9 mV | 847.9 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | sf | 27 | 862.2 mV | 860.5 mV | -0.2% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | -40 | 739.5 mV | 739.2 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | 125 | 725.5 mV | 725.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | ss | 27 | 736.5 mV | 736.5 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | tt | -40 | 773.5 mV | 774.1 mV | +0.1% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | tt | 125 | 754.4 mV | 754.3 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b | write_trip | tt | 27 | 768.9 mV | 768.9 mV | -0.0% | >= 300 mV (300 mV) | PASS |
| twin_b_awrite | half_select_snm | ff | -40 | 268.9 mV | 268.9 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | ff | 125 | 242.7 mV | 242.7 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | ff | 27 | 256.5 mV | 256.5 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | fs | -40 | 345.7 mV | 345.7 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | fs | 125 | 318.3 mV | 318.3 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | fs | 27 | 333.3 mV | 333.3 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | sf | -40 | 243.4 mV | 243.4 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | sf | 125 | 211.4 mV | 211.4 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | sf | 27 | 228.9 mV | 228.9 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | ss | -40 | 317.2 mV | 317.2 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | ss | 125 | 288.8 mV | 288.8 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | ss | 27 | 305.7 mV | 305.7 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | tt | -40 | 296.3 mV | 296.3 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | tt | 125 | 267.2 mV | 267.2 mV | +0.0% | - | info |
| twin_b_awrite | half_select_snm | tt | 27 | 283.3 mV | 283.3 mV | +0.0% | - | info |
| twin_b_awrite | hold_snm | ff | -40 | 707.7 mV | 707.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | ff | 125 | 670.8 mV | 670.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | ff | 27 | 700.1 mV | 700.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | fs | -40 | 781.2 mV | 781.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | fs | 125 | 708.4 mV | 708.4 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | fs | 27 | 754.1 mV | 754.1 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | sf | -40 | 654.7 mV | 654.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | sf | 125 | 655.7 mV | 655.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | sf | 27 | 662.5 mV | 662.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | ss | -40 | 736 mV | 736 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | ss | 125 | 708.3 mV | 708.3 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | ss | 27 | 737.5 mV | 737.5 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | tt | -40 | 723.8 mV | 723.8 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | tt | 125 | 690.7 mV | 690.7 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_awrite | hold_snm | tt | 27 | 721.2 mV | 721.2 mV | +0.0% | >= 400 mV (400 mV) | PASS |
| twin_b_copy | copy_half_select_snm | ff | -40 | 210.5 mV | 210.5 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | ff | 125 | 185.1 mV | 185.1 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | ff | 27 | 198.3 mV | 198.3 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | fs | -40 | 312.3 mV | 312.3 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | fs | 125 | 280.6 mV | 280.6 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | fs | 27 | 298 mV | 298 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | sf | -40 | 175.8 mV | 175.8 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | sf | 125 | 147.5 mV | 147.5 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | sf | 27 | 164.1 mV | 164.1 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | ss | -40 | 276 mV | 276 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | ss | 125 | 245.9 mV | 245.9 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | ss | 27 | 263.7 mV | 263.7 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | tt | -40 | 245.4 mV | 245.4 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | tt | 125 | 215.5 mV | 215.5 mV | +0.0% | - | info |
| twin_b_copy | copy_half_select_snm | tt | 27 | 232.2 mV | 232.2 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | ff | -40 | 467.8 mV | 467.8 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | ff | 125 | 441.8 mV | 441.8 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | ff | 27 | 455.2 mV | 455.2 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | fs | -40 | 534.9 mV | 534.9 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | fs | 125 | 511.4 mV | 511.4 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | fs | 27 | 526.4 mV | 526.4 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | sf | -40 | 430.6 mV | 430.6 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | sf | 125 | 408.9 mV | 408.9 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | sf | 27 | 420 mV | 420 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | ss | -40 | 510.7 mV | 510.7 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | ss | 125 | 493.3 mV | 493.3 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | ss | 27 | 503 mV | 503 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | tt | -40 | 489.1 mV | 489.1 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | tt | 125 | 465.1 mV | 465.1 mV | +0.0% | - | info |
| twin_b_copy | copy_hold_snm | tt | 27 | 477.6 mV | 477.6 mV | +0.0% | - | info |
| twin_cell | cell_leakage | ff | -40 | 0.4439 pA | 0.4439 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ff | 125 | 3150 pA | 3181 pA | +1.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ff | 27 | 12.35 pA | 12.35 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | fs | -40 | 0.4328 pA | 0.4328 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | fs | 125 | 3265 pA | 3296 pA | +0.9% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | fs | 27 | 6.768 pA | 6.771 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | sf | -40 | 0.4586 pA | 0.4586 pA | -0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | sf | 125 | 1036 pA | 1066 pA | +3.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | sf | 27 | 7.874 pA | 7.877 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | -40 | 0.4623 pA | 0.4624 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | 125 | 317.1 pA | 347.7 pA | +9.6% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | ss | 27 | 0.7656 pA | 0.7684 pA | +0.4% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | tt | -40 | 0.4324 pA | 0.4325 pA | +0.0% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | tt | 125 | 858 pA | 888.6 pA | +3.6% | <= 100 pA (100 pA) | info |
| twin_cell | cell_leakage | tt | 27 | 2.069 pA | 2.071 pA | +0.1% | <= 100 pA (100 pA) | PASS |
